# ============================================================================
# settling_post.py    sensing-node error after the current steps
# ============================================================================

import os
import pathlib
import sys

from .logfile import FigureError, read_figures

NAMES = ["sense_warm_v", "sense_warm_final_v", "sense_up_v", "sense_high_final_v",
         "sense_down_v", "sense_unit_final_v"]


def worst_absolute(errors):
    """The error of largest magnitude, with its sign."""
    if not errors:
        raise ValueError("no errors to compare")
    return max(errors, key=abs)


def settling_errors(figures):
    """Errors in mV: the 16x value after the 1x-to-16x step and the 1x value
    after the 16x-to-1x step, each 4 us after its step, and the warm-up error
    at the first sample, each against the value settled in the same phase."""
    step_up   = 1e3 * (figures["sense_up_v"] - figures["sense_high_final_v"])
    step_down = 1e3 * (figures["sense_down_v"] - figures["sense_unit_final_v"])
    warm_up   = 1e3 * (figures["sense_warm_v"] - figures["sense_warm_final_v"])
    return step_up, step_down, warm_up


def main():
    log = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    try:
        figures = read_figures(log.read_text(errors="replace"), NAMES)
    except (OSError, FigureError) as problem:
        sys.exit(f"settling_post: {problem}")
    step_up, step_down, warm_up = settling_errors(figures)
    print(f"step_up_error_mv = {step_up:.5f}")
    print(f"step_down_error_mv = {step_down:.5f}")
    print(f"warmup_error_mv = {warm_up:.5f}")
    print(f"error_mv = {abs(worst_absolute([step_up, step_down])):.5f}")


if __name__ == "__main__":
    main()
