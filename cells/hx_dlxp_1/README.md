# hx_dlxp_1: hardened latch

One hardened storage section (Idaho paper, "SEU Hardening of CMOS Memory Circuits", Figures 1
and 5; architecture section 2) used as a latch: transparent while GATE = 1, holding while
GATE = 0. Q follows D; Q_N is its complement. Storage nodes n1 n2 p1 p2 (`storage.toml`): n1 and
p1 carry the value of D, n2 and p2 its complement; n1, n2 touch only n-channel devices, p1, p2
only p-channel devices.

| pin | direction | what |
|---|---|---|
| D | in | data |
| GATE | in | 1 = transparent, 0 = hold |
| Q | out | stored value, split-gate buffer |
| Q_N | out | complement, split-gate buffer |
| VDD, VSS | supply | |

## Parts

`hx_dlxp_1.spice` is three parts from `cells/parts/`:

- `xin` (`hx_inputs.spice`): DN = not D, CKN = not GATE, CK = not CKN.
- `xsec` (`hx_section.spice`): the section, two halves (`hx_half.spice`): `xa` holds n1 and p1
  from D, `xb` holds n2 and p2 from DN.
- `xout` (`hx_outbuf.spice`): the split-gate buffers, pMOS gated from the n-half, nMOS from the
  p-half.

## First sizing (netlist sha256:4dbab3b115b70ed0, see "Runs")

All devices L = 0.13 um, the kit's `sg13_lv_nmos` / `sg13_lv_pmos`. Weak devices are series stacks
of k = 2 minimum devices. Names are the netlist's, with the Idaho paper's in brackets.

| part | device | type | W/L (um) | role |
|---|---|---|---|---|
| hx_half (xa, xb) | Mstrong_n (M3, M5) | n | 0.84/0.13 | strong pull-down of na, gated by nb (cross-coupled) |
| | Mweak_n1, Mweak_n2 (M2, M4) | n | 2 x 0.15/0.13 in series | weak pull-up of na, gated by pa |
| | Mstrong_p (M12, M14) | p | 1.0/0.13 | strong pull-up of pa, gated by pb (cross-coupled) |
| | Mweak_p1, Mweak_p2 (M13, M15) | p | 2 x 0.15/0.13 in series | weak pull-down of pa, gated by na |
| | Mpass_n (M1, M6) | n | 0.30/0.13 | pass D (DN) to na while CK = 1 |
| | Mpass_p (M11, M16) | p | 0.42/0.13 | pass D (DN) to pa while CKN = 0 |
| hx_inputs | MDN_n / MDN_p | n / p | 0.64 / 0.96 | DN inverter |
| | MCKN_n / MCKN_p | n / p | 0.64 / 0.96 | CKN = not GATE |
| | MCK_n / MCK_p | n / p | 0.64 / 0.96 | CK = not CKN |
| hx_outbuf | M17 / M7 | p / n | 1.0 / 0.64 | Q_N: pMOS gated by n1, nMOS gated by p1 |
| | M18 / M8 | p / n | 1.0 / 0.64 | Q: pMOS gated by n2, nMOS gated by p2 |

## Runs

Schematic only, ngspice 45 (PSP through the kit's OSDI models, one thread a run), 2026-12-20,
netlist files `hx_dlxp_1.spice` and `parts/{hx_section,hx_half,hx_inputs,hx_outbuf}.spice` with
sha256:4dbab3b115b70ed0 (run.py prints this fingerprint with every run). Run folder /tmp/run_sim.

The netlist instantiates the kit's devices with an M prefix (`Mstrong_n ... sg13_lv_nmos`); in
the kit's models `sg13_lv_nmos` and `sg13_lv_pmos` are subcircuits, and ngspice refuses the M line
("could not find a valid modelname"). Every figure below was therefore run with `--x-prefix`,
which simulates a copy in the run folder with those instance names prefixed by X and nothing else
changed. Without the option run.py fails on that ngspice error.

    python3 cells/hx_dlxp_1/bench/run.py --x-prefix hold_write --corners tt ss
    python3 cells/hx_dlxp_1/bench/run.py --x-prefix hit_d_side
    python3 cells/hx_dlxp_1/bench/run.py --x-prefix --run-dir /tmp/run_sim/settled hit_d_side --t-hit 305e-9

Decks in `bench/`: `hold_write.sp` (transient: writes, holds with D toggling, delays, levels and
current 300 ns into each hold), `hold_dc.sp` (the DC hold point of both states, D equal and
opposite: settled levels and static current), `hit_d_side.sp` (one storage-node hit after a
write). `run.py` writes corner.inc / dut.inc / case.inc into each run's folder, runs
`ngspice -b`, and fails on any ngspice error, failed or missing measure.

### Write, hold, levels, delays (hold_write.sp, hold_dc.sp)

Corners: tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C. Outputs loaded with 5 fF, input
edges 50 ps. "eq" / "op": D equal / opposite to the held value.

| figure | tt | ss |
|---|---|---|
| writes 0 and 1 through D (GATE = 1) | yes | yes |
| holds 0 and 1, D toggling 4 times then steady 300 ns each way | yes | yes |
| write 1, GATE 50% to n1 / p1 / n2 / p2 at VDD/2 (ps) | 273 / 59 / 85 / 300 | 527 / 84 / 126 / 553 |
| write 0, GATE 50% to n1 / p1 / n2 / p2 at VDD/2 (ps) | 78 / 317 / 287 / 78 | 115 / 579 / 540 / 110 |
| GATE to Q, write 1 / write 0 (ps) | 147 / 156 | 225 / 236 |
| D to Q transparent, D rise / D fall (ps) | 113 / 130 | 172 / 197 |
| D to Q_N transparent, D rise / D fall (ps) | 86 / 91 | 129 / 132 |
| n-high, DC hold point, eq / op (V) | 0.947 / 0.942 | 0.817 / 0.810 |
| p-low, DC hold point, eq / op (V) | 0.297 / 0.307 | 0.326 / 0.334 |
| n-high 315 ns into the hold (eq), and 100 ns earlier (V) | 0.860, 0.850 | 0.765, 0.754 |
| p-low 315 ns into the hold (eq), and 100 ns earlier (V) | 0.363, 0.373 | 0.345, 0.352 |
| lowest n-high / highest p-low in the hold (at GATE falling, V) | 0.767 / 0.438 | 0.677 / 0.398 |
| Q, Q_N distance from the rail, low / high, 315 ns into the hold (mV) | 0.31 / 0.53 | 0.39 / 0.72 |
| Q, Q_N distance from the rail, low / high, DC hold point (mV) | 0.04 / 0.12 | 0.16 / 0.57 |
| static supply current, DC hold point, eq / op (nA) | 80 / 99 | 257 / 307 |
| supply current 315 ns into the hold, eq (nA) | 583 | 505 |
| supply current 615 ns into the hold, op (nA) | 371 | 397 |

Both held states give the same figures to the digits shown (the cell is symmetric); the table
gives one. The supply current is the whole cell's (inputs, section, buffers).

- The degraded levels creep: after a write, n-high starts near VDD - Vtn of the pass device and
  rises through the weak nMOS stack by subthreshold current (0.767 V at GATE falling, 0.860 V
  315 ns later, 0.947 V at the DC point, tt); p-low falls the same way. 315 ns into the hold the
  supply current is still 7 times (tt) and 2 times (ss) the DC figure, because the buffer pMOS
  gated by n-high is not yet off. So figures
  read "300 ns into the hold" depend on how long ago the write was; the DC figures are the
  settled ones. The eq/op difference in the transient rows is mostly this creep (the op window is
  300 ns later), not D; the DC rows show the D effect alone (op: n-high 5 mV (tt) and 8 mV (ss)
  lower, p-low 9 and 8 mV higher, current 24% and 20% higher).
- Step: the transient caps the step at 20 ps. Rerun at tt with a 5 ps cap (a copy of the deck with
  `tran 5p 1380n`, run by hand in /tmp/run_sim/hw5p): delays and write times within 3.3% (2.6 ps),
  levels and currents the same to 4 digits, glitch peaks of a few mV within 0.3 mV.

### Hit, D equal or opposite (hit_d_side.sp), tt only

The cell is written to 1 through D (GATE = 1, D rising at 1 ns from a settled 0), GATE falls at
5 ns, D is set equal (1) or opposite (0) at 6 ns, and one storage node is hit at t_hit with
I(t) = Q/(tau_d - tau_r) (exp(-t/tau_d) - exp(-t/tau_r)), tau_r = 200 ps, tau_d = 50 ps (ngspice's
EXP source with both delays at t_hit is exactly this; checked: 100 fC into 1 pF gives 100.0 mV).
n-half nodes are pulled down, p-half nodes up. Critical charge: log bisection between 1 fC and
5 pC, endpoints then 8 steps (bracket ratio 1.034). A trial's node voltages are read 5 ns,
20 ns, 100 ns, 300 ns and 1 us after the hit and compared with two no-hit runs, the stored state
(written 1) and the opposite state (written 0), same D.

Decision: "strict" = all four storage nodes within 50 mV of one reference from some read to the
last (1 us). Where strict does not decide, "logic" decides: the two nodes the state drives to a
rail (n-half 0, p-half 1) within 50 mV of that reference and the two degraded nodes on its side
of VDD/2, from some read to the last. Strict leaves hits that drive a node far past the rail
undecided for more than 1 us even when the state is plain: such a hit turns the weak device it
gates fully on and leaves the other half's degraded node at 1.10 V (n-high) or 0.12 V (p-low)
where a write leaves 0.75 V and 0.47 V, and that level creeps back over microseconds.

t_hit = 10 ns (5 ns after GATE falls; pre-hit n-high 0.748 V, p-low 0.469 V for both D):

| node | direction | qcrit, D equal (1) | qcrit, D opposite (0) |
|---|---|---|---|
| n1 | pulled down | 3410 fC (3354 to 3468) | 3299 fC (3244 to 3354) |
| n2 | pulled down | > 5000 fC | > 5000 fC |
| p1 | pulled up | > 5000 fC | > 5000 fC |
| p2 | pulled up | 1696 fC (1668 to 1724) | 1343 fC (1321 to 1366) |

52 runs. The strict rule decided every n1 trial; it left the 5 pC trials of n2, p1, p2 (and one
p2 trial at 1.72 pC, D opposite) undecided, and those were decided by the logic rule (n2, p1 kept,
p2 flipped). At t_hit = 305 ns (300 ns after GATE falls, pre-hit n-high 0.857 V, p-low 0.367 V)
no node flips at 5 pC for either D (20 runs; strict undecided for n2 and p1 at 5 pC, kept by the
logic rule).

D opposite is worse: it lowers the critical charge of the vulnerable nodes, p2 by 21% and n1 by
3% (n1's two brackets touch, so that one is at the bisection's resolution). The pre-hit levels
are the same for both D (within 0.1 mV), so the difference arises during the hit. A likely path,
not isolated by a run: the hit node is driven more than a threshold past its rail (p2 to 2.2 V
with CKN at 1.2 V, n1 to -1.0 V with CK at 0), its pass device turns on and conducts toward DN
(D): toward the stored value with D equal, toward the opposite rail with D opposite. The cell is
weakest just after a write: 5 ns after GATE falls p2 flips at 1.3 pC; after 300 ns of hold no
node flips at 5 pC, so the settled hold shows no D difference at tt.

Step: the hit deck caps the step at 100 ps and puts breakpoints through the hit (an idle PWL
source; ngspice sets none for EXP, and without them a step straddled the hit's start). Reruns
with a 10 ps cap gave the same brackets: p2, both D, this netlist
(`run.py --x-prefix --run-dir /tmp/run_sim/t10p_p2 hit_d_side --nodes p2 --tstep 1e-11`), and
n1, both D, on the netlist before the hx_half split (pass nMOS 0.42 um then).

## Not run

- ff corner (the decks take it: `--corners ff`), and any hit at ss or ff.
- Anything extracted: all figures are schematic.
- Hits on a stored 0, pair hits, hits at speed (hard_fmax), Monte Carlo.
- Liberty characterisation (setup, hold, pulse width, capacitances, energy).
