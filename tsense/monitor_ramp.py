# ============================================================================
# monitor_ramp.py    monitor flags of the model over a temperature ramp
# ============================================================================

import pathlib
import re

from .conversion import temperature_to_level
from .model import compile_bench, run_benches, write_nominal_parameters

WARN_CELSIUS     = 120.0
SHUTDOWN_CELSIUS = 140.0
HYSTERESIS       = 10
PERSIST          = 1

_LINE = re.compile(r"^ramp (\d+): celsius = (\S+) bias_ua = (\S+) result = (\d+) valid = ([01]) "
                   r"warn = ([01]) shutdown = ([01]) fault = ([01])$")


def ramp():
    """(celsius, bias in uA) of each reading: up from 90 C to 165 C and back
    in 3 K steps, then four readings with the bias missing and three good
    ones."""
    rising = [90.0 + 3.0 * k for k in range(26)]
    steps = [(celsius, 0.5) for celsius in rising + rising[::-1]]
    steps += [(90.0, 0.0)] * 4 + [(90.0, 0.5)] * 3
    return steps


def levels():
    return {"warn_level": temperature_to_level(WARN_CELSIUS),
            "shutdown_level": temperature_to_level(SHUTDOWN_CELSIUS),
            "hysteresis": HYSTERESIS, "persist": PERSIST}


def read_ramp(text, count):
    rows = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match:
            fields = match.groups()
            rows[int(fields[0])] = {
                "celsius": float(fields[1]), "bias_ua": float(fields[2]), "result": int(fields[3]),
                "valid": int(fields[4]), "warn": int(fields[5]), "shutdown": int(fields[6]),
                "fault": int(fields[7])}
    if sorted(rows) != list(range(count)):
        raise RuntimeError(f"monitor_ramp printed readings {sorted(rows)}, not 0 to {count - 1}")
    return [rows[k] for k in range(count)]


def run(work):
    """The ramp on the nominal model with the timer starting each reading."""
    work = pathlib.Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    steps = ramp()
    (work / "ramp.txt").write_text("".join(f"{celsius} {bias}\n" for celsius, bias in steps))
    parameters = write_nominal_parameters(work / "nominal.txt")
    compiled = compile_bench("monitor_ramp", work / "monitor_ramp.vvp")
    plusargs = {"model_parameters": parameters.resolve(), "model_seed": 1,
                "ramp": (work / "ramp.txt").resolve(), **levels()}
    run_benches(compiled, {"ramp": plusargs}, work, 1)
    return read_ramp((work / "ramp" / "vvp.log").read_text(), len(steps))


if __name__ == "__main__":
    for row in run(pathlib.Path("build") / "monitor_ramp"):
        print(" ".join(f"{key} {value}" for key, value in row.items()))
