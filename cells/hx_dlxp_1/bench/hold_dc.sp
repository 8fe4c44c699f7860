hx_dlxp_1 hold_dc: the DC hold point of both states, D equal and opposite, levels and current
* The settled counterpart of hold_write.sp: after a write the degraded levels creep for
* microseconds, so the static figures come from the operating point itself. Four copies of the
* latch hold with GATE = 0, one per state and D, each with its own supply; a DC solve alone
* lands on the metastable point, so .nodeset starts each copy in its state. run.py checks that
* every copy solved to its state. run.py puts the corner and the .include of the netlist under
* test after the title line.

vss VSS 0 0
vgate GATE 0 0
vd1 D1 0 {vdd}
vd0 D0 0 0
* hNs: holding N, D equal (eq) or opposite (op)
vdd_h0eq VDD_h0eq 0 {vdd}
vdd_h0op VDD_h0op 0 {vdd}
vdd_h1eq VDD_h1eq 0 {vdd}
vdd_h1op VDD_h1op 0 {vdd}
xh0eq D0 GATE Q_h0eq QN_h0eq VDD_h0eq VSS hx_dlxp_1
xh0op D1 GATE Q_h0op QN_h0op VDD_h0op VSS hx_dlxp_1
xh1eq D1 GATE Q_h1eq QN_h1eq VDD_h1eq VSS hx_dlxp_1
xh1op D0 GATE Q_h1op QN_h1op VDD_h1op VSS hx_dlxp_1
.nodeset v(xh0eq.n1)=0 v(xh0eq.p1)={vdd/4} v(xh0eq.n2)={0.8*vdd} v(xh0eq.p2)={vdd}
.nodeset v(xh0op.n1)=0 v(xh0op.p1)={vdd/4} v(xh0op.n2)={0.8*vdd} v(xh0op.p2)={vdd}
.nodeset v(xh1eq.n1)={0.8*vdd} v(xh1eq.p1)={vdd} v(xh1eq.n2)=0 v(xh1eq.p2)={vdd/4}
.nodeset v(xh1op.n1)={0.8*vdd} v(xh1op.p1)={vdd} v(xh1op.n2)=0 v(xh1op.p2)={vdd/4}

.control
set num_threads=1
op
* supply current drawn by each copy (ngspice counts current into the + terminal)
let idd_h0eq = -i(vdd_h0eq)
let idd_h0op = -i(vdd_h0op)
let idd_h1eq = -i(vdd_h1eq)
let idd_h1op = -i(vdd_h1op)
echo "dc_h0eq_nhigh = $&v(xh0eq.n2)"
echo "dc_h0eq_plow = $&v(xh0eq.p1)"
echo "dc_h0eq_q = $&v(q_h0eq)"
echo "dc_h0eq_qn = $&v(qn_h0eq)"
echo "dc_h0eq_idd = $&idd_h0eq"
echo "dc_h0op_nhigh = $&v(xh0op.n2)"
echo "dc_h0op_plow = $&v(xh0op.p1)"
echo "dc_h0op_q = $&v(q_h0op)"
echo "dc_h0op_qn = $&v(qn_h0op)"
echo "dc_h0op_idd = $&idd_h0op"
echo "dc_h1eq_nhigh = $&v(xh1eq.n1)"
echo "dc_h1eq_plow = $&v(xh1eq.p2)"
echo "dc_h1eq_q = $&v(q_h1eq)"
echo "dc_h1eq_qn = $&v(qn_h1eq)"
echo "dc_h1eq_idd = $&idd_h1eq"
echo "dc_h1op_nhigh = $&v(xh1op.n1)"
echo "dc_h1op_plow = $&v(xh1op.p2)"
echo "dc_h1op_q = $&v(q_h1op)"
echo "dc_h1op_qn = $&v(qn_h1op)"
echo "dc_h1op_idd = $&idd_h1op"
.endc
.end
