UBEX TAP bench: DC current and capacitance between the rails
xtap vdd 0 TAP
vsup vdd 0 dc {vdd} ac 1

.control
op
let leak_pa = abs(i(vsup)) * 1e12
print leak_pa

* Capacitance from the supply's AC current at 1 MHz
ac lin 1 1meg 1meg
let rail_cap_ff = abs(imag(i(vsup))) / (2 * pi * 1e6) * 1e15
print rail_cap_ff
.endc
.end
