hx_dlxp_1 GATE to Q_N falling on an old value written shortly before, written apart from the characteriser
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d gate q q_n vdd vss hx_dlxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* the latch holds 1 from the operating point; D falls at {write} (GATE high) and writes 0; GATE
* falls at {gate_fall}, D rises at {d_rise}, and GATE rises at {gate_rise} (midpoints, 50 ps
* ramps for the set-up edges, 31 ps for the measured one)
vgate gate 0 pwl(0 {vdd} {gate_fall_0} {vdd} {gate_fall_1} 0 {gate_rise_0} 0 {gate_rise_1} {vdd})
vd d 0 pwl(0 {vdd} {write_0} {vdd} {write_1} 0 {d_rise_0} 0 {d_rise_1} {vdd})
cq q 0 1f
cqn q_n 0 1f
.control
set num_threads=1
tran 1p {stop} 0 10p
meas tran gate_qn TRIG v(gate) VAL={half} RISE=1 TD={after} TARG v(q_n) VAL={half} FALL=1 TD={after}
.endc
.end
