# ============================================================================
# test_monitor_level.py    thresholds of the thermal monitor
# ============================================================================

import pytest

from tsense.conversion import temperature_to_level, temperature_to_reading
from tsense.monitor_bench import monitor_deck


def test_level_is_in_result_units():
    assert temperature_to_reading(27.0) == pytest.approx(293.86, abs=0.01)
    assert 2.0 * temperature_to_reading(27.0) == pytest.approx(587.7, abs=0.05)
    assert temperature_to_level(27.0) == 588


def test_level_follows_the_trim():
    assert temperature_to_level(110.0, gain=1.02) == round(2.0 * 1.02 * temperature_to_reading(110.0))
    assert temperature_to_level(110.0, gain=1.02) > temperature_to_level(110.0)


def test_monitor_deck_runs_two_readings_with_its_levels():
    deck = monitor_deck("corner.lib", "cells.spice", 1.32, 761, 824)
    assert "persist = 1 average = 0 hysteresis = 0 warn_level = 824 shutdown_level = 761" in deck
    assert "{75.3u + 2n} {vdd}" in deck
    assert "tran 100n 147.5u" in deck
    assert "v(warn) v(shutdown) v(fault)" in deck
    assert "option temp = 125.0" in deck
