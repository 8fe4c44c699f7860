"""Bisection for the least passing value of a trial that passes above some value and fails
below it (a setup, a hold, a pulse width), by a fixed count of steps. Many searches advance
together, one trial each per round, so that a round runs as one batch."""

from dataclasses import dataclass, field


class SearchError(RuntimeError):
    """A search that could not bracket its answer within its count."""


@dataclass
class Search:
    name: str
    lo: float               # expected to fail
    hi: float               # expected to pass
    steps: int              # bisection steps once bracketed
    moves: int = 3          # bracket moves allowed when an end lands on the wrong side
    floor: float | None = None   # least value a trial can take
    upward: bool = False    # a pass below a failure moves the bracket above the failure
    results: list = field(default_factory=list)   # (value, passed) in the order tried
    state: str = "bracket"

    def tried(self, v: float):
        for value, passed in self.results:
            if value == v:
                return passed
        return None

    def probes(self) -> list[float]:
        """The values to try next round; empty once done."""
        if self.state == "bracket":
            return [v for v in (self.lo, self.hi) if self.tried(v) is None]
        if self.state == "bisect":
            return [(self.lo + self.hi) / 2]
        return []

    def record(self, outcomes: list[tuple[float, bool]]) -> None:
        self.results += outcomes
        if self.state == "bisect":
            (value, passed), = outcomes
            if passed:
                self.hi = value
            else:
                self.lo = value
            self.steps -= 1
            if not self.steps:
                self.state = "done"
            return
        lo_passed, hi_passed = self.tried(self.lo), self.tried(self.hi)
        width = self.hi - self.lo
        if lo_passed and hi_passed:
            if self.floor is not None and self.lo <= self.floor:
                self.hi, self.state = self.lo, "done"
            else:
                self.move(self.lo - 2 * width, self.lo)
        elif not lo_passed and not hi_passed:
            self.move(self.hi, self.hi + 2 * width)
        elif lo_passed and not hi_passed:
            if not self.upward:
                raise SearchError(f"{self.name}: passes at {self.lo:.4g} but fails at {self.hi:.4g}")
            self.move(self.hi, self.hi + 2 * width)
        else:
            self.state = "bisect" if self.steps else "done"

    def move(self, lo: float, hi: float) -> None:
        if not self.moves:
            raise SearchError(f"{self.name}: no bracket after its moves; tried "
                              + ", ".join(f"{v:.4g} {'pass' if p else 'fail'}" for v, p in self.results))
        self.moves -= 1
        if self.floor is not None:
            lo = max(lo, self.floor)
        self.lo, self.hi = lo, hi

    @property
    def answer(self) -> float:
        """The least value that passed: the bracket's passing end."""
        if self.state != "done":
            raise SearchError(f"{self.name}: not finished")
        return self.hi


def run_rounds(spawn, trial_round) -> int:
    """Advance searches until all are done. SPAWN() returns the searches to add this round
    (those whose seed is known by now); TRIAL_ROUND takes [(search, value)] and returns one
    pass/fail per pair, in order. Returns the number of rounds."""
    rounds, searches = 0, []
    while True:
        searches += spawn()
        asks = [(s, v) for s in searches for v in s.probes()]
        if not asks:
            return rounds
        rounds += 1
        passed = trial_round(asks)
        if len(passed) != len(asks):
            raise SearchError("a round returned the wrong number of outcomes")
        by_search: dict[int, list] = {}
        for (s, v), ok in zip(asks, passed):
            by_search.setdefault(id(s), []).append((v, ok))
        for s in searches:
            if id(s) in by_search:
                s.record(by_search[id(s)])
