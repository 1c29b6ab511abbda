# ============================================================================
# test_plots.py    values read for the datasheet curves
# ============================================================================

import pytest

from tsense.logfile import FigureError
from tsense.plots import accuracy_errors, inl_curves, row_values, supply_parts, trim_errors

VALUES = """row,where,value,unit,netlist
trim_error_m40,tt,0.42,degC,schematic
trim_error_m40,ss_cold,-0.46,degC,schematic
trim_error_m40,ff_hot,0.04,degC,schematic
trim_error_27,tt,0.0,degC,schematic
trim_error_27,ss_cold,0.0,degC,schematic
trim_error_27,ff_hot,0.0,degC,schematic
trim_error_125,tt,0.52,degC,schematic
trim_error_125,ss_cold,0.35,degC,schematic
trim_error_125,ff_hot,-0.59,degC,schematic
"""

SUPPLY = """current_avg_ua = 1.3765
sensor_reading_charge_pc = 699.126
sensor_idle_current_na = 6.521
controller_reading_current_ua = 5.7250
controller_idle_current_na = 267.500
reading_window_us = 74.000
"""


# ---------------------------------------------------------------- values.csv
def test_row_values_by_corner():
    assert row_values(VALUES, "trim_error_125") == {"tt": 0.52, "ss_cold": 0.35, "ff_hot": -0.59}


def test_trim_errors_sorted_by_temperature():
    curves = trim_errors(VALUES)
    assert curves["ff_hot"] == [(-40.0, 0.04), (27.0, 0.0), (125.0, -0.59)]
    assert curves["ss_cold"][0] == (-40.0, -0.46)


def test_missing_row_fails():
    with pytest.raises(FigureError):
        row_values(VALUES, "trim_error_85")


def test_missing_corner_fails():
    text = "\n".join(line for line in VALUES.splitlines() if not line.startswith("trim_error_125,ff_hot"))
    with pytest.raises(FigureError):
        trim_errors(text)


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        row_values(VALUES.replace("0.52", "nope"), "trim_error_125")


# ---------------------------------------------------------------- supply parts
def test_supply_parts_add_up():
    parts = supply_parts(SUPPLY)
    assert parts["sensor, reading"] == pytest.approx(0.699126)
    assert parts["controller, reading"] == pytest.approx(5.725 * 74 / 1000)
    assert parts["controller, idle"] == pytest.approx(0.2675 * 926 / 1000)
    assert sum(parts.values()) == pytest.approx(1.3765, abs=1e-3)


def test_supply_parts_that_disagree_with_the_total_fail():
    with pytest.raises(FigureError):
        supply_parts(SUPPLY.replace("267.500", "535.000"))


def test_supply_missing_figure_fails():
    with pytest.raises(FigureError):
        supply_parts(SUPPLY.replace("reading_window_us = 74.000\n", ""))


# ---------------------------------------------------------------- INL and accuracy
def test_inl_curves_of_an_ideal_sweep(tmp_path):
    folder = tmp_path / "inl_seed1"
    folder.mkdir()
    lines = [f"{0.125 * k:.4f} {k // 8}" for k in range(8 * 20)]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    curves = inl_curves(tmp_path)
    boundaries, inl = curves["seed1"]
    assert list(boundaries) == list(range(1, 20))
    assert max(abs(value) for value in inl) < 1e-9


def test_inl_curves_need_a_sweep(tmp_path):
    with pytest.raises(FigureError):
        inl_curves(tmp_path)


def test_accuracy_errors_by_temperature():
    errors = accuracy_errors("temperature,error_c\n-40,0.5\n125,-0.25\n-40,0.1\n")
    assert errors == {-40.0: [0.5, 0.1], 125.0: [-0.25]}


def test_garbled_accuracy_fails():
    with pytest.raises(FigureError):
        accuracy_errors("temperature,error_c\n-40,warm\n")
    with pytest.raises(FigureError):
        accuracy_errors("temperature,error_c\n")
