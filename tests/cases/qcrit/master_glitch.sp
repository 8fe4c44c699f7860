* hx_dfxp_1: a master hit while CLK is high, {after} after the capturing edge, whose glitch reaches Q or Q_N through the transparent slave
* Written for tests/test_qcrit_second_sim.py apart from the qcrit bench: the bench's write
* history (CLK rises at 2 ns, falls at 4 ns, D takes {stored} at 5 ns, CLK rises at 8 ns and
* captures; D moves to {d} 0.3 ns later), then {charge} into {node} ({direction}) from {start}.
* The test fills {header}, {netlist} and every other field.
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.option num_threads=1
.include {netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
xdut d clk q q_n vdd vss hx_dfxp_1
cq q 0 5f
cqn q_n 0 5f
vclk clk 0 {clk}
vd d 0 {dwave}
{hit}
* corners every 20 ps over the 5 ns after the hit's start: its EXP source sets no breakpoint
{marks}
.tran 1p {stop} 0 1n
.meas tran q_lo min v(q) from={start} to={window}
.meas tran q_hi max v(q) from={start} to={window}
.meas tran q_n_lo min v(q_n) from={start} to={window}
.meas tran q_n_hi max v(q_n) from={start} to={window}
.meas tran q_before find v(q) at={start}
.meas tran m_n1_end find v(xdut.m_n1) at={stop_read}
.meas tran m_p1_end find v(xdut.m_p1) at={stop_read}
.meas tran s_n1_end find v(xdut.s_n1) at={stop_read}
.meas tran s_p1_end find v(xdut.s_p1) at={stop_read}
.end
