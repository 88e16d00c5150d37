UBEX study: clock-to-Q of the kit's sg13g2_dfrbp_1 against the D-to-clock offset near the capture edge
* offset is the measured clock edge less D's edge, so D leads when it is positive. As in the mutex bench it is
* built from the bits b1 to b21, because the control language keeps only six digits of a number it substitutes.
* A first clock edge at 500 ps loads the old level of D, so that Q moves whichever level D takes. It comes 350 ps
* after reset ends, which the slow corner at 0.95 VDD and -40 C needs.
.param edge=3n slope=50p settle=500p low_end=-300p span=700p centre=0 delta=0 level=1
.param b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0 b10=0 b11=0 b12=0 b13=0 b14=0 b15=0 b16=0 b17=0 b18=0 b19=0 b20=0 b21=0
.param fraction={b1/2+b2/4+b3/8+b4/16+b5/32+b6/64+b7/128+b8/256+b9/512+b10/1024+b11/2048+b12/4096+b13/8192
+ +b14/16384+b15/32768+b16/65536+b17/131072+b18/262144+b19/524288+b20/1048576+b21/2097152}
.param offset={low_end+span*(fraction+centre/4194304)+delta}
.option reltol=1e-7

* SUPPLY AND RESET
VDD vdd 0 {vdd}
VRST reset_b 0 pwl(0 0 100p 0 {100p+slope} {vdd})

* CLOCK AND DATA
VCLK clk 0 pwl(0 0 500p 0 {500p+slope} {vdd} 1n {vdd} {1n+slope} 0 {edge} 0 {edge+slope} {vdd})
VD d 0 pwl(0 {(1-level)*vdd} {edge-offset} {(1-level)*vdd} {edge-offset+slope} {level*vdd})

* FLIP-FLOP AND LOAD
XDUT q q_n clk d reset_b vdd 0 sg13g2_dfrbp_1
CQ q 0 5f

* RUN END: moved is the share of VDD by which Q has gone over to D's new level, and kept the share by which
* the master latch's output net4 has stayed at the old level
BMOVED moved 0 v=({level})*v(q)/({vdd})+({1-level})*(1-v(q)/({vdd}))
BKEPT kept 0 v=({level})*(1-v(xdut.net4)/({vdd}))+({1-level})*v(xdut.net4)/({vdd})
BDONE done 0 v=((v(moved) > 0.9 || v(kept) > 0.95) && time > ({edge+max(-offset,0)+slope+settle})) ? 1 : 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach level 1 0
  alterparam level = $level
  alterparam centre = 0
  foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
    alterparam b{$bit} = 0
  end

* BRACKET, the ends of the bisection's range
  alterparam delta = 0
  reset
  stop when v(done) > 0.5
  tran 10p 12n
  wrdata bracket_d{$level}_low.dat v(clk) v(d) v(q) v(vdd)
  alterparam delta = 700p
  reset
  stop when v(done) > 0.5
  tran 10p 12n
  wrdata bracket_d{$level}_high.dat v(clk) v(d) v(q) v(vdd)
  alterparam delta = 0

* FLIP POINT by bisection: a bit tried at one stays there when Q keeps its old level
  foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
    alterparam b{$bit} = 1
    reset
    stop when v(done) > 0.5
    tran 10p 12n
    meas tran moved_peak max v(moved) from=2.5n
    if moved_peak > 0.5
      alterparam b{$bit} = 0
    end
  end

* SWEEP from the flip point, taken at the centre of the last step, on the side where D is captured
  alterparam centre = 1
  foreach size 1e-15 3.16e-15 1e-14 3.16e-14 1e-13 3.16e-13 1e-12 3.16e-12 1e-11 1e-10 1e-9
    alterparam delta = $size
    reset
    stop when v(done) > 0.5
    tran 10p 12n
    wrdata sweep_d{$level}_{$size}.dat v(clk) v(d) v(q) v(vdd)
  end
end
.endc
.end
