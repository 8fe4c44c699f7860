"""Each kind of characterised figure against a second simulation at one point, with decks
written apart from the characteriser (tests/cases/second_sim/), on the extracted hx_dlxp_1 and
its characterisation in build/char/ that `make` leaves."""

import json
from pathlib import Path

import pytest

from persistcells import ngspice
from persistcells.characterise import cell as cells
from persistcells.characterise import events, latch
from persistcells.characterise.runner import Batches

REPO = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "second_sim"
CELL = "hx_dlxp_1"


def characterised(corner):
    path = REPO / "build" / "char" / corner / f"{CELL}.json"
    assert path.is_file(), f"{path} is missing: run make"
    return json.loads(path.read_text())


def simulate(tmp_path, deck, corner, may_fail=(), **fields):
    c = ngspice.corners()[corner]
    text = (CASES / deck).read_text()
    fields = {"header": ngspice.header(c), "netlist": REPO / "build" / "extracted" / f"{CELL}.spice",
              "vdd": c.vdd, "half": c.vdd / 2, "lo": 0.2 * c.vdd, "hi": 0.8 * c.vdd, **fields}
    for name, value in fields.items():
        text = text.replace("{" + name + "}", str(value))
    return ngspice.run(ngspice.Job(text, tmp_path / deck, may_fail=may_fail))


def arc(data, pin, related):
    return next(a for a in data["delays"] if a["pin"] == pin and a["related_pin"] == related)


def test_delay_against_own_deck(tmp_path):
    data = characterised("tt")
    assert data["index"]["slew"][0] == pytest.approx(0.0186) and data["index"]["load"][0] == pytest.approx(0.001)
    got = simulate(tmp_path, "delay.sp", "tt")
    table = arc(data, "Q", "D")
    assert table["cell_rise"][0][0] == pytest.approx(got["dq"] * 1e9, rel=0.01)
    assert table["rise_transition"][0][0] == pytest.approx(got["q_slew"] * 1e9, rel=0.02)


def test_leakage_against_long_transient(tmp_path):
    # the slow corner settles within the run; at tt the degraded levels still creep at 20 us
    data = characterised("ss")
    state = next(row["value"] for row in data["leakage"] if row["when"] == "D&!GATE&Q")
    got = simulate(tmp_path, "leakage.sp", "ss", stop="20u", average_from="15u")
    assert state == pytest.approx(-got["idd"] * 1.08 * 1e12, rel=0.05)


def test_latch_write_energy_against_own_deck(tmp_path):
    data = characterised("ss")
    vdd, load = 1.08, data["index"]["load"][1] * 1e-12
    power = next(p for p in data["power"] if p["pin"] == "Q" and p.get("related_pin") == "GATE")
    got = simulate(tmp_path, "energy.sp", "ss", load=load, stop="30n", q_top=0.98 * vdd, qn_bottom=0.02 * vdd)
    length = got["tend"] - 6e-9
    assert 2e-9 < length < 20e-9
    by_hand = (-got["charge"] + got["end_current"] * length) * vdd - load * vdd ** 2
    assert power["rise_power"][0][1] == pytest.approx(by_hand * 1e12, rel=0.05)


def test_flop_write_energy_against_own_deck(tmp_path):
    data = json.loads((REPO / "build" / "char" / "ss" / "hx_dfxp_1.json").read_text())
    vdd, load = 1.08, data["index"]["load"][0] * 1e-12
    power = next(p for p in data["power"] if p["pin"] == "Q" and p.get("related_pin") == "CLK")
    got = simulate(tmp_path, "flop_energy.sp", "ss", netlist=REPO / "build" / "extracted" / "hx_dfxp_1.spice",
                   load=load, stop="30n", q_top=0.98 * vdd, qn_bottom=0.02 * vdd)
    length = got["tend"] - 8e-9
    assert 2e-9 < length < 20e-9
    by_hand = (-got["charge"] + got["end_current"] * length) * vdd - load * vdd ** 2
    assert power["rise_power"][0][0] == pytest.approx(by_hand * 1e12, rel=0.05)


def test_capacitance_of_a_known_capacitor(tmp_path):
    corner = ngspice.corners()["tt"]
    real = cells.load(CELL)
    stand_in = cells.Cell("capcell", CASES / "capacitor.spice", ("D", "GATE", "Q", "Q_N", "VDD", "VSS"),
                          "latch", "GATE", "D", {"Q": "IQ", "Q_N": "IQN"}, real.sections, 1.0)
    trials = []
    for key, event in (("dr", "d_rise"), ("df", "d_fall"), ("gr", "gate_rise")):
        waves, start, _ = latch.pin_event(stand_in, (event, 0), 96.6e-12)
        trials.append(events.pin_event_trial(key, events.event_pin(stand_in, (event, 0)), waves, start, 96.6e-12))
    values = Batches(stand_in, corner, tmp_path).run(trials, "capacitor")
    assert -values["dr"]["input"] / corner.vdd == pytest.approx(10e-15, rel=0.01)
    assert values["df"]["input"] / corner.vdd == pytest.approx(10e-15, rel=0.01)
    assert -values["gr"]["input"] / corner.vdd == pytest.approx(4e-15, rel=0.01)


def gate_edge(setup):
    middle = 1e-9 + setup
    return {"gate_start": f"{middle - 15.5e-12:.6g}", "gate_end": f"{middle + 15.5e-12:.6g}"}


def test_setup_criterion_30_percent_either_side(tmp_path):
    data = characterised("tt")
    setup = next(c for c in data["constraints"] if c["timing_type"] == "setup_falling")["rise_constraint"][0][0] * 1e-9
    assert setup > 0
    reference = simulate(tmp_path, "delay.sp", "tt")["dq"]
    half = 0.6
    bands = {"q_band": 0.9 * 1.2, "qn_band": 0.1 * 1.2}
    may_fail = ("q_cross", "q_in", "qn_in")
    early = simulate(tmp_path / "early", "setup.sp", "tt", may_fail, setup=setup * 1.3, **gate_edge(setup * 1.3), **bands)
    late = simulate(tmp_path / "late", "setup.sp", "tt", may_fail, setup=setup * 0.7, **gate_edge(setup * 0.7), **bands)

    def works(run):
        stored = run["q_end"] > 0.9 * 1.2 and run["n1_end"] > half and run["p2_end"] < half
        in_time = run["q_cross"] is not None and run["q_cross"] - 1e-9 <= 1.1 * reference
        # once within 10% of VDD of their rails, the outputs stay there but for 1% of VDD
        kept = 1.2 - run["q_worst"] <= 0.11 * 1.2 and run["qn_worst"] <= 0.11 * 1.2
        return stored and in_time and kept

    assert works(early)
    assert not works(late)
