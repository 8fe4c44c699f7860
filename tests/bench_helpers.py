"""The environment that signoff gives a command bench, and the command run as signoff runs it,
for tests/test_toggle.py and tests/test_clkcap.py."""

import os
import stat
import sys
from pathlib import Path

from persistcells import benches, ngspice

REPO = Path(__file__).resolve().parents[1]
SCHEMATIC = REPO / "cells" / "hx_dfxp_1" / "hx_dfxp_1.spice"


def environment(monkeypatch, tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(ngspice.corners()["tt"]))
    for name, value in {"NETLIST": netlist, "HEADER": header, "VDD": 1.2, "CORNER": "tt",
                        "DIR": tmp_path / "runs"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def command(monkeypatch, capsys, module, cell="hx_dfxp_1"):
    monkeypatch.setattr(sys, "argv", [module.__name__, cell])
    code = benches.main(module.__name__.rsplit(".", 1)[1], module.measure)
    return code, capsys.readouterr()


def fake_ngspice(tmp_path, monkeypatch, line):
    """An ngspice on PATH that prints LINE and the kit's statistics line, and exits 0."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{line}'\necho 'Stack = 0 bytes.'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
