# ============================================================================
# residue.py    conversion before quantisation from the bit cycles
# ============================================================================

from .conversion import LSB_VOLT
from .logfile import read_figures

BITS = 10

# The comparator decides 1 when plate A stands above plate B.
ORIENTATION = 1.0


def bit_cycle_names(strobes):
    names = []
    for strobe in range(1, strobes + 1):
        names += [f"plate_uv_{strobe}", f"decision_{strobe}"]
    return names


def conversion_code(decisions):
    """The code of one conversion from its decisions, the first the MSB."""
    if len(decisions) != BITS or any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"a conversion takes {BITS} decisions of 0 or 1, not {decisions}")
    return sum(bit << (BITS - 1 - index) for index, bit in enumerate(decisions))


def unquantised_code(decisions, residue, step):
    """The code before quantisation: the DAC state after its last switching
    (the code less its last decision, which switches nothing) plus the residue
    left at the last decision, in units of the bit-0 step. Adding the residue
    to the whole code would count the last decision twice."""
    if step <= 0.0:
        raise ValueError(f"bit-0 step of {step} is not positive")
    code = conversion_code(decisions)
    return code - decisions[-1] + residue / step


def conversion(figures, first):
    """Code, code before quantisation, residue and bit-0 step of the
    conversion whose first strobe is first. The step is the plate
    differential's move from the ninth strobe to the tenth, over which bit 0
    leaves vmid. Both are read as a strobe rises: the decided latch shorts
    the preamplifier's outputs, which takes the input pair's Miller
    capacitance off the plates and scales their differential by several
    percent, so residue and step must be read in the same state."""
    strobes = range(first, first + BITS)
    decisions = [int(figures[f"decision_{strobe}"]) for strobe in strobes]
    last = strobes[-1]
    residue = ORIENTATION * figures[f"plate_uv_{last}"]
    step = abs(figures[f"plate_uv_{last}"] - figures[f"plate_uv_{last - 1}"])
    return {"code": conversion_code(decisions),
            "unquantised": unquantised_code(decisions, residue, step),
            "residue_uv": residue, "step_uv": step}


def reading(figures, first=1):
    """Both conversions of the reading whose first strobe is first, and its
    D before quantisation, (u1 - u2) / 2, in LSB."""
    one = conversion(figures, first)
    two = conversion(figures, first + BITS)
    return {"conversion_1": one, "conversion_2": two,
            "result_code": one["code"] - two["code"],
            "reading_lsb": (one["unquantised"] - two["unquantised"]) / 2}


def readings(log, count=1):
    """Each reading of a log that printed the bit cycles of count readings."""
    figures = read_figures(log, bit_cycle_names(2 * BITS * count))
    return [reading(figures, 1 + 2 * BITS * index) for index in range(count)]


# The reading deck's result and sensed dVBE of its first and second reading
RESULT_NAMES = ("result_code", "result_code_2")
SENSED_NAMES = ("dvbe_sensed_mv", "dvbe_sensed_2_mv")


def logged_readings(log, count=1):
    """readings() of a reading deck's log, each checked against the result
    code that the controller gave, so that a strobe read at the wrong time
    cannot pass, and each with error_lsb, its D before quantisation less the
    sensed dVBE in LSB of 0.25 mV."""
    figures = read_figures(log, list(RESULT_NAMES[:count] + SENSED_NAMES[:count]))
    found = readings(log, count)
    for index, (reading_found, result, sensed) in enumerate(zip(found, RESULT_NAMES, SENSED_NAMES)):
        code = int(figures[result])
        if reading_found["result_code"] != code:
            raise RuntimeError(f"reading {index + 1}: the decisions give {reading_found['result_code']}, "
                               f"the controller's result is {code}")
        reading_found["error_lsb"] = reading_found["reading_lsb"] - 1e-3 * figures[sensed] / LSB_VOLT
    return found
