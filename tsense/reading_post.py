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
        if figures["valid"] != 1.0:
            raise FigureError("the reading was not valid")
        celsius = reading_to_temperature(figures["reading_lsb"])
    except (OSError, FigureError, ValueError) as problem:
        sys.exit(f"reading_post: {problem}")
    print(f"untrimmed_c = {celsius:.4f}")


if __name__ == "__main__":
    main()
