#!/usr/bin/env python3
# =============================================================================
# logic_bench.py  cal_ctrl reset test in Icarus, RTL and netlist
# =============================================================================

import os
import re
import subprocess
import sys

IMAGES = ("build/cal_ctrl/reset_rtl.vvp", "build/cal_ctrl/reset_netlist.vvp")
FIGURE = "unknown_outputs"


class BenchError(Exception):
    pass


def figure(text, name):
    """The one value printed as 'name = N' in a bench log."""
    values = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not values[0].isdigit():
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(image):
    if not os.path.exists(image):
        raise BenchError(f"{image} is missing; run make first")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"{image} exited with {result.returncode}")
    return result.stdout


def main():
    total = 0
    for image in IMAGES:
        count = figure(run(image), FIGURE)
        print(f"{FIGURE}_{os.path.basename(image)[:-4]} = {count}")
        total += count
    print(f"{FIGURE} = {total}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic_bench: {error}")
