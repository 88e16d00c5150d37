* device on a model the kit does not have
v1 a 0 1.2
r1 a b 1k
m1 b b 0 0 nokit_nmos w=1u l=0.13u
.control
op
print v(b)
quit
.endc
.end
