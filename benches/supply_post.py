#!/usr/bin/env python3
# ============================================================================
# supply_post.py  pad supply extremes, overlap and swing
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402
from waveform import WaveformError  # noqa: E402

WAVEFORMS = "supply_gates.txt"
NAMES     = ("v(pa)", "v(na)", "v(pb)", "v(nb)", "v(outp)", "v(outn)", "v(vddh)")

# fired periods 9 to 11, after the transducer has settled
SWING_FROM = 2270e-9
SWING_TO   = 3020e-9


def supply_extremes(columns):
    """Lowest and highest pad voltage over the whole run."""
    vddh = columns["v(vddh)"]
    if not np.all(vddh > 0):
        raise WaveformError("vddh at the pad is not positive throughout")
    return float(np.min(vddh)), float(np.max(vddh))


def measure(columns):
    figures = gate_timing.driver_timing(columns)
    figures["swing_ratio"] = gate_timing.swing_ratio(columns, SWING_FROM, SWING_TO)
    figures["vddh_min_v"], figures["vddh_max_v"] = supply_extremes(columns)
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("supply_post: SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = os.path.join(folder, WAVEFORMS)
    try:
        figures = measure(gate_timing.read_wrdata(path, NAMES))
    except WaveformError as error:
        print(f"supply_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
