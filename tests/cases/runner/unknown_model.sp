v1 a 0 1
m1 a a 0 0 nosuchmodel w=1u l=1u
.control
op
print v(a)
.endc
