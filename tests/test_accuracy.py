# ============================================================================
# test_accuracy.py    levels, averaged results and the error summary
# ============================================================================

import pytest

from tsense import temperature_to_reading
from tsense.accuracy import (
    TEMPERATURES, TRIM_READINGS, front_levels, mode_results, summary, trimmed_errors,
)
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


# ---------------------------------------------------------------- averaged mode
def block_run(codes, size=16):
    """Readings as reading_bench prints them with the monitor averaging
    blocks of size: result_fine is the block's sum scaled to sixteenths."""
    readings, fine, fine_valid = [], 0, 0
    for index, code in enumerate(codes):
        if (index + 1) % size == 0:
            fine, fine_valid = 16 * sum(codes[index + 1 - size:index + 1]) // size, 1
        readings.append((code, 1, 0, fine, fine_valid))
    return readings


def test_block_mean_from_result_fine():
    # result is 2D, so 587 and 588 half LSB alternating give D = 293.75
    codes = [587, 588] * 8 + [590] * 16
    assert mode_results(block_run(codes), 16) == [293.75, 295.0]


def test_single_mode_takes_each_code():
    assert mode_results(block_run([587, 590], size=1), 1) == [293.5, 295.0]


def test_blocks_of_four():
    assert mode_results(block_run([586, 587, 587, 587], size=4), 4) == [293.375]


def test_early_fine_valid_fails():
    readings = block_run([587] * 16)
    readings[3] = readings[3][:4] + (1,)
    with pytest.raises(RuntimeError, match="fine_valid"):
        mode_results(readings, 16)


def test_result_fine_off_its_block_fails():
    readings = block_run([587] * 15 + [589])
    readings[15] = (589, 1, 0, 16 * 587, 1)
    with pytest.raises(RuntimeError, match="not the mean"):
        mode_results(readings, 16)


def test_partial_block_fails():
    with pytest.raises(RuntimeError, match="blocks of 16"):
        mode_results(block_run([587] * 20), 16)


def test_invalid_reading_fails():
    readings = block_run([587] * 16)
    readings[7] = (0, 0, 1, 0, 0)
    with pytest.raises(RuntimeError, match="not valid"):
        mode_results(readings, 16)


def test_trim_takes_the_first_64_readings_worth():
    # A pure gain error is trimmed away. The 27 C results after the trim read
    # 0.5 LSB high, about 0.5 C, and the others stay exact.
    size = 16
    results = {label: [1.01 * temperature_to_reading(celsius)] * 8
               for label, celsius in TEMPERATURES.items()}
    results["27"] = [results["27"][0]] * (TRIM_READINGS // size) + [results["27"][0] + 0.5] * 8
    errors = trimmed_errors(results, size)
    assert {label: len(values) for label, values in errors.items()} == {"m40": 8, "27": 8, "125": 8}
    assert errors["m40"][0] == pytest.approx(0.0, abs=1e-9)
    assert errors["125"][0] == pytest.approx(0.0, abs=1e-9)
    assert 0.4 < errors["27"][0] < 0.6
