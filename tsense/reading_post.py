# ============================================================================
# reading_post.py    untrimmed temperature of one reading
# ============================================================================

import os
import pathlib
import sys

from .conversion import reading_to_temperature
from .logfile import FigureError, read_figures


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        figures = read_figures(log.read_text(errors="replace"), ["reading_lsb", "valid"])
    except (OSError, FigureError) as problem:
        sys.exit(f"reading_post: {problem}")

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
