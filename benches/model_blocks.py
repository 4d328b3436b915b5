#!/usr/bin/env python3
# ============================================================================
# model_blocks.py  block runs that set the channel model's parameters
# ============================================================================
"""Transistor runs of the channel's blocks at the corner of the environment.

Any ngspice error, a failed measurement or an output that cannot be read
raises BlockError.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT    = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
import gate_timing  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

# trim_dac's base cell has 227 unit cells against the single unit of bit 0,
# so the DAC gives (BASE_LSB + code) LSB as designed, before mismatch.
BASE_LSB = 227

PERIOD     = 250e-9
TAPS       = 9
KIT        = "ihp-sg13g2"
STDCELLS   = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DELAY_LINE = os.path.join(ROOT, "cells", "delay_line.spice")
END_MARK   = "model_blocks_end = 1"


class BlockError(Exception):
    pass


class StepError(BlockError):
    """ngspice stopped with 'timestep too small'."""


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def environment_value(name):
    value = os.environ.get(name)
    if not value:
        raise BlockError(f"{name} is not set")
    return value


def corner_number(name):
    text = environment_value(name)
    try:
        value = float(text)
    except ValueError:
        raise BlockError(f"{name} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is '{text}'")
    return value


def corner():
    """Name, supplies, temperature and the header and netlist to include."""
    settings = {
        "name":    environment_value("SIGNOFF_CORNER"),
        "vdd":     corner_number("SIGNOFF_VDD"),
        "vddh":    corner_number("SIGNOFF_VDDH"),
        "temp":    corner_number("SIGNOFF_TEMP"),
        "header":  os.path.abspath(environment_value("SIGNOFF_HEADER")),
        "netlist": os.path.abspath(environment_value("SIGNOFF_NETLIST")),
    }
    for key in ("header", "netlist"):
        if not os.path.isfile(settings[key]):
            raise BlockError(f"the corner's {key} {settings[key]} is missing")
    if settings["vdd"] <= 0 or settings["vddh"] <= settings["vdd"]:
        raise BlockError(f"supplies vdd {settings['vdd']} and vddh {settings['vddh']} are not usable")
    return settings


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, fields):
    """A deck template in benches/ with every @NAME@ replaced."""
    path = os.path.join(BENCHES, template)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    for name, value in fields.items():
        marker = f"@{name}@"
        if marker not in text:
            raise BlockError(f"{template} has no field {marker}")
        text = text.replace(marker, str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BlockError(f"{template} still holds {', '.join(sorted(set(left)))}")
    return text


def kit_cells(names, netlist):
    """Kit cell subcircuits that the deck needs and the netlist lacks."""
    with open(netlist) as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), flags=re.M | re.I))
    wanted = [name for name in names if name not in defined]
    if not wanted:
        return ""
    path = os.path.join(environment_value("PDK_ROOT"), KIT, STDCELLS)
    try:
        with open(path) as handle:
            library = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read the kit's cells {path}: {error.strerror}") from None
    blocks = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", library,
                          flags=re.M | re.S | re.I)
        if not match:
            raise BlockError(f"the kit has no cell {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def pwl(points):
    """ngspice PWL text of (time, level) points."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BlockError("PWL times do not rise")
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

# Warnings (a subcircuit defined twice in the netlist) pass; these do not.
TROUBLE = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|\babort|too small|singular|"
                     r"convergence|unknown|cannot|can't|not found|no such|"
                     r"ignored!", re.I)


def check_log(text, deck):
    """Raise on any ngspice error or on a log that stops before the deck's end."""
    for line in text.splitlines():
        if re.search(r"timestep too small", line, re.I):
            raise StepError(f"{deck}: ngspice reports '{line.strip()}'")
        if TROUBLE.search(line):
            raise BlockError(f"{deck}: ngspice reports '{line.strip()}'")
    if END_MARK not in text:
        raise BlockError(f"{deck}: the log ends before the deck does")


def run_ngspice(folder, stem, text, outputs=()):
    """Run one deck in batch mode; the log text and the CPU seconds it took.

    The files named in outputs are removed before the run and must exist
    after it, so that no file of an earlier run is read.
    """
    os.makedirs(folder, exist_ok=True)
    for name in outputs:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    deck = os.path.join(folder, f"{stem}.spice")
    with open(deck, "w") as handle:
        handle.write(text)
    init = os.path.join(environment_value("PDK_ROOT"), KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise BlockError(f"the kit's {init} is missing")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))

    environment = dict(os.environ, PDK=KIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{stem}.spice"], cwd=folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout.replace("\r", "\n")
    with open(os.path.join(folder, f"{stem}.log"), "w") as handle:
        handle.write(log)
    check_log(log, f"{stem}.spice")
    if result.returncode != 0:
        raise BlockError(f"{stem}.spice: ngspice exited with {result.returncode}")
    for name in outputs:
        if not os.path.isfile(os.path.join(folder, name)):
            raise BlockError(f"{stem}.spice wrote no {name}")
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def run_first_passing(folder, stem, decks, outputs):
    """Run the decks in turn until one gets past 'timestep too small'."""
    for index, text in enumerate(decks):
        try:
            return run_ngspice(folder, stem, text, outputs)
        except StepError:
            if index == len(decks) - 1:
                raise
    raise BlockError(f"{stem}: no deck to run")


def read_columns(path, names, supply=None):
    """Named wrdata columns, with v(vdd) checked against the corner's vdd."""
    try:
        waves = waveform.read_wrdata(path)
        columns = {"time": waves["time"]}
        for name in names:
            columns[name] = waveform.wave(waves, name)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    if columns["time"].size < 3:
        raise BlockError(f"{path}: fewer than three samples")
    if supply is not None:
        measured = float(np.median(waveform.wave(waves, "v(vdd)")))
        if abs(measured - supply) > 1e-3:
            raise BlockError(f"{path}: vdd is {measured:.4f} V, the corner's is {supply} V")
    return columns


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def interpolated_crossing(time, signal, level, index):
    """Crossing of level between samples index - 1 and index.

    A cubic through the two samples on each side is used where it has a
    root in that interval. A straight line between two samples 0.1 to 0.25
    ns apart on a 1 ns tap edge was off by up to 3 ps, which varied from
    launch to launch with where the steps fell.
    """
    begin, end = time[index - 1], time[index]
    before, now = signal[index - 1], signal[index]
    linear = (level - before) / (now - before)
    if index >= 2 and index + 1 < len(time):
        span = end - begin
        places = (time[index - 2:index + 2] - begin) / span
        coefficients = np.polyfit(places, signal[index - 2:index + 2] - level, 3)
        roots = [root.real for root in np.roots(coefficients)
                 if abs(root.imag) < 1e-9 and 0.0 <= root.real <= 1.0]
        if roots:
            return float(begin + span * min(roots, key=lambda root: abs(root - linear)))
    return float(begin + linear * (end - begin))


def crossing_after(time, signal, level, after, rising):
    """First crossing of level in one direction after a time."""
    above = np.asarray(signal) >= level
    indices = np.flatnonzero(above[1:] != above[:-1]) + 1
    for index in indices:
        if bool(above[index]) != rising:
            continue
        instant = interpolated_crossing(time, signal, level, index)
        if instant > after:
            return instant
    direction = "rising" if rising else "falling"
    raise BlockError(f"no {direction} crossing of {level:.3f} V after {after * 1e9:.3f} ns")


def edge_chain(time, reference, taps, level, start, rising):
    """Times of each tap's edge after the reference edge that follows start.

    Each tap's edge is its first after the edge of the tap before, so the
    chain follows one launch down the line however far tap 8 lags.
    """
    launch = crossing_after(time, reference, level, start, rising)
    delays = []
    last = launch
    for tap in taps:
        last = crossing_after(time, tap, level, last, rising)
        delays.append(last - launch)
    return launch, delays


# ----------------------------------------------------------------------------
# Delay line
# ----------------------------------------------------------------------------

REF_FIRST       = 10e-9     # start of the first rising ref edge
REF_EDGE        = 2e-9
REF_HIGH        = 123e-9    # flat top, so that the duty is 50 %
SETTLE_LIMIT    = 5e-12
LINE_MARGIN     = 20e-9
LINE_VECTORS    = ["v(vdd)", "v(ref)"] + [f"v(tap{k})" for k in range(TAPS)]

# From the operating point the lead stage's decoupled bias lines take about
# five launches to settle, which costs 70 s at the fine step. A coarse run
# (reltol 1e-3, 1 ns step) covers launches 0 to 4 instead and stops 6 ns
# before the falling ref edge of launch 4. Its bias lies within about 10 ps
# of tap delay from the fine run's, which the fine run closes by launch 6.
RESTART         = 1130e-9
MEASURED        = (6, 7)

# A run that stops with 'timestep too small' (seen at node ibias) is run
# again with the next settings, since a slightly different step gets past
# the same instant. The coarse run falls back to the header's reltol, at
# the fine run's steps.
COARSE_SETTINGS = ((1e-3, 1e-9), (None, 0.25e-9), (None, 0.2e-9))
FINE_STEPS      = (0.25e-9, 0.2e-9)


def ref_edges(stop):
    """(start, level before, level after) of every ref edge before stop."""
    edges = []
    launch = 0
    while True:
        rise = REF_FIRST + launch * PERIOD
        if rise > stop:
            return edges
        edges.append((rise, 0, 1))
        fall = rise + REF_EDGE + REF_HIGH
        if fall < stop:
            edges.append((fall, 1, 0))
        launch += 1


def ref_points(vdd, begin, stop):
    """PWL points of ref from begin to stop, in the run's own time."""
    edges = ref_edges(stop)
    level = 0
    for start, before, after in edges:
        if start <= begin < start + REF_EDGE:
            raise BlockError("a run may not start during a ref edge")
        if start + REF_EDGE <= begin:
            level = after
    points = [(0.0, level * vdd)]
    for start, before, after in edges:
        if start > begin:
            points += [(start - begin, before * vdd), (start + REF_EDGE - begin, after * vdd)]
    return points


def launch_chain(columns, vdd, launch, begin, rising):
    """Tap delays of one edge of one launch, in s after ref's edge."""
    taps = [columns[f"v(tap{k})"] for k in range(TAPS)]
    start = REF_FIRST + launch * PERIOD - begin - REF_EDGE
    if not rising:
        start += REF_EDGE + REF_HIGH
    _, delays = edge_chain(columns["time"], columns["v(ref)"], taps, vdd / 2, start, rising)
    return delays


def launch_edges(columns, vdd, launch, begin):
    """Rising and falling tap delays of one launch, in s after ref's edges."""
    return (launch_chain(columns, vdd, launch, begin, True),
            launch_chain(columns, vdd, launch, begin, False))


def line_deck(settings, code, ibias_ua, coarse, stop, files, step, reltol=None, next_code=None, step_at=1.0):
    if coarse:
        options = f".option reltol={reltol}" if reltol else ""
        run = "\n".join([f"tran 0.1n {stop:.6e} 0 {step:.3e}",
                          f"wrnodev {files['nodes']}",
                          "set filetype=binary",
                          f"write {files['raw']}"])
        points = ref_points(settings["vdd"], 0.0, stop)
    else:
        options = f".include {files['state']}"
        vectors = " ".join(LINE_VECTORS)
        run = "\n".join([f"save {vectors}",
                          f"tran 0.1n {stop:.6e} 0 {step:.3e}",
                          "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                          f"wrdata {files['waves']} {vectors}"])
        points = ref_points(settings["vdd"], RESTART, RESTART + stop)
    return fill("model_line.spice", {
        "HEADER": settings["header"], "NETLIST": settings["netlist"],
        "KIT_CELLS": kit_cells(["sg13g2_buf_1"], settings["netlist"]),
        "SETTINGS": options, "IBIAS_UA": f"{ibias_ua:g}", "CODE": code,
        "NEXT_CODE": code if next_code is None else next_code, "STEP_AT": f"{step_at:.6e}",
        "REF_PWL": pwl(points), "RUN": run})


def read_raw(path):
    """Vector names and values of an ngspice binary raw file of real data."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BlockError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    counts = re.search(r"No\. Variables:\s*(\d+)\s*No\. Points:\s*(\d+)", header)
    if not counts or "Flags: real" not in header:
        raise BlockError(f"{path} has no count of real variables and points")
    variables, points = int(counts.group(1)), int(counts.group(2))
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("Variables:", 1)[1], flags=re.M)
    if len(names) != variables:
        raise BlockError(f"{path} lists {len(names)} of {variables} variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != variables * points or points < 2:
        raise BlockError(f"{path} holds {values.size} values, not {variables} by {points}")
    values = values.reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise BlockError(f"{path} holds a value that is not finite")
    return [name.lower() for name in names], values


def precise_state(nodes_path, raw_path, state_path, instant):
    """Rewrite ngspice's node file with every value to full precision.

    wrnodev keeps six digits, and a microvolt on the ibias node moves tap 8
    by several picoseconds, which then decays over a microsecond.
    """
    try:
        with open(nodes_path) as handle:
            text = handle.read()
    except OSError as error:
        raise BlockError(f"cannot read {nodes_path}: {error.strerror}") from None
    recorded = re.search(r"Recorded at simulation time:\s*(\S+)", text)
    if not recorded or abs(float(recorded.group(1)) - instant) > 1e-12:
        raise BlockError(f"{nodes_path} was not written at {instant * 1e9:g} ns")
    nodes = re.findall(r"^\.ic\s+v\((\S+?)\)\s*=", text, flags=re.M | re.I)
    if not nodes:
        raise BlockError(f"{nodes_path} holds no node")
    names, values = read_raw(raw_path)
    if abs(values[-1, names.index("time")] - instant) > 1e-12:
        raise BlockError(f"{raw_path} does not end at {instant * 1e9:g} ns")
    column = {name: index for index, name in enumerate(names)}
    lines = []
    for node in nodes:
        key = f"v({node.lower()})"
        if key not in column:
            raise BlockError(f"{raw_path} has no {key}")
        lines.append(f".ic v({node}) = {values[-1, column[key]]:.15e}")
    with open(state_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return names, values


def line_code(folder, settings, code, ibias_ua):
    """Tap delays of two launches at one code, and the CPU seconds taken."""
    stem = f"line_code{code}"
    files = {"nodes": f"{stem}_nodes.ic", "raw": f"{stem}_coarse.raw",
             "state": f"{stem}.ic", "waves": f"{stem}.txt"}

    # coarse run from the operating point
    _, cpu = run_first_passing(folder, f"{stem}_coarse", [
        line_deck(settings, code, ibias_ua, True, RESTART, files, step, reltol)
        for reltol, step in COARSE_SETTINGS], [files["nodes"], files["raw"]])
    names, values = precise_state(os.path.join(folder, files["nodes"]),
                                  os.path.join(folder, files["raw"]),
                                  os.path.join(folder, files["state"]), RESTART)
    coarse = {}
    for vector in LINE_VECTORS:
        if vector not in names:
            raise BlockError(f"{files['raw']} has no {vector}")
        coarse[vector] = values[:, names.index(vector)]
    coarse["time"] = values[:, names.index("time")]
    os.remove(os.path.join(folder, files["raw"]))
    rise, _ = launch_edges(coarse, settings["vdd"], 2, 0.0)
    line = rise[-1]

    # fine run to the last falling edge of tap 8
    last_fall = REF_FIRST + MEASURED[-1] * PERIOD + REF_EDGE + REF_HIGH - RESTART
    stop = last_fall + 1.1 * line + LINE_MARGIN
    _, used = run_first_passing(folder, stem, [
        line_deck(settings, code, ibias_ua, False, stop, files, step) for step in FINE_STEPS],
        [files["waves"]])
    cpu += used
    columns = read_columns(os.path.join(folder, files["waves"]), LINE_VECTORS, settings["vdd"])
    first = launch_edges(columns, settings["vdd"], MEASURED[0], RESTART)
    second = launch_edges(columns, settings["vdd"], MEASURED[1], RESTART)
    return first, second, cpu


def settled(first, second):
    """Largest move of any tap edge from one launch to the next."""
    moves = [abs(b - a) for edges_a, edges_b in zip(first, second) for a, b in zip(edges_a, edges_b)]
    return max(moves)


def line_edges(folder, codes, ibias_ua=10.0):
    """Tap edges of the extracted dtc_core at each fixed trim code.

    Returns {code: {"rise_ns": [r0..r8], "fall_ns": [f0..f8], "settle_ps": s}}.
    r_k is the vdd/2 crossing of tap k's rising edge after ref's own rising
    crossing at the core's pin, in the same launch, and f_k that of its
    falling edge after ref's falling crossing. The launch is launch 6, the
    seventh ref period from the operating point, and settle_ps is the largest
    move of any edge in launch 7, which must stay below 5 ps. ibias_ua is
    the bias current into the pin, with 1 Mohm and 1 pF beside it.
    """
    settings = corner()
    if not codes:
        raise BlockError("no trim code given")
    result = {}
    for code in codes:
        if int(code) != code or not 0 <= code <= 255:
            raise BlockError(f"trim code {code} is not an integer from 0 to 255")
        first, second, _ = line_code(folder, settings, int(code), ibias_ua)
        move = settled(first, second)
        if move >= SETTLE_LIMIT:
            raise BlockError(f"code {code}: one launch later moves a tap edge by "
                             f"{move * 1e12:.1f} ps, not below {SETTLE_LIMIT * 1e12:.0f} ps")
        result[int(code)] = {"rise_ns": [delay * 1e9 for delay in first[0]],
                             "fall_ns": [delay * 1e9 for delay in first[1]],
                             "settle_ps": move * 1e12}
    return result


# ----------------------------------------------------------------------------
# Bias settling after a code step
# ----------------------------------------------------------------------------

# The step comes at the ref fall of launch 7, where cal_ctrl would set a new
# code, and the four launches after it are measured against the settled
# lines of both codes.
STEP_LAUNCH     = 7
SETTLE_LAUNCHES = 4

# fit grid: time constant of the bias lines, of the tail, and the tail's share
FIT_TAUS        = np.arange(5.0, 301.0, 2.0)
FIT_TAIL_TAUS   = np.concatenate([np.arange(100.0, 1000.0, 10.0), np.arange(1000.0, 4001.0, 100.0)])
FIT_TAIL_SHARES = np.arange(0.0, 0.5001, 0.005)
FIRST_WEIGHT    = 10.0


def effective_code(delay_ns, line, ibias_ua, base, reference):
    """Code whose settled line gives a tap 0 to tap 8 delay.

    line holds the tap 0 to tap 8 part of the fitted line: its fixed part
    offset_ns and its ramp charge charge_fc, so that the delay is offset +
    charge / I with I in uA.
    """
    ramp = delay_ns - line["offset_ns"]
    if ramp <= 0.0:
        raise BlockError(f"a delay of {delay_ns:.3f} ns lies below the line's fixed part")
    return line["charge_fc"] / ramp * reference / ibias_ua - base


def step_residues(delays_ns, start_code, end_code, line, ibias_ua, base, reference):
    """Share of a code step left in each launch after it, from its delays."""
    if start_code == end_code:
        raise BlockError("a settling step needs two codes")
    residues = []
    for delay in delays_ns:
        code = effective_code(delay, line, ibias_ua, base, reference)
        residues.append((code - end_code) / (start_code - end_code))
    return residues


def launch_residues(tau, tail_tau, tail_share, lead_ns, line_ns, launches):
    """Residue seen by each launch after a step, for the model's settling.

    A launch leaves half a period after the step, and its edge meets the
    stages from tap 0 to tap 8 one after another, so the launch sees the
    residue averaged over its own passage down the line.
    """
    tau, tail_tau, tail_share = (np.asarray(value, dtype=float) for value in (tau, tail_tau, tail_share))
    residues = []
    for launch in range(launches):
        begin = PERIOD * 1e9 * (launch + 0.5) + lead_ns
        end = begin + line_ns

        def share(constant):
            return constant / line_ns * (np.exp(-begin / constant) - np.exp(-end / constant))

        residues.append((1.0 - tail_share) * share(tau) + tail_share * share(tail_tau))
    return residues


def fit_settling(residues, lead_ns, line_ns):
    """Time constants and tail share whose launch residues match the measured.

    The match is in the logarithm of each residue, so the small late ones
    count too. The first launch, which the search reads after its small
    steps, weighs ten times as much as each later one.
    """
    if len(residues) < 3:
        raise BlockError(f"{len(residues)} launch residues cannot set three settling parameters")
    measured = np.asarray(residues, dtype=float)
    if not np.all(np.isfinite(measured)) or np.any(measured <= 0.0) or np.any(measured >= 1.0):
        raise BlockError(f"launch residues {list(residues)} do not lie between 0 and 1")
    tau, tail_tau, tail_share = np.meshgrid(FIT_TAUS, FIT_TAIL_TAUS, FIT_TAIL_SHARES, indexing="ij")
    model = launch_residues(tau, tail_tau, tail_share, lead_ns, line_ns, len(residues))
    weights = [FIRST_WEIGHT] + [1.0] * (len(residues) - 1)
    with np.errstate(divide="ignore", invalid="ignore"):
        error = sum(weight * (np.log(np.maximum(part, 1e-300)) - np.log(value)) ** 2
                    for weight, part, value in zip(weights, model, measured))
    error = np.where(tail_tau > tau, error, np.inf)
    best = np.unravel_index(np.argmin(error), error.shape)
    fitted = {"bias_tau_ns": float(tau[best]), "bias_tail_tau_ns": float(tail_tau[best]),
              "bias_tail_share": float(tail_share[best])}
    check = launch_residues(fitted["bias_tau_ns"], fitted["bias_tail_tau_ns"], fitted["bias_tail_share"],
                            lead_ns, line_ns, len(residues))
    if abs(float(check[0]) / measured[0] - 1.0) > 0.05:
        raise BlockError(f"the settling fit gives {float(check[0]):.4f} on the first launch, "
                         f"measured {measured[0]:.4f}")
    return fitted, [float(value) for value in check]


def bias_settling(folder, start_code, end_code, edges, fitted, ibias_ua=10.0,
                  base=BASE_LSB, reference=95):
    """Launch residues after a step from start_code to end_code, and their fit.

    The run starts from the running state that line_edges wrote for
    start_code, so line_edges must have run at that code in the same folder.
    edges holds line_edges' result at both codes, and fitted the line fit of
    the model bench (rise_charge_fc_k and rise_offset_ns_k).
    """
    settings = corner()
    stem = f"line_step{start_code}_{end_code}"
    files = {"state": f"line_code{start_code}.ic", "waves": f"{stem}.txt"}
    if not os.path.isfile(os.path.join(folder, files["state"])):
        raise BlockError(f"no running state {files['state']} of code {start_code}")
    for code in (start_code, end_code):
        if code not in edges:
            raise BlockError(f"no settled edges of code {code}")

    step_at = REF_FIRST + STEP_LAUNCH * PERIOD + REF_EDGE + REF_HIGH - RESTART
    last = STEP_LAUNCH + SETTLE_LAUNCHES
    longest = max(edges[start_code]["rise_ns"][-1], edges[end_code]["rise_ns"][-1]) * 1e-9
    stop = REF_FIRST + last * PERIOD - RESTART + longest + LINE_MARGIN
    run_first_passing(folder, stem, [
        line_deck(settings, start_code, ibias_ua, False, stop, files, step,
                  next_code=end_code, step_at=step_at) for step in FINE_STEPS],
        [files["waves"]])
    columns = read_columns(os.path.join(folder, files["waves"]), LINE_VECTORS, settings["vdd"])

    delays = []
    for launch in range(STEP_LAUNCH + 1, last + 1):
        rise = launch_chain(columns, settings["vdd"], launch, RESTART, True)
        delays.append((rise[-1] - rise[0]) * 1e9)
    line = {"charge_fc": fitted["rise_charge_fc_8"] - fitted["rise_charge_fc_0"],
            "offset_ns": fitted["rise_offset_ns_8"] - fitted["rise_offset_ns_0"]}
    residues = step_residues(delays, start_code, end_code, line, ibias_ua, base, reference)
    lead = edges[end_code]["rise_ns"][0]
    span = edges[end_code]["rise_ns"][-1] - lead
    parameters, model = fit_settling(residues, lead, span)
    return parameters, residues, model


# ----------------------------------------------------------------------------
# Phase detector
# ----------------------------------------------------------------------------

# Seven halvings of a 400 ps bracket leave 3.1 ps. The detector's flip point
# lies within 26 ps of zero at the three corners (phase_detector bench).
BRACKET        = 200e-12
HALVINGS       = 7
DETECTOR_STEP  = 50e-12
DETECTOR_STOP  = 14e-9
DECIDE_LAG     = 1e-9
AWAY           = 100e-9

# searched output, sampled tap and state before. late is low before every
# decision near its flip point, so it is searched from low alone.
SEARCHES = (("dec", 8, 0), ("dec", 8, 1), ("late", 3, 0))


def bisection(evaluate, searches, runs, low, high):
    """Flip points of several searches, one step of each in every run.

    evaluate(run, shifts) gives (fast, lag) for each search. A fast reading
    must lie at the low end of the bracket. Each flip point is the middle of
    the last fast and slow lags, and both must have been seen.
    """
    lows, highs = [low] * searches, [high] * searches
    fast_lags, slow_lags = [None] * searches, [None] * searches
    for run in range(runs):
        shifts = [(lows[i] + highs[i]) / 2 for i in range(searches)]
        outcomes = evaluate(run, shifts)
        if len(outcomes) != searches:
            raise BlockError(f"run {run} gave {len(outcomes)} outcomes for {searches} searches")
        for i, (fast, lag) in enumerate(outcomes):
            if fast:
                lows[i], fast_lags[i] = shifts[i], lag
            else:
                highs[i], slow_lags[i] = shifts[i], lag
    flips = []
    for i in range(searches):
        if fast_lags[i] is None or slow_lags[i] is None:
            side = "fast" if fast_lags[i] is None else "slow"
            raise BlockError(f"search {i} never read {side} within {low * 1e12:g} to "
                             f"{high * 1e12:g} ps")
        if fast_lags[i] >= slow_lags[i]:
            raise BlockError(f"search {i} flips the wrong way round")
        flips.append((fast_lags[i] + slow_lags[i]) / 2)
    return flips


def farther(values):
    """The value farthest from zero, as the phase_detector bench takes it."""
    return max(values, key=abs)


def detector_copy(name, tap, shift, start):
    shifts = {3: AWAY, 8: AWAY}
    shifts[tap] = shift
    return (f"x{name} dec_{name} late_{name} vdd model_detector_copy "
            f"shift3={shifts[3]:.6e} shift8={shifts[8]:.6e}\n"
            f".ic v(dec_{name})={{{start}*vdd}} v(late_{name})={{{start}*vdd}}")


def detector_run(folder, settings, run, copies):
    """Tap lags, decisions and waveforms of one run of detector copies.

    copies holds (name, output, sampled tap, shift, state before).
    """
    stem = f"detector_run{run}"
    waves = f"{stem}.txt"
    vectors = []
    for name, output, tap, _, _ in copies:
        vectors += [f"v(x{name}.tap0)", f"v(x{name}.tap{tap})", f"v({output}_{name})"]
    vectors = list(dict.fromkeys(vectors)) + ["v(vdd)"]
    run_lines = [f"save {' '.join(vectors)}",
                 f"tran 1p {DETECTOR_STOP:.6e} 0 {DETECTOR_STEP:.3e}",
                 "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                 f"wrdata {waves} {' '.join(vectors)}"]
    text = fill("model_detector.spice", {
        "HEADER": settings["header"], "NETLIST": settings["netlist"],
        "DELAY_LINE": DELAY_LINE,
        "KIT_CELLS": kit_cells(["sg13g2_buf_1"], settings["netlist"]),
        "COPIES": "\n".join(detector_copy(name, tap, shift, start)
                             for name, _, tap, shift, start in copies),
        "RUN": "\n".join(run_lines)})
    _, cpu = run_ngspice(folder, stem, text, [waves])
    columns = read_columns(os.path.join(folder, waves), vectors, settings["vdd"])
    return columns, cpu


def sampler_reading(columns, vdd, name, output, tap):
    """Whether a copy read fast, the lag of its sampled tap, and the tap 0 edge."""
    time = columns["time"]
    half = vdd / 2
    zero = crossing_after(time, columns[f"v(x{name}.tap0)"], half, 0.0, True)
    sampled = crossing_after(time, columns[f"v(x{name}.tap{tap})"], half, 0.0, True)
    final = float(columns[f"v({output}_{name})"][-1])
    if 0.2 * vdd < final < 0.8 * vdd:
        raise BlockError(f"{output} of copy {name} is undecided at {final:.3f} V")
    return final > half, sampled - zero, zero


def decide_time(columns, vdd, name, rising, zero):
    """Time from tap 0's edge until dec has passed 90 % of its swing."""
    level = 0.9 * vdd if rising else 0.1 * vdd
    return crossing_after(columns["time"], columns[f"v(dec_{name})"], level, zero, rising) - zero


def detector_flip(folder):
    """Flip points of the phase detector's samplers and its decision time.

    flip_ps is the lag of tap 8 behind tap 0 (vdd/2 crossings of the line's
    tap buffers) at which dec flips, the one farther from zero of the
    searches with dec first low and first high, as the phase_detector bench
    defines it. late_flip_ps is the same for tap 3 and late, late first
    low. decide_ns is the longer time from tap 0's crossing until dec is
    within 10 % of its new rail, with tap 8 1 ns ahead (dec rising) or
    behind (dec falling). flip_from_slow_ps and flip_from_fast_ps are the
    two searches of dec.
    """
    settings = corner()
    vdd = settings["vdd"]
    decides = []

    def evaluate(run, shifts):
        copies = [(f"s{i}", output, tap, shift, start)
                  for i, ((output, tap, start), shift) in enumerate(zip(SEARCHES, shifts))]
        if run == 0:
            copies += [("rise", "dec", 8, -DECIDE_LAG, 0), ("fall", "dec", 8, DECIDE_LAG, 1)]
        columns, _ = detector_run(folder, settings, run, copies)
        outcomes = []
        for name, output, tap, _, _ in copies[:len(SEARCHES)]:
            fast, lag, _ = sampler_reading(columns, vdd, name, output, tap)
            outcomes.append((fast, lag))
        if run == 0:
            for name, rising in (("rise", True), ("fall", False)):
                fast, _, zero = sampler_reading(columns, vdd, name, "dec", 8)
                if fast != rising:
                    raise BlockError(f"dec reads {'fast' if fast else 'slow'} with tap 8 "
                                     f"{DECIDE_LAG * 1e9:g} ns {'ahead' if rising else 'behind'}")
                decides.append(decide_time(columns, vdd, name, rising, zero))
        return outcomes

    flips = bisection(evaluate, len(SEARCHES), HALVINGS, -BRACKET, BRACKET)
    return {"flip_ps": farther(flips[:2]) * 1e12,
            "flip_from_slow_ps": flips[0] * 1e12,
            "flip_from_fast_ps": flips[1] * 1e12,
            "late_flip_ps": flips[2] * 1e12,
            "decide_ns": max(decides) * 1e9}


# ----------------------------------------------------------------------------
# Fire path
# ----------------------------------------------------------------------------

FIRE_FIRST   = 20e-9       # tap 0's first rising crossing
FIRE_SPACING = PERIOD / 8
FIRE_PERIODS = 9
FIRE_TAIL    = 15e-9
FIRE_STEP    = 500e-12
FIRE_VECTORS = ["v(vdd)", "v(tap0)", "v(tap4)", "v(carrier)", "v(pa)", "v(na)", "v(pb)",
                "v(nb)", "v(outp)", "v(outn)", "v(vddh_bridge)", "i(vdriver)", "i(vbridge)"]

# leg, edge of its output, carrier edge that starts it, device turning off
# and device turning on
LEG_EDGES = (("a", "rise", True, ("v(na)", "n"), ("v(pa)", "p")),
             ("a", "fall", False, ("v(pa)", "p"), ("v(na)", "n")),
             ("b", "rise", False, ("v(nb)", "n"), ("v(pb)", "p")),
             ("b", "fall", True, ("v(pb)", "p"), ("v(nb)", "n")))


def window(columns, begin, end):
    mask = (columns["time"] >= begin) & (columns["time"] <= end)
    if np.count_nonzero(mask) < 3:
        raise BlockError(f"fewer than three samples from {begin * 1e9:.3f} to {end * 1e9:.3f} ns")
    return mask


def conduction_change(columns, gate, kind, after, conducts):
    """First time after a moment that a bridge device starts or stops conducting."""
    margin = gate_timing.overdrive_margin(columns[gate], columns["v(vddh_bridge)"], kind)
    _, events = gate_timing.crossings(columns["time"], margin)
    for instant, state in events:
        if instant > after and state == conducts:
            return instant
    action = "turns on" if conducts else "turns off"
    raise BlockError(f"no device at {gate} {action} after {after * 1e9:.3f} ns")


def switch_resistance(columns, begin, end, high, low):
    """On-resistance of the high-side and low-side switches that carry the
    bridge current between begin and end, by a least-squares fit through 0."""
    mask = window(columns, begin, end)
    current = -columns["i(vbridge)"][mask]
    if np.max(np.abs(current)) < 1e-3:
        raise BlockError("the bridge carries less than 1 mA in the middle of a half period")
    drop_high = columns["v(vddh_bridge)"][mask] - columns[high][mask]
    drop_low = columns[low][mask]
    energy = float(np.sum(current * current))
    return float(np.sum(drop_high * current)) / energy, float(np.sum(drop_low * current)) / energy


def charge(columns, name, begin, end):
    """Charge drawn from a supply source between two moments, C."""
    mask = window(columns, begin, end)
    return -float(np.trapezoid(columns[name][mask], columns["time"][mask]))


def fire_period(columns, vdd, vddh, index):
    """Timing, resistance and charge of one fired period, in ns, ohm and nC."""
    time = columns["time"]
    half = vdd / 2
    start = FIRE_FIRST + index * PERIOD - FIRE_SPACING / 2
    tap_rise = crossing_after(time, columns["v(tap0)"], half, start, True)
    carrier_rise = crossing_after(time, columns["v(carrier)"], half, tap_rise, True)
    reset_tap = crossing_after(time, columns["v(tap4)"], half, tap_rise, True)
    carrier_fall = crossing_after(time, columns["v(carrier)"], half, reset_tap, False)
    next_rise = crossing_after(time, columns["v(carrier)"], half, carrier_fall, True)
    if not carrier_rise < reset_tap < carrier_fall < next_rise:
        raise BlockError(f"carrier edges of period {index} are out of order")

    figures = {"mux_rise_ns": (carrier_rise - tap_rise) * 1e9,
               "mux_fall_ns": (carrier_fall - reset_tap) * 1e9}
    for leg, edge, carrier_rising, off, on in LEG_EDGES:
        moment = carrier_rise if carrier_rising else carrier_fall
        turned_off = conduction_change(columns, off[0], off[1], moment, False)
        turned_on = conduction_change(columns, on[0], on[1], moment, True)
        figures[f"{leg}_{edge}_off_ns"] = (turned_off - moment) * 1e9
        figures[f"{leg}_{edge}_on_ns"] = (turned_on - moment) * 1e9
        figures[f"dead_{leg}_{edge}_ns"] = (turned_on - turned_off) * 1e9

    # switches that carry the current in the middle of each half
    quarter = PERIOD / 4
    pa, nb = switch_resistance(columns, carrier_rise + quarter / 2, carrier_rise + 3 * quarter / 2,
                               "v(outp)", "v(outn)")
    pb, na = switch_resistance(columns, carrier_fall + quarter / 2, carrier_fall + 3 * quarter / 2,
                               "v(outn)", "v(outp)")
    figures.update({"ron_pa_ohm": pa, "ron_nb_ohm": nb, "ron_pb_ohm": pb, "ron_na_ohm": na,
                    "ron_p_ohm": max(pa, pb), "ron_n_ohm": max(na, nb)})

    figures["charge_driver_nc"] = charge(columns, "i(vdriver)", carrier_rise, next_rise) * 1e9
    figures["charge_bridge_nc"] = charge(columns, "i(vbridge)", carrier_rise, next_rise) * 1e9

    # differential output, zero crossing and 10 % to 90 % of its swing
    mask = window(columns, carrier_rise, next_rise)
    differential = columns["v(outp)"] - columns["v(outn)"]
    low, high = float(differential[mask].min()), float(differential[mask].max())
    if high - low < vddh:
        raise BlockError(f"the differential output swings {high - low:.3f} V, less than vddh")
    for edge, moment, rising in (("rise", carrier_rise, True), ("fall", carrier_fall, False)):
        zero = crossing_after(time, differential, 0.0, moment, rising)
        first_level, last_level = (0.1, 0.9) if rising else (0.9, 0.1)
        begin = crossing_after(time, differential, low + first_level * (high - low), moment, rising)
        end = crossing_after(time, differential, low + last_level * (high - low), moment, rising)
        figures[f"out_{edge}_ns"] = (zero - moment) * 1e9
        figures[f"out_{edge}_time_ns"] = (end - begin) * 1e9
    return figures


def fire_path_timing(folder):
    """Fire path at phase code 0 from tap edges to the transducer.

    The carrier from tap_mux drives skip_gen's clock buffer and drive gates
    with the gate registers held at fire, then gate_driver, hbridge and the
    transducer, for nine fired periods, and the figures come from the
    last. mux_rise_ns runs from tap 0 rising to the carrier rising and
    mux_fall_ns from tap 4 rising to the carrier falling (vdd/2). For each
    leg (a, b) and output edge (rise, fall), X_EDGE_off_ns and X_EDGE_on_ns
    run from the carrier edge that starts it (rise of a and fall of b follow
    the carrier's rise) to the end of conduction of the device turning off
    and the start of conduction of the other, by the gate thresholds of the
    driver bench, and dead_X_EDGE_ns is their difference. ron_*_ohm are the
    bridge switches' on-resistances, from the middle of each half. The
    charges are those drawn from vddh in one period by gate_driver and by
    hbridge. out_EDGE_ns is the differential output's zero crossing after
    the carrier edge and out_EDGE_time_ns its 10 % to 90 % time. settle_pct
    is the change of the bridge charge from the period before.
    """
    settings = corner()
    stop = FIRE_FIRST + FIRE_PERIODS * PERIOD + FIRE_TAIL
    waves = "fire.txt"
    vectors = " ".join(FIRE_VECTORS)
    run = "\n".join([f"save {vectors}", f"tran 20p {stop:.6e} 0 {FIRE_STEP:.3e}",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      f"wrdata {waves} {vectors}"])
    text = fill("model_fire.spice", {
        "HEADER": settings["header"], "NETLIST": settings["netlist"],
        "DELAY_LINE": DELAY_LINE,
        "KIT_CELLS": kit_cells(["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_and2_1", "sg13g2_nor2_1"],
                               settings["netlist"]),
        "RUN": run})
    run_ngspice(folder, "fire", text, [waves])
    columns = read_columns(os.path.join(folder, waves), FIRE_VECTORS, settings["vdd"])
    last = fire_period(columns, settings["vdd"], settings["vddh"], FIRE_PERIODS - 1)
    before = fire_period(columns, settings["vdd"], settings["vddh"], FIRE_PERIODS - 2)
    last["settle_pct"] = 100 * (last["charge_bridge_nc"] / before["charge_bridge_nc"] - 1)
    return last


# ----------------------------------------------------------------------------
# Skip decode
# ----------------------------------------------------------------------------

LEVELS        = 8
DECODE_STEP   = 20e-9
DECODE_EDGE   = 5e-9
DECODE_READ   = 1e-9       # read this long before the end of each step
DECODE_INPUTS = ("s1", "s2", "s3", "skip0", "skip1", "skip2")


def lfsr_next(state):
    """skip_gen's LFSR step on (s3, s2, s1, s0): s0 takes s3 xor s2, forced to
    1 from 0000, and s1 to s3 shift from s0."""
    s3, s2, s1, s0 = state
    feedback = (s3 ^ s2) | int(not (s3 or s2 or s1 or s0))
    return (s2, s1, s0, feedback)


def lfsr_sequence(seed=(0, 0, 0, 1)):
    """States (s3, s2, s1, s0) of skip_gen's LFSR from its seed, one cycle."""
    states = [tuple(seed)]
    while True:
        following = lfsr_next(states[-1])
        if following == states[0]:
            return states
        if following in states or len(states) > 16:
            raise BlockError("the LFSR sequence does not return to its seed")
        states.append(following)


def decode_steps():
    """Input bits of every step: all states of the sequence at each level."""
    steps = []
    for level in range(LEVELS):
        for s3, s2, s1, _ in lfsr_sequence():
            steps.append({"s1": s1, "s2": s2, "s3": s3, "skip0": level & 1,
                          "skip1": (level >> 1) & 1, "skip2": (level >> 2) & 1})
    return steps


def step_sources(steps, vdd):
    """PWL sources of the decode inputs, each bit changing at its step's start."""
    lines = []
    for name in DECODE_INPUTS:
        points = [(0.0, steps[0][name] * vdd)]
        for index in range(1, len(steps)):
            if steps[index][name] != steps[index - 1][name]:
                begin = index * DECODE_STEP
                points += [(begin, steps[index - 1][name] * vdd),
                           (begin + DECODE_EDGE, steps[index][name] * vdd)]
        lines.append(f"v{name:<8} {name}_source 0 pwl({pwl(points)})")
    return "\n".join(lines)


def read_levels(time, fire, vdd, count):
    """Fire bit at the end of each step: above 0.9 vdd is 1, below 0.1 vdd 0."""
    bits = []
    for index in range(count):
        instant = (index + 1) * DECODE_STEP - DECODE_READ
        if instant > time[-1]:
            raise BlockError(f"the run ends before step {index}")
        level = float(np.interp(instant, time, fire))
        if level > 0.9 * vdd:
            bits.append(1)
        elif level < 0.1 * vdd:
            bits.append(0)
        else:
            raise BlockError(f"fire is {level:.3f} V at the end of step {index}, neither 0 nor 1")
    return bits


def decode_table(folder):
    """Fire bit of skip_decode's transistors for each level and LFSR state.

    Returns 8 lists, one for each skip level 0 to 7, of 15 bits. Entry j is
    the bit for the j-th state of the LFSR from seed 0001, as skip_gen
    steps it (s0 takes s3 xor s2, s1 to s3 shift from s0): 0001, 0010,
    0100, 1001, 0011, 0110, 1101, 1010, 0101, 1011, 0111, 1111, 1110,
    1100, 1000, written s3 s2 s1 s0.
    """
    settings = corner()
    vdd = settings["vdd"]
    steps = decode_steps()
    stop = len(steps) * DECODE_STEP
    waves = "decode.txt"
    run = "\n".join(["save v(vdd) v(fire)", f"tran 0.1n {stop:.6e} 0 1n",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                      f"wrdata {waves} v(vdd) v(fire)"])
    text = fill("model_decode.spice", {
        "HEADER": settings["header"], "NETLIST": settings["netlist"],
        "KIT_CELLS": kit_cells(["sg13g2_dfrbp_1"], settings["netlist"]),
        "SOURCES": step_sources(steps, vdd), "RUN": run})
    run_ngspice(folder, "decode", text, [waves])
    columns = read_columns(os.path.join(folder, waves), ["v(vdd)", "v(fire)"], vdd)
    bits = read_levels(columns["time"], columns["v(fire)"], vdd, len(steps))
    states = len(lfsr_sequence())
    return [bits[level * states:(level + 1) * states] for level in range(LEVELS)]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def timed(function, *arguments):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    value = function(*arguments)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{function.__name__}_cpu_s = {seconds:.1f}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs of the channel model at one corner")
    parser.add_argument("--codes", default="80,160", help="trim codes of line_edges")
    parser.add_argument("--only", default="line,detector,fire,decode",
                        help="comma-separated: line, detector, fire, decode")
    arguments = parser.parse_args(argv)
    wanted = arguments.only.split(",")
    unknown = set(wanted) - {"line", "detector", "fire", "decode"}
    if unknown:
        parser.error(f"unknown block run {', '.join(sorted(unknown))}")
    try:
        folder = environment_value("SIGNOFF_DIR")
        if "line" in wanted:
            codes = [int(code) for code in arguments.codes.split(",")]
            for code, values in timed(line_edges, folder, codes).items():
                for edge in ("rise", "fall"):
                    for k, delay in enumerate(values[f"{edge}_ns"]):
                        print(f"line_code{code}_{edge}{k}_ns = {delay:.4f}")
                print(f"line_code{code}_settle_ps = {values['settle_ps']:.2f}")
        if "detector" in wanted:
            for key, value in timed(detector_flip, folder).items():
                print(f"detector_{key} = {value:.4f}")
        if "fire" in wanted:
            for key, value in timed(fire_path_timing, folder).items():
                print(f"fire_{key} = {value:.4f}")
        if "decode" in wanted:
            for level, bits in enumerate(timed(decode_table, folder)):
                print(f"decode_level{level}_fired = {sum(bits)}")
                print(f"decode_level{level}_bits = {''.join(str(bit) for bit in bits)}")
    except (BlockError, OSError, ValueError) as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
