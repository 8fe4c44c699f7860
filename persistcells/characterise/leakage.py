"""Leakage of every state: the state is written by a transient, the operating point is solved
with every node set from the end of that transient, and a transient continued from that point
must keep the state and the current.

A plain DC solve of this cell can land on the metastable point, where every buffer conducts,
and right after a write the buffers gated by the creeping degraded levels draw several times
their settled current, so neither gives the leakage of the state.
"""

from pathlib import Path

from persistcells import ngspice
from persistcells.characterise import deck as decks
from persistcells.characterise.cell import Cell
from persistcells.characterise import kinds
from persistcells.characterise.deck import Trial
from persistcells.characterise.events import PREP_GAP

CONTINUE = 200e-9       # continued transient from the operating point
CURRENT_AGREES = 0.05   # the continued transient's current, as a share of the point's


class LeakageError(RuntimeError):
    """A state that could not be written or did not hold."""


def states(cell: Cell) -> list[dict[str, int]]:
    """Every state of the cell, as {data, clock, "stored"}."""
    return kinds.of(cell).leakage_states(cell)


def when(cell: Cell, state: dict) -> str:
    q = next(p for p, role in cell.outputs.items() if role == "IQ")
    terms = [(cell.data, state[cell.data]), (cell.clock, state[cell.clock]), (q, state["stored"])]
    return "&".join(name if level else f"!{name}" for name, level in terms)


def write_trial(cell: Cell, key: str, state: dict, nodes_file: str) -> Trial:
    """Write STATE through the cell, hold it, and save every node at the end."""
    waves, end = kinds.of(cell).state_waves(cell, state)
    trial = Trial(key, waves, 0.0, end + PREP_GAP, 100e-12)
    trial.measures = [f"wrnodev {nodes_file}"]
    return trial


def nodesets(text: str) -> list[str]:
    """The .ic lines of a wrnodev file as .nodeset lines."""
    try:
        return [f".nodeset v({node})={value!r}" for node, value in ngspice.node_file(text).items()]
    except ngspice.NgspiceError as err:
        raise LeakageError(str(err)) from None


def point_deck(cell: Cell, corner: ngspice.Corner, state: dict, sets: list[str]) -> str:
    """Operating point from the node set, then the continued transient."""
    vdd = corner.vdd
    probes = decks.state_probes(cell)
    lines = decks.preamble(cell, corner, "leakage") + [
             f"v{cell.data.lower()} {cell.data.lower()} 0 {state[cell.data] * vdd:g}",
             f"v{cell.clock.lower()} {cell.clock.lower()} 0 {state[cell.clock] * vdd:g}",
             *[f"c{p.lower()} {p.lower()} 0 1f" for p in cell.outputs],
             *sets, ".control", "set num_threads=1", "op",
             "let op_supply = i(vvdd)", "print op_supply"]
    lines += [f"let op_{name} = {probe}\nprint op_{name}" for name, probe in probes]
    lines += [f"tran 1n {CONTINUE:g}",
              f"meas tran tran_supply AVG i(vvdd) FROM={CONTINUE * 0.75:g} TO={CONTINUE:g}"]
    lines += [decks.find("tran", f"{name}", probe, CONTINUE * 0.999) for name, probe in probes]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(cell: Cell, corner: ngspice.Corner, batches, folder: Path) -> list[dict]:
    """[{"when", "value" (pW), "state", "nodes"}] for every state."""
    folder.mkdir(parents=True, exist_ok=True)
    all_states = states(cell)
    writes = [write_trial(cell, f"w{k}", s, str((folder / f"state{k}.nodes").resolve()))
              for k, s in enumerate(all_states)]
    batches.run(writes, "leakage_write")
    jobs = []
    for k, state in enumerate(all_states):
        sets = nodesets((folder / f"state{k}.nodes").read_text())
        names = ["op_supply", "tran_supply"] + [f"{source}_{n}" for source in ("op", "tran")
                                                for n in cell.storage_nodes()]
        names += [f"{source}_{p.lower()}" for source in ("op", "tran") for p in cell.outputs]
        jobs.append(ngspice.Job(point_deck(cell, corner, state, sets), folder / f"point{k}",
                                tuple(names)))
    results = ngspice.run_all(jobs, batches.processes)
    batches.tally.trials += 2 * len(jobs)
    batches.tally.processes += len(jobs)
    out = []
    for k, (state, values) in enumerate(zip(all_states, results)):
        check_state(cell, state, values, corner.vdd, k)
        out.append({"when": when(cell, state), "value": -values["op_supply"] * corner.vdd * 1e12,
                    "state": state, "nodes": {n: values[f"op_{n}"] for n in cell.storage_nodes()}})
    return out


def check_state(cell: Cell, state: dict, values: dict, vdd: float, k: int) -> None:
    """The point is the state written, and the continued transient keeps it."""
    half = vdd / 2
    for node in cell.storage_nodes():
        want = bool(cell.state_value(node, state))
        for source in ("op", "tran"):
            if (values[f"{source}_{node}"] > half) != want:
                raise LeakageError(f"state {k} ({when(cell, state)}): {node} is "
                                   f"{values[f'{source}_{node}']:.3f} V at the {source}")
    point, continued = values["op_supply"], values["tran_supply"]
    if abs(continued - point) > CURRENT_AGREES * abs(point):
        raise LeakageError(f"state {k} ({when(cell, state)}): the continued transient draws "
                           f"{-continued:.4g} A against {-point:.4g} A at the point")
