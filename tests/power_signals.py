# =============================================================================
# power_signals.py  synthetic runs of the power bench for tests
# =============================================================================

import numpy as np

import power_bench
import power_charge

VDD    = 1.2
PERIOD = power_bench.PERIOD
FIRST  = power_bench.FIRST_EDGE
RAMP   = 2e-9
STEP   = 0.5e-9


def fired_schedule(level, periods, start=0):
    """Fired flags of every period of a run from the LFSR state start."""
    pattern = power_charge.lfsr_pattern(level, start=start)
    fired = []
    while len(fired) < periods:
        fired += pattern
    return fired[:periods]


def square(time, starts, width, level=VDD):
    """Trapezoids of RAMP edges starting at each start and width long."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / RAMP, 0, 1)
        fall = np.clip((time - start - width) / RAMP, 0, 1)
        wave += level * (rise - fall)
    return wave


def run(level, lead, charge, stop=None, fired=None, start=0):
    """Columns of a bench run in which each fired period draws charge.

    The current flows during the A half only, as a negative source current.
    """
    stop = power_bench.stop_time(lead) if stop is None else stop
    time = np.arange(0.0, stop + STEP / 2, STEP)
    periods = int((stop - FIRST) // PERIOD) + 1
    starts = FIRST - RAMP / 2 + PERIOD * np.arange(periods)
    fired = fired_schedule(level, periods, start) if fired is None else fired
    chosen = [start for start, fire in zip(starts, fired) if fire]
    drive_a = square(time, [start + 1e-9 for start in chosen], PERIOD / 2 - 4e-9)
    current = np.zeros_like(time)
    for start in chosen:
        inside = (time >= start + 5e-9) & (time < start + 105e-9)
        current[inside] = -charge / 100e-9
    return {"time": time,
            "v(carrier)": square(time, starts, PERIOD / 2),
            "v(drive_a)": drive_a,
            "v(drive_b)": np.zeros_like(time),
            "i(vddh)": current}


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
