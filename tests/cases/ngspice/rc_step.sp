rc step: a 1 V step through r into c reaches 50% after ln 2 r c
.param r=1k c=1p
v1 a 0 pwl(0 0 1p 1)
r1 a b {r}
c1 b 0 {c}
.meas tran t_half TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1
.tran 1p 5n
.control
set num_threads=1
.endc
.end
