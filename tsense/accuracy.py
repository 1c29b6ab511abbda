# ============================================================================
# accuracy.py    error after trim over many parts, on the model
# ============================================================================

# Each part is one mismatch seed at tt and 1.2 V: its bit capacitances, its
# comparator offset and its sensing node at 1x and 16x come from block runs
# of the extracted capacitor_dac and the schematic leaf cells, and the model
# adds sampling and comparator noise.
# The part is trimmed on the mean of 64 readings at 27 C and then read at
# -40, 27 and 125 C.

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
LIMIT         = 4
TEMPERATURES  = {"m40": -40.0, "27": 27.0, "125": 125.0}
CELLS         = ("transmission_gate", "mirror_unit", "preamp", "strongarm_latch", "sr_latch",
                 "bias_check")
OUT           = ROOT / "build" / "accuracy"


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
                count = READINGS + (TRIM_READINGS if label == "27" else 0)
                runs[f"part{seed}_{label}"] = {
                    "model_parameters": path, "model_seed": seed, "celsius": celsius,
                    "readings": count}
        run_benches(compiled, runs, OUT, LIMIT)

        errors = {label: [] for label in TEMPERATURES}
        for seed in seeds:
            results = {}
            for label, settings in ((label, runs[f"part{seed}_{label}"]) for label in TEMPERATURES):
                text = (OUT / f"part{seed}_{label}" / "vvp.log").read_text()
                readings = read_readings(text, settings["readings"])
                if any(valid != 1 for _, valid, _ in readings):
                    raise RuntimeError(f"part {seed}: a reading at {label} C is not valid")
                results[label] = [code / 2 for code, _, _ in readings]
            gain = trim_gain(np.mean(results["27"][:TRIM_READINGS]), 27.0)
            for label, celsius in TEMPERATURES.items():
                tail = results[label][TRIM_READINGS:] if label == "27" else results[label]
                errors[label] += [reading_to_temperature(reading, gain) - celsius for reading in tail]
    except (RuntimeError, ValueError, FigureError, OSError) as problem:
        sys.exit(f"accuracy: {problem}")

    lines = [f"# make accuracy: {PARTS} parts (seeds {FIRST_SEED} to {FIRST_SEED + PARTS - 1}) at tt "
             f"and 1.2 V on the model, block runs of the extracted DAC, comparator noise "
             f"{noise_uv:.1f} uV rms (estimate from .noise), trim on the mean of "
             f"{TRIM_READINGS} readings at 27 C, {READINGS} readings a part at each temperature"]
    for label, (mean, three_sigma) in summary(errors).items():
        lines.append(f"trim_error_{label}_mean_c = {mean:.4f}")
        lines.append(f"trim_error_{label}_3sigma_c = {three_sigma:.4f}")
    (OUT / "accuracy.txt").write_text("\n".join(lines) + "\n")
    (OUT / "errors.csv").write_text("temperature,error_c\n" + "".join(
        f"{TEMPERATURES[label]:g},{error:.5f}\n" for label, values in errors.items() for error in values))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
