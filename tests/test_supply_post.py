# =============================================================================
# test_supply_post.py  pad supply extremes, overlap and swing on known runs
# =============================================================================

import os
import re
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import damage  # noqa: E402
import supply_post  # noqa: E402
from bridge_signals import VDDH, gate_wave, sample, write_wrdata  # noqa: E402
from waveform import WaveformError  # noqa: E402

POST   = os.path.join(BENCHES, "supply_post.py")
PERIOD = 250e-9
FIRST  = 20e-9
STOP   = 3100e-9


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def firing(dead, overlap_at=None):
    """Both legs firing whole periods with one dead time on every edge.

    overlap_at turns the pMOS of leg A on that long before its nMOS is off,
    in the first period.
    """
    changes = {"pa": [], "na": [], "pb": [], "nb": []}
    for number in range(12):
        start = FIRST + number * PERIOD
        middle = start + PERIOD / 2
        changes["na"] += [start, middle + dead]
        changes["pa"] += [start + dead, middle]
        changes["nb"] += [middle, start + PERIOD + dead]
        changes["pb"] += [middle + dead, start + PERIOD]
    if overlap_at is not None:
        changes["pa"][0] = FIRST - overlap_at
    waves = {"pa": gate_wave("p", False, changes["pa"]),
             "na": gate_wave("n", True, changes["na"]),
             "pb": gate_wave("p", False, changes["pb"]),
             "nb": gate_wave("n", True, changes["nb"])}
    columns = sample(waves, STOP, 0.1e-9)
    time = columns["time"]
    phase = (time - FIRST) % PERIOD
    running = (time >= FIRST) & (time < FIRST + 12 * PERIOD)
    columns["v(outp)"] = np.where(running & (phase < PERIOD / 2), VDDH, 0.0)
    columns["v(outn)"] = np.where(running & (phase >= PERIOD / 2), VDDH, 0.0)
    return columns


def with_ripple(columns, dip_at, peak_at, dip=3.1, peak=3.5):
    time = columns["time"]
    vddh = np.full_like(time, VDDH)
    vddh = np.where(np.abs(time - dip_at) < 0.5e-9, dip, vddh)
    vddh = np.where(np.abs(time - peak_at) < 0.5e-9, peak, vddh)
    columns["v(vddh)"] = vddh
    return columns


def run_post(path):
    return subprocess.run([sys.executable, POST, str(path)], capture_output=True, text=True)


def figures_of(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("dip_at, peak_at", [(100e-9, 500e-9), (500e-9, 100e-9)])
def test_extremes_in_either_order(dip_at, peak_at):
    columns = with_ripple(firing(2e-9), dip_at, peak_at)
    assert supply_post.supply_extremes(columns) == (pytest.approx(3.1), pytest.approx(3.5))


def test_collapsed_pad_fails():
    columns = with_ripple(firing(2e-9), 100e-9, 500e-9, dip=0.0)
    with pytest.raises(WaveformError):
        supply_post.supply_extremes(columns)


def test_post_prints_known_figures(tmp_path):
    path = tmp_path / "supply_gates.txt"
    write_wrdata(path, with_ripple(firing(2e-9), 100e-9, 500e-9))
    result = run_post(path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["vddh_min_v"] == pytest.approx(3.1, abs=1e-4)
    assert figures["vddh_max_v"] == pytest.approx(3.5, abs=1e-4)
    assert figures["dead_time_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["overlap_ns"] == 0
    assert figures["swing_ratio"] == pytest.approx(2.0, abs=1e-3)


def test_post_sees_an_overlap(tmp_path):
    path = tmp_path / "supply_gates.txt"
    write_wrdata(path, with_ripple(firing(2e-9, overlap_at=1e-9), 100e-9, 500e-9))
    figures = figures_of(run_post(path).stdout)
    assert figures["overlap_ns"] == pytest.approx(1.0, abs=0.01)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "vddh_min_v" not in result.stdout


def test_post_fails_without_its_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, POST], capture_output=True, text=True, env=env)
    assert result.returncode != 0


@pytest.mark.parametrize("kind", damage.KINDS)
def test_damaged_file_fails(tmp_path, kind):
    path = tmp_path / "supply_gates.txt"
    columns = with_ripple(firing(2e-9), 100e-9, 500e-9)
    if kind == "column":
        del columns["v(vddh)"]
    write_wrdata(path, columns)
    damage.spoil(path, kind, 200)
    result = run_post(path)
    assert result.returncode != 0
    assert "vddh_min_v" not in result.stdout
