#!/usr/bin/env python3
# =============================================================================
# power_bench.py  vddh charge per period at the eight skip levels
# =============================================================================

import os
import resource
import shutil
import string
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import power_charge  # noqa: E402
import waveform  # noqa: E402
from waveform import WaveformError  # noqa: E402

LEVELS     = range(8)
PERIOD     = 250e-9
FIRST_EDGE = 20e-9
EDGE       = 2e-9
PIECES     = 8
STEP       = 2.5e-9
METHOD     = "trap"
METHODS    = ("trap", "gear")
RELTOL     = 2e-3

# ngspice scales the charge tolerance by reltol, so chgtol is set to keep
# this product whatever reltol is.
CHARGE_TOLERANCE = 1e-18

# The transducer keeps about half its motional amplitude from one period to
# the next, so a cycle whose last seven periods before it fired as in steady
# state is within about 0.1 % of its steady charge.
HISTORY = 7

# a line that only a failed ngspice run prints
FAILURES = ("timestep too small", "aborted", "error", "fatal")

DECK = string.Template("""\
alpen-beam power bench, skip level $level, LFSR start $start
.include $header
.include $netlist

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------

Vdd       vdd             0  {vdd}
Vddh      vddh            0  {vddh}

* carrier at 4 MHz, 50 ohm and 2 ns edges
*
* Each edge is a straight ramp written as eight pieces. Their corners hold
* the step to 0.25 ns across the skip_gen clock buffer's threshold: the step
* otherwise doubles to about 0.7 ns there, and gear then fails with
* 'timestep too small' at node carrier.
Vcarrier  carrier_source  0  pwl(
$carrier+ )
Rcarrier  carrier_source  carrier  50

* rst_n, fire_en and the skip pins held, all through 1 kohm
Vreset    reset_source    0  {vdd}
Rreset    reset_source    rst_n    1k
Vfire     fire_source     0  {vdd}
Rfire     fire_source     fire_en  1k
Vskip0    skip0_source    0  {${bit0}*vdd}
Rskip0    skip0_source    skip0    1k
Vskip1    skip1_source    0  {${bit1}*vdd}
Rskip1    skip1_source    skip1    1k
Vskip2    skip2_source    0  {${bit2}*vdd}
Rskip2    skip2_source    skip2    1k

* ----------------------------------------------------------------------------
* Fire path and transducer
* ----------------------------------------------------------------------------

Xskip     carrier fire_en rst_n skip0 skip1 skip2 drive_a drive_b vdd 0  skip_gen
Xdriver   drive_a drive_b pa na pb nb vdd vddh 0  gate_driver
Xbridge   pa na pb nb outp outn vddh 0  hbridge

* Butterworth-Van Dyke model, series resonance 4.0 MHz, Q 5
Cclamp    outp   outn  10p
Rmotion   outp   mot1  500
Lmotion   mot1   mot2  99.5u
Cmotion   mot2   outn  15.9p

* wire loads of the channel's top level
Xwire_carrier  carrier  0  cparasitic c=10f
Xwire_fire     fire_en  0  cparasitic c=10f
Xwire_drive_a  drive_a  0  cparasitic c=10f
Xwire_drive_b  drive_b  0  cparasitic c=10f
Xwire_outp     outp     0  cparasitic c=50f
Xwire_outn     outn     0  cparasitic c=50f

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------

* skip_gen starts as it stands after its synchronised release, between two
* periods, with the LFSR at the chosen state and gate_a set for a first
* period that fires, after a rest in which nothing fired. The carrier starts
* low, so the flip-flops that it clocks hold their slave latches (net5,
* complement net2), and gate_a, clocked by its complement, holds its master
* (net4, complement net6). Bit 0 is stored inverted.
.ic v(xskip.xreset_meta.net5)={vdd}  v(xskip.xreset_meta.net2)=0
.ic v(xskip.xreset_sync.net5)={vdd}  v(xskip.xreset_sync.net2)=0
.ic v(xskip.xfire_meta.net5)={vdd}   v(xskip.xfire_meta.net2)=0
.ic v(xskip.xfire_sync.net5)={vdd}   v(xskip.xfire_sync.net2)=0
$lfsr
.ic v(xskip.xgate_a.net4)={vdd}      v(xskip.xgate_a.net6)=0
.ic v(xskip.xgate_b.net5)=0          v(xskip.xgate_b.net2)={vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The charge tolerance, which ngspice scales by reltol, stays at the
* project's 1e-18 C, because the kit flip-flops hold about 1 fC and a looser
* one lets a time step flip them. Only the tolerance of voltages and
* currents is loosened.
*
* The trapezoidal rule replaces the project's gear here. At reltol 2e-3 it
* takes 40 % fewer Newton iterations than gear at 1e-3, and its charges lie
* nearer those of a run at reltol 1e-4 and half the step limit.
.option method=$method reltol=$reltol chgtol=$chgtol

.control
set num_threads=1
set norefvalue
save v(carrier) v(drive_a) v(drive_b) i(vddh)
tran $step $stop 0 $step
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata $waveforms v(carrier) v(drive_a) v(drive_b) i(vddh)
.endc

.end
""")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(name, default):
    """A float from the environment (signoff's --at), or the default."""
    text = os.environ.get(name)
    if text is None:
        return default
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} = {text} is not a number")


def settings():
    needed = number("SIGNOFF_HISTORY_PERIODS", HISTORY)
    if needed != int(needed) or needed < 0:
        raise BenchError(f"history_periods = {needed} is not a whole number of periods")
    step = number("SIGNOFF_STEP_NS", STEP * 1e9) * 1e-9
    if not step > 0:
        raise BenchError("step_ns is not positive")
    # signoff's --at also writes its values as deck parameters, so the method
    # comes as a number: gear = 1 runs ngspice's gear in place of trap.
    gear = number("SIGNOFF_GEAR", 0)
    if gear not in (0, 1):
        raise BenchError(f"gear = {gear:g} is neither 0 nor 1")
    method = "gear" if gear else METHOD
    reltol = number("SIGNOFF_RELTOL", RELTOL)
    if not 0 < reltol < 0.1:
        raise BenchError(f"reltol = {reltol} lies outside 0 to 0.1")
    return {"folder": environment("SIGNOFF_DIR"),
            "header": environment("SIGNOFF_HEADER"),
            "netlist": environment("SIGNOFF_NETLIST"),
            "vdd": number("SIGNOFF_VDD", None),
            "history": int(needed),
            "step": step,
            "method": method,
            "reltol": reltol}


# -----------------------------------------------------------------------------
# Decks and runs
# -----------------------------------------------------------------------------

def stop_time(lead):
    """Through the rising edge that ends the measured cycle, and 10 ns more."""
    periods = lead + power_charge.CYCLE
    return FIRST_EDGE + periods * PERIOD + 10e-9


def start_for(level, needed):
    """LFSR start and lead-in periods of the level's run."""
    return power_charge.shortest_start(level, needed)


def lfsr_lines(start):
    """Initial conditions of the four LFSR flip-flops, bit 0 stored inverted."""
    lines = []
    for bit, value in enumerate(power_charge.lfsr_state(start)):
        stored = 1 - value if bit == 0 else value
        high, low = ("{vdd}", "0") if stored else ("0", "{vdd}")
        first = f"v(xskip.xlfsr{bit}.net5)={high}"
        lines.append(f".ic {first:<33}v(xskip.xlfsr{bit}.net2)={low}")
    return "\n".join(lines)


def carrier_points(stop):
    """PWL lines of the carrier, each edge centred on its nominal instant."""
    lines = ["+ 0 0"]
    edge = FIRST_EDGE - EDGE / 2
    low = True
    while edge < stop:
        points = []
        for piece in range(PIECES + 1):
            share = piece / PIECES
            level = share if low else 1 - share
            points.append(f"{(edge + share * EDGE) * 1e9:.4f}n {{{level:g}*vdd}}")
        lines.append("+ " + "  ".join(points))
        edge += PERIOD / 2
        low = not low
    return "".join(line + "\n" for line in lines)


def deck_text(level, header, netlist, start, lead, step, method=METHOD, reltol=RELTOL):
    if level not in LEVELS:
        raise BenchError(f"skip level {level} is not one of 0 to 7")
    if method not in METHODS:
        raise BenchError(f"method {method} is not one of {', '.join(METHODS)}")
    if not 0 < reltol < 0.1:
        raise BenchError(f"reltol {reltol} lies outside 0 to 0.1")
    if not power_charge.lfsr_pattern(level, start=start)[0]:
        raise BenchError(f"the first period of level {level} from LFSR start {start} does not fire")
    return DECK.substitute(
        level=level, start=start, lfsr=lfsr_lines(start), header=header, netlist=netlist,
        carrier=carrier_points(stop_time(lead)),
        bit0=level & 1, bit1=(level >> 1) & 1, bit2=(level >> 2) & 1,
        step=f"{step * 1e9:g}n", stop=f"{stop_time(lead) * 1e9:g}n",
        method=method, reltol=f"{reltol:g}", chgtol=f"{CHARGE_TOLERANCE / reltol:.3g}",
        waveforms=waveform_file(level))


def waveform_file(level):
    return f"power_level_{level}.txt"


def failed_line(log):
    for line in log.splitlines():
        if any(mark in line.lower() for mark in FAILURES):
            return line.strip()
    return None


def simulate(level, start, lead, config):
    folder = config["folder"]
    deck = os.path.join(folder, f"power_level_{level}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(level, config["header"], config["netlist"],
                               start, lead, config["step"], config["method"],
                               config["reltol"]))

    # The kit's init file names the kit through PDK, which may name another.
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"power_level_{level}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} at level {level}")
    problem = failed_line(log)
    if problem:
        raise BenchError(f"level {level}: {problem}")
    return os.path.join(folder, waveform_file(level))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def level_figures(path, vdd, lead, needed):
    """Charge per period over the measured cycle, and each period's charge."""
    waves = waveform.read_wrdata(path)
    time = waves["time"]
    stop = stop_time(lead)
    if time[-1] < stop * (1 - 1e-6):
        raise WaveformError(f"{path} ends at {time[-1]:.4g} s, before {stop:.4g} s")
    starts = power_charge.period_starts(time, waveform.wave(waves, "v(carrier)"), vdd)
    charges = power_charge.period_charges(time, waveform.wave(waves, "i(vddh)"), starts)
    fired = power_charge.fired_periods(time, waveform.wave(waves, "v(drive_a)"), starts, vdd)
    mean, count, (begin, end) = power_charge.cycle_charge(charges, fired, lead, needed)
    return {"mean": mean, "fired": count, "lead": lead,
            "charges": charges[begin:end], "pattern": fired[begin:end]}


def report(results):
    levels = sorted(results)
    means = [results[level]["mean"] for level in levels]
    for level in levels:
        print(f"charge_nc_level_{level} = {results[level]['mean'] * 1e9:.5f}")
        print(f"fired_periods_level_{level} = {results[level]['fired']}")
        print(f"lead_periods_level_{level} = {results[level]['lead']}")

    steady = results[0]["charges"]
    print(f"charge_steady_nc = {np.mean(steady) * 1e9:.5f}")
    after_one = [results[level]["charges"][index]
                 for level in levels if level > 0
                 for index in power_charge.after_skips(results[level]["pattern"], 1)]
    if after_one:
        deficit = 100 * (1 - np.array(after_one) / np.mean(steady))
        print(f"after_one_skip_deficit_min_pct = {deficit.min():.2f}")
        print(f"after_one_skip_deficit_max_pct = {deficit.max():.2f}")
    if 7 in results and results[7]["fired"] == 1:
        alone = results[7]["charges"][results[7]["pattern"]][0]
        print(f"charge_from_rest_nc = {alone * 1e9:.5f}")

    slope, intercept = power_charge.line_fit(levels, means)
    print(f"charge_fit_slope_nc = {slope * 1e9:.5f}")
    print(f"charge_fit_intercept_nc = {intercept * 1e9:.5f}")
    print(f"charge_error_pct = {power_charge.residue_pct(levels, means):.3f}")


def main():
    config = settings()
    if config["vdd"] is None:
        raise BenchError("SIGNOFF_VDD is not set")
    kit_init = os.path.join(environment("PDK_ROOT"), "ihp-sg13g2", "libs.tech",
                            "ngspice", ".spiceinit")
    shutil.copy(kit_init, os.path.join(config["folder"], ".spiceinit"))

    results = {}
    for level in LEVELS:
        start, lead = start_for(level, config["history"])
        path = simulate(level, start, lead, config)
        results[level] = level_figures(path, config["vdd"], lead, config["history"])
    report(results)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, OSError) as error:
        sys.exit(f"power_bench: {error}")
