"""The charge that a flop and its kit baseline draw through CLK over its swing, during the input
ramp, as a capacitance.

    python -m persistcells.benches.clkcap hx_dfxp_1
"""

import sys
import time

from persistcells import benches, ngspice
from persistcells.benches import BenchError, Flop, Setting
from persistcells.characterise.deck import Wave

WRITE = 1e-9                 # midpoint of the rising edge that writes the stored value
WRITE_HIGH = 1e-9
# a written p-low node needed about 10 ns to cross VDD/2 at ss in the schematic study of the section
SETTLE = 40e-9
TMAX = 10e-12
PROCESSES = None             # one ngspice run per core
EDGES = ("rise", "fall")
NETS = {"D": "d", "CLK": "clk", "Q": "q", "Q_N": "qn"}


def edge_times() -> dict[str, float]:
    """Midpoints of the measured edges, each after the state has settled."""
    rise = WRITE + WRITE_HIGH + SETTLE
    return {"rise": rise, "fall": rise + SETTLE}


def clock() -> Wave:
    """A write cycle, then the measured rising and falling edges."""
    wave, slew = Wave(0), benches.CLK_RAMP_2080
    for t in (WRITE, WRITE + WRITE_HIGH, *edge_times().values()):
        wave.edge(t, slew)
    return wave


def measures() -> list[str]:
    half = benches.CLK_RAMP / 2
    lines = []
    for edge, t in edge_times().items():
        lines += [f".meas tran q_{edge} FIND v(q) AT={t - half:.6g}",
                  f".meas tran charge_{edge} INTEG i(vclk) FROM={t - half:.6g} TO={t + half:.6g}"]
    return lines


def deck(flop: Flop, setting: Setting, stored: int) -> str:
    lines = benches.preamble(f"clkcap {flop.name}, D = {stored}", setting, flop)
    lines += [benches.instance(flop, NETS), f"vd d 0 {stored * setting.vdd:g}",
              f"vclk clk 0 pwl({clock().pwl(setting.vdd)})", f"cq q 0 {benches.Q_LOAD:g}",
              f".tran {TMAX / 10:g} {edge_times()['fall'] + benches.CLK_RAMP + 1e-9:.6g} 0 {TMAX:g}"]
    return "\n".join(lines + measures() + [".end", ""])


def check_stored(flop: Flop, values: dict[str, float], stored: int, vdd: float) -> None:
    """Q shows STORED as each measured edge starts."""
    for edge in EDGES:
        if (values[f"q_{edge}"] > vdd / 2) != bool(stored):
            raise BenchError(f"{flop.name}: Q is {values[f'q_{edge}']:.3g} V before the {edge} edge,"
                             f" so the flop does not store {stored}")


def capacitances(values: dict[str, float], stored: int, vdd: float) -> dict[str, float]:
    """Capacitance (F) of each measured edge by case name; the source supplies the charge of a
    rising edge, so its current into the source is negative then."""
    return {f"{edge}_{stored}": (-1 if edge == "rise" else 1) * values[f"charge_{edge}"] / vdd
            for edge in EDGES}


def figures(dut: dict[str, float], kit: dict[str, float]) -> dict[str, float]:
    """The printed figures in fF: the largest case of each flop, their ratio and every case."""
    ff, kit_ff = max(dut.values()) * 1e15, max(kit.values()) * 1e15
    out = {"ff": ff, "kit_ff": kit_ff, "ratio": ff / kit_ff}
    out |= {f"ff_{case}": c * 1e15 for case, c in dut.items()}
    return out | {f"kit_ff_{case}": c * 1e15 for case, c in kit.items()}


def measure(cell: str) -> dict[str, float]:
    setting = benches.setting("clkcap", cell)
    flops = {"dut": benches.dut(cell, setting.netlist), "kit": benches.baseline(cell)}
    runs = [(name, stored) for name in flops for stored in (0, 1)]
    jobs = [ngspice.Job(deck(flops[name], setting, stored), setting.folder / f"{name}_{stored}")
            for name, stored in runs]
    cases = {name: {} for name in flops}
    started = time.monotonic()
    for (name, stored), values in zip(runs, ngspice.run_all(jobs, PROCESSES)):
        check_stored(flops[name], values, stored, setting.vdd)
        cases[name] |= capacitances(values, stored, setting.vdd)
    print(f"clkcap_{cell}: {len(jobs)} runs in {time.monotonic() - started:.0f} s", file=sys.stderr)
    return figures(cases["dut"], cases["kit"])


if __name__ == "__main__":
    sys.exit(benches.main("clkcap", measure))
