#!/usr/bin/env python3
# =============================================================================
# channel_post.py  channel bench figures from its waveforms
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402
from waveform import WaveformError, edges, level_at, read_wrdata, rising, wave  # noqa: E402

PHASES = 8
GATES = ("xdut.pa", "xdut.na", "xdut.pb", "xdut.nb")
LEGS = (("xdut.pa", "xdut.na"), ("xdut.pb", "xdut.nb"))
FIRED_WINDOW = 15
PERIOD_GUARD = 20e-9
SETTLED = 0.01
GATE_SETTLE = 20e-9


# supplies and references

def logic_levels(waves):
    vdd = float(np.median(wave(waves, "vdd")))
    return 0.3 * vdd, 0.7 * vdd


def bridge_levels(waves):
    vddh = float(np.median(wave(waves, "vddh")))
    return 0.3 * vddh, 0.7 * vddh


def supplies_up(waves):
    """Instant from which both supplies stay within 1 % of their level, in seconds."""
    time = waves["time"]
    latest = 0.0
    for name in ("vdd", "vddh"):
        supply = wave(waves, name)
        level = float(np.median(supply))
        if level <= 0:
            raise WaveformError(f"{name} is not positive")
        outside = np.nonzero(np.abs(supply - level) > SETTLED * level)[0]
        if outside.size and outside[-1] == time.size - 1:
            raise WaveformError(f"{name} is not settled at the end of the run")
        if outside.size:
            latest = max(latest, float(time[outside[-1] + 1]))
    return latest


def reference_edges(waves):
    time = waves["time"]
    low, high = logic_levels(waves)
    ref_rises = rising(time, wave(waves, "ref"), low, high)
    if ref_rises.size < 3:
        raise WaveformError("ref has fewer than three rising edges")
    period = float(np.median(np.diff(ref_rises)))
    return ref_rises, period


def code_at(waves, instant):
    time = waves["time"]
    low, high = logic_levels(waves)
    code = 0
    for bit in range(3):
        if level_at(time, wave(waves, f"phase{bit}"), instant) > 0.5 * (low + high):
            code |= 1 << bit
    return code


def skip_level(waves):
    time = waves["time"]
    low, high = logic_levels(waves)
    level = 0
    for bit in range(3):
        if level_at(time, wave(waves, f"skip{bit}"), time[-1]) > 0.5 * (low + high):
            level |= 1 << bit
    return level


# calibration

def calibration(waves, period):
    time = waves["time"]
    low, high = logic_levels(waves)
    releases = rising(time, wave(waves, "rst_n"), low, high)
    if releases.size == 0:
        raise WaveformError("rst_n is never released")
    done = rising(time, wave(waves, "cal_done"), low, high)
    done = done[done > releases[-1]]
    if done.size == 0:
        raise WaveformError("cal_done never rises after reset release")
    return float(done[0]), (done[0] - releases[-1]) / period


# bridge edges

def bridge_edges(waves):
    time = waves["time"]
    low, high = bridge_levels(waves)
    found = {}
    for output in ("outp", "outn"):
        times, directions = edges(time, wave(waves, output), low, high)
        found[f"{output}_rise"] = times[directions > 0]
        found[f"{output}_fall"] = times[directions < 0]
    return found


def phase_errors(waves, ref_rises, period, after):
    """Worst error of codes against code 0, per edge type, in seconds."""
    step = period / PHASES
    worst = {}
    codes_seen = set()

    for kind, times in bridge_edges(waves).items():
        times = times[times > after]
        by_code = {}
        for instant in times:
            previous = ref_rises[ref_rises <= instant]
            if previous.size == 0:
                continue
            phase = (instant - previous[-1]) % period
            by_code.setdefault(code_at(waves, instant), []).append(phase)
        if 0 not in by_code:
            raise WaveformError(f"no {kind} edge at phase code 0")
        origin = float(np.mean(by_code[0]))
        for code, phases in by_code.items():
            codes_seen.add(code)
            error = (np.array(phases) - origin - code * step + period / 2) % period - period / 2
            worst[(kind, code)] = float(np.max(np.abs(error)))

    if len(codes_seen) < 2:
        raise WaveformError("the bridge fired at one phase code only")
    return worst


# firing

def fired_periods(waves, after):
    starts = bridge_edges(waves)["outp_rise"]
    return starts[starts > after]


def code_starts(waves, after, code):
    return np.array([instant for instant in fired_periods(waves, after)
                     if code_at(waves, instant) == code])


def holds_cycle(waves, period, after, code):
    starts = code_starts(waves, after, code)
    return starts.size > 0 and waves["time"][-1] >= starts[0] + (FIRED_WINDOW - 0.5) * period


def fired_fraction(waves, period, after, code):
    starts = code_starts(waves, after, code)
    if starts.size == 0:
        raise WaveformError(f"no fired period at phase code {code}")
    window_end = starts[0] + (FIRED_WINDOW - 0.5) * period
    if waves["time"][-1] < window_end:
        raise WaveformError("the run ends inside the fired-fraction window")
    count = int(np.sum(starts < window_end))
    return count / FIRED_WINDOW, count


def gate_edges(waves):
    time = waves["time"]
    low, high = bridge_levels(waves)
    found = []
    for gate in GATES:
        times, _ = edges(time, wave(waves, gate), low, high)
        found.extend(times)
    return np.sort(np.array(found, dtype=float))


def stray_edges(waves, period, cal_done):
    """Gate edges before cal_done, and later gate edges outside every fired period.

    The gates follow the supplies while they ramp up, so early edges count
    from 20 ns after both supplies have settled, which is still before the
    first edge of ref can reach the bridge.
    """
    gates = gate_edges(waves)
    powered = supplies_up(waves) + GATE_SETTLE
    early = int(np.sum((gates >= powered) & (gates < cal_done)))
    starts = fired_periods(waves, cal_done)
    stray = 0
    for instant in gates[gates >= cal_done]:
        inside = (instant >= starts - PERIOD_GUARD) & (instant <= starts + period + PERIOD_GUARD)
        if not np.any(inside):
            stray += 1
    return early, stray


def longest_overlap(waves):
    """Longest time that both devices of one bridge leg conduct, in seconds."""
    time = waves["time"]
    vddh = wave(waves, "vddh")
    longest = 0.0
    for pgate, ngate in LEGS:
        timing = gate_timing.leg_timing(time, wave(waves, pgate), wave(waves, ngate), vddh)
        longest = max([longest] + timing["overlaps"])
    return longest


def supply_current(waves, period, after, code):
    """Mean 1.2 V current over whole periods at one phase code, in amperes."""
    time = waves["time"]
    starts = code_starts(waves, after, code)
    if starts.size < 2:
        raise WaveformError(f"too few fired periods at phase code {code} for the supply current")
    begin = starts[0]
    count = int(np.floor((starts[-1] - begin) / period))
    end = begin + count * period
    window = (time >= begin) & (time <= end)
    current = -wave(waves, "i(vdd)")
    return float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


# report

def main(run_folder):
    waves = read_wrdata(os.path.join(run_folder, "channel.dat"))
    ref_rises, period = reference_edges(waves)
    cal_done, cal_periods = calibration(waves, period)
    level = skip_level(waves)

    errors = phase_errors(waves, ref_rises, period, cal_done)
    early, stray = stray_edges(waves, period, cal_done)
    overlap = longest_overlap(waves)

    figures = {
        "cal_periods": cal_periods,
        "phase_error_ns": max(errors.values()) * 1e9,
        "overlap_ns": overlap * 1e9,
        "skip_edges": stray,
        "early_edges": early,
    }

    # The deck runs a whole LFSR cycle at code 7 only where the fired
    # fraction is judged, and the 1.2 V current is taken over that cycle.
    if holds_cycle(waves, period, cal_done, PHASES - 1):
        fraction, count = fired_fraction(waves, period, cal_done, PHASES - 1)
        figures["fired_count"] = count
        figures["fired_error"] = abs(fraction - (PHASES - level) / PHASES)
        figures["idd_ua"] = supply_current(waves, period, cal_done, PHASES - 1) * 1e6
    else:
        print("note: no whole LFSR cycle at code 7, so fired_error and idd_ua are not measured")
    for (kind, code), error in sorted(errors.items()):
        figures[f"phase_error_{kind}_code{code}_ns"] = error * 1e9
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("channel_post: no run folder (SIGNOFF_DIR)")
    try:
        main(folder)
    except WaveformError as error:
        sys.exit(f"channel_post: {error}")
