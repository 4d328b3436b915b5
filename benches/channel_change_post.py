#!/usr/bin/env python3
# =============================================================================
# channel_change_post.py  carrier and firing at the channel's last code change
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_post  # noqa: E402
from code_change_post import pulses, runts  # noqa: E402
from waveform import WaveformError, falling, read_wrdata, rising, wave  # noqa: E402

# pin crossings closer than this belong to one code change
GROUP = 20e-9

# A pulse that ends this long before the first pin crossing still counts
# with the change, since the pins ramp over 5 ns.
LEAD = 10e-9


# code change

def last_change(waves):
    """First half-vdd crossing of any phase pin in the last code change, in seconds."""
    time = waves["time"]
    low, high = channel_post.logic_levels(waves)
    crossings = []
    for bit in range(3):
        pin = wave(waves, f"phase{bit}")
        crossings += list(rising(time, pin, low, high)) + list(falling(time, pin, low, high))
    if not crossings:
        raise WaveformError("the phase code never changes")
    crossings = np.sort(np.array(crossings))
    groups = np.split(crossings, np.flatnonzero(np.diff(crossings) > GROUP) + 1)
    return float(groups[-1][0])


def after_tap(waves, instant):
    time = waves["time"]
    low, high = channel_post.logic_levels(waves)
    edges = rising(time, wave(waves, "xdut.tap0"), low, high)
    before = edges[edges <= instant]
    if before.size == 0:
        raise WaveformError(f"tap 0 never rises before the change at {instant * 1e9:.2f} ns")
    return instant - float(before[-1])


# carrier

def carrier_window(waves, instant, period):
    """Narrowest carrier pulse ending near the change, and the runts there."""
    time = waves["time"]
    vdd = float(np.median(wave(waves, "vdd")))
    carrier = wave(waves, "xdut.carrier")
    begin, end = instant - LEAD, instant + period
    widths = [last - first for first, last, _ in pulses(time, carrier, vdd) if begin <= last < end]
    if not widths:
        raise WaveformError(f"no carrier pulse ends after the change at {instant * 1e9:.2f} ns")
    ends = np.array(runts(time, carrier, vdd))
    return min(widths), int(np.count_nonzero((ends >= begin) & (ends < end)))


# firing after the change

def fired_pattern(waves, period, instant):
    """1 for each fired period of the LFSR cycle after the change, 0 for a skipped one."""
    starts = channel_post.fired_periods(waves, instant)
    if starts.size == 0:
        raise WaveformError("no period fires after the change")
    first = starts[0]
    if waves["time"][-1] < first + (channel_post.FIRED_WINDOW - 0.5) * period:
        raise WaveformError("the run ends inside the fired-fraction window")
    slots = np.round((starts - first) / period).astype(int)
    return [int(np.any(slots == slot)) for slot in range(channel_post.FIRED_WINDOW)], float(first)


def gate_edges_between(waves, begin, end):
    gates = channel_post.gate_edges(waves)
    return int(np.count_nonzero((gates >= begin) & (gates < end)))


# report

def main(run_folder):
    waves = read_wrdata(os.path.join(run_folder, "channel.dat"))
    _, period = channel_post.reference_edges(waves)
    instant = last_change(waves)
    pulse, runt_count = carrier_window(waves, instant, period)
    pattern, first = fired_pattern(waves, period, instant)

    figures = {
        "change_after_tap_ns": after_tap(waves, instant) * 1e9,
        "change_pulse_ns": pulse * 1e9,
        "change_runts": runt_count,
        "change_gate_edges": gate_edges_between(waves, instant - LEAD,
                                                first - channel_post.PERIOD_GUARD),
        "fired_after_change": sum(pattern),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("note: fired periods after the change: " + "".join(map(str, pattern)))


if __name__ == "__main__":
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("channel_change_post: no run folder (SIGNOFF_DIR)")
    try:
        main(folder)
    except WaveformError as error:
        sys.exit(f"channel_change_post: {error}")
