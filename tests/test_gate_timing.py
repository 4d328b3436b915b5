# ============================================================================
# test_gate_timing.py  dead time, overlap and swing on known waveforms
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import gate_timing  # noqa: E402
import damage  # noqa: E402
from damage import spoil  # noqa: E402

VDDH = 3.3
RAMP = 0.2e-9
STEP = 0.01e-9


# ----------------------------------------------------------------------------
# Synthetic legs
# ----------------------------------------------------------------------------

def ramp_wave(time, start_level, edges):
    """Piecewise-linear wave from a level and (start, target) ramps of RAMP."""
    points_t, points_v = [time[0]], [start_level]
    level = start_level
    for begin, target in edges:
        points_t += [begin, begin + RAMP]
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def n_off_end(begin):
    """End of nMOS conduction for a falling gate ramp from VDDH at begin."""
    return begin + RAMP * (VDDH - gate_timing.THRESHOLD) / VDDH


def n_on_start(begin):
    return begin + RAMP * gate_timing.THRESHOLD / VDDH


def p_on_start(begin):
    """Start of pMOS conduction for a falling gate ramp from VDDH at begin."""
    return begin + RAMP * gate_timing.THRESHOLD / VDDH


def p_off_end(begin):
    return begin + RAMP * (VDDH - gate_timing.THRESHOLD) / VDDH


def leg(time, rise_dead, fall_dead, periods=3, period=100e-9):
    """Gates of one leg whose dead times are exactly the ones given."""
    p_edges, n_edges = [], []
    for k in range(periods):
        n_fall = 10e-9 + k * period
        p_fall = n_off_end(n_fall) + rise_dead - RAMP * gate_timing.THRESHOLD / VDDH
        p_rise = n_fall + period / 2
        n_rise = p_off_end(p_rise) + fall_dead - RAMP * gate_timing.THRESHOLD / VDDH
        n_edges += [(n_fall, 0.0), (n_rise, VDDH)]
        p_edges += [(p_fall, 0.0), (p_rise, VDDH)]
    return ramp_wave(time, VDDH, p_edges), ramp_wave(time, VDDH, n_edges)


def columns_for(a_dead, b_dead, outputs=None):
    time = np.arange(0.0, 320e-9, STEP)
    pa, na = leg(time, *a_dead)
    pb, nb = leg(time, *b_dead)
    columns = {"time": time, "v(pa)": pa, "v(na)": na, "v(pb)": pb,
               "v(nb)": nb, "v(vddh)": np.full_like(time, VDDH)}
    if outputs:
        columns["v(outp)"], columns["v(outn)"] = outputs(time)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# ----------------------------------------------------------------------------
# Dead time
# ----------------------------------------------------------------------------

def test_known_dead_times_by_edge():
    figures = gate_timing.driver_timing(columns_for((2.0e-9, 3.0e-9), (2.0e-9, 3.0e-9)))
    assert figures["dead_a_rise_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["dead_a_fall_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["dead_b_rise_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["dead_time_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["dead_time_max_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["overlap_ns"] == 0.0


def test_swapped_edges_are_told_apart():
    figures = gate_timing.driver_timing(columns_for((3.0e-9, 1.2e-9), (3.0e-9, 1.2e-9)))
    assert figures["dead_a_rise_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["dead_a_fall_ns"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("a_dead, b_dead", [
    ((1.5e-9, 2.5e-9), (2.5e-9, 2.5e-9)),
    ((2.5e-9, 2.5e-9), (1.5e-9, 2.5e-9)),
])
def test_worst_of_unequal_legs_in_both_orders(a_dead, b_dead):
    figures = gate_timing.driver_timing(columns_for(a_dead, b_dead))
    assert figures["dead_time_ns"] == pytest.approx(1.5, abs=0.02)
    assert figures["dead_time_max_ns"] == pytest.approx(2.5, abs=0.02)
    assert figures["dead_a_rise_ns"] == pytest.approx(a_dead[0] * 1e9, abs=0.02)
    assert figures["dead_b_rise_ns"] == pytest.approx(b_dead[0] * 1e9, abs=0.02)


@pytest.mark.parametrize("a_dead, b_dead", [
    ((2.0e-9, -0.5e-9), (2.0e-9, -0.3e-9)),
    ((2.0e-9, -0.3e-9), (2.0e-9, -0.5e-9)),
])
def test_overlap_is_measured_and_worst_taken(a_dead, b_dead):
    figures = gate_timing.driver_timing(columns_for(a_dead, b_dead))
    assert figures["overlap_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["dead_time_ns"] == pytest.approx(-0.5, abs=0.02)
    assert figures["dead_a_fall_ns"] == pytest.approx(a_dead[1] * 1e9, abs=0.02)


def test_leg_that_never_switches_fails():
    columns = columns_for((2.0e-9, 2.0e-9), (2.0e-9, 2.0e-9))
    columns["v(pb)"] = np.full_like(columns["time"], VDDH)
    columns["v(nb)"] = np.full_like(columns["time"], VDDH)
    with pytest.raises(gate_timing.WaveformError):
        gate_timing.driver_timing(columns)


def test_pmos_threshold_is_below_vddh():
    time = np.arange(0.0, 50e-9, STEP)
    vddh = np.full_like(time, VDDH)
    shallow = ramp_wave(time, VDDH, [(10e-9, VDDH - 0.3), (20e-9, VDDH)])
    deep = ramp_wave(time, VDDH, [(10e-9, VDDH - 0.5), (20e-9, VDDH)])
    assert gate_timing.turn_ons(time, shallow, vddh, "p", 0, 1) == []
    assert len(gate_timing.turn_ons(time, deep, vddh, "p", 0, 1)) == 1
    assert gate_timing.turn_ons(time, deep, vddh, "n", 0, 1) == []


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

def test_swing_ratio_of_full_and_half_bridge():
    def full(time):
        square = np.where((time % 100e-9) < 50e-9, VDDH, 0.0)
        return square, VDDH - square

    def half(time):
        square = np.where((time % 100e-9) < 50e-9, VDDH, 0.0)
        return square, np.zeros_like(time)

    assert gate_timing.swing_ratio(columns_for((2e-9, 2e-9), (2e-9, 2e-9), full),
                                   0, 300e-9) == pytest.approx(2.0, abs=1e-6)
    assert gate_timing.swing_ratio(columns_for((2e-9, 2e-9), (2e-9, 2e-9), half),
                                   0, 300e-9) == pytest.approx(1.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def test_powerup_counts_all_but_the_holding_turn_on():
    time = np.arange(0.0, 100e-9, STEP)
    vddh = np.clip(time / 20e-9, 0, 1) * VDDH
    held_p = vddh.copy()
    held_n = vddh.copy()
    assert gate_timing.powerup_edges(time, held_p, held_n, vddh, 100e-9) == 0

    glitch_p = held_p - np.where((time > 40e-9) & (time < 45e-9), 1.0, 0.0)
    glitch_n = held_n * np.where((time > 60e-9) & (time < 65e-9), 0.0, 1.0)
    assert gate_timing.powerup_edges(time, glitch_p, held_n, vddh, 100e-9) == 1
    assert gate_timing.powerup_edges(time, held_p, glitch_n, vddh, 100e-9) == 1
    assert gate_timing.powerup_edges(time, glitch_p, glitch_n, vddh, 50e-9) == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def run_command(*arguments):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "gate_timing.py"),
                           *arguments], capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "gates.txt"
    write_wrdata(path, columns_for((2.0e-9, 3.0e-9), (2.5e-9, 3.0e-9)))
    result = run_command(str(path))
    assert result.returncode == 0
    assert "dead_time_ns = 2.0" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run_command(str(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert "dead_time_ns" not in result.stdout


@pytest.mark.parametrize("damage", damage.KINDS)
def test_damaged_file_fails(tmp_path, damage):
    path = tmp_path / "gates.txt"
    columns = columns_for((2.0e-9, 3.0e-9), (2.0e-9, 3.0e-9))
    if damage == "column":
        del columns["v(nb)"]
    write_wrdata(path, columns)
    spoil(path, damage, 100)
    result = run_command(str(path))
    assert result.returncode != 0
    assert "dead_time_ns" not in result.stdout


def test_post_scripts_fail_without_waveforms(tmp_path):
    for script in ("driver_post.py", "driver_powerup_post.py"):
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        result = subprocess.run([sys.executable, os.path.join(BENCHES, script)],
                                capture_output=True, text=True, env=environment)
        assert result.returncode != 0
        assert "=" not in result.stdout
