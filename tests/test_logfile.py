# ============================================================================
# test_logfile.py    figures read from ngspice output
# ============================================================================

import pytest

from tsense import FigureError, read_figures

LOG = """
Circuit: * reading
result_code = 585
dvbe_sensed_mv = 7.3140e+01
valid = 1
"""


def test_reads_each_named_figure():
    figures = read_figures(LOG, ["result_code", "dvbe_sensed_mv", "valid"])
    assert figures == {"result_code": 585.0, "dvbe_sensed_mv": 73.14, "valid": 1.0}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="error missing"):
        read_figures(LOG, ["result_code", "error"])


@pytest.mark.parametrize("value", ["nan", "failed", "-inf", "7.3e+01mV"])
def test_garbled_figure_fails(value):
    with pytest.raises(FigureError):
        read_figures(LOG + f"error = {value}\n", ["error"])


def test_last_value_wins_in_both_orders():
    assert read_figures("x = 1\nx = 2\n", ["x"])["x"] == 2.0
    assert read_figures("x = 2\nx = 1\n", ["x"])["x"] == 1.0


def test_empty_log_fails():
    with pytest.raises(FigureError):
        read_figures("", ["result_code"])
