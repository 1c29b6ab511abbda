# ============================================================================
# test_supply_bench.py    average current and replayed decisions
# ============================================================================

import pytest

from tsense.supply_bench import average_current, decision_points


def test_known_average():
    # 60 pC in a 70 us window, 2 nA idle for the remaining 930 us
    assert average_current(60.0, 70.0, 0.04, 20.0) == pytest.approx((60.0 + 0.002 * 930.0) / 1000.0)


def test_idle_alone_gives_idle_current():
    assert average_current(0.002 * 70.0, 70.0, 0.04, 20.0) == pytest.approx(0.002)


@pytest.mark.parametrize("window", [0.0, -5.0, 1000.0, 2000.0])
def test_window_outside_the_period_fails(window):
    with pytest.raises(ValueError):
        average_current(60.0, window, 0.04, 20.0)


def test_decisions_hold_between_edges_in_order():
    points = decision_points([1.2, 0.0, 1.1], 1.2).split()
    assert points[:4] == ["3.100u", "0.0", "3.102u", "1.2"]
    assert points[4:8] == ["4.100u", "1.2", "4.102u", "0.0"]
    assert points[8:] == ["5.100u", "0.0", "5.102u", "1.2"]
