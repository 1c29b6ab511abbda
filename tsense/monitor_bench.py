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
from .decks import extended_reading, monitor_settings, operating_point, run_decks
from .logfile import FigureError, read_figures

CELSIUS          = 125.0
SHUTDOWN_CELSIUS = 110.0
WARN_CELSIUS     = 140.0
PERSIST          = 1
SECOND_START_US  = 75.3
STOP_US          = 147.5

FIGURES = ("result_code", "valid", "result_code_2", "valid_2", "shutdown_level", "warn_level",
           "shutdown_first", "shutdown_second", "warn_high", "fault_high")

MEASURES = """\
* ---------------------------------------------------------------- monitor
meas tran done_2 when v(busy)=0.5 fall=2
let finish_2 = done_2 + 0.5u
meas tran second_bit10 find v(result10) at=finish_2
meas tran second_bit9  find v(result9)  at=finish_2
meas tran second_bit8  find v(result8)  at=finish_2
meas tran second_bit7  find v(result7)  at=finish_2
meas tran second_bit6  find v(result6)  at=finish_2
meas tran second_bit5  find v(result5)  at=finish_2
meas tran second_bit4  find v(result4)  at=finish_2
meas tran second_bit3  find v(result3)  at=finish_2
meas tran second_bit2  find v(result2)  at=finish_2
meas tran second_bit1  find v(result1)  at=finish_2
meas tran second_bit0  find v(result0)  at=finish_2
meas tran second_valid find v(valid)    at=finish_2
meas tran shutdown_1 find v(shutdown) at=finish
meas tran shutdown_2 find v(shutdown) at=finish_2
meas tran warn_max   max v(warn)  from=0 to=$&finish_2
meas tran fault_max  max v(fault) from=0 to=$&finish_2
let code_2 = 1024 * (second_bit10 gt 0.5) + 512 * (second_bit9 gt 0.5) + 256 * (second_bit8 gt 0.5)
+ + 128 * (second_bit7 gt 0.5) + 64 * (second_bit6 gt 0.5) + 32 * (second_bit5 gt 0.5)
+ + 16 * (second_bit4 gt 0.5) + 8 * (second_bit3 gt 0.5) + 4 * (second_bit2 gt 0.5)
+ + 2 * (second_bit1 gt 0.5) + (second_bit0 gt 0.5)
let valid_2 = second_valid gt 0.5
let shutdown_first = shutdown_1 gt 0.5
let shutdown_second = shutdown_2 gt 0.5
let warn_high = warn_max gt 0.5
let fault_high = fault_max gt 0.5
echo "result_code_2 = $&code_2"
echo "valid_2 = $&valid_2"
echo "shutdown_first = $&shutdown_first"
echo "shutdown_second = $&shutdown_second"
echo "warn_high = $&warn_high"
echo "fault_high = $&fault_high"
"""


def monitor_deck(header, netlist, volts, shutdown_level, warn_level):
    settings = {"periodic": 0, "persist": PERSIST, "average": 0, "hysteresis": 0,
                "warn_level": warn_level, "shutdown_level": shutdown_level}
    second = f"{SECOND_START_US}u"
    return extended_reading(header, netlist, [
        monitor_settings(settings),
        ("{start_time + 1.502u} 0)",
         f"{{start_time + 1.502u}} 0 {second} 0 {{{second} + 2n}} {{vdd}} {{{second} + 1.5u}} {{vdd}}"
         f" {{{second} + 1.502u}} 0)"),
        operating_point(CELSIUS, volts),
        ("+ v(valid) v(error) v(busy)", "+ v(valid) v(error) v(busy) v(warn) v(shutdown) v(fault)"),
        ("tran 100n 72.5u\n", f"tran 100n {STOP_US}u\n"),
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
