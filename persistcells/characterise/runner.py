"""Trials run in batches: the trials of one step are split into one deck per core, each deck
runs in one ngspice process, and the values come back by trial key."""

import time
from dataclasses import dataclass, field
from pathlib import Path

from persistcells import ngspice
from persistcells.characterise import deck as decks
from persistcells.characterise.cell import Cell


@dataclass
class Tally:
    """Run count and wall time of one cell at one corner."""
    trials: int = 0
    processes: int = 0
    started: float = field(default_factory=time.monotonic)

    def seconds(self) -> float:
        return time.monotonic() - self.started


class Batches:
    """Runs trials of CELL at CORNER in numbered run folders under FOLDER."""

    def __init__(self, cell: Cell, corner: ngspice.Corner, folder: Path, processes: int | None = None):
        self.cell, self.corner, self.folder = cell, corner, Path(folder)
        self.processes = processes or ngspice.workers()
        self.tally = Tally()
        self.step = 0

    def run(self, trials: list[decks.Trial], title: str,
            may_fail: tuple[str, ...] = ()) -> dict[str, dict[str, float | None]]:
        """Values of each trial by key, names without the key prefix. MAY_FAIL lists measure
        names (without the key) that may find nothing, such as a crossing that a failing
        constraint trial never makes."""
        if not trials:
            return {}
        keys = [t.key for t in trials]
        if len(set(keys)) != len(keys):
            raise ValueError(f"{title}: trial keys repeat")
        self.step += 1
        count = min(self.processes, len(trials))
        chunks = [trials[i::count] for i in range(count)]
        jobs = []
        for i, chunk in enumerate(chunks):
            names = [n for t in chunk for n in t.names()]
            allowed = [n for n in names if n.split("_", 1)[1] in may_fail]
            jobs.append(ngspice.Job(decks.deck(self.cell, self.corner, chunk, title),
                                    self.folder / f"{self.step:03d}_{title}_{i}",
                                    tuple(names), tuple(allowed)))
        results = ngspice.run_all(jobs, self.processes)
        self.tally.trials += len(trials)
        self.tally.processes += len(jobs)
        values = {}
        for chunk, result in zip(chunks, results):
            for trial in chunk:
                prefix = trial.key.lower() + "_"
                values[trial.key] = {n[len(prefix):]: v for n, v in result.items() if n.startswith(prefix)}
        return values
