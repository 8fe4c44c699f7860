#!/usr/bin/env python3
"""Run the hx_dlxp_1 schematic benches in ngspice and collect their `name = value` lines.

    python3 cells/hx_dlxp_1/bench/run.py hold_write --corners tt ss [--tstep 20e-12]
        hold_write.sp (transient: writes, holds, delays, levels) and hold_dc.sp (DC hold point)
    python3 cells/hx_dlxp_1/bench/run.py hit_d_side [--t-hit 10e-9]
        hit_d_side.sp: critical charge of each storage node after a write of 1, D equal or
        opposite during the hold, tt by default

Each ngspice run gets its own folder under --run-dir (default build/bench/hx_dlxp_1) and runs
through persistcells.ngspice: the deck there is the bench deck with the corner's models and
options, the netlist under test and the case parameters put in after its title line. A run fails
as that runner fails it (an ngspice error line, a failed, missing or garbled measure), and no run
starts if a folder on the kit's ngspice sourcepath holds a file that ngspice would read in place
of one of the netlist's relative includes. The first output line names ngspice, the date and the
netlist's fingerprint; figures follow as `CORNER.NAME = VALUE` in SI units (qcrit in fC).
"""

import argparse
import concurrent.futures
import datetime
import hashlib
import math
import re
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
REPO = BENCH.parents[2]
# run as a script, so the project's package is not on the path by itself
sys.path.insert(0, str(REPO))

from persistcells import ngspice  # noqa: E402
from persistcells.ngspice import NgspiceError  # noqa: E402

CELL_NETLIST = BENCH.parent / "hx_dlxp_1.spice"
CORNERS = ngspice.corners()
STORAGE = ("n1", "n2", "p1", "p2")


class BenchError(RuntimeError):
    pass


def includes(src: Path) -> list[str]:
    """The file names SRC .includes, as written."""
    out = []
    for line in src.read_text().splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".include":
            out.append(tok[1].strip("'\""))
    return out


def netlist_files(netlist: Path) -> list[Path]:
    """NETLIST and every file it .includes, recursively (paths relative to the including file)."""
    todo, done = [netlist.resolve()], []
    while todo:
        src = todo.pop()
        if src in done:
            continue
        done.append(src)
        todo.extend((src.parent / name).resolve() for name in includes(src))
    return done


def shadows(netlist: Path, folders: list[Path]) -> list[Path]:
    """Files in FOLDERS that ngspice would read in place of one of the netlist's relative
    .includes. ngspice 45 looks a relative name up in the working folder, the top deck's folder
    and the folders of its sourcepath before the including file's own folder (a decoy
    hx_half.spice in either of the first two was read instead of cells/parts/hx_half.spice), so
    such a file would change the circuit unseen."""
    found = []
    for src in netlist_files(netlist):
        for name in includes(src):
            if not Path(name).is_absolute():
                found += [f / name for f in folders if (f / name).exists()]
    return found


def fingerprint(netlist: Path) -> str:
    """sha256 over the netlist files, so each printed figure names the netlist it came from."""
    h = hashlib.sha256()
    for f in sorted(netlist_files(netlist)):
        h.update(f.name.encode() + b"\0" + f.read_bytes())
    return h.hexdigest()[:16]


def deck(bench: Path, corner: str, dut: Path, params: dict | None = None) -> str:
    """BENCH with the corner's models and options, the netlist DUT and PARAMS after its title."""
    title, _, body = bench.read_text().partition("\n")
    lines = [title, ngspice.header(CORNERS[corner]) + ngspice.OPTIONS, f".include {dut}"]
    lines += [f".param {k}={v}" for k, v in (params or {}).items()]
    return "\n".join(lines) + "\n" + body


def dut_for(args) -> Path:
    netlist = Path(args.netlist).resolve()
    files = " ".join(sorted(str(f.relative_to(netlist.parent.parent)) for f in netlist_files(netlist)))
    banner = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", banner)
    print(f"# {args.bench}: {version.group(0) if version else 'ngspice ?'},"
          f" {datetime.date.today()}, netlist {files} sha256:{fingerprint(netlist)}", flush=True)
    # a run folder holds only deck.sp and .spiceinit, but the kit's sourcepath is searched too
    shadowing = shadows(netlist, ngspice.source_folders())
    if shadowing:
        raise BenchError("would be read in place of the netlist's includes: "
                         + " ".join(map(str, shadowing)))
    return netlist


# hold_write

def hold_write_verdicts(v: dict[str, float], vdd: float) -> dict[str, int]:
    """Pass (1) / fail (0) for the three things the bench shows."""
    half = vdd / 2
    writes = all(f"{w}_{n}" in v for w in ("w1", "w0") for n in (*STORAGE, "q"))
    holds = (max(v["h0_n1_max"], v["h0_p1_max"], v["h0_q_max"]) < half
             and min(v["h0_n2_min"], v["h0_p2_min"], v["h0_qn_min"]) > half
             and min(v["h1_n1_min"], v["h1_p1_min"], v["h1_q_min"]) > half
             and max(v["h1_n2_max"], v["h1_p2_max"], v["h1_qn_max"]) < half)
    # rails: within 10 mV, after 300 ns of steady D and at the DC hold point
    lows = [v[k] for k in v if re.fullmatch(r"(h0(eq|op)_q|h1(eq|op)_qn|dc_h0(eq|op)_q|dc_h1(eq|op)_qn)", k)]
    highs = [v[k] for k in v if re.fullmatch(r"(h0(eq|op)_qn|h1(eq|op)_q|dc_h0(eq|op)_qn|dc_h1(eq|op)_q)", k)]
    rails = len(lows) == 8 and len(highs) == 8 and max(lows) < 0.01 and min(highs) > vdd - 0.01
    # the DC hold points must be the intended states (n-high above, p-low below VDD/2)
    dc_states = all(v[f"dc_{s}_nhigh"] > half and v[f"dc_{s}_plow"] < half
                    for s in ("h0eq", "h0op", "h1eq", "h1op"))
    return {"writes": int(writes), "holds": int(holds), "rails": int(rails),
            "dc_states": int(dc_states)}


def cmd_hold_write(args) -> int:
    dut = dut_for(args)
    benches = [BENCH / "hold_write.sp", BENCH / "hold_dc.sp"]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(ngspice.workers()) as pool:
        for corner in args.corners:
            for bench in benches:
                params = {"tstep": args.tstep} if bench.stem == "hold_write" else None
                job = ngspice.Job(deck(bench, corner, dut, params),
                                  Path(args.run_dir) / "hold_write" / corner / bench.stem)
                jobs[(corner, bench.stem)] = pool.submit(ngspice.run, job)
    failed = False
    for corner in args.corners:
        values, broken = {}, False
        for bench in benches:
            try:
                values.update(jobs[(corner, bench.stem)].result())
            except NgspiceError as err:
                print(f"{corner}.error = {err}", file=sys.stderr)
                broken = True
        failed |= broken
        if broken:
            continue
        for name in sorted(values):
            print(f"{corner}.{name} = {values[name]:.6g}")
        for name, ok in hold_write_verdicts(values, CORNERS[corner].vdd).items():
            print(f"{corner}.{name}_ok = {ok}")
            failed |= not ok
    return 1 if failed else 0


# hit_d_side

# D during the hold: equal to the stored 1, or opposite
D_CASES = {"equal": 1, "opposite": 0}


def hit_params(args, node: str | None, q: float, stored: int, dh: int) -> dict:
    p = {"st": stored, "dh": dh, "thit": args.t_hit, "tau_r": args.tau_r, "tau_d": args.tau_d,
         "tstep": args.tstep}
    p.update({f"q_{n}": (q if n == node else 0) for n in STORAGE})
    return p


def hit_run(args, dut: Path, tag: str, node: str | None, q: float, stored: int, dh: int):
    text = deck(BENCH / "hit_d_side.sp", args.corner, dut, hit_params(args, node, q, stored, dh))
    return ngspice.run(ngspice.Job(text, Path(args.run_dir) / "hit_d_side" / args.corner / tag))


CHECKS = ("c1", "c2", "c3", "c4", "c5")  # reads at thit + 5n 20n 100n 300n 1u, as in the deck


def near(run: dict, ref: dict, c: str, nodes, tol: float) -> bool:
    return all(abs(run[f"{n}_{c}"] - ref[f"{n}_{c}"]) <= tol for n in nodes)


def same_side(run: dict, ref: dict, c: str, half: float) -> bool:
    return all((run[f"{n}_{c}"] > half) == (ref[f"{n}_{c}"] > half) for n in STORAGE)


def rail_nodes(ref: dict, c: str, half: float) -> list[str]:
    """The nodes a state drives to a rail: its n-half node at 0 and its p-half node at 1."""
    return [n for n in STORAGE if (ref[f"{n}_{c}"] > half) == n.startswith("p")]


def first_lasting(test) -> str | None:
    """The first check time from which TEST holds at every later check, or None."""
    for i, c in enumerate(CHECKS):
        if all(test(d) for d in CHECKS[i:]):
            return c
    return None


def decide(run: dict, keep: dict, flip: dict, tol: float, half: float) -> dict:
    """Two verdicts, each 'kept', 'flipped' or 'undecided', with the check time it holds from.
    strict: all four storage nodes within TOL of the no-hit run (kept) or of the opposite-state
      run (flipped), from some check time to the last (1 us after the hit).
    logic: the two nodes the state drives to a rail (n-half 0, p-half 1) within TOL of that run
      and the two degraded nodes on its side of VDD/2; the degraded levels depend on how the node
      got there (a hit can leave n-high at 1.1 V where a write leaves 0.75 V) and creep for
      microseconds, so the strict rule can stay undecided for a state that is plainly set."""
    out = {}
    for rule in ("strict", "logic"):
        for verdict, ref in (("kept", keep), ("flipped", flip)):
            if rule == "strict":
                at = first_lasting(lambda c: near(run, ref, c, STORAGE, tol))
            else:
                at = first_lasting(lambda c: near(run, ref, c, rail_nodes(ref, c, half), tol)
                                   and same_side(run, ref, c, half))
            if at:
                out[rule] = (verdict, at)
                break
        else:
            out[rule] = ("undecided", CHECKS[-1])
    return out


def trial_verdict(v: dict) -> str:
    """The verdict a trial counts as: strict where it decides, else logic (maybe undecided)."""
    return v["strict"][0] if v["strict"][0] != "undecided" else v["logic"][0]


def bisect_qcrit(trial, lo: float, hi: float, steps: int) -> tuple:
    """Critical charge by log bisection of TRIAL (charge -> 'kept' / 'flipped' / 'undecided')
    between LO and HI: both ends first, then STEPS midpoints. Returns ('=', middle, kept, flipped)
    for a bracket, ('>', HI) if HI is kept, ('<', LO) if LO flips, and ('undecided', q) at the
    first undecided trial, which stops the search."""
    v_lo, v_hi = trial(lo), trial(hi)
    if "undecided" in (v_lo, v_hi):
        return ("undecided", lo if v_lo == "undecided" else hi)
    if v_hi == "kept":
        return (">", hi)
    if v_lo == "flipped":
        return ("<", lo)
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        v = trial(mid)
        if v == "undecided":
            return ("undecided", mid)
        if v == "flipped":
            hi = mid
        else:
            lo = mid
    # lo kept, hi flipped: report the geometric middle and the bracket
    return ("=", math.sqrt(lo * hi), lo, hi)


def bisect_case(args, dut: Path, node: str, dcase: str, refs: dict) -> dict:
    """Critical charge of NODE with D = DCASE during the hold of a stored 1; log bisection on
    the strict verdict where it decides, else on the logic verdict (both are recorded)."""
    dh = D_CASES[dcase]
    keep, flip = refs[(1, dh)], refs[(0, dh)]
    half = CORNERS[args.corner].vdd / 2
    trials = []

    def trial(q):
        run = hit_run(args, dut, f"{node}_{dcase}/q{q * 1e15:.4g}f", node, q, 1, dh)
        v = decide(run, keep, flip, args.tol, half)
        verdict = trial_verdict(v)
        trials.append((q, verdict, v, {k: run[k] for k in run if k.endswith(("_min", "_max", "_c5"))}))
        return verdict

    qcrit = bisect_qcrit(trial, args.q_lo, args.q_hi, args.steps)
    return {"node": node, "d": dcase, "trials": trials, "qcrit": qcrit}


def qcrit_line(prefix: str, qc: tuple) -> str:
    """The output line of one case. An undecided case prints no number, so that it cannot be
    read as a critical charge."""
    if qc[0] == "undecided":
        return f"{prefix}.qcrit_fc = undecided  # {fmt_q(qc)}"
    return f"{prefix}.qcrit_fc = {qc[1] * 1e15:.6g}  # {fmt_q(qc)}"


def undecided_cases(results: dict) -> list[str]:
    """NODE/D of every case whose search ended undecided; any one fails the run."""
    return [f"{k[0]}/{k[1]}" for k, r in results.items() if r["qcrit"][0] == "undecided"]


def fmt_q(qc) -> str:
    kind = qc[0]
    if kind == "=":
        return f"{qc[1] * 1e15:.4g} fC ({qc[2] * 1e15:.4g} to {qc[3] * 1e15:.4g})"
    if kind == "undecided":
        return f"undecided at {qc[1] * 1e15:.4g} fC"
    return f"{kind} {qc[1] * 1e15:.4g} fC"


def cmd_hit_d_side(args) -> int:
    dut = dut_for(args)
    refs = {}
    with concurrent.futures.ThreadPoolExecutor(ngspice.workers()) as pool:
        ref_jobs = {(st, dh): pool.submit(hit_run, args, dut, f"ref_st{st}_d{dh}", None, 0.0, st, dh)
                    for st in (1, 0) for dh in (1, 0)}
        for key, job in ref_jobs.items():
            refs[key] = job.result()
        # the no-hit runs must hold their states: checks n1 against VDD/2 at every check time
        half = CORNERS[args.corner].vdd / 2
        for (st, dh), r in refs.items():
            for c in CHECKS:
                if (r[f"n1_{c}"] > half) != bool(st) or (r[f"p1_{c}"] > half) != bool(st):
                    raise BenchError(f"no-hit run st={st} d={dh} lost its state at {c}")
        cases = [(n, d) for n in args.nodes for d in D_CASES]
        jobs = {c: pool.submit(bisect_case, args, dut, c[0], c[1], refs) for c in cases}
        results = {c: j.result() for c, j in jobs.items()}
    c = args.corner
    for (st, dh), r in sorted(refs.items()):
        for n in STORAGE:
            print(f"{c}.ref_st{st}_d{dh}.{n}_pre = {r[f'{n}_pre']:.6g}")
    runs = 0
    for (node, dcase), r in results.items():
        for q, verdict, v, ext in r["trials"]:
            print(f"{c}.{node}.d_{dcase}.trial q={q:.4e} -> {verdict}"
                  f" (strict {v['strict'][0]} from {v['strict'][1]}, logic {v['logic'][0]} from {v['logic'][1]})"
                  f" {node}_extreme={ext[node + ('_min' if node[0] == 'n' else '_max')]:.3f}"
                  f" at_1us: " + " ".join(f"{n}={ext[n + '_c5']:.3f}" for n in STORAGE))
        runs += len(r["trials"])
        print(qcrit_line(f"{c}.{node}.d_{dcase}", r["qcrit"]))
    print(f"{c}.runs = {runs + len(refs)}")
    print()
    print(f"| node | direction | D equal (1) qcrit | D opposite (0) qcrit |")
    print(f"|---|---|---|---|")
    for node in args.nodes:
        way = "pulled down" if node.startswith("n") else "pulled up"
        print(f"| {node} | {way} | {fmt_q(results[(node, 'equal')]['qcrit'])} "
              f"| {fmt_q(results[(node, 'opposite')]['qcrit'])} |")
    strict_open = [f"{k[0]}/{k[1]}" for k, r in results.items()
                   if any(v["strict"][0] == "undecided" for _, _, v, _ in r["trials"])]
    print(f"\n{c}.strict_undecided_cases = {len(strict_open)}  # {' '.join(strict_open)}")
    undecided = undecided_cases(results)
    if undecided:
        print(f"error = undecided cases: {' '.join(undecided)}", file=sys.stderr)
    return 1 if undecided else 0


# command line

def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run-dir", default=str(REPO / "build" / "bench" / "hx_dlxp_1"),
                    help="where the run folders go (under build/, which is never committed)")
    ap.add_argument("--netlist", default=str(CELL_NETLIST), help="netlist under test")
    sub = ap.add_subparsers(dest="bench", required=True)
    hw = sub.add_parser("hold_write", help="write, hold, levels, delays, static current")
    hw.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
    hw.add_argument("--tstep", type=float, default=20e-12, help="hold_write.sp's tran step cap, s")
    hd = sub.add_parser("hit_d_side", help="qcrit per storage node, D equal vs opposite")
    hd.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    hd.add_argument("--t-hit", type=float, default=10e-9, help="hit time, s (GATE falls at 5 ns)")
    hd.add_argument("--tau-r", type=float, default=200e-12)
    hd.add_argument("--tau-d", type=float, default=50e-12)
    hd.add_argument("--q-lo", type=float, default=1e-15)
    hd.add_argument("--q-hi", type=float, default=5e-12)
    hd.add_argument("--steps", type=int, default=8)
    hd.add_argument("--tol", type=float, default=0.05, help="decision window, V")
    hd.add_argument("--nodes", nargs="+", default=list(STORAGE), choices=STORAGE)
    hd.add_argument("--tstep", type=float, default=100e-12, help="tran step cap, s")
    args = ap.parse_args()
    try:
        return {"hold_write": cmd_hold_write, "hit_d_side": cmd_hit_d_side}[args.bench](args)
    except (BenchError, NgspiceError) as err:
        print(f"error = {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
