hx_dfxp_1 hold with D set shortly before CLK rises, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d clk q q_n vdd vss hx_dfxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* CLK rises at 1 ns with D = 0 and captures 0, and falls at 2 ns; D rises at {d_set}, CLK rises
* at {edge} to capture 1, and D falls again at {d_back} (midpoints, every ramp 31 ps: 18.6 ps
* from 20% to 80%)
vclk clk 0 pwl(0 0 0.9845n 0 1.0155n {vdd} 1.9845n {vdd} 2.0155n 0 {edge_0} 0 {edge_1} {vdd})
vd d 0 pwl(0 0 {d_set_0} 0 {d_set_1} {vdd} {d_back_0} {vdd} {d_back_1} 0)
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
meas tran clk_q TRIG v(clk) VAL={half} RISE=1 TD={after} TARG v(q) VAL={half} RISE=1 TD={after}
meas tran clk_qn TRIG v(clk) VAL={half} RISE=1 TD={after} TARG v(q_n) VAL={half} FALL=1 TD={after}
* each output's furthest excursion from its new rail once within 10% of VDD of it
let q_in = {end}
meas tran q_in WHEN v(q)={q_band} RISE=1 TD={after}
meas tran q_worst MIN v(q) FROM=$&q_in TO={end}
let qn_in = {end}
meas tran qn_in WHEN v(q_n)={qn_band} FALL=1 TD={after}
meas tran qn_worst MAX v(q_n) FROM=$&qn_in TO={end}
meas tran q_end FIND v(q) AT={end}
meas tran qn_end FIND v(q_n) AT={end}
meas tran m_n1 FIND v(x1.m_n1) AT={end}
meas tran m_p1 FIND v(x1.m_p1) AT={end}
meas tran m_n2 FIND v(x1.m_n2) AT={end}
meas tran m_p2 FIND v(x1.m_p2) AT={end}
meas tran s_n1 FIND v(x1.s_n1) AT={end}
meas tran s_p1 FIND v(x1.s_p1) AT={end}
meas tran s_n2 FIND v(x1.s_n2) AT={end}
meas tran s_p2 FIND v(x1.s_p2) AT={end}
.endc
.end
