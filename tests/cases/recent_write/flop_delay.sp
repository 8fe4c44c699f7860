hx_dfxp_1 CLK to Q_N falling with its slave written shortly before, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d clk q q_n vdd vss hx_dfxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* CLK rises at 1 ns with D = 1, falls at 2 ns; D falls at 3 ns and CLK rising at 4 ns writes 0
* into the slave; CLK falls at {clk_fall}, D rises at {d_rise} and CLK rises at {edge}
* (midpoints, 50 ps set-up ramps, 31 ps for the measured edge)
vclk clk 0 pwl(0 0 0.975n 0 1.025n {vdd} 1.975n {vdd} 2.025n 0 3.975n 0 4.025n {vdd} {clk_fall_0} {vdd} {clk_fall_1} 0 {edge_0} 0 {edge_1} {vdd})
vd d 0 pwl(0 {vdd} 2.975n {vdd} 3.025n 0 {d_rise_0} 0 {d_rise_1} {vdd})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
meas tran clk_qn TRIG v(clk) VAL={half} RISE=1 TD={after} TARG v(q_n) VAL={half} FALL=1 TD={after}
meas tran q_end FIND v(q) AT={end}
.endc
.end
