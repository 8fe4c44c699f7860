hx_dlxp_1 hold_write: writes 0 and 1 through D, holds both with D toggling, output levels
* Schematic bench. run.py puts the corner (the kit's models, options, .temp, .param vdd), the
* .include of the netlist under test and .param tstep (the step cap) after the title line, so
* the same deck runs any corner, netlist and step cap.
* Timeline (GATE high = transparent); both holds start 20 ns after the last write through D:
*   0      GATE = 1, D = 1 (the operating point is a settled write of 1)
*   5n     GATE falls; D falls at 10n
*   20n    GATE rises with D = 0: write 0 (w0_*)
*   40n    D rises, 60n D falls, GATE high: D -> Q while transparent (dq_*)
*   80n    GATE falls: hold 0; D toggles 1 0 1 0 at 85n..100n, then D = 0 (equal) until 400n
*   400n   D = 1 (opposite) until 700n
*   700n   GATE rises with D = 1: write 1 (w1_*); D falls at 720n, rises at 740n
*   760n   GATE falls: hold 1; D toggles 0 1 0 1 at 765n..780n, then D = 1 (equal) until 1080n
*   1080n  D = 0 (opposite) until the end, 1380n
* Levels and supply current are read 5 ns before each D change, after 300 ns of steady D; they
* still creep then (see *_100n, read 100 ns earlier), and hold_dc.sp gives the settled point.

.param tr=50p
vdd VDD 0 {vdd}
vss VSS 0 0
vgate GATE 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0 20n 0 {20n+tr} {vdd}
+ 80n {vdd} {80n+tr} 0 700n 0 {700n+tr} {vdd} 760n {vdd} {760n+tr} 0)
vd D 0 pwl(0 {vdd} 10n {vdd} {10n+tr} 0 40n 0 {40n+tr} {vdd} 60n {vdd} {60n+tr} 0
+ 85n 0 {85n+tr} {vdd} 90n {vdd} {90n+tr} 0 95n 0 {95n+tr} {vdd} 100n {vdd} {100n+tr} 0
+ 400n 0 {400n+tr} {vdd} 720n {vdd} {720n+tr} 0 740n 0 {740n+tr} {vdd}
+ 765n {vdd} {765n+tr} 0 770n 0 {770n+tr} {vdd} 775n {vdd} {775n+tr} 0 780n 0 {780n+tr} {vdd}
+ 1080n {vdd} {1080n+tr} 0)
* 5 fF on each output, as the toggle bench loads Q
cq Q 0 5f
cqn Q_N 0 5f
x1 D GATE Q Q_N VDD VSS hx_dlxp_1

* write 0 at 20n: GATE rising (50%) to each storage node crossing VDD/2
.meas tran w0_n1 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=15n TARG v(x1.n1) VAL={vdd/2} FALL=1 TD=15n
.meas tran w0_p1 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=15n TARG v(x1.p1) VAL={vdd/2} FALL=1 TD=15n
.meas tran w0_n2 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=15n TARG v(x1.n2) VAL={vdd/2} RISE=1 TD=15n
.meas tran w0_p2 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=15n TARG v(x1.p2) VAL={vdd/2} RISE=1 TD=15n
.meas tran w0_q TRIG v(GATE) VAL={vdd/2} RISE=1 TD=15n TARG v(Q) VAL={vdd/2} FALL=1 TD=15n
* write 1 at 700n
.meas tran w1_n1 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=690n TARG v(x1.n1) VAL={vdd/2} RISE=1 TD=690n
.meas tran w1_p1 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=690n TARG v(x1.p1) VAL={vdd/2} RISE=1 TD=690n
.meas tran w1_n2 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=690n TARG v(x1.n2) VAL={vdd/2} FALL=1 TD=690n
.meas tran w1_p2 TRIG v(GATE) VAL={vdd/2} RISE=1 TD=690n TARG v(x1.p2) VAL={vdd/2} FALL=1 TD=690n
.meas tran w1_q TRIG v(GATE) VAL={vdd/2} RISE=1 TD=690n TARG v(Q) VAL={vdd/2} RISE=1 TD=690n

* D -> Q and D -> Q_N while transparent (50% to 50%)
.meas tran dq_rise TRIG v(D) VAL={vdd/2} RISE=1 TD=35n TARG v(Q) VAL={vdd/2} RISE=1 TD=35n
.meas tran dq_fall TRIG v(D) VAL={vdd/2} FALL=1 TD=55n TARG v(Q) VAL={vdd/2} FALL=1 TD=55n
.meas tran dqn_rise TRIG v(D) VAL={vdd/2} RISE=1 TD=35n TARG v(Q_N) VAL={vdd/2} FALL=1 TD=35n
.meas tran dqn_fall TRIG v(D) VAL={vdd/2} FALL=1 TD=55n TARG v(Q_N) VAL={vdd/2} RISE=1 TD=55n

* hold 0 (GATE low 80n..700n): extremes of every storage node and output, D toggling then steady
.meas tran h0_n1_max MAX v(x1.n1) FROM=80n TO=700n
.meas tran h0_p1_max MAX v(x1.p1) FROM=80n TO=700n
.meas tran h0_n2_min MIN v(x1.n2) FROM=80n TO=700n
.meas tran h0_p2_min MIN v(x1.p2) FROM=80n TO=700n
.meas tran h0_q_max MAX v(Q) FROM=80n TO=700n
.meas tran h0_qn_min MIN v(Q_N) FROM=80n TO=700n
* hold 1 (GATE low 760n..1380n)
.meas tran h1_n1_min MIN v(x1.n1) FROM=760n TO=1380n
.meas tran h1_p1_min MIN v(x1.p1) FROM=760n TO=1380n
.meas tran h1_n2_max MAX v(x1.n2) FROM=760n TO=1380n
.meas tran h1_p2_max MAX v(x1.p2) FROM=760n TO=1380n
.meas tran h1_q_min MIN v(Q) FROM=760n TO=1380n
.meas tran h1_qn_max MAX v(Q_N) FROM=760n TO=1380n

* levels after 300 ns of steady D: n-high, p-low and outputs, D equal (eq) or opposite (op)
.meas tran h0eq_nhigh FIND v(x1.n2) AT=395n
.meas tran h0eq_plow FIND v(x1.p1) AT=395n
.meas tran h0eq_q FIND v(Q) AT=395n
.meas tran h0eq_qn FIND v(Q_N) AT=395n
.meas tran h0op_nhigh FIND v(x1.n2) AT=695n
.meas tran h0op_plow FIND v(x1.p1) AT=695n
.meas tran h0op_q FIND v(Q) AT=695n
.meas tran h0op_qn FIND v(Q_N) AT=695n
.meas tran h1eq_nhigh FIND v(x1.n1) AT=1075n
.meas tran h1eq_plow FIND v(x1.p2) AT=1075n
.meas tran h1eq_q FIND v(Q) AT=1075n
.meas tran h1eq_qn FIND v(Q_N) AT=1075n
.meas tran h1op_nhigh FIND v(x1.n1) AT=1375n
.meas tran h1op_plow FIND v(x1.p2) AT=1375n
.meas tran h1op_q FIND v(Q) AT=1375n
.meas tran h1op_qn FIND v(Q_N) AT=1375n
* the same levels 100 ns earlier (creep)
.meas tran h0eq_nhigh_100n FIND v(x1.n2) AT=295n
.meas tran h0eq_plow_100n FIND v(x1.p1) AT=295n
.meas tran h1eq_nhigh_100n FIND v(x1.n1) AT=975n
.meas tran h1eq_plow_100n FIND v(x1.p2) AT=975n

* supply current of the whole cell (inputs, section, buffers), mean over the 5 ns before
.meas tran h0eq_idd AVG par('-i(vdd)') FROM=390n TO=395n
.meas tran h0op_idd AVG par('-i(vdd)') FROM=690n TO=695n
.meas tran h1eq_idd AVG par('-i(vdd)') FROM=1070n TO=1075n
.meas tran h1op_idd AVG par('-i(vdd)') FROM=1370n TO=1375n

* tstep (run.py's default 20p) caps the step (ngspice: tmax = min(tstep, tstop/50)) so edges
* are resolved
.tran {tstep} 1380n
* ngspice -b runs the .tran after this block; a run command here would simulate it twice
.control
set num_threads=1
.endc
.end
