"""Verdicts on one constraint trial, from its measured values.

A trial passes when the cell ends in the intended state and its outputs were not disturbed on
the way:
- state: every storage node on its value's side of VDD/2 at the end of the trial (no section
  split), and every output within OUTPUT_RAIL of its rail;
- push-out: each output's 50% crossing comes no later than PUSHOUT beyond its reference delay,
  taken with the same slews when the constraint is far from binding;
- band (setup and a flop's hold): an output that a capture brings into the band within
  OUTPUT_RAIL of its rail never leaves it again by more than BAND_SLACK;
- glitch: an output that must hold never moves more than GLITCH of the supply from its rail;
  after a write in the trial, judged against a twin run with D held, it never leaves the band
  within OUTPUT_RAIL of its rail once there, unless the twin leaves it as far, and crosses VDD/2
  no more often than the twin.
"""

from persistcells.characterise.cell import Cell

OUTPUT_RAIL = 0.10   # of VDD
PUSHOUT = 0.10       # of the reference delay
GLITCH = 0.10        # of VDD
SAME_TIME = 1e-13    # s: two crossings this close are one
BAND_SLACK = 0.01    # of VDD: an output creeping to its rail may pass the band's edge this far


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


def left_band(cell: Cell, values: dict, new: int, vdd: float) -> bool:
    """An output, once in the band within OUTPUT_RAIL of the rail of NEW, left it by more than
    BAND_SLACK (P_band_worst: its furthest excursion from then on)."""
    for pin in cell.outputs:
        rail = vdd if cell.output_value(pin, new) else 0.0
        if abs(value(values, f"{pin.lower()}_band_worst") - rail) > (OUTPUT_RAIL + BAND_SLACK) * vdd:
            return True
    return False


def captured(cell: Cell, values: dict, new: int, start: float, reference: dict[str, float],
             vdd: float) -> bool:
    """A pulse-width trial: the new value is stored and came out in time."""
    return in_state(cell, values, new, vdd) and not pushed_out(cell, values, start, reference)


def captured_clean(cell: Cell, values: dict, new: int, start: float, reference: dict[str, float],
                   vdd: float) -> bool:
    """A setup or a flop's hold trial: captured() and no output left the band of its rail once
    there, so a write at the setup leaves a value that a hold can keep."""
    return captured(cell, values, new, start, reference, vdd) and not left_band(cell, values, new, vdd)


def kept(cell: Cell, values: dict, old: int, vdd: float) -> bool:
    """A hold trial: the old value is kept and the outputs never glitched."""
    return in_state(cell, values, old, vdd) and not glitched(cell, values, old, vdd)






def kept_as_twin(cell: Cell, values: dict, old: int, vdd: float) -> bool:
    """A hold trial after a write of OLD, judged against its twin with D held (values named
    twin_NAME): OLD is kept; once in the band within OUTPUT_RAIL of its rail, no output moves
    further from the rail (P_band_worst) than that band or the twin's furthest, by more than
    BAND_SLACK; and each output's last crossing of VDD/2 after the write (P_half_last) comes
    no later than its first or the twin's last, so D's move adds no logical glitch."""
    if not in_state(cell, values, old, vdd):
        return False
    for pin in cell.outputs:
        name = pin.lower()
        rail = vdd if cell.output_value(pin, old) else 0.0
        allowed = max(OUTPUT_RAIL * vdd, abs(value(values, f"twin_{name}_band_worst") - rail)) + BAND_SLACK * vdd
        if abs(value(values, f"{name}_band_worst") - rail) > allowed:
            return False
        first, last = values.get(f"{name}_half_first"), values.get(f"{name}_half_last")
        if first is None or last is None:
            return False
        twin = values.get(f"twin_{name}_half_last")
        if last > max(first, first if twin is None else twin) + SAME_TIME:
            return False
    return True
