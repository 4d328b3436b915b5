# =============================================================================
# waveform.py  wrdata reader and edge finder for bench post scripts
# =============================================================================

import numpy as np


class WaveformError(Exception):
    pass


# wrdata reader

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")

    if len(header) < 2 or not rows:
        raise WaveformError(f"{path} holds no waveform")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise WaveformError(f"{path} has a line that is not numbers")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path} has {data.shape} values under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path} has time running backwards")
    waves = {vector_name(name): data[:, column] for column, name in enumerate(header)}
    waves["time"] = time
    return waves


def vector_name(name):
    """Node voltages are keyed by the bare node name, as v(ref) becomes ref."""
    key = name.lower()
    if key.startswith("v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def wave(waves, name):
    key = vector_name(name)
    if key not in waves:
        raise WaveformError(f"the waveform {name} is missing")
    return waves[key]


# edges

def edges(time, signal, low, high):
    """Return (times, directions) of every full swing from below low to above high.

    Each edge is timed at its last midpoint crossing, by linear interpolation,
    and direction is +1 for rising and -1 for falling.  The hysteresis keeps
    ringing around one threshold from counting twice.
    """
    if not low < high:
        raise WaveformError("edge thresholds are not in order")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    middle = 0.5 * (low + high)

    # hysteresis state, carried forward between the thresholds
    marks = np.where(signal >= high, 1, np.where(signal <= low, 0, -1))
    known = np.flatnonzero(marks >= 0)
    if known.size < 2:
        return np.array([], dtype=float), np.array([], dtype=int)
    states = marks[known]
    changes = np.flatnonzero(np.diff(states) != 0) + 1
    ends = known[changes]
    directions = np.where(states[changes] == 1, 1, -1)

    # last midpoint crossing before each change
    above = signal >= middle
    crossings = np.flatnonzero(above[1:] != above[:-1]) + 1
    times = []
    for end in ends:
        position = np.searchsorted(crossings, end, side="right") - 1
        index = crossings[position]
        before, after = signal[index - 1], signal[index]
        fraction = (middle - before) / (after - before)
        times.append(time[index - 1] + fraction * (time[index] - time[index - 1]))

    return np.array(times, dtype=float), directions.astype(int)


def rising(time, signal, low, high):
    times, directions = edges(time, signal, low, high)
    return times[directions > 0]


def falling(time, signal, low, high):
    times, directions = edges(time, signal, low, high)
    return times[directions < 0]


def level_at(time, signal, instant):
    return float(np.interp(instant, time, signal))
