"""Delay and transition tables of every arc on the slew by load grid, one trial per edge,
both outputs loaded alike (signoff's arcs check loads them so)."""

from persistcells.characterise import latch

# (related pin role, Liberty timing_type) of a latch's arcs
LATCH_ARCS = (("data", "combinational"), ("clock", "rising_edge"))


def latch_trials(cell, slews, loads, vdd):
    """Trials by key: D edges while transparent, and GATE rising on the other value; per
    slew index i, load index j and new value."""
    trials = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for new in (1, 0):
                for kind in ("d", "g"):
                    trials.append(latch.write_trial(cell, f"{kind}{i}x{j}x{new}", kind, slew, load, new, vdd))
    return trials


def sense(cell, pin, related_role):
    if related_role == "clock":
        return "non_unate"
    return "positive_unate" if cell.outputs[pin] == "IQ" else "negative_unate"


def latch_tables(cell, slews, loads, values):
    """The arcs as the Liberty writer takes them (ns), from the trials' values."""
    arcs = []
    for role, timing_type in LATCH_ARCS:
        prefix = "d" if role == "data" else "g"
        related = cell.data if role == "data" else cell.clock
        for pin in cell.outputs:
            name = pin.lower()
            arc = {"pin": pin, "related_pin": related, "timing_type": timing_type,
                   "timing_sense": sense(cell, pin, role)}
            for stored in (1, 0):
                edge = "rise" if cell.output_value(pin, stored) else "fall"
                arc[f"cell_{edge}"] = [[values[f"{prefix}{i}x{j}x{stored}"][f"{name}_delay"] * 1e9
                                        for j in range(len(loads))] for i in range(len(slews))]
                arc[f"{edge}_transition"] = [[values[f"{prefix}{i}x{j}x{stored}"][f"{name}_slew"] * 1e9
                                              for j in range(len(loads))] for i in range(len(slews))]
            arcs.append(arc)
    return arcs
