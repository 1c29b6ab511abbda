# ============================================================================
# test_supply_bench.py    average current and replayed decisions
# ============================================================================

import pytest

from tsense import FigureError
from tsense.supply_bench import average_current, decision_file, power_watts


def test_known_average():
    # 60 pC in a 70 us window, 2 nA idle for the remaining 930 us
    assert average_current(60.0, 70.0, 0.04, 20.0) == pytest.approx((60.0 + 0.002 * 930.0) / 1000.0)


def test_idle_alone_gives_idle_current():
    assert average_current(0.002 * 70.0, 70.0, 0.04, 20.0) == pytest.approx(0.002)


@pytest.mark.parametrize("window", [0.0, -5.0, 1000.0, 2000.0])
def test_window_outside_the_period_fails(window):
    with pytest.raises(ValueError):
        average_current(60.0, window, 0.04, 20.0)


def test_decisions_become_levels_in_order():
    assert decision_file([1.2, 0.0, 0.7, 0.5], 1.2) == "1\n0\n1\n0\n"
    assert decision_file([0.0, 1.2], 1.2) == "0\n1\n"


REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.04e-06   1.63e-08   5.68e-08   6.12e-06  89.7%
----------------------------------------------------------------
Total                  6.16e-06   5.69e-07   9.03e-08   6.82e-06 100.0%
"""


def test_total_power_is_the_last_column():
    assert power_watts(REPORT) == pytest.approx(6.82e-06)


def test_missing_total_fails():
    with pytest.raises(FigureError):
        power_watts(REPORT.replace("Total ", "Sum "))


def test_zero_power_fails():
    with pytest.raises(FigureError):
        power_watts(REPORT.replace("6.82e-06 100.0%", "0.00e+00 100.0%"))
