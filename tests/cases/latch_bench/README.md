# latch_bench cases

Inputs for tests/test_latch_bench.py (cells/hx_dlxp_1/bench/run.py).

- `failed_measure.sp`: an RC deck with one measure that succeeds (t_ok) and one whose target
  level is never reached (t_never). No kit models.
- `failed_measure_ngspice.txt`: what `ngspice -b failed_measure.sp` printed (ngspice 45, 2026-12-20, exit
  0). It is kept as printed: the ngspice error line, the measure block printed twice, and the
  statistics lines ("Stack = 0 bytes.") that look like `name = value`.
