hx_dlxp_1 D to Q rising while GATE = 1, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vgate gate 0 {vdd}
* 18.6 ps from 20% to 80% is a 31 ps ramp; midpoint at 1 ns
vd d 0 pwl(0 0 0.9845n 0 1.0155n {vdd})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p 4n 0 10p
meas tran dq TRIG v(d) VAL={half} RISE=1 TARG v(q) VAL={half} RISE=1
meas tran q_slew TRIG v(q) VAL={lo} RISE=1 TARG v(q) VAL={hi} RISE=1
.endc
.end
