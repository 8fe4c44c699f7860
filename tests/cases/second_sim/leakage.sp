hx_dlxp_1 holding 1 with D = 1: supply current averaged late in a long transient
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
vd d 0 {vdd}
* transparent at the operating point, then GATE falls at 2 ns and the cell holds 1
vgate gate 0 pwl(0 {vdd} 1.95n {vdd} 2.05n 0)
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1n {stop} 0 20n
meas tran idd AVG i(vvdd) FROM={average_from} TO={stop}
.endc
.end
