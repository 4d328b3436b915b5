#!/usr/bin/env python3
# ============================================================================
# fire_path_post.py  gate edges, overlap and settling after a reset
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402
from waveform import WaveformError, falling, rising  # noqa: E402

WAVEFORMS = "fire_path_gates.txt"
NAMES     = ("v(vdd)", "v(vddh)", "v(rst_n)", "v(pa)", "v(na)", "v(pb)", "v(nb)")

# two carrier periods, so that a gate moved by the next carrier edges is seen
WATCH = 500e-9


# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

def reset_window(columns):
    """From rst_n falling through half vdd to its next rise or the end of the run."""
    time = columns["time"]
    vdd = float(np.median(columns["v(vdd)"]))
    if vdd <= 0:
        raise WaveformError("vdd is not positive")
    low, high = 0.3 * vdd, 0.7 * vdd

    falls = falling(time, columns["v(rst_n)"], low, high)
    if falls.size == 0:
        raise WaveformError("rst_n never falls")
    begin = float(falls[0])
    releases = rising(time, columns["v(rst_n)"], low, high)
    releases = releases[releases > begin]
    end = float(releases[0]) if releases.size else float(time[-1])
    if end - begin < WATCH:
        raise WaveformError(f"rst_n is low for only {(end - begin) * 1e9:.1f} ns of the run, "
                            f"less than {WATCH * 1e9:.0f} ns")
    return begin, end


# ----------------------------------------------------------------------------
# Conduction
# ----------------------------------------------------------------------------

def conduction(columns, gate, kind):
    """State at the start and (instant, conducts) at every change, by gate_timing."""
    margin = gate_timing.overdrive_margin(columns[gate], columns["v(vddh)"], kind)
    return gate_timing.crossings(columns["time"], margin)


def conducts_at(start, events, instant):
    state = start
    for moment, new_state in events:
        if moment > instant:
            break
        state = new_state
    return state


def spans_within(start, events, begin, end):
    """Conduction intervals clipped to [begin, end]."""
    spans = gate_timing.intervals(start, events, np.inf)
    return [(max(first, begin), min(last, end)) for first, last in spans
            if last > begin and first < end]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def reset_figures(columns):
    """Gate edges, overlap, settling and dead time after the reset.

    Edges are counted from rst_n falling through half vdd to its next rise, or
    to the end of the run. A leg is active if its pMOS conducts at that
    instant. Its return to rest is its first pMOS turn-off after the reset
    and, if its nMOS was off at the reset, its first nMOS turn-on after the
    reset, in either order. Every other change of conduction of pa, na, pb or
    nb in the window is a reset edge.
    """
    begin, end = reset_window(columns)

    active = []
    edges = 0
    settles = []
    deads = []
    overlaps = [0.0]
    for leg, pgate, ngate in gate_timing.LEGS:
        p_start, p_events = conduction(columns, pgate, "p")
        n_start, n_events = conduction(columns, ngate, "n")
        p_window = [moment for moment, _ in p_events if begin < moment <= end]
        n_window = [moment for moment, _ in n_events if begin < moment <= end]
        edges += len(p_window) + len(n_window)

        if conducts_at(p_start, p_events, begin):
            active.append(leg)
            p_off = [moment for moment, state in p_events if not state and begin < moment <= end]
            if not p_off:
                raise WaveformError(f"the pMOS of leg {leg} still conducts "
                                    f"{(end - begin) * 1e9:.1f} ns after the reset")
            rest = [p_off[0]]
            if not conducts_at(n_start, n_events, begin):
                n_on = [moment for moment, state in n_events if state and begin < moment <= end]
                if not n_on:
                    raise WaveformError(f"the nMOS of leg {leg} never turns on after the reset")
                rest.append(n_on[0])
                deads.append(n_on[0] - p_off[0])
            edges -= len(rest)
            settles.append(max(rest) - begin)

        overlaps += gate_timing.overlap_lengths(spans_within(p_start, p_events, begin, end),
                                                spans_within(n_start, n_events, begin, end))

    if not active:
        raise WaveformError(f"no leg is active when rst_n falls at {begin * 1e9:.2f} ns")
    figures = {
        "reset_edges": edges,
        "reset_overlap_ns": max(overlaps) * 1e9,
        "reset_settle_ns": max(settles) * 1e9,
    }
    if deads:
        figures["reset_dead_ns"] = min(deads) * 1e9
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fire_path_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        columns = gate_timing.read_wrdata(os.path.join(folder, WAVEFORMS), NAMES)
        figures = reset_figures(columns)
    except WaveformError as error:
        print(f"fire_path_post: {error}", file=sys.stderr)
        return 1
    print(f"reset_edges = {figures.pop('reset_edges')}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
