* expression with a stray operator
.param value = {1k +* 2}
v1 a 0 1.2
r1 a b {value}
r2 b 0 1k
.control
op
print v(b)
quit
.endc
.end
