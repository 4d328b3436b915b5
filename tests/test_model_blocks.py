# ============================================================================
# test_model_blocks.py  edges, searches and readers of the model block runs
# ============================================================================

import os
import sys

import numpy as np
import pytest

BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches")
sys.path.insert(0, BENCHES)
import model_blocks  # noqa: E402
from model_blocks import BlockError, StepError  # noqa: E402
from bridge_signals import VDDH, gate_wave, logic_wave, sample, write_wrdata  # noqa: E402
from damage import spoil  # noqa: E402

VDD  = 1.2
HALF = VDD / 2


# ----------------------------------------------------------------------------
# Crossings and edge chains
# ----------------------------------------------------------------------------

def square(time, rises, width, ramp=1e-9):
    """Square wave crossing half vdd upwards at rises and downwards width later."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        for instant, level in ((rise, VDD), (rise + width, 0.0)):
            points += [(instant - ramp / 2, VDD - level), (instant + ramp / 2, level)]
    points.append((time[-1], points[-1][1]))
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def test_crossing_after_tells_rising_from_falling():
    time = np.arange(0.0, 300e-9, 0.05e-9)
    wave = square(time, [40e-9], 100e-9)
    rise = model_blocks.crossing_after(time, wave, HALF, 0.0, True)
    fall = model_blocks.crossing_after(time, wave, HALF, 0.0, False)
    assert rise == pytest.approx(40e-9, abs=1e-13)
    assert fall == pytest.approx(140e-9, abs=1e-13)


def test_curved_edge_between_coarse_samples():
    # an RC edge sampled every 0.2 ns, where a straight line is 9.6 ps late
    time = np.arange(0.0, 10e-9, 0.2e-9)
    start, tau = 3.33e-9, 0.5e-9
    edge = np.where(time > start, VDD * (1 - np.exp(-(time - start) / tau)), 0.0)
    expected = start + tau * np.log(2)
    assert model_blocks.crossing_after(time, edge, HALF, 0.0, True) == pytest.approx(expected, abs=0.5e-12)
    assert model_blocks.crossing_after(time, VDD - edge, HALF, 0.0, False) == pytest.approx(expected, abs=0.5e-12)


def test_crossing_after_skips_earlier_edges():
    time = np.arange(0.0, 600e-9, 0.05e-9)
    wave = square(time, [40e-9, 290e-9], 100e-9)
    assert model_blocks.crossing_after(time, wave, HALF, 41e-9, True) == pytest.approx(290e-9, abs=1e-13)


def test_crossing_after_the_last_edge_fails():
    time = np.arange(0.0, 300e-9, 0.05e-9)
    wave = square(time, [40e-9], 100e-9)
    with pytest.raises(BlockError):
        model_blocks.crossing_after(time, wave, HALF, 150e-9, True)


def line_columns(rise_delays, fall_delays, launches=3):
    """Ref and nine taps whose delays after ref's edges are the ones given."""
    time = np.arange(0.0, model_blocks.REF_FIRST + (launches + 1.5) * model_blocks.PERIOD, 0.05e-9)
    ref_rises = [model_blocks.REF_FIRST + 1e-9 + n * model_blocks.PERIOD for n in range(launches)]
    high = model_blocks.REF_EDGE + model_blocks.REF_HIGH
    columns = {"time": time, "v(ref)": square(time, ref_rises, high, ramp=2e-9),
               "v(vdd)": np.full_like(time, VDD)}
    for k in range(model_blocks.TAPS):
        # a tap's high time follows from its own rising and falling delays
        width = high + fall_delays[k] - rise_delays[k]
        columns[f"v(tap{k})"] = square(time, [r + rise_delays[k] for r in ref_rises], width)
    return columns


RISE = [34.7 + 31.3 * k + 0.01 * k * k for k in range(9)]
FALL = [35.2 + 31.4 * k - 0.02 * k for k in range(9)]


def test_launch_edges_follow_one_launch_down_the_line():
    columns = line_columns([d * 1e-9 for d in RISE], [d * 1e-9 for d in FALL])
    rise, fall = model_blocks.launch_edges(columns, VDD, 1, 0.0)
    assert [d * 1e9 for d in rise] == pytest.approx(RISE, abs=1e-4)
    assert [d * 1e9 for d in fall] == pytest.approx(FALL, abs=1e-4)


def test_launch_edges_of_a_restarted_run():
    columns = line_columns([d * 1e-9 for d in RISE], [d * 1e-9 for d in FALL])
    shifted = dict(columns, time=columns["time"] - 200e-9)
    rise, fall = model_blocks.launch_edges(shifted, VDD, 2, 200e-9)
    assert [d * 1e9 for d in rise] == pytest.approx(RISE, abs=1e-4)
    assert [d * 1e9 for d in fall] == pytest.approx(FALL, abs=1e-4)


def test_launch_edges_catch_a_factor_of_two_and_swapped_edges():
    slow_rise = [2 * d for d in RISE]
    slow_fall = [2 * d + 3.0 for d in RISE]
    columns = line_columns([d * 1e-9 for d in slow_rise], [d * 1e-9 for d in slow_fall], launches=4)
    rise, fall = model_blocks.launch_edges(columns, VDD, 1, 0.0)
    assert [d * 1e9 for d in rise] == pytest.approx(slow_rise, abs=1e-4)
    assert [d * 1e9 for d in fall] == pytest.approx(slow_fall, abs=1e-4)
    assert rise[8] * 1e9 != pytest.approx(RISE[8], abs=1.0)


def test_line_longer_than_a_period_is_chained():
    slow = [40.0 + 40.0 * k for k in range(9)]
    columns = line_columns([d * 1e-9 for d in slow], [(d + 1.0) * 1e-9 for d in slow], launches=4)
    rise, fall = model_blocks.launch_edges(columns, VDD, 1, 0.0)
    assert rise[8] * 1e9 == pytest.approx(360.0, abs=1e-4)
    assert fall[8] * 1e9 == pytest.approx(361.0, abs=1e-4)


def test_missing_tap_edge_fails():
    columns = line_columns([d * 1e-9 for d in RISE], [d * 1e-9 for d in FALL])
    columns["v(tap5)"] = np.zeros_like(columns["time"])
    with pytest.raises(BlockError):
        model_blocks.launch_edges(columns, VDD, 1, 0.0)


@pytest.mark.parametrize("later", [1e-12, 7e-12])
def test_settled_takes_the_largest_move_either_way(later):
    first = ([10e-9, 20e-9], [11e-9, 21e-9])
    second = ([10e-9 + later, 20e-9 - 3e-12], [11e-9, 21e-9 + 2e-12])
    assert model_blocks.settled(first, second) == pytest.approx(max(later, 3e-12), abs=1e-16)
    assert model_blocks.settled(second, first) == pytest.approx(max(later, 3e-12), abs=1e-16)


def test_ref_points_cross_where_the_launches_are():
    points = model_blocks.ref_points(VDD, model_blocks.RESTART, model_blocks.RESTART + 700e-9)
    instants, levels = zip(*points)
    assert levels[0] == VDD
    time = np.arange(0.0, 700e-9, 0.01e-9)
    wave = np.interp(time, instants, levels)
    rise = model_blocks.crossing_after(time, wave, HALF, 0.0, True)
    fall = model_blocks.crossing_after(time, wave, HALF, 0.0, False)
    assert rise + model_blocks.RESTART == pytest.approx(1261e-9, abs=1e-13)
    assert fall + model_blocks.RESTART == pytest.approx(1136e-9, abs=1e-13)


def test_a_run_may_not_start_on_a_ref_edge():
    with pytest.raises(BlockError):
        model_blocks.ref_points(VDD, 261e-9, 700e-9)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def sampler(flips):
    """Searches that read fast while the lag lies below their flip point."""
    def evaluate(run, shifts):
        return [(shift + 2e-12 < flip, shift + 2e-12) for shift, flip in zip(shifts, flips)]
    return evaluate


@pytest.mark.parametrize("flips", [(13e-12, -40e-12), (-40e-12, 13e-12)])
def test_bisection_finds_each_flip_point(flips):
    found = model_blocks.bisection(sampler(flips), 2, 7, -200e-12, 200e-12)
    for value, flip in zip(found, flips):
        assert value == pytest.approx(flip, abs=400e-12 / 2 ** 7)


def test_bisection_outside_the_bracket_fails():
    with pytest.raises(BlockError):
        model_blocks.bisection(sampler([350e-12]), 1, 7, -200e-12, 200e-12)
    with pytest.raises(BlockError):
        model_blocks.bisection(sampler([-350e-12]), 1, 7, -200e-12, 200e-12)


def test_bisection_of_an_inverted_sampler_fails():
    def evaluate(run, shifts):
        return [(shift > 0, shift) for shift in shifts]
    with pytest.raises(BlockError):
        model_blocks.bisection(evaluate, 1, 7, -200e-12, 200e-12)


@pytest.mark.parametrize("values, expected", [((13.0, -20.0), -20.0), ((-20.0, 13.0), -20.0),
                                              ((25.0, -3.0), 25.0), ((-3.0, 25.0), 25.0)])
def test_farther_from_zero_in_both_orders(values, expected):
    assert model_blocks.farther(values) == expected


# ----------------------------------------------------------------------------
# Fire path
# ----------------------------------------------------------------------------

PERIOD = model_blocks.PERIOD
T0     = model_blocks.FIRE_FIRST
RP, RN = 4.4, 4.7
PEAK   = 8e-3
OUTPUT_DELAY = 5e-9


def fire_columns(delays):
    """One fired period after another, with the gate changes given after each carrier edge."""
    waves = {"tap0": logic_wave(False, [T0, T0 + PERIOD / 2, T0 + PERIOD, T0 + 1.5 * PERIOD,
                                        T0 + 2 * PERIOD]),
             "tap4": logic_wave(False, [T0 + PERIOD / 2, T0 + PERIOD, T0 + 1.5 * PERIOD,
                                        T0 + 2 * PERIOD])}
    rises = [T0 + 0.5e-9 + n * PERIOD for n in range(3)]
    falls = [T0 + 0.6e-9 + PERIOD / 2 + n * PERIOD for n in range(2)]
    waves["carrier"] = logic_wave(False, sorted(rises + falls))
    changes = {"pa": [], "na": [], "pb": [], "nb": []}
    for n in range(2):
        rise, fall = rises[n], falls[n]
        changes["na"] += [rise + delays["a_rise_off"], fall + delays["a_fall_on"]]
        changes["pa"] += [rise + delays["a_rise_on"], fall + delays["a_fall_off"]]
        changes["pb"] += [rise + delays["b_fall_off"], fall + delays["b_rise_on"]]
        changes["nb"] += [rise + delays["b_fall_on"], fall + delays["b_rise_off"]]
    waves["pa"] = gate_wave("p", False, changes["pa"])
    waves["na"] = gate_wave("n", True, changes["na"])
    waves["pb"] = gate_wave("p", True, changes["pb"])
    waves["nb"] = gate_wave("n", False, changes["nb"])
    columns = sample(waves, T0 + 2 * PERIOD + 20e-9, 0.02e-9)
    time = columns["time"]

    # a half sine of current in each half, through the two switches that are
    # on, with the output turning OUTPUT_DELAY after the carrier rises
    phase = np.mod(time - rises[0] - OUTPUT_DELAY, PERIOD)
    first_half = phase < PERIOD / 2
    current = PEAK * np.abs(np.sin(2 * np.pi * phase / PERIOD))
    high, low = VDDH - RP * current, RN * current
    columns["v(outp)"] = np.where(first_half, high, low)
    columns["v(outn)"] = np.where(first_half, low, high)
    columns["i(vbridge)"] = -current
    columns["i(vdriver)"] = np.full_like(time, -1e-6)
    columns["v(vddh_bridge)"] = columns.pop("v(vddh)")
    return columns


DELAYS = {"a_rise_off": 1.2e-9, "a_rise_on": 3.8e-9, "a_fall_off": 2.3e-9, "a_fall_on": 4.8e-9,
          "b_rise_off": 1.4e-9, "b_rise_on": 3.9e-9, "b_fall_off": 2.4e-9, "b_fall_on": 4.7e-9}


def test_fire_period_delays_by_leg_and_edge():
    figures = model_blocks.fire_period(fire_columns(DELAYS), VDD, VDDH, 0)
    assert figures["mux_rise_ns"] == pytest.approx(0.5, abs=1e-3)
    assert figures["mux_fall_ns"] == pytest.approx(0.6, abs=1e-3)
    for name, delay in DELAYS.items():
        assert figures[f"{name}_ns"] == pytest.approx(delay * 1e9, abs=1e-3), name
    for leg in "ab":
        for edge in ("rise", "fall"):
            dead = DELAYS[f"{leg}_{edge}_on"] - DELAYS[f"{leg}_{edge}_off"]
            assert figures[f"dead_{leg}_{edge}_ns"] == pytest.approx(dead * 1e9, abs=1e-3)


def test_fire_period_output_edges():
    figures = model_blocks.fire_period(fire_columns(DELAYS), VDD, VDDH, 0)
    assert figures["out_rise_ns"] == pytest.approx(5.0, abs=0.03)
    assert figures["out_fall_ns"] == pytest.approx(4.9, abs=0.03)


def test_fire_period_tells_swapped_legs_apart():
    swapped = dict(DELAYS, a_rise_off=DELAYS["b_rise_off"], b_rise_off=DELAYS["a_rise_off"])
    figures = model_blocks.fire_period(fire_columns(swapped), VDD, VDDH, 0)
    assert figures["a_rise_off_ns"] == pytest.approx(1.4, abs=1e-3)
    assert figures["b_rise_off_ns"] == pytest.approx(1.2, abs=1e-3)


def test_fire_period_resistance_and_charge():
    figures = model_blocks.fire_period(fire_columns(DELAYS), VDD, VDDH, 0)
    for name in ("ron_pa_ohm", "ron_pb_ohm", "ron_p_ohm"):
        assert figures[name] == pytest.approx(RP, rel=1e-3)
    for name in ("ron_na_ohm", "ron_nb_ohm", "ron_n_ohm"):
        assert figures[name] == pytest.approx(RN, rel=1e-3)
    # a half sine over both halves, and 1 uA over the period
    assert figures["charge_bridge_nc"] == pytest.approx(2 * PEAK * PERIOD / np.pi * 1e9, rel=2e-3)
    assert figures["charge_driver_nc"] == pytest.approx(PERIOD * 1e-6 * 1e9, rel=2e-3)


def test_fire_period_without_bridge_current_fails():
    columns = fire_columns(DELAYS)
    columns["i(vbridge)"] = np.zeros_like(columns["time"])
    with pytest.raises(BlockError):
        model_blocks.fire_period(columns, VDD, VDDH, 0)


def test_fire_period_with_a_stuck_gate_fails():
    columns = fire_columns(DELAYS)
    columns["v(pb)"] = np.full_like(columns["time"], VDDH)
    with pytest.raises(BlockError):
        model_blocks.fire_period(columns, VDD, VDDH, 0)


# ----------------------------------------------------------------------------
# Skip decode
# ----------------------------------------------------------------------------

def test_lfsr_runs_through_fifteen_states_from_its_seed():
    states = model_blocks.lfsr_sequence()
    assert states[0] == (0, 0, 0, 1)
    assert states[1] == (0, 0, 1, 0)
    assert states[3] == (1, 0, 0, 1)
    assert len(states) == 15 and len(set(states)) == 15
    assert (0, 0, 0, 0) not in states


def test_lfsr_leaves_the_zero_state():
    assert model_blocks.lfsr_next((0, 0, 0, 0)) == (0, 0, 0, 1)
    assert model_blocks.lfsr_next((1, 0, 0, 0)) == (0, 0, 0, 1)


def test_decode_steps_cover_every_level_and_state():
    steps = model_blocks.decode_steps()
    assert len(steps) == 8 * 15
    assert steps[15] == {"s1": 0, "s2": 0, "s3": 0, "skip0": 1, "skip1": 0, "skip2": 0}
    assert steps[-1]["skip2"] == 1 and steps[-1]["skip1"] == 1 and steps[-1]["skip0"] == 1


def test_read_levels_of_known_steps():
    step = model_blocks.DECODE_STEP
    time = np.arange(0.0, 3 * step + 1e-9, 0.1e-9)
    fire = np.where(time < step, VDD, np.where(time < 2 * step, 0.0, 1.15))
    assert model_blocks.read_levels(time, fire, VDD, 3) == [1, 0, 1]


def test_read_levels_between_the_rails_fails():
    step = model_blocks.DECODE_STEP
    time = np.arange(0.0, 2 * step + 1e-9, 0.1e-9)
    fire = np.where(time < step, VDD, 0.5 * VDD)
    with pytest.raises(BlockError):
        model_blocks.read_levels(time, fire, VDD, 2)


def test_read_levels_past_the_run_fails():
    step = model_blocks.DECODE_STEP
    time = np.arange(0.0, 2 * step, 0.1e-9)
    with pytest.raises(BlockError):
        model_blocks.read_levels(time, np.full_like(time, VDD), VDD, 3)


# ----------------------------------------------------------------------------
# ngspice logs, waveforms and node files
# ----------------------------------------------------------------------------

CLEAN_LOG = ("Warning: redefinition of .subckt sg13g2_nor2_1, ignored\n"
             "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 4390\n"
             + model_blocks.END_MARK + "\n")


def test_clean_log_passes():
    model_blocks.check_log(CLEAN_LOG, "deck")


@pytest.mark.parametrize("line", [
    "Error: measure  tap8  :  failed",
    "Error opening osdi lib \"psp103.osdi\": No such file or directory!",
    "Unknown model type psp103va - ignored",
    "Warning: source stepping failed",
    "doAnalyses: Too many iterations without convergence"])
def test_error_lines_fail(line):
    with pytest.raises(BlockError):
        model_blocks.check_log(line + "\n" + CLEAN_LOG, "deck")


def test_short_step_is_its_own_error():
    line = "doAnalyses: TRAN:  Timestep too small; time = 6.6e-07, timestep = 3e-22: trouble with node \"ibias\""
    with pytest.raises(StepError):
        model_blocks.check_log(line + "\n" + CLEAN_LOG, "deck")


def test_log_cut_short_fails():
    with pytest.raises(BlockError):
        model_blocks.check_log(CLEAN_LOG.replace(model_blocks.END_MARK, ""), "deck")


def wrdata(tmp_path, vdd=VDD):
    time = np.arange(0.0, 10e-9, 0.1e-9)
    path = tmp_path / "waves.txt"
    write_wrdata(path, {"time": time, "v(vdd)": np.full_like(time, vdd), "v(fire)": time * 1e8})
    return path


def test_read_columns_of_a_good_file(tmp_path):
    columns = model_blocks.read_columns(str(wrdata(tmp_path)), ["v(vdd)", "v(fire)"], VDD)
    assert columns["v(fire)"][10] == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("kind", ["garbled", "truncated", "empty"])
def test_damaged_waveforms_fail(tmp_path, kind):
    path = wrdata(tmp_path)
    spoil(path, kind, 5)
    with pytest.raises(BlockError):
        model_blocks.read_columns(str(path), ["v(vdd)", "v(fire)"], VDD)


def test_missing_waveforms_and_columns_fail(tmp_path):
    with pytest.raises(BlockError):
        model_blocks.read_columns(str(tmp_path / "none.txt"), ["v(vdd)"], VDD)
    with pytest.raises(BlockError):
        model_blocks.read_columns(str(wrdata(tmp_path)), ["v(vdd)", "v(tap0)"], VDD)


def test_waveforms_at_another_supply_fail(tmp_path):
    with pytest.raises(BlockError):
        model_blocks.read_columns(str(wrdata(tmp_path, 1.08)), ["v(vdd)", "v(fire)"], VDD)


def write_raw(path, names, values):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode())
        handle.write(values.astype("<f8").tobytes())


NODES = ("* Intermediate Transient Solution\n* Recorded at simulation time: 1.13e-06\n"
         ".ic v(ibias) = 0.376984\n.ic v(xcore.pbias) = 0.499621\n")


def state_files(tmp_path, end=1.13e-6):
    names = ["time", "v(ibias)", "v(xcore.pbias)", "i(vsupply)"]
    values = np.array([[0.0, 0.3, 0.4, 1e-4], [end, 0.376984123456, 0.49962087654, 1e-4]])
    write_raw(tmp_path / "coarse.raw", names, values)
    (tmp_path / "nodes.ic").write_text(NODES)
    return str(tmp_path / "nodes.ic"), str(tmp_path / "coarse.raw"), str(tmp_path / "state.ic")


def test_precise_state_keeps_every_digit(tmp_path):
    nodes, raw, state = state_files(tmp_path)
    model_blocks.precise_state(nodes, raw, state, 1.13e-6)
    text = open(state).read()
    assert ".ic v(ibias) = 3.769841234560000e-01" in text
    assert ".ic v(xcore.pbias) = 4.996208765400000e-01" in text


def test_precise_state_of_another_time_fails(tmp_path):
    nodes, raw, state = state_files(tmp_path, end=1.0e-6)
    with pytest.raises(BlockError):
        model_blocks.precise_state(nodes, raw, state, 1.13e-6)


def test_truncated_raw_fails(tmp_path):
    nodes, raw, state = state_files(tmp_path)
    data = open(raw, "rb").read()
    open(raw, "wb").write(data[:-8])
    with pytest.raises(BlockError):
        model_blocks.precise_state(nodes, raw, state, 1.13e-6)


def test_node_missing_from_the_raw_fails(tmp_path):
    nodes, raw, state = state_files(tmp_path)
    (tmp_path / "nodes.ic").write_text(NODES + ".ic v(xcore.nbias) = 0.52\n")
    with pytest.raises(BlockError):
        model_blocks.precise_state(nodes, raw, state, 1.13e-6)


def test_template_with_a_field_left_fails():
    with pytest.raises(BlockError):
        model_blocks.fill("model_decode.spice", {"HEADER": "h", "NETLIST": "n"})


def test_corner_without_its_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(BlockError):
        model_blocks.corner()


# ----------------------------------------------------------------------------
# Runs, with a stand-in for ngspice
# ----------------------------------------------------------------------------

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """A kit folder and an ngspice on PATH that acts out the given script."""
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    (kit / "libs.tech" / "ngspice").mkdir(parents=True)
    (kit / "libs.tech" / "ngspice" / ".spiceinit").write_text("* init\n")
    cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text(
        ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos\n.ends\n"
        ".subckt sg13g2_buf_1 X A VDD VSS\nXN0 X A VSS VSS sg13_lv_nmos\n.ends\n")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    def script(body):
        program = bin_folder / "ngspice"
        program.write_text("#!/bin/sh\n" + body + "\n")
        program.chmod(0o755)
    return script


def test_run_reads_a_finished_deck(tmp_path, stand_in):
    stand_in(f"echo '{model_blocks.END_MARK}'; echo 1 > out.txt")
    log, _ = model_blocks.run_ngspice(str(tmp_path / "run"), "deck", "title\n.end\n", ["out.txt"])
    assert model_blocks.END_MARK in log
    assert (tmp_path / "run" / ".spiceinit").exists()


@pytest.mark.parametrize("body", [
    f"echo '{model_blocks.END_MARK}'",
    f"echo '{model_blocks.END_MARK}'; echo 1 > out.txt; exit 1",
    "echo 1 > out.txt",
    f"echo 'Error: no such vector v(tap9)'; echo '{model_blocks.END_MARK}'; echo 1 > out.txt"])
def test_run_without_its_output_or_with_an_error_fails(tmp_path, stand_in, body):
    stand_in(body)
    with pytest.raises(BlockError):
        model_blocks.run_ngspice(str(tmp_path / "run"), "deck", "title\n.end\n", ["out.txt"])


def test_stale_output_is_not_read(tmp_path, stand_in):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.txt").write_text("old\n")
    stand_in(f"echo '{model_blocks.END_MARK}'")
    with pytest.raises(BlockError):
        model_blocks.run_ngspice(str(tmp_path / "run"), "deck", "title\n.end\n", ["out.txt"])


def test_short_step_falls_back_to_the_next_deck(tmp_path, stand_in):
    stand_in("if grep -q first deck.spice; then echo 'Timestep too small'; fi\n"
             f"echo '{model_blocks.END_MARK}'; echo 1 > out.txt")
    log, _ = model_blocks.run_first_passing(str(tmp_path / "run"), "deck",
                                            ["first\n.end\n", "second\n.end\n"], ["out.txt"])
    assert "second" in open(tmp_path / "run" / "deck.spice").read()
    stand_in(f"echo 'Timestep too small'; echo '{model_blocks.END_MARK}'")
    with pytest.raises(StepError):
        model_blocks.run_first_passing(str(tmp_path / "run"), "deck",
                                       ["first\n.end\n", "second\n.end\n"], ["out.txt"])


def test_kit_cells_adds_only_what_the_netlist_lacks(tmp_path, stand_in):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = model_blocks.kit_cells(["sg13g2_inv_1", "sg13g2_buf_1"], str(netlist))
    assert text.startswith(".subckt sg13g2_buf_1") and "sg13g2_inv_1" not in text
    with pytest.raises(BlockError):
        model_blocks.kit_cells(["sg13g2_nokit_1"], str(netlist))


# ----------------------------------------------------------------------------
# Bias settling
# ----------------------------------------------------------------------------

SETTLE_LINE = {"charge_fc": 2.0e5, "offset_ns": 20.0}


def settled_delay(code, ibias_ua=10.0):
    current = ibias_ua * (model_blocks.BASE_LSB + code) / 95
    return SETTLE_LINE["offset_ns"] + SETTLE_LINE["charge_fc"] / current


def test_effective_code_inverts_the_line():
    for code in (80.0, 160.0, 171.5):
        found = model_blocks.effective_code(settled_delay(code), SETTLE_LINE, 10.0, model_blocks.BASE_LSB, 95)
        assert found == pytest.approx(code, abs=1e-9)


def test_effective_code_below_the_fixed_part_fails():
    with pytest.raises(BlockError):
        model_blocks.effective_code(19.0, SETTLE_LINE, 10.0, model_blocks.BASE_LSB, 95)


@pytest.mark.parametrize("start, end", [(160, 80), (80, 160)])
def test_step_residues_in_both_directions(start, end):
    # 5 % and 1 % of the step still left, either way
    delays = [settled_delay(end + share * (start - end)) for share in (0.05, 0.01)]
    residues = model_blocks.step_residues(delays, start, end, SETTLE_LINE, 10.0, model_blocks.BASE_LSB, 95)
    assert residues == pytest.approx([0.05, 0.01], abs=1e-9)


def test_step_residues_catch_a_swapped_step():
    delays = [settled_delay(80 + 0.05 * 80)]
    residues = model_blocks.step_residues(delays, 80, 160, SETTLE_LINE, 10.0, model_blocks.BASE_LSB, 95)
    assert residues[0] == pytest.approx(0.95, abs=1e-9)


def test_step_of_no_codes_fails():
    with pytest.raises(BlockError):
        model_blocks.step_residues([200.0], 80, 80, SETTLE_LINE, 10.0, model_blocks.BASE_LSB, 95)


def test_launch_residues_fall_launch_by_launch():
    residues = model_blocks.launch_residues(60.0, 260.0, 0.05, 30.0, 250.0, 4)
    assert all(later < earlier for earlier, later in zip(residues, residues[1:]))
    # one pole of 60 ns alone, first launch from 155 to 405 ns
    alone = model_blocks.launch_residues(60.0, 260.0, 0.0, 30.0, 250.0, 1)[0]
    assert alone == pytest.approx(60.0 / 250.0 * (np.exp(-155.0 / 60.0) - np.exp(-405.0 / 60.0)))


def test_fit_settling_recovers_known_parameters():
    known = model_blocks.launch_residues(61.0, 260.0, 0.05, 30.0, 250.0, 4)
    fitted, model = model_blocks.fit_settling([float(value) for value in known], 30.0, 250.0)
    assert fitted["bias_tau_ns"] == pytest.approx(61.0, abs=2.0)
    assert fitted["bias_tail_tau_ns"] == pytest.approx(260.0, rel=0.1)
    assert fitted["bias_tail_share"] == pytest.approx(0.05, abs=0.01)
    assert model[0] == pytest.approx(float(known[0]), rel=0.02)


def test_fit_settling_tells_a_slow_line_from_a_fast_one():
    fast = model_blocks.launch_residues(30.0, 200.0, 0.02, 30.0, 250.0, 4)
    slow = model_blocks.launch_residues(120.0, 400.0, 0.1, 30.0, 250.0, 4)
    fitted_fast, _ = model_blocks.fit_settling([float(value) for value in fast], 30.0, 250.0)
    fitted_slow, _ = model_blocks.fit_settling([float(value) for value in slow], 30.0, 250.0)
    assert fitted_fast["bias_tau_ns"] < 40.0 < 100.0 < fitted_slow["bias_tau_ns"]


@pytest.mark.parametrize("residues", [[0.05, 0.01], [0.05, -0.01, 0.002], [0.05, 0.01, float("nan")],
                                      [1.2, 0.01, 0.002]])
def test_fit_settling_of_too_few_or_garbled_residues_fails(residues):
    with pytest.raises(BlockError):
        model_blocks.fit_settling(residues, 30.0, 250.0)
