# ngspice cases

Inputs for tests/test_ngspice.py (persistcells/ngspice.py). None of them needs the kit's models.

- `rc_step.sp`: a 1 V step through 1 kOhm into 1 pF. The measure t_half is ln 2 x RC, 0.693 ns.
- `unknown_subckt.sp`: an instance of a subcircuit that no file defines.
- `syntax_error.sp`: a capacitor line with one node and no value.
- `failed_measure.sp`: an RC deck with one measure that succeeds (t_ok) and one whose target
  level is never reached (t_never).
- `failed_measure_ngspice.txt`: what `ngspice -b failed_measure.sp` printed (ngspice 45,
  2026-12-20, exit 0). It is kept as printed: the ngspice error line, the measure block printed
  twice (the deck's `run` and batch mode each simulate once), and the statistics lines
  ("Stack = 0 bytes.") that look like `name = value`.
