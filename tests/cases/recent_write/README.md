# recent_write cases

Decks for tests/test_recent_write.py, written apart from the characteriser: each writes a value
into the extracted hx_dlxp_1 or hx_dfxp_1 a few nanoseconds before the edge it then times, as a
cell in normal use is written. The test fills `{header}` (the corner's model lines from
persistcells.ngspice.header), `{netlist}` and the edge times.

- `latch_hold.sp`: GATE rises on a latch that holds one value, with D at the other, and falls a
  given time later; D moves back a given time after GATE falls. The outputs' extremes from 4 ns
  on and the storage nodes at the end.
- `latch_gate_delay.sp`: D writes 0 while GATE is high, GATE falls, D rises, and GATE rises; the
  GATE to Q_N delay.
- `flop_delay.sp`: CLK writes 0 into the slave at 4 ns, falls, D rises, and CLK rises again; the
  CLK to Q_N delay of that edge and Q at the end.
- `flop_hold.sp`: CLK captures 0, D rises a given time before CLK rises again and falls a given
  time after it; the CLK to Q and Q_N delays, each output's furthest excursion from its new rail
  once within 10% of VDD of it, the outputs and every storage node at the end.
- `latch_hold_by_d.sp`: with GATE high, D writes a value a given time before GATE falls and
  moves back a given time after it; the first and last crossing of each output through the 10%
  band of its new rail after the write, each output's furthest excursion from its rail once in
  that band, its first and last crossing of VDD/2, and the outputs and the storage nodes at the
  end.
- `latch_clocked.sp`: GATE writes 0, falls after a given high pulse, D rises a given time
  later, and GATE rises again one period after the write; the GATE to Q_N delay of that edge.
- `flop_period.sp`: CLK writes 1 into the slave one period before the edge and falls halfway,
  D falls a given time before the edge, and the edge writes 0; the CLK to Q and Q_N delays.
