hx_dlxp_1 hit_charge_check: the hit source of hit_d_side.sp into a lone 1 pF capacitor
* Hand check of the hit shape (no kit models): ngspice's EXP source with both delays at thit and
* amplitude q/(tau_d - tau_r) is I(t) = Q/(tau_d - tau_r) (exp(-t/tau_d) - exp(-t/tau_r)), so
* into 1 pF the charge Q = 100 fC must leave 100 mV, and the current must peak
* ln(tau_r/tau_d) tau_r tau_d / (tau_r - tau_d) after thit: 92.4 ps for 200 ps and 50 ps.
* Run: ngspice -b cells/hx_dlxp_1/bench/hit_charge_check.sp (from any folder).
.param q=100f tau_r=200p tau_d=50p thit=1n
* the source line as in hit_d_side.sp (a p-node hit, pushing into the node)
ihit 0 s exp(0 {q/(tau_d-tau_r)} {thit} {tau_r} {thit} {tau_d})
vsense s a 0
ca a 0 1p
* a DC path for the operating point; 1e15 ohm x 1 pF = 1000 s, nothing lost in 5 ns
rdc a 0 1e15

.meas tran v_end FIND v(a) AT={thit+4n}
* expected 315.0 uA; the line's at= is thit + the peak time
.meas tran i_peak MAX i(vsense) FROM={thit} TO={thit+1n}

.tran 0.1p {thit+5n}
* ngspice -b runs the .tran after this block; a run command here would simulate it twice
.control
set num_threads=1
.endc
.end
