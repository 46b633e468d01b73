* 1 k and 1 n, so tau is 1 us
v1 a 0 pwl(0 0 1p 1)
r1 a b 1k
c1 b 0 1n
.control
tran 1n 3u
meas tran vtau find v(b) at=1.000001u
print vtau
.endc
