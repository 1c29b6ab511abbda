# ============================================================================
# back_to_back_bench.py    two readings in a row before quantisation
# ============================================================================

# The second reading starts from the state that the first leaves in the
# preamplifier and the arrays, not from power-up, so the two agree only if
# no memory of the last decision or the idle cycle reaches the samples.

import os
import sys

from .decks import extended_reading, run_decks, second_reading
from .logfile import FigureError, read_figures
from .residue import logged_readings

FIGURES = ("result_code", "valid", "dvbe_sensed_mv", "result_code_2", "valid_2", "dvbe_sensed_2_mv")


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = os.environ["SIGNOFF_DIR"]

    try:
        logs = run_decks({"back_to_back": extended_reading(header, netlist, second_reading())}, work)
        figures = read_figures(logs["back_to_back"], FIGURES)
        first, second = logged_readings(logs["back_to_back"], 2)
    except (RuntimeError, ValueError, FigureError) as problem:
        sys.exit(f"back_to_back: {problem}")

    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")
    for index, reading in enumerate((first, second), start=1):
        print(f"reading_{index}_before_quantisation_lsb = {reading['reading_lsb']:.4f}")
        print(f"error_{index}_before_quantisation_lsb = {reading['error_lsb']:.4f}")
    print(f"difference_lsb = {second['error_lsb'] - first['error_lsb']:.4f}")


if __name__ == "__main__":
    main()
