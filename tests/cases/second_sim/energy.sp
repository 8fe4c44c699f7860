hx_dlxp_1 GATE rising writes 1: supply charge from the edge to where the current is back near leakage
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* write 0 while transparent, hold it from 2 ns, D rises at 4 ns, GATE rises at 6 ns (18.6 ps slew)
vd d 0 pwl(0 0 3.958n 0 4.042n {vdd})
vgate gate 0 pwl(0 {vdd} 1.958n {vdd} 2.042n 0 6n 0 6.031n {vdd})
cq q 0 {load}
cqn q_n 0 {load}
.control
set num_threads=1
tran 10p {stop} 0 {step}
meas tran charge INTEG i(vvdd) FROM=6n TO={stop}
.endc
.end
