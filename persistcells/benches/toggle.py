"""The shortest clock period at which a flop and its kit baseline divide by two.

    python -m persistcells.benches.toggle hx_dfxp_1

`fmax_ghz` is strict: Q must alternate from the first counted edge, right after the slow
warm-up, as a block that starts clocking after a pause sees it. `steady_fmax_ghz` judges the
same runs from the third counted edge on (STEADY_FROM), the rate at which the flop divides once
it is toggling. `failed_edge` names the first counted edge (from 1) whose sample failed at the
longest period that failed the strict search, 0 where only the levels after the last edge did.
"""

import sys
import time
from dataclasses import dataclass

from persistcells import benches, ngspice
from persistcells.benches import BenchError, Flop, Setting
from persistcells.characterise.deck import Wave
from persistcells.characterise.search import Search, SearchError, run_rounds

EDGES = 20                   # counted rising edges of the even run; the odd run has one more
STEADY_FROM = 2              # steady_fmax_ghz judges from this counted edge (from 0) on
STEADY = ":steady"           # a search name with this ending judges from STEADY_FROM
WARMUP_EDGES = 3
WARMUP_PERIOD = 2e-9
# a written p-low node needed about 10 ns to cross VDD/2 at ss in the schematic study of the section
SETTLE = 20e-9
SHORT = 130e-12              # the shortest period whose clock ramps still fit
LONG = 1.5e-9
STEPS = 8
TMAX = 100e-12
PROCESSES = None             # one ngspice run per core
DIVIDER = {"D": "qn", "CLK": "clk", "Q": "q", "Q_N": "qn"}


@dataclass(frozen=True)
class Run:
    period: float
    edges: int
    stop_high: bool


# clock

def counted_start(run: Run) -> float:
    """Midpoint of the first counted rising edge, half a period after the warm-up."""
    return WARMUP_EDGES * WARMUP_PERIOD + run.period / 2


def clock(run: Run) -> Wave:
    """Slow warm-up cycles, then the counted edges; the clock stops high or low."""
    wave = Wave(0)
    slew = benches.CLK_RAMP_2080
    for k in range(WARMUP_EDGES):
        rise = WARMUP_PERIOD / 2 + k * WARMUP_PERIOD
        wave.edge(rise, slew).edge(rise + WARMUP_PERIOD / 2, slew)
    for k in range(run.edges):
        rise = counted_start(run) + k * run.period
        wave.edge(rise, slew)
        if k < run.edges - 1 or not run.stop_high:
            wave.edge(rise + run.period / 2, slew)
    return wave


def sample_times(run: Run) -> list[float]:
    """Ramp starts of the counted rising edges and of the one that would follow the last."""
    return [counted_start(run) + k * run.period - benches.CLK_RAMP / 2 for k in range(run.edges + 1)]


def settled_time(run: Run) -> float:
    """When the end levels are read: SETTLE after the last sample, which follows every edge."""
    return sample_times(run)[-1] + SETTLE


# deck

def measures(flop: Flop, run: Run) -> list[str]:
    lines = [f".meas tran q_s{k:02d} FIND v(q) AT={t:.6g}" for k, t in enumerate(sample_times(run))]
    end = settled_time(run)
    probes = {"q": "v(q)", "clk": "v(clk)"}
    probes |= {node: f"v(xdut.{node})" for s in flop.sections for node in s.nodes}
    lines += [f".meas tran end_{name} FIND {probe} AT={end:.6g}" for name, probe in probes.items()]
    return lines


def deck(flop: Flop, setting: Setting, run: Run) -> str:
    phase = "high" if run.stop_high else "low"
    title = f"toggle {flop.name}, period {run.period * 1e12:.3f} ps, {run.edges} edges, stops {phase}"
    lines = benches.preamble(title, setting, flop)
    lines += [benches.instance(flop, DIVIDER), f"vclk clk 0 pwl({clock(run).pwl(setting.vdd)})",
              f"cq q 0 {benches.Q_LOAD:g}",
              # a definite start; the warm-up then writes both sections
              f".ic v(q)=0 v(qn)={setting.vdd:g}",
              f".tran {TMAX / 10:g} {settled_time(run) + 1e-9:.6g} 0 {TMAX:g}"]
    return "\n".join(lines + measures(flop, run) + [".end", ""])


# judging

def level(v: float, vdd: float) -> int:
    return int(v > vdd / 2)


def wrong_samples(samples: list[float], vdd: float, first: int = 0) -> list[tuple[int, int]]:
    """(K, expected level) of each sample from FIRST on that breaks the alternation from sample
    FIRST; sample K is read before counted edge K (from 0), after edge K (from 1)."""
    base = level(samples[first], vdd)
    return [(k, base ^ (k - first) % 2) for k, v in enumerate(samples)
            if k >= first and level(v, vdd) != base ^ (k - first) % 2]


def divides(samples: list[float], vdd: float, first: int = 0) -> list[str]:
    """Q sampled before each counted edge alternates from its level before edge FIRST on."""
    return [f"Q is {1 - expected} before edge {k}, expected {expected}"
            for k, expected in wrong_samples(samples, vdd, first)]


def section_value(section, ends: dict[str, float], vdd: float) -> int | None:
    """The value that every node of SECTION shows, or None for a split section."""
    same, other = section.same_value
    shown = {level(ends[n], vdd) for n in same} | {1 - level(ends[n], vdd) for n in other}
    return shown.pop() if len(shown) == 1 else None


def sections_settled(sections, ends: dict[str, float], stored: int, vdd: float) -> list[str]:
    """Each holding section keeps STORED; a transparent one follows its D (the flop's D is Q_N,
    a later section's D is the section before it)."""
    problems, feed = [], 1 - stored
    clk = level(ends["clk"], vdd)
    phase = "high" if clk else "low"
    for section in sections:
        expected = stored if clk == section.hold_level else feed
        shown = section_value(section, ends, vdd)
        if shown is None:
            problems.append(f"section {section.prefix} ends split with CLK {phase}")
        elif shown != expected:
            problems.append(f"section {section.prefix} ends at {shown} with CLK {phase}, expected {expected}")
        feed = expected
    return problems


def judge(samples: list[float], ends: dict[str, float], vdd: float, sections=(), first: int = 0) -> list[str]:
    """What went wrong in one run, from Q sampled before each counted edge and after the last
    one, and the levels once settled (Q, CLK and SECTIONS' storage nodes); empty if it passed.
    FIRST > 0 judges the samples from counted edge FIRST on."""
    if not 0 <= first < len(samples) - 1:
        raise BenchError(f"cannot judge from edge {first} of {len(samples) - 1}")
    problems = divides(samples, vdd, first)
    stored = level(samples[first], vdd) ^ (len(samples) - 1 - first) % 2
    if level(ends["q"], vdd) != stored:
        problems.append(f"Q ends at {1 - stored} once settled, expected {stored}")
    return problems + sections_settled(sections, ends, stored, vdd)


def first_failed_edge(samples: list[float], vdd: float) -> int | None:
    """The first counted edge (from 1) after which Q was wrong, or None."""
    wrong = wrong_samples(samples, vdd)
    return wrong[0][0] if wrong else None


def verdict(flop: Flop, run: Run, values: dict[str, float], vdd: float, first: int = 0) -> list[str]:
    samples = [values[f"q_s{k:02d}"] for k in range(run.edges + 1)]
    ends = {name[4:]: v for name, v in values.items() if name.startswith("end_")}
    return judge(samples, ends, vdd, flop.sections, first)


# search

def bisect(names, trial_round, short=SHORT, long=LONG, steps=STEPS) -> dict[str, float]:
    """The shortest passing period of each of NAMES. TRIAL_ROUND takes [(name, period)] and
    returns whether each passed. Both ends of the bracket are tried first: the short end must
    fail and the long end pass."""
    searches = [Search(name, short, long, steps, moves=0) for name in names]
    pending = list(searches)

    def spawn():
        new = list(pending)
        pending.clear()
        return new

    try:
        run_rounds(spawn, lambda asks: trial_round([(s.name, v) for s, v in asks]))
    except SearchError as err:
        raise BenchError(f"undecided bracket {short * 1e12:g} to {long * 1e12:g} ps: {err}") from None
    return {s.name: s.answer for s in searches}


class Trials:
    """Runs the even and odd run of each asked period once, for each flop by name; a name ending
    in STEADY judges that flop's runs from STEADY_FROM."""

    def __init__(self, flops: dict[str, Flop], setting: Setting):
        self.flops, self.setting = flops, setting
        self.rounds = self.runs = 0
        self.values: dict[tuple[str, Run], dict] = {}
        self.problems: dict[tuple[str, float], list[str]] = {}

    def runs_of(self, period: float) -> list[Run]:
        return [Run(period, EDGES, False), Run(period, EDGES + 1, True)]

    def job(self, name: str, run: Run) -> ngspice.Job:
        phase = "high" if run.stop_high else "low"
        folder = self.setting.folder / f"{self.rounds:02d}_{name}_{run.period * 1e12:.3f}ps_{run.edges}_{phase}"
        return ngspice.Job(deck(self.flops[name], self.setting, run), folder)

    def __call__(self, asks: list[tuple[str, float]]) -> list[bool]:
        self.rounds += 1
        needed = sorted({(name.removesuffix(STEADY), run) for name, period in asks for run in self.runs_of(period)
                         if (name.removesuffix(STEADY), run) not in self.values}, key=lambda x: (x[0], x[1].period, x[1].edges))
        results = ngspice.run_all([self.job(name, run) for name, run in needed], PROCESSES)
        self.runs += len(needed)
        self.values.update(zip(needed, results))
        for name, period in asks:
            flop = name.removesuffix(STEADY)
            first = STEADY_FROM if name.endswith(STEADY) else 0
            problems = []
            for run in self.runs_of(period):
                problems += verdict(self.flops[flop], run, self.values[(flop, run)], self.setting.vdd, first)
            self.problems[(name, period)] = problems
        return [not self.problems[ask] for ask in asks]

    def failed_edge(self, name: str, period: float) -> int:
        """First failed counted edge (from 1) of NAME's runs at PERIOD, strictly judged; 0 where
        Q alternated before every edge and only the levels after the last one were wrong."""
        edges = []
        for run in self.runs_of(period):
            values = self.values[(name, run)]
            edge = first_failed_edge([values[f"q_s{k:02d}"] for k in range(run.edges + 1)], self.setting.vdd)
            if edge is not None:
                edges.append(edge)
        return min(edges) if edges else 0


def ghz(period: float) -> float:
    """Clock frequency in GHz of PERIOD in s."""
    return 1e-9 / period


def longest_failing(trials: Trials, name: str, answer: float) -> float:
    """The longest period below ANSWER at which NAME's strict search failed."""
    failed = [period for (n, period), problems in trials.problems.items() if n == name and problems and period < answer]
    if not failed:
        raise BenchError(f"{name}: no failing period below {answer * 1e12:g} ps")
    return max(failed)


def measure(cell: str) -> dict[str, float]:
    setting = benches.setting("toggle", cell)
    dut, kit = benches.dut(cell, setting.netlist), benches.baseline(cell)
    flops = {dut.name: dut, kit.name: kit}
    trials = Trials(flops, setting)
    started = time.monotonic()
    try:
        periods = bisect([dut.name, dut.name + STEADY, kit.name], trials)
    except BenchError as err:
        failed = [f"{name} at {period * 1e12:g} ps: {p[0]}" for (name, period), p in trials.problems.items() if p]
        raise BenchError(f"{err}; " + "; ".join(failed)) from None
    print(f"toggle_{cell}: {trials.runs} runs in {time.monotonic() - started:.0f} s", file=sys.stderr)
    fmax, kit_fmax = ghz(periods[dut.name]), ghz(periods[kit.name])
    failing = longest_failing(trials, dut.name, periods[dut.name])
    edge = trials.failed_edge(dut.name, failing)
    return {"fmax_ghz": fmax, "kit_fmax_ghz": kit_fmax, "ratio": fmax / kit_fmax,
            "steady_fmax_ghz": ghz(periods[dut.name + STEADY]),
            "period_ps": periods[dut.name] * 1e12, "kit_period_ps": periods[kit.name] * 1e12,
            "steady_period_ps": periods[dut.name + STEADY] * 1e12,
            "failed_edge": edge, "failed_period_ps": failing * 1e12,
            "runs": trials.runs}


if __name__ == "__main__":
    sys.exit(benches.main("toggle", measure))
