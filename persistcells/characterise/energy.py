"""Internal energy of an event: the energy drawn from VDD beyond what the same stimulus without
the event's own edge draws (its quiet twin), less C VDD^2 for each output whose load the supply
charges, integrated from the event's edge until the difference current is back near the new
state's leakage.

The twin takes out what the preparation draws: a flop's trials begin with a write, whose
split-gate buffers draw microamperes for microseconds afterwards. After a write the buffers
gated by the creeping degraded levels draw that current too, so each table point is simulated
only for its own window and the rest is added from one long run of the same event and one of
its twin: their cumulative charges are sampled at log-spaced times, and the difference counts as
back near from the first sample after which every later interval's mean difference current lies
within NEAR of the leakage.
"""

from persistcells.characterise.deck import Trial, Wave

NEAR = 1.0               # |I - I_leak| <= NEAR * I_leak
LONG_RUN = 20e-6         # simulated time of a long run after its event
LONG_STEP = 5e-9         # step cap: at 150 ns the charge 500 ns after a write read 5% low
SAMPLES = (1e-9, 2e-9, 3e-9, 5e-9, 7e-9, 10e-9, 15e-9, 20e-9, 30e-9, 50e-9, 70e-9, 100e-9,
           200e-9, 500e-9, 1e-6, 2e-6, 5e-6, 10e-6, 20e-6)


class EnergyError(RuntimeError):
    """An event whose supply current did not come back near its leakage in the long run."""


def long_trial(key: str, waves: dict, event: float, tmax: float = LONG_STEP) -> Trial:
    """The event at time EVENT followed for LONG_RUN, with the cumulative supply charge
    measured at every sample time."""
    trial = Trial(key, waves, 1e-15, event + LONG_RUN, tmax)
    trial.measures = [f"meas tran {key}_q{k} INTEG i(vvdd) FROM={event:.6g} TO={event + t:.6g}"
                      for k, t in enumerate(SAMPLES)]
    trial.marks["event"] = event
    return trial


def charges(values: dict) -> list[float]:
    """Charge drawn from VDD since the event at each sample time (positive)."""
    return [-values[f"q{k}"] for k in range(len(SAMPLES))]


def back_near(charge: list[float], leakage_current: float, where: str) -> int:
    """Index into (0, *SAMPLES) of the first time after which the mean current stays within
    NEAR of the leakage current to the end of the run; near only over the last interval is
    not enough."""
    if leakage_current <= 0:
        raise EnergyError(f"{where}: leakage current {leakage_current:.4g} A is not positive")
    times = (0.0, *SAMPLES)
    points = (0.0, *charge)
    near_from = None
    for k in range(1, len(times)):
        current = (points[k] - points[k - 1]) / (times[k] - times[k - 1])
        inside = abs(current - leakage_current) <= NEAR * leakage_current
        if inside and near_from is None:
            near_from = k - 1
        elif not inside:
            near_from = None
    if near_from is None or near_from >= len(SAMPLES) - 1:
        raise EnergyError(f"{where}: the supply current is not back near the leakage "
                          f"({leakage_current:.4g} A) within {LONG_RUN:g} s")
    return near_from


def cumulative(charge: list[float], t: float) -> float:
    """Charge since the event at time T, by linear interpolation between samples."""
    times = (0.0, *SAMPLES)
    points = (0.0, *charge)
    if not 0 <= t <= times[-1]:
        raise EnergyError(f"time {t:.4g} s is outside the long run")
    for k in range(1, len(times)):
        if t <= times[k]:
            share = (t - times[k - 1]) / (times[k] - times[k - 1])
            return points[k - 1] + share * (points[k] - points[k - 1])
    return points[-1]


class Tail:
    """The energy an event draws beyond leakage after a window of a given length."""

    def __init__(self, charge: list[float], leakage_current: float, vdd: float, where: str):
        self.charge, self.leakage, self.vdd = charge, leakage_current, vdd
        near = back_near(charge, leakage_current, where)
        self.end = (0.0, *SAMPLES)[near]

    def after(self, window: float) -> float:
        """Excess energy from WINDOW after the event to where the current is back near (J);
        zero when the window already reaches that far."""
        if window >= self.end:
            return 0.0
        excess = cumulative(self.charge, self.end) - cumulative(self.charge, window)
        return (excess - self.leakage * (self.end - window)) * self.vdd


def internal(charge: float, window: float, leakage_current: float, vdd: float,
             charged_load: float, tail: float) -> float:
    """Internal energy (J) of one event: CHARGE drawn from VDD over WINDOW, less leakage and
    the load the supply charged, plus the TAIL beyond the window."""
    return (charge - leakage_current * window) * vdd - charged_load * vdd ** 2 + tail


# each event beside the same stimulus without its own edge
def without_last_edge(waves: dict, pin: str) -> dict:
    """WAVES with the last edge of PIN's wave taken out."""
    quiet = {}
    for name, wave in waves.items():
        copy = Wave(wave.points[0][1])
        copy.points = list(wave.points[:-2] if name == pin else wave.points)
        if name == pin and len(wave.points) < 3:
            raise EnergyError(f"{pin} has no edge to take out")
        quiet[name] = copy
    return quiet


def baseline_trial(key: str, waves: dict, event: float, windows: list[float], tmax: float) -> Trial:
    """The supply charge of WAVES over each of WINDOWS from EVENT."""
    trial = Trial(key, waves, 1e-15, event + max(windows), tmax)
    trial.measures = [f"meas tran {key}_w{k} INTEG i(vvdd) FROM={event:.6g} TO={event + w:.6g}"
                      for k, w in enumerate(windows)]
    trial.marks["windows"] = list(windows)
    return trial


def window_charges(trial: Trial, values: dict) -> dict[float, float]:
    """Charge drawn from VDD (positive) over each window of a baseline trial, by window."""
    return {w: -values[f"w{k}"] for k, w in enumerate(trial.marks["windows"])}


def beyond(charge: list[float], quiet: list[float], leakage_current: float) -> list[float]:
    """The event's cumulative charge beyond its quiet twin's, with the leakage added back, so
    that Tail finds where the difference current is back near zero."""
    return [c - q + leakage_current * t for c, q, t in zip(charge, quiet, SAMPLES, strict=True)]


def internal_beyond(charge: float, quiet: float, vdd: float, charged_load: float, tail: float) -> float:
    """Internal energy (J) of one event: CHARGE drawn from VDD over its window beyond the QUIET
    twin's charge over the same window, less the load the supply charged, plus the TAIL."""
    return (charge - quiet) * vdd - charged_load * vdd ** 2 + tail
