#!/usr/bin/env python3
# =============================================================================
# flow_bench.py  cal_ctrl through the OpenROAD flow, then re-timed
# =============================================================================

import os
import re
import resource
import subprocess
import sys
import time

FLOW_BUILD = "build/flow"
DESIGN     = "ihp-sg13g2/cal_ctrl/base"
RESULTS    = f"{FLOW_BUILD}/results/{DESIGN}"
REPORTS    = f"{FLOW_BUILD}/reports/{DESIGN}"
LOGS       = f"{FLOW_BUILD}/logs/{DESIGN}"
SDC        = "flow/cal_ctrl.sdc"
RETIME_TCL = "benches/flow_retime.tcl"

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
FLOW_HOME  = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_LIB    = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
RCX_RULES  = f"{FLOW_HOME}/platforms/ihp-sg13g2/rcx_patterns.rules"

# Corner: Liberty file, path type and the scale of every extracted R and C.
# The platform's extraction rules are nominal, so the slow corner takes its
# RC 11 % above them and the fast corner 11 % below.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min", 0.89),
}

FLOW_OUTPUTS = (
    f"{RESULTS}/6_final.odb",
    f"{RESULTS}/6_final.gds",
    f"{REPORTS}/5_route_drc.rpt",
    f"{LOGS}/5_2_route.log",
)

FLOW_MINUTES   = 30
RETIME_MINUTES = 5

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------

def route_violations(log_text, report_text):
    """Violations left by the detailed router's last iteration, checked
    against the entries of its final DRC report."""
    lines = re.findall(r"^.*Number of violations.*$", log_text, flags=re.MULTILINE)
    if not lines:
        raise BenchError("the route log has no 'Number of violations' line")
    counts = []
    for line in lines:
        match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*", line)
        if match is None:
            raise BenchError(f"unread count line '{line.strip()}'")
        counts.append(int(match.group(1)))
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text,
                     flags=re.MULTILINE):
        raise BenchError("the route log does not reach the end of detailed routing")
    final = counts[-1]

    entries = len(re.findall(r"^violation type: \S", report_text, flags=re.MULTILINE))
    if entries != final:
        raise BenchError(f"the DRC report lists {entries} violations, the log {final}")
    return final


def worst_slack(text, path):
    """Worst endpoint slack of one path type (max or min) in a re-timing log,
    checked against the timer's own worst slack."""
    group_kind = {"max": "max_delay/setup", "min": "min_delay/hold"}[path]

    worst_lines = re.findall(rf"^worst slack {path} (\S+)\s*$", text, flags=re.MULTILINE)
    if len(worst_lines) != 1:
        raise BenchError(f"expected one 'worst slack {path}' line, found {len(worst_lines)}")
    if not re.fullmatch(NUMBER, worst_lines[0]):
        raise BenchError(f"'worst slack {path} {worst_lines[0]}' is not a number")
    reported = float(worst_lines[0])

    groups = re.findall(r"^(\S+) group (\S+)\s*$", text, flags=re.MULTILINE)
    if not groups:
        raise BenchError("the re-timing log has no endpoint table")
    for kind, name in groups:
        if kind != group_kind:
            raise BenchError(f"group {name} is {kind}, not {group_kind}")

    slacks = []
    for line in text.splitlines():
        if not re.match(r"^\S.*\((MET|VIOLATED)\)\s*$", line):
            continue
        fields = line.split()
        status = fields[-1].strip("()")
        if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[-4:-1]):
            raise BenchError(f"unread endpoint line '{line.strip()}'")
        slack = float(fields[-2])
        if (slack < 0) != (status == "VIOLATED"):
            raise BenchError(f"endpoint slack {slack} is marked {status}")
        slacks.append(slack)
    if not slacks:
        raise BenchError("the endpoint tables hold no endpoint")

    worst = min(slacks)
    if abs(worst - reported) > 2e-4:
        raise BenchError(f"worst endpoint slack {worst} differs from the timer's {reported}")
    return worst


def setup_problems(text):
    """Lines that check_setup printed between its two markers."""
    match = re.search(r"^check_setup begin\s*$(.*?)^check_setup end\s*$", text,
                      flags=re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError("the re-timing log has no check_setup section")
    return [line.strip() for line in match.group(1).splitlines() if line.strip()]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def read(path):
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    with open(path, encoding="utf-8", errors="replace") as file:
        return file.read()


def run_flow():
    """make flow from an empty work folder, and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    result = subprocess.run([os.environ.get("MAKE", "make"), "flow"], capture_output=True,
                            text=True, timeout=FLOW_MINUTES * 60)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError(f"make flow exited with {result.returncode}")

    # Outputs older than this run would come from an earlier flow.
    for path in FLOW_OUTPUTS:
        if not os.path.exists(path):
            raise BenchError(f"{path} is missing after make flow")
        if os.path.getmtime(path) < start - 1:
            raise BenchError(f"{path} is older than this run")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def retime(corner, out_dir):
    liberty, path, factor = CORNERS[corner]
    environment = dict(os.environ,
                       RETIME_RESULTS=RESULTS,
                       RETIME_LIBERTY=f"{KIT_LIB}/{liberty}",
                       RETIME_PATH=path,
                       RETIME_RC_FACTOR=str(factor),
                       RETIME_SPEF=f"{out_dir}/cal_ctrl_{corner}.spef",
                       RETIME_SDC=SDC,
                       RETIME_RCX_RULES=RCX_RULES)
    result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", RETIME_TCL],
                            capture_output=True, text=True, env=environment,
                            timeout=RETIME_MINUTES * 60)
    log = result.stdout + result.stderr
    with open(f"{out_dir}/retime_{corner}.log", "w", encoding="utf-8") as file:
        file.write(log)
    if result.returncode != 0:
        raise BenchError(f"re-timing at the {corner} corner exited with {result.returncode}")

    problems = setup_problems(log)
    if problems:
        raise BenchError(f"check_setup at the {corner} corner: " + "; ".join(problems))
    return worst_slack(log, path)


def main():
    cpu_seconds = run_flow()
    violations = route_violations(read(f"{LOGS}/5_2_route.log"),
                                  read(f"{REPORTS}/5_route_drc.rpt"))

    out_dir = os.environ.get("SIGNOFF_DIR") or f"{FLOW_BUILD}/retime"
    os.makedirs(out_dir, exist_ok=True)
    setup = retime("slow", out_dir)
    hold = retime("fast", out_dir)

    sys.stderr.write(f"flow_bench: make flow took {cpu_seconds:.1f} CPU-seconds\n")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow_bench: {error}")
