"""Constraint tables (setup, hold, pulse width) by bisection on a small slew grid.

The first point of each table starts from a wide bracket; every other point starts from a
bracket around a finished neighbour's answer, widened with the slew step. All searches of a
round run as one batch.
"""

from dataclasses import dataclass, field

from persistcells.characterise import deck as decks
from persistcells.characterise.search import Search, run_rounds

FIRST_STEPS = 8
NEXT_STEPS = 6
SEED_WIDTH = 0.05e-9     # half-width of a seeded bracket, plus ...
SEED_PER_SLEW = 0.25     # ... this share of the slew step from the neighbour


@dataclass
class Table:
    """One constraint table: NAME, its grid of slews and a search per point.
    make(i, j, value, key) -> Trial; verdict(trial, values) -> passed."""
    name: str
    rows: list[float]          # constrained pin's slews (1 row for a pulse width)
    columns: list[float]       # related pin's slews
    first: tuple[float, float]
    make: object
    verdict: object
    floor: object = None       # floor(i, j) -> least value, or None
    later: object = None       # later(i, j, value, key, history) -> Trial, the write HISTORY before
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
                search = Search(f"{self.name}[{i},{j}]", lo, hi, steps, floor=floor)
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

    def spawn():
        found = []
        for table in tables:
            for i, j, search in table.ready():
                owner[id(search)] = (table, i, j)
                found.append(search)
        return found

    def trial_round(asks):
        trials = []
        for n, (search, value) in enumerate(asks):
            table, i, j = owner[id(search)]
            trial = table.make(i, j, value, f"c{n}")
            trial.marks.setdefault("row", i)
            trial.marks.setdefault("column", j)
            trials.append(trial)
        values = batches.run(trials, title, may_fail)
        return [owner[id(s)][0].verdict(t, values[t.key]) for (s, _), t in zip(asks, trials)]

    return run_rounds(spawn, trial_round)


def ramp_floor(slews: list[float]):
    """A pulse can be no narrower than its edges."""
    return lambda i, j: decks.ramp(slews[j]) * 1.001


def setup_hold_json(cell, by_name: dict, edge: str) -> list:
    """Liberty setup and hold groups of the data pin against the clock's EDGE ("rising" or
    "falling") from the tables' values (ns) by table name."""
    return [{"pin": cell.data, "related_pin": cell.clock, "timing_type": f"{kind}_{edge}",
             "rise_constraint": by_name[f"{kind}_rise"], "fall_constraint": by_name[f"{kind}_fall"]}
            for kind in ("setup", "hold")]
