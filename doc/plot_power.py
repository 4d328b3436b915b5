#!/usr/bin/env python3
# =============================================================================
# plot_power.py  vddh charge per period against skip level
# =============================================================================

import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import power_charge  # noqa: E402

LEVELS = range(8)


class PlotError(Exception):
    pass


def charges(log):
    """Charge per period in nC at each level, from a power bench log."""
    found = {}
    for level, value in re.findall(r"^charge_nc_level_(\d) = (\S+)$", log, re.M):
        if int(level) in found:
            raise PlotError(f"level {level} is printed twice")
        try:
            found[int(level)] = float(value)
        except ValueError:
            raise PlotError(f"'charge_nc_level_{level} = {value}' is not a number")
    missing = [level for level in LEVELS if level not in found]
    if missing:
        raise PlotError(f"no charge for level {', '.join(map(str, missing))}")
    return [found[level] for level in LEVELS]


def main(log_path, picture):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(log_path) as handle:
        values = charges(handle.read())
    slope, intercept = power_charge.line_fit(list(LEVELS), values)
    residue = power_charge.residue_pct(list(LEVELS), values)

    figure, axis = plt.subplots(figsize=(5, 3.4))
    axis.plot(LEVELS, values, "o", color="tab:blue", label="schematic, tt")
    axis.plot([0, 7], [intercept, intercept + 7 * slope], color="tab:gray",
              linewidth=0.8, label=f"straight line, residue {residue:.1f} %")
    axis.set_xlabel("skip level")
    axis.set_ylabel("vddh charge per period (nC)")
    axis.set_ylim(bottom=0)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("alpen-beam vddh charge per period over one LFSR cycle", fontsize=10)
    figure.tight_layout()
    figure.savefig(picture, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_power.py POWER_LOG PICTURE")
    try:
        main(sys.argv[1], sys.argv[2])
    except (PlotError, OSError, power_charge.WaveformError) as error:
        sys.exit(f"plot_power: {error}")
