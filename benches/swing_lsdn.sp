UBEX LSDN swing bench: levels 5 ns after each input edge
.param edge_fall=1n edge_rise=11n slope=50p settle=5n

* SUPPLIES
VDD vdd 0 {vdd*vscale}
VDDH vddh 0 {vddh*hscale}

* INPUT DRIVER on VDDH
.subckt driver_inverter in out supply vss
XMN out in vss vss sg13_hv_nmos w=800n l=450n
XMP out in supply supply sg13_hv_pmos w=1.6u l=400n
.ends

* The pulse is the driver's input, so A falls on its first edge and rises on its second
VIN in 0 pulse(0 {vddh*hscale} {edge_fall} {slope} {slope} {edge_rise-edge_fall-slope} {4*edge_rise})
XDRV in a vddh 0 driver_inverter

* SHIFTER AND LOAD
XDUT a y vdd 0 LSDN
CLOAD y 0 5f

.tran 10p {edge_rise+slope+settle+1n}

* LEVELS
.meas tran y_low find v(y) at={edge_fall+slope/2+settle}
.meas tran y_high find v(y) at={edge_rise+slope/2+settle}
.meas tran a_high find v(a) at={edge_rise+slope/2+settle}
.meas tran swing_pct param='100*min(y_high, vdd*vscale-y_low)/(vdd*vscale)'
.meas tran driver_high_pct param='100*a_high/(vddh*hscale)'
.end
