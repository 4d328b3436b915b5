# =============================================================================
# test_power_charge.py  charge per period, fired pattern and line residue
# =============================================================================

import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import power_charge  # noqa: E402
import power_signals  # noqa: E402
from waveform import WaveformError  # noqa: E402

CHARGE = 1.4e-9


# -----------------------------------------------------------------------------
# Fired pattern
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("level", range(8))
def test_pattern_fires_fifteen_less_twice_the_level(level):
    assert sum(power_charge.lfsr_pattern(level)) == 15 - 2 * level


def test_pattern_of_level_four_from_the_seed():
    pattern = "".join("F" if fired else "." for fired in power_charge.lfsr_pattern(4))
    assert pattern == "FFF.FF..F.F...."


def test_pattern_rejects_a_ninth_level():
    with pytest.raises(ValueError):
        power_charge.lfsr_pattern(8)


def test_states_of_the_lfsr_from_the_seed():
    assert power_charge.lfsr_state(0) == (1, 0, 0, 0)
    assert power_charge.lfsr_state(1) == (0, 1, 0, 0)
    assert power_charge.lfsr_state(3) == (1, 0, 0, 1)
    assert power_charge.lfsr_state(14) == (0, 0, 0, 1)
    assert power_charge.lfsr_state(15) == (1, 0, 0, 0)
    assert len({power_charge.lfsr_state(step) for step in range(15)}) == 15
    with pytest.raises(ValueError):
        power_charge.lfsr_state(-1)


def test_pattern_from_a_later_state_is_the_seed_pattern_turned():
    seed = power_charge.lfsr_pattern(4)
    for start in (1, 6, 14):
        assert power_charge.lfsr_pattern(4, start=start) == seed[start:] + seed[:start]


@pytest.mark.parametrize("level, start, lead", [
    (0, 0, 7), (1, 13, 5), (2, 14, 4), (3, 14, 4), (4, 0, 3), (5, 0, 1), (6, 0, 0), (7, 0, 0)])
def test_shortest_start_of_each_level(level, start, lead):
    assert power_charge.shortest_start(level, 7) == (start, lead)
    pattern = power_charge.lfsr_pattern(level, start=start)
    assert pattern[0]
    assert power_charge.lead_periods(pattern, 0, 7) == lead


def test_no_start_is_shorter_than_the_one_chosen():
    for level in range(8):
        start, lead = power_charge.shortest_start(level, 7)
        for other in range(15):
            pattern = power_charge.lfsr_pattern(level, start=other)
            if pattern[0]:
                assert power_charge.lead_periods(pattern, 0, 7) >= lead


def test_history_counts_matching_periods_before_the_cycle():
    steady = [True] * 15
    assert power_charge.history([False] * 4 + steady * 2, 4 + 5) == 5
    quiet_tail = [True] + [False] * 14
    assert power_charge.history([False] * 4 + quiet_tail, 4) == 14
    assert power_charge.history([False] * 4 + quiet_tail * 3, 4 + 15) == 29


def test_history_of_a_cycle_that_does_not_fit_fails():
    with pytest.raises(WaveformError):
        power_charge.history([True] * 20, 10)


@pytest.mark.parametrize("level, needed, lead", [
    (0, 7, 7), (3, 7, 7), (4, 7, 3), (5, 7, 1), (6, 7, 0), (7, 7, 0), (4, 11, 7)])
def test_lead_in_reaches_the_needed_history(level, needed, lead):
    pattern = power_charge.lfsr_pattern(level)
    assert power_charge.lead_periods(pattern, 4, needed) == lead


def test_after_skips_finds_fired_periods_by_the_gap_before_them():
    pattern = [True, False, True, True, False, False, True, False]
    assert power_charge.after_skips(pattern, 1) == [0, 2]
    assert power_charge.after_skips(pattern, 2) == [6]
    assert power_charge.after_skips(pattern, 0) == [3]


# -----------------------------------------------------------------------------
# Charge per period
# -----------------------------------------------------------------------------

def columns_of(level, lead, charge=CHARGE):
    return power_signals.run(level, lead, charge)


def test_period_starts_are_the_rising_carrier_edges():
    columns = columns_of(0, 0)
    starts = power_charge.period_starts(columns["time"], columns["v(carrier)"], 1.2)
    assert starts[0] == pytest.approx(20e-9, abs=1e-12)
    assert np.diff(starts) == pytest.approx(250e-9, abs=1e-12)


def test_charge_of_each_fired_period_and_its_sign():
    columns = columns_of(4, 3)
    time = columns["time"]
    starts = power_charge.period_starts(time, columns["v(carrier)"], 1.2)
    charges = power_charge.period_charges(time, columns["i(vddh)"], starts)
    fired = power_charge.fired_periods(time, columns["v(drive_a)"], starts, 1.2)
    assert charges[fired] == pytest.approx(CHARGE, rel=1e-6)
    assert charges[~fired] == pytest.approx(0, abs=1e-15)

    reversed_current = power_charge.period_charges(time, -columns["i(vddh)"], starts)
    assert reversed_current[fired] == pytest.approx(-CHARGE, rel=1e-6)


def test_integral_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        power_charge.integral(time, np.ones_like(time), 0.5e-6, 1.5e-6)


def test_fired_periods_follow_the_drive():
    columns = columns_of(6, 0)
    time = columns["time"]
    starts = power_charge.period_starts(time, columns["v(carrier)"], 1.2)
    fired = power_charge.fired_periods(time, columns["v(drive_a)"], starts, 1.2)
    expected = power_signals.fired_schedule(6, len(starts) - 1)
    assert list(fired) == expected


@pytest.mark.parametrize("level", [0, 4, 7])
def test_cycle_charge_is_the_fired_share_of_a_period(level):
    lead = power_charge.lead_periods(power_charge.lfsr_pattern(level), 4, 7)
    columns = columns_of(level, lead)
    time = columns["time"]
    starts = power_charge.period_starts(time, columns["v(carrier)"], 1.2)
    charges = power_charge.period_charges(time, columns["i(vddh)"], starts)
    fired = power_charge.fired_periods(time, columns["v(drive_a)"], starts, 1.2)
    mean, count, (begin, end) = power_charge.cycle_charge(charges, fired, lead, 7)
    assert count == 15 - 2 * level
    assert mean == pytest.approx(CHARGE * count / 15, rel=1e-6)
    assert (begin, end) == (lead, 15 + lead)


def test_cycle_after_too_short_a_lead_in_fails():
    fired = power_signals.fired_schedule(0, 40)
    with pytest.raises(WaveformError):
        power_charge.cycle_window(fired, 3, 7)
    assert power_charge.cycle_window(fired, 7, 7) == (7, 22)


def test_cycle_past_the_end_of_the_run_fails():
    fired = power_signals.fired_schedule(0, 20)
    with pytest.raises(WaveformError):
        power_charge.cycle_window(fired, 7, 7)


def test_cycle_of_a_run_that_never_fires_fails():
    with pytest.raises(WaveformError):
        power_charge.cycle_window([False] * 40, 0, 0)


def test_upset_pattern_breaks_the_history():
    fired = power_signals.fired_schedule(4, 40)
    assert power_charge.cycle_window(fired, 3, 7) == (3, 18)
    fired[1] = not fired[1]
    with pytest.raises(WaveformError):
        power_charge.cycle_window(fired, 3, 7)


# -----------------------------------------------------------------------------
# Straight-line residue
# -----------------------------------------------------------------------------

def test_straight_line_has_no_residue():
    levels = np.arange(8)
    charges = CHARGE * (15 - 2 * levels) / 15
    assert power_charge.residue_pct(levels, charges) == pytest.approx(0, abs=1e-9)
    slope, intercept = power_charge.line_fit(levels, charges)
    assert slope == pytest.approx(-2 * CHARGE / 15)
    assert intercept == pytest.approx(CHARGE)


def test_residue_of_a_known_bow():
    # fit through (0, 1), (1, 0.5), (2, 0.5) is 11/12 - L/4, worst point 1/6 off
    assert power_charge.residue_pct([0, 1, 2], [1.0, 0.5, 0.5]) == pytest.approx(100 / 6)
    assert power_charge.residue_pct([0, 1, 2], [2.0, 1.0, 1.0]) == pytest.approx(100 / 6)
    assert power_charge.residue_pct([2, 1, 0], [0.5, 0.5, 1.0]) == pytest.approx(100 / 6)


@pytest.mark.parametrize("charges", [[1.0, 0.9, 0.5, 0.4], [1.0, 0.6, 0.5, 0.4]])
def test_residue_takes_the_worst_point_either_side(charges):
    levels = np.arange(4)
    slope, intercept = np.polyfit(levels, charges, 1)
    worst = np.max(np.abs(np.array(charges) - (slope * levels + intercept)))
    assert power_charge.residue_pct(levels, charges) == pytest.approx(100 * worst)


def test_residue_is_scaled_by_the_level_zero_charge():
    # fit 1.75 - 0.75 L, worst point 0.5 off a level-0 charge of 2
    assert power_charge.residue_pct([0, 1, 2], [2.0, 0.5, 0.5]) == pytest.approx(25)


@pytest.mark.parametrize("levels, charges", [
    ([1, 2, 3], [1.0, 0.5, 0.2]),
    ([0, 1, 2], [0.0, 0.5, 0.2]),
    ([0, 1], [1.0, 0.5]),
    ([0, 1, 1], [1.0, 0.5, 0.4]),
    ([0, 1, 2], [1.0, np.nan, 0.2]),
    ([0, 1, 2], [1.0, 0.5]),
])
def test_residue_of_bad_input_fails(levels, charges):
    with pytest.raises(WaveformError):
        power_charge.residue_pct(levels, charges)
