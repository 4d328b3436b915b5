# ============================================================================
# test_trim_sigma.py  three-sigma tap errors on known sample logs
# ============================================================================

import glob
import math
import os
import subprocess
import sys

import pytest

HERE    = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
CASES   = os.path.join(HERE, "cases", "trim_sigma")
sys.path.insert(0, BENCHES)
import trim_sigma  # noqa: E402

SCRIPT = os.path.join(BENCHES, "trim_sigma.py")


def logs(name):
    return sorted(glob.glob(os.path.join(CASES, name, "sample_*.txt")))


def run(arguments):
    return subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True)


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    output = tmp_path / "sigma.txt"
    done = run(["4", str(output)] + logs("known"))
    assert done.returncode == 0, done.stderr
    result = figures(output.read_text())

    # rise: worst 1, 2, 3 and 4 ns on tap 1, so mean 2.5 and sigma sqrt(5/3)
    sigma = math.sqrt(5 / 3)
    assert result["samples"] == 4
    assert result["rise_worst_mean_ns"] == pytest.approx(2.5, abs=1e-4)
    assert result["rise_worst_sigma_ns"] == pytest.approx(sigma, abs=1e-4)
    assert result["rise_worst_3sigma_ns"] == pytest.approx(2.5 + 3 * sigma, abs=1e-4)
    assert result["rise_tap_3sigma_ns"] == pytest.approx(2.5 + 3 * sigma, abs=1e-4)
    assert result["rise_tap_3sigma_tap"] == 1

    # fall: -2 ns on tap 8 in every sample, so its magnitude with no spread
    assert result["fall_worst_3sigma_ns"] == pytest.approx(2.0, abs=1e-4)
    assert result["fall_worst_sigma_ns"] == pytest.approx(0.0, abs=1e-4)
    assert result["fall_tap_3sigma_tap"] == 8
    assert result["tap8_fall_mean_ns"] == pytest.approx(-2.0, abs=1e-4)
    assert result["tap8_rise_mean_ns"] == pytest.approx(-0.2, abs=1e-4)
    assert result["tap3_fall_mean_ns"] == pytest.approx(0.2, abs=1e-4)
    assert result["tap1_rise_sigma_ns"] == pytest.approx(sigma, abs=1e-4)


# ----------------------------------------------------------------------------
# Worst tap in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, rise_tap, fall_tap", [("low_tap", 2, 7), ("high_tap", 7, 2)])
def test_worst_tap_either_order(case, rise_tap, fall_tap):
    samples = [trim_sigma.read_sample(path) for path in logs(case)]
    result = trim_sigma.statistics(samples)
    for edge, tap in (("rise", rise_tap), ("fall", fall_tap)):
        assert result[f"{edge}_worst_mean_ns"] == pytest.approx(1.0)
        assert result[f"{edge}_worst_3sigma_ns"] == pytest.approx(1.3)
        assert result[f"{edge}_tap_3sigma_ns"] == pytest.approx(1.3)
        assert result[f"{edge}_tap_3sigma_tap"] == tap
        assert result[f"tap{tap}_{edge}_mean_ns"] == pytest.approx(-1.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.txt", "missing.txt", "not_a_number.txt", "absent.txt"])
def test_bad_log_fails(tmp_path, name):
    output = tmp_path / "sigma.txt"
    done = run(["2", str(output), os.path.join(CASES, name)] + logs("known"))
    assert done.returncode == 1
    assert "error" in done.stderr
    assert not output.exists()


def test_too_few_samples_fail(tmp_path):
    output = tmp_path / "sigma.txt"
    done = run(["30", str(output)] + logs("known"))
    assert done.returncode == 1
    assert "at least 30" in done.stderr
    assert not output.exists()
