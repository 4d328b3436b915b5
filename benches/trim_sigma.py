#!/usr/bin/env python3
# ============================================================================
# trim_sigma.py  three-sigma tap errors over trim bench samples
# ============================================================================

import math
import re
import sys

TAPS  = range(1, 9)
EDGES = ("rise", "fall")

FIGURE = re.compile(r"^\s*tap(\d+)_(rise|fall)_error_ns\s*=\s*(\S+)\s*$")


class SampleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_sample(path):
    """Tap errors of one trim bench log, as {(edge, tap): ns}."""
    try:
        with open(path) as log:
            lines = log.read().splitlines()
    except OSError as error:
        raise SampleError(f"{path}: {error.strerror}") from error

    errors = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match:
            continue
        tap, edge, text = int(match.group(1)), match.group(2), match.group(3)
        if tap not in TAPS:
            raise SampleError(f"{path}: tap {tap} out of range")
        try:
            value = float(text)
        except ValueError:
            raise SampleError(f"{path}: tap{tap}_{edge}_error_ns is '{text}'") from None
        if not math.isfinite(value):
            raise SampleError(f"{path}: tap{tap}_{edge}_error_ns is '{text}'")
        if (edge, tap) in errors:
            raise SampleError(f"{path}: tap{tap}_{edge}_error_ns printed twice")
        errors[(edge, tap)] = value

    missing = [f"tap{tap}_{edge}" for edge in EDGES for tap in TAPS if (edge, tap) not in errors]
    if missing:
        raise SampleError(f"{path}: no {', '.join(missing)} error")
    return errors


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def mean_sigma(values):
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


def statistics(samples):
    """Worst tap at three sigma and each tap's mean and sigma, for both edges."""
    if len(samples) < 2:
        raise SampleError("fewer than two samples")
    result = {}
    for edge in EDGES:
        worst = [max(abs(sample[(edge, tap)]) for tap in TAPS) for sample in samples]
        mean, sigma = mean_sigma(worst)
        result[f"{edge}_worst_mean_ns"] = mean
        result[f"{edge}_worst_sigma_ns"] = sigma
        result[f"{edge}_worst_3sigma_ns"] = mean + 3 * sigma

        bounds = []
        for tap in TAPS:
            mean, sigma = mean_sigma([sample[(edge, tap)] for sample in samples])
            result[f"tap{tap}_{edge}_mean_ns"] = mean
            result[f"tap{tap}_{edge}_sigma_ns"] = sigma
            bounds.append((abs(mean) + 3 * sigma, tap))
        bound, tap = max(bounds)
        result[f"{edge}_tap_3sigma_ns"] = bound
        result[f"{edge}_tap_3sigma_tap"] = tap
    return result


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(result, count):
    lines = [f"samples = {count}"]
    for edge in EDGES:
        for name in ("worst_mean_ns", "worst_sigma_ns", "worst_3sigma_ns", "tap_3sigma_ns", "tap_3sigma_tap"):
            key = f"{edge}_{name}"
            value = result[key]
            lines.append(f"{key} = {value}" if name.endswith("tap") else f"{key} = {value:.4f}")
    for edge in EDGES:
        for tap in TAPS:
            lines.append(f"tap{tap}_{edge}_mean_ns = {result[f'tap{tap}_{edge}_mean_ns']:.4f}")
            lines.append(f"tap{tap}_{edge}_sigma_ns = {result[f'tap{tap}_{edge}_sigma_ns']:.4f}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) < 3:
        print("usage: trim_sigma.py MIN_SAMPLES OUTPUT LOG...", file=sys.stderr)
        return 2
    try:
        least = int(arguments[0])
    except ValueError:
        print(f"error: MIN_SAMPLES is '{arguments[0]}'", file=sys.stderr)
        return 2
    output, logs = arguments[1], arguments[2:]
    try:
        if len(logs) < least:
            raise SampleError(f"{len(logs)} samples, at least {least} needed")
        samples = [read_sample(path) for path in logs]
        text = report(statistics(samples), len(samples))
    except SampleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as file:
        file.write(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
