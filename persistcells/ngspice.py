"""ngspice runs for the project's benches and the characteriser.

Each run gets its own folder (under build/), holding the deck, the kit's .spiceinit and the
log. ngspice runs in batch mode with one thread; run_all() keeps one run going per core. A run
fails on a non-zero exit, on any ngspice line that reports an error, on a failed measure, and on
a wanted `name = value` line that is missing, garbled or printed twice with two values.

The corner header is written as signoff writes it for its models checks: the kit's corner
libraries for MOS, resistors, capacitors, HBTs and diodes, the bond-pad models, the seed, the
temperature and `.param vdd`, read from the locked corner table.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
REPO = Path(__file__).resolve().parents[1]
LIMITS = REPO / "signoff" / "persistcells.limits.toml"

# transient options as in signoff's models decks, so both simulate alike
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.14e-09"

ERROR_RE = re.compile(r"error|failed|timestep too small|singular matrix|no such vector|"
                      r"could not find|unknown subckt|fatal|aborted", re.IGNORECASE)
NAME_EQ_RE = re.compile(r"^(\w+)\s*=(.*)$")
MEAS_RE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE | re.MULTILINE)
ECHO_RE = re.compile(r"^\s*echo\s+\"?(\w+)\s+=", re.IGNORECASE | re.MULTILINE)
SOURCEPATH_RE = re.compile(r"^\s*setcs\s+sourcepath\s*=\s*\((.*)\)", re.MULTILINE)


class NgspiceError(RuntimeError):
    """A run that cannot be trusted, or a corner or kit that cannot be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(limits: Path = LIMITS) -> dict[str, Corner]:
    """The corners of the locked limits file, by name."""
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise NgspiceError(f"cannot read the corners of {limits}: {err}") from None
    if table.get("kit") != KIT:
        raise NgspiceError(f"{limits}: kit is {table.get('kit')!r}, the project simulates {KIT}")
    out = {}
    for row in table.get("corner", []):
        try:
            out[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]),
                                      float(row["temp"]), row.get("res", "typ"),
                                      row.get("cap", "typ"), row.get("hbt", "typ"))
        except (KeyError, ValueError) as err:
            raise NgspiceError(f"{limits}: corner {row.get('name', '?')}: {err}") from None
    if not out:
        raise NgspiceError(f"{limits}: no [[corner]]")
    return out


def kit_root(kit: str = KIT) -> Path:
    """The kit's folder under $PDK_ROOT; a missing variable or kit fails."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError(f"PDK_ROOT is not set: it must name the folder that holds {KIT}")
    if kit != KIT:
        raise NgspiceError(f"kit {kit}: the project simulates {KIT} only")
    path = Path(root) / kit
    if not (path / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise NgspiceError(f"{path}: no libs.tech/ngspice/.spiceinit; is {kit} installed there?")
    return path


def source_folders(kit: str = KIT) -> list[Path]:
    """The folders that the kit's .spiceinit adds to ngspice's sourcepath. ngspice 45 looks a
    relative .include up there before the including file's own folder."""
    path = kit_root(kit)
    init = (path / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    out = []
    for words in SOURCEPATH_RE.findall(init):
        for word in words.split():
            folder = Path(word.replace("$PDK_ROOT", str(path.parent)).replace("$PDK", kit))
            if word != "$sourcepath" and folder not in out:
                out.append(folder)
    return out


def header(corner: Corner, kit: str = KIT) -> str:
    """Model, temperature and supply lines of CORNER."""
    models = kit_root(kit) / "libs.tech" / "ngspice" / "models"
    p = corner.process
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} mos_{p}",
        f".lib {models / 'cornerMOShv.lib'} mos_{p}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}",
        f".lib {models / 'cornerDIO.lib'} dio_{p}",
        f".include {models / 'sg13g2_bondpad.lib'}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]) + "\n"


NODE_RE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def node_file(text: str) -> dict[str, float]:
    """Node name -> voltage of a file that `wrnodev` wrote."""
    out = {}
    for line in text.splitlines():
        line = line.strip()
        m = NODE_RE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise NgspiceError(f"garbled value in a node file: {line}") from None
        elif line and not line.startswith("*"):
            raise NgspiceError(f"unread line in a node file: {line}")
    if not out:
        raise NgspiceError("a node file holds no node")
    return out


def expected_names(deck: str) -> list[str]:
    """Lower-case names that DECK measures or echoes as `name = value`."""
    return [n.lower() for n in MEAS_RE.findall(deck) + ECHO_RE.findall(deck)]


def check_log(log: str, returncode: int, where: str, may_fail: frozenset = frozenset()) -> None:
    """Raise on a non-zero exit or a line that reports trouble. A failed measure named in
    MAY_FAIL is allowed: its two report lines name it."""
    bad = []
    for line in log.splitlines():
        # ngspice echoes the deck's title as "Circuit: TITLE"; a title may say "failed"
        if not ERROR_RE.search(line) or line.startswith("Circuit: "):
            continue
        words = set(re.findall(r"\w+", line.lower()))
        if "measure" in words or "meas" in words:
            if words & may_fail:
                continue
        bad.append(line.strip())
    if returncode != 0 or bad:
        raise NgspiceError(f"{where}: ngspice exit {returncode}: " + " | ".join(bad[:4]))


def parse_values(log: str, wanted: set[str], where: str,
                 may_fail: frozenset = frozenset()) -> dict[str, float | None]:
    """The `name = value` lines of LOG whose name is in WANTED. A wanted value that is no finite
    number fails, as does one printed twice with two values or one that is missing, unless
    MAY_FAIL names it (then it reads None)."""
    values: dict[str, float] = {}
    for line in log.splitlines():
        m = NAME_EQ_RE.match(line.strip())
        # ngspice's statistics lines look alike ("Stack = 0 bytes"): keep the deck's names
        if not m or m.group(1).lower() not in wanted:
            continue
        name, rest = m.group(1).lower(), m.group(2).split()
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            raise NgspiceError(f"{where}: garbled line: {line.strip()}") from None
        if not math.isfinite(value):
            raise NgspiceError(f"{where}: {name} is not finite: {line.strip()}")
        # batch mode prints a .meas block twice; both copies must agree
        if name in values and values[name] != value:
            raise NgspiceError(f"{where}: {name} printed twice with different values")
        values[name] = value
    missing = sorted(wanted - set(values) - may_fail)
    if missing:
        raise NgspiceError(f"{where}: missing measures {', '.join(missing)}")
    return {**{n: None for n in may_fail & wanted}, **values}


@dataclass
class Job:
    deck: str
    folder: Path
    wanted: tuple[str, ...] = ()
    may_fail: tuple[str, ...] = ()


def run(job: Job) -> dict[str, float | None]:
    """Run one deck in its folder; return its values."""
    kit = kit_root()
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(job.deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(kit.parent), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    where = f"{folder}/deck.sp"
    may_fail = frozenset(n.lower() for n in job.may_fail)
    check_log(log, proc.returncode, where, may_fail)
    wanted = set(job.wanted) if job.wanted else set(expected_names(job.deck))
    return parse_values(log, {n.lower() for n in wanted}, where, may_fail)


def workers() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def run_all(jobs: list[Job], processes: int | None = None, runner=None) -> list[dict[str, float | None]]:
    """Run JOBS side by side, one ngspice process per core, each by RUNNER (run unless given);
    results in the order of JOBS. The first failure is raised once every run has ended."""
    with concurrent.futures.ThreadPoolExecutor(processes or workers()) as pool:
        futures = [pool.submit(runner or run, job) for job in jobs]
        concurrent.futures.wait(futures)
    return [f.result() for f in futures]
