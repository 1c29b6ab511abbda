# ============================================================================
# test_results.py    README results table from signoff's table
# ============================================================================

import pytest

from tsense.results import extracted_cells, source_of, table_rows

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| error at 125 C | at least -3, at most 3 | -1.2285 | degC | tt | -1.2285 | -1.2285 | met on the schematic |
| model code at 27 C | at least -1, at most 1 |  | LSB |  |  |  | not measured |
"""


def test_rows_keep_their_figures_and_source():
    rows = table_rows(TABLE)
    assert rows[0] == ["error at 125 C", "at least -3, at most 3", "-1.2285", "degC", "tt",
                       "met on the schematic", "schematic"]
    assert rows[1][-1] == "none"


@pytest.mark.parametrize("status, source", [
    ("met on the extracted layout", "extracted layout"),
    ("missed on the model", "model"),
    ("met on the schematic (stretch)", "schematic"),
    ("met", "kit devices of the bench alone"),
    ("not measured", "none"),
])
def test_source_words(status, source):
    assert source_of(status) == source


def test_empty_table_fails():
    with pytest.raises(ValueError):
        table_rows("no table here")


def test_garbled_line_fails():
    with pytest.raises(ValueError):
        table_rows(TABLE + "| only | two |\n")


def test_rows_on_an_extracted_block_name_it():
    rows = table_rows(TABLE, {"error at 125 C": {"capacitor_dac"}})
    assert rows[0][-1] == "extracted capacitor_dac, schematic elsewhere"
    assert rows[1][-1] == "none"


def test_extracted_cells_read_from_the_runs(tmp_path):
    run = tmp_path / "spec" / "reading" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("* The cells of bench reading\n"
                                     "* capacitor_dac, extracted by Magic\n"
                                     "* mirror_unit\n")
    assert extracted_cells(tmp_path, "reading") == {"capacitor_dac"}
    assert extracted_cells(tmp_path, "settling") == set()


def test_model_logic_and_flow_rows_name_their_source():
    rows = table_rows(TABLE, {"error at 125 C": {"capacitor_dac"}},
                      {"error at 125 C": "model_inl.inl_lsb"})
    assert rows[0][-1].startswith("model,")
    assert source_of("met", (), "flow.hold_slack_fast_ns").startswith("controller routed")
    assert source_of("met", (), "reset_test.unknown_outputs").endswith("Icarus")
    assert source_of("met on the schematic", {"capacitor_dac"},
                     "temperature.model_error_27_lsb").startswith("model against transistors")
    assert source_of("met on the schematic", {"capacitor_dac"},
                     "temperature.trim_error_27_c").startswith("extracted capacitor_dac")


def test_row_met_on_layout_names_its_blocks():
    assert source_of("met", {"sensor_front", "comparator", "capacitor_dac", "sg13g2_buf_2"},
                     "reading.conversion_error_lsb") == \
        "extracted capacitor_dac, comparator, sensor_front, kit buffers"
    assert source_of("met on the schematic", {"sg13g2_buf_2"},
                     "comparator_noise.input_rms_uv") == "extracted kit buffers, schematic elsewhere"
