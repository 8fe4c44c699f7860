"""Average supply power of a flop and its kit baseline dividing by two, at three clock rates.

    python -m persistcells.benches.power hx_dfxp_1

Each flop's D is its Q_N and Q carries Q_LOAD. The clock runs WARMUP cycles, then COUNTED
cycles over which the charge drawn from VDD is integrated; power is that charge times VDD over
the counted time. A write's tail lasts microseconds in the hardened flop, so the figure depends
on the rate: it is reported at each of RATES beside the kit's.
"""

import sys
import time

from persistcells import benches, ngspice
from persistcells.benches import BenchError, Flop, Setting
from persistcells.characterise.deck import Wave

RATES = (500e6, 50e6, 5e6)   # clock rates, Hz
WARMUP = 4                   # cycles before the counted ones
COUNTED = 8                  # cycles whose supply charge is averaged
STEP_PER_PERIOD = 400        # step cap: the period over this
DIVIDER = {"D": "qn", "CLK": "clk", "Q": "q", "Q_N": "qn"}
PROCESSES = None             # one ngspice run per core


def label(rate: float) -> str:
    """500e6 -> '500mhz'."""
    return f"{rate / 1e6:g}mhz"


def cycle_start(period: float, k: int) -> float:
    """Start of cycle K (from 0), where its rising ramp starts; the first starts a ramp after 0."""
    return benches.CLK_RAMP + k * period


def clock(period: float) -> Wave:
    """WARMUP + COUNTED cycles, each rising at its start and falling half a period later."""
    wave = Wave(0)
    for k in range(WARMUP + COUNTED):
        rise = cycle_start(period, k) + benches.CLK_RAMP / 2
        wave.edge(rise, benches.CLK_RAMP_2080).edge(rise + period / 2, benches.CLK_RAMP_2080)
    return wave


def window(period: float) -> tuple[float, float]:
    """Start and end of the counted cycles."""
    return cycle_start(period, WARMUP), cycle_start(period, WARMUP + COUNTED)


def deck(flop: Flop, setting: Setting, rate: float) -> str:
    period = 1 / rate
    start, stop = window(period)
    lines = benches.preamble(f"power {flop.name} dividing by two at {label(rate)}", setting, flop)
    lines += [benches.instance(flop, DIVIDER), f"vclk clk 0 pwl({clock(period).pwl(setting.vdd)})",
              f"cq q 0 {benches.Q_LOAD:g}",
              f".ic v(q)=0 v(qn)={setting.vdd:g}",
              f".tran {period / STEP_PER_PERIOD / 10:g} {stop:.6g} 0 {period / STEP_PER_PERIOD:g}",
              f".meas tran charge INTEG i(vvdd) FROM={start:.6g} TO={stop:.6g}",
              # the divider must still divide over the counted cycles
              f".meas tran q_first FIND v(q) AT={start + period / 4:.6g}",
              f".meas tran q_second FIND v(q) AT={start + period * 5 / 4:.6g}"]
    return "\n".join(lines + [".end", ""])


def average_power(values: dict[str, float], rate: float, vdd: float, where: str) -> float:
    """Mean supply power (W) over the counted cycles from the charge that ngspice measured
    (negative while VDD supplies); a divider whose Q does not change between two cycles
    fails."""
    for name in ("charge", "q_first", "q_second"):
        if name not in values:
            raise BenchError(f"{where}: ngspice printed no {name}")
    if (values["q_first"] > vdd / 2) == (values["q_second"] > vdd / 2):
        raise BenchError(f"{where}: Q reads {values['q_first']:.3g} V and {values['q_second']:.3g} V "
                         "a cycle apart: not dividing")
    return -values["charge"] * vdd * rate / COUNTED


def figures(powers: dict[tuple[str, float], float], dut: str, kit: str) -> dict[str, float]:
    """uw_RATE, kit_uw_RATE and ratio_RATE for every rate."""
    out = {}
    for rate in RATES:
        mine, theirs = powers[(dut, rate)], powers[(kit, rate)]
        if theirs <= 0:
            raise BenchError(f"{kit} at {label(rate)}: power {theirs:.4g} W is not positive")
        out |= {f"uw_{label(rate)}": mine * 1e6, f"kit_uw_{label(rate)}": theirs * 1e6,
                f"ratio_{label(rate)}": mine / theirs}
    return out


def measure(cell: str) -> dict[str, float]:
    setting = benches.setting("power", cell)
    flops = [benches.dut(cell, setting.netlist), benches.baseline(cell)]
    runs = [(flop, rate) for flop in flops for rate in RATES]
    jobs = [ngspice.Job(deck(flop, setting, rate), setting.folder / f"{flop.name}_{label(rate)}")
            for flop, rate in runs]
    started = time.monotonic()
    results = ngspice.run_all(jobs, PROCESSES)
    print(f"power_{cell}: {len(jobs)} runs in {time.monotonic() - started:.0f} s", file=sys.stderr)
    powers = {(flop.name, rate): average_power(values, rate, setting.vdd, f"{flop.name} at {label(rate)}")
              for (flop, rate), values in zip(runs, results)}
    return figures(powers, flops[0].name, flops[1].name)


if __name__ == "__main__":
    sys.exit(benches.main("power", measure))
