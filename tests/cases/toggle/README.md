# toggle cases

Inputs for tests/test_toggle.py.

- `q_period.meas`: two measures added to one run of the toggle bench's own deck. They time Q's
  second and seventh rising crossings of VDD/2 after the first counted clock edge, so their
  difference is five periods of Q, which is ten clock periods. The test fills `{half}` (VDD/2)
  and `{start}` (the midpoint of the first counted edge).
