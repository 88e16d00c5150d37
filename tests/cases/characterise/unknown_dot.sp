* misspelt analysis card
v1 a 0 1.2
r1 a b 1k
r2 b 0 1k
.tarn 1p 1n
.control
op
print v(b)
quit
.endc
.end
