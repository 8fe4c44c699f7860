"""persistcells/liberty.py: the reader on small texts and on the kit's own files, the writer on
the characterisation files of tests/cases/liberty, read back by the reader, yosys and OpenSTA."""

import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from persistcells import liberty

CASES = Path(__file__).resolve().parent / "cases" / "liberty"
LATCH, FLOP = CASES / "latch.json", CASES / "flop.json"
TYP = "persistcells_typ_1p20V_25C"

SMALL = """/* a comment
   over two lines */
library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (inv) {
    area : 3.6288;
    pin (Y) {
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02, 0.03");
          values ( \\
            "1, 2, 3", \\
            "4, 5, 6" \\
          );
        }
      }
    }
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\\
               H - : - : N ";
    }
    latch (IQ,IQN) {
      enable : "GATE";
    }
  }
}
"""


def case(path):
    return json.loads(path.read_text())


def write_json(tmp_path, data, name="cell.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return str(path)


def write_typ(tmp_path, *cells):
    out = tmp_path / f"{TYP}.lib"
    liberty.write_file("tt", [str(c) for c in cells], str(out))
    return out


def flat(values):
    return [v for row in values for v in (row if isinstance(row, list) else [row])]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# reader

def test_parse_groups_attributes_and_complex():
    lib = liberty.parse(SMALL)
    assert (lib.kind, lib.args, lib.attrs["time_unit"]) == ("library", ["small"], "1ns")
    assert lib.complex == [("capacitive_load_unit", ["1", "pf"])]
    cell = liberty.find_cell(lib, "inv")
    assert cell.attrs["area"] == "3.6288" and cell.line == 6
    assert cell.children("latch")[0].args == ["IQ", "IQN"]
    table = cell.child("statetable", "CLK GATE")
    assert table.args == ["CLK GATE", "int_GATE"]
    assert table.attrs["table"].split() == ["L", "L", ":", "-", ":", "L", ",", "H", "-", ":", "-", ":", "N"]


def test_table_reads_two_and_one_dimensions():
    rise = liberty.find_cell(liberty.parse(SMALL), "inv").child("pin", "Y").groups[0].groups[0]
    assert liberty.table(rise) == ([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])
    lib = liberty.parse('library (x) { rise_power (p) { index_1 ("1, 2"); values ("0.5, 0.6"); } }')
    assert liberty.table(lib.groups[0]) == ([1.0, 2.0], None, [0.5, 0.6])


def test_table_of_wrong_shape_fails():
    text = SMALL.replace('"4, 5, 6"', '"4, 5"')
    rise = liberty.find_cell(liberty.parse(text), "inv").child("pin", "Y").groups[0].groups[0]
    with pytest.raises(liberty.LibertyError, match="line 12: cell_rise values are not 2 rows of 3"):
        liberty.table(rise)


def test_unbalanced_braces_fail_with_line():
    with pytest.raises(liberty.LibertyError, match=r"line 3: group library \(small\) is never closed"):
        liberty.parse(SMALL.rstrip()[:-1])
    with pytest.raises(liberty.LibertyError, match="line 31: '}' closes no group"):
        liberty.parse(SMALL + "}\n")


def test_statement_it_cannot_read_fails_with_line():
    with pytest.raises(liberty.LibertyError, match="line 7: cannot read the statement starting 'area'"):
        liberty.parse(SMALL.replace("area : 3.6288;", "area 3.6288;"))
    with pytest.raises(liberty.LibertyError, match="line 4: attribute time_unit: expected ';'"):
        liberty.parse(SMALL.replace('"1ns";', '"1ns"'))
    with pytest.raises(liberty.LibertyError, match="line 9: unterminated string"):
        liberty.parse(SMALL.replace('"!A";', '"!A;'))


def test_missing_file_fails_with_its_path(tmp_path):
    with pytest.raises(liberty.LibertyError, match="nothere.lib: cannot read"):
        liberty.read_file(str(tmp_path / "nothere.lib"))


def test_garbled_file_names_file_and_line(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.replace("area : 3.6288;", "area : ;"))
    with pytest.raises(liberty.LibertyError, match="garbled.lib: line 7: attribute area has no value"):
        liberty.read_file(str(path))


# the kit's files

def test_kit_typ_file_reads_whole():
    lib = liberty.read_file(liberty.kit_file("tt"))
    assert lib.args == ["sg13g2_stdcell_typ_1p20V_25C"]
    assert len(lib.children("cell")) == 84
    q = liberty.find_cell(lib, "sg13g2_dlhq_1").child("pin", "Q")
    slew, load, values = liberty.table(q.children("timing")[0].child("cell_rise", "TIMING_DELAY_7x7ds1"))
    assert values[0][:3] == [0.17648, 0.243252, 0.286767]
    assert len(values) == len(slew) == 7 and len(values[6]) == len(load) == 7


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_kit_index_of_every_corner(corner):
    index = liberty.kit_index(corner)
    assert index["slew"] == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert index["load"] == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert index["constraint"] == [0.0186, 0.51636, 1.263, 2.5074]


def test_kit_index_by_file_name_is_the_corner():
    assert liberty.kit_index("sg13g2_stdcell_slow_1p08V_125C.lib") == liberty.kit_index("ss")


def test_kit_that_is_not_there_fails():
    with pytest.raises(liberty.LibertyError, match="kit nokit: folder missing: .*nokit"):
        liberty.kit_index("tt", kit="nokit")


def test_cell_not_in_kit_fails():
    with pytest.raises(liberty.LibertyError, match="no cell sg13g2_nocell"):
        liberty.kit_index("tt", cell="sg13g2_nocell")


# writer

def test_written_library_reads_back_with_the_same_tables(tmp_path):
    lib = liberty.read_file(str(write_typ(tmp_path, LATCH)))
    data = case(LATCH)
    assert lib.args == [TYP]
    cell = liberty.find_cell(lib, "hx_dlxp_1")
    assert float(cell.attrs["area"]) == data["area"]
    for arc in data["delays"]:
        timing = [t for t in cell.child("pin", arc["pin"]).children("timing")
                  if t.attrs["related_pin"] == arc["related_pin"]]
        assert len(timing) == 1 and timing[0].attrs["timing_type"] == arc["timing_type"]
        for name in liberty.DELAY_TABLES:
            slew, load, values = liberty.table(timing[0].children(name)[0])
            assert (slew, load) == (data["index"]["slew"], data["index"]["load"])
            assert flat(values) == pytest.approx(flat(arc[name]), rel=1e-6)
    for arc in data["constraints"]:
        timing = [t for t in cell.child("pin", arc["pin"]).children("timing")
                  if t.attrs["timing_type"] == arc["timing_type"]]
        assert timing[0].attrs["related_pin"] == arc["related_pin"]
        for name in ("rise_constraint", "fall_constraint"):
            if name in arc:
                values = liberty.table(timing[0].children(name)[0])[2]
                assert flat(values) == pytest.approx(flat(arc[name]), rel=1e-6)
    leakage = [(g.attrs["when"], float(g.attrs["value"])) for g in cell.children("leakage_power")]
    assert leakage == [(e["when"], e["value"]) for e in data["leakage"]]


def test_power_groups_read_back(tmp_path):
    cell = liberty.find_cell(liberty.read_file(str(write_typ(tmp_path, LATCH))), "hx_dlxp_1")
    found = {}
    for pin in cell.children("pin"):
        for group in pin.children("internal_power"):
            key = (pin.args[0], group.attrs.get("related_pin"), group.attrs.get("when"))
            found[key] = [flat(liberty.table(group.children(n)[0])[2]) for n in ("rise_power", "fall_power")]
    expected = {(e["pin"], e.get("related_pin"), e.get("when")): [flat(e["rise_power"]), flat(e["fall_power"])]
                for e in case(LATCH)["power"]}
    assert found.keys() == expected.keys()
    for key, (rise, fall) in expected.items():
        assert found[key][0] == pytest.approx(rise, rel=1e-6) and found[key][1] == pytest.approx(fall, rel=1e-6)


def test_library_header_and_cell_attributes(tmp_path):
    path = write_typ(tmp_path, LATCH)
    text = path.read_text()
    assert text.startswith("/* Generated by persistcells/liberty.py from tests/cases/liberty/latch.json")
    assert f"   Command: python -m persistcells.liberty --corner tt --out {path} tests/cases/liberty/latch.json" in text
    assert "   Remake: make lib */" in text
    lib = liberty.parse(text)
    assert lib.attrs["default_max_transition"] == "2.5074" and lib.attrs["nom_voltage"] == "1.2"
    assert ("voltage_map", ["VDD", "1.2"]) in lib.complex and ("voltage_map", ["VSS", "0"]) in lib.complex
    assert lib.child("operating_conditions", TYP).attrs == {"process": "1", "temperature": "25", "voltage": "1.2"}
    assert not lib.children("wire_load")
    templates = {g.args[0] for g in lib.groups if g.kind.endswith("template")}
    assert templates == {"delay_template_7x7", "energy_template_7x7", "passive_energy_template_7",
                         "constraint_template_3x3", "mpw_template_3"}
    cell = liberty.find_cell(lib, "hx_dlxp_1")
    assert cell.child("pg_pin", "VDD").attrs == {"pg_type": "primary_power", "voltage_name": "VDD"}
    assert cell.child("pg_pin", "VSS").attrs == {"pg_type": "primary_ground", "voltage_name": "VSS"}
    assert cell.children("latch")[0].attrs == {"data_in": "D", "enable": "GATE"}
    for pin in cell.children("pin"):
        assert (pin.attrs["related_power_pin"], pin.attrs["related_ground_pin"]) == ("VDD", "VSS")
    gate, q = cell.child("pin", "GATE"), cell.child("pin", "Q_N")
    assert gate.attrs["clock"] == "true" and gate.attrs["max_transition"] == "2.5074"
    assert gate.attrs["capacitance"] == "0.00388"
    assert q.attrs["function"] == "IQN" and q.attrs["max_capacitance"] == "0.3"


def test_flop_and_latch_in_one_library(tmp_path):
    lib = liberty.read_file(str(write_typ(tmp_path, LATCH, FLOP)))
    flop = liberty.find_cell(lib, "hx_dfxp_1")
    assert flop.children("ff")[0].attrs == {"next_state": "D", "clocked_on": "CLK"}
    width = flop.child("pin", "CLK").children("timing")[0]
    assert width.attrs["timing_type"] == "min_pulse_width"
    assert liberty.table(width.children("fall_constraint")[0])[2] == [0.158, 0.249, 0.577]
    types = {t.attrs["timing_type"] for t in flop.child("pin", "D").children("timing")}
    assert types == {"setup_rising", "hold_rising"}


def test_slow_corner_names_and_conditions(tmp_path):
    data = case(LATCH)
    data["corner"] = "ss"
    lib = liberty.parse(liberty.write_library("ss", [write_json(tmp_path, data)]))
    assert lib.args == ["persistcells_slow_1p08V_125C"]
    assert (lib.attrs["nom_voltage"], lib.attrs["nom_temperature"]) == ("1.08", "125")


def test_unknown_corner_fails():
    with pytest.raises(liberty.LibertyError, match="unknown corner 'xx': .* has tt, ss, ff"):
        liberty.write_library("xx", [str(LATCH)])


def test_file_of_another_corner_fails():
    with pytest.raises(liberty.LibertyError, match="latch.json: corner: 'tt', the library is 'ff'"):
        liberty.write_library("ff", [str(LATCH)])


def mutated(tmp_path, change):
    data = case(LATCH)
    change(data)
    return write_json(tmp_path, data, "mutated.json")


@pytest.mark.parametrize("change, message", [
    (lambda d: d["delays"][0]["cell_rise"].pop(), r"delays\[0\].cell_rise: expected 7 rows \(one per slew\), found 6"),
    (lambda d: d["delays"][1]["fall_transition"][2].pop(), r"delays\[1\].fall_transition\[2\]: expected 7 values"),
    (lambda d: d["constraints"][0]["rise_constraint"].append([0.1, 0.1, 0.1]),
     r"constraints\[0\].rise_constraint: expected 3 rows"),
    (lambda d: d["constraints"][2]["rise_constraint"].pop(), r"constraints\[2\].rise_constraint: expected 3 values"),
    (lambda d: d["power"][4]["rise_power"].pop(), r"power\[4\].rise_power: expected 7 values \(one per slew\)"),
    (lambda d: d["inputs"]["D"]["rise_capacitance_range"].pop(), r"inputs.D.rise_capacitance_range: expected 2"),
])
def test_table_of_wrong_shape_is_refused(tmp_path, change, message):
    with pytest.raises(liberty.LibertyError, match=r"mutated.json: " + message):
        liberty.write_library("tt", [mutated(tmp_path, change)])


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("leakage"), "leakage: missing"),
    (lambda d: d["inputs"]["GATE"].pop("fall_capacitance"), "inputs.GATE.fall_capacitance: missing"),
    (lambda d: d["delays"][2].pop("cell_fall"), r"delays\[2\].cell_fall: missing"),
    (lambda d: d["index"].pop("constraint"), "index.constraint: missing"),
])
def test_missing_key_is_refused(tmp_path, change, message):
    with pytest.raises(liberty.LibertyError, match=r"mutated.json: " + message):
        liberty.write_library("tt", [mutated(tmp_path, change)])


def test_missing_area_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="mutated.json: area: missing"):
        liberty.write_library("tt", [mutated(tmp_path, lambda d: d.pop("area"))])
    with pytest.raises(liberty.LibertyError, match="mutated.json: area: None is not a number"):
        liberty.write_library("tt", [mutated(tmp_path, lambda d: d.update(area=None))])


def test_nan_is_refused(tmp_path):
    def change(d):
        d["delays"][3]["cell_rise"][4][5] = math.nan
    with pytest.raises(liberty.LibertyError,
                       match=r"mutated.json: delays\[3\].cell_rise\[4\]\[5\]: nan is not a finite number"):
        liberty.write_library("tt", [mutated(tmp_path, change)])
    with pytest.raises(liberty.LibertyError, match="cell_leakage_power: inf is not a finite number"):
        liberty.write_library("tt", [mutated(tmp_path, lambda d: d.update(cell_leakage_power=math.inf))])


def test_cli_fails_with_message_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / f"{TYP}.lib"
    bad = mutated(tmp_path, lambda d: d.pop("area"))
    assert liberty.main(["--corner", "tt", "--out", str(out), bad]) == 1
    assert "area: missing" in capsys.readouterr().err and not out.exists()
    assert liberty.main(["--corner", "tt", "--out", str(out), str(LATCH)]) == 0 and out.exists()


def test_yosys_and_opensta_read_it_without_a_warning(tmp_path):
    path = write_typ(tmp_path, LATCH, FLOP)
    yosys = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"],
                           capture_output=True, text=True, timeout=60)
    log = yosys.stdout + yosys.stderr
    assert yosys.returncode == 0, log
    assert not [l for l in log.splitlines() if "warning" in l.lower() or "error" in l.lower()], log
    assert "Imported 2 cell types from liberty file." in log

    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs [llength [get_lib_cells {TYP}/*]]\nexit\n")
    sta = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)],
                         capture_output=True, text=True, timeout=60)
    log = sta.stdout + sta.stderr
    assert sta.returncode == 0, log
    assert not [l for l in log.splitlines() if "warning" in l.lower() or "error" in l.lower()], log
    assert log.splitlines()[-1].strip() == "2", log


# the hold-analysis library

def early_case(tmp_path, scale=0.8, name="early.json"):
    data = case(LATCH)
    data["early_delays"] = json.loads(json.dumps(data["delays"]))
    for arc in data["early_delays"]:
        for table in liberty.DELAY_TABLES:
            arc[table] = [[v * scale for v in row] for row in arc[table]]
    data["history"] = {"early": "period"}
    return write_json(tmp_path, data, name)


def test_early_library_takes_the_early_delays_and_keeps_the_rest(tmp_path):
    path = early_case(tmp_path)
    main = liberty.parse(liberty.write_library("tt", [path]), "main")
    early = liberty.parse(liberty.write_library("tt", [path], early=True), "early")
    text = liberty.write_library("tt", [path], early=True)
    assert "read_liberty -min" in text and "shortest period its" in text
    for name, scale in (("cell_rise", 0.8), ("fall_transition", 0.8), ("rise_constraint", 1.0)):
        first = liberty.first_table(early.child("cell", "hx_dlxp_1"), name, lambda t: True)
        base = liberty.first_table(main.child("cell", "hx_dlxp_1"), name, lambda t: True)
        assert flat(liberty.table(first)[2]) == pytest.approx([v * scale for v in flat(liberty.table(base)[2])], rel=1e-5)


def test_early_delay_above_the_table_is_refused(tmp_path):
    path = early_case(tmp_path, scale=1.0)
    assert liberty.write_library("tt", [path], early=True)
    data = json.loads(Path(path).read_text())
    data["early_delays"][1]["cell_fall"][2][3] *= 1.0001
    with pytest.raises(liberty.LibertyError, match=r"early_delays\[1\].cell_fall\[2\]\[3\]: .* is above the delay table's"):
        liberty.write_library("tt", [write_json(tmp_path, data, "above.json")], early=True)


def test_early_library_without_early_delays_or_history_is_refused(tmp_path):
    with pytest.raises(liberty.LibertyError, match="latch.json: early_delays: missing"):
        liberty.write_library("tt", [str(LATCH)], early=True)
    data = json.loads(Path(early_case(tmp_path)).read_text())
    data["history"] = {"early": "recent"}
    with pytest.raises(liberty.LibertyError, match="history.early: 'recent' is not period"):
        liberty.write_library("tt", [write_json(tmp_path, data, "garbled.json")], early=True)
    data["history"] = {}
    with pytest.raises(liberty.LibertyError, match="history.early: missing"):
        liberty.write_library("tt", [write_json(tmp_path, data, "none.json")], early=True)
    data["early_delays"].pop()
    data["history"] = {"early": "period"}
    with pytest.raises(liberty.LibertyError, match="early_delays: 3 arcs, the delays have 4"):
        liberty.write_library("tt", [write_json(tmp_path, data, "short.json")], early=True)


def test_opensta_reads_the_early_library_without_a_warning(tmp_path):
    out = tmp_path / f"{TYP}_min.lib"
    liberty.write_file("tt", [early_case(tmp_path)], str(out), early=True)
    assert f"library ({TYP}_min)" in out.read_text()
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty -min {out}\nputs [llength [get_lib_cells {TYP}_min/*]]\nexit\n")
    sta = subprocess.run([tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    log = sta.stdout + sta.stderr
    assert sta.returncode == 0 and log.splitlines()[-1].strip() == "1", log
    assert not [line for line in log.splitlines() if "warning" in line.lower() or "error" in line.lower()], log
