# ============================================================================
# model_inl_bench.py    block runs at the corner, then the model's INL
# ============================================================================

import os
import pathlib
import re
import sys

import numpy as np

from .decks import extended_deck, run_decks
from .inl import inl_lsb, read_codes, transition_levels, worst
from .logfile import FigureError, read_figures
from .conversion import BOLTZMANN_OVER_Q, KELVIN, LN16, LSB_VOLT, ideality
from .model import NOMINAL, compile_bench, run_benches, write_parameters

SEEDS         = (1, 2, 3, 4)
LIMIT         = 4
RANGE_MV      = 100.0
STEPS_PER_LSB = 8
LSB_MV        = 1e3 * LSB_VOLT

WEIGHT_NAMES = ([f"cap_{array}_{bit}" for array in "ab" for bit in range(10)]
                + ["plate_total_a", "plate_total_b", "plate_coupling", "bus_a", "bus_b"])


# ---------------------------------------------------------------- mismatch header
def mismatch_header(text, seed):
    """The corner's header with every library section that has a _mismatch
    twin switched to it, and the given seed."""
    lines, switched = [], 0
    for line in text.splitlines():
        match = re.match(r"^\.lib\s+(\S+)\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path, section = match.groups()
            sections = re.findall(r"^\.lib\s+(\S+)", pathlib.Path(path).read_text(errors="replace"),
                                  re.IGNORECASE | re.MULTILINE)
            if f"{section}_mismatch".lower() in (name.lower() for name in sections):
                line = f".lib {path} {section}_mismatch"
                switched += 1
        lines.append(line)
    if switched == 0:
        raise RuntimeError("the header names no library with a mismatch section")

    text = "\n".join(lines) + "\n"
    if re.search(r"^\.option.*\bseed\s*=", text, re.IGNORECASE | re.MULTILINE):
        return re.sub(r"\bseed\s*=\s*\d+", f"seed={seed}", text, flags=re.IGNORECASE)
    return text + f".option seed={seed}\n"


def check_own_draws(weights):
    """Each cap_cmim instance must get its own draw. With one draw an array,
    the small bits would keep their ratio to bit 8 from seed to seed."""
    if len(weights) < 2:
        raise RuntimeError("two seeds or more are needed to see the draws")
    spread = 0.0
    for array in "ab":
        for bit in range(4):
            ratios = np.array([w[f"cap_{array}_{bit}"] / w[f"cap_{array}_8"] for w in weights])
            spread = max(spread, (ratios.max() - ratios.min()) / ratios.mean())
    if spread < 1e-3:
        raise RuntimeError(f"bit ratios move by {spread:.2e} between seeds: "
                           "the capacitors share one mismatch draw or none")
    return spread


# ---------------------------------------------------------------- parameters
def common_mode(celsius):
    """Comparator input common mode vcm + vmid - VBEavg at the corner."""
    unit = NOMINAL["vbe_reference"] + NOMINAL["vbe_slope"] * (celsius - 27.0)
    dvbe = ideality(celsius + KELVIN) * BOLTZMANN_OVER_Q * (celsius + KELVIN) * LN16
    return NOMINAL["vcm"] + NOMINAL["vmid"] - (unit + dvbe / 2)


def model_parameters(weights, trip_uv, noise_uv, threshold_na):
    """Parameter file of one sample: its bit capacitances and offset, the
    corner's noise and bias threshold, nominal references and sensor."""
    values = {f"cap_{array}_{bit}": weights[f"cap_{array}_{bit}"]
              for array in "ab" for bit in range(10)}
    for array in "ab":
        bits = sum(weights[f"cap_{array}_{bit}"] for bit in range(10))
        values[f"parasitic_{array}"] = weights[f"plate_total_{array}"] - bits - weights["plate_coupling"]
    values["plate_coupling"] = weights["plate_coupling"]
    values["bus_a"] = weights["bus_a"]
    values["bus_b"] = weights["bus_b"]
    values.update({name: value for name, value in NOMINAL.items() if name not in values})
    values["comparator_offset_uv"] = -trip_uv
    values["comparator_noise_uv"] = noise_uv
    values["sampling_noise"] = 1.0
    values["bias_threshold_na"] = threshold_na
    for array in "ab":
        if values[f"parasitic_{array}"] <= 0:
            raise RuntimeError(f"plate {array} has no capacitance beyond its bits")
    return values


def static(values):
    """The same sample with sampling and comparator noise off."""
    return dict(values, comparator_noise_uv=0.0, sampling_noise=0.0)


# ---------------------------------------------------------------- sweep
def sweep():
    """Input points over +-100 mV, 8 a LSB, set off a third of a step so
    that no point lies on an ideal transition."""
    step = LSB_MV / STEPS_PER_LSB
    points = int(round(2 * RANGE_MV / step))
    first = -RANGE_MV + step / 3
    return first, first + (points - 1) * step, points


def block_decks(work, header, netlist, celsius):
    """Block runs of the corner on the drawn blocks: the bits and the offset
    of each mismatch seed, and the bias-present threshold."""
    decks = {}
    for seed in SEEDS:
        path = work / f"header_seed{seed}.spice"
        path.write_text(mismatch_header(pathlib.Path(header).read_text(), seed))
        decks[f"dac_weights_seed{seed}"] = extended_deck("dac_weights.sp", path, netlist)
        decks[f"comparator_offset_seed{seed}"] = extended_deck(
            "comparator_offset.sp", path, netlist,
            [(".param common_mode = 0.35", f".param common_mode = {common_mode(celsius):.4f}")])
    decks["bias_check_block"] = extended_deck("bias_check_block.sp", header, netlist)
    return decks


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = pathlib.Path(os.environ["SIGNOFF_DIR"])
    celsius = float(os.environ["SIGNOFF_TEMP"])

    # The comparator noise is an estimate on the preamp and latch schematics
    # that has its own row. The INL sweep runs without noise, so the parameter
    # files take the model's nominal value rather than rerun it here.
    noise_uv = NOMINAL["comparator_noise_uv"]

    try:
        decks = block_decks(work, header, netlist, celsius)
        logs = run_decks(decks, work, LIMIT)

        weights = [read_figures(logs[f"dac_weights_seed{seed}"], WEIGHT_NAMES) for seed in SEEDS]
        trips = [read_figures(logs[f"comparator_offset_seed{seed}"], ["trip_uv"])["trip_uv"]
                 for seed in SEEDS]
        threshold_na = read_figures(logs["bias_check_block"], ["threshold_na"])["threshold_na"]
        spread = check_own_draws(weights)

        # the model over the sweep, one process a sample
        compiled = compile_bench("inl_bench", work / "inl_bench.vvp")
        first, last, points = sweep()
        runs = {}
        for seed, weight, trip in zip(SEEDS, weights, trips):
            values = model_parameters(weight, trip, noise_uv, threshold_na)
            write_parameters(work / f"model_seed{seed}.txt", values)
            write_parameters(work / f"inl_seed{seed}.txt", static(values))
            runs[f"inl_seed{seed}"] = {
                "model_parameters": work / f"inl_seed{seed}.txt", "model_seed": seed,
                "sweep_from_mv": f"{first:.9f}", "sweep_to_mv": f"{last:.9f}",
                "sweep_points": points, "celsius": celsius,
                "codes": work / f"inl_seed{seed}" / "codes.txt"}
        run_benches(compiled, runs, work, LIMIT)

        worsts = {}
        for seed in SEEDS:
            inputs, codes = read_codes(work / f"inl_seed{seed}" / "codes.txt")
            if len(inputs) != points:
                raise RuntimeError(f"seed {seed}: {len(inputs)} of {points} conversions")
            boundaries, levels = transition_levels(inputs, codes)
            worsts[seed] = worst(inl_lsb(boundaries, levels))
    except (RuntimeError, ValueError, FigureError, OSError) as problem:
        sys.exit(f"model_inl: {problem}")

    print("INL of the first conversion over +-100 mV against the least-squares line, "
          "sampling and comparator noise off, one sample a mismatch seed")
    print(f"bit_ratio_spread = {spread:.3e}")
    print(f"comparator noise in the model_seed parameter files: {noise_uv:.2f} uV, the model's "
          "nominal value, since the INL sweep runs without noise")
    print(f"bias_threshold_na = {threshold_na:.2f}")
    for seed, weight, trip in zip(SEEDS, weights, trips):
        step8 = weight["cap_a_8"] / sum(weight[f"cap_a_{bit}"] for bit in range(10))
        print(f"seed {seed}: bit 8 share of A {step8:.6f}, comparator offset {-trip:.1f} uV, "
              f"INL {worsts[seed]:+.4f} LSB")
    print(f"inl_lsb = {worst([worsts[seed] for seed in SEEDS]):.4f}")


if __name__ == "__main__":
    main()
