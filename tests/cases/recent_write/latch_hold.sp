hx_dlxp_1 hold after a recent write, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* the latch holds {v_new} from the operating point; GATE falls at 1 ns, D takes the other value at
* 2 ns, GATE rises at 3 ns to write it and falls {write} later; D moves back {hold} after that
* (every time a midpoint, every ramp 31 ps: 18.6 ps from 20% to 80%)
vgate gate 0 pwl(0 {vdd} 0.9845n {vdd} 1.0155n 0 2.9845n 0 3.0155n {vdd} {gate_fall_0} {vdd} {gate_fall_1} 0)
vd d 0 pwl(0 {v_new} 1.9845n {v_new} 2.0155n {v_old} {d_back_0} {v_old} {d_back_1} {v_new})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
meas tran q_max MAX v(q) FROM=4n TO={stop}
meas tran q_min MIN v(q) FROM=4n TO={stop}
meas tran qn_max MAX v(q_n) FROM=4n TO={stop}
meas tran qn_min MIN v(q_n) FROM=4n TO={stop}
meas tran n1 FIND v(x1.n1) AT={end}
meas tran n2 FIND v(x1.n2) AT={end}
meas tran p1 FIND v(x1.p1) AT={end}
meas tran p2 FIND v(x1.p2) AT={end}
.endc
.end
