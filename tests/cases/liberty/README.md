# liberty cases

Inputs for tests/test_liberty.py and tests/test_verilog.py (persistcells/liberty.py, persistcells/verilog.py).

- `latch.json`: a characterisation file of a two-output latch (hx_dlxp_1, tt) in the characteriser's format.
- `flop.json`: the same for a two-output rising-edge flip-flop (hx_dfxp_1, tt).

The numbers in both are made up, of the size the kit's sg13g2_dlhq_1 and sg13g2_dfrbp_1 have, and
were not measured. The slew and load indices are the kit's own.
