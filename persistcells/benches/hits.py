"""Single-event hits on storage nodes: the injected current, the direction of each node's hit
from the devices on its net, and the decision of a hit run against its two references.

A hit is the double-exponential current I(t) = Q / (tau_d - tau_r) (exp(-t/tau_d) - exp(-t/tau_r))
from time 0. A node whose net has n-type source/drain diffusion is pulled down, one with p-type
diffusion is pulled up, and one with both is hit both ways.
"""

from pathlib import Path

from persistcells import spice
from persistcells.benches import BenchError

DOWN, UP = "down", "up"
TOLERANCE = 0.05        # V, agreement of a node with its reference
UNBOUNDED = 1e3         # V, the open end of a one-sided window


class HitError(BenchError):
    """A hit that cannot be set up or decided."""


# current

def exp_vector(q: float, tau_r: float, tau_d: float) -> str:
    """The ngspice EXP parameters of the hit. EXP(0 A 0 TAU1 0 TAU2) is
    A (exp(-t/TAU2) - exp(-t/TAU1)) when both delays are 0."""
    if tau_r <= 0 or tau_d <= 0 or tau_r == tau_d:
        raise HitError(f"time constants {tau_r:g} and {tau_d:g} s give no double exponential")
    return f"0 {q / (tau_d - tau_r):.8g} 0 {tau_r:.6g} 0 {tau_d:.6g}"


# direction

def subckt(netlist: Path, cell: str) -> spice.Subckt:
    """.subckt CELL of NETLIST, with its capacitors and resistors."""
    try:
        found = spice.read(netlist, passives=True).get(spice.key(cell))
    except spice.SpiceError as err:
        raise HitError(str(err)) from None
    if found is None:
        raise HitError(f"{netlist}: no .subckt {cell}")
    return found


def directions(netlist: Path, cell: str, nodes) -> dict[str, tuple[str, ...]]:
    """Each storage node's hit directions: down for n diffusion, up for p, both for both."""
    found = subckt(netlist, cell)
    diffusion: dict[str, set[str]] = {}
    for _, (drain, _, source, _), model, _ in found.devices:
        for net in (drain, source):
            diffusion.setdefault(spice.key(net), set()).add(spice.KIT_DEVICES[model])
    nets = {spice.key(n) for n in found.nets()}
    out = {}
    for node in nodes:
        if spice.key(node) not in nets:
            raise HitError(f"{netlist}: {cell} has no net {node}")
        kinds = diffusion.get(spice.key(node))
        if not kinds:
            raise HitError(f"{netlist}: net {node} of {cell} touches no source or drain")
        out[node] = tuple(d for d, kind in ((DOWN, "n"), (UP, "p")) if kind in kinds)
    return out


# decision

def window(value: int, half: str, reference: float, vdd: float) -> tuple[float, float]:
    """Where a node agrees with its reference level. A node that the state holds at a rail (an
    n-half node at 0, a p-half node at 1) must be within TOLERANCE of the reference; a degraded
    node (an n-half node at 1, a p-half node at 0) within TOLERANCE of it or beyond it, or on
    its value's side of VDD/2, because degraded levels creep for microseconds."""
    rail = (half == "n") != bool(value)
    if rail:
        return reference - TOLERANCE, reference + TOLERANCE
    if value:
        return min(reference - TOLERANCE, vdd / 2), UNBOUNDED
    return -UNBOUNDED, max(reference + TOLERANCE, vdd / 2)


def windows(values: dict[str, int], halves: dict[str, str], reference: dict[str, float],
            vdd: float) -> dict[str, tuple[float, float]]:
    """The window of every node that VALUES names, around one check of a reference run."""
    try:
        return {node: window(value, halves[node], reference[node], vdd)
                for node, value in values.items()}
    except KeyError as err:
        raise HitError(f"no reference level or half for node {err}") from None


def inside(levels: dict[str, float], wins: dict[str, tuple[float, float]]) -> bool:
    try:
        return all(lo <= levels[node] <= hi for node, (lo, hi) in wins.items())
    except KeyError as err:
        raise HitError(f"no level of node {err} at a check") from None


def decide(levels: list[dict[str, float]], kept: list[dict], flipped: list[dict]) -> tuple[str, int]:
    """('kept' or 'flipped', check index) at the first check where the run agrees with that
    reference's windows at this check and the one before; ('undecided', last index) if none.
    LEVELS holds the run's node levels at the checks it reached; KEPT and FLIPPED the windows
    of the no-hit and the opposite-state reference at every check."""
    if not levels:
        raise HitError("a run with no check")
    if len(levels) > len(kept) or len(levels) > len(flipped):
        raise HitError(f"{len(levels)} checks read against {min(len(kept), len(flipped))} reference checks")
    for k in range(1, len(levels)):
        for verdict, wins in (("kept", kept), ("flipped", flipped)):
            if inside(levels[k], wins[k]) and inside(levels[k - 1], wins[k - 1]):
                return verdict, k
    return "undecided", len(levels) - 1


def crossed(extremes: dict[str, tuple[float, float]], held: dict[str, float], vdd: float) -> list[str]:
    """Outputs whose level crossed VDD/2 away from the side HELD shows. EXTREMES holds each
    output's (least, greatest) level over the run."""
    out = []
    for pin, level in held.items():
        least, greatest = extremes[pin]
        if (level > vdd / 2 and least < vdd / 2) or (level < vdd / 2 and greatest > vdd / 2):
            out.append(pin)
    return out

