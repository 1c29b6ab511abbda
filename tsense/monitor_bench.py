# ============================================================================
# monitor_bench.py    shutdown and warn over two readings on transistors
# ============================================================================

# Two readings back to back at 125 C with the controller in d_cosim: persist
# 2, shutdown_level at 110 C and warn_level at 140 C, from the untrimmed
# conversion. shutdown must stay low after the first reading and rise after
# the second, and warn must stay low throughout.

import os
import sys

from .conversion import temperature_to_level
from .decks import extended_reading, monitor_settings, operating_point, run_decks, second_reading
from .logfile import FigureError, read_figures

CELSIUS          = 125.0
SHUTDOWN_CELSIUS = 110.0
WARN_CELSIUS     = 140.0
PERSIST          = 1

FIGURES = ("result_code", "valid", "result_code_2", "valid_2", "shutdown_level", "warn_level",
           "shutdown_first", "shutdown_second", "warn_high", "fault_high")

MEASURES = """\
* ---------------------------------------------------------------- monitor
meas tran shutdown_1 find v(shutdown) at=finish
meas tran shutdown_2 find v(shutdown) at=finish_2
meas tran warn_max   max v(warn)  from=0 to=$&finish_2
meas tran fault_max  max v(fault) from=0 to=$&finish_2
let shutdown_first = shutdown_1 gt 0.5
let shutdown_second = shutdown_2 gt 0.5
let warn_high = warn_max gt 0.5
let fault_high = fault_max gt 0.5
echo "shutdown_first = $&shutdown_first"
echo "shutdown_second = $&shutdown_second"
echo "warn_high = $&warn_high"
echo "fault_high = $&fault_high"
"""


def monitor_deck(header, netlist, volts, shutdown_level, warn_level):
    settings = {"periodic": 0, "persist": PERSIST, "average": 0, "hysteresis": 0,
                "warn_level": warn_level, "shutdown_level": shutdown_level}
    return extended_reading(header, netlist, [
        monitor_settings(settings),
        *second_reading(),
        operating_point(CELSIUS, volts),
        ("+ v(valid) v(error) v(busy)", "+ v(valid) v(error) v(busy) v(warn) v(shutdown) v(fault)"),
        ("rusage time\n", MEASURES + f'echo "shutdown_level = {shutdown_level}"\n'
                          f'echo "warn_level = {warn_level}"\nrusage time\n'),
    ])


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = os.environ["SIGNOFF_DIR"]
    volts   = float(os.environ["SIGNOFF_VDD"])

    shutdown_level = temperature_to_level(SHUTDOWN_CELSIUS)
    warn_level     = temperature_to_level(WARN_CELSIUS)
    try:
        logs = run_decks({"monitor": monitor_deck(header, netlist, volts, shutdown_level, warn_level)},
                         work)
        figures = read_figures(logs["monitor"], FIGURES)
    except (RuntimeError, FigureError) as problem:
        sys.exit(f"monitor: {problem}")

    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")


if __name__ == "__main__":
    main()
