# ============================================================================
# test_code_change_post.py  carrier pulses and gate edges on known waveforms
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import code_change_post  # noqa: E402
import damage  # noqa: E402
from bridge_signals import VDD, gate_wave, logic_wave, sample, write_wrdata  # noqa: E402
from damage import spoil  # noqa: E402
from waveform import WaveformError  # noqa: E402

POST = os.path.join(BENCHES, "code_change_post.py")

PERIOD   = 250e-9
FIRST    = 30e-9
TAP_STEP = 31.25e-9
DELAY    = 0.3e-9
CHANGE   = 1e-9
EDGE     = 50e-12
FIRE_OFF = FIRST + 94e-9
STOP     = FIRST + 7 * PERIOD + 10e-9
STEP     = 0.5e-9


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def tap(number):
    """Rising edge of tap 0 in period number."""
    return FIRST + number * PERIOD


def carrier_edges(high_pulse, low_pulse):
    """Carrier crossings of codes 0, 4, 7 and 0, changed in periods 4, 5 and 6.

    0 to 4 resets the carrier high_pulse after tap 0 set it, 4 to 7 sets it
    low_pulse after tap 0 reset it, and 7 to 0 resets it 1.6 ns after the
    change, so that it stays low for a period.
    """
    crossings = []
    for number in range(4):
        crossings += [tap(number) + DELAY, tap(number) + PERIOD / 2 + DELAY]
    crossings += [tap(4) + DELAY, tap(4) + DELAY + high_pulse]
    crossings += [tap(4) + PERIOD / 2 + DELAY, tap(5) + DELAY]
    crossings += [tap(5) + DELAY + low_pulse]
    crossings += [tap(5) + 3 * TAP_STEP + DELAY, tap(5) + 7 * TAP_STEP + DELAY]
    crossings += [tap(6) + CHANGE + 1.6e-9, tap(7) + DELAY]
    return crossings


def leg_changes():
    """Both legs firing periods 0 to 2, as the fire enable latency leaves them."""
    changes = {"pa": [], "na": [], "pb": [], "nb": []}
    for number in range(3):
        for leg, offset in (("a", 0.0), ("b", PERIOD / 2)):
            start = tap(number) + offset
            changes[f"n{leg}"] += [start + 1e-9, start + 123e-9]
            changes[f"p{leg}"] += [start + 3e-9, start + 121e-9]
    return changes


def run(high_pulse=0.9e-9, low_pulse=0.6e-9, legs=None, bumps=()):
    """Columns of a run; each bump (start, width, peak) adds a triangle to the carrier."""
    legs = legs or leg_changes()
    waves = {
        "tap0": logic_wave(False, [tap(n) + 0.2e-9 + k * PERIOD / 2
                                   for n in range(8) for k in (0, 1)], EDGE),
        "fire_en": logic_wave(True, [FIRE_OFF], 5e-9),
        "phase0": logic_wave(False, [tap(5) + CHANGE, tap(6) + CHANGE], 5e-9),
        "phase1": logic_wave(False, [tap(5) + CHANGE, tap(6) + CHANGE], 5e-9),
        "phase2": logic_wave(False, [tap(4) + CHANGE, tap(6) + CHANGE], 5e-9),
        "carrier": logic_wave(False, carrier_edges(high_pulse, low_pulse), EDGE),
        "pa": gate_wave("p", False, legs["pa"]),
        "na": gate_wave("n", True, legs["na"]),
        "pb": gate_wave("p", False, legs["pb"]),
        "nb": gate_wave("n", True, legs["nb"]),
    }
    for number, (start, width, peak) in enumerate(bumps):
        waves[f"bump{number}"] = [(0.0, 0.0), (start, 0.0), (start + width / 2, peak),
                                  (start + width, 0.0)]
    columns = sample(waves, STOP, STEP)
    for number in range(len(bumps)):
        columns["v(carrier)"] = columns["v(carrier)"] + columns.pop(f"v(bump{number})")
    return columns


def figures_of(columns):
    return code_change_post.change_figures(code_change_post.change_cases(columns))


def run_post(folder, columns=None):
    if columns is not None:
        write_wrdata(os.path.join(folder, code_change_post.WAVEFORMS), columns)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], capture_output=True, text=True,
                          env=environment)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


def failed(result):
    return result.returncode != 0 and " = " not in result.stdout and result.stderr


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    result = run_post(tmp_path, run())
    figures = printed(result)
    assert figures["pulse_0_to_4_ns"] == pytest.approx(0.9, abs=0.005)
    assert figures["pulse_4_to_7_ns"] == pytest.approx(0.6, abs=0.005)
    assert figures["pulse_7_to_0_ns"] == pytest.approx(31.25 + 1.0 + 1.6 - 0.3, abs=0.005)
    assert figures["change_pulse_ns"] == pytest.approx(0.6, abs=0.005)
    assert figures["change_edges"] == 0
    assert figures["carrier_runts"] == 0
    assert "worst change: code 4 to 7" in result.stdout


def test_cases_in_run_order():
    cases = code_change_post.change_cases(run())
    assert [(case["old"], case["new"]) for case in cases] == [(0, 4), (4, 7), (7, 0)]
    assert cases[0]["high"] and not cases[1]["high"]
    assert cases[1]["after_tap"] == pytest.approx(0.8e-9, abs=0.01e-9)


@pytest.mark.parametrize("high_pulse, low_pulse", [(0.4e-9, 0.7e-9), (0.7e-9, 0.4e-9)])
def test_worst_pulse_in_both_orders(high_pulse, low_pulse):
    figures = figures_of(run(high_pulse, low_pulse))
    assert figures["change_pulse_ns"] == pytest.approx(0.4, abs=0.005)
    assert figures["pulse_0_to_4_ns"] == pytest.approx(high_pulse * 1e9, abs=0.005)
    assert figures["pulse_4_to_7_ns"] == pytest.approx(low_pulse * 1e9, abs=0.005)


def test_gate_edges_after_a_change_count_and_firing_before_does_not():
    legs = leg_changes()
    legs["pb"] += [tap(5) + 50e-9, tap(5) + 60e-9]
    figures = figures_of(run(legs=legs))
    assert figures["edges_4_to_7"] == 2
    assert figures["edges_0_to_4"] == 0
    assert figures["change_edges"] == 2


def test_runt_below_half_vdd_is_counted_and_leaves_the_pulse():
    figures = figures_of(run(bumps=[(tap(6) + 100e-9, 0.3e-9, 0.45 * VDD)]))
    assert figures["carrier_runts"] == 1
    assert figures["change_pulse_ns"] == pytest.approx(0.6, abs=0.005)


def test_runt_across_half_vdd_is_a_runt_and_a_short_pulse():
    figures = figures_of(run(bumps=[(tap(6) + 100e-9, 0.4e-9, 0.7 * VDD)]))
    assert figures["carrier_runts"] == 1
    assert 0.0 < figures["pulse_7_to_0_ns"] < 0.2
    assert figures["change_pulse_ns"] == figures["pulse_7_to_0_ns"]


# ----------------------------------------------------------------------------
# Runs that cannot be judged
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert failed(run_post(tmp_path))


def test_missing_folder_fails():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    assert failed(subprocess.run([sys.executable, POST], capture_output=True, text=True,
                                 env=environment))


@pytest.mark.parametrize("damage", damage.KINDS)
def test_damaged_file_fails(tmp_path, damage):
    columns = run()
    if damage == "column":
        del columns["v(phase2)"]
    path = tmp_path / code_change_post.WAVEFORMS
    write_wrdata(path, columns)
    spoil(path, damage, 3000)
    assert failed(run_post(tmp_path))


def test_run_without_a_code_change_fails():
    columns = run()
    for name in code_change_post.PHASES:
        columns[name] = np.zeros_like(columns["time"])
    with pytest.raises(WaveformError):
        figures_of(columns)


def test_pin_left_between_levels_fails():
    columns = run()
    later = columns["time"] > tap(6) + 2 * CHANGE
    columns["v(phase2)"][later] = 0.5 * VDD
    with pytest.raises(WaveformError):
        figures_of(columns)


def test_fire_en_that_never_falls_fails():
    columns = run()
    columns["v(fire_en)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(WaveformError):
        figures_of(columns)


def test_change_while_fire_en_is_high_fails():
    columns = run()
    back = columns["time"] > tap(5)
    columns["v(fire_en)"][back] = VDD
    with pytest.raises(WaveformError):
        figures_of(columns)


def test_bridge_that_never_fired_fails():
    quiet = {"pa": [], "na": [], "pb": [], "nb": []}
    with pytest.raises(WaveformError):
        figures_of(run(legs=quiet))


def test_carrier_stuck_after_a_change_fails():
    columns = run()
    columns["v(carrier)"][columns["time"] > tap(5) + 7 * TAP_STEP + 1e-9] = VDD
    with pytest.raises(WaveformError):
        figures_of(columns)
