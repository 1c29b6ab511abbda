# ============================================================================
# logfile.py    figures printed by ngspice runs
# ============================================================================

import math
import re

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$")


class FigureError(RuntimeError):
    pass


def read_figures(text, names):
    """Return the last value printed as 'name = number' for each name.

    A name that is missing, or printed with a value that is not a finite
    number, raises FigureError, so that a run that failed can never pass as
    a zero.
    """
    found = {}
    garbled = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            garbled[name] = value
            continue
        if not math.isfinite(number):
            garbled[name] = value
            continue
        found[name] = number
        garbled.pop(name, None)

    problems = [f"{name} = {value}" for name, value in garbled.items()]
    problems += [f"{name} missing" for name in names if name not in found and name not in garbled]
    if problems:
        raise FigureError("unusable figures: " + ", ".join(problems))
    return {name: found[name] for name in names}
