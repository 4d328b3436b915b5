# =============================================================================
# test_channel_change_post.py  code-change figures on known waveforms
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import channel_signals as signals  # noqa: E402

POST = os.path.join(HERE, "..", "benches", "channel_change_post.py")

# channel_signals changes to code 7 at 21.7 periods
CHANGE = 21.7 * signals.PERIOD


def waves_with(after_tap=1e-9, pulse=3e-9, **options):
    """A channel run whose tap 0 rises after_tap before the change to code 7,
    and whose carrier puts a high pulse of the given width just after it."""
    waves = signals.build(**options)
    time = waves["time"]
    periods = int(round(time[-1] / signals.PERIOD)) + 1
    tap = CHANGE - after_tap
    phase = tap % signals.PERIOD
    tap_edges = [n * signals.PERIOD + phase + delta for n in range(periods)
                 for delta in (0.0, signals.PERIOD / 2)]
    waves["xdut.tap0"] = signals.render(time, tap_edges, False, signals.VDD)

    carrier_edges = [n * signals.PERIOD + delta for n in range(1, periods)
                     for delta in (0.0, signals.PERIOD / 2)]
    carrier_edges += [CHANGE + 2e-9, CHANGE + 2e-9 + pulse]
    waves["xdut.carrier"] = signals.render(time, carrier_edges, False, signals.VDD)
    return waves


def run(folder, waves):
    signals.write(os.path.join(folder, "channel.dat"), waves)
    return subprocess.run([sys.executable, POST, str(folder)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def figures(folder, waves):
    result = run(folder, waves)
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


# known answers

def test_change_after_tap_edge(tmp_path):
    found = figures(tmp_path, waves_with(after_tap=1e-9))
    assert found["change_after_tap_ns"] == pytest.approx(1.0, abs=0.02)
    later = figures(tmp_path, waves_with(after_tap=2.5e-9))
    assert later["change_after_tap_ns"] == pytest.approx(2.5, abs=0.02)


def test_pulse_width_and_size(tmp_path):
    narrow = figures(tmp_path, waves_with(pulse=3e-9))
    wide = figures(tmp_path, waves_with(pulse=6e-9))
    assert narrow["change_pulse_ns"] == pytest.approx(3.0, abs=0.05)
    assert wide["change_pulse_ns"] == pytest.approx(6.0, abs=0.05)
    assert narrow["change_runts"] == 0


def test_runt_counted(tmp_path):
    found = figures(tmp_path, waves_with(pulse=0.6e-9))
    assert found["change_runts"] == 1
    assert found["change_pulse_ns"] == pytest.approx(0.6, abs=0.05)


def test_fired_periods_after_change(tmp_path):
    found = figures(tmp_path, waves_with())
    assert found["fired_after_change"] == 8
    assert found["change_gate_edges"] == 0
    every = {n: 0 for n in range(13, 16)}
    every.update({n: 4 for n in range(18, 21)})
    every.update({n: 7 for n in range(22, 37)})
    assert figures(tmp_path, waves_with(fired=every))["fired_after_change"] == 15


def test_stray_gate_edge_after_change(tmp_path):
    found = figures(tmp_path, waves_with(stray_gate=CHANGE + 20e-9))
    assert found["change_gate_edges"] == 2


# broken inputs

def test_missing_tap_fails(tmp_path):
    waves = waves_with()
    del waves["xdut.tap0"]
    result = run(tmp_path, waves)
    assert result.returncode != 0
    assert "xdut.tap0" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "channel.dat").write_text("time v(vdd)\n0 1.2\n1e-9 oops\n")
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


def test_short_run_fails(tmp_path):
    waves = waves_with()
    keep = waves["time"] < 30 * signals.PERIOD
    result = run(tmp_path, {name: values[keep] for name, values in waves.items()})
    assert result.returncode != 0
    assert np.any(keep)
