"""The committed Liberty files against cells written shortly before their edges, as in normal
use, with decks written apart from the characteriser (tests/cases/recent_write/) on the extracted
netlists that `make` leaves. A hold check must not pass a path that fails: the hold must keep a
value written as late as setup allows, and the hold-analysis Liberty (*_min.lib) must be no
slower than a cell clocked at a short period. OpenSTA must take its delays for hold paths."""

import json
import shutil
import subprocess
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


def simulate(tmp_path, deck, corner, cell, may_fail=(), **fields):
    c = ngspice.corners()[corner]
    text = (CASES / deck).read_text()
    fields = {"header": ngspice.header(c), "netlist": REPO / "build" / "extracted" / f"{cell}.spice",
              "vdd": c.vdd, "half": c.vdd / 2, **fields}
    for name, value in fields.items():
        text = text.replace("{" + name + "}", str(value))
    assert "{" not in text.split(".control")[1].replace("$&", ""), "a field of the deck was left unfilled"
    return ngspice.run(ngspice.Job(text, tmp_path / deck, may_fail=may_fail))


def characterised(corner, cell):
    """The characteriser's record of CELL at CORNER that `make` leaves."""
    path = REPO / "build" / "char" / corner / f"{cell}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make")
    return json.loads(path.read_text())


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


# the fault: the latch's hold held only for a settled latch

@pytest.mark.parametrize("new, kind", [(1, "rise_constraint"), (0, "fall_constraint")])
def test_latch_hold_keeps_a_value_written_5_ns_before_gate_falls(tmp_path, new, kind):
    hold = first_point("ss", "hx_dlxp_1", "D", "GATE", "hold_falling", kind)
    kept, got = latch_hold(tmp_path, "ss", new, 5e-9, hold)
    assert kept, f"D {'rising' if new else 'falling'} {hold * 1e12:.2f} ps after GATE falls: {got}"


def binding_write(data, table, row, column):
    """The time before GATE falls of D's write that sets the hold at a point: the latest check
    that bound it, else the write of its own search, at the setup of that point."""
    bound = [c for c in data["history"]["hold_checks"]
             if (c["table"], c["row"], c["column"], c["written_by"]) == (table, row, column, "d") and c["binds"]]
    if bound:
        return bound[-1]["history_ns"] * 1e-9
    setup = next(g for g in data["constraints"] if g["timing_type"] == "setup_falling")
    # the kept value is written by D moving the other way: hold_rise keeps 0, set by D falling
    return setup["fall_constraint" if table == "hold_rise" else "rise_constraint"][row][column] * 1e-9


def latch_hold_as_characterised(tmp_path, corner, new, write, hold):
    """Run latch_hold_by_d.sp at HOLD and with D held, and judge it as the characteriser's hold
    trials are judged: kept, and each output, once in the band within 10% of VDD of its rail,
    leaving it by no more than the twin's excursion (or that band) and 1% of VDD, crossing VDD/2
    no more often than the twin."""
    vdd = ngspice.corners()[corner].vdd
    old = 1 - new
    fall = 6e-9

    def run(folder, back):
        stop = fall + max(hold, 0) + 20e-9
        return simulate(folder, "latch_hold_by_d.sp", corner, "hx_dlxp_1", may_fail=("q_in", "qn_in"),
                        v_new=new * vdd, v_old=old * vdd,
                        write_0=edge(fall - write)[0], write_1=edge(fall - write)[1],
                        gate_fall_0=edge(fall)[0], gate_fall_1=edge(fall)[1],
                        d_back_0=edge(back)[0], d_back_1=edge(back)[1],
                        write=f"{fall - write:.4g}", gate_fall=f"{fall:.4g}", d_back=f"{back:.4g}",
                        write_start=f"{fall - write - RAMP / 2:.6g}",
                        q_band=f"{(0.9 if old else 0.1) * vdd:.4g}", qn_band=f"{(0.1 if old else 0.9) * vdd:.4g}",
                        q_extreme="MIN" if old else "MAX", qn_extreme="MAX" if old else "MIN",
                        stop=f"{stop:.6g}", end=f"{stop - 1e-12:.6g}")

    got = run(tmp_path / "back", fall + hold)
    twin = run(tmp_path / "held", fall + hold + 30e-9)
    kept = all((got[n] > vdd / 2) == bool(old if n in ("n1", "p1") else new) for n in ("n1", "p1", "n2", "p2"))
    for name, rail in (("q", old * vdd), ("qn", new * vdd)):
        kept = kept and abs(got[f"{name}_end"] - rail) <= 0.1 * vdd
        allowed = max(0.1 * vdd, abs(twin[f"{name}_worst"] - rail)) + 0.01 * vdd
        kept = kept and abs(got[f"{name}_worst"] - rail) <= allowed
        kept = kept and got[f"{name}_half_last"] <= max(got[f"{name}_half_first"], twin[f"{name}_half_last"]) + 1e-13
    return kept, got


@pytest.mark.parametrize("new, table, kind", [(1, "hold_rise", "rise_constraint"), (0, "hold_fall", "fall_constraint")])
def test_latch_hold_at_its_binding_write_works_and_30_percent_short_is_disturbed(tmp_path, new, table, kind):
    # hold_rise (D rising) keeps 0, hold_fall keeps 1
    hold = first_point("ss", "hx_dlxp_1", "D", "GATE", "hold_falling", kind)
    write = binding_write(characterised("ss", "hx_dlxp_1"), table, 0, 0)
    assert latch_hold_as_characterised(tmp_path / "at", "ss", new, write, hold)[0]
    short = hold - max(0.3 * abs(hold), 5e-12)
    assert not latch_hold_as_characterised(tmp_path / "short", "ss", new, write, short)[0]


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


def test_latch_gate_to_qn_written_3_5_ns_before_is_no_faster_than_the_hold_liberty(tmp_path):
    bound = first_point("ss", "hx_dlxp_1", "Q_N", "GATE", "rising_edge", "cell_fall", early=True)
    delay = gate_to_qn(tmp_path, "ss", 2e-9, 3e-9, 3.5e-9, 5.5e-9)
    assert delay >= bound, f"{delay * 1e12:.1f} ps against the hold-analysis Liberty's {bound * 1e12:.1f} ps"


def latch_clocked_gate_to_qn(tmp_path, corner, period, high, d_after):
    """GATE to Q_N falling (s) of latch_clocked.sp: 0 written by GATE rising PERIOD before the
    measured edge, GATE falling HIGH after it and D rising D_AFTER after that (midpoints)."""
    write = 6e-9
    at = write + period
    times = {}
    for name, t50 in (("write", write), ("gate_fall", write + high), ("d_rise", write + high + d_after), ("edge", at)):
        times[f"{name}_0"], times[f"{name}_1"] = edge(t50)
        times[name] = f"{t50:.6g}"
    got = simulate(tmp_path, "latch_clocked.sp", corner, "hx_dlxp_1", stop=f"{at + 6e-9:.6g}",
                   after=f"{write - 0.1e-9:.6g}", **times)
    return got["gate_qn"]


def test_latch_early_delay_against_own_deck(tmp_path):
    # the hold-analysis file's GATE to Q_N falling at the least slew and load is the least of the
    # table's entry and the characteriser's trials there: the latch clocked at its two clock
    # shapes, and the latch whose old value D wrote recently; decks of our own give the trials
    early = first_point("ss", "hx_dlxp_1", "Q_N", "GATE", "rising_edge", "cell_fall", early=True)
    settled = first_point("ss", "hx_dlxp_1", "Q_N", "GATE", "rising_edge", "cell_fall")
    data = characterised("ss", "hx_dlxp_1")
    clock = next(r for r in data["history"]["period"] if (r["kind"], r["new"]) == ("g", 1))
    delays = [latch_clocked_gate_to_qn(tmp_path / f"shape{k}", "ss", clock["period"][0][0][k] * 1e-9,
                                       clock["high"][0][0][k] * 1e-9, clock["d_after"][0][0][k] * 1e-9)
              for k in range(2)]
    # GATE falls a quarter of the history after the write, D moves halfway, GATE's ramp starts
    # the history after the write
    write, recent = 2e-9, data["history"]["recent_ns"][0] * 1e-9
    delays.append(gate_to_qn(tmp_path / "recent", "ss", write, write + recent / 4, write + recent / 2,
                             write + recent + RAMP / 2))
    assert early < 0.9 * settled
    assert early == pytest.approx(min(delays + [settled]), rel=0.01), (early, delays, settled)


def test_flop_clk_to_qn_with_its_slave_written_4_ns_before_is_no_faster_than_the_hold_liberty(tmp_path):
    bound = first_point("ff", "hx_dfxp_1", "Q_N", "CLK", "rising_edge", "cell_fall", early=True)
    edge_at, clk_fall, d_rise = 8e-9, 6e-9, 6e-9
    got = simulate(tmp_path, "flop_delay.sp", "ff", "hx_dfxp_1",
                   clk_fall_0=edge(clk_fall, PREP)[0], clk_fall_1=edge(clk_fall, PREP)[1],
                   d_rise_0=edge(d_rise, PREP)[0], d_rise_1=edge(d_rise, PREP)[1],
                   edge_0=edge(edge_at)[0], edge_1=edge(edge_at)[1], clk_fall=f"{clk_fall:.4g}",
                   d_rise=f"{d_rise:.4g}", edge=f"{edge_at:.4g}", after=f"{edge_at - 0.5e-9:.6g}",
                   stop="14n", end="13.999n")
    assert got["q_end"] > 0.9 * 1.32
    assert got["clk_qn"] >= bound, (f"{got['clk_qn'] * 1e12:.1f} ps against the hold-analysis Liberty's "
                                    f"{bound * 1e12:.1f} ps")


# the fault: holds and hold-analysis delays covered only a value written 2 ns or more before

def flop_hold(tmp_path, corner, d_set, hold):
    """Run flop_hold.sp: D rises D_SET before CLK rises on a flop holding 0 and falls HOLD after
    (midpoints). The capture of 1 must be in state 20 ns later, each output crossing no more
    than 10% later than with D held. Returns (captured, values, values with D held)."""
    vdd = ngspice.corners()[corner].vdd
    edge_at = 4e-9

    def run(folder, back):
        stop = edge_at + max(back, 0) + 20e-9
        return simulate(folder, "flop_hold.sp", corner, "hx_dfxp_1", may_fail=("q_in", "qn_in"),
                        q_band=f"{0.9 * vdd:.4g}", qn_band=f"{0.1 * vdd:.4g}",
                        d_set_0=edge(edge_at - d_set)[0], d_set_1=edge(edge_at - d_set)[1],
                        edge_0=edge(edge_at)[0], edge_1=edge(edge_at)[1],
                        d_back_0=edge(edge_at + back)[0], d_back_1=edge(edge_at + back)[1],
                        d_set=f"{edge_at - d_set:.4g}", edge=f"{edge_at:.4g}", d_back=f"{edge_at + back:.4g}",
                        after=f"{edge_at - 0.3e-9:.6g}", stop=f"{stop:.6g}", end=f"{stop - 1e-12:.6g}")

    held = run(tmp_path / "held", 10e-9)
    got = run(tmp_path / "back", hold)
    in_time = got["clk_q"] <= 1.1 * held["clk_q"] and got["clk_qn"] <= 1.1 * held["clk_qn"]
    # n1 and p1 of both sections carry the captured 1, n2 and p2 its complement
    in_state = (got["q_end"] > 0.9 * vdd and got["qn_end"] < 0.1 * vdd
                and all((got[f"{s}_{n}"] > vdd / 2) == (n[1] == "1") for s in ("m", "s")
                        for n in ("n1", "p1", "n2", "p2")))
    return in_time and in_state, got, held


def flop_hold_as_characterised(tmp_path, corner, d_set, hold):
    """flop_hold() judged as the characteriser's hold trials are: also, once within 10% of VDD
    of their rails, the outputs stay there but for 1% of VDD."""
    vdd = ngspice.corners()[corner].vdd
    captured, got, held = flop_hold(tmp_path, corner, d_set, hold)
    return captured and vdd - got["q_worst"] <= 0.11 * vdd and got["qn_worst"] <= 0.11 * vdd


def test_flop_hold_at_its_setup_write_works_and_30_percent_short_is_disturbed(tmp_path):
    # the hold with D falling keeps the 1 that D rising set, searched with D set at the setup
    hold = first_point("ss", "hx_dfxp_1", "D", "CLK", "hold_rising", "fall_constraint")
    setup = first_point("ss", "hx_dfxp_1", "D", "CLK", "setup_rising", "rise_constraint")
    assert flop_hold_as_characterised(tmp_path / "at", "ss", setup, hold)
    assert not flop_hold_as_characterised(tmp_path / "short", "ss", setup, hold - max(0.3 * abs(hold), 5e-12))


def test_flop_hold_captures_d_set_0_5_ns_before_clk_rises(tmp_path):
    hold = first_point("ss", "hx_dfxp_1", "D", "CLK", "hold_rising", "fall_constraint")
    captured, got, held = flop_hold(tmp_path, "ss", 0.5e-9, hold)
    assert captured, (f"D falling {hold * 1e12:.2f} ps after CLK rises: Q at {got['clk_q'] * 1e12:.1f} ps "
                      f"against {held['clk_q'] * 1e12:.1f} ps with D held; {got}")


def latch_hold_by_d(tmp_path, corner, write, hold):
    """Run latch_hold_by_d.sp: D writes 0 WRITE before GATE falls and rises HOLD after it
    (midpoints). Kept: each output crosses the 10% band of its rail once, and every node and
    output is at 0's side 20 ns later. Returns (kept, values)."""
    vdd = ngspice.corners()[corner].vdd
    fall = 6e-9
    stop = fall + max(hold, 0) + 20e-9
    got = simulate(tmp_path, "latch_hold_by_d.sp", corner, "hx_dlxp_1", may_fail=("q_in", "qn_in"),
                   v_new=vdd, v_old=0, write_0=edge(fall - write)[0], write_1=edge(fall - write)[1],
                   gate_fall_0=edge(fall)[0], gate_fall_1=edge(fall)[1],
                   d_back_0=edge(fall + hold)[0], d_back_1=edge(fall + hold)[1],
                   write=f"{fall - write:.4g}", gate_fall=f"{fall:.4g}", d_back=f"{fall + hold:.4g}",
                   write_start=f"{fall - write:.4g}", q_band=f"{0.1 * vdd:.4g}", qn_band=f"{0.9 * vdd:.4g}",
                   q_extreme="MAX", qn_extreme="MIN", stop=f"{stop:.6g}", end=f"{stop - 1e-12:.6g}")
    once = abs(got["q_last"] - got["q_first"]) < 1e-13 and abs(got["qn_last"] - got["qn_first"]) < 1e-13
    # n1 and p1 carry the stored value, n2 and p2 its complement
    in_state = (got["q_end"] < 0.1 * vdd and got["qn_end"] > 0.9 * vdd
                and all((got[n] > vdd / 2) == (n[1] == "2") for n in ("n1", "p1", "n2", "p2")))
    return once and in_state, got


def test_latch_hold_keeps_0_written_by_d_0_6_ns_before_gate_falls(tmp_path):
    hold = first_point("ss", "hx_dlxp_1", "D", "GATE", "hold_falling", "rise_constraint")
    kept, got = latch_hold_by_d(tmp_path, "ss", 0.6e-9, hold)
    assert kept, f"D rising {hold * 1e12:.2f} ps after GATE falls: {got}"


def flop_period(tmp_path, corner, period, d_set):
    """Run flop_period.sp: CLK writes 1 into the slave PERIOD before the edge, falls halfway, D
    falls D_SET before the edge, and the edge writes 0 (midpoints). Returns the values."""
    write = 4e-9
    at = write + period
    stop = at + 6e-9
    return simulate(tmp_path, "flop_period.sp", corner, "hx_dfxp_1",
                    write_0=edge(write)[0], write_1=edge(write)[1],
                    clk_fall_0=edge(at - period / 2)[0], clk_fall_1=edge(at - period / 2)[1],
                    d_fall_0=edge(at - d_set)[0], d_fall_1=edge(at - d_set)[1],
                    edge_0=edge(at)[0], edge_1=edge(at)[1], write=f"{write:.4g}",
                    clk_fall=f"{at - period / 2:.4g}", d_fall=f"{at - d_set:.4g}", edge=f"{at:.4g}",
                    after=f"{at - 0.2e-9:.6g}", stop=f"{stop:.6g}", end=f"{stop - 1e-12:.6g}")


def test_flop_clk_to_q_clocked_at_1_ns_is_no_faster_than_the_hold_liberty(tmp_path):
    bound = first_point("tt", "hx_dfxp_1", "Q", "CLK", "rising_edge", "cell_fall", early=True)
    got = flop_period(tmp_path, "tt", 1e-9, 0.5e-9)
    assert got["q_end"] < 0.1 * 1.2
    assert got["clk_q"] >= bound, (f"{got['clk_q'] * 1e12:.1f} ps against the hold-analysis Liberty's "
                                   f"{bound * 1e12:.1f} ps")


# OpenSTA reads the hold-analysis Liberty as the README says

def test_opensta_takes_the_min_liberty_for_hold_paths(tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    (tmp_path / "two.v").write_text(
        "module two (clk, d, q);\n  input clk, d;\n  output q;\n  wire mid, mid_n, q_n;\n"
        "  hx_dfxp_1 first (.D(d), .CLK(clk), .Q(mid), .Q_N(mid_n));\n"
        "  hx_dfxp_1 second (.D(mid), .CLK(clk), .Q(q), .Q_N(q_n));\nendmodule\n")
    arrivals = {}
    for name, libs in (("one", f"read_liberty {REPO / 'lib' / LIBS['ss']}.lib"),
                       ("both", f"read_liberty -max {REPO / 'lib' / LIBS['ss']}.lib\n"
                                f"read_liberty -min {REPO / 'lib' / LIBS['ss']}_min.lib")):
        script = tmp_path / f"{name}.tcl"
        script.write_text(f"{libs}\nread_verilog {tmp_path / 'two.v'}\nlink_design two\n"
                          "create_clock -name clk -period 10 [get_ports clk]\n"
                          "set_input_delay 0 -clock clk [get_ports d]\n"
                          "report_checks -path_delay min -from [get_pins first/CLK] -digits 4\nexit\n")
        run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
        log = run.stdout + run.stderr
        assert run.returncode == 0, log
        assert not [line for line in log.splitlines() if "warning" in line.lower() or "error" in line.lower()], log
        rows = [line.split() for line in log.splitlines() if line.strip().endswith("first/Q (hx_dfxp_1)")]
        assert len(rows) == 1, log
        arrivals[name] = float(rows[0][0])
    assert arrivals["both"] < 0.95 * arrivals["one"], arrivals
