# =============================================================================
# test_model_bench.py  line fit and figures of the model bench
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model_bench  # noqa: E402

CODES = (80, 160)


def edges_from(offsets, charges):
    """Tap edges that follow offset + charge / I exactly at both codes."""
    edges = {}
    for code in CODES:
        current = model_bench.trim_current_ua(code)
        times = [offset + charge / current for offset, charge in zip(offsets, charges)]
        edges[code] = {"rise_ns": times, "fall_ns": [time + 0.5 for time in times]}
    return edges


def test_fit_recovers_offset_and_charge():
    offsets = [2.0 + index for index in range(9)]
    charges = [1000.0 * (index + 1) for index in range(9)]
    fitted = model_bench.fit_edges(edges_from(offsets, charges), CODES)
    for index in range(9):
        assert fitted[f"rise_offset_ns_{index}"] == pytest.approx(offsets[index], abs=1e-9)
        assert fitted[f"rise_charge_fc_{index}"] == pytest.approx(charges[index], rel=1e-9)
        assert fitted[f"fall_offset_ns_{index}"] == pytest.approx(offsets[index] + 0.5, abs=1e-9)


def test_fit_refuses_codes_in_falling_order():
    edges = edges_from([1.0] * 9, [1000.0] * 9)
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_edges(edges, (160, 80))


def test_fit_refuses_a_line_faster_at_the_lower_code():
    edges = edges_from([1.0] * 9, [1000.0] * 9)
    edges[80]["rise_ns"], edges[160]["rise_ns"] = edges[160]["rise_ns"], edges[80]["rise_ns"]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_edges(edges, CODES)


def test_trim_current_of_the_design():
    assert model_bench.trim_current_ua(128) == pytest.approx(10.0 * 355 / 95)
    assert model_bench.trim_current_ua(0, ibias_ua=20.0) == pytest.approx(2 * model_bench.trim_current_ua(0))


def test_tap_agreement_takes_the_worst_tap_from_tap_0():
    extracted = [30.0 + 31.25 * index for index in range(9)]
    model = list(extracted)
    model[3] += 0.4
    model[6] -= 0.7
    assert model_bench.tap_agreement(model, extracted) == pytest.approx(0.7)
    assert model_bench.tap_agreement(extracted, model) == pytest.approx(0.7)


def test_tap_agreement_counts_tap_0_against_ref():
    extracted = [30.0 + 31.25 * index for index in range(9)]
    model = [time + 0.9 for time in extracted]
    assert model_bench.tap_agreement(model, extracted) == pytest.approx(0.9)


def test_tap_agreement_needs_nine_taps():
    with pytest.raises(model_bench.BenchError):
        model_bench.tap_agreement([0.0] * 8, [0.0] * 9)


def test_fired_error_of_the_decode():
    fired = {level: 16 * (15 - 2 * level) for level in range(8)}
    assert model_bench.fired_error(fired) == pytest.approx(7 / 120)


def test_fired_error_takes_the_worst_level_either_way():
    fired = {level: 240 * (8 - level) // 8 for level in range(8)}
    fired[2] += 30
    assert model_bench.fired_error(fired) == pytest.approx(0.125)
    fired[2] -= 60
    assert model_bench.fired_error(fired) == pytest.approx(0.125)


def test_fired_error_needs_every_level():
    with pytest.raises(model_bench.BenchError):
        model_bench.fired_error({level: 240 for level in range(7)})


def test_printed_figure_is_read():
    assert model_bench.printed("lock_code = 117\ncal_periods = 25.46\n", "cal_periods") == 25.46


def test_printed_figure_missing_twice_or_garbled_fails():
    for text in ("cal_periods = 25.46\n", "lock_code = 1\nlock_code = 2\n", "lock_code = x\n", "lock_code = nan\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.printed(text, "lock_code")


def test_parameter_file_needs_a_full_decode_table(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.corner_parameters(edges_from([1.0] * 9, [1000.0] * 9),
                                      {"flip_ps": 10.0, "decide_ns": 0.4},
                                      {name: 1.0 for name in model_bench.TIMING_NAMES.values()},
                                      [[1] * 15] * 7,
                                      {"bias_tau_ns": 60.0, "bias_tail_tau_ns": 260.0, "bias_tail_share": 0.05})
