hx_dlxp_1 D rising {setup} before GATE falls (50% to 50%, both 18.6 ps): is 1 captured in time?
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* D midpoint at 1 ns, GATE midpoint at 1 ns + setup; ramps of 31 ps
vd d 0 pwl(0 0 0.9845n 0 1.0155n {vdd})
vgate gate 0 pwl(0 {vdd} {gate_start} {vdd} {gate_end} 0)
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p 25n 0 100p
meas tran q_end FIND v(q) AT=24.9n
meas tran n1_end FIND v(x1.n1) AT=24.9n
meas tran p2_end FIND v(x1.p2) AT=24.9n
meas tran q_cross WHEN v(q)={half} RISE=1
* each output's furthest excursion from its new rail once within 10% of VDD of it
let q_in = 24.9n
meas tran q_in WHEN v(q)={q_band} RISE=1
meas tran q_worst MIN v(q) FROM=$&q_in TO=24.9n
let qn_in = 24.9n
meas tran qn_in WHEN v(q_n)={qn_band} FALL=1
meas tran qn_worst MAX v(q_n) FROM=$&qn_in TO=24.9n
.endc
.end
