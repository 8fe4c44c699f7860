hx_dfxp_1 CLK rising writes 1: supply charge over the window from 8 ns, and the current at its end
{header}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09
.include {netlist}
x1 d clk q q_n vdd vss hx_dfxp_1
vvdd vdd 0 {vdd}
vvss vss 0 0
* capture 0 at 2 ns, CLK low from 4 ns, D rises at 6 ns, CLK rises at 8 ns (18.6 ps slew)
vd d 0 pwl(0 0 5.958n 0 6.042n {vdd})
vclk clk 0 pwl(0 0 1.958n 0 2.042n {vdd} 3.958n {vdd} 4.042n 0 8n 0 8.031n {vdd})
cq q 0 {load}
cqn q_n 0 {load}
.control
set num_threads=1
tran 10p {stop} 0 10p
* the window ends 2 ns after the later of the edge's end and Q and Q_N within 2% of their rails
meas tran q_settled WHEN v(q)={q_top} RISE=1 TD=8n
meas tran q_n_settled WHEN v(q_n)={qn_bottom} FALL=1 TD=8n
let tend = 8.031n
if q_settled gt tend
  let tend = q_settled
end
if q_n_settled gt tend
  let tend = q_n_settled
end
let tend = tend + 2n
echo "tend = $&tend"
meas tran charge INTEG i(vvdd) FROM=8n TO=$&tend
meas tran end_current FIND i(vvdd) AT=$&tend
.endc
.end
