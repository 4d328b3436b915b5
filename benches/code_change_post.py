#!/usr/bin/env python3
# ============================================================================
# code_change_post.py  carrier pulses and gate edges after code changes
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402
from waveform import WaveformError, falling, level_at, rising  # noqa: E402

WAVEFORMS = "code_change.txt"
PHASES    = ("v(phase0)", "v(phase1)", "v(phase2)")
NAMES     = ("v(vdd)", "v(vddh)", "v(tap0)", "v(fire_en)") + PHASES + (
             "v(carrier)", "v(pa)", "v(na)", "v(pb)", "v(nb)")

# pin edges closer than this belong to one code change
GROUP = 20e-9

# A change's window opens this long before its first pin crossing, so that a
# pulse cut short while the pins are still ramping counts with the change.
LEAD = 10e-9

# the carrier leaves a rail past these fractions of vdd
RAIL_LOW  = 0.2
RAIL_HIGH = 0.8


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def supply(columns):
    vdd = float(np.median(columns["v(vdd)"]))
    if vdd <= 0:
        raise WaveformError("vdd is not positive")
    return vdd


def code_at(columns, instant, vdd):
    code = 0
    for bit, name in enumerate(PHASES):
        level = level_at(columns["time"], columns[name], instant)
        if 0.3 * vdd < level < 0.7 * vdd:
            raise WaveformError(f"{name} is at {level:.3f} V at {instant * 1e9:.2f} ns, "
                                f"between the logic levels")
        code |= (level > 0.5 * vdd) << bit
    return code


def code_changes(columns, vdd):
    """(instant, old code, new code) of every change of the phase pins.

    The instant is the first half-vdd crossing of any pin in the change.
    """
    time = columns["time"]
    instants = np.sort(np.concatenate([
        np.concatenate([rising(time, columns[name], 0.3 * vdd, 0.7 * vdd),
                        falling(time, columns[name], 0.3 * vdd, 0.7 * vdd)])
        for name in PHASES]))
    if instants.size == 0:
        raise WaveformError("the phase code never changes")

    groups = np.split(instants, np.flatnonzero(np.diff(instants) > GROUP) + 1)
    changes = []
    for group in groups:
        old = code_at(columns, group[0] - GROUP / 2, vdd)
        new = code_at(columns, group[-1] + GROUP / 2, vdd)
        if old == new:
            raise WaveformError(f"the pins move at {group[0] * 1e9:.2f} ns "
                                f"but the code stays at {old}")
        changes.append((float(group[0]), old, new))
    return changes


# ----------------------------------------------------------------------------
# Carrier
# ----------------------------------------------------------------------------

def pulses(time, carrier, vdd):
    """(start, end, high) of every pulse between half-vdd crossings."""
    middle = 0.5 * vdd
    above = carrier > middle
    indices = np.flatnonzero(above[1:] != above[:-1])
    crossings = []
    for index in indices:
        before, after = carrier[index], carrier[index + 1]
        fraction = (middle - before) / (after - before)
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return [(crossings[k], crossings[k + 1], bool(above[indices[k] + 1]))
            for k in range(len(crossings) - 1)]


def runts(time, carrier, vdd):
    """Ends of every excursion from a rail that misses the other rail.

    An excursion runs while the carrier is past RAIL_LOW (upward) or short
    of RAIL_HIGH (downward); one still open at either end of the run is left
    out.
    """
    ends = []
    for leaves, reaches in ((carrier > RAIL_LOW * vdd, carrier >= RAIL_HIGH * vdd),
                            (carrier < RAIL_HIGH * vdd, carrier <= RAIL_LOW * vdd)):
        changes = np.flatnonzero(leaves[1:] != leaves[:-1]) + 1
        bounds = np.concatenate([[0], changes, [leaves.size]])
        for first, last in zip(bounds[:-1], bounds[1:]):
            if not leaves[first] or first == 0 or last == leaves.size:
                continue
            if not reaches[first:last].any():
                ends.append(float(time[last]))
    return sorted(ends)


# ----------------------------------------------------------------------------
# Bridge
# ----------------------------------------------------------------------------

def conduction_changes(columns):
    """Times of every change of conduction of the four bridge devices."""
    moments = []
    for _, pgate, ngate in gate_timing.LEGS:
        for gate, kind in ((pgate, "p"), (ngate, "n")):
            _, events = gate_timing.conduction(columns, gate, kind)
            moments += [moment for moment, _ in events]
    return np.sort(np.array(moments, dtype=float))


def check_fired(columns, until):
    """Each leg's pMOS must have turned on before until, or the case tests nothing."""
    for leg, pgate, _ in gate_timing.LEGS:
        _, events = gate_timing.conduction(columns, pgate, "p")
        if not [moment for moment, state in events if state and moment < until]:
            raise WaveformError(f"leg {leg} never fired before the first code change "
                                f"at {until * 1e9:.2f} ns")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def change_cases(columns):
    """One record for each code change, in the order of the run."""
    time = columns["time"]
    vdd = supply(columns)

    offs = falling(time, columns["v(fire_en)"], 0.3 * vdd, 0.7 * vdd)
    if offs.size == 0:
        raise WaveformError("fire_en never falls")
    fire_off = float(offs[0])

    changes = code_changes(columns, vdd)
    check_fired(columns, changes[0][0] - LEAD)
    for instant, _, _ in changes:
        if instant < fire_off or level_at(time, columns["v(fire_en)"], instant) > 0.3 * vdd:
            raise WaveformError(f"fire_en is not low at the change at {instant * 1e9:.2f} ns")
    tap_edges = rising(time, columns["v(tap0)"], 0.3 * vdd, 0.7 * vdd)

    carrier_pulses = pulses(time, columns["v(carrier)"], vdd)
    carrier_runts = np.array(runts(time, columns["v(carrier)"], vdd))
    gate_edges = conduction_changes(columns)

    begins = [instant - LEAD for instant, _, _ in changes]
    ends = begins[1:] + [np.inf]
    cases = []
    for (instant, old, new), begin, end in zip(changes, begins, ends):
        ending = [(last - first, high) for first, last, high in carrier_pulses
                  if begin <= last < end]
        if not ending:
            raise WaveformError(f"no carrier pulse ends after the change at "
                                f"{instant * 1e9:.2f} ns")
        width, high = min(ending)
        before = tap_edges[tap_edges <= instant]
        if before.size == 0:
            raise WaveformError(f"tap 0 never rises before the change at {instant * 1e9:.2f} ns")
        cases.append({
            "old": old,
            "new": new,
            "instant": instant,
            "after_tap": instant - float(before[-1]),
            "pulse": width,
            "high": high,
            "runts": int(np.count_nonzero((carrier_runts >= begin) & (carrier_runts < end))),
            "edges": int(np.count_nonzero((gate_edges >= begin) & (gate_edges < end))),
        })
    return cases


def change_figures(cases):
    """Figures of each pair of codes and of the worst change."""
    figures = {}
    for case in cases:
        pair = f"{case['old']}_to_{case['new']}"
        pulse = case["pulse"] * 1e9
        figures[f"pulse_{pair}_ns"] = min(pulse, figures.get(f"pulse_{pair}_ns", np.inf))
        figures[f"edges_{pair}"] = case["edges"] + figures.get(f"edges_{pair}", 0)
    figures["change_pulse_ns"] = min(case["pulse"] for case in cases) * 1e9
    figures["change_edges"] = sum(case["edges"] for case in cases)
    figures["carrier_runts"] = sum(case["runts"] for case in cases)
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("code_change_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        columns = gate_timing.read_wrdata(os.path.join(folder, WAVEFORMS), NAMES)
        cases = change_cases(columns)
        figures = change_figures(cases)
    except WaveformError as error:
        print(f"code_change_post: {error}", file=sys.stderr)
        return 1

    for case in cases:
        print(f"code {case['old']} to {case['new']} at {case['instant'] * 1e9:.2f} ns, "
              f"{case['after_tap'] * 1e9:.2f} ns after tap 0 rose: shortest pulse "
              f"{case['pulse'] * 1e9:.3f} ns {'high' if case['high'] else 'low'}, "
              f"{case['runts']} runts, {case['edges']} gate edges")
    worst = min(cases, key=lambda case: case["pulse"])
    print(f"worst change: code {worst['old']} to {worst['new']}")
    for name, value in figures.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.4f}")
        else:
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
