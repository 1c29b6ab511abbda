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


def weights():
    values = {f"cap_{array}_{bit}": (1 if bit == 9 else 2 ** bit) * 6.6
              for array in "ab" for bit in range(10)}
    values.update(plate_total_a=3660.0, plate_total_b=3661.0, plate_coupling=0.1,
                  bus_a=50.0, bus_b=49.0)
    return values


def test_model_takes_each_current_from_both_conversions():
    from tsense.temperature_bench import agreement_parameters
    front = {"sense_a1": 0.6100, "sense_b1": 0.6840, "sense_a2": 0.6842, "sense_b2": 0.6104}
    values = agreement_parameters(weights(), front)
    assert values["sense_1x"] == pytest.approx(0.6102)
    assert values["sense_16x"] == pytest.approx(0.6841)
    assert values["sampling_noise"] == 0.0
    assert values["comparator_noise_uv"] == 0.0
    assert values["comparator_offset_uv"] == 0.0
    assert values["parasitic_b"] == pytest.approx(3661.0 - 512 * 6.6 - 0.1)


def test_model_agreement_without_plate_parasitic_fails():
    from tsense.temperature_bench import agreement_parameters
    values = weights()
    values["plate_total_a"] = 512 * 6.6
    front = {"sense_a1": 0.61, "sense_b1": 0.684, "sense_a2": 0.684, "sense_b2": 0.61}
    with pytest.raises(RuntimeError):
        agreement_parameters(values, front)
