# ============================================================================
# test_settling_post.py    settling figures from printed voltages
# ============================================================================

import pytest

from tsense.settling_post import settling_errors, worst_absolute

FIGURES = {
    "sense_warm_v":       0.71002,
    "sense_warm_final_v": 0.71000,
    "sense_up_v":         0.77401,
    "sense_down_v":       0.71012,
    "sense_high_final_v": 0.77400,
    "sense_unit_final_v": 0.71000,
}


def test_known_errors_in_millivolts():
    step_up, step_down, warm_up = settling_errors(FIGURES)
    assert step_up == pytest.approx(0.01, abs=1e-9)
    assert step_down == pytest.approx(0.12, abs=1e-9)
    assert warm_up == pytest.approx(0.02, abs=1e-9)


def test_low_node_gives_negative_error():
    figures = dict(FIGURES, sense_down_v=0.70990)
    assert settling_errors(figures)[1] == pytest.approx(-0.10, abs=1e-9)


@pytest.mark.parametrize("errors, worst", [
    ([0.01, -0.12], -0.12),
    ([-0.12, 0.01], -0.12),
    ([0.03, 0.02], 0.03),
    ([0.02, 0.03], 0.03),
])
def test_worst_absolute_in_both_orders(errors, worst):
    assert worst_absolute(errors) == worst


def test_no_errors_fail():
    with pytest.raises(ValueError):
        worst_absolute([])
