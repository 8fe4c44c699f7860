"""Critical charge of every storage node of a hardened cell, on its extracted netlist at one
corner: hits in the settled hold, right after a write, a master hit followed by a falling
clock, pairs of nodes, and the output glitches of hits that the cell survives, in the settled
hold and right after a write; for a flop also the clock rate at which it stays hard
(hard_fmax.py).

    python -m persistcells.benches.qcrit hx_dfxp_1

Every state is written through D and the clock. The write run saves the node voltages at fixed
times after the capturing edge and an operating point solved from its end gives the settled
state; each hit restarts from such a saved state (.ic on every node) with the hit at time 0.
"""

import dataclasses
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from persistcells import benches, ngspice
from persistcells.benches import BenchError, Setting, hard_fmax, hits
from persistcells.characterise import cell as cells
from persistcells.characterise.deck import Wave
from persistcells.characterise.events import PREP_GAP, PREP_SLEW

CHARGES = (5e-12, 1e-12, 200e-15, 40e-15, 8e-15)   # 5 pC and four lower, a factor of 5 apart
FLOOR = 1e-15                # the low end of a bracket below the lowest charge
SINGLE_STEPS = 6             # log bisection of a factor of 5: within 2.7 %
WIDE_STEPS = 8               # of a bracket from FLOOR to 5 pC: within 3.4 %
AFTER_WRITE = (0.5e-9, 1e-9, 2e-9, 5e-9, 20e-9, 100e-9)   # after the capturing edge
EDGE_DELAYS = (0.25e-9, 1e-9, 4e-9)   # clock edge after a master hit
FIRST_CHECK = 2e-9           # the hit has delivered all but e^-10 of its charge
AFTER_EDGE = 1e-9            # first check after the clock edge of an edge case
LAST_CHECK = 1e-6
TSTEP = 1e-12
TMAX = 10e-9                 # the hit's and the clock's own edges keep the steps short
RETRY_TMAX = 1e-9            # a run that stops on a too small step is run again with this cap
D_MOVE = 0.3e-9              # D takes its hold level after the capturing edge
FINE_STEP = 20e-12           # the write's step from its start ...
FINE_AFTER = 2e-9            # ... until this long after the capture
TRIALS_PER_DECK = 40
SEARCHES_PER_DECK = 4
PROCESSES = None             # one ngspice run per core
LOAD = benches.Q_LOAD


# cell

@dataclass(frozen=True)
class Dut:
    flop: benches.Flop
    clock: str
    data: str
    outputs: dict[str, str]        # pin -> "IQ" or "IQN"
    directions: dict[str, tuple]   # storage node -> hit directions

    @property
    def sections(self):
        return self.flop.sections

    def nodes(self, section: int | None = None) -> list[str]:
        chosen = self.sections if section is None else [self.sections[section]]
        return [n for s in chosen for n in s.nodes]

    def halves(self) -> dict[str, str]:
        return {node: half for s in self.sections for node, half in s.nodes.items()}

    def values(self, section: int, stored: int) -> dict[str, int]:
        """The logical value of each node of SECTION when it stores STORED."""
        s = self.sections[section]
        return {node: stored if node in s.same_value[0] else 1 - stored for node in s.nodes}

    def nets(self) -> dict[str, str]:
        return {self.data: "d", self.clock: "clk", **{p: p.lower() for p in self.outputs}}


def load_dut(cell: str, netlist: Path) -> Dut:
    try:
        function = cells.read_function(benches.CELLS / benches.source(cell) / "function.toml")
    except cells.CellError as err:
        raise BenchError(str(err)) from None
    flop = benches.dut(cell, netlist)
    directions = hits.directions(netlist, cell, [n for s in flop.sections for n in s.nodes])
    return Dut(flop, function["clock"], function["data"], function["outputs"], directions)


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale letter (200p)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?\s*", text, re.IGNORECASE)
    if not m:
        raise BenchError(f"{text!r} is no SPICE number")
    return float(m.group(1)) * scale[m.group(2).lower()]


def time_constants() -> tuple[float, float]:
    tau_r = spice_number(benches.required("SIGNOFF_TAU_R"))
    tau_d = spice_number(benches.required("SIGNOFF_TAU_D"))
    if tau_r <= 0 or tau_d <= 0 or tau_r == tau_d:
        raise BenchError(f"tau_r {tau_r:g} and tau_d {tau_d:g} give no double exponential")
    return tau_r, tau_d


# states and cases

@dataclass(frozen=True)
class State:
    section: int       # the holding section
    stored: int
    d: int             # D during the hold

    @property
    def key(self) -> str:
        return f"s{self.section}v{self.stored}d{self.d}"

    def opposite(self) -> "State":
        return State(self.section, 1 - self.stored, self.d)


@dataclass(frozen=True)
class Origin:
    state: State
    after: float | None = None     # s after the capturing edge; None: settled

    @property
    def key(self) -> str:
        when = "settled" if self.after is None else f"w{round(self.after * 1e12)}ps"
        return f"{self.state.key}_{when}"

    def opposite(self) -> "Origin":
        return Origin(self.state.opposite(), self.after)


@dataclass(frozen=True)
class Case:
    kind: str                             # settled, after, edge or pair
    origin: Origin
    hit: tuple[tuple[str, str], ...]      # (node, direction) of each node hit
    delay: float | None = None            # clock edge after the hit, edge cases

    @property
    def judged(self) -> int:
        """The section judged: the hit one, or the next one for an edge case."""
        return self.origin.state.section + (self.kind == "edge")

    @property
    def reference(self) -> tuple:
        return self.origin.key, self.delay

    def describe(self) -> str:
        nodes = " + ".join(f"{n} {d}" for n, d in self.hit)
        state = self.origin.state
        when = ("settled" if self.origin.after is None
                else f"{self.origin.after * 1e9:g} ns after the write")
        text = f"{nodes}, stored {state.stored}, D {state.d}, {when}"
        if self.delay is not None:
            text += f", clock edge {self.delay * 1e9:g} ns after the hit"
        return text


def states(dut: Dut) -> list[State]:
    return [State(s, v, d) for s in range(len(dut.sections)) for v in (0, 1) for d in (0, 1)]


def single_hits(dut: Dut, section: int) -> list[tuple]:
    return [((node, d),) for node in dut.nodes(section) for d in dut.directions[node]]


def pair_hits(dut: Dut, section: int) -> list[tuple]:
    singles = single_hits(dut, section)
    return [a + b for i, a in enumerate(singles) for b in singles[i + 1:] if a[0][0] != b[0][0]]


def cases(dut: Dut) -> dict[str, list[Case]]:
    out = {"settled": [], "after": [], "edge": [], "pair": []}
    for state in states(dut):
        settled = Origin(state)
        out["settled"] += [Case("settled", settled, h) for h in single_hits(dut, state.section)]
        out["pair"] += [Case("pair", settled, h) for h in pair_hits(dut, state.section)]
        for after in AFTER_WRITE:
            out["after"] += [Case("after", Origin(state, after), h)
                             for h in single_hits(dut, state.section)]
        if state.section + 1 < len(dut.sections):
            out["edge"] += [Case("edge", settled, h, delay) for delay in EDGE_DELAYS
                            for h in single_hits(dut, state.section)]
    return out


def checks(delay: float | None) -> list[float]:
    """Times after the hit at which a run is compared with its references."""
    t = FIRST_CHECK if delay is None else max(FIRST_CHECK, delay + AFTER_EDGE)
    out = []
    while t < LAST_CHECK:
        out.append(t)
        t *= 2
    return out + [LAST_CHECK]


# decks

def preamble(title: str, setting: Setting, dut: Dut) -> list[str]:
    # signoff's transient options: with trtol = 7 the charges after a write moved by 7 %
    return benches.preamble(title, setting, dut.flop) + [
        benches.instance(dut.flop, dut.nets()),
        *[f"c{p.lower()} {p.lower()} 0 {LOAD:g}" for p in dut.outputs]]


def reference_measures(key: str, dut: Dut, nodes: list[str], start: float, times: list[float]) -> list[str]:
    """Levels of NODES at each check time after START, and of the outputs at the first."""
    lines = [f"meas tran {key}_c{k}_{n} FIND v(xdut.{n}) AT={start + t:.6g}"
             for k, t in enumerate(times) for n in nodes]
    return lines + [f"meas tran {key}_{p.lower()}_at FIND v({p.lower()}) AT={start + times[0]:.6g}"
                    for p in dut.outputs]


@dataclass
class Write:
    clock: Wave
    d: Wave
    capture: float     # midpoint of the capturing clock edge


def write_waves(dut: Dut, state: State) -> Write:
    """Clock and D waves that write the other value, then STATE's value into its section. The
    clock starts with the first section transparent and toggles every 4 ns from 8 ns until
    STATE's section holds."""
    clock, d = Wave(1 - dut.sections[0].hold_level), Wave(1 - state.stored)
    clock.edge(PREP_GAP, PREP_SLEW).edge(2 * PREP_GAP, PREP_SLEW)
    d.edge(2.5 * PREP_GAP, PREP_SLEW)
    capture = 4 * PREP_GAP
    clock.edge(capture, PREP_SLEW)
    for _ in range(state.section):
        capture += 2 * PREP_GAP
        clock.edge(capture, PREP_SLEW)
    if clock.level != dut.sections[state.section].hold_level:
        raise BenchError(f"{dut.flop.name}: the clock does not end at the holding level of "
                         f"section {state.section}")
    if state.d != state.stored:
        d.edge(capture + D_MOVE, PREP_SLEW)
    return Write(clock, d, capture)


def time_points(write: Write) -> list[float]:
    """Times the write run must step on: every FINE_STEP until FINE_AFTER past the capture.
    The nodes creep after every edge of the write, and 100 ps steps there moved the least
    charge after a write by 2.6 %."""
    count = math.ceil((write.capture + FINE_AFTER) / FINE_STEP)
    return [k * FINE_STEP for k in range(1, count + 1)]


def inner_nets(netlist: Path, cell: str, ports) -> list[str]:
    """The nets of .subckt CELL that are not its ports, in the order they first appear."""
    outside = {p.lower() for p in ports} | {"0"}
    return [n.lower() for n in hits.subckt(netlist, cell).nets() if n.lower() not in outside]


def restart_nodes(dut: Dut) -> list[str]:
    """The nodes a restart sets: inside the cell and on its outputs, not the driven inputs."""
    inner = inner_nets(dut.flop.netlist, dut.flop.name, dut.flop.ports)
    return [f"xdut.{n}" for n in inner] + [p.lower() for p in dut.outputs]


def write_deck(dut: Dut, setting: Setting, state: State) -> str:
    """Write STATE, read every node at each time of AFTER_WRITE after the capturing edge, and
    go on without a hit as the reference of the hits from those saved states."""
    write = write_waves(dut, state)
    snaps = [write.capture + t for t in AFTER_WRITE]
    marks = " ".join(f"{t:.9g} 0" for t in time_points(write))
    times = checks(None)
    lines = preamble(f"qcrit write {state.key}", setting, dut) + [
        f"vd d 0 pwl({write.d.pwl(setting.vdd)})", f"vclk clk 0 pwl({write.clock.pwl(setting.vdd)})",
        # an idle source whose corners are the time points
        f"vmark mark 0 pwl(0 0 {marks})", "rmark mark 0 1",
        ".control", f"tran {TSTEP:g} {snaps[-1] + times[-1]:.9g} 0 {TMAX:g}"]
    for k, t in enumerate(snaps):
        lines += [f"meas tran w{k}_v{j} FIND v({n}) AT={t:.9g}" for j, n in enumerate(restart_nodes(dut))]
        lines += reference_measures(f"w{k}", dut, dut.nodes(), t, times)
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def settle_deck(dut: Dut, setting: Setting, state: State, sets: list[str]) -> str:
    """The operating point from node sets taken at the end of the write, and the runs without
    a hit from it: the clock still, then falling at each edge delay of a master."""
    vdd, hold = setting.vdd, dut.sections[state.section].hold_level
    lines = preamble(f"qcrit settle {state.key}", setting, dut) + [
        f"vd d 0 {state.d * vdd:g}", f"vclk clk 0 pwl(0 {hold * vdd:g} 1 {hold * vdd:g})", *sets,
        ".control", "op", "wrnodev op.nodes"]
    for key, delay in reference_runs(dut, state):
        wave = clock_wave(hold, delay)
        lines += [f"alter @vclk[pwl] = [ {pwl(wave, vdd)} ]",
                  f"tran {TSTEP:g} {LAST_CHECK:g} 0 {TMAX:g}",
                  *reference_measures(key, dut, dut.nodes(), 0.0, checks(delay)), "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def reference_runs(dut: Dut, state: State) -> list[tuple[str, float | None]]:
    delays = EDGE_DELAYS if state.section + 1 < len(dut.sections) else ()
    return [("r", None)] + [(f"e{k}", d) for k, d in enumerate(delays)]


def clock_wave(hold: int, delay: float | None) -> Wave:
    wave = Wave(hold)
    if delay is not None:
        wave.edge(delay, benches.CLK_RAMP_2080)
    return wave


def pwl(wave: Wave, vdd: float) -> str:
    """PWL text of WAVE; a wave without edges gets a second point."""
    text = wave.pwl(vdd)
    return text if len(wave.points) > 1 else f"{text} 1 {wave.level * vdd:g}"


def read_nodes(path: Path, wanted: list[str]) -> dict[str, float]:
    """The voltages of the WANTED nodes in a wrnodev file."""
    try:
        nodes = {n.lower(): v for n, v in ngspice.node_file(path.read_text()).items()}
    except FileNotFoundError:
        raise BenchError(f"no node file {path}") from None
    except ngspice.NgspiceError as err:
        raise BenchError(f"{path}: {err}") from None
    missing = [n for n in wanted if n not in nodes]
    if missing:
        raise BenchError(f"{path}: no voltage of {', '.join(missing)}")
    return {n: nodes[n] for n in wanted}


# hit runs

@dataclass
class Outcome:
    verdict: str
    check: int
    levels: list[dict[str, float]]
    extremes: dict[str, tuple[float, float]]


def source_name(node: str, direction: str) -> str:
    return f"ihit_{node}_{direction}"


def sources(dut: Dut, tau: tuple[float, float]) -> list[str]:
    idle = hits.exp_vector(0.0, *tau)
    out = []
    for node, dirs in dut.directions.items():
        for d in dirs:
            # a current source drives from its first node to its second through itself
            ends = f"xdut.{node} 0" if d == hits.DOWN else f"0 xdut.{node}"
            out.append(f"{source_name(node, d)} {ends} exp({idle})")
    return out


def number(v: float) -> str:
    return f"({v:.8g})"


def check_block(key: str, k: int, nodes: list[str], times: list[float], kept: list, flipped: list) -> list[str]:
    """Read the nodes at check K; once the run agrees with one reference at this check and
    the one before, `go` falls to 0, `flip` says which, and the run stays stopped."""
    names = [f"{key}_c{k}_{n}" for n in nodes]
    lines = ["let n = length(time) - 1"]
    for name, node in zip(names, nodes):
        lines += [f"let {name} = v(xdut.{node})[n]", f"print {name}"]
    for tag, wins in (("kin", kept), ("fin", flipped)):
        terms = [f"({name} ge {number(wins[k][n][0])}) & ({name} le {number(wins[k][n][1])})"
                 for name, n in zip(names, nodes)]
        lines.append(f"let {tag}{k} = " + " & ".join(terms))
    if k:
        lines += [f"let flip = fin{k} & fin{k - 1}",
                  f"let go = 1 - ((kin{k} & kin{k - 1}) | flip)"]
    if k + 1 < len(times):
        lines += ["if go", "delete all", f"stop when time gt {times[k + 1]:.6g}", "resume", "end"]
    return lines


def hit_block(dut: Dut, key: str, case: Case, amplitude: str, tau: tuple, vdd: float,
              kept: list, flipped: list) -> list[str]:
    """One hit run of CASE: every source idle but those of the case's nodes, whose EXP
    amplitude is AMPLITUDE (a number, or a control-block vector); the checks; the outputs'
    least and greatest levels."""
    times = checks(case.delay)
    hit = dict(case.hit)
    lines = []
    for node, dirs in dut.directions.items():
        for d in dirs:
            vector = hits.exp_vector(0.0, *tau).split()
            if hit.get(node) == d:
                vector[1] = amplitude
            lines.append(f"alter @{source_name(node, d)}[exp] = [ {' '.join(vector)} ]")
    hold = dut.sections[case.origin.state.section].hold_level
    lines += [f"alter @vclk[pwl] = [ {pwl(clock_wave(hold, case.delay), vdd)} ]",
              "delete all", "let go = 1", "let flip = 0"]
    if len(times) > 1:
        lines.append(f"stop when time gt {times[0]:.6g}")
    lines.append(f"tran {TSTEP:g} {times[-1]:.6g} 0 {TMAX:g}")
    nodes = dut.nodes(case.judged)
    for k in range(len(times)):
        block = check_block(key, k, nodes, times, kept, flipped)
        lines += block if k < 2 else ["if go", *block, "end"]
    for p in dut.outputs:
        name, probe = f"{key}_{p.lower()}", f"v({p.lower()})"
        lines += [f"let {name}_lo = vecmin({probe})", f"print {name}_lo",
                  f"let {name}_hi = vecmax({probe})", f"print {name}_hi"]
    return lines + ["delete all"]


def amplitude(q: float, case: Case, tau: tuple[float, float]) -> float:
    """EXP amplitude of each node's source when CASE takes Q in all, split equally."""
    return q / len(case.hit) / (tau[1] - tau[0])


def hit_names(dut: Dut, key: str, case: Case) -> tuple[list[str], list[str]]:
    """The values a hit run must print, and those it prints only if not decided before."""
    nodes = dut.nodes(case.judged)
    wanted, optional = [], []
    for k in range(len(checks(case.delay))):
        (wanted if k < 2 else optional).extend(f"{key}_c{k}_{n}" for n in nodes)
    wanted += [f"{key}_{p.lower()}_{e}" for p in dut.outputs for e in ("lo", "hi")]
    return wanted, optional


# searches

@dataclass
class Bracket:
    """Log bisection for the least charge of CASE at which GOAL ("flip" or "cross") holds."""
    case: Case
    goal: str
    lo: float | None       # below the goal (None: FLOOR not tried yet)
    hi: float              # at the goal
    steps: int
    at_floor: bool = False
    tried: int = 0

    def probe(self) -> float | None:
        if self.lo is None:
            return FLOOR
        if self.at_floor or self.tried >= self.steps:
            return None
        return math.sqrt(self.lo * self.hi)

    def record(self, charge: float, reached: bool) -> None:
        if self.lo is None:
            if reached:
                self.hi, self.at_floor = FLOOR, True
            self.lo = FLOOR
            return
        if reached:
            self.hi = charge
        else:
            self.lo = charge
        self.tried += 1


def reached(goal: str, outcome: Outcome, held: dict[str, float], vdd: float) -> bool:
    if goal == "flip":
        return outcome.verdict == "flipped"
    return bool(hits.crossed(outcome.extremes, held, vdd))


def reach_expression(key: str, goal: str, held: dict[str, float], vdd: float) -> str:
    """The control-block form of reached()."""
    if goal == "flip":
        return "flip"
    terms = [f"({key}_{p.lower()}_lo lt {number(vdd / 2)})" if level > vdd / 2
             else f"({key}_{p.lower()}_hi gt {number(vdd / 2)})" for p, level in held.items()]
    return " | ".join(terms)


def first_bracket(case: Case, ladder: dict[float, Outcome], held: dict, vdd: float,
                  goal: str, steps: int) -> Bracket | None:
    """A bracket around the least charge of the ladder that reaches GOAL; for "cross", only if
    the cell kept its state at that charge."""
    tried = sorted(ladder)
    at_goal = [q for q in tried if reached(goal, ladder[q], held, vdd)]
    if not at_goal:
        return None
    top = at_goal[0]
    if goal == "cross" and ladder[top].verdict != "kept":
        return None
    below = [q for q in tried if q < top]
    return Bracket(case, goal, below[-1] if below else None, top, steps)


class Bench:
    """The rounds of ngspice runs of one cell at one corner."""

    def __init__(self, dut: Dut, setting: Setting, tau: tuple[float, float]):
        self.dut, self.setting, self.tau = dut, setting, tau
        self.runs = self.trials = self.rounds = self.retried = 0
        self.origins: dict[str, dict[str, float]] = {}     # origin key -> node voltages
        self.references: dict[tuple, list[dict[str, float]]] = {}   # (origin, delay) -> levels
        self.held: dict[tuple, dict[str, float]] = {}      # (origin, delay) -> output levels

    def folder(self, name: str) -> Path:
        return self.setting.folder / f"{self.rounds:02d}_{name}"

    def run(self, jobs: list[ngspice.Job]) -> list[dict]:
        started = time.monotonic()
        self.runs += len(jobs)
        results = ngspice.run_all(jobs, PROCESSES, self.run_one)
        print(f"qcrit_{self.dut.flop.name}: round {self.rounds}, {len(jobs)} ngspice runs in "
              f"{time.monotonic() - started:.0f} s", file=sys.stderr)
        return results

    def run_one(self, job: ngspice.Job) -> dict:
        """One deck; on a step too small, the deck again with every step cap RETRY_TMAX. In
        some variant flops ngspice 45 stops so on resuming a hit run at a check with 10 ns
        steps, and runs the same hit through with 1 ns steps, or without the stops."""
        try:
            return ngspice.run(job)
        except ngspice.NgspiceError as err:
            if "timestep too small" not in str(err).lower():
                raise
        self.retried += 1
        print(f"qcrit_{self.dut.flop.name}: {job.folder}: step too small, run again with "
              f"{RETRY_TMAX:g} s steps", file=sys.stderr)
        return ngspice.run(dataclasses.replace(job, deck=finer(job.deck), folder=Path(f"{job.folder}_fine")))

    # states and references

    def write_states(self) -> None:
        """Write every state, save its snapshots and settle it; keep the runs without a hit
        as references."""
        dut, times = self.dut, checks(None)
        self.rounds += 1
        writes = [(s, self.folder(f"write_{s.key}")) for s in states(dut)]
        jobs = [ngspice.Job(write_deck(dut, self.setting, s), f) for s, f in writes]
        settles = []
        nodes = restart_nodes(dut)
        for (state, folder), values in zip(writes, self.run(jobs)):
            for k, after in enumerate(AFTER_WRITE):
                origin = Origin(state, after)
                self.origins[origin.key] = {n: values[f"w{k}_v{j}"] for j, n in enumerate(nodes)}
                self.keep_reference(origin, None, values, f"w{k}", len(times))
            sets = [f".nodeset v({n})={v:.6g}" for n, v in self.origins[origin.key].items()]
            settles.append((state, sets))
        self.rounds += 1
        jobs = []
        for state, sets in settles:
            folder = self.folder(f"settle_{state.key}")
            jobs.append(ngspice.Job(settle_deck(dut, self.setting, state, sets), folder))
        for (state, _), job, values in zip(settles, jobs, self.run(jobs)):
            origin = Origin(state)
            self.origins[origin.key] = read_nodes(job.folder / "op.nodes", nodes)
            for key, delay in reference_runs(dut, state):
                self.keep_reference(origin, delay, values, key, len(checks(delay)))

    def keep_reference(self, origin: Origin, delay, values: dict, key: str, count: int) -> None:
        nodes = self.dut.nodes()
        levels = [{n: values[f"{key}_c{k}_{n}"] for n in nodes} for k in range(count)]
        self.references[(origin.key, delay)] = levels
        self.held[(origin.key, delay)] = {p: values[f"{key}_{p.lower()}_at"] for p in self.dut.outputs}
        # the judged section ends holding the stored value; after a clock edge the hit
        # section has turned transparent and follows D
        state = origin.state
        wanted = {}
        if delay is None:
            wanted |= self.dut.values(state.section, state.stored)
        else:
            wanted |= self.dut.values(state.section + 1, state.stored)
            wanted |= self.dut.values(state.section, state.d)
        for node, value in wanted.items():
            if (levels[-1][node] > self.setting.vdd / 2) != bool(value):
                edge = f" with the clock edge at {delay * 1e9:g} ns" if delay is not None else ""
                raise BenchError(f"the run without a hit from {origin.key}{edge} ends with "
                                 f"{node} at {levels[-1][node]:.3f} V, not at {value}")

    def windows(self, case: Case) -> tuple[list, list]:
        """The windows of the no-hit run and of the opposite state's run at every check."""
        section, stored = case.judged, case.origin.state.stored
        halves, vdd = self.dut.halves(), self.setting.vdd
        out = []
        for origin, value in ((case.origin, stored), (case.origin.opposite(), 1 - stored)):
            levels = self.references[(origin.key, case.delay)]
            values = self.dut.values(section, value)
            out.append([hits.windows(values, halves, level, vdd) for level in levels])
        return out[0], out[1]

    # hit decks

    def deck(self, origin: Origin, body: list[str]) -> str:
        vdd = self.setting.vdd
        ics = [f".ic v({n})={v:.6g}" for n, v in self.origins[origin.key].items()]
        lines = preamble(f"qcrit hits from {origin.key}", self.setting, self.dut) + [
            f"vd d 0 {origin.state.d * vdd:g}", "vclk clk 0 pwl(0 0 1 0)",
            *sources(self.dut, self.tau), *ics, ".control"]
        return "\n".join(lines + body + ["quit", ".endc", ".end", ""])

    def outcome(self, key: str, case: Case, values: dict, where: str) -> Outcome:
        """The verdict of one hit run from the levels it printed; the run must have stopped
        at the check where the rule decided it."""
        times = checks(case.delay)
        levels = []
        for k in range(len(times)):
            row = {n: values.get(f"{key}_c{k}_{n}") for n in self.dut.nodes(case.judged)}
            if any(v is None for v in row.values()):
                break
            levels.append(row)
        kept, flipped = self.windows(case)
        verdict, at = hits.decide(levels, kept, flipped)
        if verdict == "undecided":
            last = ", ".join(f"{n} {v:.3f} V" for n, v in levels[-1].items())
            raise BenchError(f"{where}: undecided {times[at] * 1e9:g} ns after the hit ({last})")
        if at != len(levels) - 1:
            raise BenchError(f"{where}: the run went on past check {at}, where it was {verdict}")
        extremes = {}
        for p in self.dut.outputs:
            lo, hi = values.get(f"{key}_{p.lower()}_lo"), values.get(f"{key}_{p.lower()}_hi")
            if lo is None or hi is None:
                raise BenchError(f"{where}: no level of {p}")
            extremes[p] = (lo, hi)
        return Outcome(verdict, at, levels, extremes)

    def ladders(self, trials: list[tuple[Case, float]]) -> dict[Case, dict[float, Outcome]]:
        """The outcome of each (case, charge) of TRIALS, by case and charge."""
        out: dict[Case, dict[float, Outcome]] = {}
        for (case, q), outcome in zip(trials, self.ladder(trials)):
            out.setdefault(case, {})[q] = outcome
        return out

    def ladder(self, trials: list[tuple[Case, float]]) -> list[Outcome]:
        """Run each (case, charge), a deck per origin and at most TRIALS_PER_DECK runs."""
        self.rounds += 1
        groups = grouped(list(enumerate(trials)), lambda item: item[1][0].origin, TRIALS_PER_DECK)
        jobs = []
        for n, (origin, group) in enumerate(groups):
            body, wanted, optional = [], [], []
            for i, (case, q) in group:
                key = f"t{i}"
                kept, flipped = self.windows(case)
                body += [f"* {key}: {case.describe()}, {q * 1e15:.6g} fC"]
                body += hit_block(self.dut, key, case, f"{amplitude(q, case, self.tau):.8g}",
                                  self.tau, self.setting.vdd, kept, flipped) + ["destroy all"]
                w, o = hit_names(self.dut, key, case)
                wanted, optional = wanted + w, optional + o
            folder = self.folder(f"ladder_{origin.key}_{n}")
            jobs.append(ngspice.Job(self.deck(origin, body), folder, tuple(wanted + optional),
                                    tuple(optional)))
        outcomes: list[Outcome | None] = [None] * len(trials)
        for (origin, group), job, values in zip(groups, jobs, self.run(jobs)):
            for i, (case, q) in group:
                where = f"{job.folder}: {case.describe()}, {q * 1e15:.4g} fC"
                outcomes[i] = self.outcome(f"t{i}", case, values, where)
        self.trials += len(trials)
        return outcomes

    def search(self, brackets: list[Bracket]) -> None:
        """Every bracket's bisection inside one ngspice run per origin: the control block picks
        each charge from the verdict before, and the levels it prints are judged again here."""
        self.rounds += 1
        vdd = self.setting.vdd
        groups = grouped(list(enumerate(brackets)), lambda item: item[1].case.origin, SEARCHES_PER_DECK)
        jobs = []
        for n, (origin, group) in enumerate(groups):
            body, names = [], []
            for i, b in group:
                lines, wanted = self.search_lines(f"b{i}", b)
                body += lines
                names += wanted
            folder = self.folder(f"search_{origin.key}_{n}")
            jobs.append(ngspice.Job(self.deck(origin, body), folder, tuple(names), tuple(names)))
        for (origin, group), job, values in zip(groups, jobs, self.run(jobs)):
            for i, b in group:
                self.replay(f"b{i}", b, values, f"{job.folder}: {b.case.describe()}")

    def search_lines(self, key: str, b: Bracket) -> tuple[list[str], list[str]]:
        case, vdd = b.case, self.setting.vdd
        kept, flipped = self.windows(case)
        held = self.held[case.reference]
        scale = 1 / len(case.hit) / (self.tau[1] - self.tau[0])
        lines = [f"* {key}: {b.goal} of {case.describe()}", "setplot const",
                 f"let {key}_lo = {b.lo or 0:.8g}", f"let {key}_hi = {b.hi:.8g}", f"let {key}_more = 1"]
        names = []
        steps = [("f", FLOOR)] if b.lo is None else []
        steps += [(f"s{j}", None) for j in range(b.steps)]
        for tag, fixed in steps:
            run = f"{key}{tag}"
            charge = f"{fixed:.8g}" if fixed else f"sqrt({key}_lo * {key}_hi)"
            block = ["setplot const", f"let {run}_q = {charge}", f"print {run}_q",
                     f"let amp = {run}_q * {scale:.8g}"]
            block += hit_block(self.dut, run, case, "$&amp", self.tau, vdd, kept, flipped)
            # the bracket lives in the const plot, which every run's own plot falls back on
            block += [f"let reach = {reach_expression(run, b.goal, held, vdd)}", "if reach", "setplot const", f"let {key}_hi = {run}_q"]
            block += [f"let {key}_more = 0"] if fixed else []
            block += ["else", "setplot const", f"let {key}_lo = {run}_q", "end", "destroy all"]
            lines += [f"if {key}_more", *block, "end"]
            w, o = hit_names(self.dut, run, case)
            names += [f"{run}_q", *w, *o]
        return lines, names

    def replay(self, key: str, b: Bracket, values: dict, where: str) -> None:
        """Follow the bisection that ngspice ran, judging each run again; the charges must be
        those that the verdicts call for."""
        held = self.held[b.case.reference]
        step = 0
        while (q := b.probe()) is not None:
            run = f"{key}f" if b.lo is None else f"{key}s{step}"
            printed = values.get(f"{run}_q")
            if printed is None or abs(printed - q) > 1e-5 * q:
                raise BenchError(f"{where}: search step {run} ran at {printed} C, not {q:.6g} C")
            outcome = self.outcome(run, b.case, values, f"{where}, {q * 1e15:.4g} fC")
            if b.lo is not None:
                step += 1
            b.record(q, reached(b.goal, outcome, held, self.setting.vdd))
            self.trials += 1


def finer(deck: str) -> str:
    """DECK with the step cap of every tran line RETRY_TMAX in place of TMAX."""
    lines = deck.splitlines()
    ending = f" 0 {TMAX:g}"
    out = [line[:-len(ending)] + f" 0 {RETRY_TMAX:g}" if line.startswith("tran ") and line.endswith(ending) else line
           for line in lines]
    if out == lines:
        raise BenchError("a deck with no tran line to run with shorter steps")
    return "\n".join(out) + ("\n" if deck.endswith("\n") else "")


def grouped(items: list, origin_of, size: int) -> list[tuple]:
    """ITEMS in groups of one origin each, at most SIZE long, in order of first appearance."""
    by_origin: dict[str, tuple] = {}
    for item in items:
        origin = origin_of(item)
        by_origin.setdefault(origin.key, (origin, []))[1].append(item)
    return [(origin, group[k:k + size]) for origin, group in by_origin.values()
            for k in range(0, len(group), size)]


# figures

def fc(q: float) -> float:
    return round(q * 1e15, 4)


def measure(cell: str) -> dict[str, float]:
    started = time.monotonic()
    setting, tau = benches.setting("qcrit", cell), time_constants()
    bench = Bench(load_dut(cell, setting.netlist), setting, tau)
    dut = bench.dut
    vdd = setting.vdd
    every = cases(dut)
    bench.write_states()

    # settled and edge cases at each charge; cases after a write and pairs at 5 pC only
    singles = every["settled"] + every["edge"]
    screened = every["after"] + every["pair"]
    ladders = bench.ladders([(c, q) for c in singles for q in CHARGES]
                            + [(c, CHARGES[0]) for c in screened])

    brackets = []
    for c in singles:
        held = bench.held[c.reference]
        goals = ("flip", "cross") if c.kind == "settled" else ("flip",)
        brackets += filter(None, (first_bracket(c, ladders[c], held, vdd, g, SINGLE_STEPS) for g in goals))
    brackets += [Bracket(c, "flip", None, CHARGES[0], WIDE_STEPS) for c in screened
                 if ladders[c][CHARGES[0]].verdict == "flipped"]
    # right after a write an output glitches at charges far below those of the settled hold;
    # searched wherever 5 pC moves an output across VDD/2, flipping the cell or not, because
    # below the charge that flips it a smaller one may still cross
    brackets += [Bracket(c, "cross", None, CHARGES[0], WIDE_STEPS) for c in every["after"]
                 if reached("cross", ladders[c][CHARGES[0]], bench.held[c.reference], vdd)]
    if brackets:
        bench.search(brackets)

    figures, flips = tally(every, ladders, brackets)
    if len(dut.sections) > 1:
        speed, failed = hard_fmax.measure(dut, setting, tau)
        figures |= speed
        flips += [f"hard_fmax {line}" for line in failed]
    seconds = time.monotonic() - started
    for line in flips:
        print(f"qcrit_{cell}: flips: {line}", file=sys.stderr)
    print(f"qcrit_{cell}: {bench.runs} ngspice runs, {bench.trials} hit runs in "
          f"{bench.rounds} rounds, {seconds:.0f} s", file=sys.stderr)
    return figures | {"runs": bench.runs, "hit_runs": bench.trials, "retried_decks": bench.retried,
                      "wall_s": round(seconds)}


def tally(every: dict, ladders: dict, brackets: list[Bracket]) -> tuple[dict, list[str]]:
    """The figures, and a line for every case that flips. A per-node or per-pair figure is the
    least charge that flips (or, for glitch_*, crosses an output over VDD/2) over the node's
    cases; 5000 fC where none does up to 5 pC."""
    top = CHARGES[0]
    least = {(b.case, b.goal): b.hi for b in brackets}

    def per(kind: str, goal: str, name) -> dict:
        out = {}
        for c in every[kind]:
            key = name(c)
            out[key] = min(out.get(key, top), least.get((c, goal), top))
        return out

    flipping = {kind: [c for c in every[kind] if (c, "flip") in least] for kind in every}
    flips = [f"{kind}: {c.describe()}: {fc(least[(c, 'flip')])} fC"
             for kind in ("settled", "edge", "pair", "after") for c in flipping[kind]]
    flips += [f"at or below {FLOOR * 1e15:g} fC ({b.goal}): {b.case.describe()}"
              for b in brackets if b.at_floor]

    figures: dict[str, float] = {
        "single_flips": len(flipping["settled"]) + len(flipping["edge"]),
        "edge_flips": len(flipping["edge"]),
        "q_max_fc": fc(min(max(ladders[c]) for c in every["settled"]))}
    node = lambda c: c.hit[0][0]
    settled = per("settled", "flip", node)
    glitch = per("settled", "cross", node)
    pairs = per("pair", "flip", lambda c: "_".join(n for n, _ in c.hit))
    after = per("after", "flip", lambda c: (round(c.origin.after * 1e12), node(c)))
    # an output glitch after a write: the least charge that moves an output across VDD/2,
    # whether the cell then keeps its state or not (a flip moves it too)
    after_glitch = per("after", "cross", lambda c: (round(c.origin.after * 1e12), node(c)))
    after_glitch = {k: min(q, after[k]) for k, q in after_glitch.items()}
    figures |= {"pair_min_fc": fc(min(pairs.values())), "q_glitch_min_fc": fc(min(glitch.values())),
                "after_write_min_fc": fc(min(after.values())),
                "after_glitch_min_fc": fc(min(after_glitch.values()))}
    figures |= {f"settled_{n}_fc": fc(q) for n, q in settled.items()}
    figures |= {f"glitch_{n}_fc": fc(q) for n, q in glitch.items()}
    figures |= {f"pair_{n}_fc": fc(q) for n, q in pairs.items()}
    figures |= {f"after_{t}ps_{n}_fc": fc(q) for (t, n), q in after.items()}
    figures |= {f"after_glitch_{t}ps_{n}_fc": fc(q) for (t, n), q in after_glitch.items()}
    return figures, flips


if __name__ == "__main__":
    sys.exit(benches.main("qcrit", measure))
