# verilog cases

Inputs for tests/test_verilog.py (persistcells/verilog.py).

- `function_latch.toml`, `function_flop.toml`: function files with the keys of cells/CELL/function.toml.
- `latch_tb.v`, `flop_tb.v`: testbenches of hx_dlxp_1 and hx_dfxp_1 built from tests/cases/liberty.
  Each prints `ok` or `FAIL` for every check and `done` at the end.
