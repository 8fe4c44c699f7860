hx_dlxp_1 GATE rising writes 1: supply charge from the edge to the end of its energy window, and the current there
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
tran 10p {stop} 0 10p
* the window ends 2 ns after the later of the edge's end and Q and Q_N within 2% of their rails
meas tran q_settled WHEN v(q)={q_top} RISE=1 TD=6n
meas tran q_n_settled WHEN v(q_n)={qn_bottom} FALL=1 TD=6n
let tend = 6.031n
if q_settled gt tend
  let tend = q_settled
end
if q_n_settled gt tend
  let tend = q_n_settled
end
let tend = tend + 2n
echo "tend = $&tend"
meas tran charge INTEG i(vvdd) FROM=6n TO=$&tend
meas tran end_current FIND i(vvdd) AT=$&tend
.endc
.end
