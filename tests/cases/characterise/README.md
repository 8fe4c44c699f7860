# characterise cases

Inputs for tests/test_characterise.py (persistcells/characterise/).

- `state1.nodes`: the node file that ngspice 45's `wrnodev` wrote at the end of the leakage write
  of hx_dlxp_1's state 1 (!D&!GATE&Q) at tt, kept as written: three comment lines and one `.ic`
  line for each of 17 nodes.
