# ============================================================================
# test_inl.py    INL extraction from swept codes
# ============================================================================

import numpy as np
import pytest

from tsense.inl import inl_lsb, read_codes, transition_levels, worst, worst_inl

CASES = "tests/cases"


def staircase(transitions, steps_per_lsb=8, first_code=100):
    """Codes of a sweep over transitions given in LSB, offset a third of a
    step so that no point lies on an ideal transition."""
    step = 1.0 / steps_per_lsb
    inputs = np.arange(transitions[0] - 2 + step / 3, transitions[-1] + 2, step)
    codes = first_code + np.searchsorted(transitions, inputs, side="right")
    return inputs, codes


def test_ideal_staircase_has_no_inl():
    transitions = np.arange(1.0, 201.0)
    assert abs(worst_inl(*staircase(transitions))) < 1 / 16 + 1e-9


def test_levels_follow_the_transitions():
    transitions = np.arange(1.0, 51.0) * 0.25
    inputs, codes = staircase(transitions / 0.25)
    boundaries, levels = transition_levels(inputs * 0.25, codes)
    assert np.allclose(levels, transitions, atol=0.25 / 16 + 1e-9)
    assert boundaries[0] == 101


def test_one_moved_transition_sets_the_inl():
    # +0.3 LSB on one code of 200: a factor of 2 or a lost sign fails here
    transitions = np.arange(1.0, 201.0)
    transitions[99] += 0.3
    assert worst_inl(*staircase(transitions)) == pytest.approx(0.3, abs=0.09)


def test_moved_down_reads_negative():
    transitions = np.arange(1.0, 201.0)
    transitions[49] -= 0.45
    assert worst_inl(*staircase(transitions)) == pytest.approx(-0.45, abs=0.09)


@pytest.mark.parametrize("first, second", [(0.2, -0.4), (-0.4, 0.2)])
def test_worst_keeps_the_larger_in_either_order(first, second):
    transitions = np.arange(1.0, 201.0)
    transitions[40] += first
    transitions[160] += second
    assert worst_inl(*staircase(transitions)) == pytest.approx(-0.4, abs=0.09)


def test_gain_and_offset_drop_out():
    transitions = 1.7 + 1.03 * np.arange(1.0, 201.0)
    assert abs(worst_inl(*staircase(transitions))) < 0.09


def test_bow_of_known_height():
    # a parabola of 1 LSB end to centre leaves +2/3 and -1/3 about its best line
    k = np.arange(1.0, 401.0)
    transitions = k + ((k - 200.5) / 199.5) ** 2
    assert worst_inl(*staircase(transitions)) == pytest.approx(2 / 3, abs=0.09)


def test_worst_of_values():
    assert worst([0.2, -0.3]) == -0.3
    assert worst([-0.3, 0.2]) == -0.3
    assert worst([0.3, -0.2]) == 0.3
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([0.1, float("nan")])


def test_uneven_sweep_fails():
    inputs, codes = staircase(np.arange(1.0, 21.0))
    inputs[10] += 0.01
    with pytest.raises(ValueError):
        transition_levels(inputs, codes)


def test_falling_sweep_fails():
    inputs, codes = staircase(np.arange(1.0, 21.0))
    with pytest.raises(ValueError):
        transition_levels(inputs[::-1], codes[::-1])


def test_one_code_fails():
    with pytest.raises(ValueError):
        transition_levels([0.0, 0.1, 0.2, 0.3], [5, 5, 5, 5])


def test_codes_file_reads():
    inputs, codes = read_codes(f"{CASES}/inl_codes_good.txt")
    assert list(codes) == [511, 511, 512, 512, 513]
    assert inputs[0] == pytest.approx(-0.3)


def test_garbled_codes_file_fails():
    with pytest.raises(ValueError):
        read_codes(f"{CASES}/inl_codes_garbled.txt")


def test_missing_codes_file_fails():
    with pytest.raises(OSError):
        read_codes(f"{CASES}/no_such_codes.txt")
