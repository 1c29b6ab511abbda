# ============================================================================
# accuracy.py    error after trim over many parts, on the model
# ============================================================================

# Each part is one mismatch seed at tt and 1.2 V: its bit capacitances, its
# comparator offset and its sensing node at 1x and 16x come from block runs
# of the extracted capacitor_dac and the schematic leaf cells, and the model
# adds sampling and comparator noise.
# Every part runs in two modes. In the single mode each reading is a result.
# In the averaged mode the monitor averages blocks of 16 readings (average =
# 2) and each result_fine is a result. Either way the part is trimmed on the
# mean of 64 readings at 27 C, in its own mode, and then read at -40, 27 and
# 125 C.

import os
import pathlib
import subprocess
import sys

import numpy as np

from .conversion import reading_to_temperature, trim_gain
from .decks import ROOT, extended_deck, run_decks
from .logfile import FigureError, read_figures
from .model import NOMINAL, compile_bench, read_readings, run_benches, write_parameters
from .model_inl_bench import (
    WEIGHT_NAMES, common_mode, mismatch_header, model_parameters,
)

PARTS         = 40
FIRST_SEED    = 101
TRIM_READINGS = 64
READINGS      = 8
LIMIT         = 3
AIM_3SIGMA_C  = 0.5
TEMPERATURES  = {"m40": -40.0, "27": 27.0, "125": 125.0}
CELLS         = ("transmission_gate", "mirror_unit", "preamp", "strongarm_latch", "sr_latch",
                 "bias_check")
OUT           = ROOT / "build" / "accuracy"

# average input and readings a result
MODES         = {"single": (0, 1), "averaged": (2, 16)}


def typical_header():
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        "* tt",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".lib {models / 'cornerMOShv.lib'} mos_tt",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".lib {models / 'cornerDIO.lib'} dio_tt",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n"


def cells():
    """capacitor_dac as Magic extracts it for the models configuration, and
    the leaf cells' schematics."""
    extracted = OUT / "extracted" / "capacitor_dac.spice"
    run = subprocess.run(["signoff", "extract", "signoff/autoswapthermometer.toml", "capacitor_dac",
                          "--out", str(OUT / "extract"), "--to", str(extracted.parent), "-j", "1"],
                         cwd=ROOT, capture_output=True, text=True, check=False)
    if run.returncode != 0 or not extracted.exists():
        raise RuntimeError(f"signoff extract failed:\n{run.stdout[-1000:]}{run.stderr[-1000:]}")
    parts = [extracted.read_text()]
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            raise RuntimeError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    return "\n".join(parts)


def front_levels(log):
    """(sense at 1x, sense at 16x) at each temperature of front_levels.sp."""
    levels = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("front_") and fields[1] == "=":
            levels[fields[0][len("front_"):]] = (float(fields[2]), float(fields[3]))
    missing = [label for label, celsius in TEMPERATURES.items() if f"{celsius:g}" not in levels]
    if missing:
        raise FigureError(f"front_levels printed nothing at {missing}")
    return {label: levels[f"{celsius:g}"] for label, celsius in TEMPERATURES.items()}


def run_name(seed, label, mode):
    return f"part{seed}_{label}" if mode == "single" else f"part{seed}_{label}_{mode}"


def reading_count(label, size):
    return size * READINGS + (TRIM_READINGS if label == "27" else 0)


def mode_results(readings, size):
    """D in LSB of each result of a run: each reading alone when size is 1,
    else the mean of each block of size readings, from result_fine."""
    if any(valid != 1 for _, valid, *_ in readings):
        raise RuntimeError("a reading is not valid")
    if size == 1:
        return [code / 2 for code, *_ in readings]
    if len(readings) % size:
        raise RuntimeError(f"{len(readings)} readings are no whole number of blocks of {size}")

    # fine_valid stays high once the first block is done, so blocks are
    # counted from reset, and each block's result_fine must match the sum of
    # its own codes to show that the count and the monitor agree.
    results = []
    for index, (_, _, _, fine, fine_valid) in enumerate(readings):
        if fine_valid != (index + 1 >= size):
            raise RuntimeError(f"fine_valid is {fine_valid} after reading {index}")
        if (index + 1) % size == 0:
            codes = [code for code, *_ in readings[index + 1 - size:index + 1]]
            if fine * size != 16 * sum(codes):
                raise RuntimeError(f"result_fine {fine} after reading {index} is not the mean "
                                   f"of codes {codes}")
            results.append(fine / 32)
    return results


def trimmed_errors(results, size):
    """Errors in C of one part's results by temperature label, after the
    trim on the first TRIM_READINGS readings' worth of results at 27 C."""
    trim_count = TRIM_READINGS // size
    gain = trim_gain(np.mean(results["27"][:trim_count]), 27.0)
    errors = {}
    for label, celsius in TEMPERATURES.items():
        tail = results[label][trim_count:] if label == "27" else results[label]
        errors[label] = [reading_to_temperature(result, gain) - celsius for result in tail]
    return errors


def summary(errors):
    """Mean and 3 sigma of each temperature's errors."""
    return {label: (float(np.mean(values)), 3.0 * float(np.std(values, ddof=1)))
            for label, values in errors.items()}


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    netlist = OUT / "cells.spice"
    try:
        netlist.write_text(cells())
        nominal = OUT / "header.spice"
        nominal.write_text(typical_header())

        # block runs of every part
        decks = {"comparator_noise": extended_deck("comparator_noise.sp", nominal, netlist)}
        seeds = range(FIRST_SEED, FIRST_SEED + PARTS)
        for seed in seeds:
            header = OUT / f"header_seed{seed}.spice"
            header.write_text(mismatch_header(typical_header(), seed))
            decks[f"weights_{seed}"] = extended_deck("dac_weights.sp", header, netlist)
            decks[f"offset_{seed}"] = extended_deck(
                "comparator_offset.sp", header, netlist,
                [(".param common_mode = 0.35", f".param common_mode = {common_mode(27.0):.4f}")])
            decks[f"front_{seed}"] = extended_deck("front_levels.sp", header, netlist)
        logs = run_decks(decks, OUT, LIMIT)
        noise_uv = read_figures(logs["comparator_noise"], ["input_rms_uv"])["input_rms_uv"]

        # the model, one parameter file a part and temperature
        compiled = compile_bench("reading_bench", OUT / "reading_bench.vvp")
        runs = {}
        for seed in seeds:
            weights = read_figures(logs[f"weights_{seed}"], WEIGHT_NAMES)
            trip = read_figures(logs[f"offset_{seed}"], ["trip_uv"])["trip_uv"]
            levels = front_levels(logs[f"front_{seed}"])
            for label, celsius in TEMPERATURES.items():
                values = model_parameters(weights, trip, noise_uv, NOMINAL["bias_threshold_na"])
                values["sense_1x"], values["sense_16x"] = levels[label]
                path = write_parameters(OUT / f"part{seed}_{label}.txt", values)
                for mode, (average, size) in MODES.items():
                    runs[run_name(seed, label, mode)] = {
                        "model_parameters": path, "model_seed": seed, "celsius": celsius,
                        "readings": reading_count(label, size), "average": average}
        run_benches(compiled, runs, OUT, LIMIT)

        # errors after trim, mode by mode
        errors = {mode: {label: [] for label in TEMPERATURES} for mode in MODES}
        for mode, (_, size) in MODES.items():
            for seed in seeds:
                results = {}
                for label in TEMPERATURES:
                    name = run_name(seed, label, mode)
                    text = (OUT / name / "vvp.log").read_text()
                    readings = read_readings(text, runs[name]["readings"], fine=True)
                    try:
                        results[label] = mode_results(readings, size)
                    except RuntimeError as problem:
                        raise RuntimeError(f"part {seed} at {label} C, {mode} mode: {problem}") from None
                for label, values in trimmed_errors(results, size).items():
                    errors[mode][label] += values
    except (RuntimeError, ValueError, FigureError, OSError) as problem:
        sys.exit(f"accuracy: {problem}")

    lines = [f"# make accuracy: {PARTS} parts (seeds {FIRST_SEED} to {FIRST_SEED + PARTS - 1}) at tt "
             f"and 1.2 V on the model, block runs of the extracted DAC, comparator noise "
             f"{noise_uv:.1f} uV rms (estimate from .noise), trim on the mean of "
             f"{TRIM_READINGS} readings at 27 C, {READINGS} readings a part at each temperature"]
    for label, (mean, three_sigma) in summary(errors["single"]).items():
        lines.append(f"trim_error_{label}_mean_c = {mean:.4f}")
        lines.append(f"trim_error_{label}_3sigma_c = {three_sigma:.4f}")

    # averaged mode beside it
    _, size = MODES["averaged"]
    averaged = summary(errors["averaged"])
    met = all(three_sigma <= AIM_3SIGMA_C for _, three_sigma in averaged.values())
    lines.append(f"# averaged mode, same parts and seeds: average = 2, each result the mean of "
                 f"{size} readings (result_fine / 16), trim on the mean of "
                 f"{TRIM_READINGS // size} results ({TRIM_READINGS} readings) at 27 C, "
                 f"{READINGS} results a part at each temperature; aim 3 sigma within "
                 f"{AIM_3SIGMA_C} C, {'met' if met else 'missed'}")
    for label, (mean, three_sigma) in averaged.items():
        lines.append(f"averaged_trim_error_{label}_mean_c = {mean:.4f}")
        lines.append(f"averaged_trim_error_{label}_3sigma_c = {three_sigma:.4f}")
    lines.append(f"averaged_aim_3sigma_c = {AIM_3SIGMA_C:.4f}")

    (OUT / "accuracy.txt").write_text("\n".join(lines) + "\n")
    for mode, suffix in (("single", ""), ("averaged", "_averaged")):
        (OUT / f"errors{suffix}.csv").write_text("temperature,error_c\n" + "".join(
            f"{TEMPERATURES[label]:g},{error:.5f}\n"
            for label, values in errors[mode].items() for error in values))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
