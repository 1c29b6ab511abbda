# ============================================================================
# test_model_inl_bench.py    mismatch header, draws and parameter files
# ============================================================================

import pathlib

import pytest

from tsense.model_inl_bench import (
    LSB_MV, SEEDS, block_decks, check_own_draws, mismatch_header, model_parameters, static,
    sweep,
)

LIBRARY = pathlib.Path("tests/cases/corner_fake.lib").resolve()


def header(option=".option seed=1 method=gear"):
    return (f"* tt\n.lib {LIBRARY} mos_tt\n.lib {LIBRARY} dio_tt\n{option}\n.temp 27\n")


def test_sections_with_a_twin_switch():
    text = mismatch_header(header(), 7)
    assert f".lib {LIBRARY} mos_tt_mismatch" in text
    assert f".lib {LIBRARY} dio_tt\n" in text
    assert ".option seed=7 method=gear" in text
    assert "seed=1" not in text


def test_seed_added_when_the_header_has_none():
    text = mismatch_header(header(".option method=gear"), 3)
    assert text.rstrip().endswith(".option seed=3")


def test_header_without_a_twin_fails():
    with pytest.raises(RuntimeError):
        mismatch_header(f"* tt\n.lib {LIBRARY} dio_tt\n", 1)


def test_missing_library_fails():
    with pytest.raises(OSError):
        mismatch_header("* tt\n.lib /no/such/corner.lib mos_tt\n", 1)


def weights(scale_by_bit):
    values = {f"cap_{array}_{bit}": (1 if bit == 9 else 2 ** bit) * 6.6 * scale_by_bit(bit)
              for array in "ab" for bit in range(10)}
    values.update(plate_total_a=3660.0, plate_total_b=3662.0, plate_coupling=0.1,
                  bus_a=50.0, bus_b=48.0)
    return values


def test_shared_draw_fails():
    samples = [weights(lambda bit, f=f: f) for f in (1.0, 1.004, 0.993)]
    with pytest.raises(RuntimeError):
        check_own_draws(samples)


def test_own_draws_pass():
    draws = [{0: 1.006, 1: 0.997, 2: 1.002, 3: 0.999},
             {0: 0.994, 1: 1.004, 2: 0.998, 3: 1.001}]
    samples = [weights(lambda bit, d=d: d.get(bit, 1.0)) for d in draws]
    assert check_own_draws(samples) > 1e-3


def test_one_seed_cannot_show_draws():
    with pytest.raises(RuntimeError):
        check_own_draws([weights(lambda bit: 1.0)])


def test_plate_parasitic_is_what_the_bits_leave():
    values = model_parameters(weights(lambda bit: 1.0), trip_uv=250.0, noise_uv=50.0,
                              threshold_na=80.0)
    bits = 512 * 6.6
    assert values["parasitic_a"] == pytest.approx(3660.0 - bits - 0.1)
    assert values["parasitic_b"] == pytest.approx(3662.0 - bits - 0.1)
    # a decision trips at A - B = +250 uV, so the model adds -250 uV
    assert values["comparator_offset_uv"] == -250.0
    assert values["sampling_noise"] == 1.0
    quiet = static(values)
    assert quiet["comparator_noise_uv"] == 0.0 and quiet["sampling_noise"] == 0.0
    assert quiet["comparator_offset_uv"] == -250.0


def test_plate_without_parasitic_fails():
    values = weights(lambda bit: 1.0)
    values["plate_total_a"] = 512 * 6.6
    with pytest.raises(RuntimeError):
        model_parameters(values, 0.0, 0.0, 80.0)


def test_sweep_covers_100_mv_at_8_points_an_lsb():
    first, last, points = sweep()
    step = (last - first) / (points - 1)
    assert step == pytest.approx(LSB_MV / 8)
    assert LSB_MV == pytest.approx(0.25)
    assert -100.0 < first < -100.0 + step
    assert 100.0 - step < last < 100.0


def test_block_runs_on_the_drawn_blocks(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    corner = tmp_path / "header.spice"
    corner.write_text(header())
    netlist = tmp_path / "cells.spice"
    decks = block_decks(tmp_path, corner, netlist, 27.0)

    # no noise run: the INL sweep is noiseless and the noise row has its own bench
    expected = {f"{name}_seed{seed}" for name in ("dac_weights", "comparator_offset") for seed in SEEDS}
    assert set(decks) == expected | {"bias_check_block"}

    # the threshold comes from the front, whose drawn netlist is read first
    check = decks["bias_check_block"]
    assert check.index(f".include {netlist}") < check.index("sensor_front")
    assert "XDUT     vdd  vss  ibias  enable  high  sense  bias_p  bias_ok  sensor_front" in check
