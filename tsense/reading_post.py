# ============================================================================
# reading_post.py    untrimmed temperature of one reading
# ============================================================================

import os
import pathlib
import sys

from .conversion import reading_to_temperature
from .logfile import FigureError, read_figures
from .residue import logged_readings


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        text = log.read_text(errors="replace")
        figures = read_figures(text, ["reading_lsb", "valid"])
        reading = logged_readings(text)[0]
    except (OSError, RuntimeError, ValueError) as problem:
        sys.exit(f"reading_post: {problem}")

    for index in (1, 2):
        conversion = reading[f"conversion_{index}"]
        print(f"conversion_{index}_code = {conversion['code']}")
        print(f"conversion_{index}_unquantised = {conversion['unquantised']:.4f}")
        print(f"conversion_{index}_residue_uv = {conversion['residue_uv']:.3f}")
        print(f"conversion_{index}_bit0_step_uv = {conversion['step_uv']:.3f}")
    print(f"reading_before_quantisation_lsb = {reading['reading_lsb']:.4f}")
    print(f"error_before_quantisation_lsb = {reading['error_lsb']:.4f}")

    # An invalid reading has no temperature; the rows that need one then fail
    # for want of a value.
    if figures["valid"] != 1.0:
        print("reading_post: reading not valid, no untrimmed temperature")
        return
    try:
        celsius = reading_to_temperature(figures["reading_lsb"])
    except ValueError as problem:
        sys.exit(f"reading_post: {problem}")
    print(f"untrimmed_c = {celsius:.4f}")


if __name__ == "__main__":
    main()
