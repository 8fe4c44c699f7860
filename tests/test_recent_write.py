"""The committed Liberty files against cells written a few nanoseconds before their edges, as in
normal use, with decks written apart from the characteriser (tests/cases/recent_write/) on the
extracted netlists that `make` leaves. A hold check must not pass a path that fails: the hold
must keep the value written shortly before the closing edge, and the Liberty's delays must be
no slower than such a cell."""

from pathlib import Path

import pytest

from persistcells import liberty, ngspice

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "recent_write"
LIBS = {"tt": "persistcells_typ_1p20V_25C", "ss": "persistcells_slow_1p08V_125C",
        "ff": "persistcells_fast_1p32V_m40C"}
RAMP = 31e-12        # an 18.6 ps slew from 20% to 80%
PREP = 50e-12        # the set-up edges' ramps in latch_gate_delay.sp and flop_delay.sp


def lib_table(corner, cell, pin, related, timing_type, kind, early=False):
    path = REPO / "lib" / f"{LIBS[corner]}{'_min' if early else ''}.lib"
    group = liberty.find_cell(liberty.read_file(path), cell).child("pin", pin)
    for timing in group.children("timing"):
        if timing.attrs.get("related_pin") == related and timing.attrs.get("timing_type") == timing_type:
            tables = timing.children(kind)
            if tables:
                return liberty.table(tables[0])
    pytest.fail(f"{path}: no {timing_type} {kind} of {cell}/{pin} related to {related}")


def first_point(corner, cell, pin, related, timing_type, kind, early=False):
    """The entry at the smallest slews (and load) of a table, with its index values."""
    index_1, index_2, values = lib_table(corner, cell, pin, related, timing_type, kind, early)
    assert index_1[0] == pytest.approx(0.0186)
    if index_2 is not None and kind.startswith("cell_"):
        assert index_2[0] == pytest.approx(0.001)
    return values[0][0] * 1e-9


def edge(t50, ramp=RAMP):
    return f"{t50 - ramp / 2:.6g}", f"{t50 + ramp / 2:.6g}"


def simulate(tmp_path, deck, corner, cell, **fields):
    c = ngspice.corners()[corner]
    text = (CASES / deck).read_text()
    fields = {"header": ngspice.header(c), "netlist": REPO / "build" / "extracted" / f"{cell}.spice",
              "vdd": c.vdd, "half": c.vdd / 2, **fields}
    for name, value in fields.items():
        text = text.replace("{" + name + "}", str(value))
    assert "{" not in text.split(".control")[1], "a field of the deck was left unfilled"
    return ngspice.run(ngspice.Job(text, tmp_path / deck))


def latch_hold(tmp_path, corner, new, write, hold):
    """Run latch_hold.sp: the kept value (1 - NEW) written by GATE rising WRITE before GATE falls
    (midpoints), D moving to NEW HOLD after GATE falls. Returns (kept, values)."""
    vdd = ngspice.corners()[corner].vdd
    fall = 3e-9 + write
    back = fall + hold
    stop = fall + max(hold, 0) + 20e-9
    got = simulate(tmp_path, "latch_hold.sp", corner, "hx_dlxp_1",
                   v_new=new * vdd, v_old=(1 - new) * vdd,
                   gate_fall_0=edge(fall)[0], gate_fall_1=edge(fall)[1],
                   d_back_0=edge(back)[0], d_back_1=edge(back)[1],
                   write=f"{write:.4g}", hold=f"{hold:.4g}", stop=f"{stop:.6g}", end=f"{stop - 1e-12:.6g}")
    old, limit = 1 - new, 0.1 * vdd
    q_rail, qn_rail = old * vdd, new * vdd
    outputs_held = (abs(got["q_max"] - q_rail) <= limit and abs(got["q_min"] - q_rail) <= limit
                    and abs(got["qn_max"] - qn_rail) <= limit and abs(got["qn_min"] - qn_rail) <= limit)
    # n1 and p1 carry the stored value, n2 and p2 its complement
    nodes_held = all((got[n] > vdd / 2) == bool(v) for n, v in
                     (("n1", old), ("p1", old), ("n2", new), ("p2", new)))
    return outputs_held and nodes_held, got


# the fault: the latch's hold and delays held only for a settled latch

@pytest.mark.parametrize("new, kind", [(1, "rise_constraint"), (0, "fall_constraint")])
def test_latch_hold_keeps_a_value_written_5_ns_before_gate_falls(tmp_path, new, kind):
    hold = first_point("ss", "hx_dlxp_1", "D", "GATE", "hold_falling", kind)
    kept, got = latch_hold(tmp_path, "ss", new, 5e-9, hold)
    assert kept, f"D {'rising' if new else 'falling'} {hold * 1e12:.2f} ps after GATE falls: {got}"


def gate_to_qn(tmp_path, corner, write, gate_fall, d_rise, gate_rise):
    """GATE to Q_N falling (ns) with the old value 0 written by D at WRITE (midpoints)."""
    stop = gate_rise + 6e-9
    times = {}
    for name, t, ramp in (("write", write, PREP), ("gate_fall", gate_fall, PREP), ("d_rise", d_rise, PREP),
                          ("gate_rise", gate_rise, RAMP)):
        times[f"{name}_0"], times[f"{name}_1"] = edge(t, ramp)
        times[name] = f"{t:.6g}"
    got = simulate(tmp_path, "latch_gate_delay.sp", corner, "hx_dlxp_1", stop=f"{stop:.6g}",
                   after=f"{gate_rise - 0.5e-9:.6g}", **times)
    return got["gate_qn"]


def test_latch_gate_to_qn_written_3_5_ns_before_is_no_faster_than_the_liberty(tmp_path):
    bound = first_point("ss", "hx_dlxp_1", "Q_N", "GATE", "rising_edge", "cell_fall")
    delay = gate_to_qn(tmp_path, "ss", 2e-9, 3e-9, 3.5e-9, 5.5e-9)
    assert delay >= bound, f"{delay * 1e12:.1f} ps against the Liberty's {bound * 1e12:.1f} ps"
