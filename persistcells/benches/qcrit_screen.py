"""Whether the 5 pC screen of the qcrit bench misses a flip: every case after a write and every
pair at all five charges of the single-node ladder, at one corner, in signoff's environment.

    python -m persistcells.benches.qcrit_screen hx_dfxp_1

Prints the cases that flip at 5 pC (`screened`), those that flip at any of the charges
(`ladder`) and those that only a lower charge flips (`missed`); each missed case is also named
on the error stream. Not run by signoff: a study of the bench's search.
"""

import sys

from persistcells import benches
from persistcells.benches import qcrit


def missed(ladders: dict) -> list:
    """The cases that keep their state at the top charge but flip at a lower one."""
    top = qcrit.CHARGES[0]
    return [case for case, ladder in ladders.items() if ladder[top].verdict != "flipped"
            and any(outcome.verdict == "flipped" for outcome in ladder.values())]


def measure(cell: str) -> dict[str, float]:
    setting, tau = benches.setting("qcrit_screen", cell), qcrit.time_constants()
    bench = qcrit.Bench(qcrit.load_dut(cell, setting.netlist), setting, tau)
    every = qcrit.cases(bench.dut)
    bench.write_states()
    screened = every["after"] + every["pair"]
    ladders = bench.ladders([(case, q) for case in screened for q in qcrit.CHARGES])
    lost = missed(ladders)
    for case in lost:
        print(f"qcrit_screen_{cell}: missed: {case.kind}: {case.describe()}", file=sys.stderr)
    flips = sum(ladders[case][qcrit.CHARGES[0]].verdict == "flipped" for case in screened)
    return {"screened": flips, "ladder": flips + len(lost), "missed": len(lost)}


if __name__ == "__main__":
    sys.exit(benches.main("qcrit_screen", measure))
