* resistor line without its value, which ngspice drops with a warning
v1 a 0 1.2
r1 a b 1k
r2 b 0
.control
op
print v(b)
quit
.endc
.end
