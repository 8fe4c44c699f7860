"""Internal energy of an event, the way a Liberty file means it: the energy one event draws from
VDD over a window that starts at its input edge and ends a stated time after it, less the load
the supply charged (C VDD^2 for each output that rises), and less the supply current that still
flows at the window's end, taken over the whole window: the leakage of the new state, and in
this cell also the tail of every recent write.

The window ends ENERGY_AFTER after the later of the input ramp's end and the time each switching
output comes within SETTLED of its new rail (measured in the same run), so that the load has
stopped charging before the current at the end is read. Signoff's arcs decks take an event at
1 fF over 2 ns and a ramp and a half after its edge, and their figures are those of the current
at the window's end taken off; ENERGY_AFTER follows them. The split-gate buffers draw a tail for
microseconds after a write; it is not an event's energy, and `tail_trial` measures it apart, as
current.
"""

from persistcells.characterise import deck as decks
from persistcells.characterise.deck import Trial

ENERGY_AFTER = 2e-9     # after the input ramp and the outputs' settling, as signoff's arcs decks
SETTLED = 0.02          # an output has settled once within this share of VDD of its new rail:
                        # at 0.1 the 0.3 pF load still drew enough at the end to make energies negative
TAIL_TIMES = (0.1e-6, 1e-6, 10e-6, 30e-6)   # supply current after a write is read at these times
TAIL_SPAN = 0.1         # ... as the mean over the last tenth of the time before each
TAIL_STEP = 5e-9        # step cap of the tail's run: at 150 ns the charge 500 ns on read 5% low


def settled_measures(key: str, edges: dict, after: float, vdd: float) -> list[str]:
    """When each output of EDGES {pin: RISE or FALL} comes within SETTLED of its new rail."""
    out = []
    for pin, direction in edges.items():
        level = (1 - SETTLED) * vdd if direction == "RISE" else SETTLED * vdd
        out.append(decks.cross(key, f"{pin.lower()}_settled", decks.pin(pin), direction, level, after))
    return out


def window_lines(key: str, pins, start: float, ramp: float) -> list[str]:
    """Control lines that end the window as window_end() does, from the PIN_settled measures
    before them, and measure the supply's charge over it and its current at its end."""
    end = f"{key}_tend"
    lines = [f"let {end} = {decks.when(start + ramp + ENERGY_AFTER)}"]
    for pin in pins:
        later = f"({key}_{pin.lower()}_settled + {ENERGY_AFTER:g})"
        lines.append(f"let {end} = ({end} + {later} + abs({end} - {later})) / 2")
    return lines + [f"meas tran {key}_supply INTEG i(vvdd) FROM={decks.when(start)} TO=$&{end}",
                    f"meas tran {key}_end_current FIND i(vvdd) AT=$&{end}"]


def window_end(values: dict, pins, start: float, ramp: float) -> float:
    """ENERGY_AFTER after the later of the input ramp's end and each output's settling."""
    return max([start + ramp] + [values[f"{pin.lower()}_settled"] for pin in pins]) + ENERGY_AFTER


def internal(charge: float, end_current: float, length: float, vdd: float, charged_load: float) -> float:
    """Internal energy (J) of one event: CHARGE drawn from VDD over a window of LENGTH, less the
    current END_CURRENT that flows at its end over the whole window, less the load the supply
    charged."""
    return (charge - end_current * length) * vdd - charged_load * vdd ** 2


# the tail after a write, as current
def tail_trial(key: str, waves: dict, event: float) -> Trial:
    """A write at EVENT followed to the last of TAIL_TIMES, with the supply charge over the last
    TAIL_SPAN of the time before each."""
    trial = Trial(key, waves, 1e-15, event + TAIL_TIMES[-1], TAIL_STEP)
    trial.measures = [f"meas tran {key}_t{k} INTEG i(vvdd) FROM={event + t * (1 - TAIL_SPAN):.6g} "
                      f"TO={event + t:.6g}" for k, t in enumerate(TAIL_TIMES)]
    trial.marks["event"] = event
    return trial


def tail_currents(values: dict) -> list[float]:
    """Mean supply current (A, positive while drawn) before each of TAIL_TIMES."""
    return [-values[f"t{k}"] / (t * TAIL_SPAN) for k, t in enumerate(TAIL_TIMES)]
