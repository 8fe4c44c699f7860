hx_dfxp_1 CLK rising writes 1, and its twin without that edge: supply charge of each from 8 ns on
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d clk q q_n vdd vss hx_dfxp_1
x2 d clk2 q2 q_n2 vdd2 vss hx_dfxp_1
vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd}
vvss vss 0 0
* capture 0 at 2 ns, CLK low from 4 ns, D rises at 6 ns; only x1 sees CLK rise at 8 ns (18.6 ps slew)
vd d 0 pwl(0 0 5.958n 0 6.042n {vdd})
vclk clk 0 pwl(0 0 1.958n 0 2.042n {vdd} 3.958n {vdd} 4.042n 0 8n 0 8.031n {vdd})
vclk2 clk2 0 pwl(0 0 1.958n 0 2.042n {vdd} 3.958n {vdd} 4.042n 0)
cq q 0 {load}
cqn q_n 0 {load}
cq2 q2 0 {load}
cqn2 q_n2 0 {load}
.control
set num_threads=1
tran 10p {stop} 0 {step}
meas tran charge INTEG i(vvdd) FROM=8n TO={stop}
meas tran twin INTEG i(vvdd2) FROM=8n TO={stop}
.endc
.end
