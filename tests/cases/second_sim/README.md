# second_sim cases

Decks for tests/test_second_sim.py, written apart from the characteriser: each simulates one
point of the extracted hx_dlxp_1 or hx_dfxp_1 that the characteriser has measured, in its own way. The test
fills `{header}` (the corner's model lines from persistcells.ngspice.header), `{netlist}` and
the other `{names}`.

- `delay.sp`: D rising while GATE = 1, 18.6 ps slew, 1 fF on both outputs; D to Q delay and Q's
  20-80% time.
- `leakage.sp`: the cell holds 1 with D = 1 for a long transient; supply current averaged over
  its last quarter.
- `energy.sp`: GATE rising writes 1 with 23.4 fF on both outputs; the window ends 2 ns after the
  later of the edge's end and Q and Q_N within 2% of their rails; the supply charge from the
  edge to the window's end and the supply current there, with a 10 ps step cap.
- `flop_energy.sp`: CLK rising writes 1 into the extracted hx_dfxp_1, 1 fF on both outputs; the
  same window, charge and current.
- `setup.sp`: D rising a given time before GATE falls; the final Q, n1 and p2 and Q's crossing.
- `capacitor.spice`: a stand-in cell with 10 fF on D and 4 fF on GATE and no devices.
