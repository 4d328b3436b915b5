#!/usr/bin/env python3
# ============================================================================
# driver_powerup_post.py  gate edges and overlap through supply power-up
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gate_timing  # noqa: E402

CASES   = ("1", "2", "3")
RELEASE = 10e-6


def measure(columns):
    """Edges before the release and the worst overlap, over every case."""
    time = columns["time"]
    edges = 0
    overlaps = [0.0]
    for case in CASES:
        vddh = columns[f"v(vddh{case})"]
        for leg in ("a", "b"):
            pgate = columns[f"v(p{leg}{case})"]
            ngate = columns[f"v(n{leg}{case})"]
            edges += gate_timing.powerup_edges(time, pgate, ngate, vddh, RELEASE)
            timing = gate_timing.leg_timing(time, pgate, ngate, vddh)
            overlaps += timing["overlaps"]

            # A driver that never fires would also show no edges.
            end = time[-1]
            if not (gate_timing.turn_ons(time, pgate, vddh, "p", RELEASE, end) and
                    gate_timing.turn_ons(time, ngate, vddh, "n", RELEASE, end)):
                raise gate_timing.WaveformError(
                    f"leg {leg} of case {case} does not fire after the release")
    return {"powerup_edges": edges, "powerup_overlap_ns": max(overlaps) * 1e9}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("driver_powerup_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    names = [f"v({node}{case})" for case in CASES
             for node in ("pa", "na", "pb", "nb", "vddh")]
    try:
        columns = gate_timing.read_wrdata(os.path.join(folder, "powerup_gates.txt"), names)
        figures = measure(columns)
    except gate_timing.WaveformError as error:
        print(f"driver_powerup_post: {error}", file=sys.stderr)
        return 1
    print(f"powerup_edges = {figures['powerup_edges']}")
    print(f"powerup_overlap_ns = {figures['powerup_overlap_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
