# hx_dlxp_1: hardened latch

One hardened storage section (Idaho paper, "SEU Hardening of CMOS Memory Circuits", Figures 1
and 5) used as a latch: transparent while GATE = 1, holding while GATE = 0. Q follows D; Q_N is
its complement. On slow silicon at -40 C a section can power up split, with Q and Q_N both low
and the cell drawing tens of microamps, until its first write. Storage nodes n1 n2 p1 p2
(`storage.toml`): n1 and p1 carry the value of D, n2 and p2 its complement; n1, n2 touch only
n-channel devices, p1, p2 only p-channel devices.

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
signoff/persistcells.toml`.

- Drawn from lclayout parts: hx_inputs (10 sites), hx_half twice (12 sites each, the second
  mirrored) and hx_outbuf (6 sites), assembled by `layout/assemble.py` with 8 joins (Metal2 stubs,
  Metal3 trunks).
- 40 sites, 19.2 x 3.78 um = 72.58 um2, against 30.84 um2 for the kit's sg13g2_dlhq_1 (2.35x).
  The stretch row for area asks at most 46.3 um2; this layout misses it.
- signoff run: drc, abutment, lvs, pex, lef, original and rebuilt pass for hx_dlxp_1. lvs: 26
  devices and 6 ports match (the storage-node labels n1 n2 p1 p2 are labels, not ports). pex:
  24.5 fF of wiring.

Wall times of these runs are in the project README ("Figures").

## Sizing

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

## Liberty (extracted netlist)

`make lib` characterises the netlist that `signoff extract` writes, at tt, ss and ff (method and
criteria in the project README, "Characterisation"). The table sets hx_dlxp_1 beside the kit's
sg13g2_dlhq_1, read from both Liberty files by `python -m persistcells.compare hx_dlxp_1
sg13g2_dlhq_1 --corners tt ss`: delays at input slew 0.0966 ns and load 0.0234 pF (the point of
the Verilog specify block), setup and hold at 0.0186 ns on both pins, capacitance as the
Liberty's `capacitance` (the mean of rise and fall), leakage as `cell_leakage_power` (the mean of
the states). Figures of `make -j8` of 2026-12-23 on an 8-core machine.

| figure | unit | hx_dlxp_1 tt | sg13g2_dlhq_1 tt | hx_dlxp_1 ss | sg13g2_dlhq_1 ss |
|---|---|---|---|---|---|
| D to Q, rise | ps | 310.6 | 276.8 | 477.3 | 417.1 |
| D to Q, fall | ps | 351.5 | 246.2 | 530.9 | 373.1 |
| GATE to Q, rise | ps | 340.9 | 250.9 | 527.2 | 377.3 |
| GATE to Q, fall | ps | 355.5 | 251.6 | 546.3 | 384.5 |
| setup, D rise | ps | 179.7 | 102.7 | 312.5 | 158.9 |
| setup, D fall | ps | 257.8 | 46.46 | 250 | 75.8 |
| hold, D rise | ps | 65.54 | -95.36 | 1359 | -146.7 |
| hold, D fall | ps | 219.3 | -36.68 | 434.4 | -61.13 |
| D capacitance | fF | 29.38 | 2.283 | 27.49 | 2.133 |
| GATE capacitance | fF | 2.688 | 2.283 | 2.586 | 2.129 |
| leakage, mean of states | nW | 76.39 | 0.3685 | 218.6 | 1.701 |
| area | um2 | 72.58 | 30.84 | 72.58 | 30.84 |

- hx_dlxp_1 is 60 to 105 ps slower than sg13g2_dlhq_1 from D and GATE at tt. Its setup makes
  the outputs stay within 11% of VDD of their rails once there, so that the value it writes is
  one that a hold can keep: 180 and 258 ps (D rising, falling) at tt against 103 and 46 ps.
- Each hold is the worst found over writes of the kept value from the setup limit to settled
  (project README, "Timing with the library"), so it is far longer than the kit's: at these slews
  65.5 and 219.3 ps (D rising, falling) at tt, 1359 and 434 ps at ss, 48.4 and 30.0 ps at ff.
  The longest, at ss, is set by a value written 275 ps before GATE falls, 25 ps beyond the setup
  (build/char/ss/hx_dlxp_1.json, `hold_checks`); near the setup limit the hold moves by a
  nanosecond within tens of picoseconds of write time (signoff/pending project:liberty:hold-sampled).
  With D at 2.507 ns the hold is D's ramp less the setup or more, 2.7 to 3.5 ns.
- D loads its driver with 28.6 fF (rise) and 30.2 fF (fall) while GATE = 1 and 6.0 fF while
  holding (tt): D drives the pass devices and, through them, writes the storage nodes against the
  cross-coupled devices. The kit's latch buffers D (2.3 fF). The Liberty gives the largest
  figure and the range.
- The split-gate buffers leak 48 to 345 times what sg13g2_dlhq_1 does in the same state at tt
  (18 to 117 nW; 47 to 331 nW at ss), and after every write they draw a tail current that decays
  over microseconds. The characterisation's 30 us runs after a write (build/char/CORNER/
  hx_dlxp_1.json, `write_tail`, 2026-12-21; the mean over the tenth of the time before each
  point, the higher of the two values written; the D and GATE writes agree within 0.1%):

  | corner | 0.1 us | 1 us | 10 us | 30 us | leakage, mean of states |
  |---|---|---|---|---|---|
  | tt | 0.584 uA | 0.096 uA | 0.021 uA | 0.016 uA | 0.064 uA |
  | ss | 0.405 uA | 0.083 uA | 0.044 uA | 0.044 uA | 0.202 uA |
  | ff | 1.03 uA | 0.183 uA | 0.047 uA | 0.040 uA | 0.097 uA |

- A write's energy is taken over its window of nanoseconds with the current at the window's end
  taken off (project README, "Characterisation"): at tt, 18.6 ps and 1 fF, writing 1 through D
  costs 45.7 fJ and writing 0 96.7 fJ, through GATE 54.8 and 85.5 fJ, against 12 to 16 fJ for
  sg13g2_dlhq_1's arcs. The tail is not in these figures. `signoff run` (2026-12-23) passed
  every arcs item of the latch at tt, ss and ff but its holds, which signoff takes from a
  settled latch (signoff/pending, 'tool:').
- The hold-analysis files (`lib/persistcells_*_min.lib`) give each delay as the least of the
  settled latch's, the latch clocked at its least pulse widths in two clock shapes and the latch
  written 2 ns before the edge (project README, "Time since a write"). At the Verilog point
  (0.0966 ns, 0.0234 pF), in ps (`make -j8`, 2026-12-23):

  | arc | edge | tt | tt `_min` | ss | ss `_min` | ff | ff `_min` |
  |---|---|---|---|---|---|---|---|
  | D to Q | rise | 310.6 | 267.9 | 477.3 | 415.7 | 217.8 | 193.0 |
  | D to Q | fall | 351.5 | 283.9 | 530.9 | 429.6 | 239.2 | 206.8 |
  | D to Q_N | rise | 285.2 | 219.2 | 416.8 | 311.9 | 198.7 | 170.8 |
  | D to Q_N | fall | 243.5 | 201.3 | 365.7 | 307.3 | 174.2 | 152.8 |
  | GATE to Q | rise | 340.9 | 285.0 | 527.2 | 425.7 | 233.0 | 205.3 |
  | GATE to Q | fall | 355.5 | 275.6 | 546.3 | 395.0 | 238.4 | 196.5 |
  | GATE to Q_N | rise | 325.0 | 282.4 | 500.1 | 418.5 | 220.7 | 193.3 |
  | GATE to Q_N | fall | 284.0 | 223.0 | 437.0 | 328.2 | 196.4 | 165.4 |

  Over the whole tables the clocked latch is up to 60% (tt), 47% (ss) and 50% (ff) faster, most
  from D to Q_N, whose outputs start as little as 80% of the way to their rails. Its transitions
  are up to 2.6 times the setup-analysis file's (signoff/pending
  project:liberty:timing-after-a-pause). The clocked trials widened the high pulse of 97, 66 and
  96 of the 392 clock shapes at tt, ss and ff, where the latch at its least pulse widths did not
  work (signoff/pending project:liberty:pulse-width-with-d-moving).
- Pulse width of GATE high: 169 ps (tt), 270 ps (ss), 108 ps (ff) at 0.0186 ns; at 0.516 and
  2.507 ns the pulse is as narrow as its two edges allow.

## Critical charge (extracted)

`qcrit_hx_dlxp_1` (`persistcells/benches/qcrit.py`; the project README, "Critical charge")
hits every storage node of the extracted latch with the double-exponential current of 200 ps
and 50 ps. Figures of `signoff run signoff/persistcells.toml --only spec` of 2026-12-21
(8 cores), read from `build/signoff/persistcells/spec/qcrit_hx_dlxp_1/CORNER.../command.log`, in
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

Output glitches right after a write: the least charge at each time after GATE falls that moves
Q or Q_N across VDD/2, whether the latch then keeps its state or not, over both values and both
D levels:

| node | 0.5 ns | 1 ns | 2 ns | 5 ns | 20 ns | 100 ns |
|---|---|---|---|---|---|---|
| n1 (tt) | 19.97 | 19.97 | 20.65 | 20.65 | 21.35 | 22.81 |
| n2 (tt) | 20.65 | 21.35 | 21.35 | 21.35 | 22.07 | 22.07 |
| p1 (tt) | 9.606 | 9.931 | 9.931 | 10.27 | 10.61 | 10.97 |
| p2 (tt) | 8.409 | 8.409 | 8.409 | 8.693 | 8.988 | 9.606 |
| n1 (ss) | 12.12 | 12.12 | 12.54 | 12.54 | 13.4 | 14.32 |
| n2 (ss) | 12.54 | 12.54 | 12.96 | 12.96 | 13.4 | 13.85 |
| p1 (ss) | 6.662 | 6.887 | 6.887 | 7.12 | 7.61 | 7.868 |
| p2 (ss) | 5.456 | 5.456 | 5.641 | 5.832 | 6.233 | 6.887 |
| n1 (ff) | 30.78 | 30.78 | 30.78 | 30.78 | 31.82 | 31.82 |
| n2 (ff) | 30.78 | 30.78 | 30.78 | 30.78 | 31.82 | 31.82 |
| p1 (ff) | 15.82 | 15.82 | 15.82 | 16.36 | 16.36 | 16.36 |
| p2 (ff) | 13.85 | 13.85 | 13.85 | 14.32 | 14.8 | 15.3 |

These tables after a write are at tt, ss (125 C) and ff only. On slow silicon at 1.08 V the
cells stay soft far longer at lower temperature: 5 pC on a vulnerable storage node still flips
the flop microseconds after a write at 25 C and tens of microseconds after it at -40 C.

Pairs, the total charge split equally between the two nodes:

| pair | tt | ss | ff |
|---|---|---|---|
| n1 + p2 | 18.07 | 15.3 | 20.65 |
| n2 + p1 | 18.07 | 15.3 | 20.65 |

Every other pair keeps its state at 5 pC. The bench took 64 ngspice runs at each corner with
743, 898 and 716 hit runs, 61, 71 and 54 s at tt, ss and ff, sharing 8 cores with the other
spec benches.

## Not run

- Hits at speed (hard_fmax), Monte Carlo.
- The first latch study (a schematic bench of writes, hold levels and hits at tt and ss) was
  removed once `qcrit_hx_dlxp_1` hit the extracted latch at every corner; its figures went with
  it.
