#!/usr/bin/env python3
# ============================================================================
# gate_timing.py  bridge-leg dead time, overlap and output swing
# ============================================================================
"""Dead time and overlap of the bridge legs from their gate waveforms.

A bridge nMOS conducts while its gate is more than THRESHOLD above vss, and
a bridge pMOS while its gate is more than THRESHOLD below vddh. The dead time
of an edge runs from the end of conduction of the device turning off to the
start of conduction of the device turning on. An edge at which the device
turning on starts while the other still conducts has no dead time, and the
time that both conduct is its overlap, which also counts as a negative
dead time.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

# 0.4 V lies 110 mV below the lowest constant-current threshold of the
# thick-oxide devices over the corners (0.51 V nMOS, 0.52 V pMOS, ff at
# 70 C, 100 nA times W/L), where a bridge device carries only a few uA.
THRESHOLD = 0.4

LEGS = (("a", "v(pa)", "v(na)"), ("b", "v(pb)", "v(nb)"))
EDGES = ("rise", "fall")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Named columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    waves = waveform.read_wrdata(path)
    if waves["time"].size < 3:
        raise WaveformError(f"{path}: fewer than three samples")
    columns = {"time": waves["time"]}
    for name in names:
        columns[name] = waveform.wave(waves, name)
    return columns


# ----------------------------------------------------------------------------
# Conduction
# ----------------------------------------------------------------------------

def overdrive_margin(gate, vddh, kind, threshold=THRESHOLD):
    """Gate drive beyond the conduction threshold; positive while on."""
    if kind == "n":
        return gate - threshold
    if kind == "p":
        return (vddh - gate) - threshold
    raise ValueError(f"device kind {kind!r} is neither 'n' nor 'p'")


def crossings(time, margin):
    """Times at which margin changes sign, each with the new state."""
    state = margin > 0
    events = []
    for index in np.nonzero(state[1:] != state[:-1])[0]:
        m0, m1 = margin[index], margin[index + 1]
        t0, t1 = time[index], time[index + 1]
        instant = t0 + (t1 - t0) * m0 / (m0 - m1) if m0 != m1 else t1
        events.append((instant, bool(state[index + 1])))
    return bool(state[0]), events


def conduction(columns, gate, kind, threshold=THRESHOLD):
    """State at the start and (instant, conducts) at every change of one device."""
    margin = overdrive_margin(columns[gate], columns["v(vddh)"], kind, threshold)
    return crossings(columns["time"], margin)


def intervals(start_state, events, end):
    """Conduction intervals from an initial state and its events."""
    spans = []
    opened = -np.inf if start_state else None
    for instant, state in events:
        if state and opened is None:
            opened = instant
        elif not state and opened is not None:
            spans.append((opened, instant))
            opened = None
    if opened is not None:
        spans.append((opened, end))
    return spans


# ----------------------------------------------------------------------------
# Leg timing
# ----------------------------------------------------------------------------

def overlap_lengths(p_spans, n_spans):
    """Length of every time that a pMOS and an nMOS span both conduct."""
    lengths = []
    for p_begin, p_end in p_spans:
        for n_begin, n_end in n_spans:
            length = min(p_end, n_end) - max(p_begin, n_begin)
            if length > 0:
                lengths.append(length)
    return lengths


def leg_timing(time, pgate, ngate, vddh, threshold=THRESHOLD):
    """Dead times of one leg by edge, and the length of every overlap.

    rise: nMOS off, then pMOS on (output to vddh). fall: the reverse.
    """
    p_start, p_events = crossings(time, overdrive_margin(pgate, vddh, "p", threshold))
    n_start, n_events = crossings(time, overdrive_margin(ngate, vddh, "n", threshold))
    end = time[-1]
    p_spans = intervals(p_start, p_events, end)
    n_spans = intervals(n_start, n_events, end)

    dead = {"rise": [], "fall": []}
    for edge, own, other_events, other_spans in (
            ("rise", p_events, n_events, n_spans),
            ("fall", n_events, p_events, p_spans)):
        last_own_off = -np.inf
        for instant, state in own:
            if not state:
                last_own_off = instant
                continue
            held = [end for begin, end in other_spans if begin < instant < end]
            if held:
                dead[edge].append(instant - held[0])
                continue
            offs = [t for t, s in other_events if not s and last_own_off <= t <= instant]
            if offs:
                dead[edge].append(instant - offs[-1])

    return {"rise": dead["rise"], "fall": dead["fall"],
            "overlaps": overlap_lengths(p_spans, n_spans)}


def driver_timing(columns, threshold=THRESHOLD):
    """Least dead time of each leg and edge, the longest, and the worst overlap."""
    figures = {}
    overlaps = []
    longest = -np.inf
    for leg, pname, nname in LEGS:
        timing = leg_timing(columns["time"], columns[pname], columns[nname],
                            columns["v(vddh)"], threshold)
        for edge in EDGES:
            if not timing[edge]:
                raise WaveformError(f"leg {leg} has no {edge} edge to measure")
            figures[f"dead_{leg}_{edge}_ns"] = min(timing[edge]) * 1e9
            longest = max(longest, max(timing[edge]))
        overlaps += timing["overlaps"]
    figures["dead_time_ns"] = min(figures[f"dead_{leg}_{edge}_ns"]
                                  for leg, _, _ in LEGS for edge in EDGES)
    figures["dead_time_max_ns"] = longest * 1e9
    figures["overlap_ns"] = max(overlaps) * 1e9 if overlaps else 0.0
    return figures


# ----------------------------------------------------------------------------
# Output swing
# ----------------------------------------------------------------------------

def swing_ratio(columns, begin, end):
    """Differential peak to peak between begin and end, over mean vddh."""
    time = columns["time"]
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 3:
        raise WaveformError(f"fewer than three samples between {begin} and {end} s")
    differential = columns["v(outp)"][window] - columns["v(outn)"][window]
    supply = np.mean(columns["v(vddh)"][window])
    if supply <= 0:
        raise WaveformError("vddh is not positive in the swing window")
    return (differential.max() - differential.min()) / supply


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def turn_ons(time, gate, vddh, kind, begin, end, threshold=THRESHOLD):
    """Times between begin and end at which a device starts to conduct."""
    _, events = crossings(time, overdrive_margin(gate, vddh, kind, threshold))
    return [instant for instant, state in events if state and begin <= instant < end]


def powerup_edges(time, pgate, ngate, vddh, end, threshold=THRESHOLD):
    """Turn-on events of one leg before end, less the nMOS's first.

    The held state is nMOS on and pMOS off, so the one nMOS turn-on that
    enters it is expected and every other turn-on is an edge.
    """
    p_on = turn_ons(time, pgate, vddh, "p", -np.inf, end, threshold)
    n_on = turn_ons(time, ngate, vddh, "n", -np.inf, end, threshold)
    return len(p_on) + max(len(n_on) - 1, 0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", help="wrdata file of the gates, outputs and vddh")
    parser.add_argument("--swing-from", type=float, help="start of the swing window, s")
    parser.add_argument("--swing-to", type=float, help="end of the swing window, s")
    arguments = parser.parse_args(argv)

    names = ["v(pa)", "v(na)", "v(pb)", "v(nb)", "v(vddh)"]
    with_swing = arguments.swing_from is not None and arguments.swing_to is not None
    if with_swing:
        names += ["v(outp)", "v(outn)"]
    try:
        columns = read_wrdata(arguments.waveforms, names)
        figures = driver_timing(columns)
        if with_swing:
            figures["swing_ratio"] = swing_ratio(columns, arguments.swing_from,
                                                 arguments.swing_to)
    except WaveformError as error:
        print(f"gate_timing: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
