# ============================================================================
# inl.py    integral nonlinearity from a swept conversion
# ============================================================================

import math

import numpy as np


def read_codes(path):
    """Input in mV and code, one pair a line, as inl_bench writes them."""
    inputs, codes = [], []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 'input_mv code', got {line.strip()!r}")
            try:
                value, code = float(fields[0]), int(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: unreadable {line.strip()!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: input is {fields[0]}")
            inputs.append(value)
            codes.append(code)
    return np.array(inputs), np.array(codes)


def transition_levels(inputs, codes):
    """Transition level of every code boundary inside a uniform sweep.

    The level between code k - 1 and k is placed half a step below the first
    point counted at k or above, from the number of points below k (code
    density), so a sweep of s points per LSB places it to within 1/(2 s).
    Returns the codes k and their levels in the unit of the inputs."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or len(inputs) < 3:
        raise ValueError("need matching one-dimensional inputs and codes, three points or more")
    steps = np.diff(inputs)
    step = steps.mean()
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * abs(step) + 1e-12:
        raise ValueError("the sweep must rise in equal steps")

    first, last = int(codes[0]), int(codes[-1])
    if last - first < 2:
        raise ValueError(f"the sweep spans codes {first} to {last} only")
    boundaries = np.arange(first + 1, last + 1)
    below = np.array([np.count_nonzero(codes < k) for k in boundaries])
    levels = inputs[0] + (below - 0.5) * step
    return boundaries, levels


def inl_lsb(boundaries, levels):
    """INL of each transition in LSB against the least-squares line through
    all of them, so that gain and offset drop out and no single end
    transition sets the line."""
    boundaries = np.asarray(boundaries, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or levels.shape != boundaries.shape:
        raise ValueError("need three transitions or more")
    lsb, intercept = np.polyfit(boundaries, levels, 1)
    if not lsb > 0:
        raise ValueError("transition levels do not rise")
    return (levels - (intercept + lsb * boundaries)) / lsb


def worst(values):
    """The value of largest magnitude, with its sign; the first of a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to take the worst of")
    return float(values[int(np.argmax(np.abs(values)))])


def worst_inl(inputs, codes):
    boundaries, levels = transition_levels(inputs, codes)
    return worst(inl_lsb(boundaries, levels))
