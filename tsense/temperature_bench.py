# ============================================================================
# temperature_bench.py    one-point trim and readings over temperature
# ============================================================================

import os
import pathlib
import sys

from .conversion import reading_to_temperature, trim_gain
from .decks import (
    extended_deck, front_deck, front_figures, reading_deck, reading_figures, run_decks,
)
from .logfile import FigureError, read_figures
from .model import NOMINAL, model_readings, write_parameters
from .model_inl_bench import WEIGHT_NAMES, model_parameters, static
from .residue import logged_readings

TRIM_CELSIUS = 27.0
TRIM_VOLTS   = 1.2
READINGS     = {"m40": -40.0, "27": 27.0, "125": 125.0}
LIMIT        = 4


def trim_errors(trim_reading, readings):
    """Error in C of each reading after the gain trim made on trim_reading.

    readings maps a label to (reading in LSB, true temperature in C)."""
    gain = trim_gain(trim_reading, TRIM_CELSIUS)
    return gain, {label: reading_to_temperature(reading, gain) - celsius
                  for label, (reading, celsius) in readings.items()}


def agreement_parameters(weights, front):
    """Nominal model of one corner and temperature: the bit capacitances of a
    capacitor_dac run without mismatch, the sensing node of a sensor_front
    run, no noise and no offset. A nominal comparator has no offset beyond
    the bisection's few microvolts, and the swap removes any offset from D."""
    values = static(model_parameters(weights, 0.0, 0.0, NOMINAL["bias_threshold_na"]))

    # Each conversion samples 1x on one array and 16x on the other; D is
    # their mean difference, so the model takes the mean of each current.
    values["sense_1x"]  = (front["sense_a1"] + front["sense_b2"]) / 2
    values["sense_16x"] = (front["sense_b1"] + front["sense_a2"]) / 2
    return values


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = os.environ["SIGNOFF_DIR"]
    volts   = float(os.environ["SIGNOFF_VDD"])

    same_as_trim = volts == TRIM_VOLTS
    try:
        decks = {f"read_{label}": reading_deck(header, netlist, celsius, volts)
                 for label, celsius in READINGS.items()}
        if not same_as_trim:
            decks["trim"] = reading_deck(header, netlist, TRIM_CELSIUS, TRIM_VOLTS)

        # block runs for the model at the same corner and temperatures
        for label, celsius in READINGS.items():
            decks[f"front_{label}"] = front_deck(header, netlist, celsius, volts)
            decks[f"weights_{label}"] = extended_deck(
                "dac_weights.sp", header, netlist,
                [("set num_threads=1\n", f"set num_threads=1\noption temp = {celsius}\n")])
        logs = run_decks(decks, work, LIMIT)
        figures = {name: reading_figures(log) for name, log in logs.items()
                   if name.startswith("read_") or name == "trim"}
        unquantised = {label: logged_readings(logs[f"read_{label}"])[0] for label in READINGS}

        models = {}
        for label, celsius in READINGS.items():
            front = front_figures(logs[f"front_{label}"])
            weights = read_figures(logs[f"weights_{label}"], WEIGHT_NAMES)
            values = agreement_parameters(weights, front)
            folder = pathlib.Path(work) / f"model_{label}"
            folder.mkdir(parents=True, exist_ok=True)
            path = write_parameters(folder / "parameters.txt", values)
            code, valid, _, _, _, unquantised_model = model_readings(
                path, celsius, folder, unquantised=True)[0]
            if valid != 1:
                raise RuntimeError(f"model reading not valid at {celsius} C (code {code})")
            models[label] = (code / 2, 1e3 * (values["sense_16x"] - values["sense_1x"]),
                             unquantised_model)
    except (RuntimeError, ValueError, FigureError) as problem:
        sys.exit(f"temperature: {problem}")

    invalid = [name for name, values in figures.items() if values["valid"] != 1.0]
    if invalid:
        sys.exit(f"temperature: reading not valid in {', '.join(invalid)}")

    trim = figures["read_27" if same_as_trim else "trim"]["reading_lsb"]
    readings = {label: (figures[f"read_{label}"]["reading_lsb"], celsius)
                for label, celsius in READINGS.items()}
    gain, errors = trim_errors(trim, readings)

    print(f"trim_reading_lsb = {trim}")
    print(f"trim_gain = {gain:.6f}")
    for label in READINGS:
        print(f"reading_{label}_lsb = {readings[label][0]}")
        print(f"conversion_error_{label}_lsb = {figures[f'read_{label}']['conversion_error_lsb']:.4f}")
        print(f"trim_error_{label}_c = {errors[label]:.4f}")
        print(f"reading_before_quantisation_{label}_lsb = {unquantised[label]['reading_lsb']:.4f}")
        print(f"error_before_quantisation_{label}_lsb = {unquantised[label]['error_lsb']:.4f}")
    for label in READINGS:
        model_reading, dvbe_mv, model_unquantised = models[label]
        print(f"front_dvbe_{label}_mv = {dvbe_mv:.5f}")
        print(f"model_reading_{label}_lsb = {model_reading}")
        print(f"model_error_{label}_lsb = {model_reading - readings[label][0]}")
        print(f"model_before_quantisation_{label}_lsb = {model_unquantised:.4f}")
        print(f"model_error_before_quantisation_{label}_lsb = "
              f"{model_unquantised - unquantised[label]['reading_lsb']:.4f}")


if __name__ == "__main__":
    main()
