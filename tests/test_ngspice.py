"""persistcells/ngspice.py: the corner table, the header, the kit, the log checks and the value
parsing on small inputs, and real runs of small decks."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from persistcells import ngspice
from persistcells.ngspice import Job, NgspiceError

CASES = Path(__file__).resolve().parent / "cases" / "ngspice"
LOCKED = ngspice.LIMITS.read_text()
FAILED_LOG = (CASES / "failed_measure_ngspice.txt").read_text()
RC = 1e3 * 1e-12


# corner table

def test_corners_equal_the_locked_file():
    rows = {row["name"]: row for row in tomllib.loads(LOCKED)["corner"]}
    corners = ngspice.corners()
    assert sorted(corners) == sorted(rows) == ["ff", "ss", "tt"]
    for name, row in rows.items():
        corner = corners[name]
        assert (corner.process, corner.vdd, corner.temp) == (row["process"], row["vdd"], row["temp"])
        assert (corner.res, corner.cap, corner.hbt) == tuple(row.get(k, "typ") for k in ("res", "cap", "hbt"))


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit is 'nokit'"),
    ("[[corner]]", "[[corner]", "cannot read the corners"),
    ("vdd = 1.08\n", "", "corner ss: 'vdd'"),
])
def test_bad_limits_file_fails(tmp_path, old, new, message):
    assert old in LOCKED
    limits = tmp_path / "limits.toml"
    limits.write_text(LOCKED.replace(old, new, 1))
    with pytest.raises(NgspiceError, match=re.escape(message)):
        ngspice.corners(limits)


# header and kit

def test_header_of_ss():
    models = ngspice.kit_root() / "libs.tech" / "ngspice" / "models"
    assert ngspice.header(ngspice.corners()["ss"]).splitlines() == [
        f".lib {models}/cornerMOSlv.lib mos_ss",
        f".lib {models}/cornerMOShv.lib mos_ss",
        f".lib {models}/cornerRES.lib res_wcs",
        f".lib {models}/cornerCAP.lib cap_wcs",
        f".lib {models}/cornerHBT.lib hbt_wcs",
        f".lib {models}/cornerDIO.lib dio_ss",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        ".temp 125",
        ".param vdd=1.08",
    ]


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_every_header_section_is_in_its_file(name):
    for line in ngspice.header(ngspice.corners()[name]).splitlines():
        words = line.split()
        if words[0] == ".lib":
            sections = re.findall(r"^\.lib\s+(\S+)", Path(words[1]).read_text(), re.IGNORECASE | re.MULTILINE)
            assert words[2] in sections, line
        elif words[0] == ".include":
            assert Path(words[1]).is_file(), line


def test_kit_root_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        ngspice.kit_root()


def test_kit_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(NgspiceError, match="no libs.tech/ngspice/.spiceinit"):
        ngspice.kit_root()


def test_other_kit_fails():
    with pytest.raises(NgspiceError, match="kit nokit"):
        ngspice.kit_root("nokit")


def test_source_folders_of_the_spiceinit(tmp_path, monkeypatch):
    init = tmp_path / ngspice.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models /a/spice )\n"
                    "setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/models /b/spice )\n"
                    "*setcs sourcepath = ( /c )\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert ngspice.source_folders() == [tmp_path / ngspice.KIT / "models", Path("/a/spice"), Path("/b/spice")]


# log checks

def test_failed_measure_fails():
    with pytest.raises(NgspiceError, match="Error: measure  t_never"):
        ngspice.check_log(FAILED_LOG, 0, "t")


def test_failed_measure_passes_when_may_fail_names_it():
    ngspice.check_log(FAILED_LOG, 0, "t", frozenset({"t_never"}))
    with pytest.raises(NgspiceError, match="t_never"):
        ngspice.check_log(FAILED_LOG, 0, "t", frozenset({"t_ok"}))
    # may_fail excuses a failed measure only, not another error that names it
    with pytest.raises(NgspiceError, match="no such vector"):
        ngspice.check_log("Error: no such vector t_never\n", 0, "t", frozenset({"t_never"}))


def test_nonzero_exit_fails_with_a_clean_log():
    ngspice.check_log("a_meas = 1.0\n", 0, "t")
    with pytest.raises(NgspiceError, match="exit 1"):
        ngspice.check_log("a_meas = 1.0\n", 1, "t")


def test_names_from_measure_and_echo_lines():
    assert ngspice.expected_names((CASES / "failed_measure.sp").read_text()) == ["t_ok", "t_never"]
    assert ngspice.expected_names('.control\necho "Dc_Idd = $&i"\n.endc\n') == ["dc_idd"]


# value parsing

@pytest.mark.parametrize("line, value", [
    ("w0_n1               =  7.790768e-11 targ=  2.010291e-08 trig=  2.002500e-08", 7.790768e-11),
    ("dc_h0eq_idd = 8.0037E-08", 8.0037e-08),
    ("  a_meas = -1.5", -1.5),
    ("a_meas = 1.7976931348623157e308", 1.7976931348623157e308),
])
def test_value_line(line, value):
    name = line.split()[0]
    log = f"{line}\nStack = 0 bytes.\n"
    assert ngspice.parse_values(log, {name}, "t") == {name: value}


@pytest.mark.parametrize("line", ["a_meas = 2.7e-1O", "a_meas =", "a_meas = nan", "a_meas = --",
                                  "a_meas = 1e309"])
def test_garbled_value_fails(line):
    with pytest.raises(NgspiceError, match="garbled|not finite"):
        ngspice.parse_values(f"a_meas = 1.0\n{line}\n", {"a_meas"}, "t")


def test_two_copies_that_differ_fail():
    assert ngspice.parse_values("a_meas = 1.0\na_meas = 1.0\n", {"a_meas"}, "t") == {"a_meas": 1.0}
    with pytest.raises(NgspiceError, match="printed twice"):
        ngspice.parse_values("a_meas = 1.0\na_meas = 1.1\n", {"a_meas"}, "t")


def test_missing_value_fails_unless_may_fail_names_it():
    wanted = {"t_ok", "t_never"}
    with pytest.raises(NgspiceError, match="missing measures t_never"):
        ngspice.parse_values(FAILED_LOG, wanted, "t")
    got = ngspice.parse_values(FAILED_LOG, wanted, "t", frozenset({"t_never"}))
    assert got == {"t_ok": 7.344779e-10, "t_never": None}


# real runs

def rc_deck(ohms: str) -> str:
    title, _, body = (CASES / "rc_step.sp").read_text().partition("\n")
    return f"{title}\n{ngspice.OPTIONS}\n{body.replace('r=1k', f'r={ohms}', 1)}"


def test_run_gives_the_rc_delay(tmp_path):
    folder = tmp_path / "one"
    folder.mkdir()
    (folder / "stale.spice").write_text("* left by an earlier run\n")
    values = ngspice.run(Job(rc_deck("1k"), folder))
    assert values["t_half"] == pytest.approx(math.log(2) * RC, rel=0.01)
    assert sorted(p.name for p in folder.iterdir()) == [".spiceinit", "deck.sp", "ngspice.log"]


def test_run_all_keeps_the_order_of_the_jobs(tmp_path):
    jobs = [Job(rc_deck("2k"), tmp_path / "two"), Job(rc_deck("1k"), tmp_path / "one")]
    results = ngspice.run_all(jobs, processes=2)
    assert [v["t_half"] for v in results] == pytest.approx([math.log(2) * 2 * RC, math.log(2) * RC], rel=0.01)


def test_run_of_a_failed_measure(tmp_path):
    deck = (CASES / "failed_measure.sp").read_text()
    with pytest.raises(NgspiceError, match="t_never"):
        ngspice.run(Job(deck, tmp_path / "strict"))
    values = ngspice.run(Job(deck, tmp_path / "allowed", may_fail=("t_never",)))
    assert values["t_never"] is None and values["t_ok"] == pytest.approx(7.344779e-10, rel=1e-6)


@pytest.mark.parametrize("deck, message", [("unknown_subckt.sp", "unknown subckt"),
                                           ("syntax_error.sp", "exit 1")])
def test_bad_deck_fails(tmp_path, deck, message):
    with pytest.raises(NgspiceError, match=message):
        ngspice.run(Job((CASES / deck).read_text(), tmp_path / "run"))


def test_run_all_raises_after_every_run_has_ended(tmp_path):
    jobs = [Job((CASES / "unknown_subckt.sp").read_text(), tmp_path / "bad"),
            Job(rc_deck("1k"), tmp_path / "good")]
    with pytest.raises(NgspiceError, match="unknown subckt"):
        ngspice.run_all(jobs, processes=2)
    assert "t_half" in (tmp_path / "good" / "ngspice.log").read_text()
