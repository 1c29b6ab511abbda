# ============================================================================
# model.py    parameter files and runs of the real-number model
# ============================================================================

import math
import os
import pathlib
import re
import subprocess

from .constants import ALPHA, N0
from .decks import run_processes

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RTL     = ("rtl/clock_gate.sv", "rtl/periodic_timer.sv", "rtl/thermal_monitor.sv",
           "rtl/sensor_controller.sv")
SOURCES = RTL + ("model/sensor_model.sv",)

# ---------------------------------------------------------------- nominal values
# cap_cmim of 2 um by 2 um: 1.5 fF/um2 and 40 aF/um of edge
UNIT_FF = 1.5 * 4.0 + 0.040 * 8.0

# The references are those of the benches. VBE at 0.5 uA is npn13G2 alone
# at tt (bench/npn_fit.sp): 0.6103 V at 27 C, a mean slope of -1.617 mV/K
# from -40 to 125 C. The bias-present threshold is the bias_check_block
# figure at tt, from section 4 of the autoswapthermometer datasheet.
NOMINAL = {
    "parasitic_a":          280.0,
    "parasitic_b":          280.0,
    "plate_coupling":       0.0,
    "bus_a":                50.0,
    "bus_b":                50.0,
    "vcm":                  0.800,
    "vmid":                 0.200,
    "vrefp":                0.264,
    "vrefn":                0.136,
    "ideality_n0":          N0,
    "ideality_alpha":       ALPHA,
    "mirror_ratio":         16.0,
    "vbe_reference":        0.6103,
    "vbe_slope":            -1.617e-3,
    "comparator_offset_uv": 0.0,
    "comparator_noise_uv":  0.0,
    "sampling_noise":       0.0,
    "bias_threshold_na":    82.3,
}


def units(bit):
    return 1 if bit == 9 else 2 ** bit


def nominal_parameters():
    """Ideal binary weights, the benches' references, no noise, no offset."""
    values = {}
    for array in ("a", "b"):
        for bit in range(10):
            values[f"cap_{array}_{bit}"] = units(bit) * UNIT_FF
    values.update(NOMINAL)
    return values


def write_parameters(path, values):
    """One 'name value' line each, in the order given."""
    for name, value in values.items():
        if not math.isfinite(float(value)):
            raise ValueError(f"parameter {name} is {value!r}")
    text = "".join(f"{name} {float(value):.9g}\n" for name, value in values.items())
    pathlib.Path(path).write_text(text)
    return pathlib.Path(path)


def write_nominal_parameters(path):
    return write_parameters(path, nominal_parameters())


# ---------------------------------------------------------------- Icarus
def compile_bench(bench, out):
    """Compile a bench of model/ with the controller and the model."""
    sources = [str(ROOT / name) for name in SOURCES] + [str(ROOT / "model" / f"{bench}.sv")]
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(out), "-s", bench]
                         + sources,
                         capture_output=True, text=True, check=False)
    if run.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{run.stdout}{run.stderr}")
    return pathlib.Path(out)


def run_benches(compiled, runs, work, limit):
    """Run vvp on a compiled bench once for each entry of runs (name to
    plusargs), each in its own folder, at most limit at a time."""
    jobs = []
    for name, plusargs in runs.items():
        folder = pathlib.Path(work) / name
        folder.mkdir(parents=True, exist_ok=True)
        arguments = ["vvp", "-n", str(compiled)] + [f"+{key}={value}" for key, value in plusargs.items()]
        jobs.append((folder, arguments, "vvp.log"))
    failed = [f"vvp failed in {folder} (exit {status}): {text[-400:].strip()}"
              for (folder, _, _), (status, text) in zip(jobs, run_processes(jobs, limit))
              if status != 0 or "FATAL" in text or "$finish called" not in text]
    if failed:
        raise RuntimeError("; ".join(failed))


_READING = re.compile(r"^reading (\d+): result_code = (-?\d+) valid = ([01]) error = ([01])"
                      r" result_fine = (\d+) fine_valid = ([01])$")
_NUMBER = r"(-?\d+\.\d+)"
_UNQUANTISED = re.compile(rf"^reading (\d+) before quantisation: u1 = {_NUMBER} u2 = {_NUMBER}"
                          rf" reading_lsb = {_NUMBER}$")


def _by_reading(pattern, text, count, convert):
    found = {}
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if match:
            found[int(match.group(1))] = tuple(convert(group) for group in match.groups()[1:])
    if sorted(found) != list(range(count)):
        raise RuntimeError(f"reading_bench printed readings {sorted(found)}, not 0 to {count - 1}")
    return [found[k] for k in range(count)]


def read_readings(text, count, fine=False, unquantised=False):
    """(result_code, valid, error) of each reading that reading_bench printed,
    with (result_fine, fine_valid) after them when fine is set, and then
    (u1, u2, reading_lsb) before quantisation when unquantised is set."""
    readings = [fields if fine else fields[:3] for fields in _by_reading(_READING, text, count, int)]
    if unquantised:
        levels = _by_reading(_UNQUANTISED, text, count, float)
        readings = [fields + level for fields, level in zip(readings, levels)]
    return readings


def model_readings(parameters, celsius, work, readings=1, bias_ua=0.5, seed=1, unquantised=False):
    """Whole readings of the model driven by the controller, in Icarus. With
    unquantised set, each reading also gives u1, u2 (both conversions before
    quantisation, in codes) and reading_lsb, (u1 - u2) / 2."""
    work = pathlib.Path(work)
    compiled = compile_bench("reading_bench", work / "reading_bench.vvp")
    run_benches(compiled, {"readings": {
        "model_parameters": pathlib.Path(parameters).resolve(), "model_seed": seed,
        "celsius": celsius, "bias_ua": bias_ua, "readings": readings}}, work, 1)
    return read_readings((work / "readings" / "vvp.log").read_text(), readings,
                         unquantised=unquantised)


def main():
    path = pathlib.Path(os.environ.get("MODEL_PARAMETERS", "build/model/nominal.txt"))
    path.parent.mkdir(parents=True, exist_ok=True)
    write_nominal_parameters(path)
    print(f"nominal model parameters in {path}")


if __name__ == "__main__":
    main()
