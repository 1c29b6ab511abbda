# ============================================================================
# test_conversion.py    reading-to-temperature and trim
# ============================================================================

import math

import pytest

from tsense import reading_to_temperature, temperature_to_reading, trim_gain
from tsense.constants import ALPHA, N0

# k/q and ln 16 typed in from their definitions, apart from the package
K_OVER_Q = 8.617333262e-5
LN16     = 2.772588722


def hand_reading(celsius):
    kelvin = celsius + 273.15
    n = N0 * (1 + ALPHA * (kelvin - 300.15))
    return n * K_OVER_Q * LN16 * kelvin / 0.25e-3


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
def test_known_reading_converts_back(celsius):
    assert reading_to_temperature(hand_reading(celsius)) == pytest.approx(celsius, abs=0.01)


def test_reading_at_27_is_about_294_lsb():
    # 73.5 mV over a 0.25 mV LSB; a factor of 2 in the LSB or in ln 16 fails here
    assert temperature_to_reading(27.0) == pytest.approx(293.9, abs=0.5)


def test_double_reading_is_far_hotter():
    assert reading_to_temperature(2 * hand_reading(27.0)) > 250.0


def test_reading_rises_with_temperature():
    assert reading_to_temperature(250.0) < reading_to_temperature(300.0)


def test_trim_makes_the_trim_reading_27():
    reading = 1.02 * hand_reading(27.0)
    gain = trim_gain(reading)
    assert gain == pytest.approx(1.02, rel=1e-6)
    assert reading_to_temperature(reading, gain) == pytest.approx(27.0, abs=1e-6)


def test_trim_scales_other_temperatures():
    gain = 0.97
    reading = gain * hand_reading(125.0)
    assert reading_to_temperature(reading, gain) == pytest.approx(125.0, abs=0.01)
    assert reading_to_temperature(reading) < 120.0


@pytest.mark.parametrize("bad", [0.0, -292.0, math.nan, math.inf])
def test_unusable_reading_fails(bad):
    with pytest.raises(ValueError):
        reading_to_temperature(bad)
    with pytest.raises(ValueError):
        trim_gain(bad)
