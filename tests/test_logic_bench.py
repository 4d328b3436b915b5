# =============================================================================
# test_logic_bench.py  reading the logic benches' logs
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import logic_bench  # noqa: E402


def test_count_is_read():
    log = "samples = 40\nunknown_outputs = 3\n"
    assert logic_bench.figure(log, "unknown_outputs") == 3


def test_zero_is_read_only_from_its_own_line():
    log = "unknown output trim at 5 ns\nunknown_outputs = 0\n"
    assert logic_bench.figure(log, "unknown_outputs") == 0


def test_missing_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("samples = 40\n", "unknown_outputs")


def test_garbled_value_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("unknown_outputs = x\n", "unknown_outputs")


def test_two_lines_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("unknown_outputs = 0\nunknown_outputs = 1\n", "unknown_outputs")


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "RESET_IMAGES", (str(tmp_path / "none.vvp"),))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.main()


def test_failed_run_fails(tmp_path, monkeypatch):
    image = tmp_path / "broken.vvp"
    image.write_text("not an image\n")
    monkeypatch.setattr(logic_bench, "RESET_IMAGES", ())
    monkeypatch.setattr(logic_bench, "MODEL_IMAGES", (str(image),))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.main()
