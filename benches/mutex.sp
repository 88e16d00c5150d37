UBEX MUTEX2 bench: grant overlap and resolution time over a request offset sweep, and the filter while held metastable
* offset is R2's rising edge less R1's, so R1 leads when it is positive. It is the balance point found by the
* bisection plus delta. The balance is built from the bits b1 to b21 because the control language keeps only six
* digits of a number it substitutes, while the bisection must reach 1e-17 s.
.param start=100p slope=50p settle=500p low_end=-10p span=21p centre=0 hold=0 delta=0
.param b1=0 b2=0 b3=0 b4=0 b5=0 b6=0 b7=0 b8=0 b9=0 b10=0 b11=0 b12=0 b13=0 b14=0 b15=0 b16=0 b17=0 b18=0 b19=0 b20=0 b21=0
.param fraction={b1/2+b2/4+b3/8+b4/16+b5/32+b6/64+b7/128+b8/256+b9/512+b10/1024+b11/2048+b12/4096+b13/8192
+ +b14/16384+b15/32768+b16/65536+b17/131072+b18/262144+b19/524288+b20/1048576+b21/2097152}
.param offset={low_end+span*(fraction+centre/4194304)+delta}
.option reltol=1e-6 method=gear

* SUPPLY
VDD vdd 0 {vdd*vscale}

* REQUESTS, both high from the start when the latch is held
VR1 r1 0 pwl(0 {hold*vdd*vscale} {start+max(-offset,0)} {hold*vdd*vscale} {start+max(-offset,0)+slope} {vdd*vscale})
VR2 r2 0 pwl(0 {hold*vdd*vscale} {start+max(offset,0)} {hold*vdd*vscale} {start+max(offset,0)+slope} {vdd*vscale})

* HOLD: shorts the latch nodes until 1 ns, and stays open unless hold=1
VHOLD close 0 pwl(0 {hold} 1n {hold} 1.001n 0)
SHOLD xdut.n1 xdut.n2 close 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15

* RUN END: a run stops once a grant is high and the later request has had time to act
BDONE done 0 v=((v(g1) > ({0.9*vdd*vscale}) || v(g2) > ({0.9*vdd*vscale})) && time > ({start+abs(offset)+slope+settle})) ? 1 : 0

* CELL AND LOADS
XDUT r1 r2 g1 g2 vdd 0 MUTEX2
CG1 g1 0 5f
CG2 g2 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BRACKET, the ends of the bisection's range
reset
stop when v(done) > 0.5
tran 10p 20n
wrdata bracket_low.dat v(r1) v(r2) v(g1) v(g2) v(vdd)
alterparam delta = 21p
reset
stop when v(done) > 0.5
tran 10p 20n
wrdata bracket_high.dat v(r1) v(r2) v(g1) v(g2) v(vdd)
alterparam delta = 0

* BALANCE by bisection on the winner
* A bit is tried at one; it stays there when R2 still wins, so the balance lies above the offset tried.
foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  alterparam b{$bit} = 1
  reset
  stop when v(done) > 0.5
  tran 10p 20n
  wrdata bisect_{$bit}.dat v(r1) v(r2) v(g1) v(g2) v(vdd)
  meas tran g1_peak max v(g1)
  meas tran g2_peak max v(g2)
  if g1_peak > g2_peak
    alterparam b{$bit} = 0
  end
end

* SWEEP from the balance point, taken at the centre of the last step, in both orders
alterparam centre = 1
foreach size 1e-15 3.16e-15 1e-14 3.16e-14 1e-13 3.16e-13 1e-12 3.16e-12 1e-11 1e-10 1e-9
  alterparam delta = $size
  reset
  stop when v(done) > 0.5
  tran 10p 20n
  wrdata sweep_r1_{$size}.dat v(r1) v(r2) v(g1) v(g2) v(vdd)
  alterparam delta = -$size
  reset
  stop when v(done) > 0.5
  tran 10p 20n
  wrdata sweep_r2_{$size}.dat v(r1) v(r2) v(g1) v(g2) v(vdd)
end

* FILTER, both requests high and the latch nodes shorted for the first 1 ns
alterparam delta = 0
alterparam centre = 0
alterparam hold = 1
reset
tran 10p 1.2n
wrdata filter.dat v(r1) v(r2) v(g1) v(g2) v(vdd) v(xdut.n1) v(xdut.n2)
.endc
.end
