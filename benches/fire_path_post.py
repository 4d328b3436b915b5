#!/usr/bin/env python3
# ============================================================================
# fire_path_post.py  gate edges, overlap and settling under reset
# ============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402
from waveform import WaveformError, falling, rising  # noqa: E402

WAVEFORMS = "fire_path_gates.txt"
NAMES     = ("v(vdd)", "v(vddh)", "v(rst_n)", "v(pa)", "v(na)", "v(pb)", "v(nb)")

# skip_gen flip-flop outputs that the start case sets to 1; lfsr0 holds s0
# inverted
STARTED   = ("v(xskip.reset_meta)", "v(xskip.reset_c_n)", "v(xskip.fire_meta)",
             "v(xskip.fire_c)", "v(xskip.s0_n)", "v(xskip.s1)", "v(xskip.s2)",
             "v(xskip.s3)", "v(xskip.gate_a)", "v(xskip.gate_b)")

# two carrier periods, so that a gate moved by the next carrier edges is seen
WATCH = 500e-9


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def logic_levels(columns):
    vdd = float(np.median(columns["v(vdd)"]))
    if vdd <= 0:
        raise WaveformError("vdd is not positive")
    return 0.3 * vdd, 0.7 * vdd


def low_until(columns, begin):
    """End of the run, or rst_n's first rise after begin; at least WATCH later."""
    time = columns["time"]
    low, high = logic_levels(columns)
    releases = rising(time, columns["v(rst_n)"], low, high)
    releases = releases[releases > begin]
    end = float(releases[0]) if releases.size else float(time[-1])
    if end - begin < WATCH:
        raise WaveformError(f"rst_n is low for only {(end - begin) * 1e9:.1f} ns of the run, "
                            f"less than {WATCH * 1e9:.0f} ns")
    return end


def reset_window(columns):
    """From rst_n falling through half vdd to its next rise or the end of the run."""
    low, high = logic_levels(columns)
    falls = falling(columns["time"], columns["v(rst_n)"], low, high)
    if falls.size == 0:
        raise WaveformError("rst_n never falls")
    begin = float(falls[0])
    return begin, low_until(columns, begin)


def start_window(columns):
    """From the start of a run that begins under reset to rst_n's rise or the end."""
    low, high = logic_levels(columns)
    begin = float(columns["time"][0])
    if columns["v(rst_n)"][0] > low:
        raise WaveformError(f"rst_n starts at {columns['v(rst_n)'][0]:.3f} V, not low")
    for name in STARTED:
        if columns[name][0] < high:
            raise WaveformError(f"{name} starts at {columns[name][0]:.3f} V, "
                                f"so the flip-flops did not start at 1")
    return begin, low_until(columns, begin)


# ----------------------------------------------------------------------------
# Conduction
# ----------------------------------------------------------------------------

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

def rest_figures(columns, begin, end):
    """Gate edges, overlap, settling and dead time between begin and end.

    A leg is out of rest at begin if its pMOS conducts or its nMOS does not.
    Its return to rest is its first pMOS turn-off after begin, if the pMOS
    conducted, and its first nMOS turn-on, if the nMOS did not, in either
    order. Every other change of conduction of pa, na, pb or nb in the window
    is an edge. Returns the figures and the legs out of rest at begin.
    """
    moving = []
    edges = 0
    settles = []
    deads = []
    overlaps = [0.0]
    for leg, pgate, ngate in gate_timing.LEGS:
        p_start, p_events = gate_timing.conduction(columns, pgate, "p")
        n_start, n_events = gate_timing.conduction(columns, ngate, "n")
        p_window = [moment for moment, _ in p_events if begin < moment <= end]
        n_window = [moment for moment, _ in n_events if begin < moment <= end]
        edges += len(p_window) + len(n_window)

        p_on = conducts_at(p_start, p_events, begin)
        n_on = conducts_at(n_start, n_events, begin)
        if p_on or not n_on:
            moving.append(leg)
            rest = []
            if p_on:
                p_off = [moment for moment, state in p_events if not state and begin < moment <= end]
                if not p_off:
                    raise WaveformError(f"the pMOS of leg {leg} still conducts "
                                        f"{(end - begin) * 1e9:.1f} ns after the window opens")
                rest.append(p_off[0])
            if not n_on:
                n_turn = [moment for moment, state in n_events if state and begin < moment <= end]
                if not n_turn:
                    raise WaveformError(f"the nMOS of leg {leg} never turns on in the window")
                rest.append(n_turn[0])
            if p_on and not n_on:
                deads.append(rest[1] - rest[0])
            edges -= len(rest)
            settles.append(max(rest) - begin)

        overlaps += gate_timing.overlap_lengths(spans_within(p_start, p_events, begin, end),
                                                spans_within(n_start, n_events, begin, end))

    figures = {
        "edges": edges,
        "overlap_ns": max(overlaps) * 1e9,
        "settle_ns": max(settles) * 1e9 if settles else 0.0,
    }
    if deads:
        figures["dead_ns"] = min(deads) * 1e9
    return figures, moving


def named(prefix, figures):
    return {f"{prefix}_{name}": value for name, value in figures.items()}


def reset_figures(columns):
    """Figures from rst_n falling; a leg must be out of rest when it falls."""
    begin, end = reset_window(columns)
    figures, moving = rest_figures(columns, begin, end)
    if not moving:
        raise WaveformError(f"no leg is active when rst_n falls at {begin * 1e9:.2f} ns")
    return named("reset", figures)


def start_figures(columns):
    """Figures from the start of a run begun under reset with the flip-flops at 1."""
    begin, end = start_window(columns)
    figures, moving = rest_figures(columns, begin, end)
    if not moving:
        raise WaveformError("no leg is out of rest at the start")
    return named("start", figures)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate edges under reset")
    parser.add_argument("--start", action="store_true",
                        help="the run begins under reset with the flip-flops at 1")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("fire_path_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    names = NAMES + STARTED if arguments.start else NAMES
    try:
        columns = gate_timing.read_wrdata(os.path.join(folder, WAVEFORMS), names)
        figures = start_figures(columns) if arguments.start else reset_figures(columns)
    except WaveformError as error:
        print(f"fire_path_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name.endswith("_edges"):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
