persistcells: cases from the second review of the plan
=======================================================

Four cases came from a reading of the plan and the specification; nothing had been simulated.
Each is kept here in short, with what was run and the rule it sets for the part it concerns.
Each case stands in ``signoff/pending`` (rows ``project:review:*``) until its part is built with
the rule.

1. A master hit, then a falling CLK, can corrupt the slave
----------------------------------------------------------

In hx_dfxp_1 with CLK high the master holds and the slave is transparent. A hit that lifts a
master p-node far above VDD turns on both devices of a split-gate buffer, so the slave is driven
with both inputs low. If CLK falls before the master recovers (its weak stack restores a written
node in nanoseconds at ss), the slave closes on that state. A bench that keeps CLK still until the
master recovers counts no flip.

Run: none; hx_dfxp_1 is plan step 3 and its critical-charge bench step 4. The case holds for the
plan as written.

Rule for ``qcrit_hx_dfxp_1`` and ``qcrit_hx_dfxp_2``: for every master hit, repeat the hit with
CLK falling at several delays within the master's recovery, then judge the slave once it holds;
a wrong or split slave is counted in ``single_flips``. If any case fails, the C-element stage
between master and slave (architecture section 2) is the first fix to try.

Built: ``qcrit_hx_dfxp_1`` repeats every settled master hit, at each of its five charges, with
CLK falling 0.25, 1 and 4 ns after the hit's start, and judges the slave from 1 ns after the
edge. ``signoff run`` of 2026-12-21 found no such flip at tt, ss or ff (``edge_flips`` = 0).

2. The settled state is saved only with D equal to the held value
-----------------------------------------------------------------

A hit that drives p2 past VDD turns on its pass device, which drains p2 into DN. With D equal
to the held value DN sits at the rail the hit pushes away from and drains hard; with D opposite
DN is at the hit's own side and drains less, so the node rises further.

Run (schematic, tt, first sizing, ngspice 45; ``cells/hx_dlxp_1/bench/run.py hit_d_side``, a bench
removed since, when ``qcrit_hx_dlxp_1`` took over its hits):
hx_dlxp_1 holding 1, hit 5 ns after GATE falls. Critical charge of p2 pulled up: 1696 fC with D
equal, 1343 fC with D opposite (21 % lower); n1 pulled down: 3410 against 3299 fC (within the
bisection's step). The case holds: D opposite is the harder side.

Rule for every ``qcrit_*`` bench: settle one state with D equal and one with D opposite to the
held value, for each section and value; run every single-node and pair hit from both and count a
flip in either.

Built: every state of ``qcrit_*`` is written with D equal and with D opposite during the hold,
and every hit runs from both. Right after a write the D side matters most (see the cells'
READMEs, "Critical charge").

3. The toggle bench can pass a flop that loses its last write
-------------------------------------------------------------

At ss, Q switches in under 100 ps while the written n-high and p-low nodes take nanoseconds. A
period bisected until Q only just divides can leave the storage nodes part-written at the last
edge; if they then fall back, the end state is still consistent, so the period passes with the
wrong data. Twenty cycles also always end on one Q value and one CLK level.

Run: none; the toggle bench is plan step 3. The case holds for the plan as written.

Rule for ``toggle_*``: after the last edge, stop the clock and wait for the nodes to settle; the
storage nodes and Q must hold the last written value. Run an even and an odd count of cycles,
and stop once with CLK low and once with CLK high.

4. A spare cell whose gates have no input pins cannot be used
-------------------------------------------------------------

hx_spare_1 as planned ties every gate input low inside the cell and has only output pins. A
metal-only change cannot reach the inputs nor cut the tie, and the Verilog and Liberty have no
inputs to name, so the spare can only ever drive 1.

Run: none; hx_spare_1 is plan step 9. The case holds for the plan as written.

Rule for hx_spare_1: every gate input is a pin, and the tie-low is a pin of its own (an output
driven through the tie transistor); the block's netlist connects the inputs to it, so a change
can reroute them. ``check-floating`` checks that connection, and the ``remove_spare_tie`` fault
stays as planned.
