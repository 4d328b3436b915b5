# =============================================================================
# bridge_signals.py  piecewise-linear gate and logic waveforms for tests
# =============================================================================

import numpy as np

import gate_timing

VDD  = 1.2
VDDH = 3.3
RAMP = 0.5e-9

# fraction of a gate ramp at which its device changes state
TURN_ON  = gate_timing.THRESHOLD / VDDH
TURN_OFF = 1 - TURN_ON


def gate_wave(kind, conducting, changes):
    """Breakpoints of a gate whose device changes state exactly at the given instants."""
    on_level = VDDH if kind == "n" else 0.0
    off_level = VDDH - on_level
    points = [(0.0, on_level if conducting else off_level)]
    for instant in sorted(changes):
        conducting = not conducting
        begin = instant - RAMP * (TURN_ON if conducting else TURN_OFF)
        points += [(begin, points[-1][1]), (begin + RAMP, on_level if conducting else off_level)]
    return points


def logic_wave(high, crossings, ramp=RAMP):
    """Breakpoints of a logic pin that crosses half vdd at the given instants."""
    points = [(0.0, VDD if high else 0.0)]
    for instant in sorted(crossings):
        high = not high
        points += [(instant - ramp / 2, points[-1][1]), (instant + ramp / 2, VDD if high else 0.0)]
    return points


def sample(waves, stop, step):
    """Columns on a grid of step that also holds every breakpoint."""
    corners = [instant for points in waves.values() for instant, _ in points]
    time = np.union1d(np.arange(0.0, stop, step), [t for t in corners if 0 <= t <= stop])
    columns = {"time": time, "v(vdd)": np.full_like(time, VDD),
               "v(vddh)": np.full_like(time, VDDH)}
    for name, points in waves.items():
        instants, levels = zip(*points)
        columns[f"v({name})"] = np.interp(time, instants, levels)
    return columns


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
