# ============================================================================
# test_reset_test.py    unknown outputs after reset
# ============================================================================

import pathlib

import pytest

from tsense import FigureError
from tsense.reset_test import ports, run, unknown_outputs

CASES = pathlib.Path(__file__).parent / "cases"

LOG = """unknown reset_clock_low count[0] = x
unknown idle_clock_high count[3] = z
checked_bits = 25
unknown_outputs = 2
"""


def test_counts_listed_unknown_bits():
    assert unknown_outputs(LOG) == 2


def test_clean_run_counts_zero():
    assert unknown_outputs("checked_bits = 265\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "checked_bits = 25\n",
    LOG.replace("unknown_outputs = 2", "unknown_outputs = two"),
    LOG.replace("unknown_outputs = 2", "unknown_outputs = 1"),
    LOG.replace("checked_bits = 25", "checked_bits = 0"),
    LOG + "unknown_outputs = 0\n",
])
def test_missing_garbled_or_inconsistent_log_fails(log):
    with pytest.raises(FigureError):
        unknown_outputs(log)


def test_ports_of_the_controller():
    source = (pathlib.Path(__file__).parent.parent / "rtl" / "sensor_controller.sv").read_text()
    found = ports(source, "sensor_controller")
    assert ("output", "mid", 10) in found
    assert ("input", "rst_n", 1) in found
    assert sum(width for direction, _, width in found if direction == "output") == 72


def test_module_without_reset_port_fails():
    with pytest.raises(FigureError):
        ports("module other (input logic clk, output logic busy);", "other")


def test_unreset_output_counts_unknown(tmp_path):
    # four bits of count at five checkpoints
    source = CASES / "reset_unreset_output.sv"
    module = "reset_unreset_output"
    assert run([source], module, ports(source.read_text(), module), tmp_path) == 20


def test_reset_outputs_count_zero(tmp_path):
    source = CASES / "reset_all_outputs.sv"
    module = "reset_all_outputs"
    assert run([source], module, ports(source.read_text(), module), tmp_path) == 0
