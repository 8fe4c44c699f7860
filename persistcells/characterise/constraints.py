"""Constraint tables (setup, hold, pulse width) by bisection on a small slew grid.

The first point of each table starts from a wide bracket; every other point starts from a
bracket around a finished neighbour's answer, widened with the slew step. All searches of a
round run as one batch.
"""

from dataclasses import dataclass, field

from persistcells.characterise import deck as decks
from persistcells.characterise.events import WIDER
from persistcells.characterise.search import Search, run_rounds

FIRST_STEPS = 8
NEXT_STEPS = 6
SEED_WIDTH = 0.05e-9     # half-width of a seeded bracket, plus ...
SEED_PER_SLEW = 0.25     # ... this share of the slew step from the neighbour


@dataclass
class Table:
    """One constraint table: NAME, its grid of slews and a search per point.
    make(i, j, value, key) -> Trial, or (Trial, twin) where the verdict also reads the twin's
    values, named twin_NAME; verdict(trial, values) -> passed."""
    name: str
    rows: list[float]          # constrained pin's slews (1 row for a pulse width)
    columns: list[float]       # related pin's slews
    first: tuple[float, float]
    make: object
    verdict: object
    floor: object = None       # floor(i, j) -> least value, or None
    later: object = None       # later(i, j, value, key, how, history) -> as make, another history
    checks: object = None      # checks(i, j, value) -> [(how, history)] at which a point is tried again
    moves: int = 3             # bracket moves allowed to a search
    upward: bool = False       # a pass below a failure moves a bracket above it (Search.upward)
    twins: dict = field(default_factory=dict)    # twins' values by their run (run_pairs)
    searches: dict = field(default_factory=dict)

    def ready(self) -> list[tuple[int, int, Search]]:
        """Searches that can start now: the first point, then points next to a finished one."""
        out = []
        for i in range(len(self.rows)):
            for j in range(len(self.columns)):
                if (i, j) in self.searches:
                    continue
                lo, hi, steps = self.bracket(i, j)
                if lo is None:
                    continue
                floor = self.floor(i, j) if self.floor else None
                if floor is not None:
                    lo, hi = max(lo, floor), max(hi, floor * 1.5)
                search = Search(f"{self.name}[{i},{j}]", lo, hi, steps, moves=self.moves, floor=floor,
                                upward=self.upward)
                self.searches[(i, j)] = search
                out.append((i, j, search))
        return out

    def bracket(self, i: int, j: int):
        if (i, j) == (0, 0):
            return (*self.first, FIRST_STEPS)
        for ni, nj in ((i - 1, j), (i, j - 1)):
            done = self.searches.get((ni, nj))
            if done is not None and done.state == "done":
                step = abs(self.rows[i] - self.rows[ni]) + abs(self.columns[j] - self.columns[nj])
                width = SEED_WIDTH + SEED_PER_SLEW * step
                return done.answer - width, done.answer + width, NEXT_STEPS
        return None, None, None

    def values(self) -> list[list[float]]:
        return [[self.searches[(i, j)].answer for j in range(len(self.columns))]
                for i in range(len(self.rows))]


def solve(tables: list[Table], batches, title: str, may_fail: tuple[str, ...] = ()) -> int:
    """Run every table's searches to the end; returns the number of rounds."""
    owner = {}
    # the tables' twins in one dictionary: a twin's run names its table's point
    twins = {}
    for table in tables:
        twins.update(table.twins)

    def spawn():
        found = []
        for table in tables:
            for i, j, search in table.ready():
                owner[id(search)] = (table, i, j)
                found.append(search)
        return found

    def trial_round(asks):
        made = []
        for n, (search, value) in enumerate(asks):
            table, i, j = owner[id(search)]
            made.append(pair(table.make(i, j, value, f"c{n}"), i, j))
        values = run_pairs(batches, made, title, may_fail, twins)
        return [owner[id(s)][0].verdict(trial, v) for (s, _), (trial, _), v in zip(asks, made, values)]

    rounds = run_rounds(spawn, trial_round)
    for table in tables:
        table.twins.update(twins)
    return rounds


def pair(made, i: int, j: int) -> tuple:
    """(trial, twin or None) of what a table's make or later gave, marked with point (I, J)."""
    trial, twin = made if isinstance(made, tuple) else (made, None)
    trial.marks.setdefault("row", i)
    trial.marks.setdefault("column", j)
    return trial, twin


def run_pairs(batches, pairs: list[tuple], title: str, may_fail: tuple[str, ...],
              twins: dict | None = None) -> list[dict]:
    """Run every trial and twin of PAIRS as one batch; the values of each trial, with its twin's
    named twin_NAME. A twin whose run is the same as one already run (its waves, load and
    times) takes the values kept in TWINS."""
    twins = {} if twins is None else twins
    fresh = {}
    for _, twin in pairs:
        if twin is not None and same(twin) not in twins:
            fresh.setdefault(same(twin), twin)
    values = batches.run([trial for trial, _ in pairs] + list(fresh.values()), title, may_fail)
    twins.update({sign: values[twin.key] for sign, twin in fresh.items()})
    out = []
    for trial, twin in pairs:
        own = dict(values[trial.key])
        if twin is not None:
            own.update({f"twin_{name}": v for name, v in twins[same(twin)].items()})
        out.append(own)
    return out


def same(trial) -> tuple:
    """What makes two runs alike: the waves, the load and the times."""
    return (tuple(sorted((p, w.pwl(1.0)) for p, w in trial.waves.items())), trial.load, trial.tstop, trial.tmax)


def ramp_floor(slews: list[float]):
    """A pulse can be no narrower than its edges."""
    return lambda i, j: decks.ramp(slews[j]) * 1.001


def full_pulse(slews: list[float], before: list[list[float]]):
    """A hold after D set BEFORE[i][j] ahead of the clock (midpoints): D's pulse can be no
    narrower than its edges, so it leaves no sooner than its ramp at slew I after it came."""
    return lambda i, j: decks.ramp(slews[i]) * WIDER - before[i][j]


def setup_hold_json(cell, by_name: dict, edge: str) -> list:
    """Liberty setup and hold groups of the data pin against the clock's EDGE ("rising" or
    "falling") from the tables' values (ns) by table name."""
    return [{"pin": cell.data, "related_pin": cell.clock, "timing_type": f"{kind}_{edge}",
             "rise_constraint": by_name[f"{kind}_rise"], "fall_constraint": by_name[f"{kind}_fall"]}
            for kind in ("setup", "hold")]
