hx_dlxp_1 hold of a value written by D shortly before GATE falls, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* GATE is high and D = 1 from the operating point; D falls at {write} and writes 0, GATE falls
* at {gate_fall}, and D rises again at {d_back} (midpoints, every ramp 31 ps: 18.6 ps from 20%
* to 80%)
vgate gate 0 pwl(0 {vdd} {gate_fall_0} {vdd} {gate_fall_1} 0)
vd d 0 pwl(0 {vdd} {write_0} {vdd} {write_1} 0 {d_back_0} 0 {d_back_1} {vdd})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
* each output crosses the 10% band of its new rail once, when the write brings it there
meas tran q_first WHEN v(q)={low} CROSS=1 TD={write}
meas tran q_last WHEN v(q)={low} CROSS=LAST TD={write}
meas tran qn_first WHEN v(q_n)={high} CROSS=1 TD={write}
meas tran qn_last WHEN v(q_n)={high} CROSS=LAST TD={write}
meas tran q_end FIND v(q) AT={end}
meas tran qn_end FIND v(q_n) AT={end}
meas tran n1 FIND v(x1.n1) AT={end}
meas tran n2 FIND v(x1.n2) AT={end}
meas tran p1 FIND v(x1.p1) AT={end}
meas tran p2 FIND v(x1.p2) AT={end}
.endc
.end
