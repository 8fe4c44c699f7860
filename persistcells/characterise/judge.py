"""Verdicts on one constraint trial, from its measured values.

A trial passes when the cell ends in the intended state and its outputs were not disturbed on
the way:
- state: every storage node on its value's side of VDD/2 at the end of the trial (no section
  split), and every output within OUTPUT_RAIL of its rail;
- push-out: each output's 50% crossing comes no later than PUSHOUT beyond its reference delay,
  taken with the same slews when the constraint is far from binding;
- glitch: an output that must hold never moves more than GLITCH of the supply from its rail.
"""

from persistcells.characterise.cell import Cell

OUTPUT_RAIL = 0.10   # of VDD
PUSHOUT = 0.10       # of the reference delay
GLITCH = 0.10        # of VDD


class JudgeError(RuntimeError):
    """A trial whose values do not allow a verdict."""


def value(values: dict, name: str) -> float:
    v = values.get(name)
    if v is None:
        raise JudgeError(f"no value {name}")
    return v


def in_state(cell: Cell, values: dict, stored: int, vdd: float) -> bool:
    """Every storage node and output shows STORED at the end of the trial."""
    half = vdd / 2
    for node in cell.storage_nodes():
        high = value(values, f"{node}_end") > half
        if high != bool(cell.node_value(node, stored)):
            return False
    for pin in cell.outputs:
        level = value(values, f"{pin.lower()}_end")
        rail = vdd if cell.output_value(pin, stored) else 0.0
        if abs(level - rail) > OUTPUT_RAIL * vdd:
            return False
    return True


def pushed_out(cell: Cell, values: dict, start: float, reference: dict[str, float]) -> bool:
    """An output crossed late, or not at all, counting from START (the 50% point of the edge
    that its reference delay also starts from)."""
    for pin in cell.outputs:
        crossed = values.get(f"{pin.lower()}_cross")
        if crossed is None:
            return True
        if crossed - start > (1 + PUSHOUT) * reference[pin]:
            return True
    return False


def glitched(cell: Cell, values: dict, stored: int, vdd: float) -> bool:
    """An output that holds STORED moved more than GLITCH of VDD from its rail."""
    for pin in cell.outputs:
        worst = value(values, f"{pin.lower()}_worst")
        rail = vdd if cell.output_value(pin, stored) else 0.0
        if abs(worst - rail) > GLITCH * vdd:
            return True
    return False


def captured(cell: Cell, values: dict, new: int, start: float, reference: dict[str, float],
             vdd: float) -> bool:
    """A setup or pulse-width trial: the new value is stored and came out in time."""
    return in_state(cell, values, new, vdd) and not pushed_out(cell, values, start, reference)


def kept(cell: Cell, values: dict, old: int, vdd: float) -> bool:
    """A hold trial: the old value is kept and the outputs never glitched."""
    return in_state(cell, values, old, vdd) and not glitched(cell, values, old, vdd)
