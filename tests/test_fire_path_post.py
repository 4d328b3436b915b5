# ============================================================================
# test_fire_path_post.py  reset edges, overlap and settling on known waveforms
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import fire_path_post  # noqa: E402
import damage  # noqa: E402
from bridge_signals import VDD, VDDH, gate_wave, logic_wave, sample, write_wrdata  # noqa: E402
from damage import spoil  # noqa: E402

POST = os.path.join(BENCHES, "fire_path_post.py")

PERIOD = 250e-9
FIRST  = 20e-9
STEP   = 0.1e-9
RESET  = FIRST + 2.25 * PERIOD
STOP   = RESET + 3 * PERIOD


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def firing(periods, reset=RESET, return_p=3e-9, return_n=5.5e-9):
    """Conduction changes of both legs firing whole periods, then a reset.

    return_p and return_n place the pMOS turn-off and nMOS turn-on of the
    leg that is active at the reset, after the reset.
    """
    changes = {"pa": [], "na": [], "pb": [], "nb": []}
    for number in range(periods):
        start = FIRST + number * PERIOD
        for leg, offset in (("a", 0.0), ("b", PERIOD / 2)):
            changes[f"n{leg}"] += [start + offset + 1e-9, start + offset + 123e-9]
            changes[f"p{leg}"] += [start + offset + 3e-9, start + offset + 121e-9]

    start = FIRST + periods * PERIOD
    if reset is not None and reset > start:
        leg = "a" if reset - start < PERIOD / 2 else "b"
        offset = 0.0 if leg == "a" else PERIOD / 2
        changes[f"n{leg}"] += [start + offset + 1e-9, reset + return_n]
        changes[f"p{leg}"] += [start + offset + 3e-9, reset + return_p]
    return changes


def build(changes, reset=RESET, release=FIRST / 2, stop=STOP):
    waves = {
        "pa": gate_wave("p", False, changes["pa"]),
        "na": gate_wave("n", True, changes["na"]),
        "pb": gate_wave("p", False, changes["pb"]),
        "nb": gate_wave("n", True, changes["nb"]),
        "rst_n": logic_wave(False, [release] + ([] if reset is None else [reset])),
    }
    return sample(waves, stop, STEP)


def clean(**arguments):
    return build(firing(2, **arguments))


def started(changes, stop=STOP, release=None, flip_flops=None):
    """A run begun under reset with leg A driven, its flip-flops at 1 until 1 ns."""
    waves = {
        "pa": gate_wave("p", True, changes["pa"]),
        "na": gate_wave("n", False, changes["na"]),
        "pb": gate_wave("p", False, changes["pb"]),
        "nb": gate_wave("n", True, changes["nb"]),
        "rst_n": logic_wave(False, [] if release is None else [release]),
    }
    for name in fire_path_post.STARTED:
        waves[name[2:-1]] = [(0.0, VDD), (1e-9, VDD), (1.5e-9, 0.0)]
    for name, points in (flip_flops or {}).items():
        waves[name] = points
    return sample(waves, stop, STEP)


def start_changes(return_p=2e-9, return_n=4.5e-9):
    return {"pa": [return_p], "na": [return_n], "pb": [], "nb": []}


def run_post(folder, columns=None, arguments=()):
    if columns is not None:
        write_wrdata(os.path.join(folder, fire_path_post.WAVEFORMS), columns)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST, *arguments], capture_output=True,
                          text=True, env=environment)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_clean_reset(tmp_path):
    figures = printed(run_post(tmp_path, clean()))
    assert figures["reset_edges"] == 0
    assert figures["reset_overlap_ns"] == 0.0
    assert figures["reset_settle_ns"] == pytest.approx(5.5, abs=0.01)
    assert figures["reset_dead_ns"] == pytest.approx(2.5, abs=0.01)


def test_settle_runs_to_the_later_edge_in_either_order():
    slow_p = fire_path_post.reset_figures(clean(return_p=7e-9, return_n=4e-9))
    assert slow_p["reset_settle_ns"] == pytest.approx(7.0, abs=0.01)
    assert slow_p["reset_overlap_ns"] == pytest.approx(3.0, abs=0.01)
    assert slow_p["reset_dead_ns"] == pytest.approx(-3.0, abs=0.01)
    assert slow_p["reset_edges"] == 0


def test_reset_in_b_half():
    reset = RESET + PERIOD / 2
    figures = fire_path_post.reset_figures(build(firing(2, reset=reset), reset=reset))
    assert figures["reset_edges"] == 0
    assert figures["reset_settle_ns"] == pytest.approx(5.5, abs=0.01)


def test_one_stray_edge_later():
    changes = firing(2)
    changes["nb"].append(RESET + 100e-9)
    figures = fire_path_post.reset_figures(build(changes))
    assert figures["reset_edges"] == 1
    assert figures["reset_overlap_ns"] == 0.0
    assert figures["reset_settle_ns"] == pytest.approx(5.5, abs=0.01)


def test_active_leg_firing_again_counts():
    changes = firing(2)
    changes["pa"] += [RESET + 200e-9, RESET + 210e-9]
    figures = fire_path_post.reset_figures(build(changes))
    assert figures["reset_edges"] == 2
    assert figures["reset_overlap_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["reset_settle_ns"] == pytest.approx(5.5, abs=0.01)


def test_edge_before_the_reset_is_not_counted():
    changes = firing(2)
    changes["nb"] += [RESET - 20e-9, RESET - 10e-9]
    assert fire_path_post.reset_figures(build(changes))["reset_edges"] == 0


def test_pulse_after_the_reset_overlaps_for_its_length():
    changes = firing(2)
    changes["pa"] += [RESET + 300e-9, RESET + 301.2e-9]
    figures = fire_path_post.reset_figures(build(changes))
    assert figures["reset_edges"] == 2
    assert figures["reset_overlap_ns"] == pytest.approx(1.2, abs=0.01)


def test_overlap_before_the_reset_is_not_counted():
    changes = firing(2)
    changes["na"][0] = FIRST + 5e-9
    figures = fire_path_post.reset_figures(build(changes))
    assert figures["reset_overlap_ns"] == 0.0


@pytest.mark.parametrize("return_overlap, stray_overlap", [(0.7e-9, 0.3e-9), (0.3e-9, 0.7e-9)])
def test_worst_overlap_of_both_legs_in_both_orders(return_overlap, stray_overlap):
    changes = firing(2, return_p=3e-9 + return_overlap, return_n=3e-9)
    changes["pb"] += [RESET + 400e-9, RESET + 400e-9 + stray_overlap]
    figures = fire_path_post.reset_figures(build(changes))
    assert figures["reset_overlap_ns"] == pytest.approx(0.7, abs=0.01)
    assert figures["reset_edges"] == 2


@pytest.mark.parametrize("a_settle, b_settle", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_latest_settle_of_two_active_legs_in_both_orders(a_settle, b_settle):
    changes = firing(2, return_p=a_settle - 2e-9, return_n=a_settle)
    start = FIRST + 2 * PERIOD
    changes["nb"] += [start + 1e-9, RESET + b_settle]
    changes["pb"] += [start + 3e-9, RESET + b_settle - 2e-9]
    figures = fire_path_post.reset_figures(build(changes))
    assert figures["reset_settle_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["reset_edges"] == 0


def test_window_ends_when_rst_n_rises_again():
    changes = firing(2)
    changes["nb"].append(STOP - 50e-9)
    columns = build(changes)
    columns["v(rst_n)"] = np.interp(columns["time"], *zip(*logic_wave(
        False, [FIRST / 2, RESET, STOP - 100e-9])))
    assert fire_path_post.reset_figures(columns)["reset_edges"] == 0


# ----------------------------------------------------------------------------
# Start under reset
# ----------------------------------------------------------------------------

def test_start_known_answer(tmp_path):
    figures = printed(run_post(tmp_path, started(start_changes()), ["--start"]))
    assert figures["start_edges"] == 0
    assert figures["start_overlap_ns"] == 0.0
    assert figures["start_settle_ns"] == pytest.approx(4.5, abs=0.01)
    assert figures["start_dead_ns"] == pytest.approx(2.5, abs=0.01)


def test_start_with_both_devices_on_overlaps_until_the_pmos_is_off():
    changes = {"pa": [1.5e-9], "na": [], "pb": [], "nb": []}
    columns = started(changes)
    columns["v(na)"] = np.full_like(columns["time"], VDDH)
    figures = fire_path_post.start_figures(columns)
    assert figures["start_overlap_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["start_settle_ns"] == pytest.approx(1.5, abs=0.01)
    assert figures["start_edges"] == 0


@pytest.mark.parametrize("a_settle, b_settle", [(4e-9, 9e-9), (9e-9, 4e-9)])
def test_start_latest_settle_of_two_legs_in_both_orders(a_settle, b_settle):
    changes = start_changes(return_p=a_settle - 2e-9, return_n=a_settle)
    columns = started(changes)
    columns["v(nb)"] = np.interp(columns["time"], *zip(*gate_wave("n", False, [b_settle])))
    figures = fire_path_post.start_figures(columns)
    assert figures["start_settle_ns"] == pytest.approx(9.0, abs=0.01)
    assert figures["start_edges"] == 0


def test_start_counts_a_later_pulse_of_the_other_leg():
    changes = start_changes()
    changes["pb"] += [200e-9, 202e-9]
    changes["nb"] += [199e-9, 203e-9]
    figures = fire_path_post.start_figures(started(changes))
    assert figures["start_edges"] == 4
    assert figures["start_overlap_ns"] == 0.0


def test_start_with_a_flip_flop_at_0_fails(tmp_path):
    columns = started(start_changes(), flip_flops={"xskip.gate_b": [(0.0, 0.0)]})
    assert failed(run_post(tmp_path, columns, ["--start"]))


def test_start_with_rst_n_high_fails(tmp_path):
    columns = started(start_changes())
    columns["v(rst_n)"] = np.full_like(columns["time"], VDD)
    assert failed(run_post(tmp_path, columns, ["--start"]))


def test_start_with_reset_released_early_fails(tmp_path):
    assert failed(run_post(tmp_path, started(start_changes(), release=300e-9), ["--start"]))


def test_start_with_no_leg_driven_fails(tmp_path):
    columns = started(start_changes())
    columns["v(pa)"] = np.full_like(columns["time"], VDDH)
    columns["v(na)"] = np.full_like(columns["time"], VDDH)
    assert failed(run_post(tmp_path, columns, ["--start"]))


def test_start_leg_that_never_returns_fails(tmp_path):
    assert failed(run_post(tmp_path, started(start_changes(return_p=2 * STOP)), ["--start"]))


@pytest.mark.parametrize("damage", damage.KINDS)
def test_start_damaged_file_fails(tmp_path, damage):
    columns = started(start_changes())
    if damage == "column":
        del columns["v(xskip.fire_c)"]
    path = tmp_path / fire_path_post.WAVEFORMS
    write_wrdata(path, columns)
    spoil(path, damage, 5000)
    assert failed(run_post(tmp_path, arguments=["--start"]))


# ----------------------------------------------------------------------------
# Runs that cannot be judged
# ----------------------------------------------------------------------------

def failed(result):
    return result.returncode != 0 and "=" not in result.stdout and result.stderr


def test_missing_file_fails(tmp_path):
    assert failed(run_post(tmp_path))


def test_missing_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, POST], capture_output=True, text=True,
                            env=environment)
    assert failed(result)


@pytest.mark.parametrize("damage", damage.KINDS)
def test_damaged_file_fails(tmp_path, damage):
    columns = clean()
    if damage == "column":
        del columns["v(nb)"]
    path = tmp_path / fire_path_post.WAVEFORMS
    write_wrdata(path, columns)
    spoil(path, damage, 5000)
    assert failed(run_post(tmp_path))


def test_run_without_reset_fails(tmp_path):
    assert failed(run_post(tmp_path, build(firing(10, reset=None), reset=None)))


def test_reset_with_no_leg_active_fails(tmp_path):
    idle = FIRST + 2 * PERIOD - 1e-9
    assert failed(run_post(tmp_path, build(firing(2, reset=idle), reset=idle)))


def test_run_ending_soon_after_the_reset_fails(tmp_path):
    assert failed(run_post(tmp_path, build(firing(2), stop=RESET + 300e-9)))


def test_leg_that_never_returns_to_rest_fails(tmp_path):
    stuck = clean(return_p=2 * STOP)
    assert failed(run_post(tmp_path, stuck))
