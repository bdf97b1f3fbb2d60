import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELLS = CASES / "tar_cells.spice"


def convert(netlist, output):
    return subprocess.run(
        [sys.executable, str(ROOT / "agref" / "tar_spice.py"), "--cells", str(CELLS),
         str(netlist), str(output)],
        capture_output=True, text=True)


def small_netlist():
    return json.loads((CASES / "tar_small.json").read_text())


# KNOWN ANSWER

def test_small_netlist_gives_known_spice(tmp_path):
    result = convert(CASES / "tar_small.json", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "out.spice").read_text() == (CASES / "tar_small.spice").read_text()


# FAILURES

def test_unknown_cell_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["agref_tar"]["cells"]["_1_"]["type"] = "nokit_inv_1"
    (tmp_path / "in.json").write_text(json.dumps(netlist))
    result = convert(tmp_path / "in.json", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "unknown cell nokit_inv_1" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_missing_netlist_fails(tmp_path):
    result = convert(tmp_path / "absent.json", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "cannot read netlist" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    text = (CASES / "tar_small.json").read_text()
    (tmp_path / "in.json").write_text(text[: len(text) // 2])
    result = convert(tmp_path / "in.json", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "not JSON" in result.stderr


def test_wrong_structure_fails(tmp_path):
    netlist = small_netlist()
    del netlist["modules"]["agref_tar"]["cells"]["_3_"]["connections"]
    (tmp_path / "in.json").write_text(json.dumps(netlist))
    result = convert(tmp_path / "in.json", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "not a Yosys JSON netlist" in result.stderr


def test_constant_on_pin_fails(tmp_path):
    netlist = small_netlist()
    netlist["modules"]["agref_tar"]["cells"]["_3_"]["connections"]["A"] = ["1"]
    (tmp_path / "in.json").write_text(json.dumps(netlist))
    result = convert(tmp_path / "in.json", tmp_path / "out.spice")
    assert result.returncode == 1
    assert "must come from a tie cell" in result.stderr
