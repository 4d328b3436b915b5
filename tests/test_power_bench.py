# =============================================================================
# test_power_bench.py  power bench decks, runs and figures with a stand-in
# =============================================================================

import os
import re
import stat
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)
import damage  # noqa: E402
import power_bench  # noqa: E402
import power_signals  # noqa: E402
from waveform import WaveformError  # noqa: E402

CHARGE = 1.4e-9

# ngspice stand-in: writes the run that the deck asks for, or fails as told
STAND_IN = """\
#!{python}
import os, re, sys
sys.path[:0] = [{tests!r}, {benches!r}]
import power_bench, power_signals

deck = open(sys.argv[-1]).read()
level, start = map(int, re.search(r"skip level (\\d), LFSR start (\\d+)", deck).groups())
stop = float(re.search(r"^tran \\S+ (\\S+)n", deck, re.M).group(1)) * 1e-9
name = re.search(r"^wrdata (\\S+)", deck, re.M).group(1)
lead = round((stop - 10e-9 - power_bench.FIRST_EDGE) / power_bench.PERIOD) - 15
mode = os.environ.get("STAND_IN_MODE", "")
if mode == "exit":
    sys.exit(1)
if mode == "timestep":
    print("doAnalyses: TRAN:  Timestep too small; time = 1e-06")
if mode == "short":
    stop -= 300e-9
charge = {charge} * (1 + 0.01 * level * level if mode == "bow" else 1)
power_signals.write(name, power_signals.run(level, lead, charge, stop=stop, start=start))
"""


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level, bits", [(0, "000"), (5, "101"), (6, "011")])
def test_deck_sets_the_skip_pins_of_its_level(level, bits):
    text = power_bench.deck_text(level, "header.spice", "cells.spice", 0, 3, 2.5e-9)
    for pin, bit in enumerate(bits):
        assert re.search(rf"^Vskip{pin} .*{{{bit}\*vdd}}$", text, re.M)
    assert f"wrdata power_level_{level}.txt" in text
    assert ".include header.spice" in text and ".include cells.spice" in text


def test_deck_runs_through_the_measured_cycle():
    text = power_bench.deck_text(4, "h", "c", 0, 3, 2.5e-9)
    stop = 20e-9 + (3 + 15) * 250e-9 + 10e-9
    assert f"tran 2.5n {stop * 1e9:g}n 0 2.5n" in text


def test_deck_of_a_ninth_level_fails():
    with pytest.raises(power_bench.BenchError):
        power_bench.deck_text(8, "h", "c", 0, 0, 2.5e-9)


@pytest.mark.parametrize("method, reltol, options", [
    ("gear", 1e-3, "method=gear reltol=0.001 chgtol=1e-15"),
    ("trap", 2e-3, "method=trap reltol=0.002 chgtol=5e-16"),
    ("trap", 1e-4, "method=trap reltol=0.0001 chgtol=1e-14")])
def test_deck_keeps_the_charge_tolerance_at_any_reltol(method, reltol, options):
    text = power_bench.deck_text(2, "h", "c", 0, 4, 2.5e-9, method, reltol)
    assert re.findall(r"^\.option (.*)$", text, re.M) == [options]


def test_deck_integrates_by_the_trapezoidal_rule_unless_told():
    text = power_bench.deck_text(2, "h", "c", 0, 4, 2.5e-9)
    assert re.findall(r"^\.option (.*)$", text, re.M) == [
        "method=trap reltol=0.002 chgtol=5e-16"]


@pytest.mark.parametrize("method, reltol", [("euler", 2e-3), ("trap", 0), ("gear", 0.5)])
def test_deck_of_an_unknown_method_or_tolerance_fails(method, reltol):
    with pytest.raises(power_bench.BenchError):
        power_bench.deck_text(2, "h", "c", 0, 4, 2.5e-9, method, reltol)


def lfsr_start_state(text):
    """LFSR state that a deck sets, bit 0 read back through its inversion."""
    bits = []
    for bit in range(4):
        found = re.search(rf"^\.ic v\(xskip\.xlfsr{bit}\.net5\)=(\S+)\s+"
                          rf"v\(xskip\.xlfsr{bit}\.net2\)=(\S+)$", text, re.M)
        assert found, f"no start state of bit {bit}"
        stored = {("{vdd}", "0"): 1, ("0", "{vdd}"): 0}[found.groups()]
        bits.append(1 - stored if bit == 0 else stored)
    return tuple(bits)


@pytest.mark.parametrize("start, state", [(0, (1, 0, 0, 0)), (13, (0, 0, 1, 1)),
                                          (3, (1, 0, 0, 1))])
def test_deck_starts_the_lfsr_at_its_state(start, state):
    text = power_bench.deck_text(1, "h", "c", start, 5, 2.5e-9)
    assert lfsr_start_state(text) == state
    assert re.search(r"^Vreset\s+reset_source\s+0\s+\{vdd\}$", text, re.M)
    assert ".ic v(xskip.xgate_a.net4)={vdd}" in text
    assert ".ic v(xskip.xgate_b.net5)=0" in text


def test_deck_from_a_start_that_skips_fails():
    # level 7 fires only from the seed; from state 1 its first period skips
    with pytest.raises(power_bench.BenchError):
        power_bench.deck_text(7, "h", "c", 1, 0, 2.5e-9)


def test_failed_lines_are_found():
    assert power_bench.failed_line("ok\ndoAnalyses: TRAN:  Timestep too small\n")
    assert power_bench.failed_line("tran simulation(s) aborted") is not None
    assert power_bench.failed_line("Note: Starting dynamic gmin stepping\n") is None


# -----------------------------------------------------------------------------
# Figures of one level
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level", [1, 5])
def test_level_figures_of_a_known_run(tmp_path, level):
    start, lead = power_bench.start_for(level, power_bench.HISTORY)
    path = tmp_path / "run.txt"
    power_signals.write(path, power_signals.run(level, lead, CHARGE, start=start))
    figures = power_bench.level_figures(str(path), 1.2, lead, power_bench.HISTORY)
    assert figures["fired"] == 15 - 2 * level
    assert figures["mean"] == pytest.approx(CHARGE * (15 - 2 * level) / 15, rel=1e-6)


def test_run_that_ends_early_fails(tmp_path):
    path = tmp_path / "run.txt"
    stop = power_bench.stop_time(7) - 300e-9
    power_signals.write(path, power_signals.run(0, 7, CHARGE, stop=stop))
    with pytest.raises(WaveformError):
        power_bench.level_figures(str(path), 1.2, 7, 7)


@pytest.mark.parametrize("kind", damage.KINDS)
def test_spoilt_run_fails(tmp_path, kind):
    path = tmp_path / "run.txt"
    columns = power_signals.run(7, 0, CHARGE)
    if kind == "column":
        del columns["i(vddh)"]
    power_signals.write(path, columns)
    damage.spoil(path, kind, 40)
    with pytest.raises(WaveformError):
        power_bench.level_figures(str(path), 1.2, 0, 7)


def test_missing_run_fails(tmp_path):
    with pytest.raises(WaveformError):
        power_bench.level_figures(str(tmp_path / "none.txt"), 1.2, 0, 7)


# -----------------------------------------------------------------------------
# Whole command with the stand-in
# -----------------------------------------------------------------------------

def bench_environment(tmp_path, mode=""):
    tools = tmp_path / "bin"
    tools.mkdir()
    stand_in = tools / "ngspice"
    stand_in.write_text(STAND_IN.format(python=sys.executable, tests=HERE,
                                        benches=BENCHES, charge=CHARGE))
    stand_in.chmod(stand_in.stat().st_mode | stat.S_IEXEC)
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("* kit init\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return dict(os.environ, PATH=f"{tools}{os.pathsep}{os.environ['PATH']}",
                PDK_ROOT=str(tmp_path / "pdk"), SIGNOFF_DIR=str(folder),
                SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice",
                SIGNOFF_VDD="1.2", STAND_IN_MODE=mode)


def run_bench(env):
    return subprocess.run([sys.executable, os.path.join(BENCHES, "power_bench.py")],
                          env=env, capture_output=True, text=True)


def figures_of(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}


def test_command_prints_every_level_and_the_residue(tmp_path):
    result = run_bench(bench_environment(tmp_path))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    for level in range(8):
        assert figures[f"charge_nc_level_{level}"] == pytest.approx(
            1.4 * (15 - 2 * level) / 15, abs=1e-5)
        assert figures[f"fired_periods_level_{level}"] == 15 - 2 * level
    assert figures["charge_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["charge_steady_nc"] == pytest.approx(1.4, abs=1e-5)
    assert figures["charge_from_rest_nc"] == pytest.approx(1.4, abs=1e-5)
    assert (tmp_path / "run" / ".spiceinit").exists()


def test_command_sees_a_bowed_curve(tmp_path):
    result = run_bench(bench_environment(tmp_path, "bow"))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["charge_error_pct"] > 0.5


@pytest.mark.parametrize("mode", ["exit", "timestep", "short"])
def test_command_fails_with_its_simulation(tmp_path, mode):
    result = run_bench(bench_environment(tmp_path, mode))
    assert result.returncode != 0
    assert "charge_error_pct" not in result.stdout


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_VDD", "PDK_ROOT"])
def test_command_without_its_setting_fails(tmp_path, name):
    env = bench_environment(tmp_path)
    del env[name]
    result = run_bench(env)
    assert result.returncode != 0
    assert "charge_error_pct" not in result.stdout


@pytest.mark.parametrize("gear, reltol, options", [
    ("1", "1e-3", "method=gear reltol=0.001 chgtol=1e-15"),
    ("0", "1e-4", "method=trap reltol=0.0001 chgtol=1e-14"),
    ("0", "", None), ("2", "1e-3", None), ("yes", "1e-3", None),
    ("0", "tight", None), ("0", "-1e-3", None)])
def test_command_takes_the_integration_settings(tmp_path, gear, reltol, options):
    env = bench_environment(tmp_path)
    env.update(SIGNOFF_GEAR=gear, SIGNOFF_RELTOL=reltol)
    result = run_bench(env)
    decks = sorted((tmp_path / "run").glob("power_level_*.sp"))
    if options:
        assert result.returncode == 0, result.stderr
        assert len(decks) == 8
        assert all(f".option {options}\n" in deck.read_text() for deck in decks)
    else:
        assert result.returncode != 0
        assert "charge_error_pct" not in result.stdout


def test_carrier_edges_cross_half_vdd_on_time():
    text = power_bench.carrier_points(1e-6)
    pairs = re.findall(r"(\S+)n \{(\S+)\*vdd\}", text)
    times = [float(time) * 1e-9 for time, _ in pairs]
    levels = [float(level) for _, level in pairs]
    assert times == sorted(times)
    middles = [time for time, level in zip(times, levels) if level == 0.5]
    assert middles == pytest.approx([20e-9 + k * 125e-9 for k in range(8)], abs=1e-13)
    assert levels[:9] == pytest.approx([k / 8 for k in range(9)])
    assert times[8] - times[0] == pytest.approx(2e-9)
    assert levels[9:18] == pytest.approx([1 - k / 8 for k in range(9)])
