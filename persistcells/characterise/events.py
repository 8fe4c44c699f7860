"""What the stimuli of every kind of cell share: the timing of edges that only prepare a state,
how long a trial runs after its edge, the measures of outputs and storage nodes, and the trial
of an input event that changes no output."""

from persistcells.characterise import deck as decks
from persistcells.characterise import energy
from persistcells.characterise.cell import Cell
from persistcells.characterise.deck import Trial
from persistcells.characterise.judge import OUTPUT_RAIL

PREP_SLEW = 0.05e-9  # edges that only set up a state
PREP_GAP = 2e-9      # between such edges, as signoff's arcs decks space them

# time from the write of a stored value to the edge that closes on it or overwrites it: the
# degraded levels creep for microseconds after a write, so the time matters
RECENT = 2e-9                     # the prepared writes' spacing, and the first sweep point
LATER = (5e-9, 20e-9, 200e-9)     # later writes of the delay sweep
HOLD_HISTORIES = (0.5e-9, 1e-9, RECENT, 5e-9)    # D's writes at which a hold is tried ...
HOLD_NEAR = (25e-12, 50e-12, 100e-12, 200e-12)  # ... beside these beyond the setup's own
GATE_HISTORIES = (RECENT,)         # a latch's writes by GATE at which a hold is tried
SWEEP = (RECENT, *LATER)          # writes of one delay point, bounded by the early delays
PAUSE = 100e-6                    # D held this long before a flop's edge: its slowest delays
FLOP_D_SET = (1e-9, 0.5e-9)       # D set this long before the edge of a flop in the sweep
WIDER = 1.001        # a pulse this much wider than its ramp at least
SETTLE_FIXED = 3e-9  # after the last edge, before the output has surely switched ...
SETTLE_PER_F = 60e3  # ... plus this many seconds per farad of load


def written_after(setup: float, histories: tuple[float, ...] = HOLD_HISTORIES) -> list[float]:
    """The times before the closing edge at which a hold is tried again with the kept value
    written by D, beyond SETUP, the hold's own search: HOLD_NEAR beyond it and HISTORIES."""
    return sorted({setup + d for d in HOLD_NEAR} | {h for h in histories if h > setup})


def settle(load: float) -> float:
    return SETTLE_FIXED + SETTLE_PER_F * load


def tmax(slew: float) -> float:
    return max(100e-12, decks.ramp(slew) / 4)


def output_edges(cell: Cell, stored: int) -> dict[str, str]:
    """RISE or FALL of each output when the cell comes to store STORED."""
    return {p: ("RISE" if cell.output_value(p, stored) else "FALL") for p in cell.outputs}


def output_measures(cell: Cell, key: str, trig: str, trig_dir: str, stored: int, after: float,
                    vdd: float) -> list[str]:
    out = []
    for p, direction in output_edges(cell, stored).items():
        name = p.lower()
        out.append(decks.delay(key, f"{name}_delay", decks.pin(trig), trig_dir, decks.pin(p),
                               direction, vdd / 2, after))
        out.append(decks.slew(key, f"{name}_slew", decks.pin(p), direction, vdd, after))
    return out


def band_level(cell: Cell, pin: str, stored: int, vdd: float) -> float:
    """The edge of the band within OUTPUT_RAIL of PIN's rail when the cell stores STORED."""
    return vdd * (1 - OUTPUT_RAIL if cell.output_value(pin, stored) else OUTPUT_RAIL)


def rail_measures(cell: Cell, key: str, stored: int, after: float, vdd: float) -> list[str]:
    """The time each output first enters the band of the rail of STORED after AFTER."""
    return [decks.cross(key, f"{p.lower()}_rail", decks.pin(p), direction, band_level(cell, p, stored, vdd), after)
            for p, direction in output_edges(cell, stored).items()]




def half_measures(cell: Cell, key: str, after: float, vdd: float) -> list[str]:
    """The first and last crossing of VDD/2 by each output after AFTER (P_half_first,
    P_half_last): the two are equal where it crosses once."""
    return [f"meas tran {key}_{p.lower()}_half_{which} WHEN {decks.pin(p)}={vdd / 2:.6g} CROSS={count} "
            f"TD={decks.when(after)}" for p in cell.outputs for which, count in (("first", "1"), ("last", "LAST"))]


def band_measures(cell: Cell, key: str, stored: int, after: float, stop: float, vdd: float) -> list[str]:
    """Each output's furthest excursion from the rail of STORED (P_band_worst) from the time it
    first enters the band of that rail after AFTER (P_band_in) to STOP; from STOP itself where it
    never does."""
    out = []
    for p, direction in output_edges(cell, stored).items():
        name, probe = f"{key}_{p.lower()}", decks.pin(p)
        kind = "MIN" if cell.output_value(p, stored) else "MAX"
        out += [f"let {name}_band_in = {decks.when(stop - 1e-12)}",
                f"meas tran {name}_band_in WHEN {probe}={band_level(cell, p, stored, vdd):.6g} CROSS=1 "
                f"TD={decks.when(after)}",
                f"meas tran {name}_band_worst {kind} {probe} FROM=$&{name}_band_in TO={decks.when(stop)}"]
    return out

def write_charges(cell: Cell, key: str, pin: str, start: float, slew: float, load: float, new: int,
                  vdd: float) -> tuple[float, list[str]]:
    """(tstop, measures) of a write that starts at START: the charge into PIN over the run that
    settle() bounds, and the supply's over the energy window, which ends ENERGY_AFTER past the
    switching outputs' settling and so may run past that bound."""
    settled = start + decks.ramp(slew) + settle(load)
    edges = output_edges(cell, new)
    measures = [decks.charge(key, "input", f"v{pin.lower()}", start, settled),
                *energy.settled_measures(key, edges, start - 1e-12, vdd),
                *energy.window_lines(key, edges, start, decks.ramp(slew))]
    return settled + energy.ENERGY_AFTER, measures


# constraints: the cell is judged by its final logical state, long after the last edge
CONSTRAINT_LOAD = 1e-15
FINAL_SETTLE = 20e-9


def state_measures(cell: Cell, key: str, at: float) -> list[str]:
    probes = decks.state_probes(cell)
    # FIND at the very end of a run can find nothing: read just before it
    return [decks.find(key, f"{name}_end", probe, at - 1e-12) for name, probe in probes]


def crossing_measures(cell: Cell, key: str, stored: int, after: float, vdd: float) -> list[str]:
    return [decks.cross(key, f"{p.lower()}_cross", decks.pin(p), direction, vdd / 2, after)
            for p, direction in output_edges(cell, stored).items()]


def glitch_measures(cell: Cell, key: str, stored: int, start: float, stop: float) -> list[str]:
    """The output's furthest excursion toward the other rail while it should hold."""
    return [decks.extreme(key, f"{p.lower()}_worst", decks.pin(p),
                          "MIN" if cell.output_value(p, stored) else "MAX", start, stop)
            for p in cell.outputs]


# input events: (name, parameters...), named d_... for the data pin
def event_key(event: tuple) -> str:
    """Trial key stem of an input event: ("d_rise", 1) -> "pdrise1"."""
    name, *params = event
    return "p" + name.replace("_", "") + "".join(str(p) for p in params)


def event_pin(cell: Cell, event: tuple) -> str:
    return cell.data if event[0].startswith("d_") else cell.clock


def pin_event_trial(key: str, pin: str, waves: dict, start: float, slew: float) -> Trial:
    """An input event on PIN whose edge starts at START, with the supply's charge over its
    energy window and the input's over the run."""
    tstop = start + decks.ramp(slew) + SETTLE_FIXED
    trial = Trial(key, waves, CONSTRAINT_LOAD, tstop, tmax(slew))
    trial.measures = [decks.charge(key, "input", f"v{pin.lower()}", start, tstop),
                      *energy.window_lines(key, [], start, decks.ramp(slew))]
    trial.marks.update(start=start, ramp=decks.ramp(slew))
    return trial
