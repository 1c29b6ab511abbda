# ============================================================================
# supply_bench.py    average supply current with the controller as cells
# ============================================================================

import os
import pathlib
import resource
import sys

from .decks import expand, run_decks
from .logfile import FigureError, read_figures

PERIOD_US      = 1000.0
CLOCK_US       = 1.0
IDLE_CYCLES    = 20
SETTLE_CYCLES  = 5
WINDOW_START_US = 2.25
STOP_US        = 105.0

FIGURES = ["reading_charge_pc", "window_us", "idle_charge_pc", "idle_first_na", "idle_second_na",
           "reading_us", "result_code", "valid", "error_flag"]

DECK = """\
* supply    one reading and idle cycles, controller as kit cells
.include {header}
.include {netlist}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sensor_front.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/tsense_core.spice
.include $ROOT/spice/control_buffers.spice

.param bias_current = 0.5u
.param ramp         = 0.5u
.param reset_time   = 1u
.param start_time   = 2.3u

* ---------------------------------------------------------------- clock
* 1 MHz, rising edges at 0.5 us + k us, so every window edge at k + 0.25 us
* falls in the quiet low half of the clock
vclock  clock_source 0 pulse(0 {{vdd}} 0.5u 2n 2n 0.498u 1u)
rclock  clock_source clk 100

.include $ROOT/bench/sensor_harness.spice
.include $ROOT/bench/gate_controller.spice

.control
set num_threads=1
save i(vsupply) v(busy) v(valid) v(error) v(result10) v(result9) v(result8) v(result7)
+ v(result6) v(result5) v(result4) v(result3) v(result2) v(result1) v(result0)
tran 100n {stop}u

* ---------------------------------------------------------------- reading
meas tran begun when v(busy)=0.6 rise=1
meas tran done  when v(busy)=0.6 fall=1
let finish = done + 0.5u
meas tran bit10 find v(result10) at=finish
meas tran bit9  find v(result9)  at=finish
meas tran bit8  find v(result8)  at=finish
meas tran bit7  find v(result7)  at=finish
meas tran bit6  find v(result6)  at=finish
meas tran bit5  find v(result5)  at=finish
meas tran bit4  find v(result4)  at=finish
meas tran bit3  find v(result3)  at=finish
meas tran bit2  find v(result2)  at=finish
meas tran bit1  find v(result1)  at=finish
meas tran bit0  find v(result0)  at=finish
meas tran valid_level find v(valid) at=finish
meas tran error_level find v(error) at=finish

* ---------------------------------------------------------------- supply windows
* The reading window runs from before the start request to whole clock cycles
* past the end of busy, so the tails of the bias line and the sensing node are
* charged to the reading and not to the idle current.
let window_start = {window_start}u
let window_end   = window_start + {clock}u * ceil((done - window_start) / {clock}u + {settle})
let idle_middle  = window_end + {half_idle}u
let idle_end     = window_end + {idle}u
let supply_current = -i(vsupply)
meas tran reading_charge integ supply_current from=window_start to=window_end
meas tran idle_charge    integ supply_current from=window_end   to=idle_end
meas tran idle_first     avg   supply_current from=window_end   to=idle_middle
meas tran idle_second    avg   supply_current from=idle_middle  to=idle_end

let code = 1024 * (bit10 gt 0.6) + 512 * (bit9 gt 0.6) + 256 * (bit8 gt 0.6) + 128 * (bit7 gt 0.6)
+ + 64 * (bit6 gt 0.6) + 32 * (bit5 gt 0.6) + 16 * (bit4 gt 0.6) + 8 * (bit3 gt 0.6)
+ + 4 * (bit2 gt 0.6) + 2 * (bit1 gt 0.6) + (bit0 gt 0.6)
let valid_flag = valid_level gt 0.6
let error_flag = error_level gt 0.6
let reading_us = 1e6 * (done - begun)
let window_us = 1e6 * (window_end - window_start)
let reading_pc = 1e12 * reading_charge
let idle_pc = 1e12 * idle_charge
let idle_first_na = 1e9 * idle_first
let idle_second_na = 1e9 * idle_second

echo "reading_charge_pc = $&reading_pc"
echo "window_us = $&window_us"
echo "idle_charge_pc = $&idle_pc"
echo "idle_first_na = $&idle_first_na"
echo "idle_second_na = $&idle_second_na"
echo "reading_us = $&reading_us"
echo "result_code = $&code"
echo "valid = $&valid_flag"
echo "error_flag = $&error_flag"
.endc
.end
"""


def supply_deck(header, netlist):
    text = DECK.format(header=header, netlist=netlist,
                       window_start=WINDOW_START_US, clock=CLOCK_US, settle=SETTLE_CYCLES,
                       idle=IDLE_CYCLES * CLOCK_US, half_idle=IDLE_CYCLES * CLOCK_US / 2,
                       stop=STOP_US)
    return expand(text)


def average_current(reading_charge_pc, window_us, idle_charge_pc, idle_us, period_us=PERIOD_US):
    """Mean current in uA over one period that holds one reading window and
    idles for the rest of it at the current of the idle window."""
    if not 0 < window_us < period_us or idle_us <= 0:
        raise ValueError(f"window of {window_us} us and idle run of {idle_us} us do not fit a period of {period_us} us")
    idle_ua = idle_charge_pc / idle_us
    return (reading_charge_pc + idle_ua * (period_us - window_us)) / period_us


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = pathlib.Path(os.environ["SIGNOFF_DIR"])

    gates = pathlib.Path(__file__).resolve().parent.parent / "build" / "synth" / "sensor_controller.spice"
    if not gates.is_file():
        sys.exit(f"supply: {gates} is missing; run make synth")

    try:
        logs = run_decks({"supply": supply_deck(header, netlist)}, work)
        figures = read_figures(logs["supply"], FIGURES)
    except (RuntimeError, FigureError) as problem:
        sys.exit(f"supply: {problem}")

    if figures["valid"] != 1.0 or figures["error_flag"] != 0.0:
        sys.exit(f"supply: the reading is not valid (code {figures['result_code']:.0f})")
    if figures["reading_us"] < 60 or figures["window_us"] + IDLE_CYCLES * CLOCK_US > STOP_US - WINDOW_START_US:
        sys.exit(f"supply: reading of {figures['reading_us']} us does not fit the run")

    idle_us = IDLE_CYCLES * CLOCK_US
    current = average_current(figures["reading_charge_pc"], figures["window_us"],
                              figures["idle_charge_pc"], idle_us)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"current_avg_ua = {current:.4f}")
    print(f"reading_charge_pc = {figures['reading_charge_pc']:.3f}")
    print(f"idle_current_na = {1e3 * figures['idle_charge_pc'] / idle_us:.3f}")
    print(f"idle_first_half_na = {figures['idle_first_na']:.3f}")
    print(f"idle_second_half_na = {figures['idle_second_na']:.3f}")
    print(f"reading_us = {figures['reading_us']:.3f}")
    print(f"reading_window_us = {figures['window_us']:.3f}")
    print(f"result_code = {figures['result_code']:.0f}")
    print(f"valid = {figures['valid']:.0f}")
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
