failed measure sample: the TARG level is never reached
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.meas tran t_ok TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=0.5 RISE=1
.meas tran t_never TRIG v(a) VAL=0.5 RISE=1 TARG v(b) VAL=2 RISE=1
.tran 10p 10n
.control
set num_threads=1
run
.endc
.end
