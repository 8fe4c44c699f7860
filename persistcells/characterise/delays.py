"""Delay and transition tables of every arc on the slew by load grid, one trial per edge,
both outputs loaded alike (signoff's arcs check loads them so)."""

from persistcells.characterise import kinds


def trials(cell, slews, loads, vdd):
    """Trials by key KIND I x J x NEW: per arc of the cell's kind, slew index i, load index j
    and new value."""
    stimuli = kinds.of(cell)
    out = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            for new in (1, 0):
                for kind, *_ in stimuli.arcs(cell):
                    out.append(stimuli.write_trial(cell, f"{kind}{i}x{j}x{new}", kind, slew, load, new, vdd))
    return out


def sense(cell, pin, q_sense):
    """Q's sense as given; Q_N's is the opposite where Q is unate."""
    if cell.outputs[pin] == "IQ" or q_sense == "non_unate":
        return q_sense
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[q_sense]


def tables(cell, slews, loads, values):
    """The arcs as the Liberty writer takes them (ns), from the trials' values."""
    arcs = []
    for kind, related, timing_type, q_sense in kinds.of(cell).arcs(cell):
        for pin in cell.outputs:
            name = pin.lower()
            arc = {"pin": pin, "related_pin": related, "timing_type": timing_type,
                   "timing_sense": sense(cell, pin, q_sense)}
            for stored in (1, 0):
                edge = "rise" if cell.output_value(pin, stored) else "fall"
                arc[f"cell_{edge}"] = [[values[f"{kind}{i}x{j}x{stored}"][f"{name}_delay"] * 1e9
                                        for j in range(len(loads))] for i in range(len(slews))]
                arc[f"{edge}_transition"] = [[values[f"{kind}{i}x{j}x{stored}"][f"{name}_slew"] * 1e9
                                              for j in range(len(loads))] for i in range(len(slews))]
            arcs.append(arc)
    return arcs
