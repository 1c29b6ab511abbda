# ============================================================================
# test_accuracy.py    sensing-node levels and the error summary
# ============================================================================

import pytest

from tsense.accuracy import front_levels, summary
from tsense.logfile import FigureError

LOG = """Circuit: front_levels
front_-40 = 0.713234 0.769554
front_27 = 0.608548 0.681884
front_125 = 0.445598 0.5445
"""


def test_levels_by_temperature():
    levels = front_levels(LOG)
    assert levels["m40"] == (0.713234, 0.769554)
    assert levels["125"][1] - levels["125"][0] == pytest.approx(0.098902)


def test_missing_temperature_fails():
    with pytest.raises(FigureError):
        front_levels(LOG.replace("front_125", "front_12"))


def test_garbled_level_fails():
    with pytest.raises(ValueError):
        front_levels(LOG.replace("0.5445", "0.5x45"))


def test_summary_of_known_errors():
    # mean 1 and sample sigma 1 give 3 sigma of 3; a factor of 2 fails here
    result = summary({"27": [0.0, 1.0, 2.0]})
    assert result["27"][0] == pytest.approx(1.0)
    assert result["27"][1] == pytest.approx(3.0)


def test_summary_keeps_the_sign_of_the_mean():
    assert summary({"125": [-1.0, -2.0, -3.0]})["125"][0] == pytest.approx(-2.0)
