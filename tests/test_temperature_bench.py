# ============================================================================
# test_temperature_bench.py    trim errors from readings
# ============================================================================

import pytest

from tsense import temperature_to_reading
from tsense.temperature_bench import trim_errors


def test_exact_readings_have_no_error():
    readings = {t: (temperature_to_reading(c), c) for t, c in (("m40", -40.0), ("125", 125.0))}
    gain, errors = trim_errors(temperature_to_reading(27.0), readings)
    assert gain == pytest.approx(1.0)
    assert errors["m40"] == pytest.approx(0.0, abs=1e-9)
    assert errors["125"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_is_trimmed_out():
    readings = {"125": (1.03 * temperature_to_reading(125.0), 125.0)}
    gain, errors = trim_errors(1.03 * temperature_to_reading(27.0), readings)
    assert gain == pytest.approx(1.03)
    assert errors["125"] == pytest.approx(0.0, abs=1e-6)


def test_offset_error_grows_away_from_trim():
    # one LSB too many at every temperature: zero at 27 C, negative when hot
    readings = {"m40": (temperature_to_reading(-40.0) + 1, -40.0),
                "125": (temperature_to_reading(125.0) + 1, 125.0)}
    _, errors = trim_errors(temperature_to_reading(27.0) + 1, readings)
    assert errors["m40"] > 0.1
    assert errors["125"] < -0.1


def test_hot_reading_low_reads_cold():
    readings = {"125": (temperature_to_reading(125.0) - 4, 125.0)}
    _, errors = trim_errors(temperature_to_reading(27.0), readings)
    assert -5.0 < errors["125"] < -3.0
