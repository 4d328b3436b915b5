#!/usr/bin/env python3
# =============================================================================
# model_bench.py  block runs, then the channel model in Icarus
# =============================================================================

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_blocks as blocks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FIT_CODES       = (80, 160)
REFERENCE_UNITS = 95
PERIODS         = 240
LEVELS          = 8

# The settling run steps the extracted core from the upper fit code to the
# lower one, the largest step that the bench's own runs have settled.
SETTLE_STEP = (FIT_CODES[1], FIT_CODES[0])

# Butterworth-Van Dyke transducer of the specification, and the body diode
# drop of the bridge switches
TRANSDUCER = {
    "clamped_pf":   10.0,
    "motional_ohm": 500.0,
    "motional_uh":  99.5,
    "motional_pf":  15.9,
    "diode_v":      0.7,
}

MODEL_SOURCES = ("rtl/cal_ctrl.sv", "model/alpen_beam_model.sv", "tb/model_bench_tb.sv")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Line fit
# -----------------------------------------------------------------------------

def trim_current_ua(code, ibias_ua=10.0, base=blocks.BASE_LSB, reference=REFERENCE_UNITS):
    return ibias_ua * (base + code) / reference


def fit_edges(edges, codes):
    """Offset and ramp charge of each tap edge from two codes.

    Each edge lies at offset + charge / I after its ref edge, with I the trim
    current in uA, so the charge comes out in fC.
    """
    low, high = codes
    inverse = 1.0 / trim_current_ua(low) - 1.0 / trim_current_ua(high)
    if inverse <= 0.0:
        raise BenchError(f"fit codes {codes} are not in rising order")
    fitted = {}
    for kind in ("rise", "fall"):
        for index, (slow, fast) in enumerate(zip(edges[low][f"{kind}_ns"], edges[high][f"{kind}_ns"])):
            charge = (slow - fast) / inverse
            if charge <= 0.0:
                raise BenchError(f"tap {index} {kind} is not slower at code {low} than at {high}")
            fitted[f"{kind}_charge_fc_{index}"] = charge
            fitted[f"{kind}_offset_ns_{index}"] = slow - charge / trim_current_ua(low)
    return fitted


def tap_agreement(model, extracted):
    """Worst difference of the model's trimmed taps from the extracted line.

    Taps 1 to 8 are taken from tap 0, and tap 0 from ref.
    """
    if len(model) != 9 or len(extracted) != 9:
        raise BenchError("tap_agreement needs nine taps of each")
    worst = abs(model[0] - extracted[0])
    for index in range(1, 9):
        worst = max(worst, abs((model[index] - model[0]) - (extracted[index] - extracted[0])))
    return worst


def fired_error(fired, periods=PERIODS):
    if sorted(fired) != list(range(LEVELS)):
        raise BenchError(f"fired periods for levels {sorted(fired)}, not 0 to {LEVELS - 1}")
    return max(abs(fired[level] / periods - (8 - level) / 8) for level in range(LEVELS))


# -----------------------------------------------------------------------------
# Parameter file
# -----------------------------------------------------------------------------

TIMING_NAMES = {
    "mux_rise_ns":      "mux_rise_ns",
    "mux_fall_ns":      "mux_fall_ns",
    "a_rise_off_ns":    "a_rise_off_ns",
    "a_rise_on_ns":     "a_rise_on_ns",
    "a_fall_off_ns":    "a_fall_off_ns",
    "a_fall_on_ns":     "a_fall_on_ns",
    "b_rise_off_ns":    "b_rise_off_ns",
    "b_rise_on_ns":     "b_rise_on_ns",
    "b_fall_off_ns":    "b_fall_off_ns",
    "b_fall_on_ns":     "b_fall_on_ns",
    "ron_p_ohm":        "ron_p_ohm",
    "ron_n_ohm":        "ron_n_ohm",
    "driver_charge_nc": "charge_driver_nc",
}

# Each bridge output node carries the drains of a 1,080 um pMOS and a 300 um
# nMOS. Their junction and overlap capacitance is estimated, not simulated.
NODE_CAP_PF = 1.5


def corner_parameters(edges, detector, timing, decode, settling):
    parameters = {
        "base_units":       blocks.BASE_LSB,
        "reference_units":  REFERENCE_UNITS,
        "bias_tau_ns":      settling["bias_tau_ns"],
        "bias_tail_tau_ns": settling["bias_tail_tau_ns"],
        "bias_tail_share":  settling["bias_tail_share"],
        "detector_flip_ns": detector["flip_ps"] / 1000.0,
        "late_flip_ns":     detector.get("late_flip_ps", 0.0) / 1000.0,
        "decide_ns":        detector["decide_ns"],
    }
    parameters.update(fit_edges(edges, FIT_CODES))
    for name, source in TIMING_NAMES.items():
        if source not in timing:
            raise BenchError(f"fire path timing has no {source}")
        parameters[name] = timing[source]
    parameters["node_cap_pf"] = NODE_CAP_PF
    parameters.update(TRANSDUCER)
    if len(decode) != LEVELS or any(len(row) != 15 for row in decode):
        raise BenchError("decode table is not 8 levels of 15 states")
    for level, row in enumerate(decode):
        if any(bit not in (0, 1) for bit in row):
            raise BenchError(f"decode level {level} holds a value other than 0 or 1")
        parameters[f"decode_level_{level}"] = "".join(str(bit) for bit in row)
    return parameters


def write_parameters(path, parameters, corner):
    with open(path, "w") as file:
        file.write(f"# {corner} parameters of model/alpen_beam_model.sv, generated by\n")
        file.write("# benches/model_bench.py from its block runs at that corner\n")
        file.write("# (make model-parameters copies them to model/corners)\n")
        for name, value in parameters.items():
            text = value if isinstance(value, str) else f"{value:.6g}"
            file.write(f"{name:20s} {text}\n")


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def printed(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line from the model, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise BenchError(f"'{name} = {values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"'{name} = {values[0]}' is not finite")
    return value


def run_model(folder, parameter_file, vddh):
    image = os.path.join(folder, "model_bench.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "model_bench_tb",
                    f'-Pmodel_bench_tb.PARAMETER_FILE="{parameter_file}"',
                    f"-Pmodel_bench_tb.VDDH={vddh}",
                    f"-Pmodel_bench_tb.PERIODS={PERIODS}",
                    "-o", image] + sources,
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, "model_bench.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run exited with {result.returncode}")
    text = result.stdout
    figures = {
        "cal_periods": printed(text, "cal_periods"),
        "lock_code":   int(printed(text, "lock_code")),
        "overlaps":    int(printed(text, "overlaps")),
        "taps":        [printed(text, "tap0_from_ref_ns")]
                       + [printed(text, f"tap_rise_ns_{index}") for index in range(1, 9)],
        "fired":       {level: int(printed(text, f"fired_periods_level_{level}")) for level in range(LEVELS)},
        "charge":      {level: printed(text, f"charge_nc_level_{level}") for level in range(LEVELS)},
    }
    # the taps are printed from tap 0; tap_agreement takes them absolute
    figures["taps"] = [figures["taps"][0]] + [figures["taps"][0] + rise for rise in figures["taps"][1:]]
    return figures


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vddh   = float(os.environ["SIGNOFF_VDDH"])

    edges    = blocks.line_edges(folder, list(FIT_CODES))
    settling, residues, fitted = blocks.bias_settling(
        folder, *SETTLE_STEP, edges, fit_edges(edges, FIT_CODES), reference=REFERENCE_UNITS)
    detector = blocks.detector_flip(folder)
    timing   = blocks.fire_path_timing(folder)
    decode   = blocks.decode_table(folder)

    parameters     = corner_parameters(edges, detector, timing, decode, settling)
    parameter_file = os.path.join(folder, "model.params")
    write_parameters(parameter_file, parameters, corner)

    model = run_model(folder, parameter_file, vddh)
    lock  = model["lock_code"]
    extracted = blocks.line_edges(folder, [lock])[lock]["rise_ns"]

    for launch, (measured, model_share) in enumerate(zip(residues, fitted), start=1):
        print(f"settle_launch_{launch}_extracted_pct = {100.0 * measured:.3f}")
        print(f"settle_launch_{launch}_model_pct = {100.0 * model_share:.3f}")
    for name in ("bias_tau_ns", "bias_tail_tau_ns", "bias_tail_share"):
        print(f"{name} = {settling[name]:.4g}")
    print(f"lock_code = {lock}")
    print(f"cal_periods = {model['cal_periods']:.2f}")
    for level in range(LEVELS):
        print(f"fired_periods_level_{level} = {model['fired'][level]}")
        print(f"charge_nc_level_{level} = {model['charge'][level]:.4f}")
    print(f"overlaps = {model['overlaps']}")
    for index in range(9):
        print(f"tap_{index}_model_ns = {model['taps'][index]:.4f}")
        print(f"tap_{index}_extracted_ns = {extracted[index]:.4f}")
    print(f"fired_error = {fired_error(model['fired']):.4f}")
    print(f"tap_agreement_ns = {tap_agreement(model['taps'], extracted):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BlockError, OSError, KeyError,
            subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model_bench: {error}")
