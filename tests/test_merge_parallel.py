# =============================================================================
# test_merge_parallel.py  merged units of an extracted netlist
# =============================================================================

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "merge_parallel")
SCRIPT = os.path.join(HERE, "..", "layout", "merge_parallel.py")


def run(source, target):
    return subprocess.run([sys.executable, SCRIPT, source, target], capture_output=True, text=True)


def devices(path):
    found = {}
    for line in open(path):
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:] if "=" in field))
    return found


def test_units_merge_and_dummies_drop(tmp_path):
    target = tmp_path / "merged.spice"
    result = run(os.path.join(CASES, "units.spice"), str(target))
    assert result.returncode == 0, result.stderr
    assert "1 units merged, 1 dummies dropped" in result.stdout
    found = devices(target)
    assert set(found) == {"X0", "X3", "X4"}
    nets, parameters = found["X0"]
    assert nets == ["a", "g", "vss", "vss", "sg13_lv_nmos"]
    assert float(parameters["w"]) == pytest.approx(0.6e-6)
    assert parameters["ng"] == "2"
    # X1 has a and vss the other way round, so its source area is X0's drain area
    assert float(parameters["ad"]) == pytest.approx(0.1e-12 + 0.3e-12)
    assert float(parameters["as"]) == pytest.approx(0.2e-12 + 0.4e-12)
    assert float(parameters["pd"]) == pytest.approx(1e-6 + 3e-6)
    assert float(found["X3"][1]["w"]) == pytest.approx(0.6e-6)
    assert found["X3"][1]["ng"] == "1"


def test_coupling_and_capacitors_kept(tmp_path):
    target = tmp_path / "merged.spice"
    assert run(os.path.join(CASES, "units.spice"), str(target)).returncode == 0
    text = target.read_text()
    assert "Cw0 a b 1e-16" in text
    assert "X4 a vss cap_cmim" in text


def test_garbled_value_fails(tmp_path):
    result = run(os.path.join(CASES, "garbled.spice"), str(tmp_path / "merged.spice"))
    assert result.returncode != 0
    assert "unreadable value" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(str(tmp_path / "absent.spice"), str(tmp_path / "merged.spice"))
    assert result.returncode != 0
