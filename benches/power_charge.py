# =============================================================================
# power_charge.py  vddh charge per carrier period and its line fit
# =============================================================================

import numpy as np

import waveform
from waveform import WaveformError

CYCLE = 15


# -----------------------------------------------------------------------------
# Fired pattern of skip_gen
# -----------------------------------------------------------------------------

def lfsr_state(step):
    """State (s0, s1, s2, s3) of x^4 + x^3 + 1 after step clocks from 0001."""
    if step < 0:
        raise ValueError(f"step {step} is negative")
    s0, s1, s2, s3 = 1, 0, 0, 0
    for _ in range(step):
        s0, s1, s2, s3 = s3 ^ s2, s0, s1, s2
    return s0, s1, s2, s3


def lfsr_pattern(level, cycle=CYCLE, start=0):
    """Fired periods of one LFSR cycle, as skip_gen decodes them.

    The LFSR starts from the state start clocks after the seed 0001, and a
    period fires when s3 s2 s1 plus the level stays below 8.
    """
    if level not in range(8):
        raise ValueError(f"skip level {level} is not one of 0 to 7")
    s0, s1, s2, s3 = lfsr_state(start)
    pattern = []
    for _ in range(cycle):
        pattern.append(4 * s3 + 2 * s2 + s1 + level < 8)
        s0, s1, s2, s3 = s3 ^ s2, s0, s1, s2
    return pattern


def history(fired, begin, cycle=CYCLE):
    """Periods before begin that fire as the steady pattern of the cycle does.

    The cycle from begin repeats for ever in steady state, so the period j
    before begin should fire as the cycle's period -j. Periods before the run
    are at rest, as skipped ones. The count stops at two cycles.
    """
    fired = np.asarray(fired, dtype=bool)
    if begin < 0 or begin + cycle > fired.size:
        raise WaveformError(f"a cycle from period {begin} does not fit in "
                            f"{fired.size} periods")
    window = fired[begin:begin + cycle]
    count = 0
    while count < 2 * cycle:
        before = begin - count - 1
        past = bool(fired[before]) if before >= 0 else False
        if past != bool(window[(-count - 1) % cycle]):
            break
        count += 1
    return count


def lead_periods(pattern, idle, needed, cycle=CYCLE):
    """Fewest periods after the first fired one so that needed periods agree."""
    pattern = list(pattern)
    for lead in range(2 * cycle):
        planned = [False] * idle + pattern * (lead // cycle + 2)
        if history(planned, idle + lead, cycle) >= needed:
            return lead
    raise WaveformError("no lead-in within two cycles reaches a steady pattern")


def shortest_start(level, needed, cycle=CYCLE):
    """LFSR start and lead-in of the shortest run from rest, and its first period fired.

    Every start gives one whole cycle, so the start whose own pattern reaches
    the needed history soonest is taken, the earliest of equals.
    """
    best = None
    for start in range(cycle):
        pattern = lfsr_pattern(level, cycle, start)
        if not pattern[0]:
            continue
        lead = lead_periods(pattern, 0, needed, cycle)
        if best is None or lead < best[1]:
            best = (start, lead)
    return best


# -----------------------------------------------------------------------------
# Periods
# -----------------------------------------------------------------------------

def period_starts(time, carrier, vdd):
    """Rising carrier edges at half vdd, which start each period's A half."""
    starts = waveform.rising(time, carrier, 0.3 * vdd, 0.7 * vdd)
    if starts.size < 2:
        raise WaveformError("the carrier has fewer than two rising edges")
    return starts


def integral(time, signal, begin, end):
    """Trapezoidal integral of signal from begin to end, both inside the run."""
    if not time[0] <= begin < end <= time[-1]:
        raise WaveformError(f"{begin:.4g} to {end:.4g} s lies outside the run")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def period_charges(time, supply_current, starts):
    """Charge delivered by the supply in each period between successive starts.

    ngspice gives a source's current flowing into its positive terminal, so a
    supply that delivers charge has a negative current.
    """
    return np.array([-integral(time, supply_current, begin, end)
                     for begin, end in zip(starts[:-1], starts[1:])])


def fired_periods(time, drive, starts, vdd):
    """True for each period in which the drive rises above half vdd."""
    fired = []
    for begin, end in zip(starts[:-1], starts[1:]):
        inside = (time >= begin) & (time < end)
        if not np.any(inside):
            raise WaveformError(f"no sample between {begin:.4g} and {end:.4g} s")
        fired.append(bool(np.max(drive[inside]) > 0.5 * vdd))
    return np.array(fired)


# -----------------------------------------------------------------------------
# One LFSR cycle
# -----------------------------------------------------------------------------

def cycle_window(fired, lead, needed, cycle=CYCLE):
    """First and last period index of the cycle measured after lead periods.

    The lead-in counts from the first fired period, and the run before the
    cycle must fire as the steady pattern does for needed periods.
    """
    fired = np.asarray(fired, dtype=bool)
    if not np.any(fired):
        raise WaveformError("no period fired")
    begin = int(np.argmax(fired)) + lead
    end = begin + cycle
    if end > fired.size:
        raise WaveformError(f"the run holds {fired.size} periods, {end} are needed")
    agreed = history(fired, begin, cycle)
    if agreed < needed:
        raise WaveformError(f"only {agreed} periods before the cycle fire as its "
                            f"steady pattern, {needed} are needed")
    return begin, end


def cycle_charge(charges, fired, lead, needed, cycle=CYCLE):
    """Mean charge per period over one cycle, the fired count, and the window."""
    begin, end = cycle_window(fired, lead, needed, cycle)
    if len(charges) < end:
        raise WaveformError(f"{len(charges)} period charges, {end} are needed")
    window = np.asarray(charges[begin:end], dtype=float)
    return float(np.mean(window)), int(np.count_nonzero(fired[begin:end])), (begin, end)


def after_skips(pattern, skipped):
    """Fired periods of a cycle that follow exactly skipped skipped periods."""
    chosen = []
    size = len(pattern)
    for index in range(size):
        if not pattern[index]:
            continue
        run = 0
        while run < size and not pattern[(index - run - 1) % size]:
            run += 1
        if run == skipped:
            chosen.append(index)
    return chosen


# -----------------------------------------------------------------------------
# Straight-line residue
# -----------------------------------------------------------------------------

def line_fit(levels, charges):
    """Least-squares slope and intercept of charge against level."""
    levels = np.asarray(levels, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if levels.size != charges.size or levels.size < 3:
        raise WaveformError("a line fit needs at least three levels, each with a charge")
    if np.unique(levels).size != levels.size:
        raise WaveformError("a level appears twice")
    if not np.all(np.isfinite(charges)):
        raise WaveformError("a charge is not finite")
    slope, intercept = np.polyfit(levels, charges, 1)
    return float(slope), float(intercept)


def residue_pct(levels, charges):
    """Largest distance from the fitted line, in % of the charge at level 0."""
    levels = np.asarray(levels, dtype=float)
    charges = np.asarray(charges, dtype=float)
    slope, intercept = line_fit(levels, charges)
    at_zero = charges[levels == 0]
    if at_zero.size != 1 or not at_zero[0] > 0:
        raise WaveformError("level 0 has no positive charge to scale the residue")
    residues = charges - (slope * levels + intercept)
    return float(np.max(np.abs(residues)) / at_zero[0] * 100)
