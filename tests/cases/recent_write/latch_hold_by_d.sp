hx_dlxp_1 hold of a value written by D shortly before GATE falls, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* GATE is high and D = {v_new} from the operating point; D moves to {v_old} at {write} and writes
* it, GATE falls at {gate_fall}, and D moves back at {d_back} (midpoints, every ramp 31 ps:
* 18.6 ps from 20% to 80%)
vgate gate 0 pwl(0 {vdd} {gate_fall_0} {vdd} {gate_fall_1} 0)
vd d 0 pwl(0 {v_new} {write_0} {v_new} {write_1} {v_old} {d_back_0} {v_old} {d_back_1} {v_new})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
* each output crosses the 10% band of its new rail once, when the write brings it there
meas tran q_first WHEN v(q)={q_band} CROSS=1 TD={write_start}
meas tran q_last WHEN v(q)={q_band} CROSS=LAST TD={write_start}
meas tran qn_first WHEN v(q_n)={qn_band} CROSS=1 TD={write_start}
meas tran qn_last WHEN v(q_n)={qn_band} CROSS=LAST TD={write_start}
* each output's furthest excursion from its rail once in that band, and its crossings of VDD/2
let q_in = {end}
meas tran q_in WHEN v(q)={q_band} CROSS=1 TD={write_start}
meas tran q_worst {q_extreme} v(q) FROM=$&q_in TO={end}
let qn_in = {end}
meas tran qn_in WHEN v(q_n)={qn_band} CROSS=1 TD={write_start}
meas tran qn_worst {qn_extreme} v(q_n) FROM=$&qn_in TO={end}
meas tran q_half_first WHEN v(q)={half} CROSS=1 TD={write_start}
meas tran q_half_last WHEN v(q)={half} CROSS=LAST TD={write_start}
meas tran qn_half_first WHEN v(q_n)={half} CROSS=1 TD={write_start}
meas tran qn_half_last WHEN v(q_n)={half} CROSS=LAST TD={write_start}
meas tran q_end FIND v(q) AT={end}
meas tran qn_end FIND v(q_n) AT={end}
meas tran n1 FIND v(x1.n1) AT={end}
meas tran n2 FIND v(x1.n2) AT={end}
meas tran p1 FIND v(x1.p1) AT={end}
meas tran p2 FIND v(x1.p2) AT={end}
.endc
.end
