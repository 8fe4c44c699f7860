"""Transient trials of one cell, written as one ngspice deck: the cell under test with a
straight-ramp source on every input and one load capacitor on every output, and per trial the
sources' PWL, the load, a tran and its measures in the .control block."""

from dataclasses import dataclass, field

from persistcells import ngspice
from persistcells.characterise.cell import Cell

# the slew is the 20-80% time of a straight ramp, as the kit's Liberty thresholds
RAMP_PER_SLEW = 1 / 0.6


def ramp(slew: float) -> float:
    """Full-swing time of a straight ramp with 20-80% time SLEW."""
    return slew * RAMP_PER_SLEW


def when(t: float) -> str:
    """A time for a deck: six digits keep every time before 1 us within 0.5 ps, later times
    take twelve so that an edge after a long hold keeps its ramp."""
    return f"{t:.6g}" if abs(t) < 1e-6 else f"{t:.12g}"


class Wave:
    """A PWL source built edge by edge; times in s, levels as logical 0 or 1."""

    def __init__(self, start: int):
        self.points = [(0.0, start)]

    @property
    def level(self) -> int:
        return self.points[-1][1]

    def edge(self, t50: float, slew: float) -> "Wave":
        """A ramp to the other level whose midpoint is at T50."""
        half = ramp(slew) / 2
        if t50 - half <= self.points[-1][0]:
            raise ValueError(f"edge at {t50:.4g} s overlaps the previous one")
        new = 1 - self.level
        self.points += [(t50 - half, self.level), (t50 + half, new)]
        return self

    def pwl(self, vdd: float) -> str:
        return " ".join(f"{when(t)} {v * vdd:.6g}" for t, v in self.points)


def marks(start: float, stop: float, step: float) -> Wave:
    """An idle wave with a corner every STEP from START to STOP, for a run whose step cap is
    long elsewhere."""
    wave = Wave(0)
    count = int(round((stop - start) / step))
    wave.points += [(start + k * step, 0) for k in range(count + 1)]
    return wave


@dataclass
class Trial:
    key: str
    waves: dict[str, Wave]           # input pin -> wave
    load: float                      # F on every output
    tstop: float
    tmax: float
    measures: list[str] = field(default_factory=list)
    marks: dict[str, float] = field(default_factory=dict)   # times a verdict needs, s

    def names(self) -> list[str]:
        return [line.split()[2] for line in self.measures if line.startswith("meas ")]


def pin(name: str) -> str:
    """The probe of a port of the cell under test."""
    return f"v({name.lower()})"


def inner(name: str) -> str:
    """The probe of a net inside the cell under test."""
    return f"v(xdut.{name.lower()})"


def state_probes(cell: Cell) -> list[tuple[str, str]]:
    """(name, probe) of every storage node and output."""
    return ([(n, inner(n)) for n in cell.storage_nodes()]
            + [(p.lower(), pin(p)) for p in cell.outputs])


def preamble(cell: Cell, corner: ngspice.Corner, title: str) -> list[str]:
    """Title, corner header, options, the cell under test and its supplies."""
    return [f"* {cell.name} {title} at {corner.name}", ngspice.header(corner).rstrip(),
            ngspice.OPTIONS, f".include {cell.netlist}",
            f"xdut {' '.join(p.lower() for p in cell.ports)} {cell.name}",
            f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]


def deck(cell: Cell, corner: ngspice.Corner, trials: list[Trial], title: str) -> str:
    """Deck text of TRIALS."""
    lines = preamble(cell, corner, title)
    lines += [f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)" for p in cell.inputs]
    lines += [f"c{p.lower()} {p.lower()} 0 1f" for p in cell.outputs]
    # a wave on no input is an idle source whose corners the run must step on
    idle = sorted({p for t in trials for p in t.waves} - set(cell.inputs))
    lines += [line for p in idle for line in (f"v{p.lower()} {p.lower()} 0 pwl(0 0 1 0)", f"r{p.lower()} {p.lower()} 0 1")]
    lines += [".control", "set num_threads=1"]
    for trial in trials:
        lines.append(f"* trial {trial.key}")
        for p, wave in trial.waves.items():
            lines.append(f"alter @v{p.lower()}[pwl] = [ {wave.pwl(corner.vdd)} ]")
        lines += [f"alter @v{p.lower()}[pwl] = [ 0 0 1 0 ]" for p in idle if p not in trial.waves]
        lines += [f"alter c{p.lower()} = {trial.load:.6g}" for p in cell.outputs]
        lines.append(f"tran {trial.tmax / 10:.4g} {when(trial.tstop)} 0 {trial.tmax:.4g}")
        lines += trial.measures
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# measures: each prints `KEY_NAME = value`

def delay(key, name, trig, trig_dir, targ, targ_dir, half, after) -> str:
    return (f"meas tran {key}_{name} TRIG {trig} VAL={half:.6g} {trig_dir}=1 TD={when(after)}"
            f" TARG {targ} VAL={half:.6g} {targ_dir}=1 TD={when(after)}")


def slew(key, name, probe, direction, vdd, after) -> str:
    """20-80% time of PROBE's first RISE or FALL after AFTER."""
    lo, hi = 0.2 * vdd, 0.8 * vdd
    first, last = (lo, hi) if direction == "RISE" else (hi, lo)
    return (f"meas tran {key}_{name} TRIG {probe} VAL={first:.6g} {direction}=1 TD={when(after)}"
            f" TARG {probe} VAL={last:.6g} {direction}=1 TD={when(after)}")


def cross(key, name, probe, direction, half, after) -> str:
    return f"meas tran {key}_{name} WHEN {probe}={half:.6g} {direction}=1 TD={when(after)}"


def find(key, name, probe, at) -> str:
    return f"meas tran {key}_{name} FIND {probe} AT={when(at)}"


def extreme(key, name, probe, kind, start, stop) -> str:
    return f"meas tran {key}_{name} {kind} {probe} FROM={when(start)} TO={when(stop)}"


def charge(key, name, source, start, stop) -> str:
    """Charge into source SOURCE's + terminal from START to STOP (negative while it supplies)."""
    return f"meas tran {key}_{name} INTEG i({source}) FROM={when(start)} TO={when(stop)}"
