# ============================================================================
# temperature_bench.py    one-point trim and readings over temperature
# ============================================================================

import os
import sys

from .conversion import reading_to_temperature, trim_gain
from .decks import reading_deck, reading_figures, run_decks
from .logfile import FigureError

TRIM_CELSIUS = 27.0
TRIM_VOLTS   = 1.2
READINGS     = {"m40": -40.0, "27": 27.0, "125": 125.0}


def trim_errors(trim_reading, readings):
    """Error in C of each reading after the gain trim made on trim_reading.

    readings maps a label to (reading in LSB, true temperature in C)."""
    gain = trim_gain(trim_reading, TRIM_CELSIUS)
    return gain, {label: reading_to_temperature(reading, gain) - celsius
                  for label, (reading, celsius) in readings.items()}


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
        logs = run_decks(decks, work)
        figures = {name: reading_figures(log) for name, log in logs.items()}
    except (RuntimeError, FigureError) as problem:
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


if __name__ == "__main__":
    main()
