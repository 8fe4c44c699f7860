"""Flip-flop stimuli of the characteriser: states, events and constraint groups."""

from pathlib import Path

import pytest

from persistcells.characterise import cell as cells
from persistcells.characterise import deck as decks
from persistcells.characterise import events, flop, kinds, latch

VDD = 1.2


def schematic_cell(name: str) -> cells.Cell:
    """The cell with its schematic netlist, so that no build is needed."""
    folder = Path(__file__).resolve().parents[1] / "cells" / name
    function = cells.read_function(folder / "function.toml")
    netlist = folder / f"{name}.spice"
    return cells.Cell(name, netlist, cells.subckt_ports(netlist, name), function["kind"], function["clock"],
                      function["data"], dict(function["outputs"]), cells.read_sections(folder / "storage.toml"), 0.0)


FLOP = schematic_cell("hx_dfxp_1")
LATCH = schematic_cell("hx_dlxp_1")


def level_at(wave, t):
    """Logical level of WAVE at T, between its points."""
    points = wave.points
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t - t0 < t1 - t else v1
    return points[-1][1]


def test_kinds_pick_the_module():
    assert kinds.of(FLOP) is flop and kinds.of(LATCH) is latch


@pytest.mark.parametrize("d, clock, stored, master, slave", [
    (1, 0, 0, 1, 0),      # clock low: the master follows D, the slave holds
    (0, 0, 1, 0, 1),
    (0, 1, 1, 1, 1),      # clock high: the master holds, the slave follows it
    (1, 1, 0, 0, 0),
])
def test_state_value_by_section(d, clock, stored, master, slave):
    state = {"D": d, "CLK": clock, "stored": stored}
    assert FLOP.state_value("m_n1", state) == master and FLOP.state_value("m_p2", state) == 1 - master
    assert FLOP.state_value("s_p1", state) == slave and FLOP.state_value("s_n2", state) == 1 - slave


def test_latch_state_value_follows_d_only_while_transparent():
    assert LATCH.state_value("n1", {"D": 1, "GATE": 1, "stored": 1}) == 1
    assert LATCH.state_value("n1", {"D": 1, "GATE": 0, "stored": 0}) == 0


def test_unknown_node_fails():
    with pytest.raises(cells.CellError, match="not a storage node"):
        FLOP.state_value("n1", {"D": 0, "CLK": 0, "stored": 0})


def test_every_leakage_state_once():
    states = flop.leakage_states(FLOP)
    assert len(states) == 8 and len({tuple(s.values()) for s in states}) == 8


@pytest.mark.parametrize("state", flop.leakage_states(FLOP), ids=lambda s: "".join(map(str, s.values())))
def test_state_waves_end_in_the_state(state):
    waves, end = flop.state_waves(FLOP, state)
    assert waves["D"].level == state["D"] and waves["CLK"].level == state["CLK"]
    # the last rising clock edge captured the stored value
    rises = [t for (t, v), (_, w) in zip(waves["CLK"].points, waves["CLK"].points[1:]) if v == 0 and w == 1]
    assert level_at(waves["D"], rises[-1]) == state["stored"]
    assert end > waves["D"].points[-1][0] and end > waves["CLK"].points[-1][0]


def test_write_captures_the_new_value_on_the_last_rising_edge():
    for new in (1, 0):
        waves, start, after = flop.output_event(FLOP, "c", new, 0.1e-9)
        clk, d = waves["CLK"], waves["D"]
        assert clk.points[-2][0] == pytest.approx(start) and clk.level == 1
        assert level_at(d, flop.PREP_GAP) == 1 - new and level_at(d, start) == new
        assert after == {"D": new, "CLK": 1, "stored": new}


@pytest.mark.parametrize("high", [True, False])
def test_pulse_is_its_width_wide_and_ends_at_the_level_that_shows_the_write(high):
    width, slew = 0.3e-9, 0.1e-9
    trial = flop.pulse_trial(FLOP, "p", slew, 1, width, VDD, high)
    clk = trial.waves["CLK"]
    (a, _), (b, _), (c, _), (e, _) = clk.points[-4:]
    assert ((c + e) / 2) - ((a + b) / 2) == pytest.approx(width)
    assert clk.level == (0 if high else 1)
    assert trial.marks["start"] == pytest.approx((a + b) / 2 if high else (c + e) / 2)


@pytest.mark.parametrize("after", [-0.4e-9, 0.4e-9])
@pytest.mark.parametrize("held", [0, 1])
def test_data_edge_sits_its_offset_from_the_clock_edge(after, held):
    trial = flop.d_against_clock(FLOP, "s", 0.05e-9, 0.2e-9, held, 1, after)
    d, clk = trial.waves["D"], trial.waves["CLK"]
    d50 = (d.points[-1][0] + d.points[-2][0]) / 2
    c50 = (clk.points[-1][0] + clk.points[-2][0]) / 2
    assert d50 - c50 == pytest.approx(after)
    assert trial.marks["start"] == pytest.approx(c50)
    # before the measured edges D is the other value, and the flop holds HELD
    rises = [t for (t, v), (_, w) in zip(clk.points, clk.points[1:]) if v == 0 and w == 1]
    assert level_at(d, rises[0]) == held and level_at(d, trial.marks["base"]) == 0


def test_hold_trial_captures_the_value_d_held_before():
    trial = flop.hold_trial(FLOP, "h", 0.05e-9, 0.2e-9, 1, 0.1e-9, VDD, "d", 1e-9)
    d = trial.waves["D"]
    assert level_at(d, trial.marks["start"]) == 0 and d.level == 1
    assert any("q_cross" in m and "FALL" in m for m in trial.measures)


def test_event_keys_repeat_the_latch_form():
    assert events.event_key(("d_rise", 1)) == "pdrise1"
    assert events.event_key(("d_fall", 0, 1)) == "pdfall01"
    keys = [events.event_key(g[e]) for g in flop.pin_groups(FLOP) for e in ("rise", "fall")]
    assert len(keys) == len(set(keys)) == 12


@pytest.mark.parametrize("event", [g[e] for g in flop.pin_groups(FLOP) for e in ("rise", "fall")],
                         ids=lambda e: events.event_key(e))
def test_pin_event_changes_no_output(event):
    waves, start, after = flop.pin_event(FLOP, event, 0.1e-9)
    clk = waves["CLK"]
    rises = [t for (t, v), (_, w) in zip(clk.points, clk.points[1:]) if v == 0 and w == 1]
    # the stored value is what D held at the last rising edge
    assert level_at(waves["D"], rises[-1] + decks.ramp(0.1e-9)) == after["stored"]
    assert waves["D"].level == after["D"] and clk.level == after["CLK"]


def test_unknown_event_and_kind_fail():
    with pytest.raises(ValueError, match="unknown event"):
        flop.pin_event(FLOP, ("gate_rise", 1), 0.1e-9)
    with pytest.raises(ValueError, match="no write of kind d"):
        flop.output_event(FLOP, "d", 1, 0.1e-9)


@pytest.mark.parametrize("order", [1, -1], ids=["larger first", "larger last"])
def test_pulse_widths_take_the_larger_write_and_map_high_to_rise(order):
    by_name = {"setup_rise": [[1]], "setup_fall": [[2]], "hold_rise": [[3]], "hold_fall": [[4]]}
    high, low = [0.1, 0.3], [0.2, 0.5]
    by_name["pulse_high_1"], by_name["pulse_high_0"] = [high[::order]], [high[::-order]]
    by_name["pulse_low_1"], by_name["pulse_low_0"] = [low[::order]], [low[::-order]]
    groups = {g["timing_type"]: g for g in flop.constraint_json(FLOP, by_name)}
    assert groups["min_pulse_width"]["rise_constraint"] == [0.3, 0.3]
    assert groups["min_pulse_width"]["fall_constraint"] == [0.5, 0.5]
    assert groups["setup_rising"]["fall_constraint"] == [[2]] and groups["hold_rising"]["rise_constraint"] == [[3]]
