# =============================================================================
# test_channel_post.py  channel figures on waveforms with known answers
# =============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import channel_signals as signals  # noqa: E402
import channel_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

POST = os.path.join(HERE, "..", "benches", "channel_post.py")


def figures(folder, waves):
    signals.write(os.path.join(folder, "channel.dat"), waves)
    result = subprocess.run([sys.executable, POST, str(folder)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


# known answers

def test_clean_channel(tmp_path):
    found = figures(tmp_path, signals.build())
    assert found["cal_periods"] == pytest.approx(10.04, abs=0.01)
    assert found["phase_error_ns"] < 0.05
    assert found["fired_count"] == 8
    assert found["fired_error"] == pytest.approx(abs(8 / 15 - 0.5), abs=1e-6)
    assert found["skip_edges"] == 0
    assert found["early_edges"] == 0
    assert found["idd_ua"] == pytest.approx(150.0, rel=1e-3)
    assert found["overlap_ns"] == 0.0


def test_phase_error_sign_and_size(tmp_path):
    late = figures(tmp_path, signals.build(code_errors={4: 1.5e-9}))
    assert late["phase_error_ns"] == pytest.approx(1.5, abs=0.05)
    early = figures(tmp_path, signals.build(code_errors={7: -2.2e-9}))
    assert early["phase_error_ns"] == pytest.approx(2.2, abs=0.05)
    assert early["phase_error_outp_rise_code7_ns"] == pytest.approx(2.2, abs=0.05)
    assert early["phase_error_outp_rise_code4_ns"] < 0.05


def test_worst_code_in_both_orders(tmp_path):
    first = figures(tmp_path, signals.build(code_errors={4: 2.0e-9, 7: 0.5e-9}))
    second = figures(tmp_path, signals.build(code_errors={4: 0.5e-9, 7: 2.0e-9}))
    assert first["phase_error_ns"] == pytest.approx(2.0, abs=0.05)
    assert second["phase_error_ns"] == pytest.approx(2.0, abs=0.05)


def test_code_zero_error_moves_every_other_code(tmp_path):
    found = figures(tmp_path, signals.build(code_errors={0: 1.0e-9}))
    assert found["phase_error_ns"] == pytest.approx(1.0, abs=0.05)


def test_level_zero_all_fired(tmp_path):
    fired = {n: 0 for n in range(13, 16)}
    fired.update({n: 4 for n in range(18, 21)})
    fired.update({n: 7 for n in range(22, 38)})
    found = figures(tmp_path, signals.build(fired=fired, level=0))
    assert found["fired_count"] == 15
    assert found["fired_error"] == pytest.approx(0.0, abs=1e-9)


def test_stray_edges(tmp_path):
    before = figures(tmp_path, signals.build(stray_gate=5 * signals.PERIOD))
    assert before["early_edges"] == 2
    assert before["skip_edges"] == 0
    skipped = figures(tmp_path, signals.build(stray_gate=27 * signals.PERIOD + 50e-9))
    assert skipped["early_edges"] == 0
    assert skipped["skip_edges"] == 2


def test_short_run_has_no_fired_figures(tmp_path):
    found = figures(tmp_path, signals.build(periods=30))
    assert "fired_error" not in found
    assert "idd_ua" not in found
    assert found["phase_error_ns"] < 0.05
    late = figures(tmp_path, signals.build(periods=30, code_errors={7: 1.2e-9}))
    assert late["phase_error_ns"] == pytest.approx(1.2, abs=0.05)


def test_gates_following_the_supply_ramp_are_not_early(tmp_path):
    waves = signals.build()
    ramp = np.clip(waves["time"] / 20e-9, 0.0, 1.0)
    for name in ("vdd", "vddh", "xdut.pa", "xdut.pb", "xdut.na", "xdut.nb"):
        waves[name] = waves[name] * ramp
    found = figures(tmp_path, waves)
    assert found["early_edges"] == 0
    waves["xdut.na"] = waves["xdut.na"] - signals.render(waves["time"], [60e-9, 70e-9], False, signals.VDDH)
    assert figures(tmp_path, waves)["early_edges"] == 2


def test_supply_never_settled_fails(tmp_path):
    waves = signals.build()
    waves["vddh"] = waves["vddh"] * np.linspace(0.5, 1.0, waves["time"].size)
    signals.write(str(tmp_path / "channel.dat"), waves)
    with pytest.raises(WaveformError):
        channel_post.main(str(tmp_path))


def test_late_calibration(tmp_path):
    found = figures(tmp_path, signals.build(cal_done_period=12))
    assert found["cal_periods"] == pytest.approx(11.04, abs=0.01)


# inputs that must fail

def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "channel.dat").write_text("time v(ref)\n0 0\n1e-9 nonsense\n")
    result = subprocess.run([sys.executable, POST, str(tmp_path)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0


def test_missing_waveform_fails(tmp_path):
    waves = signals.build()
    del waves["outn"]
    signals.write(str(tmp_path / "channel.dat"), waves)
    with pytest.raises(WaveformError):
        channel_post.main(str(tmp_path))


def test_no_calibration_fails(tmp_path):
    waves = signals.build()
    waves["cal_done"] = waves["cal_done"] * 0.0
    signals.write(str(tmp_path / "channel.dat"), waves)
    with pytest.raises(WaveformError):
        channel_post.main(str(tmp_path))


def test_overlap_length(tmp_path):
    found = figures(tmp_path, signals.build(dead=-1e-9))
    assert found["overlap_ns"] == pytest.approx(1.758, abs=0.02)
    doubled = figures(tmp_path, signals.build(dead=-2.5e-9))
    assert doubled["overlap_ns"] == pytest.approx(3.258, abs=0.02)
