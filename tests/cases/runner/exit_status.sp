v1 a 0 1
r1 a 0 1k
.control
op
print v(a)
quit 3
.endc
