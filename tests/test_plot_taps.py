# ============================================================================
# test_plot_taps.py  rising tap errors read from known trim logs
# ============================================================================

import os
import subprocess
import sys

import pytest

HERE   = os.path.dirname(os.path.abspath(__file__))
DOC    = os.path.join(HERE, "..", "doc")
CASES  = os.path.join(HERE, "cases", "plot_taps")
SCRIPT = os.path.join(DOC, "plot_taps.py")
sys.path.insert(0, DOC)
import plot_taps  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(arguments):
    return subprocess.run([sys.executable, SCRIPT] + arguments, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_rising_errors_in_tap_order():
    # the log prints tap 8 first and each falling error before the rising one
    errors = plot_taps.read_rise_errors(case("known.txt"))
    assert errors == pytest.approx([-0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35, 0.45], abs=1e-9)


# ----------------------------------------------------------------------------
# Limits on the scale
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("largest, drawn", [
    (0.1, []),
    (0.3, ["stretch"]),
    (0.6, ["limit", "stretch"]),
])
def test_limits_drawn_or_stated(largest, drawn):
    lines, stated = plot_taps.split_limits(largest)
    assert [name for name, _ in lines] == drawn
    assert sorted(name for name, _ in lines + stated) == ["limit", "stretch"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt", "absent.txt"])
def test_bad_log_fails(tmp_path, name):
    picture = tmp_path / "taps.png"
    done = run([str(picture), f"tt={case('known.txt')}", f"ss_cold={case(name)}"])
    assert done.returncode == 1
    assert "error" in done.stderr
    assert not picture.exists()


@pytest.mark.parametrize("argument", ["tt", f"={case('known.txt')}", "tt="])
def test_bad_run_argument_fails(tmp_path, argument):
    picture = tmp_path / "taps.png"
    done = run([str(picture), argument])
    assert done.returncode == 1
    assert "CORNER=LOG" in done.stderr
    assert not picture.exists()
