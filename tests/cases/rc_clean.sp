rc step
v1 a 0 pulse(0 1 1n 100p 100p 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 10p 20n
.meas tran settled find v(b) at=5n
.meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.end
