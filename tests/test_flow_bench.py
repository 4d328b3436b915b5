# =============================================================================
# test_flow_bench.py  reading the router's and the timer's reports
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import flow_bench  # noqa: E402

# -----------------------------------------------------------------------------
# Detailed routing
# -----------------------------------------------------------------------------

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 90 violations.
[INFO DRT-0199]   Number of violations = 90.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """\
violation type: Short
\tsrcs: net:_178_ net:net14
\tbbox = (38.8150, 35.1800) - (38.9800, 35.3800) on Layer Metal2
"""


def test_clean_route_reads_zero():
    assert flow_bench.route_violations(ROUTE_LOG.format(last=0), "") == 0


def test_last_iteration_counts_not_the_first():
    report = VIOLATION * 2
    assert flow_bench.route_violations(ROUTE_LOG.format(last=2), report) == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(ROUTE_LOG.format(last=0), VIOLATION)


def test_route_log_without_a_count_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_unfinished_route_fails():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(log, "")


def test_garbled_last_count_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(ROUTE_LOG.format(last="x"), "")


# -----------------------------------------------------------------------------
# Timing
# -----------------------------------------------------------------------------

def hold_log(first, second, worst):
    return f"""\
check_setup begin
check_setup end
worst slack min {worst}
min_delay/hold group ref_clk

                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
reset_sync_n$_DFF_NN0_/D (sg13g2_dfrbpq_1)  125.1267  {125.1267 + first:.4f}  {first:.4f} ({"VIOLATED" if first < 0 else "MET"})
fire_en (output)                        0.0000  {second:.4f}  {second:.4f} ({"VIOLATED" if second < 0 else "MET"})

             {worst}   slack (MET)
"""


def test_hold_worst_is_the_smaller_first():
    assert flow_bench.worst_slack(hold_log(0.1188, 0.2376, "0.1188"), "min") == pytest.approx(0.1188)


def test_hold_worst_is_the_smaller_second():
    assert flow_bench.worst_slack(hold_log(0.2376, 0.1188, "0.1188"), "min") == pytest.approx(0.1188)


def test_negative_slack_is_kept_negative():
    log = hold_log(0.0500, -0.0250, "-0.0250")
    assert flow_bench.worst_slack(log, "min") == pytest.approx(-0.025)


def test_setup_log_is_not_read_as_hold():
    log = hold_log(72.6026, 74.9, "72.6026").replace("min_delay/hold", "max_delay/setup")
    assert flow_bench.worst_slack(log.replace("slack min", "slack max"), "max") == pytest.approx(72.6026)
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(log, "min")


def test_worst_that_disagrees_with_the_table_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(hold_log(0.1188, 0.2376, "0.2376"), "min")


def test_status_that_disagrees_with_the_sign_fails():
    log = hold_log(0.1188, 0.2376, "0.1188").replace("0.1188 (MET)", "0.1188 (VIOLATED)")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(log, "min")


def test_missing_worst_line_fails():
    log = hold_log(0.1188, 0.2376, "0.1188").replace("worst slack min 0.1188\n", "")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(log, "min")


def test_garbled_worst_line_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(hold_log(0.1188, 0.2376, "INF"), "min")


def test_garbled_endpoint_line_fails():
    log = hold_log(0.1188, 0.2376, "0.1188").replace("0.0000  0.2376", "0.0000  n/a")
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(log, "min")


def test_empty_table_fails():
    log = "worst slack min 0.1188\nmin_delay/hold group ref_clk\n"
    with pytest.raises(flow_bench.BenchError):
        flow_bench.worst_slack(log, "min")


def test_clean_check_setup_has_no_problems():
    assert flow_bench.setup_problems(hold_log(0.1, 0.2, "0.1")) == []


def test_check_setup_warning_is_returned():
    log = "check_setup begin\nWarning: There are 2 unconstrained endpoints.\ncheck_setup end\n"
    assert flow_bench.setup_problems(log) == ["Warning: There are 2 unconstrained endpoints."]


def test_missing_check_setup_fails():
    with pytest.raises(flow_bench.BenchError):
        flow_bench.setup_problems("worst slack min 0.1\n")


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.read(str(tmp_path / "5_route_drc.rpt"))
