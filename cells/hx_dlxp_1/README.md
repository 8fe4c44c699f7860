# hx_dlxp_1: hardened latch

One hardened storage section (Idaho paper, "SEU Hardening of CMOS Memory Circuits", Figures 1
and 5) used as a latch: transparent while GATE = 1, holding while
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

## Layout

Figures of the 2026-12-20 runs of `make gds lef` and then `signoff run
signoff/persistcells.toml`; the simulations in this README do not use the layout.

- Drawn from lclayout parts: hx_inputs (10 sites), hx_half twice (12 sites each, the second
  mirrored) and hx_outbuf (6 sites), assembled by `layout/assemble.py` with 8 joins (Metal2 stubs,
  Metal3 trunks).
- 40 sites, 19.2 x 3.78 um = 72.58 um2, against 30.84 um2 for the kit's sg13g2_dlhq_1 (2.35x).
  The stretch row for area asks at most 46.3 um2; this layout misses it.
- signoff run: drc, abutment, lvs, pex, lef, original and rebuilt pass for hx_dlxp_1. lvs: 26
  devices and 6 ports match (the storage-node labels n1 n2 p1 p2 are labels, not ports). pex:
  24.5 fF of wiring.

Wall times of these runs are in the project README ("Figures").

## First sizing (netlist sha256:a90289f1b08d9c70, see "Runs")

All devices L = 0.13 um, the kit's `sg13_lv_nmos` / `sg13_lv_pmos`, written as the kit writes
them: X instances, because the kit's models define both as subcircuits. Weak devices are series
stacks of k = 2 minimum devices. Names are the netlist's, with the Idaho paper's in brackets.

| part | device | type | W/L (um) | role |
|---|---|---|---|---|
| hx_half (xa, xb) | XMstrong_n (M3, M5) | n | 0.84/0.13 | strong pull-down of na, gated by nb (cross-coupled) |
| | XMweak_n1, XMweak_n2 (M2, M4) | n | 2 x 0.15/0.13 in series | weak pull-up of na, gated by pa |
| | XMstrong_p (M12, M14) | p | 1.0/0.13 | strong pull-up of pa, gated by pb (cross-coupled) |
| | XMweak_p1, XMweak_p2 (M13, M15) | p | 2 x 0.15/0.13 in series | weak pull-down of pa, gated by na |
| | XMpass_n (M1, M6) | n | 0.30/0.13 | pass D (DN) to na while CK = 1 |
| | XMpass_p (M11, M16) | p | 0.42/0.13 | pass D (DN) to pa while CKN = 0 |
| hx_inputs | XMDN_n / XMDN_p | n / p | 0.64 / 0.96 | DN inverter |
| | XMCKN_n / XMCKN_p | n / p | 0.64 / 0.96 | CKN = not GATE |
| | XMCK_n / XMCK_p | n / p | 0.64 / 0.96 | CK = not CKN |
| hx_outbuf | XM17 / XM7 | p / n | 1.0 / 0.64 | Q_N: pMOS gated by n1, nMOS gated by p1 |
| | XM18 / XM8 | p / n | 1.0 / 0.64 | Q: pMOS gated by n2, nMOS gated by p2 |

## Runs

Schematic only, ngspice 45 (PSP through the kit's OSDI models, one thread a run), netlist files
`hx_dlxp_1.spice` and `parts/{hx_section,hx_half,hx_inputs,hx_outbuf}.spice` with
sha256:a90289f1b08d9c70 (run.py prints this fingerprint with every run). The hold_write figures
are of the 2026-12-21 runs through the project's ngspice runner, `persistcells/ngspice.py`. The
hit figures are of the 2026-12-20 runs, made when run.py loaded only the MOS corner library and
used ngspice's default options; they have not been rerun. Run folders are under
build/bench/hx_dlxp_1 (the default; never committed).

    python3 cells/hx_dlxp_1/bench/run.py hold_write --corners tt ss
    python3 cells/hx_dlxp_1/bench/run.py hit_d_side
    python3 cells/hx_dlxp_1/bench/run.py --run-dir build/bench/hx_dlxp_1/settled hit_d_side --t-hit 305e-9

The 2026-12-20 runs printed the same lines as the previous runs of these commands (netlist
sha256:4dbab3b115b70ed0): every `name = value` line and every hit trial line was equal, compared
line by line, and so did the 10 ps p2 rerun below. That netlist wrote the kit's devices with an
M prefix, which ngspice refuses, so those runs simulated a copy with the instances renamed X; the
netlist now carries those X names itself. The circuit is the same; only the fingerprint changed.

hx_dlxp_1.spice includes `../parts/hx_section.spice`, which includes `hx_half.spice`. ngspice 45
finds such a relative name in the including file's folder only when neither the working folder,
nor the top deck's folder, nor a folder of its sourcepath holds a file of that name: a decoy
`hx_half.spice` in either of the first two was read in place of `cells/parts/hx_half.spice`
(Q = Q_N = 1.18 V), with no message. A run's folder is both of the first two and holds only the
deck and the kit's .spiceinit, which adds the kit's model and cell-library folders to the
sourcepath. run.py therefore refuses to start when one of those folders holds such a file; none
did in these runs.

Decks in `bench/`: `hold_write.sp` (transient: writes, holds with D toggling, delays, levels and
current 300 ns into each hold), `hold_dc.sp` (the DC hold point of both states, D equal and
opposite: settled levels and static current), `hit_d_side.sp` (one storage-node hit after a
write), `hit_charge_check.sp` (the hit source alone into 1 pF). `run.py` puts the corner's
model libraries, temperature, supply and options, the `.include` of the netlist and the case
parameters after each deck's title line and runs the result with `persistcells.ngspice`, which
fails a run on any ngspice error, a failed, missing or garbled measure (a `name = value` line
whose value is not a number), and two printed copies of a measure that differ.
`tests/test_ngspice.py` tests these checks; `tests/test_latch_bench.py` tests the decks run.py
writes, the include guard, the hit decision and the bisection on small inputs, without ngspice.

### Write, hold, levels, delays (hold_write.sp, hold_dc.sp)

Corners of `signoff/persistcells.limits.toml`: tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V
125 C. Outputs loaded with 5 fF, input edges 50 ps. "eq" / "op": D equal / opposite to the held
value.

| figure | tt | ss |
|---|---|---|
| writes 0 and 1 through D (GATE = 1) | yes | yes |
| holds 0 and 1, D toggling 4 times then steady 300 ns each way | yes | yes |
| write 1, GATE 50% to n1 / p1 / n2 / p2 at VDD/2 (ps) | 273 / 59 / 84 / 300 | 527 / 84 / 126 / 553 |
| write 0, GATE 50% to n1 / p1 / n2 / p2 at VDD/2 (ps) | 76 / 317 / 287 / 81 | 115 / 580 / 541 / 111 |
| GATE to Q, write 1 / write 0 (ps) | 146 / 156 | 225 / 236 |
| D to Q transparent, D rise / D fall (ps) | 113 / 131 | 173 / 198 |
| D to Q_N transparent, D rise / D fall (ps) | 87 / 92 | 131 / 133 |
| n-high, DC hold point, eq / op (V) | 0.946 / 0.941 | 0.817 / 0.810 |
| p-low, DC hold point, eq / op (V) | 0.297 / 0.307 | 0.326 / 0.334 |
| n-high 315 ns into the hold (eq), and 100 ns earlier (V) | 0.860, 0.850 | 0.765, 0.754 |
| p-low 315 ns into the hold (eq), and 100 ns earlier (V) | 0.363, 0.373 | 0.345, 0.352 |
| lowest n-high / highest p-low in the hold (at GATE falling, V) | 0.768 / 0.438 | 0.677 / 0.397 |
| Q, Q_N distance from the rail, low / high, 315 ns into the hold (mV) | 0.31 / 0.53 | 0.39 / 0.72 |
| Q, Q_N distance from the rail, low / high, DC hold point (mV) | 0.04 / 0.12 | 0.16 / 0.57 |
| static supply current, DC hold point, eq / op (nA) | 80 / 99 | 257 / 307 |
| supply current 315 ns into the hold, eq (nA) | 583 | 505 |
| supply current 615 ns into the hold, op (nA) | 371 | 397 |

Both held states give the same figures to the digits shown (the cell is symmetric), but for
three entries that differ by one in the last digit; the table gives hold 0 (hold 1: lowest
n-high 0.767 V at tt, 506 nA at 315 ns and 396 nA at 615 ns at ss). The supply current is the
whole cell's (inputs, section, buffers).

- The degraded levels creep: after a write, n-high starts near VDD - Vtn of the pass device and
  rises through the weak nMOS stack by subthreshold current (0.768 V at GATE falling, 0.860 V
  315 ns later, 0.946 V at the DC point, tt); p-low falls the same way. 315 ns into the hold the
  supply current is still 7 times (tt) and 2 times (ss) the DC figure, because the buffer pMOS
  gated by n-high is not yet off. So figures read "300 ns into the hold" depend on how long ago the write was; the DC figures are the
  settled ones. The eq/op difference in the transient rows is mostly this creep (the op window is
  300 ns later), not D; the DC rows show the D effect alone (op: n-high 5 mV (tt) and 8 mV (ss)
  lower, p-low 9 and 8 mV higher, current 24% and 20% higher).
- Step: the transient caps the step at 20 ps (run.py's `--tstep`, default 20e-12). Rerun at tt
  with a 5 ps cap, `run.py --run-dir build/bench/hx_dlxp_1/hw5p hold_write --corners tt --tstep 5e-12`:
  delays and write times within 0.10% (at most 0.29 ps, w1_p2), levels 300 ns into the hold and
  currents the same to 4 digits, the lowest n-high and highest p-low in the hold within 0.013 mV,
  glitch peaks of a few mV within 0.015 mV; the DC figures are identical. The 2026-12-20 runs,
  with ngspice's default options, were within 3.3% of their own 5 ps rerun (w0_p2), and the
  delays in the table moved by as much from those runs (w0_p2 78 to 81 ps at tt). At tt the DC
  levels moved by at most 0.6 mV, within the solver's tolerance (reltol 1e-3), and the DC
  currents by at most 0.11%.

### Hit, D equal or opposite (hit_d_side.sp), tt only

The cell is written to 1 through D (GATE = 1, D rising at 1 ns from a settled 0), GATE falls at
5 ns, D is set equal (1) or opposite (0) at 6 ns, and one storage node is hit at t_hit with
I(t) = Q/(tau_d - tau_r) (exp(-t/tau_d) - exp(-t/tau_r)), tau_r = 200 ps, tau_d = 50 ps (ngspice's
EXP source with both delays at t_hit is exactly this; checked with `ngspice -b
cells/hx_dlxp_1/bench/hit_charge_check.sp`: 100 fC into 1 pF leaves 100.0 mV, and the current
peaks at 315.0 uA 92.43 ps after t_hit, where the formula gives 92.42 ps).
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
of p2 and n1, both D, with a 10 ps cap gave the same brackets as the table (24 runs each):

    python3 cells/hx_dlxp_1/bench/run.py --run-dir build/bench/hx_dlxp_1/t10p_p2 hit_d_side --nodes p2 --tstep 1e-11
    python3 cells/hx_dlxp_1/bench/run.py --run-dir build/bench/hx_dlxp_1/t10p_n1 hit_d_side --nodes n1 --tstep 1e-11

## Liberty (extracted netlist)

`make lib` characterises the netlist that `signoff extract` writes, at tt, ss and ff (method and
criteria in the project README, "Characterisation"). The table sets hx_dlxp_1 beside the kit's
sg13g2_dlhq_1, read from both Liberty files by `python -m persistcells.compare hx_dlxp_1
sg13g2_dlhq_1 --corners tt ss`: delays at input slew 0.0966 ns and load 0.0234 pF (the point of
the Verilog specify block), setup and hold at 0.0186 ns on both pins, capacitance as the
Liberty's `capacitance` (the mean of rise and fall), leakage as `cell_leakage_power` (the mean of
the states). Figures of the characterisation of 2026-12-21 (`make lib` on an 8-core machine).

| figure | unit | hx_dlxp_1 tt | sg13g2_dlhq_1 tt | hx_dlxp_1 ss | sg13g2_dlhq_1 ss |
|---|---|---|---|---|---|
| D to Q, rise | ps | 310.6 | 276.8 | 477.3 | 417.1 |
| D to Q, fall | ps | 351.5 | 246.2 | 530.9 | 373.1 |
| GATE to Q, rise | ps | 340.9 | 250.9 | 527.2 | 377.3 |
| GATE to Q, fall | ps | 355.5 | 251.6 | 546.3 | 384.5 |
| setup, D rise | ps | 117.2 | 102.7 | 187.5 | 158.9 |
| setup, D fall | ps | 164.1 | 46.46 | 250 | 75.8 |
| hold, D rise | ps | -15.62 | -95.36 | -31.25 | -146.7 |
| hold, D fall | ps | -23.44 | -36.68 | -39.06 | -61.13 |
| D capacitance | fF | 29.38 | 2.283 | 27.49 | 2.133 |
| GATE capacitance | fF | 2.688 | 2.283 | 2.586 | 2.129 |
| leakage, mean of states | nW | 76.39 | 0.3685 | 218.6 | 1.701 |
| area | um2 | 72.58 | 30.84 | 72.58 | 30.84 |

- hx_dlxp_1 is 60 to 105 ps slower than sg13g2_dlhq_1 from D and GATE at tt, and its setup
  with D falling is 118 ps longer.
- D loads its driver with 28.6 fF (rise) and 30.2 fF (fall) while GATE = 1 and 6.0 fF while
  holding (tt): D drives the pass devices and, through them, writes the storage nodes against the
  cross-coupled devices. The kit's latch buffers D (2.3 fF). The Liberty gives the largest
  figure and the range.
- The split-gate buffers leak 48 to 345 times what sg13g2_dlhq_1 does in the same state at tt
  (18 to 117 nW; 47 to 331 nW at ss), and after every write they draw about 12 uA (tt) that decays over
  microseconds: the supply current is back within a factor of 2 of the leakage after 5 us at
  tt, 1 us at ss and 2 to 5 us at ff. A write therefore costs 0.57 to 0.61 pJ (tt, 18.6 ps, 1 fF)
  in the Liberty, against 0.012 to 0.016 pJ for sg13g2_dlhq_1; the first 3.1 ns of the same
  two writes draw 199 fJ. A cell written every few nanoseconds never reaches the tail, so its
  power is nearer the first figure per write.
- Pulse width of GATE high: 169 ps (tt), 270 ps (ss), 108 ps (ff) at 0.0186 ns; at 0.516 and
  2.507 ns the pulse is as narrow as its two edges allow.
- Signoff's energy items for Q and Q_N (and GATE at ff with D = Q = 0) take a window of
  nanoseconds and disagree: 'tool:' rows in signoff/pending.

## Critical charge (extracted)

`qcrit_hx_dlxp_1` (`persistcells/benches/qcrit.py`; the project README, "Critical charge")
hits every storage node of the extracted latch with the double-exponential current of 200 ps
and 50 ps. Figures of `signoff run signoff/persistcells.toml` of 2026-12-21 (6 cores), read
from `build/signoff/persistcells/spec/qcrit_hx_dlxp_1/CORNER.../command.log`, in
fC; "none" means that no charge up to 5 pC had the effect.

No single storage-node hit up to 5 pC flips the settled latch at tt, ss or ff, in either value
and with D equal or opposite (`single_flips` = 0): both locked rows are met. The outputs still
glitch: Q or Q_N crosses VDD/2 at about 8 to 34 fC while the latch keeps its state.

| node | settled, tt / ss / ff | output glitch, tt / ss / ff |
|---|---|---|
| n1 | none / none / none | 24.81 / 15.77 / 33.54 |
| n2 | none / none / none | 23.59 / 15 / 32.71 |
| p1 | none / none / none | 11.67 / 8.413 / 17.01 |
| p2 | none / none / none | 10.82 / 7.744 / 16.18 |

Right after a write, the least flipping charge of each node at each time after GATE falls,
over both values and both D levels:

| node | 0.5 ns | 1 ns | 2 ns | 5 ns | 20 ns | 100 ns |
|---|---|---|---|---|---|---|
| n1 (tt) | none | none | none | none | none | none |
| n2 (tt) | none | none | none | none | none | none |
| p1 (tt) | 3706 | none | none | none | none | none |
| p2 (tt) | 2176 | 3244 | none | none | none | none |
| n1 (ss) | 750.5 | 916.4 | 1278 | 2840 | none | none |
| n2 (ss) | none | none | none | none | none | none |
| p1 (ss) | 89.25 | 120.4 | 219.2 | 857.4 | none | none |
| p2 (ss) | 80.78 | 89.25 | 109 | 191.8 | 1460 | none |
| n1 (ff) | none | none | none | none | none | none |
| n2 (ff) | none | none | none | none | none | none |
| p1 (ff) | none | none | none | none | none | none |
| p2 (ff) | none | none | none | none | none | none |

Pairs, the total charge split equally between the two nodes:

| pair | tt | ss | ff |
|---|---|---|---|
| n1 + p2 | 18.07 | 15.3 | 20.65 |
| n2 + p1 | 18.07 | 15.3 | 20.65 |

Every other pair keeps its state at 5 pC. The bench took 43, 57 and 40 ngspice runs with 311,
466 and 284 hit runs, 38, 74 and 70 s at tt, ss and ff, sharing 6 cores with the rest of the
signoff run.

## Not run

- The schematic study in "Runs" at ff (the decks take it: `--corners ff`), and its hits at ss or
  ff; the extracted latch is hit at all three corners ("Critical charge (extracted)").
- Hits at speed (hard_fmax), Monte Carlo.
