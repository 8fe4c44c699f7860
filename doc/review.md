# persistcells: review table

Each finding of the shared design review (R1 to R25) and the findings since, with
the test or run that answers it, or "open" with what will. Runs named here are of
2026-12-20 unless the row says otherwise.

| id | finding (short) | answer | state |
|---|---|---|---|
| R1 | lclayout draws every gate at one length, so a long-L weak device never reaches the layout | Weak devices are stacks of two 0.15/0.13 um devices in `cells/parts/hx_half.spice`, written as drawn. `signoff run`: lvs of hx_dlxp_1 passes, "26 devices and 6 ports match", with the four weak stacks. | answered for hx_dlxp_1; the sizing study chose stacks of 4 (doc/sizing.md), adopted in step 5c |
| R2 | check-taps finds no tap as first written; one strip is one device | check-taps and hx_tapfill come in step 7, with the per-site islands and a one-tap-removed fault. | open: step 7 (signoff/pending project:check:check-taps) |
| R3 | rebuilt compared a view with itself | Builds write only under build/; `make views` copies build/lef to lef/; `.ci/run` fails when `git status --porcelain` is not empty after `make`; [[rebuilt]] pairs lef/*.lef with build/lef/*.lef and passes in `signoff run`. Run: a copy of the project with one RECT of lef/hx_dlxp_1.lef moved by 0.05 um, `signoff run signoff/persistcells.toml --only rebuilt`: "FAIL rebuilt ... lef/hx_dlxp_1.lef: differs from build/lef/hx_dlxp_1.lef". | answered for LEF; Liberty and Verilog join [[rebuilt]] in step 2 |
| R4 | the toggle ratio already fails on the schematic; area near 2x | hx_dfxp_1 is drawn (70 sites, 127.01 um2, 2.41 x sg13g2_dfrbp_1). `signoff run` (toggle_hx_dfxp_1, extracted against extracted): 0.570 at tt and 0.605 at ss. The schematic flop against the extracted kit flop gave 1.28 and 1.29, so the extraction costs most of it (cells/hx_dfxp_1/README.md). | open: missed (signoff/pending spec:hx_dfxp_1_toggle_vs_kit); the sizing study found no lever that reaches it (S1, S5) |
| R5 | run counts of the critical-charge search and characterisation | Characterisation: R12. Critical charge: every state is written and settled once per cell, corner, section, value and D level (4 for hx_dlxp_1, 8 for hx_dfxp_1), and each hit restarts from the saved node voltages (`.ic`) of the settled state or of one of six times after the write (`persistcells/benches/qcrit.py`). The runs of one state share one ngspice process and each bisection runs inside one process. `signoff run` (2026-12-21, 6 cores): hx_dlxp_1 43, 57 and 40 ngspice processes with 311, 466 and 284 hit runs, hx_dfxp_1 110, 125 and 90 processes with 1003, 1228 and 778 hit runs (tt, ss, ff). | answered; the CI minutes are R11 |
| R6 | the toggle rate sits on the failure edge; hardness at speed | The toggle bench judges every storage node once settled (R15). `qcrit_hx_dfxp_1` prints the least flipping charge of every node 0.5, 1, 2, 5, 20 and 100 ns after the capturing edge, and `hard_fmax_ghz`, the clock rate at which the flop stays hard (R23): `signoff run` (2026-12-21) gives 0 at tt, ss and ff. | answered; the figure is missed (signoff/pending project:stretch:hx_dfxp_1_hard_at_speed) |
| R7 | a hit judged at a fixed time reads a slow recovery as a flip | The bench compares the hit section's nodes with the run without a hit and the opposite state's run at checks from 2 ns to 1 us after the hit; a rail node must be within 50 mV, a degraded node within 50 mV, beyond it or on its side of VDD/2, at two checks in a row (README, "Critical charge"). An undecided run at 1 us, an ngspice error or a missing value fails the bench naming the case. `tests/test_qcrit.py::test_decision_at_each_threshold` puts each node just inside and just past its limit; `signoff run` decided every run of both cells at tt, ss and ff. | answered |
| R8 | storage nodes vanish from the top cell under a layout fault | The fix-up labels n1 n2 p1 p2 on their Metal1 in the top cell with no pin shape; tests/test_layout.py checks the labels against storage.toml and fails on a node missing from the layout. `signoff run`: lvs matches 6 ports (D GATE Q Q_N VDD VSS), so the labels are not taken as ports. | answered |
| R9 | layout time of three section variants | One half-section part is laid out once per build (3.6 to 4.1 s) and placed twice; input stage and buffers are separate parts; tries are counted (three). | answered for hx_dlxp_1 |
| R10 | steps too large | This step ends with `signoff run` in CI and signoff/pending rows. | answered |
| R11 | the critical-charge bench's run count overruns the CI budget | Each hit run stops at the check where it is decided (ngspice stop and resume), so a kept run ends 4 ns after the hit; hits after a write and pairs are screened at 5 pC and only flipping cases are bisected. Measured on this machine (2026-12-21): a hit run of hx_dfxp_1 takes 200 time points on average at about 2 ms each, 0.25 s (settled) to 0.6 s (a master hit followed by a falling clock); each ngspice process takes 0.6 s to start. Run alone at each corner on 6 cores, the bench took 462 (tt), 493 (ss) and 369 (ff) core-seconds for hx_dfxp_1 and 91, 125 and 75 for hx_dlxp_1: 1615 core-seconds for both cells at three corners, 13.5 minutes on 2 cores. The spec line of the CI budget is rebuilt in the README ("Figures"). | answered; the CI total is in signoff/pending project:budget:qcrit |
| R12 | characterisation on the kit's grids is about 4,500 runs for three cells at three corners | Delay tables on the kit's own 7x7 points; constraint tables 3x3 (D slew by GATE slew, 0.0186, 0.516 and 2.507 ns); the first point of each table is bisected 8 steps from a 2 ns bracket, every other point 6 steps from a bracket around a finished neighbour; every round of searches runs as one batch, one deck per core. hx_dlxp_1: 628 to 640 ngspice runs a corner (README, "Characterisation", with the wall times on 8 and on 2 cores). | answered for hx_dlxp_1 |
| R13 | single_flips would count master-hit-then-edge cases | Kept as the user's case 1 asks: `qcrit_hx_dfxp_1` repeats every settled master hit with CLK falling 0.25, 1 and 4 ns after it and judges the slave; a flip there counts in `single_flips` and is printed on its own as `edge_flips`. `tests/test_qcrit.py::test_an_edge_flip_counts_in_single_flips_and_edge_flips` shows both move for an edge flip, and `test_a_settled_flip_counts_in_single_flips_only` that a settled flip moves only the first. `signoff run`: no edge flip at tt, ss or ff. | answered |
| R14 | leakage from a DC solve lands on the metastable point; energy left out leakage | `persistcells/characterise/leakage.py` writes each state by a transient, solves the operating point with every node set from its end and continues the transient 200 ns from it (every storage node on its side, current within 5%); signoff's arcs check passes the three leakage states it draws at tt, ss and ff. Second route: `tests/test_second_sim.py::test_leakage_against_long_transient` (a 20 us transient at ss, averaged over its last 5 us, within 5%). Energy: the rule "integrate until the supply returns to leakage" was corrected in the design review's second round; the energy is now taken over a window of nanoseconds (row R18). | answered (energy: R18) |
| R15 | the toggle rule fails a correct divider stopped with CLK low | `persistcells/benches/toggle.py` judges each section by its clock level at the end: a holding section and Q keep the last captured value, a transparent section follows its D (the master follows D = Q_N, the slave the master), and no section may end split. Each period runs twice, 20 counted edges stopping with CLK low and 21 stopping with CLK high. `tests/test_toggle.py`: a correct divider passes stopped in either phase, and a divider that loses its last write, slips a cycle or ends split fails. `signoff run` runs it as toggle_hx_dfxp_1 at tt and ss. | answered |
| R16 | a setup criterion on levels never passes | Setup, hold and pulse width are judged by the final logical state 20 ns after the last edge (every storage node on its value's side of VDD/2, outputs within 10% of their rails), plus a push-out of at most 10% of the reference delay for setup and pulse width and a glitch of at most 10% of VDD for hold (`judge.py`). `signoff run`: setup, hold and pulse items of hx_dlxp_1 pass at tt, ss and ff (works at the table value, disturbed 30% short). `tests/test_second_sim.py::test_setup_criterion_30_percent_either_side`: with its own deck, D 30% earlier than the tt setup is captured in time and 30% later is not. | answered for hx_dlxp_1 |
| R17 | the assembler finds no joins at weak-stack depth 6 | `layout/assemble.py` has a second search, `bands`: one CP-SAT model over every net of the cell (pieces between neighbouring pins, a step of track at a pin, Metal2 bars for hops up to 4.32 um) that keeps Metal2 and Metal3 out of the rail bands. `make -k -j8 variants` and `signoff run signoff/variants.toml --only drc,abutment,lvs,lef` (2026-12-21, with the lclayout limits of L6 and L7 and two-finger strong devices in every variant but the committed sizing): 22 of the 24 variant cells pass drc, abutment, lvs and lef, every hx_dlxp_1 variant and hx_dfxp_1 at depths 2, 4 and 6 included; hx_dfxp_1_k2s15sg and _k2s15ce find no joins (cells/hx_dfxp_1/README.md, "Section variants"; signoff/pending project:layout:variants). `tests/test_variants.py` builds hx_dlxp_1_k6s10sg in CI twice, compares the geometry and checks its rail bands. The landed cells keep the landed search (project:layout:rail-bands). | answered for depth 6; open for hx_dfxp_1_k2s15 |
| R18 | the Liberty integrated a write's tail for microseconds, so power tools read it 5x high at 500 MHz; seven energy items were 'tool:' rows | `persistcells/characterise/energy.py`: an event's energy is taken over a window that ends 2 ns after the later of its input ramp and its outputs' settling within 2% of VDD, with the supply current at the window's end taken off, as signoff's arcs decks do (their figure for the latch's D writes at tt, 133.4 fJ, was rerun in ngspice from the same stimulus with a probe deck that is not in the repository: 55.28 and 97.98 fC drawn, 9.11 and 9.77 uA at the end). The issue asked for the new state's leakage to be taken off; with it the latch's write items stood 1.36 to 1.38 times signoff's and failed. The tail is reported as current 0.1, 1, 10 and 30 us after a write (`write_tail`, cell READMEs). `make -j8` and `signoff run --only arcs` (2026-12-21): every arcs item of both cells passes at tt, ss and ff, and signoff/pending holds no energy row. tests/test_characterise.py: the window's end at and one step past each bound, the later output in both orders, a missing settling time fails; tests/test_second_sim.py: a write of each cell against a deck of its own within 5%. | answered |
| R19 | power at speed beside the kit was not measured by the project | `persistcells/benches/power.py` (`power_hx_dfxp_1`): both flops divide by two with 5 fF on Q, 8 counted cycles after 4 warm-up cycles, at 500, 50 and 5 MHz. `signoff sim ... power_hx_dfxp_1` at tt, ss and ff (2026-12-21): 146.7, 28.59 and 6.112 uW against 30.03, 3.012 and 0.3024 uW at tt (cells/hx_dfxp_1/README.md, "Benches"). tests/test_power.py: a switched 100 fF capacitor gives C VDD^2 f = 72 uW within 2%, a flop that does not divide and a missing or garbled value fail. The lock's stretch row hx_dfxp_1_power_vs_kit now reads it in `signoff run` (2026-12-22: 4.39 at ss, 5.37 at ff). | answered; the stretch row is missed (signoff/pending project:stretch:hx_dfxp_1_power_vs_kit) |
| R20 | the toggle bench is stricter than a plain divide-by-two and says so nowhere | `persistcells/benches/toggle.py` prints `steady_fmax_ghz` (the same runs judged from the third counted edge on), `failed_edge` and `failed_period_ps`; the strict `fmax_ghz` and `ratio` stay. `signoff run --only spec` (2026-12-21): 1.83 strict and 2.12 GHz steady at tt, 1.17 and 1.28 at ss, edge 2 failing at both. tests/test_toggle.py: a trial that misses only the second edge fails strictly and passes steadily; a miss at the third edge fails both; the steady and strict searches share their runs. | answered |
| R21 | an independent deck sees master hits cross an output where the bench reported none | The bench searched output glitches in the settled hold only, where master hits indeed move no output (a 100 us hold at ss in a probe deck: m_p2 at 1 pC reaches 0.51 V on Q_N, below VDD/2). Right after a write they do: `qcrit_*` now searches, for every case after a write whose 5 pC hit moves an output across VDD/2, the least charge that does (`after_glitch_*`). `signoff run --only spec` (2026-12-21): 100 ns after a write at ss, m_p2 crosses at 27.86 fC and m_n1 at 726 fC (the independent deck's 28.3 and 668 fC). tests/test_qcrit_second_sim.py runs tests/cases/qcrit/master_glitch.sp: 1.05 times the bench's figure crosses Q_N through the transparent slave, 0.95 times does not, and the flop keeps 1; tests/test_qcrit.py covers the search and the figures. The glitch searches added 495 to 846 hit runs a corner to the flop's bench. | answered |
| R22 | cells/hx_dlxp_1/bench is superseded and its figures are stale | The bench, its decks and tests/test_latch_bench.py are removed; the latch README takes its hit figures from `qcrit_hx_dlxp_1` (`signoff run --only spec`, 2026-12-21), and doc/design_review.rst marks the one run it quotes as of the removed bench. | answered |
| R23 | hard_fmax_ghz as first written hit the master where it opens, so the trial could not fail | `persistcells/benches/hard_fmax.py`, run by `qcrit_hx_dfxp_1`: the flop is clocked at the trial period with alternating data and each section is hit 0.1 ns after the edge that starts its own hold, the master after CLK rises, the slave after CLK falls (README, "Critical charge"). `tests/test_hard_fmax.py::test_master_is_hit_after_clk_rises_and_slave_after_it_falls` checks the times; `tests/test_qcrit_second_sim.py::test_hits_at_the_start_of_each_hold_flip_the_flop_at_the_slowest_rate`, with decks of its own at tt and 500 ns, flips the flop with m_p2 hit after CLK rises and s_n1 after CLK falls, and not with m_p2 hit after CLK falls. `signoff run` (2026-12-21): `hard_fmax_ghz` = 0 at tt, ss and ff, the slowest rate tried (0.002 GHz) failing. | answered; the figure is missed (signoff/pending project:stretch:hx_dfxp_1_hard_at_speed) |
| R24 | a qcrit figure at the flop's own toggle period would read another bench's output | Dropped: `hard_fmax_ghz` bisects its own trial periods between 0.002 and 2 GHz, and the qcrit bench reads no file of another bench. | answered |
| R25 | the Liberty's CLK to Q is taken 2 ns after a write, faster than the cell after a pause | doc/sizing.md, "Timing after a pause" (`make sizing-full`, 2026-12-21): CLK to Q with D set 2 ns, 200 ns, 1 us and 100 us before the edge, and setup with the master open that long before D moves, at tt and ss. On the committed flop CLK to Q falling is 534.4 ps 2 ns after a write and 574.0 ps after 100 us at ss (+7.4%, +5.2% after 200 ns), rising 604.1 to 625.3 ps; setup with D rising grows from 398 ps to 2828 ps at ss, because its reference is the CLK to Q of a D held as long, which is faster. `make lib` now takes every CLK to Q point 100 us after D was set (`history.late`). | measured; the miss is listed (signoff/pending project:liberty:timing-after-a-pause) |
| case 1 | a master hit, then a falling CLK, can corrupt the slave (doc/design_review.rst) | `qcrit_hx_dfxp_1` repeats each settled master hit (every node, both values, D equal and opposite, five charges) with CLK falling 0.25, 1 and 4 ns after the hit's start, and judges the slave from 1 ns after the edge. `signoff run` (2026-12-21): `edge_flips` = 0 at tt, ss and ff. | answered |
| case 2 | the settled state saved only with D equal to the held value | Every state of `qcrit_*` is written with D equal and with D opposite during the hold, and every single, edge and pair hit runs from both; a flip in either counts. Right after a write the D level decides most: `signoff run` (2026-12-21, tt), m_p1 of hx_dfxp_1 hit 0.5 ns after a write of 0 flips at 45.9 fC with D at 1 and at 2936 fC with D at 0. | answered |
| L1 | lclayout 0.0.18 gives a different layout on each run even with PYTHONHASHSEED fixed (sets of objects hashed by address) | `layout/run_lclayout.py` runs each try under `setarch -R`; three runs of hx_half gave equal geometry; tests/test_layout.py rebuilds parts, cell and LEF and compares them with build/. | answered |
| L2 | lclayout's spacing model misses a contact pad next to another pad (0.30 um pads on 0.42 um tracks: M1.b, Gat.b) | The tech file routes rows at pad + space (0.48 um) and widens each cut's conflict margin; parts pass the kit's DRC. | answered for the three parts |
| L3 | one metal layer cannot join the two halves of a section (their nets cross) | Joins use Metal2 stubs and Metal3 trunks; the cell's LEF carries them as OBS. A block's router then finds Metal2 and Metal3 blocked over parts of the cell. | open: routability is shown in step 7 (shreg16) |
| L4 | the kit's transistors are subcircuits in its ngspice models, so an M-line netlist does not simulate | Netlists write XM... sg13_lv_nmos, as the kit's spice does; lvs still matches. | answered |
| L5 | the latch's ss leakage write lands on the other state after its joins change | Joined by the `bands` search, hx_dlxp_1 failed `make lib` at ss: the operating point of state !D&!GATE&Q, solved from node sets taken 4 ns after the write, came out with n1 at 0 V, while the transient held n1 at 0.76 V and a 20 us transient held it at 0.81 V; from node sets taken after 20 us the solver landed on the state written (the decks of build/char/runs run directly with ngspice). A 20 us hold before the node sets passed `make lib` for both re-joined cells at tt, ss and ff. The landed cells kept their joins, so the characteriser keeps its 4 ns node sets for now (signoff/pending project:characterise:leakage-node-sets). | open |
| L6 | lclayout 0.0.18 spaces a wire from a rail by M1.b alone (M1.e asks 0.22 um beside a rail for over 1 um), and grows a device's active around a contact on the lines at 0.48 and 3.30 um, 0.18 um from the tap strips that the fix-up draws (Act.b, pSD.d) | `layout/run_lclayout.py` removes from lclayout's routing graph the horizontal Metal1 edges outside `rail_clear_y` and the diffusion contacts outside `diffusion_contact_y` (`tech/sg13g2_lclayout.py`, from M1.e, Act.b and the template); the landed parts keep their diffusion contacts, because with that removal lclayout routes hx_half differently. The three landed parts come out with equal geometry (tests/test_layout.py, two builds). `make variants` and `signoff run signoff/variants.toml --only drc,abutment,lvs,lef` (2026-12-21): the eight variants that failed M1.e pass drc; the first try of the removal gave Act.b and pSD.d errors in the k4s15 halves, which the contact limit cleared. tests/test_layout.py: an edge at each limit stays and one grid step nearer goes, on both rails. | answered |
| L7 | lclayout leaves a notch of 0.10 um between a pad and a wire of one net (M1.b) in halves with two-finger strong devices | `minimum_notch` of the tech file has Metal1 at M1.b, so lclayout fills such a notch in each polygon after routing; the landed parts have none and come out equal. With it the flop variants at depths 4 and 6 with strong devices 1x, drawn in two fingers, pass drc (`signoff run signoff/variants.toml`, 2026-12-21). | answered |
| C1 | D loads its driver with about 29 fF while GATE = 1 (6 fF holding) against 2.3 fF for sg13g2_dlhq_1: D drives the section's pass devices and storage nodes directly | Measured by the characteriser and signoff's capacitance item (README of hx_dlxp_1). The sizing study did not build a D buffer (doc/sizing.md). | open (signoff/pending project:design:hx_dlxp_1-d-capacitance, project:study:levers-not-built) |
| C2 | after every write the split-gate buffers draw a tail current that decays over microseconds (about 12 uA at tt just after the write) | The characterisation's 30 us run after each write reads it: 0.584, 0.096, 0.021 and 0.016 uA at 0.1, 1, 10 and 30 us at tt for the latch, 2.98 to 0.097 uA for the flop (`make lib`, 2026-12-21, cell READMEs); the Liberty's energies leave it out (R18) and the power bench shows its cost at speed (R19). The C-element flops of the sizing study do not write their slave (S3). | open (signoff/pending project:design:hx_dlxp_1-write-current) |
| S1 | the sizing study of the hardened flop | doc/sizing.md: the flop in 11 of the 14 section variants, the committed flop and three netlists of the committed flop widened in place, on their extracted netlists, screened by toggle rate at tt and ss and the least flipping charge 0.5 ns after a write at ss; four flops with every figure at tt, ss and ff (`make sizing`, 2026-12-21; tables in build/sizing/table.md). By the order of locked items, then `hard_fmax_ghz`, power and area, the choice is hx_dfxp_1_k4s15sg. | answered; the adoption is step 5c |
| S2 | the plan read the flop as hard at 5 pC for clocks below some 0.005 to 0.025 GHz at ss, as if a slower clock left the nodes older | The capturing edge itself couples the clock into the degraded nodes through the pass devices: on the committed flop at tt with a 500 ns clock, m_n1 falls from 0.874 V to 0.688 V 0.1 ns after CLK rises and needs 100 ns to come back to 0.80 V; s_p2 rises from 0.32 V to 0.60 V 1 ns after CLK falls. So no clock is slow enough: `hard_fmax_ghz` = 0 at every corner. Sizing is the lever: hx_dfxp_1_k4s15sg is hard up to 0.186, 0.0568 and 0.231 GHz (tt, ss, ff), and pass devices twice as wide bring it down to 0.00235 GHz at ss. | contradicts the plan; answered by the study |
| S3 | the plan's C-element output stage cuts the static current and holds Q | Drawn as the master-to-slave stage as well as the output stage, the C-element's two series devices do not overwrite the slave through its pass devices: every `ce` flop of the study fails the toggle bench at every period from 130 ps to 1.5 ns, and qcrit's runs without a hit end in the other state. A C-element only at the output, or one sized to write the slave, was not built. | contradicts the plan; open (signoff/pending project:study:levers-not-built) |
| S4 | the plan's schematic study found weak stacks of 6 the first depth with no single-node flip | On the extracted hx_dfxp_1_k6s10sg at ss, 10 settled and edge cases flip below 5 pC, pairs flip from 2.4 fC, and the toggle bench finds a section still split 20 ns after the last edge at 1.5 ns. Stacks of 4 with strong devices 1.5 times as wide (k4s15sg) flip nowhere in the settled hold and keep pairs above 20 fC at every corner. | contradicts the plan; answered by the study |
| S5 | the third review found that the wiring costs more rate than any sizing lever wins back | The joins are the largest lever measured (the landed joins give 14% more rate at tt and 31% at ss than the same sizing joined between the rail bands), but pass devices and clock inverters twice as wide, widened in place on the extracted committed flop, raise its toggle ratio from 0.570 to 0.795 at tt and drawn in hx_dfxp_1_k4s15sgp20c2 from 0.485 to 0.570; no lever reaches the locked 1.0. | partly contradicts the review; the toggle row stays missed |
| S6 | a qcrit hit run of some variants stops on a too small step | In the flops with wider strong devices or deeper stacks ngspice 45 stops a hit run with `Timestep too small` when it resumes at a check with steps of up to 10 ns; the same hit runs through with steps of up to 1 ns, or without the stops (probe decks cut from the failing deck and run directly with ngspice; not in the repository). The bench runs such a deck again with 1 ns steps and prints `retried_decks`; `tests/test_qcrit.py` checks the retry with a stand-in ngspice. The committed cells need none (`signoff run`, 2026-12-21: `retried_decks` = 0). | answered |
| D1 | documents called the cells hard beyond the settled cases | The README and both cell READMEs limit hardness to settled cells at tt, ss (125 C) and ff, and name softness at lower temperature, clock-net hits and split power-up. | answered |
| T1 | the Liberty's hold and delays held only for settled cells | Hold is searched with the value written 2 ns before, then tried at later writes; `_min` files bound recent writes and pauses (tests/test_recent_write.py). | answered; writes within 2 ns in T2 |
| T2 | hold and `_min` delays held only for values written 2 ns or more before | Hold: worst over writes from the setup limit to settled; `_min` files bound the cell clocked at its least pulse widths (tests/test_recent_write.py). | answered; misses listed |
