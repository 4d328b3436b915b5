# =============================================================================
# channel_signals.py  synthetic channel waveforms with known figures
# =============================================================================

import numpy as np

PERIOD = 250e-9
STEP = 0.25e-9
EDGE = 1e-9
VDD = 1.2
VDDH = 3.3


def render(time, transitions, start, high):
    """A 0/high waveform with linear edges at the given transition times."""
    level = np.full_like(time, high if start else 0.0)
    state = start
    for instant in sorted(transitions):
        ramp = np.clip((time - instant) / EDGE + 0.5, 0.0, 1.0)
        level = level + (ramp * high if not state else -ramp * high)
        state = not state
    return level


def leg_gates(output_edges, dead):
    """Gate transitions of one leg whose output rises and falls at output_edges.

    The nMOS gate falls dead before the pMOS gate, and the pMOS gate rises dead
    before the nMOS gate, each 1 ns ahead of the output.
    """
    pgate, ngate = [], []
    for rise, fall in zip(output_edges[0::2], output_edges[1::2]):
        pgate += [rise - 1e-9, fall - 1e-9 - dead]
        ngate += [rise - 1e-9 - dead, fall - 1e-9]
    return pgate, ngate


def build(code_errors=None, fired=None, level=4, stray_gate=None, cal_done_period=11,
          periods=40, dead=2e-9):
    """Waveforms of a channel run.

    code_errors maps a phase code to a timing error (s) added to its bridge edges.
    fired maps a period number to its phase code, for every fired period.
    stray_gate adds one gate pulse at that time.
    dead is the gate delay between the two devices of a leg; below about 0.76 ns
    their conduction overlaps by 0.758 ns less dead.
    """
    code_errors = code_errors or {}
    time = np.arange(0.0, periods * PERIOD, STEP)
    ref = [n * PERIOD + delta for n in range(periods) for delta in (0.0, PERIOD / 2)]

    if fired is None:
        fired = {n: 0 for n in range(13, 16)}
        fired.update({n: 4 for n in range(18, 21)})
        pattern = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1]
        fired.update({22 + i: 7 for i, bit in enumerate(pattern) if bit})

    codes = {0: [], 4: [], 7: []}
    outp, outn = [], []
    for number, code in sorted(fired.items()):
        start = number * PERIOD + 20e-9 + code * PERIOD / 8 + code_errors.get(code, 0.0)
        outp += [start, start + PERIOD / 2]
        outn += [start + PERIOD / 2 + 2e-9, start + PERIOD - 2e-9]
        codes[code].append(start)

    code4_from = 17 * PERIOD
    code7_from = 21.7 * PERIOD
    phase0 = [code7_from]
    phase1 = [code7_from]
    phase2 = [code4_from]

    pgate_a, ngate_a = leg_gates(outp, dead)
    pgate_b, ngate_b = leg_gates(outn, dead)
    stray = [] if stray_gate is None else [stray_gate, stray_gate + 5e-9]

    waves = {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "vddh": np.full_like(time, VDDH),
        "ref": render(time, ref, False, VDD),
        "rst_n": render(time, [PERIOD], False, VDD),
        "en": render(time, [12 * PERIOD], False, VDD),
        "cal_done": render(time, [cal_done_period * PERIOD + 10e-9], False, VDD),
        "phase0": render(time, phase0, False, VDD),
        "phase1": render(time, phase1, False, VDD),
        "phase2": render(time, phase2, False, VDD),
        "skip0": np.full_like(time, VDD * (level & 1)),
        "skip1": np.full_like(time, VDD * ((level >> 1) & 1)),
        "skip2": np.full_like(time, VDD * ((level >> 2) & 1)),
        "outp": render(time, outp, False, VDDH),
        "outn": render(time, outn, False, VDDH),
        "xdut.pa": render(time, pgate_a, True, VDDH),
        "xdut.na": render(time, sorted(ngate_a + stray), True, VDDH),
        "xdut.pb": render(time, pgate_b, True, VDDH),
        "xdut.nb": render(time, ngate_b, True, VDDH),
        "i(vdd)": np.full_like(time, -150e-6),
    }
    return waves


def write(path, waves):
    names = ["time"] + [name for name in waves if name != "time"]
    header = ["time"] + [name if name.startswith("i(") else f"v({name})" for name in names[1:]]
    data = np.column_stack([waves[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, data, fmt="%.9e")
