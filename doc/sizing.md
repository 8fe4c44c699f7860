# Sizing study of hx_dfxp_1

The study compares section variants of the hardened flop on their extracted netlists, with the
benches that signoff runs on the committed cell, and chooses the sizing that hx_dfxp_1 and the
section of hx_dlxp_1 take next. The committed cells keep their sizing until that choice is
adopted.

## Variants

The variants are those of `cells/variants.toml` (project README, "Section variants"): weak
stacks of 2, 4 or 6 minimum devices, strong cross-coupled devices of 1 or 1.5 times the
committed widths, split-gate (`sg`) or C-element (`ce`) output stages, and two variants with
pass devices twice as wide and the clock inverters in two fingers (`p20c2`). Each was laid out,
joined between the rail bands, checked in drc, abutment, lvs and lef, and extracted by signoff
(cells/hx_dfxp_1/README.md, "Section variants"). The flop is built in 11 of the 14 variants:
k2s15sg, k2s15ce and k2s10sgp20c2 find no joins. The committed flop, hx_dfxp_1, has the sizing
of k2s10sg with the landed joins; hx_dfxp_1_k2s10sg is the same sizing joined between the rail
bands.

Levers of the plan that were not built as layouts: a D input buffer, split-gate stages with
stacked or longer devices, a C-element stage sized to write the slave, the pass devices and
the clock inverters each on their own, long-L weak devices drawn with klayout.db. The pass and
clock levers were estimated on the extracted committed flop with those devices widened in
place (below).

## Runs

`make sizing` runs every stage of `persistcells/sizing.py` and writes one JSON record per cell,
stage and corner under `build/sizing/` (with its command, date and seconds) and the tables
below into `build/sizing/table.md`:

    make variants && signoff extract signoff/variants.toml CELL ...
    make sizing-screen     # toggle at tt and ss, the after-write screen at ss, every flop built
    make sizing-widened    # the committed flop with pass devices, clock inverters or both widened in place
    make sizing-full       # qcrit at tt, ss and ff, power and capacitance at tt, timing after a pause at tt and ss
    make sizing-table

Each stage runs the project's own benches in the environment that signoff gives a command
bench (the corner header of `ngspice.header()`, SIGNOFF_TAU_R = 200 ps, SIGNOFF_TAU_D = 50 ps),
with fixed seeds and counted searches. On the committed flop the stages reproduce signoff's
figures: toggle ratio 0.570 at tt (1.83 against 3.21 GHz), 16.36 fC on m_p2 0.5 ns after a
write at ss, CLK to Q 417.2 and 352.8 ps and setup 289.1 ps at tt as in the Liberty. The runs
of this document are those of 2026-12-21 on this machine (8 cores).

| stage | what it measures | bench |
|---|---|---|
| toggle | divide-by-two rate over the extracted sg13g2_dfrbp_1's, strict and steady (from the third counted edge) | `toggle.measure` |
| after | the least charge that flips each node 0.5 ns after the capturing edge, with D at 0 and at 1 in the hold | qcrit's writes, ladder and search for those cases |
| qcrit | settled single flips up to 5 pC, pairs, output glitches, every time after a write, `hard_fmax_ghz` | `qcrit.measure` |
| power | average supply power dividing by two at 500, 50 and 5 MHz, beside the kit flop | `power.measure` |
| char | leakage of every Liberty state, D and CLK capacitance | the characteriser's leakage and capacitance trials |
| history | CLK to Q (0.0966 ns, 23.4 fF) with D set 2 ns, 200 ns, 1 us and 100 us before the edge, and setup (18.6 ps) with the master open that long before D moves | the characteriser's write and setup trials |

The first history, 2 ns, is the characteriser's own stimulus, and the 100 us one stands for
the settled hold. Trials with a long history step at most the history over 2000 and every 10 ps
from 2 ns before to 4 ns after the measured edge; their crossings are measured from CLK's
crossing, because a time 100 us into a run prints to 100 ps.

## Results

The tables are the output of `make sizing-table` (build/sizing/table.md, 2026-12-21). A bench
that gave no figure is shown as "no figure"; the records under build/sizing/ hold what it said.
Area is against sg13g2_dfrbp_1 (52.62 um2); the widened netlists keep the committed area.
"Hard at 5 pC from" is the earliest of qcrit's times after a write (0.5, 1, 2, 5, 20 and 100 ns)
from which no node flips at 5 pC. The toggle ratio is against the extracted kit flop, strict
and steady; power is against the kit flop dividing by two beside it.

### Screen

| cell | sites | x kit area | toggle ratio tt, steady | toggle ratio ss, steady | least flip 0.5 ns after a write, ss, D 0 / D 1 (fC) |
|---|---|---|---|---|---|
| hx_dfxp_1 | 70 | 2.41 | 0.57, 0.66 | 0.604, 0.658 | 16.36 / 19.32 |
| hx_dfxp_1_k2s10ce | 78 | 2.69 | no figure, no figure | no figure, no figure | no figure / no figure |
| hx_dfxp_1_k2s10sg | 70 | 2.41 | 0.501, 0.501 | 0.46, 0.46 | 13.85 / 11.73 |
| hx_dfxp_1_k4s10ce | 94 | 3.24 | no figure, no figure | no figure, no figure | no figure / no figure |
| hx_dfxp_1_k4s10sg | 86 | 2.97 | 0.501, 0.559 | 0.456, 0.456 | no figure / no figure |
| hx_dfxp_1_k4s15ce | 94 | 3.24 | no figure, no figure | no figure, no figure | no figure / no figure |
| hx_dfxp_1_k4s15sg | 86 | 2.97 | 0.485, 0.538 | 0.422, 0.422 | 89.25 / 133.1 |
| hx_dfxp_1_k4s15sgp20c2 | 88 | 3.03 | 0.57, 0.57 | 0.46, 0.46 | 128.7 / 116.5 |
| hx_dfxp_1_k6s10ce | 110 | 3.79 | no figure, no figure | no figure, no figure | no figure / no figure |
| hx_dfxp_1_k6s10sg | 102 | 3.52 | 0.441, 0.441 | no figure, no figure | 102 / 133.1 |
| hx_dfxp_1_k6s15ce | 110 | 3.79 | no figure, no figure | no figure, no figure | no figure / no figure |
| hx_dfxp_1_k6s15sg | 102 | 3.52 | 0.407, 0.493 | no figure, no figure | 124.5 / 133.1 |
| hx_dfxp_1_wpass2 | 70 | 2.41 | 0.7, 0.764 | 0.745, 0.745 | 19.97 / 25.21 |
| hx_dfxp_1_wclock2 | 70 | 2.41 | 0.708, 0.708 | 0.722, 0.722 | 16.36 / 19.32 |
| hx_dfxp_1_wpass2clock2 | 70 | 2.41 | 0.795, 0.795 | 0.814, 0.814 | 19.97 / 24.38 |

### Full figures

| cell | x kit area | single flips tt/ss/ff | hard_fmax tt/ss/ff (GHz) | hard at 5 pC from, after a write, tt/ss/ff | pair min ss (fC) | glitch min, master / slave hits, ss (fC) | after-write glitch min ss (fC) | leakage mean tt (nW) | power 500 MHz tt (uW, x kit) | power 5 MHz tt (uW, x kit) | D, CLK cap tt (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| hx_dfxp_1 | 2.41 | 0/0/0 | 0/0/0 | 20 ns/100 ns/1 ns | 15.82 | 5000 / 8.847 | 4.777 | 123.6 | 146.7, 4.88 | 6.112, 20.2 | 30.8, 2.72 |
| hx_dfxp_1_k4s15sg | 2.97 | 0/0/0 | 0.186/0.0568/0.231 | 0.5 ns/5 ns/0.5 ns | 22.07 | 5000 / 10.03 | 1 | 263.5 | 176.5, 5.88 | 8.372, 27.7 | 39.7, 2.7 |
| hx_dfxp_1_k6s10sg | 3.52 | 0/10/0 | 0.128/0.0132/0.196 | 0.5 ns/20 ns/0.5 ns | 2.375 | 5000 / 9.072 | 1 | 267.1 | 180.1, 6 | 8.63, 28.5 | 43.1, 2.69 |
| hx_dfxp_1_k4s15sgp20c2 | 3.03 | 0/0/0 | 0.0538/0.00235/0.257 | 0.5 ns/5 ns/0.5 ns | 19.97 | 5000 / 8.204 | 6.662 | no figure | 157.5, 5.25 | 5.791, 19.1 | no figure |

### Order of the choice

1. hx_dfxp_1_k4s15sg: 3 of 5 locked items met (settled single flips 0/0/0, toggle ratio 0.485/0.422), hard_fmax 0.0568 GHz, 176.5 uW at 500 MHz, 156.04 um2
2. hx_dfxp_1_k4s15sgp20c2: 3 of 5 locked items met (settled single flips 0/0/0, toggle ratio 0.57/0.46), hard_fmax 0.00235 GHz, 157.5 uW at 500 MHz, 159.67 um2
3. hx_dfxp_1: 3 of 5 locked items met (settled single flips 0/0/0, toggle ratio 0.57/0.604), hard_fmax 0 GHz, 146.7 uW at 500 MHz, 127.01 um2
- not ranked: hx_dfxp_1_k6s10sg: toggle at ss failed: undecided bracket 130 to 1500 ps: hx_dfxp_1_k6s10sg: no bracket after its moves; tried 1.3e-10 fail, 1.5e-09 fail; hx_dfxp_1_k6s10sg at 130 ps: Q is 0 before edge 1, expected 1; hx_dfxp_1_k6s10sg at 1500 ps: section s_ ends split with CLK low; hx_dfxp_1_k6s10sg:steady at 130 ps: Q is 0 before edge 3, expected 1; hx_dfxp_1_k6s10sg:steady at 1500 ps: section s_ ends split with CLK low; sg13g2_dfrbp_1 at 130 ps: Q is 0 before edge 1, expected 1

### Timing after a pause

| cell | corner | figure (ps) | after 2ns | after 200ns | after 1us | after 100us |
|---|---|---|---|---|---|---|
| hx_dfxp_1 | tt | CLK to Q rise | 417.2 | 407.7 | 406.2 | 403.3 |
| hx_dfxp_1 | tt | CLK to Q fall | 352.8 | 366.2 | 371.2 | 377.6 |
| hx_dfxp_1 | tt | setup, D rising | 289.1 | 335.9 | 343.8 | 2125.0 |
| hx_dfxp_1 | tt | setup, D falling | 265.6 | 218.7 | 210.9 | 195.3 |
| hx_dfxp_1 | ss | CLK to Q rise | 604.1 | 616.3 | 622.2 | 625.3 |
| hx_dfxp_1 | ss | CLK to Q fall | 534.4 | 562.4 | 571.1 | 574.0 |
| hx_dfxp_1 | ss | setup, D rising | 398.4 | 515.6 | 773.4 | 2828.1 |
| hx_dfxp_1 | ss | setup, D falling | 382.8 | 328.1 | 320.3 | 320.3 |
| hx_dfxp_1_k4s15sg | tt | CLK to Q rise | 442.4 | 460.5 | 468.9 | 481.2 |
| hx_dfxp_1_k4s15sg | tt | CLK to Q fall | 434.4 | 484.6 | 498.9 | 517.0 |
| hx_dfxp_1_k4s15sg | tt | setup, D rising | 296.9 | 351.6 | 367.2 | 398.4 |
| hx_dfxp_1_k4s15sg | tt | setup, D falling | 296.9 | 312.5 | 312.5 | 312.5 |
| hx_dfxp_1_k4s15sg | ss | CLK to Q rise | 758.4 | 740.9 | 740.1 | 739.7 |
| hx_dfxp_1_k4s15sg | ss | CLK to Q fall | 779.1 | 779.4 | 781.3 | 782.4 |
| hx_dfxp_1_k4s15sg | ss | setup, D rising | 601.6 | 726.6 | 718.7 | 718.7 |
| hx_dfxp_1_k4s15sg | ss | setup, D falling | 492.2 | 492.2 | 492.2 | 484.4 |
| hx_dfxp_1_k6s10sg | tt | CLK to Q rise | 453.0 | 461.5 | 469.7 | 484.2 |
| hx_dfxp_1_k6s10sg | tt | CLK to Q fall | 463.2 | 526.9 | 542.7 | 565.7 |
| hx_dfxp_1_k6s10sg | tt | setup, D rising | 351.6 | 429.7 | 453.1 | 531.2 |
| hx_dfxp_1_k6s10sg | tt | setup, D falling | 328.1 | 335.9 | 335.9 | 343.8 |
| hx_dfxp_1_k6s10sg | ss | CLK to Q rise | 697.2 | 714.8 | 731.8 | 745.7 |
| hx_dfxp_1_k6s10sg | ss | CLK to Q fall | 850.0 | 851.5 | 855.4 | 858.5 |
| hx_dfxp_1_k6s10sg | ss | setup, D rising | 539.1 | 726.6 | 867.2 | 1164.1 |
| hx_dfxp_1_k6s10sg | ss | setup, D falling | 546.9 | 546.9 | 539.1 | 539.1 |
| hx_dfxp_1_k4s15sgp20c2 | tt | CLK to Q rise | 357.6 | 358.6 | 362.6 | 369.8 |
| hx_dfxp_1_k4s15sgp20c2 | tt | CLK to Q fall | 349.7 | 338.3 | 340.4 | 343.5 |
| hx_dfxp_1_k4s15sgp20c2 | tt | setup, D rising | 203.1 | 265.6 | 281.2 | 296.9 |
| hx_dfxp_1_k4s15sgp20c2 | tt | setup, D falling | 554.7 | 1039.1 | 1195.3 | 1437.5 |
| hx_dfxp_1_k4s15sgp20c2 | ss | CLK to Q rise | 547.0 | 550.0 | 557.4 | 562.5 |
| hx_dfxp_1_k4s15sgp20c2 | ss | CLK to Q fall | 563.7 | 520.0 | 515.3 | 511.6 |
| hx_dfxp_1_k4s15sgp20c2 | ss | setup, D rising | 320.3 | 421.9 | 453.1 | 484.4 |
| hx_dfxp_1_k4s15sgp20c2 | ss | setup, D falling | 796.9 | 1437.5 | 1562.5 | 1453.1 |

## Which levers moved which figure

The figures below are those of the tables above; each compares two cells that differ in one
lever, at tt unless named.

| lever | cells compared | toggle ratio tt, ss | least flip 0.5 ns after a write, ss (fC) | other figures moved |
|---|---|---|---|---|
| joins between the rail bands in place of the landed joins | hx_dfxp_1, hx_dfxp_1_k2s10sg | 0.570 to 0.501, 0.604 to 0.460 | 16.36 / 19.32 to 13.85 / 11.73 | none of the area (70 sites both) |
| weak stacks of 4 in place of 2 | hx_dfxp_1_k2s10sg, hx_dfxp_1_k4s10sg | 0.501 to 0.501, 0.460 to 0.456 | 13.85 / 11.73 to no figure (the bench's settled reference ends in the other state) | 16 more sites |
| strong devices 1.5 times as wide, at stacks of 4 | hx_dfxp_1_k4s10sg, hx_dfxp_1_k4s15sg | 0.501 to 0.485, 0.456 to 0.422 | no figure to 89.25 / 133.1 | none of the area (86 sites both) |
| weak stacks of 6 in place of 4, strong 1x | hx_dfxp_1_k4s10sg, hx_dfxp_1_k6s10sg | 0.501 to 0.441, 0.456 to no figure (a section still split 20 ns after the last edge at 1.5 ns) | no figure to 102.0 / 133.1 | at ss 10 settled single flips and pairs from 2.4 fC; 16 more sites |
| C-element stages in place of split-gate | every `ce` flop against its `sg` twin | no figure: Q is wrong after the first counted edge at every period, 130 ps to 1.5 ns | no figure: the run without a hit ends in the other state | the master's stage, two devices in series, does not overwrite the slave (cells/hx_dfxp_1/README.md) |
| pass devices twice as wide and clock inverters in two fingers, drawn | hx_dfxp_1_k4s15sg, hx_dfxp_1_k4s15sgp20c2 | 0.485 to 0.570, 0.422 to 0.460 | 89.25 / 133.1 to 128.7 / 116.5 | CLK to Q 442 and 434 to 358 and 350 ps; hard_fmax_ghz at ss 0.0568 to 0.00235; power at 500 MHz 176.5 to 157.5 uW; 2 more sites |
| pass devices twice as wide, widened in place | hx_dfxp_1, hx_dfxp_1_wpass2 | 0.570 to 0.700, 0.604 to 0.745 | 16.36 / 19.32 to 19.97 / 25.21 | |
| clock inverters twice as wide, widened in place | hx_dfxp_1, hx_dfxp_1_wclock2 | 0.570 to 0.708, 0.604 to 0.722 | 16.36 / 19.32 to 16.36 / 19.32 | |
| both, widened in place | hx_dfxp_1, hx_dfxp_1_wpass2clock2 | 0.570 to 0.795, 0.604 to 0.814 | 16.36 / 19.32 to 19.97 / 24.38 | |

The joins are the largest single lever on the clock rate: the landed joins, which use all nine
tracks, give 14% more at tt and 31% more at ss than the same sizing joined between the rail
bands. Deeper stacks and wider strong devices cost rate and area and harden the flop right
after a write: the master of hx_dfxp_1_k4s15sg keeps every node at 5 pC 0.5 ns after a write at
ss, where the committed flop flips m_p2 at 16.4 fC, and the least flipping charge there rises
from 16.4 fC to 89.3 fC, on s_p2 of the slave. The same sizing raises `hard_fmax_ghz` from 0
to 0.186, 0.0568 and 0.231 GHz (tt, ss, ff); the slowest rate that fails it does so on m_p2
at tt and ff and on s_p2 at ss (the bench's log). Depth 6
with strong devices 1x is softer in the settled hold at ss than depth 4 with 1.5x, the first
variant with settled flips. Wider pass devices and clock inverters win back the rate that the
hardening costs, but a wider pass device couples the clock edge into the degraded nodes more:
hx_dfxp_1_k4s15sgp20c2 is hard only below 0.00235 GHz at ss, where m_p1 flips. Widened in place, with the wiring
of the committed layout, the two levers together give the committed flop 0.795 at tt; drawn,
the devices add wiring and the gain is smaller.

## Choice

The order of the choice is the locked rows first, counted as items met (no settled single flip
up to 5 pC at tt, ss and ff, a toggle ratio of at least 1.0 at tt and at ss), then
`hard_fmax_ghz` (the least over tt, ss and ff), then power at 500 MHz, then area. A cell missing
a figure that the order reads is left out with its reason. No cell of the study meets the toggle
row. hx_dfxp_1, hx_dfxp_1_k4s15sg and hx_dfxp_1_k4s15sgp20c2 each meet the three hardness
items; hx_dfxp_1_k6s10sg flips at ss and has no toggle figure at ss. Among the three,
`hard_fmax_ghz` decides.

The choice for hx_dfxp_1, and for the section that hx_dlxp_1 shares, is **k4s15sg**: weak stacks
of 4 minimum devices (0.15/0.13 um), strong cross-coupled devices of 1.26 um (n) and 1.5 um (p),
each drawn as two fingers, the committed pass devices, input stage and split-gate stages,
joined between the rail bands (86 sites, 156.04 um2). Its figures (2026-12-21, this study):

| figure | hx_dfxp_1_k4s15sg | committed hx_dfxp_1 | limit |
|---|---|---|---|
| settled single flips up to 5 pC, tt, ss, ff | 0, 0, 0 | 0, 0, 0 | 0 (locked): met |
| toggle ratio, tt, ss | 0.485, 0.422 | 0.570, 0.604 | at least 1.0 (locked): missed |
| hard_fmax_ghz, tt, ss, ff | 0.186, 0.0568, 0.231 | 0, 0, 0 | at least 1.0 (stretch): missed |
| pair minimum, tt, ss, ff (fC) | 25.21, 22.07, 28.80 | 18.07, 15.82, 21.35 | at least 20 (stretch): met |
| area (um2, prBoundary) | 156.04 | 127.01 | at most 78.9 (stretch): missed |
| leakage mean, tt (nW) | 263.5 | 123.6 | |
| power dividing by two at 500 and 5 MHz, tt (uW) | 176.5, 8.372 | 146.7, 6.112 | |
| D and CLK capacitance, tt (fF) | 39.7, 2.70 | 30.8, 2.72 | |
| CLK to Q rise and fall after 100 us, tt (ps) | 481.2, 517.0 | 403.3, 377.6 | |

The order puts hardness at speed before rate once every cell misses the toggle row. The cost
is rate: k4s15sg lowers the toggle ratio from 0.570 to 0.485 at tt and from 0.604 to 0.422 at ss,
further from the locked row, and draws 20% more power at 500 MHz and 2.1 times the leakage. The
runner-up, hx_dfxp_1_k4s15sgp20c2, keeps the committed flop's 0.570 at tt with the same settled
hardness, but its wider pass devices leave it hard at speed at ss only below 0.00235 GHz. The
committed cells keep their sizing until step 5c adopts the choice; the toggle row stays on the
pending list with these figures.

After a pause the chosen flop is slower than 2 ns after a write: CLK to Q falling 434.4 ps
after 2 ns and 517.0 ps after 100 us at tt (+19%), setup with D rising 296.9 ps and 398.4 ps. At
ss its CLK to Q hardly moves (779.1 and 782.4 ps falling). The committed flop's CLK to Q falling
at ss grows 5.2% from 2 ns to 200 ns in these trials (0.0966 ns, 23.4 fF), where a second
simulation of the third review saw 13%; its conditions are not recorded here. Setup after a
long pause is measured against the CLK to Q of a D held as long, which is faster, so the
committed flop's setup with D rising reaches 2125 ps at tt and 2828 ps at ss after 100 us.
