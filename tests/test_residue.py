# ============================================================================
# test_residue.py    conversion before quantisation from the bit cycles
# ============================================================================

import pytest

from tsense.residue import (
    BITS, conversion_code, logged_readings, reading, readings, unquantised_code,
)

STEP_UV = 104.0


def bit_cycles(level, offset=0.0, step_uv=STEP_UV):
    """Strobe figures of an ideal binary search on an input level in LSB.
    Each decision compares the level with the DAC's threshold, shifted by the
    comparator's offset, while the plates show the level less the threshold
    alone. The threshold of a decision is the code above it plus its half
    weight."""
    decisions, plates = [], []
    above = 0
    for index in range(BITS):
        threshold = above + (1 << (BITS - 1 - index))
        plate = (level - threshold) * step_uv
        bit = int(level + offset > threshold)
        decisions.append(bit)
        plates.append(plate)
        above += bit << (BITS - 1 - index)
    return decisions, plates


def figures_of(*conversions):
    figures = {}
    strobe = 1
    for decisions, plates in conversions:
        for bit, plate in zip(decisions, plates):
            figures[f"decision_{strobe}"] = bit
            figures[f"plate_uv_{strobe}"] = plate
            strobe += 1
    return figures


def test_code_from_decisions():
    assert conversion_code([1, 0, 0, 0, 0, 0, 0, 0, 0, 1]) == 513
    with pytest.raises(ValueError):
        conversion_code([1, 0, 1])


def test_last_decision_counted_once():
    # 0.8 LSB gives 512 with -0.2 step left, 1.3 LSB gives 513 with +0.3
    assert unquantised_code([1] + [0] * 9, -0.2 * STEP_UV, STEP_UV) == pytest.approx(511.8)
    assert unquantised_code([1] + [0] * 8 + [1], 0.3 * STEP_UV, STEP_UV) == pytest.approx(512.3)


@pytest.mark.parametrize("offset", [0.0, 0.37, -0.61])
@pytest.mark.parametrize("fraction", [0.3, 0.8, 1.3, 1.8])
def test_each_input_returned(fraction, offset):
    first = reading(figures_of(bit_cycles(512 + fraction, offset), bit_cycles(512 - fraction, offset)))
    assert first["conversion_1"]["unquantised"] - first["conversion_2"]["unquantised"] \
        == pytest.approx(2 * fraction)
    assert first["reading_lsb"] == pytest.approx(fraction)
    assert first["conversion_1"]["step_uv"] == pytest.approx(STEP_UV)

    # the same input in the second conversion of a swapped pair
    swapped = reading(figures_of(bit_cycles(700.0, offset), bit_cycles(700.0 - fraction, offset)))
    assert swapped["reading_lsb"] == pytest.approx(fraction / 2)


def test_continuous_across_a_code_edge():
    levels = [0.9 + 0.01 * k for k in range(21)]
    unquantised, quantised = [], []
    for level in levels:
        result = reading(figures_of(bit_cycles(512 + level, 0.05), bit_cycles(512 - level, 0.05)))
        unquantised.append(result["reading_lsb"])
        quantised.append(result["result_code"] / 2)
    assert max(quantised) - min(quantised) == 1.0
    for before, after in zip(unquantised, unquantised[1:]):
        assert after - before == pytest.approx(0.01, abs=1e-9)


def test_readings_from_a_log():
    figures = figures_of(bit_cycles(512.8), bit_cycles(511.2), bit_cycles(513.1), bit_cycles(510.9))
    log = "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
    first, second = readings(log, 2)
    assert first["reading_lsb"] == pytest.approx(0.8, abs=1e-4)
    assert second["reading_lsb"] == pytest.approx(1.1, abs=1e-4)


def test_missing_strobe_fails():
    figures = figures_of(bit_cycles(512.8), bit_cycles(511.2))
    log = "\n".join(f"{name} = {value}" for name, value in figures.items()
                    if name != "decision_20")
    with pytest.raises(RuntimeError):
        readings(log)


def test_logged_readings_check_the_result():
    figures = figures_of(bit_cycles(512.8), bit_cycles(511.2))
    log = "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())
    good = logged_readings(log + "\nresult_code = 1\ndvbe_sensed_mv = 0.2\n")[0]
    assert good["error_lsb"] == pytest.approx(0.0, abs=1e-4)
    with pytest.raises(RuntimeError):
        logged_readings(log + "\nresult_code = 3\ndvbe_sensed_mv = 0.2\n")
