# ============================================================================
# test_model.py    real-number model with the controller, in Icarus
# ============================================================================

import math

import pytest

from tsense import temperature_to_reading
from tsense.model import (
    model_readings, nominal_parameters, read_readings, write_nominal_parameters,
    write_parameters,
)


@pytest.fixture
def nominal(tmp_path):
    return write_nominal_parameters(tmp_path / "nominal.txt")


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
def test_nominal_reading_matches_the_equation(nominal, tmp_path, celsius):
    # Each conversion truncates, so c1 - c2 is 2 floor(D) + 1 in half LSB.
    expected = 2 * math.floor(temperature_to_reading(celsius)) + 1
    assert model_readings(nominal, celsius, tmp_path) == [(expected, 1, 0)]


def test_reading_at_27_is_587_half_lsb(nominal, tmp_path):
    assert model_readings(nominal, 27.0, tmp_path)[0][0] == 587


def test_sense_voltages_from_the_file(tmp_path):
    values = dict(nominal_parameters(), sense_1x=0.600, sense_16x=0.6501)
    path = write_parameters(tmp_path / "sense.txt", values)
    # 50.1 mV is 200.4 LSB
    assert model_readings(path, 27.0, tmp_path) == [(401, 1, 0)]


def test_no_bias_raises_error(nominal, tmp_path):
    assert model_readings(nominal, 125.0, tmp_path, bias_ua=0.0) == [(0, 0, 1)]


def test_bias_under_threshold_voids_a_good_reading(nominal, tmp_path):
    # 50 nA still gives codes, but sits under the 82.3 nA threshold
    code, valid, error = model_readings(nominal, 27.0, tmp_path, bias_ua=0.05)[0]
    assert (valid, error) == (0, 1)


def test_larger_bit_8_of_a_lowers_the_code(tmp_path):
    # Bit 8 of A 5 % large takes about 3 LSB more off c1 and adds them to c2's
    # residual, so D falls by about 3 LSB.
    values = nominal_parameters()
    values["cap_a_8"] *= 1.05
    path = write_parameters(tmp_path / "bit8.txt", values)
    code = model_readings(path, 27.0, tmp_path)[0][0]
    assert 571 <= code <= 583


@pytest.mark.parametrize("change", ["missing", "twice", "unknown", "half_sense", "garbled"])
def test_bad_parameter_file_fails(tmp_path, change):
    lines = [f"{name} {value}" for name, value in nominal_parameters().items()]
    if change == "missing":
        lines = [line for line in lines if not line.startswith("vrefn ")]
    elif change == "twice":
        lines.append("vrefn 0.136")
    elif change == "unknown":
        lines.append("vrefm 0.136")
    elif change == "half_sense":
        lines.append("sense_1x 0.6")
    else:
        lines[3] = "cap_a_3 five"
    path = tmp_path / "bad.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError):
        model_readings(path, 27.0, tmp_path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_readings(tmp_path / "none.txt", 27.0, tmp_path)


def test_readings_are_read_in_order():
    text = ("reading 1: result_code = 5 valid = 0 error = 1 result_fine = 9392 fine_valid = 1\n"
            "reading 0: result_code = 587 valid = 1 error = 0 result_fine = 9392 fine_valid = 1\n")
    assert read_readings(text, 2) == [(587, 1, 0), (5, 0, 1)]
    assert read_readings(text, 2, fine=True) == [(587, 1, 0, 9392, 1), (5, 0, 1, 9392, 1)]
    with pytest.raises(RuntimeError):
        read_readings(text, 3)
    with pytest.raises(RuntimeError):
        read_readings("reading 0: result_code = x valid = 1 error = 0 result_fine = 0 fine_valid = 0\n", 1)
