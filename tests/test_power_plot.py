# =============================================================================
# test_power_plot.py  charges read back from a power bench log
# =============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc"))
import plot_power  # noqa: E402

VALUES = [1.418, 1.122, 0.858, 0.632, 0.401, 0.263, 0.133, 0.029]


def log_of(values, extra=""):
    lines = [f"charge_nc_level_{level} = {value}" for level, value in enumerate(values)]
    return "power tt\n" + "\n".join(reversed(lines)) + "\ncharge_error_pct = 8.1\n" + extra


def test_charges_in_level_order():
    assert plot_power.charges(log_of(VALUES)) == pytest.approx(VALUES)


@pytest.mark.parametrize("log", [
    log_of(VALUES[:7]),
    log_of(VALUES, "charge_nc_level_3 = 0.5\n"),
    log_of(VALUES).replace("level_4 = 0.401", "level_4 = 0.4x1"),
    "",
])
def test_bad_log_fails(log):
    with pytest.raises(plot_power.PlotError):
        plot_power.charges(log)
