van der pol
l1 x 0 78.66u
c1 x 0 1.113p
b1 x 0 i=0.000595*(v(x)^3/3 - v(x))
r1 x 0 1e6
.ic v(x)=0.0458
.tran 1.41n 0.706u uic
.meas tran peak max v(x)
.end
