# ============================================================================
# test_model_unquantised.py    model readings before quantisation
# ============================================================================

import math

import pytest

from tsense.model import model_readings, nominal_parameters, read_readings, write_parameters

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
TOLERANCE = 0.003

# ---------------------------------------------------------------- the model's equations
# At the first strobe the plates differ by (C_array / C_plate) dVBE, and bit i
# then moves them by (vrefp - vrefn) 2^i C_unit / C_plate. In bit-0 steps the
# input is D = dVBE / LSB with LSB = (vrefp - vrefn) / 512, since an array
# holds 512 units with its dummy. With S the code less its last decision,
# the residue is D - (S - 511) steps, so u1 = 511 + D and u2 = 511 - D,
# whatever the plate parasitics.
MIDDLE = 511


def array_units(values):
    return sum(values[f"cap_a_{bit}"] for bit in range(10)) / values["cap_a_0"]


def lsb_volt(values):
    return (values["vrefp"] - values["vrefn"]) / array_units(values)


def sensed_dvbe(values, celsius):
    ideality = values["ideality_n0"] * (1.0 + values["ideality_alpha"] * (celsius - 27.0))
    return ideality * BOLTZMANN * (celsius + KELVIN) / CHARGE * math.log(values["mirror_ratio"])


def bit0_step(values):
    # plate differential step of bit 0, with equal arrays and no coupling
    plate = sum(values[f"cap_a_{bit}"] for bit in range(10)) + values["parasitic_a"]
    return (values["vrefp"] - values["vrefn"]) * values["cap_a_0"] / plate


def result_code(reading_lsb, offset_steps=0.0):
    # Each conversion decides on its plate differential plus the offset, so
    # its code is ceil(u + offset) in bit-0 steps.
    return (math.ceil(MIDDLE + reading_lsb + offset_steps)
            - math.ceil(MIDDLE - reading_lsb + offset_steps))


# ---------------------------------------------------------------- runs
@pytest.fixture
def nominal():
    values = nominal_parameters()
    assert values["plate_coupling"] == 0.0
    assert all(values[f"cap_a_{bit}"] == values[f"cap_b_{bit}"] for bit in range(10))
    assert values["parasitic_a"] == values["parasitic_b"]
    return values


def sensed(values, reading_lsb, tmp_path, name):
    """Parameters whose sensing node gives an input of reading_lsb."""
    path = tmp_path / f"{name}.txt"
    write_parameters(path, dict(values, sense_1x=0.600,
                                sense_16x=0.600 + reading_lsb * lsb_volt(values)))
    return path


def unquantised_reading(path, tmp_path, name, celsius=27.0):
    code, valid, error, u1, u2, reading_lsb = model_readings(
        path, celsius, tmp_path / name, unquantised=True)[0]
    assert (valid, error) == (1, 0)
    assert reading_lsb == pytest.approx((u1 - u2) / 2, abs=2e-6)
    return code, u1, u2, reading_lsb


# ---------------------------------------------------------------- tests
def test_lsb_is_a_quarter_millivolt(nominal):
    assert lsb_volt(nominal) == pytest.approx(0.25e-3, rel=1e-12)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 125.0])
def test_nominal_reading_before_quantisation_is_the_input(nominal, tmp_path, celsius):
    path = write_parameters(tmp_path / "nominal.txt", nominal)
    expected = sensed_dvbe(nominal, celsius) / lsb_volt(nominal)
    code, u1, u2, reading_lsb = unquantised_reading(path, tmp_path, "run", celsius)
    assert reading_lsb == pytest.approx(expected, abs=TOLERANCE)
    assert u1 == pytest.approx(MIDDLE + expected, abs=2 * TOLERANCE)
    assert u2 == pytest.approx(MIDDLE - expected, abs=2 * TOLERANCE)
    assert code == result_code(expected) == 2 * math.floor(expected) + 1


@pytest.mark.parametrize("position", [0.3, 0.8, 1.3, 1.8])
def test_each_residue_position_returns_its_input(nominal, tmp_path, position):
    # Conversion 1 sits position steps above the edge at 803, where its DAC
    # state moves to 804, and conversion 2 as far below the mirrored edge at
    # 219. The residues are -0.7, -0.2, +0.3 and +0.8 steps, of opposite sign
    # in conversion 2, and the last decisions flip between 0.8 and 1.3.
    reading_lsb = 292.0 + position
    path = sensed(nominal, reading_lsb, tmp_path, "sensed")
    code, u1, u2, measured = unquantised_reading(path, tmp_path, "run")
    assert measured == pytest.approx(reading_lsb, abs=TOLERANCE)
    assert u1 - 804 == pytest.approx(position - 1.0, abs=2 * TOLERANCE)
    assert u2 - 218 == pytest.approx(1.0 - position, abs=2 * TOLERANCE)

    # A positive residue must decide 1, so each code is ceil(u).
    assert code == math.ceil(u1) - math.ceil(u2) == result_code(reading_lsb)


@pytest.mark.parametrize("edge", [293, 294])
def test_reading_is_continuous_across_a_code_edge(nominal, tmp_path, edge):
    # At an odd D only the last decision of each conversion changes, at an
    # even D the DAC state moves by 2 and the residue by -2 steps.
    inputs = [edge - 0.04, edge - 0.01, edge + 0.01, edge + 0.04]
    codes, readings = [], []
    for index, reading_lsb in enumerate(inputs):
        path = sensed(nominal, reading_lsb, tmp_path, f"sensed_{index}")
        code, _, _, measured = unquantised_reading(path, tmp_path, f"run_{index}")
        assert measured == pytest.approx(reading_lsb, abs=TOLERANCE)
        codes.append(code)
        readings.append(measured)
    assert codes == [2 * edge - 1] * 2 + [2 * edge + 1] * 2
    for (low, high), (measured_low, measured_high) in zip(zip(inputs, inputs[1:]),
                                                          zip(readings, readings[1:])):
        assert measured_high - measured_low == pytest.approx(high - low, abs=TOLERANCE)


@pytest.mark.parametrize("celsius, moves", [(27.0, +0.5), (125.0, -0.5)])
def test_offset_moves_only_the_quantised_reading(nominal, tmp_path, celsius, moves):
    # 62.5 uV is 0.272 of the 230.1 uV bit-0 step, and it raises both
    # conversions alike. The quantised D moves when the fraction of D lies
    # within 0.272 of an integer: at 27 C D is 293.859, so u1 (804.859) is
    # carried over its edge at 805 and u2 (217.141) stays below 218. At
    # 125 C D is 396.111 and u2 (114.889) alone crosses 115.
    offset_uv = 62.5
    offset_steps = 1e-6 * offset_uv / bit0_step(nominal)
    expected = sensed_dvbe(nominal, celsius) / lsb_volt(nominal)
    assert (result_code(expected, offset_steps) - result_code(expected)) / 2 == moves

    quantised, unquantised = [], []
    for name, offset in (("centred", 0.0), ("offset", offset_uv)):
        path = write_parameters(tmp_path / f"{name}.txt", dict(nominal, comparator_offset_uv=offset))
        code, _, _, measured = unquantised_reading(path, tmp_path, name, celsius)
        quantised.append(code / 2)
        unquantised.append(measured)
    assert quantised == [result_code(expected) / 2, result_code(expected, offset_steps) / 2]
    assert quantised[1] - quantised[0] == moves
    assert unquantised[1] == pytest.approx(unquantised[0], abs=TOLERANCE)
    assert unquantised[0] == pytest.approx(expected, abs=TOLERANCE)


def test_unquantised_lines_are_read():
    text = ("reading 1: result_code = 5 valid = 0 error = 1 result_fine = 9392 fine_valid = 1\n"
            "reading 0: result_code = 587 valid = 1 error = 0 result_fine = 9392 fine_valid = 1\n"
            "reading 0 before quantisation: u1 = 804.858694 u2 = 217.141306 reading_lsb = 293.858694\n"
            "reading 1 before quantisation: u1 = 511.500000 u2 = 511.250000 reading_lsb = 0.125000\n")
    assert read_readings(text, 2) == [(587, 1, 0), (5, 0, 1)]
    assert read_readings(text, 2, unquantised=True) == [
        (587, 1, 0, 804.858694, 217.141306, 293.858694), (5, 0, 1, 511.5, 511.25, 0.125)]
    assert read_readings(text, 2, fine=True, unquantised=True)[0] == (
        587, 1, 0, 9392, 1, 804.858694, 217.141306, 293.858694)
    with pytest.raises(RuntimeError):
        read_readings(text.split("reading 1 before")[0], 2, unquantised=True)
