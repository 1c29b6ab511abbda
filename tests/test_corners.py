# ============================================================================
# test_corners.py    crossing and mismatch tables
# ============================================================================

import pytest

from tsense.corners import crossing_values, replace_section, sample_errors, worst
from tsense.logfile import FigureError

ROWS = [{"name": "settling", "max": 0.05}, {"name": "trim_error_125", "min": -3.0, "max": 3.0}]


def test_worst_prefers_a_miss_in_both_orders():
    row = ROWS[1]
    assert worst(row, [-3.2, 2.9]) == -3.2
    assert worst(row, [2.9, -3.2]) == -3.2
    assert worst(row, [0.5, -1.5]) == -1.5
    assert worst(row, [-1.5, 0.5]) == -1.5


def test_crossing_values_keep_unmeasured_as_none(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "settling,cold_fast temp=-40,0.01,mV,schematic\n"
                      "settling,cold_fast temp=-40,0.07,mV,schematic\n"
                      "trim_error_125,hot_slow,-1.25,degC,schematic\n")
    table = crossing_values(values, ROWS, ["cold_fast", "hot_slow"])
    assert table["settling"] == {"cold_fast": 0.07, "hot_slow": None}
    assert table["trim_error_125"] == {"cold_fast": None, "hot_slow": -1.25}


def write_sample(folder, number, text):
    path = folder / "spec" / "temperature" / f"tt_sample_{number}"
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_sample_errors_in_sample_order(tmp_path):
    write_sample(tmp_path, 2, "trim_error_m40_c = 0.5\ntrim_error_27_c = 0\ntrim_error_125_c = -1.5\n")
    write_sample(tmp_path, 10, "trim_error_m40_c = -0.25\ntrim_error_27_c = 0\ntrim_error_125_c = 2\n")
    assert sample_errors(tmp_path) == {2: [0.5, 0.0, -1.5], 10: [-0.25, 0.0, 2.0]}


def test_garbled_sample_fails(tmp_path):
    write_sample(tmp_path, 1, "trim_error_m40_c = nan\ntrim_error_27_c = 0\n")
    with pytest.raises(FigureError):
        sample_errors(tmp_path)


def test_missing_run_fails(tmp_path):
    (tmp_path / "spec" / "temperature").mkdir(parents=True)
    with pytest.raises(FigureError):
        sample_errors(tmp_path)


def test_section_needs_its_markers():
    text = "head\n.. mismatch begin\n\nold\n\n.. mismatch end\ntail\n"
    assert "new" in replace_section(text, "mismatch", "new")
    with pytest.raises(ValueError):
        replace_section(text, "crossings", "new")
