hx_dlxp_1 hit_d_side: one storage-node hit in the hold after a write, D equal or opposite
* Schematic bench. run.py puts the corner, the .include of the netlist under test and the
* case parameters after the title line: st (value written, 0/1), dh (D during the hold, 0/1),
* thit (hit time), tau_r, tau_d, tstep and the charge into each storage node q_n1 q_n2 q_p1 q_p2
* (all 0 but one, or all 0 for a reference run).
* Timeline: GATE = 1 and D = not st at the operating point; D -> st at 1n (a write through D),
* GATE falls at 5n, D -> dh at 6n, hit at thit; node voltages read at thit + 5n 20n 100n 300n 1u,
* which run.py compares with the no-hit run and with the opposite-state run (50 mV).

.param tr=50p
vdd VDD 0 {vdd}
vss VSS 0 0
vgate GATE 0 pwl(0 {vdd} 5n {vdd} {5n+tr} 0)
vd D 0 pwl(0 {vdd*(1-st)} 1n {vdd*(1-st)} {1n+tr} {vdd*st} 6n {vdd*st} {6n+tr} {vdd*dh})
cq Q 0 5f
cqn Q_N 0 5f
x1 D GATE Q Q_N VDD VSS hx_dlxp_1

* I(t) = Q/(tau_d - tau_r) (exp(-t/tau_d) - exp(-t/tau_r)) from thit: ngspice's EXP with both
* delays at thit is exactly this. n-diffusion nodes are pulled down (current out of the node),
* p-diffusion nodes up (into the node).
ihit_n1 x1.n1 0 exp(0 {q_n1/(tau_d-tau_r)} {thit} {tau_r} {thit} {tau_d})
ihit_n2 x1.n2 0 exp(0 {q_n2/(tau_d-tau_r)} {thit} {tau_r} {thit} {tau_d})
ihit_p1 0 x1.p1 exp(0 {q_p1/(tau_d-tau_r)} {thit} {tau_r} {thit} {tau_d})
ihit_p2 0 x1.p2 exp(0 {q_p2/(tau_d-tau_r)} {thit} {tau_r} {thit} {tau_d})

* ngspice sets no breakpoint for an EXP source, so a step could straddle the hit's start; this
* idle PWL puts time points at thit and through the hit, and the step cap stays 100 ps elsewhere
vbrk brk 0 pwl(0 0 {thit} 0 {thit+10p} 0 {thit+20p} 0 {thit+40p} 0 {thit+80p} 0 {thit+160p} 0
+ {thit+320p} 0 {thit+640p} 0 {thit+1.28n} 0 {thit+2.56n} 0)
rbrk brk 0 1

* state just before the hit
.meas tran n1_pre FIND v(x1.n1) AT={thit-10p}
.meas tran n2_pre FIND v(x1.n2) AT={thit-10p}
.meas tran p1_pre FIND v(x1.p1) AT={thit-10p}
.meas tran p2_pre FIND v(x1.p2) AT={thit-10p}
* how far the hit drives the nodes
.meas tran n1_min MIN v(x1.n1) FROM={thit} TO={thit+5n}
.meas tran n2_min MIN v(x1.n2) FROM={thit} TO={thit+5n}
.meas tran p1_max MAX v(x1.p1) FROM={thit} TO={thit+5n}
.meas tran p2_max MAX v(x1.p2) FROM={thit} TO={thit+5n}
* decision reads
.meas tran n1_c1 FIND v(x1.n1) AT={thit+5n}
.meas tran n2_c1 FIND v(x1.n2) AT={thit+5n}
.meas tran p1_c1 FIND v(x1.p1) AT={thit+5n}
.meas tran p2_c1 FIND v(x1.p2) AT={thit+5n}
.meas tran n1_c2 FIND v(x1.n1) AT={thit+20n}
.meas tran n2_c2 FIND v(x1.n2) AT={thit+20n}
.meas tran p1_c2 FIND v(x1.p1) AT={thit+20n}
.meas tran p2_c2 FIND v(x1.p2) AT={thit+20n}
.meas tran n1_c3 FIND v(x1.n1) AT={thit+100n}
.meas tran n2_c3 FIND v(x1.n2) AT={thit+100n}
.meas tran p1_c3 FIND v(x1.p1) AT={thit+100n}
.meas tran p2_c3 FIND v(x1.p2) AT={thit+100n}
.meas tran n1_c4 FIND v(x1.n1) AT={thit+300n}
.meas tran n2_c4 FIND v(x1.n2) AT={thit+300n}
.meas tran p1_c4 FIND v(x1.p1) AT={thit+300n}
.meas tran p2_c4 FIND v(x1.p2) AT={thit+300n}
.meas tran n1_c5 FIND v(x1.n1) AT={thit+1u}
.meas tran n2_c5 FIND v(x1.n2) AT={thit+1u}
.meas tran p1_c5 FIND v(x1.p1) AT={thit+1u}
.meas tran p2_c5 FIND v(x1.p2) AT={thit+1u}

* tstep caps the step (tmax = min(tstep, tstop/50)); the hit's edges are breakpoints
.tran {tstep} {thit+1.001u}
* ngspice -b runs the .tran after this block; a run command here would simulate it twice
.control
set num_threads=1
.endc
.end
