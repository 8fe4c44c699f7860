hx_dlxp_1 GATE to Q_N falling on a latch clocked at a short period, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* the latch holds 1 from the operating point (GATE high, D = 1); GATE falls at 2 ns and D at
* 4 ns (83.3 ps ramps); GATE rising at {write} writes 0, GATE falls at {gate_fall}, D rises at
* {d_rise} and GATE rising at {edge} writes 1 (midpoints, 31 ps ramps: 18.6 ps from 20% to 80%)
vgate gate 0 pwl(0 {vdd} 1.95833n {vdd} 2.04167n 0 {write_0} 0 {write_1} {vdd} {gate_fall_0} {vdd} {gate_fall_1} 0 {edge_0} 0 {edge_1} {vdd})
vd d 0 pwl(0 {vdd} 3.95833n {vdd} 4.04167n 0 {d_rise_0} 0 {d_rise_1} {vdd})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
meas tran gate_qn TRIG v(gate) VAL={half} RISE=2 TD={after} TARG v(q_n) VAL={half} FALL=1 TD={after}
.endc
.end
