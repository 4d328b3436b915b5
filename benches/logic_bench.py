#!/usr/bin/env python3
# =============================================================================
# logic_bench.py  cal_ctrl around the model, and its reset test
# =============================================================================

import os
import re
import subprocess
import sys

RESET_IMAGES = ("build/cal_ctrl/reset_rtl.vvp", "build/cal_ctrl/reset_netlist.vvp")
MODEL_IMAGES = tuple(f"build/cal_ctrl/model_{corner}.vvp" for corner in ("tt", "ss_cold", "ff_hot"))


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
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise BenchError(f"{image} exited with {result.returncode}")
    return result.stdout


def name_of(image):
    return os.path.basename(image)[:-4]


def main():
    totals = {}
    for name, images in (("unknown_outputs", RESET_IMAGES), ("failures", MODEL_IMAGES)):
        totals[name] = 0
        for image in images:
            text = run(image)
            for line in text.splitlines():
                if line.startswith("FAIL "):
                    print(f"{name_of(image)}: {line}")
            count = figure(text, name)
            print(f"{name}_{name_of(image)} = {count}")
            totals[name] += count
    for name, total in totals.items():
        print(f"{name} = {total}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic_bench: {error}")
