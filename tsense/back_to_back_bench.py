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
from .residue import checked_readings, error_lsb

FIGURES = ("result_code", "valid", "dvbe_sensed_mv", "result_code_2", "valid_2", "dvbe_sensed_2_mv")


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = os.environ["SIGNOFF_DIR"]

    try:
        logs = run_decks({"back_to_back": extended_reading(header, netlist, second_reading())}, work)
        figures = read_figures(logs["back_to_back"], FIGURES)
        first, second = checked_readings(logs["back_to_back"],
                                         [int(figures["result_code"]), int(figures["result_code_2"])])
    except (RuntimeError, ValueError, FigureError) as problem:
        sys.exit(f"back_to_back: {problem}")

    errors = [error_lsb(first, figures["dvbe_sensed_mv"]), error_lsb(second, figures["dvbe_sensed_2_mv"])]
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")
    for index, (reading, error) in enumerate(zip((first, second), errors), start=1):
        print(f"reading_{index}_before_quantisation_lsb = {reading['reading_lsb']:.4f}")
        print(f"error_{index}_before_quantisation_lsb = {error:.4f}")
    print(f"difference_lsb = {errors[1] - errors[0]:.4f}")


if __name__ == "__main__":
    main()
