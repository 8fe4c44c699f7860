"""Second simulations of figures of the qcrit bench, each with plain ngspice decks of its own.
The figures are those of the qcrit bench on the extracted hx_dlxp_1 and hx_dfxp_1 at tt,
2026-12-21. Three are least charges of the latch: a pair hit and an output glitch in the settled
hold, and a hit right after a write. The bench's last bracket is within 3.4 % of each, so 0.95
times a figure must miss the effect and 1.05 times it must give it. The other two say that no
hit up to 5 pC has the effect: a single hit in the latch's settled hold, and a master hit of the
flop followed by CLK falling. Each of these is checked at 5 pC. The last is of the flop at ss:
a master hit 100 ns after a write whose glitch reaches Q_N through the transparent slave, with
the deck tests/cases/qcrit/master_glitch.sp."""

from pathlib import Path

import pytest

from persistcells import ngspice
from persistcells.benches import CLK_RAMP
from persistcells.benches.hits import exp_vector

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
LATCH, FLOP = "hx_dlxp_1", "hx_dfxp_1"
CLOCKS = {LATCH: "gate", FLOP: "clk"}
PAIR = 18.0747e-15
AFTER_WRITE = 2176.42e-15
GLITCH = 10.818e-15
BELOW, ABOVE = 0.95, 1.05
TOP = 5e-12                 # the bench's highest charge

TAU_R, TAU_D = 200e-12, 50e-12
LOAD = "5f"
RAMP = 0.05e-9 / 0.6        # full swing of a straight ramp of 0.05 ns 20-80 %
STORED = {"n1": 1, "p1": 1, "n2": 0, "p2": 0}    # the latch storing 1
SLAVE = {f"s_{n}": v for n, v in STORED.items()}
FLOP_STORED = {f"m_{n}": v for n, v in STORED.items()} | SLAVE
LAST_CHECK = 1e-6           # after the hit
MARK_STEP = 20e-12
GLITCH_WINDOW = 5e-9        # after the hit

# settled hold
GATE_FALL = 5e-9
D_FALL = 5.3e-9             # for the hold with D = 0
SETTLE = 100e-6             # from the capturing edge to the hit
DRIFT_SPAN = 10e-6          # before the hit
DRIFT_LIMIT = 1e-3          # V
HOLD_STEP = "100n"

# write
D_RISE = 5e-9
GATE_CAPTURE = 8e-9
WRITE_HIT = GATE_CAPTURE + 0.5e-9
WRITE_SPAN = 10e-9
AFTER_STEP = "10n"

# flop write: a first CLK pulse with D = 0 gives the slave a known value before 1 is written
CLK_EDGES = (2e-9, 4e-9, 8e-9)
FLOP_D_RISE = 5e-9
FLOP_D_FALL = 8.3e-9        # 0.3 ns after the capturing edge
EDGE_DELAY = 1e-9           # from the hit's start to the midpoint of CLK's fall


def corner():
    return ngspice.corners()["tt"]


def wave(level: int, middles: list[float], ramp: float = RAMP, vdd: float | None = None) -> str:
    """A PWL source that starts at logic LEVEL and toggles in a straight ramp of full swing RAMP
    centred on each of MIDDLES, between 0 and VDD (the tt corner's unless given)."""
    vdd = corner().vdd if vdd is None else vdd
    points = [f"0 {level * vdd:g}"]
    for middle in middles:
        points.append(f"{middle - ramp / 2:.9g} {level * vdd:g}")
        level = 1 - level
        points.append(f"{middle + ramp / 2:.9g} {level * vdd:g}")
    return f"pwl({' '.join(points)})"


def hit(name: str, node: str, direction: str, q: float, start: float) -> str:
    """A current source that takes charge Q out of NODE (down) or puts it in (up) from START.
    A current source drives from its first node to its second through itself."""
    vector = exp_vector(q, TAU_R, TAU_D).split()
    vector[2] = vector[4] = f"{start:.9g}"
    ends = f"xdut.{node} 0" if direction == "down" else f"0 xdut.{node}"
    return f"{name} {ends} exp({' '.join(vector)})"


def marks(times: list[float]) -> list[str]:
    """An idle source with a corner at each of TIMES, every one a point that ngspice steps on."""
    corners = " ".join(f"{t:.12g} 0" for t in times)
    return [f"vmark mark 0 pwl(0 0 {corners})", "rmark mark 0 1"]


def deck(title: str, cell: str, sources: list[str], stop: float, step: str,
         measures: list[str]) -> str:
    c = corner()
    return "\n".join([
        f"* {title}", ngspice.header(c).rstrip(), ngspice.OPTIONS, ".option num_threads=1",
        f".include {EXTRACTED / f'{cell}.spice'}", f"vvdd vdd 0 {c.vdd:g}", "vvss vss 0 0",
        f"xdut d {CLOCKS[cell]} q q_n vdd vss {cell}", f"cq q 0 {LOAD}", f"cqn q_n 0 {LOAD}",
        *sources, f".tran 1p {stop:.9g} 0 {step}", *measures, ".end", ""])


def hit_sources(hits: list[tuple[str, str, float]], start: float) -> list[str]:
    """A source for each (node, direction, charge) of HITS, all from START, and the corners
    that keep the steps short through them."""
    sources = [hit(f"ihit{k}", node, way, q, start) for k, (node, way, q) in enumerate(hits)]
    # the hit's EXP source sets no breakpoint, so a step of the hold would pass over the whole
    # hit; corners every 20 ps over the glitch window keep the steps short through it
    count = round(GLITCH_WINDOW / MARK_STEP)
    return sources + marks([start + k * MARK_STEP for k in range(count + 1)])


def hold_measures(start: float, nodes) -> list[str]:
    """The levels of NODES DRIFT_SPAN before START and at START."""
    return ([f".meas tran {n}_early find v(xdut.{n}) at={start - DRIFT_SPAN:.9g}" for n in nodes]
            + [f".meas tran {n}_before find v(xdut.{n}) at={start:.9g}" for n in nodes])


def end_measures(start: float, nodes=STORED) -> list[str]:
    return [f".meas tran {n}_end find v(xdut.{n}) at={start + LAST_CHECK:.9g}" for n in nodes]


def settled_deck(title: str, d: int, hits: list[tuple[str, str, float]]) -> str:
    """Write 1 with GATE high, hold with D at level D, and hit each (node, direction, charge)
    of HITS at once when the degraded levels have settled."""
    start = GATE_FALL + SETTLE
    d_wave = f"{corner().vdd:g}" if d else wave(1, [D_FALL])
    sources = [f"vgate gate 0 {wave(1, [GATE_FALL])}", f"vd d 0 {d_wave}",
               *hit_sources(hits, start)]
    measures = hold_measures(start, STORED) + end_measures(start)
    measures += [f".meas tran q_low min v(q) from={start:.9g} to={start + GLITCH_WINDOW:.9g}"]
    return deck(title, LATCH, sources, start + LAST_CHECK, HOLD_STEP, measures)


def edge_deck(q: float) -> str:
    """Write 1 into the flop, hold with CLK high and D = 0 until the levels have settled, hit
    m_p2 up and let CLK fall EDGE_DELAY after the hit's start."""
    start = CLK_EDGES[-1] + SETTLE
    sources = [f"vclk clk 0 {wave(0, [*CLK_EDGES, start + EDGE_DELAY], CLK_RAMP)}",
               f"vd d 0 {wave(0, [FLOP_D_RISE, FLOP_D_FALL])}",
               *hit_sources([("m_p2", "up", q)], start)]
    measures = hold_measures(start, FLOP_STORED) + end_measures(start, SLAVE)
    return deck(f"hit m_p2 up {q * 1e15:.6g} fC, CLK falls {EDGE_DELAY * 1e9:g} ns later", FLOP,
                sources, start + LAST_CHECK, HOLD_STEP, measures)


def after_write_deck(q: float) -> str:
    """Write 0, then 1 through D while GATE is high, let GATE fall and hit p2 up 0.5 ns later."""
    sources = [f"vgate gate 0 {wave(1, [GATE_CAPTURE])}", f"vd d 0 {wave(0, [D_RISE])}",
               hit("ihit", "p2", "up", q, WRITE_HIT)]
    # coarse steps over the write move this figure by several percent; these corners cap the
    # steps at 20 ps over the write only, because a cap for the whole run takes about 30 s a run
    sources += marks([k * MARK_STEP for k in range(1, round(WRITE_SPAN / MARK_STEP) + 1)])
    return deck(f"hit p2 up {q * 1e15:.6g} fC after a write", LATCH, sources,
                WRITE_HIT + LAST_CHECK, AFTER_STEP, end_measures(WRITE_HIT))


def simulate(folder: Path, decks: dict[str, str]) -> dict[str, dict]:
    names = list(decks)
    jobs = [ngspice.Job(decks[n], folder / n) for n in names]
    return dict(zip(names, ngspice.run_all(jobs)))


def verdict(values: dict, stored=STORED) -> str:
    """kept or flipped, from the side of VDD/2 of every storage node of STORED at the last
    check."""
    half = corner().vdd / 2
    high = {n: values[f"{n}_end"] > half for n in stored}
    if all(high[n] == bool(v) for n, v in stored.items()):
        return "kept"
    if all(high[n] != bool(v) for n, v in stored.items()):
        return "flipped"
    levels = ", ".join(f"{n} {values[f'{n}_end']:.3f} V" for n in stored)
    pytest.fail(f"undecided {LAST_CHECK * 1e6:g} us after the hit: {levels}")


def assert_settled(values: dict, nodes=STORED) -> None:
    # the degraded levels creep long after GATE falls: with D = 1, p2 is 0.267 V 2 us later,
    # 0.295 V at 20 us and 0.2965 V at 40 us against 0.2967 V at the hold's operating point;
    # with D = 0, n1 starts near 1.06 V and reaches 0.942 V, its operating point, only after
    # about 100 us
    for n in nodes:
        drift = values[f"{n}_before"] - values[f"{n}_early"]
        assert abs(drift) < DRIFT_LIMIT, f"{n} moved {drift * 1e3:.2f} mV before the hit"


def test_pair_n1_down_p2_up_in_the_settled_hold(tmp_path):
    decks = {}
    for tag, factor in (("below", BELOW), ("above", ABOVE)):
        q = factor * PAIR
        decks[tag] = settled_deck(f"pair n1 down p2 up {q * 1e15:.6g} fC", 1,
                                  [("n1", "down", q / 2), ("p2", "up", q / 2)])
    runs = simulate(tmp_path, decks)
    for values in runs.values():
        assert_settled(values)
    assert {tag: verdict(values) for tag, values in runs.items()} == {"below": "kept", "above": "flipped"}


def test_p2_up_right_after_a_write(tmp_path):
    runs = simulate(tmp_path, {"below": after_write_deck(BELOW * AFTER_WRITE),
                               "above": after_write_deck(ABOVE * AFTER_WRITE)})
    assert {tag: verdict(values) for tag, values in runs.items()} == {"below": "kept", "above": "flipped"}


def test_q_glitch_of_p2_up_in_the_settled_hold(tmp_path):
    half = corner().vdd / 2
    decks = {}
    for tag, factor in (("below", BELOW), ("above", ABOVE)):
        for d in (0, 1):
            q = factor * GLITCH
            decks[f"{tag}_d{d}"] = settled_deck(f"glitch p2 up {q * 1e15:.6g} fC, D {d}", d,
                                                [("p2", "up", q)])
    runs = simulate(tmp_path, decks)
    for values in runs.values():
        assert_settled(values)
    low = {name: values["q_low"] for name, values in runs.items()}
    verdicts = {name: verdict(values) for name, values in runs.items()}
    assert all(v == "kept" for v in verdicts.values()), verdicts
    assert low["below_d0"] >= half and low["below_d1"] >= half, low
    assert low["above_d0"] < half or low["above_d1"] < half, low


def test_p2_up_at_the_top_charge_in_the_settled_hold(tmp_path):
    values = simulate(tmp_path, {"top": settled_deck(f"p2 up {TOP * 1e15:g} fC, D 0", 0,
                                                     [("p2", "up", TOP)])})["top"]
    assert_settled(values)
    assert verdict(values) == "kept"


def test_master_hit_at_the_top_charge_then_clk_falls(tmp_path):
    values = simulate(tmp_path, {"top": edge_deck(TOP)})["top"]
    assert_settled(values, FLOP_STORED)
    assert verdict(values, SLAVE) == "kept"


# a master hit of the flop whose glitch reaches an output through the transparent slave
# (qcrit_hx_dfxp_1 at ss, 2026-12-21: after_glitch_100000ps_m_p2_fc, the least over both values
# and both D levels; the flop stores 1 there, so p2 is the low p-node that the hit pulls up)
MASTER_GLITCH_SS = 27.8554e-15
MASTER_GLITCH_AFTER = 100e-9        # from the capturing edge to the hit
CASES = Path(__file__).resolve().parent / "cases" / "qcrit"


def master_glitch_deck(d: int, q: float) -> str:
    c = ngspice.corners()["ss"]
    vdd = c.vdd
    start = CLK_EDGES[-1] + MASTER_GLITCH_AFTER
    vector = exp_vector(q, TAU_R, TAU_D).split()
    vector[2] = vector[4] = f"{start:.9g}"
    corners = " ".join(f"{start + k * MARK_STEP:.12g} 0" for k in range(round(GLITCH_WINDOW / MARK_STEP) + 1))
    d_edges = [FLOP_D_RISE] if d else [FLOP_D_RISE, FLOP_D_FALL]
    fields = {"header": ngspice.header(c).rstrip(), "netlist": EXTRACTED / f"{FLOP}.spice", "vdd": f"{vdd:g}",
              "after": f"{MASTER_GLITCH_AFTER * 1e9:g} ns", "stored": 1, "d": d,
              "charge": f"{q * 1e15:.6g} fC", "node": "m_p2", "direction": "pulled up",
              "clk": wave(0, list(CLK_EDGES), CLK_RAMP, vdd), "dwave": wave(0, d_edges, RAMP, vdd),
              "hit": f"ihit 0 xdut.m_p2 exp({' '.join(vector)})",
              "marks": f"vmark mark 0 pwl(0 0 {corners})\nrmark mark 0 1",
              "start": f"{start:.9g}", "window": f"{start + 20e-9:.9g}", "stop": f"{start + 200e-9:.9g}",
              "stop_read": f"{start + 190e-9:.9g}"}
    text = (CASES / "master_glitch.sp").read_text()
    for name, value in fields.items():
        text = text.replace("{" + name + "}", str(value))
    assert "{" not in text.split(".tran")[0].split("\n", 1)[1], "an unfilled field"
    return text


def test_master_hit_glitches_an_output_through_the_transparent_slave(tmp_path):
    """100 ns after a write of 1 at ss, CLK high: m_p2 pulled up crosses Q_N over VDD/2 at 1.05
    times the bench's least charge, for D at 1 or 0, and at 0.95 times it does not; the flop
    keeps 1 in every run."""
    half = ngspice.corners()["ss"].vdd / 2
    decks = {f"{tag}_d{d}": master_glitch_deck(d, factor * MASTER_GLITCH_SS)
             for tag, factor in (("below", BELOW), ("above", ABOVE)) for d in (0, 1)}
    runs = simulate(tmp_path, decks)
    for name, values in runs.items():
        assert values["q_before"] > half, name
        assert values["m_n1_end"] > half and values["s_n1_end"] > half, name
        assert values["m_p1_end"] > half and values["s_p1_end"] > half, name
        assert values["q_lo"] > half, name
    crossed = {name: values["q_n_hi"] > half for name, values in runs.items()}
    assert not crossed["below_d0"] and not crossed["below_d1"], crossed
    assert crossed["above_d0"] or crossed["above_d1"], crossed


# the clock running at the slowest rate of the hard_fmax search
SLOW_PERIOD = 500e-9
SLOW_HIT_AFTER = 0.1e-9     # from the midpoint of the clock edge


def running_deck(node: str, direction: str, edge: float) -> str:
    """The flop clocked at SLOW_PERIOD, D 0 at the first rising edge and 1 at the second, and
    NODE hit with 5 pC SLOW_HIT_AFTER past the clock edge at EDGE; Q is read before the third
    rising edge, where the 1 captured at the second must show."""
    rises = [SLOW_PERIOD / 2 + k * SLOW_PERIOD for k in range(3)]
    clock = sorted([*rises, *(r + SLOW_PERIOD / 2 for r in rises[:2])])
    start = edge + SLOW_HIT_AFTER
    sources = [f"vclk clk 0 {wave(0, clock, CLK_RAMP)}",
               f"vd d 0 {wave(0, [rises[0] + SLOW_PERIOD / 4, rises[1] + SLOW_PERIOD / 4])}",
               *hit_sources([(node, direction, TOP)], start)]
    measures = [f".meas tran q_before find v(q) at={rises[2] - CLK_RAMP / 2:.9g}"]
    return deck(f"hit {node} {direction} 5 pC {SLOW_HIT_AFTER * 1e9:g} ns after the edge at "
                f"{edge * 1e9:g} ns, clock at {SLOW_PERIOD * 1e9:g} ns", FLOP, sources,
                rises[2] + 1e-9, "10n", measures)


def test_hits_at_the_start_of_each_hold_flip_the_flop_at_the_slowest_rate(tmp_path):
    """At tt the bench's hard_fmax search fails at its slowest rate, 0.002 GHz, with m_p2 up
    just after CLK rises and s_n1 down just after CLK falls. With the clock at that rate, 5 pC
    on m_p2 0.1 ns after the rising edge that captures 1, and on s_n1 0.1 ns after the falling
    edge that starts the slave's hold, leave Q at 0 before the next rising edge; the same hit
    on m_p2 after the falling edge, while the master follows D, leaves Q at 1."""
    rise, fall = 1.5 * SLOW_PERIOD, 2 * SLOW_PERIOD
    decks = {"master_hold": running_deck("m_p2", "up", rise),
             "master_open": running_deck("m_p2", "up", SLOW_PERIOD),
             "slave_hold": running_deck("s_n1", "down", fall)}
    runs = simulate(tmp_path, decks)
    half = corner().vdd / 2
    high = {name: values["q_before"] > half for name, values in runs.items()}
    assert high == {"master_hold": False, "master_open": True, "slave_hold": False}
