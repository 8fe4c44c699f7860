# hx_dfxp_1: hardened rising-edge flip-flop

Two hardened storage sections (Idaho paper, "SEU Hardening of CMOS Memory Circuits", "Flip Flop
Design", Figure 6) as master and slave. The master is transparent while CLK = 0 and holds while
CLK = 1, and the slave does the opposite, so Q takes the value of D at the rising edge of CLK.
Q_N is its complement. On slow silicon at -40 C a section can power up split, with Q and Q_N
both low and the cell drawing tens of microamps, until its first write. Storage nodes are m_n1
m_n2 m_p1 m_p2 (master) and s_n1 s_n2 s_p1 s_p2 (slave), listed with their holding clock levels
in `storage.toml`.

| pin | direction | what |
|---|---|---|
| D | in | data |
| CLK | in | clock, rising edge |
| Q | out | stored value, split-gate buffer |
| Q_N | out | complement, split-gate buffer |
| VDD, VSS | supply | |

## Parts

`hx_dfxp_1.spice` is five instances of the parts in `cells/parts/`:

| instance | part | what |
|---|---|---|
| xin | hx_inputs | DN = not D, CKN = not CLK, CK = not CKN |
| xm | hx_section | master; CKN drives its n-pass gates and CK its p-pass gates |
| xmo | hx_outbuf | master-to-slave stage: m_q carries the master's value, m_qn its complement |
| xs | hx_section | slave, from m_q and m_qn; CK drives its n-pass gates |
| xout | hx_outbuf | Q and Q_N |

The sizes are those of hx_dlxp_1 (`cells/hx_dlxp_1/README.md`), with weak stacks of two
minimum devices. The flop has 46 devices.

## Layout

`layout/assemble.py` places xin, the two master halves (the second mirrored), xmo, the two
slave halves (the second mirrored) and xout from left to right. The cell is 70 sites,
33.6 x 3.78 um = 127.01 um2, which is 2.41 times sg13g2_dfrbp_1 (52.62 um2). A single search
over all 14 joins ran out of its count, so `layout.toml` asks for two stages. The first four
parts are joined first, as in the latch. The slave side is joined next, and ck and ckn get a
second trunk from their last master pin. Nets that can take many tracks try the tracks that the
other nets need least first (`order = "demand"`). Without that order the two stages found no
joins in 9 minutes of search.

`signoff run signoff/persistcells.toml` (2026-12-21): drc, abutment, lvs (46 devices and 6
ports), pex (51.36 fF of wiring), lef, original and rebuilt pass for hx_dfxp_1.

### Wiring

`make wiring` writes `build/report/hx_dfxp_1.wiring.md` from the extraction. The run of
2026-12-21 gave:

| net | wiring capacitance (fF) |
|---|---|
| m_n1, m_n2, m_p1, m_p2 | 6.30, 5.98, 5.75, 4.23 |
| s_n1, s_n2, s_p1, s_p2 | 6.09, 5.04, 5.77, 5.03 |
| CLK | 0.35 |
| ck, ckn | 8.09, 10.75 |

The same run measured clock to output at tt, slew 0.0966 ns and load 0.0234 pF:

| arc | schematic (ps) | extracted (ps) | ratio |
|---|---|---|---|
| CLK to Q, writing 0 | 232.4 | 352.8 | 1.52 |
| CLK to Q, writing 1 | 242.0 | 417.2 | 1.72 |
| CLK to Q_N, writing 0 | 241.9 | 405.0 | 1.67 |
| CLK to Q_N, writing 1 | 232.4 | 404.0 | 1.74 |

The ck and ckn nets span the whole cell on Metal3, and each storage node carries 4 to 6 fF of
wiring.

## Section variants

`make variants` builds the fourteen section variants of `cells/variants.toml` in both cells
(project README, "Section variants"), joined between the rail bands. Every variant but the
committed sizing draws each strong device as two fingers of half its width. After
`make -k -j8 variants`, `signoff run signoff/variants.toml --only drc,abutment,lvs,lef` and
`make variant-wiring` (2026-12-21, the tech file's rail and notch limits in place) gave the
table below. Area is against sg13g2_dlhq_1 (30.84 um2) for the latch and sg13g2_dfrbp_1
(52.62 um2) for the flop. Wiring is the extracted capacitance of each storage node (n1 n2 p1
p2, the master's then the slave's for the flop) and of ck, ckn and dn. The ratio is the
clock-to-Q delay of the extracted cell over its schematic at tt (slew 0.0966 ns, load 23.4 fF),
least and greatest over the four arcs, D written 2 ns before the edge.

| cell | sites | x kit | drawn checks | storage nodes (fF) | ck, ckn, dn (fF) | ratio |
|---|---|---|---|---|---|---|
| hx_dlxp_1_k2s10ce | 44 | 2.59 | pass | 4.22 4.07 6.28 6.48 | 3.18 5.12 3.96 | 1.17 to 1.20 |
| hx_dlxp_1_k2s10sg | 40 | 2.35 | pass | 5.05 5.25 5.29 6.53 | 4.17 5.25 3.77 | 1.44 to 1.64 |
| hx_dlxp_1_k2s15ce | 44 | 2.59 | pass | 6.45 5.06 6.70 6.93 | 4.72 6.07 4.37 | 1.20 to 1.29 |
| hx_dlxp_1_k2s15sg | 40 | 2.35 | pass | 6.38 7.03 5.26 6.69 | 5.25 4.28 6.28 | 1.34 to 1.47 |
| hx_dlxp_1_k4s10ce | 52 | 3.06 | pass | 9.22 8.16 7.54 5.68 | 7.49 4.26 6.35 | 1.02 to 1.46 |
| hx_dlxp_1_k4s10sg | 48 | 2.82 | pass | 6.85 7.82 7.69 7.34 | 6.59 3.25 8.98 | 1.44 to 1.68 |
| hx_dlxp_1_k4s15ce | 52 | 3.06 | pass | 4.45 6.23 9.40 9.26 | 2.74 8.04 6.60 | 1.21 to 1.39 |
| hx_dlxp_1_k4s15sg | 48 | 2.82 | pass | 5.85 6.51 8.10 8.54 | 2.98 6.30 6.28 | 1.45 to 1.59 |
| hx_dlxp_1_k6s10ce | 60 | 3.53 | pass | 7.59 6.30 11.37 10.48 | 6.21 6.31 9.52 | 1.27 to 1.48 |
| hx_dlxp_1_k6s10sg | 56 | 3.29 | pass | 8.80 8.51 9.81 8.79 | 5.36 5.31 8.07 | 1.68 to 1.91 |
| hx_dlxp_1_k6s15ce | 60 | 3.53 | pass | 10.04 9.31 7.29 8.54 | 5.35 4.67 6.65 | 1.01 to 1.34 |
| hx_dlxp_1_k6s15sg | 56 | 3.29 | pass | 9.37 8.60 7.55 7.80 | 6.83 3.87 6.72 | 1.55 to 1.72 |
| hx_dfxp_1_k2s10ce | 78 | 2.69 | pass | 5.74 4.47 5.81 6.40, 4.59 5.57 6.16 5.78 | 12.67 12.56 4.94 | not measured (Q did not fall within 4.6 ns) |
| hx_dfxp_1_k2s10sg | 70 | 2.41 | pass | 4.68 5.63 6.84 4.93, 5.11 4.03 6.73 5.20 | 12.29 10.38 5.47 | 1.49 to 1.99 |
| hx_dfxp_1_k4s10ce | 94 | 3.24 | pass | 9.28 9.66 6.66 8.06, 8.33 7.64 6.85 6.18 | 13.08 16.13 5.56 | not measured (Q did not rise within 4.6 ns) |
| hx_dfxp_1_k4s10sg | 86 | 2.97 | pass | 9.45 9.37 8.63 6.31, 7.81 8.14 6.45 5.70 | 8.55 15.75 8.92 | 1.67 to 1.83 |
| hx_dfxp_1_k4s15ce | 94 | 3.24 | pass | 7.05 7.26 9.87 6.81, 5.32 6.62 9.33 8.40 | 15.32 12.21 6.36 | not measured (Q did not rise within 4.6 ns) |
| hx_dfxp_1_k4s15sg | 86 | 2.97 | pass | 7.20 7.56 7.09 8.31, 7.21 6.50 7.63 8.30 | 13.28 12.15 6.41 | 1.63 to 1.80 |
| hx_dfxp_1_k6s10ce | 110 | 3.79 | pass | 8.65 6.40 12.04 10.93, 8.01 6.16 9.86 9.31 | 18.07 13.53 8.52 | not measured (Q did not rise within 4.6 ns) |
| hx_dfxp_1_k6s10sg | 102 | 3.52 | pass | 9.19 8.90 11.42 9.99, 8.59 7.43 8.57 10.23 | 10.42 16.10 8.09 | 1.86 to 1.97 |
| hx_dfxp_1_k6s15ce | 110 | 3.79 | pass | 10.04 9.76 9.07 8.77, 10.82 9.60 7.59 7.24 | 13.64 11.91 6.69 | not measured (Q did not fall within 4.6 ns) |
| hx_dfxp_1_k6s15sg | 102 | 3.52 | pass | 9.67 10.57 6.73 8.52, 10.14 7.63 6.59 7.32 | 12.28 18.31 7.00 | 1.79 to 2.10 |
| hx_dfxp_1_k2s15sg, _k2s15ce | | | no joins fit | | | |
| hx_dlxp_1_k4s15sgp20c2 | 50 | 2.94 | pass | 8.18 7.36 5.62 6.97 | 6.09 5.45 5.72 | 1.28 to 1.56 |
| hx_dfxp_1_k4s15sgp20c2 | 88 | 3.03 | pass | 8.45 8.81 7.49 5.54, 8.43 6.81 5.79 5.11 | 12.75 16.13 6.02 | 1.51 to 1.60 |
| hx_dlxp_1_k2s10sgp20c2, hx_dfxp_1_k2s10sgp20c2 | | | no joins fit | | | |

The last four rows are the two variants of `[[extra]]` in cells/variants.toml (pass devices
twice as wide, clock inverters in two fingers), built and checked in the same way on
2026-12-21 (`make -k -j8` of their LEF, `signoff run signoff/variants.toml --only
drc,abutment,lvs,lef`, `python -m persistcells.wiring --variants` of the two cells built). 24 of
the 28 cells pass drc, abutment, lvs and lef; the four others find no joins. Before the tech file's limits, the eight
variants with strong devices 1.5 times wide at depths 4 and 6 failed M1.e in lclayout's halves
(a wire of another net 0.18 um from the VDD rail for over 1 um), and the flop at depths 4 and 6
found no joins with strong devices 1x in one finger (doc/review.md L6, L7). For
hx_dfxp_1_k2s15, whose half puts all seven signal pins within four sites, the solver finds no
solution among its candidate pieces on the seven tracks between the rail bands
(signoff/pending project:layout:variants). The ck and ckn joins are what does not fit: the
same search without either of them finds joins. Probe halves with other finger counts found
joins only with three nMOS fingers and one pMOS finger of 1.5 um, which reaches the well edge
and fails NW.c, pSD.c and pSD.i.

In the C-element flops the bench's trial writes D 2 ns before the clock edge, and Q did not
switch within the 4.6 ns after it. A probe deck of the schematic hx_dfxp_1_k2s10ce at tt (D
falling 2 ns before the edge, Q and Q_N loaded with 23.4 fF) shows why. When the slave opens,
the master's C-element stage (two devices in series) fights the slave's strong devices through
the pass devices: m_q read 0.65 to 0.73 V at samples from 0.4 to 3.9 ns after the edge, and
Q fell between the samples at 3.9 and 11.9 ns after it. Writing 1, Q crossed VDD/2 between the
samples at 0.9 and 1.9 ns after the edge. The probe deck is the wiring bench's schematic deck
run to 40 ns with the internal nodes sampled; it is not in the repository. Deeper stacks make the
cell wider and add 2 to 5 fF to each storage node.

The committed flop keeps its landed joins, on all nine tracks (signoff/pending
project:layout:rail-bands). Joined between the bands (the row k2s10sg above), its ck wiring is
12.3 fF against 8.1 fF landed, and its slowest clock-to-Q ratio 1.99 against 1.74.

## Liberty

`make lib` characterises the extracted flop at tt, ss and ff. On 2026-12-23 (`make -j8`, both
cells at three corners side by side on 8 cores) this took 1799, 1893 and 1770 ngspice runs
(tt, ss, ff), 702 to 715 s a corner. `signoff run` of that day then passed every arcs item of
the flop at the three corners but three of its holds, which signoff takes with D long at the
value to capture (signoff/pending, 'tool:'), the energies included: each event's energy is
taken over its window of nanoseconds with the supply current at the window's end taken off
(project README, "Characterisation"). At tt, 18.6 ps and 1 fF, CLK's rise plus fall into Q is
204 fJ in the Liberty against signoff's 184.7 fJ on 2026-12-22.

After each write the split-gate buffers draw a tail current that decays over microseconds. The
characterisation's 30 us runs after a CLK write (build/char/CORNER/hx_dfxp_1.json,
`write_tail`, 2026-12-21; mean over the tenth of the time before each point, the higher of the
two values written):

| corner | 0.1 us | 1 us | 10 us | 30 us | leakage, mean of states |
|---|---|---|---|---|---|
| tt | 2.98 uA | 0.583 uA | 0.132 uA | 0.097 uA | 0.103 uA |
| ss | 2.43 uA | 0.546 uA | 0.303 uA | 0.300 uA | 0.325 uA |
| ff | 3.75 uA | 0.774 uA | 0.197 uA | 0.160 uA | 0.164 uA |

What the tail costs at speed is the power bench's table under "Benches".

The table below is read by `python -m persistcells.compare hx_dfxp_1 sg13g2_dfrbp_1` from our
Liberty and the kit's at slew 0.0966 ns and load 0.0234 pF (constraints at 0.0186 ns on both
pins). The kit's figures are its Liberty's; they were not simulated here.

| figure | unit | hx_dfxp_1 tt | sg13g2_dfrbp_1 tt | hx_dfxp_1 ss | sg13g2_dfrbp_1 ss |
|---|---|---|---|---|---|
| CLK to Q, rise | ps | 417.2 | 286.6 | 604.1 | 429.1 |
| CLK to Q, fall | ps | 352.8 | 261.6 | 534.4 | 398.3 |
| setup, D rise | ps | 289.1 | 112.5 | 406.2 | 188.3 |
| setup, D fall | ps | 265.6 | 114.9 | 382.8 | 183.4 |
| hold, D rise | ps | 93.34 | -56.24 | 155.1 | -92.92 |
| hold, D fall | ps | 51.56 | -31.79 | 113.6 | -46.46 |
| D capacitance | fF | 29.18 | 1.55 | 27.24 | 1.463 |
| CLK capacitance | fF | 2.721 | 2.796 | 2.618 | 2.614 |
| leakage, mean of states | nW | 123.6 | 0.567 | 350.8 | 2.634 |
| area | um2 | 127 | 52.62 | 127 | 52.62 |

Setup and hold are taken with the outputs switching (README, "Characterisation"), so the hold
is positive where the kit's is negative. D drives the master's pass devices directly, as in
hx_dlxp_1, so it loads its driver with about 29 fF while CLK = 0. The split-gate buffers set
the leakage.

Each hold is the worst found over writes of the value to capture from the setup limit to settled
(project README, "Timing with the library"): at these slews 93.3 and 51.6 ps (D rising, falling)
at tt, 155.1 and 113.6 ps at ss, 59.4 and 26.3 ps at ff, against 62.5 and 15.6 ps (tt) and 109.4
and 23.4 ps (ss) with D set 2 ns before (the Liberty of commit 5fefb29). Each is set by D at the
setup itself; no later write tried needed more (build/char/CORNER/hx_dfxp_1.json,
`hold_checks`). With D at 2.507 ns the hold is D's ramp less the setup or more, 2.7 to 3.6 ns.

The setup-analysis file's delays are those of the table trials. The hold-analysis files
(`lib/persistcells_*_min.lib`) take the least of those, of the flop clocked at its least pulse
widths in two clock shapes with D set as late as setup allows or as the master opens, of the
flop whose slave was written 2 ns before the edge with D set 1 ns or 0.5 ns before it, and of
the flop whose D was held 100 us before the edge. At the Verilog point (0.0966 ns, 0.0234 pF),
in ps (`make -j8`, 2026-12-23, build/char/CORNER/hx_dfxp_1.json):

| arc | edge | tt | tt `_min` | tt after 100 us | ss | ss `_min` | ss after 100 us | ff | ff `_min` | ff after 100 us |
|---|---|---|---|---|---|---|---|---|---|---|
| CLK to Q | rise | 417.2 | 371.3 | 403.3 | 604.1 | 555.3 | 625.3 | 286.5 | 264.7 | 277.8 |
| CLK to Q | fall | 352.8 | 299.5 | 377.6 | 534.4 | 425.7 | 574.0 | 248.7 | 215.1 | 261.5 |
| CLK to Q_N | rise | 405.0 | 374.1 | 408.1 | 628.6 | 572.9 | 629.2 | 277.7 | 254.4 | 280.3 |
| CLK to Q_N | fall | 404.0 | 345.3 | 375.2 | 575.8 | 523.4 | 571.1 | 275.5 | 246.1 | 259.4 |

Over the whole tables the clocked flop is up to 34% (tt), 29% (ss) and 30% (ff) faster. At its
least high pulse the slave can be left undecided, so that D's next move turns it back: the
clocked trials widened the high pulse of 35, 55 and 21 of the 196 clock shapes at tt, ss and ff
(signoff/pending project:liberty:pulse-width-with-d-moving), and a shape whose outputs are past
80% of the way to their rails as the edge starts counts as working.

A settled master drives the slave faster on some arcs (CLK to Q_N falling at ff) and slower on
others: CLK to Q falling after a pause is up to 11.6% slower than the setup-analysis file at ss
(392.4 against 351.5 ps at 0.0186 ns and 1 fF; signoff/pending
project:liberty:timing-after-a-pause).

## Benches

`toggle_hx_dfxp_1` (`persistcells/benches/toggle.py`) finds the divide-by-two rate of the
extracted hx_dfxp_1 and of the extracted sg13g2_dfrbp_1. `clkcap_hx_dfxp_1`
(`persistcells/benches/clkcap.py`) measures the charge through CLK over its 50 ps ramp for
both. `signoff run --only spec` (2026-12-21, 8 cores) gave:

| corner | fmax (GHz) | steady (GHz) | sg13g2_dfrbp_1 (GHz) | ratio | failed edge | CLK (fF) | sg13g2_dfrbp_1 (fF) | ratio |
|---|---|---|---|---|---|---|---|---|
| tt | 1.83 | 2.12 | 3.21 | 0.570 | 2 (at 542.1 ps) | 2.08 | 2.67 | 0.779 |
| ss | 1.17 | 1.28 | 1.94 | 0.605 | 2 (at 847.1 ps) | 1.94 | 2.38 | 0.813 |
| ff | not run | | | | | 2.26 | 3.01 | 0.748 |

`fmax_ghz` is strict: after three warm-up cycles at 2 ns, Q must alternate from the first
counted edge. `steady_fmax_ghz` judges the same runs from the third counted edge on, the rate at
which the flop divides once it is toggling. The failed edge is the first counted edge after
which Q was wrong, at the longest period that failed the strict search. At both corners that
is edge 2: the second fast edge after the slow warm-up does not toggle, and every later one
divides. Why the second edge fails was not isolated here; a second simulation reported with
issue 14 saw CLK to Q fall 13% slower at ss with edges 200 ns apart than 2 ns apart, so a
section that has held for nanoseconds is slower to overwrite than one written a cycle before,
and the first fast cycles follow the warm-up's long ones. The strict figure binds, and the row's `ratio` is the strict
one, because a block that starts its clock after a pause sees those first edges.

`power_hx_dfxp_1` (`persistcells/benches/power.py`) divides by two with Q loaded by 5 fF, for
hx_dfxp_1 and the extracted sg13g2_dfrbp_1, and averages the supply power over 8 counted cycles
after 4 warm-up cycles. `signoff run` runs it for the stretch row hx_dfxp_1_power_vs_kit, at
most 2.0 times the kit flop's power at 500 MHz, which it misses (signoff/pending). The table is
of `signoff sim signoff/persistcells.toml power_hx_dfxp_1 --corner CORNER` (2026-12-21);
`signoff run` of 2026-12-22 read the same ratios at ss and ff, 4.39 and 5.37:

| corner | rate | hx_dfxp_1 (uW) | sg13g2_dfrbp_1 (uW) | ratio |
|---|---|---|---|---|
| tt | 500 MHz | 146.7 | 30.03 | 4.88 |
| tt | 50 MHz | 28.59 | 3.012 | 9.49 |
| tt | 5 MHz | 6.112 | 0.3024 | 20.2 |
| ss | 500 MHz | 106.6 | 24.29 | 4.39 |
| ss | 50 MHz | 20.41 | 2.442 | 8.36 |
| ss | 5 MHz | 4.117 | 0.2475 | 16.6 |
| ff | 500 MHz | 197.4 | 36.75 | 5.37 |
| ff | 50 MHz | 39.21 | 3.683 | 10.6 |
| ff | 5 MHz | 9.124 | 0.3700 | 24.7 |

Per cycle at tt that is 293 fJ at 500 MHz, 572 fJ at 50 MHz and 1222 fJ at 5 MHz for hx_dfxp_1,
against 60 fJ at every rate for the kit's flop: the split-gate buffers' tail after each write
lasts longer than a cycle at 50 MHz. The Liberty's energies of a write (104.9 fJ writing 1 and
99.2 fJ writing 0 at tt, 18.6 ps, 1 fF) stand for its first nanoseconds only, with the current
still flowing at their end taken off, so a power tool reading them misses the tail. `tests/test_power.py` checks the bench's
average on a switched 100 fF capacitor, C VDD^2 f = 72 uW at 500 MHz, within 2%.

The specification asks a toggle ratio of at least 1.0 at tt and ss, so the row is a miss
(signoff/pending). The master's write limits the rate: setup and CLK to Q are both slower than
the kit's, and the extraction makes CLK to Q 1.5 to 1.7 times slower than the schematic. Run by
hand on the schematic hx_dfxp_1 against the same extracted kit flop, the bench gave 4.15 GHz at
tt (ratio 1.28) and 2.53 GHz at ss (1.29), with its first settings of 12 steps from a 2 ns
bracket, a 10 ps step cap and a 40 ns settle. Its present settings are 8 steps from a 1.5 ns
bracket, a 100 ps step cap and a 20 ns settle, taken to make room for the critical-charge bench
in CI: at tt on 2 cores the bench took 431 core-seconds with a 100 ps cap against 472 with
50 ps, with the same ratio (0.566). With 8 steps the passing end of the last bracket gives 0.570
at tt and 0.605 at ss, against 0.566 and 0.600 with 10.

The clock capacitance of the bench counts only the charge during the ramp. The Liberty's
2.72 fF (tt) counts it over the whole event window.

## Critical charge

`qcrit_hx_dfxp_1` (`persistcells/benches/qcrit.py`; the project README, "Critical charge")
hits every storage node of the extracted flop with the double-exponential current of 200 ps and
50 ps. Figures of `signoff run signoff/persistcells.toml --only spec` of 2026-12-21 (8 cores),
read from `build/signoff/persistcells/spec/qcrit_hx_dfxp_1/CORNER.../command.log`, in fC;
"none" means that no charge up to 5 pC had the effect.

No single storage-node hit up to 5 pC flips the settled flop at tt, ss or ff, in either value
and with D equal or opposite, and no master hit followed by CLK falling 0.25, 1 or 4 ns later
leaves the slave wrong or split (`single_flips` = 0, `edge_flips` = 0): both locked rows are
met. Output glitch is the least charge at which Q or Q_N crosses VDD/2 while the flop keeps its
state. In the settled hold, master hits, made while CLK is high and the slave is transparent,
move neither output across VDD/2; right after a write they do (below).

| node | settled, tt / ss / ff | output glitch, tt / ss / ff |
|---|---|---|
| m_n1 | none / none / none | none / none / none |
| m_n2 | none / none / none | none / none / none |
| m_p1 | none / none / none | none / none / none |
| m_p2 | none / none / none | none / none / none |
| s_n1 | none / none / none | 24.81 / 15.77 / 33.54 |
| s_n2 | none / none / none | 23.59 / 15 / 32.71 |
| s_p1 | none / none / none | 12.9 / 9.303 / 18.34 |
| s_p2 | none / none / none | 12.27 / 8.847 / 17.44 |

Right after a write the flop is far softer. The least flipping charge of each node at each time
after the capturing edge (CLK rising for the master, CLK falling for the slave), over both
values and both D levels:

| node | 0.5 ns | 1 ns | 2 ns | 5 ns | 20 ns | 100 ns |
|---|---|---|---|---|---|---|
| m_n1 (tt) | 4678 | none | none | none | none | none |
| m_n2 (tt) | 455.7 | 594.6 | 947.4 | 2840 | none | none |
| m_p1 (tt) | 45.88 | 70.71 | 152 | 1321 | none | none |
| m_p2 (tt) | 37.58 | 52.41 | 89.25 | 305.7 | none | none |
| s_n1 (tt) | 40.17 | 66.16 | 162.4 | 1047 | none | none |
| s_n2 (tt) | none | none | none | none | none | none |
| s_p1 (tt) | 242.2 | 916.4 | none | none | none | none |
| s_p2 (tt) | none | none | none | none | none | none |
| m_n1 (ss) | 775.9 | 857.4 | 1082 | 1905 | none | none |
| m_n2 (ss) | 167.9 | 173.6 | 212 | 349.2 | 1970 | none |
| m_p1 (ss) | 19.32 | 22.81 | 29.77 | 57.91 | 503.5 | none |
| m_p2 (ss) | 16.36 | 18.69 | 24.38 | 41.52 | 205 | none |
| s_n1 (ss) | 27.86 | 32.9 | 45.88 | 120.4 | 1412 | none |
| s_n2 (ss) | none | none | none | none | none | none |
| s_p1 (ss) | 42.93 | 66.16 | 109 | 385.8 | none | none |
| s_p2 (ss) | none | none | none | none | none | none |
| m_n1 (ff) | none | none | none | none | none | none |
| m_n2 (ff) | none | none | none | none | none | none |
| m_p1 (ff) | none | none | none | none | none | none |
| m_p2 (ff) | 2105 | none | none | none | none | none |
| s_n1 (ff) | 191.8 | none | none | none | none | none |
| s_n2 (ff) | none | none | none | none | none | none |
| s_p1 (ff) | none | none | none | none | none | none |
| s_p2 (ff) | none | none | none | none | none | none |

The D level matters most here (case 2 of doc/design_review.rst): at tt, m_p1 hit 0.5 ns after a
write of 0 flips at 45.9 fC with D at 1 and at 2936 fC with D at 0.

Output glitches right after a write: the least charge at each time after the capturing edge
that moves Q or Q_N across VDD/2, whether the flop then keeps its state or not (a flip moves
the output too), over both values and both D levels. A master hit reaches the outputs through
the transparent slave:

| node | 0.5 ns | 1 ns | 2 ns | 5 ns | 20 ns | 100 ns |
|---|---|---|---|---|---|---|
| m_n1 (tt) | 38.85 | 52.41 | 70.71 | 120.4 | 750.5 | none |
| m_n2 (tt) | 38.85 | 52.41 | 70.71 | 124.5 | 679.2 | none |
| m_p1 (tt) | 16.91 | 27.86 | 78.13 | 1321 | none | none |
| m_p2 (tt) | 11.34 | 13.85 | 16.36 | 20.65 | 36.35 | 173.6 |
| s_n1 (tt) | 16.36 | 17.48 | 19.32 | 20.65 | 22.07 | 22.81 |
| s_n2 (tt) | 21.35 | 21.35 | 21.35 | 22.07 | 22.07 | 22.81 |
| s_p1 (tt) | 10.97 | 10.97 | 11.34 | 11.34 | 11.73 | 12.12 |
| s_p2 (tt) | 7.868 | 8.693 | 9.292 | 9.931 | 10.27 | 10.97 |
| m_n1 (ss) | 17.48 | 22.81 | 27.86 | 35.16 | 70.71 | 726 |
| m_n2 (ss) | 17.48 | 22.81 | 27.86 | 36.35 | 78.13 | 886.4 |
| m_p1 (ss) | 7.361 | 9.606 | 12.54 | 18.69 | 92.27 | none |
| m_p2 (ss) | 6.233 | 7.12 | 8.134 | 9.931 | 14.32 | 27.86 |
| s_n1 (ss) | 12.54 | 11.73 | 11.73 | 12.54 | 13.85 | 14.32 |
| s_n2 (ss) | 12.96 | 12.96 | 12.96 | 13.4 | 13.85 | 13.85 |
| s_p1 (ss) | 7.868 | 7.868 | 8.134 | 8.134 | 8.693 | 8.988 |
| s_p2 (ss) | 4.777 | 5.456 | 6.029 | 6.444 | 7.12 | 7.868 |
| m_n1 (ff) | none | none | none | none | none | none |
| m_n2 (ff) | none | none | none | none | none | none |
| m_p1 (ff) | none | none | none | none | none | none |
| m_p2 (ff) | 31.82 | 56.02 | 152 | none | none | none |
| s_n1 (ff) | 26.06 | 29.77 | 30.78 | 31.82 | 31.82 | 32.9 |
| s_n2 (ff) | 30.78 | 30.78 | 30.78 | 31.82 | 31.82 | 31.82 |
| s_p1 (ff) | 16.91 | 17.48 | 17.48 | 17.48 | 17.48 | 18.07 |
| s_p2 (ff) | 13.85 | 14.8 | 15.3 | 15.82 | 16.36 | 16.36 |

So 100 ns after a write at ss a hit of 27.9 fC on m_p2 crosses Q_N, which a deck written apart
from the bench reproduces within 5% (tests/test_qcrit_second_sim.py, master glitch; the deck is
tests/cases/qcrit/master_glitch.sp). Before 2026-12-21 the bench searched glitches in the
settled hold only, where master hits move no output; its settled figures are unchanged.

These tables after a write are at tt, ss (125 C) and ff only. On slow silicon at 1.08 V the
cells stay soft far longer at lower temperature: 5 pC on a vulnerable storage node still flips
the flop microseconds after a write at 25 C and tens of microseconds after it at -40 C.

Pairs, the total charge split equally between the two nodes (the stretch row asks at least
20 fC):

| pair | tt | ss | ff |
|---|---|---|---|
| m_n1 + m_p2 | 18.07 | 15.82 | 21.35 |
| m_n2 + m_p1 | 18.69 | 16.36 | 21.35 |
| s_n1 + s_p2 | 18.69 | 15.82 | 22.07 |
| s_n2 + s_p1 | 18.69 | 16.36 | 22.07 |

Every other pair of a section keeps its state at 5 pC.

| corner | ngspice runs | hit runs | wall time |
|---|---|---|---|
| tt | 134 | 1786 | 193 s |
| ss | 136 | 2074 | 203 s |
| ff | 118 | 1273 | 159 s |

The three corners, the three of hx_dlxp_1 and the other spec benches shared 8 cores. The glitch
searches after a write added 783, 846 and 495 hit runs to those of the run before them
(1003, 1228 and 778).

The same bench searches the clock rate at which the flop stays hard (`hard_fmax_ghz`; project
README, "Critical charge"). `signoff run` (2026-12-21) gave 0 at tt, ss and ff: with the flop
written every cycle at 0.002 GHz, the slowest rate tried, 5 pC on m_p2 0.1 ns after CLK rises,
or on s_n1 0.1 ns after CLK falls, leaves Q wrong before the next rising edge (at ff s_n1
alone). Each corner took 18 runs of hard_fmax in the qcrit bench's 250, 255 and 219 s.

## Sizing study

doc/sizing.md compares the section variants above on their extracted netlists and chooses
k4s15sg for the next sizing of this cell (step 5c): no settled flip at 5 pC, pairs from 22.07 fC,
`hard_fmax_ghz` of 0.186, 0.0568 and 0.231 GHz, at a toggle ratio of 0.485 (tt) and 0.422 (ss).
