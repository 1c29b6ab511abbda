# ============================================================================
# logic_bench.py    controller bench around the model, in Icarus
# ============================================================================

import os
import pathlib
import re
import subprocess
import sys

from .decks import ROOT
from .logfile import FigureError
from .model import SOURCES as MODEL_SOURCES, write_nominal_parameters

SOURCES = MODEL_SOURCES + ("bench/logic_bench.sv",)
SEED    = 1

_CASE = re.compile(r"^(PASS|MISS) (\w+): .*$", flags=re.M)


def _count(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
    if len(values) != 1:
        raise FigureError(f"the logic bench printed {name} {len(values)} times")
    try:
        return int(values[0])
    except ValueError:
        raise FigureError(f"garbled {name} = {values[0]}") from None


def verdicts(log):
    """Case lines of a bench run and its failure count. The counts that the
    bench prints must agree with the PASS and MISS lines, so that a case
    that never reported cannot pass unseen."""
    lines = _CASE.findall(log)
    cases = _count(log, "cases")
    failures = _count(log, "failures")
    names = [name for _, name in lines]
    misses = [name for verdict, name in lines if verdict == "MISS"]
    if cases <= 0 or len(lines) != cases or len(set(names)) != len(names):
        raise FigureError(f"the logic bench counted {cases} cases but reported {len(lines)} "
                          f"({len(set(names))} names)")
    if len(misses) != failures:
        raise FigureError(f"the logic bench counted {failures} failures but listed {len(misses)} misses")
    return failures, [match.group(0) for match in _CASE.finditer(log)]


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    parameters = write_nominal_parameters(work / "nominal.txt")

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "logic_bench",
         "-o", str(work / "logic_bench.vvp"),
         *[str(ROOT / name) for name in SOURCES]],
        capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"logic_bench: iverilog failed: {compiled.stderr[-2000:]}")

    simulated = subprocess.run(
        ["vvp", "-n", str(work / "logic_bench.vvp"), f"+model_parameters={parameters.resolve()}",
         f"+model_seed={SEED}"],
        cwd=work, capture_output=True, text=True)
    (work / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        sys.exit(f"logic_bench: vvp failed (exit {simulated.returncode}): {simulated.stdout[-2000:]}")

    try:
        failures, lines = verdicts(simulated.stdout)
    except FigureError as problem:
        sys.exit(f"logic_bench: {problem}")

    for line in lines:
        print(line)
    print(f"cases = {len(lines)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
