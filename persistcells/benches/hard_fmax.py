"""The highest clock rate at which a hardened flop keeps every single hit of 5 pC at the start
of a hold, printed by the qcrit bench as hard_fmax_ghz.

The flop is written every cycle with alternating data, the clock running on. After WARM_CYCLES
cycles at the trial period, one section is hit on one vulnerable node (an n-node at 1 pulled
down, a p-node at 0 pulled up) HIT_AFTER after the midpoint of the clock edge that starts its
hold: the master's after CLK rises, the slave's after CLK falls. The nodes are then as old as the
period leaves them. Half a period after its capture the master turns transparent and D
overwrites it, so a later hit proves nothing. A trial fails when an output is wrong just before
one of the next CHECK_EDGES rising edges, where a downstream flop samples it, or when a section
holds a wrong value once the clock has stopped high; the run without a hit must pass as well.
The rate is bisected in log steps between SLOW_GHZ and FAST_GHZ.
"""

import math
from dataclasses import dataclass

from persistcells import benches, ngspice
from persistcells.benches import BenchError, Setting, hits
from persistcells.benches.toggle import level, section_value
from persistcells.characterise import deck as decks
from persistcells.characterise.deck import Wave

HIT_CHARGE = 5e-12
HIT_AFTER = 0.1e-9           # from the midpoint of the edge that starts the hold
WARM_CYCLES = 4              # at the trial period before the hit's cycle
CHECK_EDGES = 3              # rising edges after the hit whose samples are judged
D_AFTER = 0.25               # D takes its next value this share of a period after CLK rises
SETTLE = 20e-9               # from the last rising edge to the end levels
SLOW_GHZ, FAST_GHZ = 0.002, 2.0
STEPS = 7                    # a factor of 1000 bisected in log steps: within 5.5 %
TSTEP = 1e-12
MARK_STEP = 20e-12           # steps through the hit ...
MARK_SPAN = 2e-9             # ... this long from its start
PROCESSES = None             # one ngspice run per core


@dataclass(frozen=True)
class Hit:
    section: int
    node: str
    direction: str

    def describe(self) -> str:
        return f"{self.node} {self.direction}"


@dataclass(frozen=True)
class Run:
    period: float
    hit: Hit | None

    @property
    def key(self) -> str:
        what = "nohit" if self.hit is None else f"{self.hit.node}_{self.hit.direction}"
        return f"{self.period * 1e12:.1f}ps_{what}"


# cases

def vulnerable(half: str) -> tuple[int, str]:
    """The value at which a node of HALF is degraded, and the hit direction that attacks it."""
    return (1, hits.DOWN) if half == "n" else (0, hits.UP)


def hits_of(dut) -> list[Hit]:
    """Every vulnerable node of every section, in its attacking direction."""
    out = []
    for k, section in enumerate(dut.sections):
        for node, half in section.nodes.items():
            _, direction = vulnerable(half)
            if direction not in dut.directions[node]:
                raise BenchError(f"{dut.flop.name}: node {node} has no {direction} hit")
            out.append(Hit(k, node, direction))
    return out


def data(k: int) -> int:
    """The value D holds at rising edge K (from 0)."""
    return k % 2


def hit_cycle(dut, hit: Hit | None) -> int:
    """The first rising edge from WARM_CYCLES on after which HIT's section stores the value that
    leaves HIT's node degraded."""
    if hit is None:
        return WARM_CYCLES
    value, _ = vulnerable(dut.sections[hit.section].nodes[hit.node])
    for k in (WARM_CYCLES, WARM_CYCLES + 1):
        if dut.values(hit.section, data(k))[hit.node] == value:
            return k
    raise BenchError(f"{hit.node}: no stored value leaves it at {value}")


# waves

def rise(period: float, k: int) -> float:
    """Midpoint of rising edge K."""
    return period / 2 + k * period


def waves(dut, run: Run) -> tuple[Wave, Wave, int]:
    """CLK and D of RUN and the index of the last rising edge, after which both stay."""
    last = hit_cycle(dut, run.hit) + CHECK_EDGES
    slew = benches.CLK_RAMP_2080
    clock, d = Wave(0), Wave(data(0))
    for k in range(last + 1):
        clock.edge(rise(run.period, k), slew)
        if k < last:
            clock.edge(rise(run.period, k) + run.period / 2, slew)
            d.edge(rise(run.period, k) + D_AFTER * run.period, slew)
    return clock, d, last


def hit_time(dut, run: Run) -> float:
    """Start of RUN's hit: HIT_AFTER past the edge that starts its section's hold."""
    start = rise(run.period, hit_cycle(dut, run.hit))
    if dut.sections[run.hit.section].hold_level == 0:
        start += run.period / 2
    return start + HIT_AFTER


def sample_times(dut, run: Run) -> list[float]:
    """Ramp starts of the CHECK_EDGES rising edges after the hit's cycle."""
    first = hit_cycle(dut, run.hit)
    return [rise(run.period, first + j) - benches.CLK_RAMP / 2 for j in range(1, CHECK_EDGES + 1)]


def expected(dut, run: Run) -> list[int]:
    """Q's value at each sample: the D of the rising edge before it."""
    first = hit_cycle(dut, run.hit)
    return [data(first + j - 1) for j in range(1, CHECK_EDGES + 1)]


# deck

def deck(dut, setting: Setting, tau: tuple[float, float], run: Run) -> str:
    clock, d, last = waves(dut, run)
    end = rise(run.period, last) + SETTLE
    lines = [*benches.preamble(f"hard_fmax {dut.flop.name}, {run.key}", setting, dut.flop),
             benches.instance(dut.flop, dut.nets()),
             *[f"c{p.lower()} {p.lower()} 0 {benches.Q_LOAD:g}" for p in dut.outputs],
             f"vd d 0 pwl({d.pwl(setting.vdd)})", f"vclk clk 0 pwl({clock.pwl(setting.vdd)})"]
    if run.hit is not None:
        start = hit_time(dut, run)
        vector = hits.exp_vector(HIT_CHARGE, *tau).split()
        vector[2] = vector[4] = f"{start:.9g}"
        ends = f"xdut.{run.hit.node} 0" if run.hit.direction == hits.DOWN else f"0 xdut.{run.hit.node}"
        marks = decks.marks(start, start + MARK_SPAN, MARK_STEP)
        # an idle source whose corners make the run step through the hit
        lines += [f"ihit {ends} exp({' '.join(vector)})", f"vmark mark 0 pwl({marks.pwl(setting.vdd)})", "rmark mark 0 1"]
    lines.append(f".tran {TSTEP:g} {end + 1e-9:.9g} 0 {min(run.period / 20, 10e-9):.6g}")
    for j, t in enumerate(sample_times(dut, run)):
        lines += [f".meas tran {p.lower()}_s{j} FIND v({p.lower()}) AT={t:.9g}" for p in dut.outputs]
    nodes = [n for s in dut.sections for n in s.nodes]
    lines += [f".meas tran end_{n} FIND v(xdut.{n}) AT={end:.9g}" for n in nodes]
    return "\n".join(lines + [".end", ""])


# judging

def judge(dut, run: Run, values: dict[str, float], vdd: float) -> list[str]:
    """What went wrong in RUN, from its outputs at each sample and its storage nodes at the
    end; empty if it passed. A missing value is an error, never a pass."""
    def get(name):
        if values.get(name) is None:
            raise BenchError(f"hard_fmax {run.key}: no value {name}")
        return values[name]

    problems = []
    for j, want in enumerate(expected(dut, run)):
        for pin, kind in dut.outputs.items():
            value = want if kind == "IQ" else 1 - want
            got = level(get(f"{pin.lower()}_s{j}"), vdd)
            if got != value:
                problems.append(f"{pin} is {got} before rising edge {j + 1} after the hit, expected {value}")
    stored = data(hit_cycle(dut, run.hit) + CHECK_EDGES)
    for section in dut.sections:
        ends = {n: get(f"end_{n}") for n in section.nodes}
        shown = section_value(section, ends, vdd)
        if shown != stored:
            seen = "split" if shown is None else f"at {shown}"
            problems.append(f"section {section.prefix} ends {seen} with CLK high, expected {stored}")
    return problems


# search

def bisect(passes, slow: float = SLOW_GHZ, fast: float = FAST_GHZ, steps: int = STEPS) -> tuple[float, int]:
    """(rate, bound) of the highest passing rate in GHz. PASSES takes a list of rates and returns
    whether each passed. Both ends are tried first: bound is 1 where FAST passes (rate FAST), -1
    where SLOW fails too (rate SLOW, the slowest rate tried), 0 once bracketed."""
    if not 0 < slow < fast or steps < 0:
        raise BenchError(f"no bracket from {slow:g} to {fast:g} GHz in {steps} steps")
    fast_ok, slow_ok = passes([fast, slow])
    if fast_ok and not slow_ok:
        raise BenchError(f"passes at {fast:g} GHz but fails at {slow:g} GHz")
    if fast_ok:
        return fast, 1
    if not slow_ok:
        return slow, -1
    lo, hi = slow, fast
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        if passes([mid])[0]:
            lo = mid
        else:
            hi = mid
    return lo, 0


class Trials:
    """Runs every hit and the run without a hit at each asked rate and keeps what failed."""

    def __init__(self, dut, setting: Setting, tau: tuple[float, float]):
        self.dut, self.setting, self.tau = dut, setting, tau
        self.cases = [None, *hits_of(dut)]
        self.runs = 0
        self.problems: dict[float, dict[str, list[str]]] = {}

    def __call__(self, rates: list[float]) -> list[bool]:
        asks = [(rate, Run(1e-9 / rate, hit)) for rate in rates for hit in self.cases]
        jobs = [ngspice.Job(deck(self.dut, self.setting, self.tau, run),
                            self.setting.folder / "hard_fmax" / run.key) for _, run in asks]
        results = ngspice.run_all(jobs, PROCESSES)
        self.runs += len(asks)
        for (rate, run), values in zip(asks, results):
            found = self.problems.setdefault(rate, {})
            problems = judge(self.dut, run, values, self.setting.vdd)
            if problems:
                found["no hit" if run.hit is None else run.hit.describe()] = problems
        return [not self.problems[rate] for rate in rates]


def measure(dut, setting: Setting, tau: tuple[float, float]) -> tuple[dict[str, float], list[str]]:
    """The figures and a line for each case that failed at the slowest failing rate."""
    if len(dut.sections) < 2:
        raise BenchError(f"{dut.flop.name}: hard_fmax needs a flop of two sections")
    trials = Trials(dut, setting, tau)
    rate, bound = bisect(trials)
    failing = sorted(r for r, found in trials.problems.items() if found)
    lines = []
    if failing:
        slowest = failing[0]
        lines = [f"fails at {slowest:.4g} GHz: {what}: {found[0]}"
                 for what, found in trials.problems[slowest].items()]
    # 0 GHz where even the slowest rate tried fails; the bound says so
    figures = {"hard_fmax_ghz": 0.0 if bound < 0 else rate, "hard_fmax_bound": bound,
               "hard_fmax_runs": trials.runs}
    if failing:
        figures["hard_fmax_fail_ghz"] = failing[0]
    return figures, lines
