rc step
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
op
let big = v(b)*1e200*1e200
let gm_s = big - big
print gm_s
.endc
.end
