#!/usr/bin/env python3
"""Run the hx_dlxp_1 schematic benches in ngspice and collect their `name = value` lines.

    python3 cells/hx_dlxp_1/bench/run.py hold_write --corners tt ss [--tstep 20e-12]
        hold_write.sp (transient: writes, holds, delays, levels) and hold_dc.sp (DC hold point)
    python3 cells/hx_dlxp_1/bench/run.py hit_d_side [--t-hit 10e-9]
        hit_d_side.sp: critical charge of each storage node after a write of 1, D equal or
        opposite during the hold, tt by default

Each ngspice run gets its own folder under --run-dir (default build/bench/hx_dlxp_1) holding the kit's
.spiceinit and the small include files the deck reads (corner.inc, dut.inc, case.inc), and runs
`ngspice -b DECK` there with PDK=ihp-sg13g2 ($PDK_ROOT required) and one thread, at most 3 runs
at once. A run fails on a non-zero exit, on any ngspice error line, on a failed measure, on a
measure that the deck names but did not print or printed as no number, and before it starts if
the run folder or bench/ holds a file that ngspice would read in place of one of the netlist's
relative includes. The first output line names ngspice, the date and the netlist's fingerprint; figures follow as
`CORNER.NAME = VALUE` in SI units (qcrit in fC).
"""

import argparse
import concurrent.futures
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

BENCH = Path(__file__).resolve().parent
CELL_NETLIST = BENCH.parent / "hx_dlxp_1.spice"
PDK = "ihp-sg13g2"

# name: (section of cornerMOSlv.lib, VDD in V, temperature in C), as the kit's Liberty corners
CORNERS = {
    "tt": ("mos_tt", 1.20, 25),
    "ss": ("mos_ss", 1.08, 125),
    "ff": ("mos_ff", 1.32, -40),
}
STORAGE = ("n1", "n2", "p1", "p2")
MAX_JOBS = 3

# ngspice output lines that mean the run is not to be trusted
ERROR_RE = re.compile(r"error|failed|timestep too small|singular matrix|no such vector|"
                      r"could not find|unknown subckt|fatal", re.IGNORECASE)
MEAS_LINE_RE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
ECHO_NAME_RE = re.compile(r"^\s*echo\s+\"?(\w+)\s+=", re.IGNORECASE | re.MULTILINE)
NAME_EQ_RE = re.compile(r"^(\w+)\s*=(.*)$")


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- netlist and run folders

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
    .includes. ngspice 45 looks a relative name up in the working folder and in the top deck's
    folder before the including file's folder (a decoy hx_half.spice in either was read
    instead of cells/parts/hx_half.spice), so such a file would change the circuit unseen."""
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


def pdk_root() -> Path:
    """The folder that holds the kit, from $PDK_ROOT: required, as for the rest of the project."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set: it must name the folder that holds the ihp-sg13g2 kit")
    return Path(root)


def prepare(workdir: Path, corner: str, dut: Path, params: dict | None = None) -> None:
    """Write the kit's .spiceinit, corner.inc, dut.inc and (if PARAMS) case.inc into WORKDIR."""
    section, vdd, temp = CORNERS[corner]
    workdir.mkdir(parents=True, exist_ok=True)
    shadowing = shadows(dut, [workdir, BENCH])
    if shadowing:
        raise BenchError(f"{workdir}: would be read in place of the netlist's includes: "
                         + " ".join(map(str, shadowing)))
    ngspice_dir = pdk_root() / PDK / "libs.tech" / "ngspice"
    shutil.copy(ngspice_dir / ".spiceinit", workdir / ".spiceinit")
    (workdir / "corner.inc").write_text(
        f"* corner {corner}: written by run.py\n"
        f".lib {ngspice_dir / 'models' / 'cornerMOSlv.lib'} {section}\n.param vdd={vdd}\n.temp {temp}\n")
    (workdir / "dut.inc").write_text(f"* netlist under test: written by run.py\n.include {dut}\n")
    if params is not None:
        (workdir / "case.inc").write_text(
            "* case parameters: written by run.py\n"
            + "".join(f".param {k}={v}\n" for k, v in params.items()))


def expected_names(deck: Path) -> list[str]:
    text = deck.read_text()
    return MEAS_LINE_RE.findall(text) + ECHO_NAME_RE.findall(text)


def check_log(log: str, returncode: int, where: str) -> None:
    """Raise BenchError on a non-zero exit or any ngspice line that means trouble."""
    bad = [ln.strip() for ln in log.splitlines() if ERROR_RE.search(ln)]
    if returncode != 0 or bad:
        raise BenchError(f"{where}: ngspice exit {returncode}: " + " | ".join(bad[:4]))


def parse_values(log: str, wanted: set[str], where: str) -> dict[str, float]:
    """The `name = value` lines of LOG whose name is in WANTED (lower case). A wanted name whose
    value is not a number fails, so a garbled line is never skipped; so does a wanted name that
    is missing or printed twice with different values."""
    values: dict[str, float] = {}
    for ln in log.splitlines():
        m = NAME_EQ_RE.match(ln.strip())
        # ngspice's own statistics lines look alike ("Stack = 0 bytes"): keep the deck's names
        if not m or m.group(1).lower() not in wanted:
            continue
        name, rest = m.group(1).lower(), m.group(2).split()
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            raise BenchError(f"{where}: garbled line: {ln.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is not finite: {ln.strip()}")
        # batch mode prints the measure block twice; both copies must agree
        if name in values and values[name] != value:
            raise BenchError(f"{where}: {name} printed twice with different values")
        values[name] = value
    missing = sorted(wanted - set(values))
    if missing:
        raise BenchError(f"{where}: missing measures {', '.join(missing)}")
    return values


def run_deck(deck: Path, workdir: Path) -> dict[str, float]:
    """Run DECK in WORKDIR; return its measures; raise BenchError on any ngspice trouble."""
    env = dict(os.environ, PDK=PDK, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / "ngspice.log").write_text(log)
    where = f"{deck.name} in {workdir}"
    check_log(log, proc.returncode, where)
    return parse_values(log, {n.lower() for n in expected_names(deck)}, where)


def dut_for(args) -> Path:
    netlist = Path(args.netlist).resolve()
    files = " ".join(sorted(str(f.relative_to(netlist.parent.parent)) for f in netlist_files(netlist)))
    ngspice = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", ngspice)
    print(f"# {args.bench}: {version.group(0) if version else 'ngspice ?'},"
          f" {datetime.date.today()}, netlist {files} sha256:{fingerprint(netlist)}", flush=True)
    return netlist


# ---------------------------------------------------------------- hold_write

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
    decks = [BENCH / "hold_write.sp", BENCH / "hold_dc.sp"]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(MAX_JOBS) as pool:
        for corner in args.corners:
            for deck in decks:
                wd = Path(args.run_dir) / "hold_write" / corner / deck.stem
                prepare(wd, corner, dut, {"tstep": args.tstep} if deck.stem == "hold_write" else None)
                jobs[(corner, deck.stem)] = pool.submit(run_deck, deck, wd)
    failed = False
    for corner in args.corners:
        values, broken = {}, False
        for deck in decks:
            try:
                values.update(jobs[(corner, deck.stem)].result())
            except BenchError as err:
                print(f"{corner}.error = {err}", file=sys.stderr)
                broken = True
        failed |= broken
        if broken:
            continue
        for name in sorted(values):
            print(f"{corner}.{name} = {values[name]:.6g}")
        for name, ok in hold_write_verdicts(values, CORNERS[corner][1]).items():
            print(f"{corner}.{name}_ok = {ok}")
            failed |= not ok
    return 1 if failed else 0


# ---------------------------------------------------------------- hit_d_side

# D during the hold: equal to the stored 1, or opposite
D_CASES = {"equal": 1, "opposite": 0}


def hit_params(args, node: str | None, q: float, stored: int, dh: int) -> dict:
    p = {"st": stored, "dh": dh, "thit": args.t_hit, "tau_r": args.tau_r, "tau_d": args.tau_d,
         "tstep": args.tstep}
    p.update({f"q_{n}": (q if n == node else 0) for n in STORAGE})
    return p


def hit_run(args, dut: Path, tag: str, node: str | None, q: float, stored: int, dh: int):
    wd = Path(args.run_dir) / "hit_d_side" / args.corner / tag
    prepare(wd, args.corner, dut, hit_params(args, node, q, stored, dh))
    return run_deck(BENCH / "hit_d_side.sp", wd)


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
    half = CORNERS[args.corner][1] / 2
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
    with concurrent.futures.ThreadPoolExecutor(MAX_JOBS) as pool:
        ref_jobs = {(st, dh): pool.submit(hit_run, args, dut, f"ref_st{st}_d{dh}", None, 0.0, st, dh)
                    for st in (1, 0) for dh in (1, 0)}
        for key, job in ref_jobs.items():
            refs[key] = job.result()
        # the no-hit runs must hold their states: checks n1 against VDD/2 at every check time
        half = CORNERS[args.corner][1] / 2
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


# ---------------------------------------------------------------- command line

def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run-dir", default=str(BENCH.parents[2] / "build" / "bench" / "hx_dlxp_1"),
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
    except BenchError as err:
        print(f"error = {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
