# clkcap cases

Stand-in netlists for tests/test_clkcap.py. Each has the ports of the cell it stands in for and
one capacitor from CLK to VSS. Q follows D through a resistor, so that the bench finds the value
it stores, and Q_N has a resistor to VSS. The bench must report the capacitor for every case.

- `hx_dfxp_1.spice`: 10 fF, read as $SIGNOFF_NETLIST.
- `sg13g2_dfrbp_1.spice`: 4 fF, read in place of the extracted kit baseline.
