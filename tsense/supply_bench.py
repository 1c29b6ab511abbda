# ============================================================================
# supply_bench.py    average supply current at one reading per millisecond
# ============================================================================

import os
import pathlib
import re
import resource
import sys

from .decks import ROOT, expand, run_decks
from .logfile import FigureError, read_figures

PERIOD_US    = 1000.0
CLOCK_US     = 1.0
IDLE_CYCLES  = 20
SETTLE       = 5
WINDOW_START = 3.25
STOP_US      = 95.0
FIRST_EDGE   = 3.5
EDGES        = 90

# ---------------------------------------------------------------- measurements
# The reading window runs from before the start request to whole clock cycles
# past the end of busy, so that the tails of the bias line and the sensing
# node are charged to the reading and not to the idle current. Every window
# edge falls in the quiet low half of the clock.
WINDOWS = """\
meas tran begun when v(busy)=0.5 rise=1
meas tran done  when v(busy)=0.5 fall=1
let window_start = {window_start}u
let window_end   = window_start + {clock}u * ceil((done - window_start) / {clock}u + {settle})
let idle_end     = window_end + {idle}u
let supply_current = -i({source})
meas tran reading_charge integ supply_current from=window_start to=window_end
meas tran idle_charge    integ supply_current from=window_end   to=idle_end
let reading_pc = 1e12 * reading_charge
let idle_pc    = 1e12 * idle_charge
let window_us  = 1e6 * (window_end - window_start)
let reading_us = 1e6 * (done - begun)
let simulated_us = 1e6 * time[length(time) - 1]
print reading_pc idle_pc window_us reading_us simulated_us
"""

# ---------------------------------------------------------------- controller alone
# The synthesized controller on its own supply, driving the kit control
# buffers of the sensor as its load, with the decisions that the sensor gave
# in the reading deck at the same clock edges.
CONTROLLER = """\
* supply_controller    controller as kit cells with its load
.include {header}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/control_buffers.spice
.include $ROOT/build/synth/sensor_controller.spice

.param reset_time = 1u
.param start_time = 1.3u

* The supplies start at full value, because the reset alone sets every
* register at the operating point. Supplies ramped from zero stopped with
* 'timestep too small' on the clock net.
vcontroller controller_supply 0 {{vdd}}
vbuffers    vdd               0 {{vdd}}
vground     vss               0 0
vclock      clock_source 0 pulse(0 {{vdd}} 0.5u 2n 2n 0.498u 1u)
rclock      clock_source clk 100
vreset      reset_source 0 pwl(0 0 {{reset_time}} 0 {{reset_time + 2n}} {{vdd}})
rreset      reset_source rst_n 1k
vstart      start_source 0 pwl(0 0 {{start_time}} 0 {{start_time + 2n}} {{vdd}} {{start_time + 1.5u}} {{vdd}} {{start_time + 1.502u}} 0)
rstart      start_source start 1k
vdecision   decision_source 0 pwl(0 0 {decisions})
rdecision   decision_source decision_buffered 1k

xcontroller clk rst_n start decision_buffered
+ enable_l high_l preamp_on_l top_a_l top_b_l sample_a_l sample_b_l connect_a_l connect_b_l short_l
+ mid9_l mid8_l mid7_l mid6_l mid5_l mid4_l mid3_l mid2_l mid1_l mid0_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ down8_l down7_l down6_l down5_l down4_l down3_l down2_l down1_l down0_l strobe_l
+ result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0
+ valid error busy controller_supply vss sensor_controller_cells

xbuffers vdd vss
+ enable_l high_l preamp_on_l top_a_l top_b_l sample_a_l sample_b_l connect_a_l connect_b_l short_l
+ mid9_l mid8_l mid7_l mid6_l mid5_l mid4_l mid3_l mid2_l mid1_l mid0_l
+ up8_l up7_l up6_l up5_l up4_l up3_l up2_l up1_l up0_l
+ down8_l down7_l down6_l down5_l down4_l down3_l down2_l down1_l down0_l strobe_l
+ enable high preamp_on top_a top_b sample_a sample_b connect_a connect_b short
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ up8 up7 up6 up5 up4 up3 up2 up1 up0
+ down8 down7 down6 down5 down4 down3 down2 down1 down0 strobe
+ control_buffers

.control
set num_threads=1
save i(vcontroller) v(busy) v(result10) v(result0) v(valid)
tran 100n {stop}u
{windows}
meas tran valid_level find v(valid) at=idle_end
let valid = valid_level gt 0.5
print valid
.endc
.end
"""

FIGURES = ["reading_pc", "idle_pc", "window_us", "reading_us", "simulated_us"]


def window_lines(source):
    return WINDOWS.format(window_start=WINDOW_START, clock=CLOCK_US, settle=SETTLE,
                          idle=IDLE_CYCLES * CLOCK_US, source=source)


def sensor_deck(header, netlist):
    """The reading deck, run into the idle cycles, with the sensor's supply
    windows and the decision at every rising clock edge."""
    text = expand((ROOT / "bench" / "reading.sp").read_text())
    title, body = text.split("\n", 1)
    body = body.replace("tran 100n 72.5u", f"tran 100n {STOP_US}u", 1)
    samples = "".join(f"meas tran decision_{k} find v(decision_buffered) at={FIRST_EDGE + k * CLOCK_US}u\n"
                      f"print decision_{k}\n" for k in range(EDGES))
    body = body.replace("save v(clk)", "save v(decision_buffered) v(clk)", 1)
    body = body.replace(".endc", window_lines("vsupply") + samples + ".endc", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def decision_points(levels, volts):
    """PWL points that hold each sampled decision from 0.4 us before its edge."""
    points = []
    previous = 0.0
    for k, level in enumerate(levels):
        value = volts if level > volts / 2 else 0.0
        start = FIRST_EDGE + k * CLOCK_US - 0.4
        points.append(f"{start:.3f}u {previous} {start + 0.002:.3f}u {value}")
        previous = value
    return " ".join(points)


def controller_deck(header, levels, volts):
    text = CONTROLLER.format(header=header, decisions=decision_points(levels, volts),
                             stop=STOP_US, windows=window_lines("vcontroller"))
    return expand(text)


def average_current(reading_charge_pc, window_us, idle_charge_pc, idle_us, period_us=PERIOD_US):
    """Mean current in uA over one period that holds one reading window and
    idles for the rest of it at the current of the idle window."""
    if not 0 < window_us < period_us or idle_us <= 0:
        raise ValueError(f"window of {window_us} us and idle run of {idle_us} us do not fit a period of {period_us} us")
    idle_ua = idle_charge_pc / idle_us
    return (reading_charge_pc + idle_ua * (period_us - window_us)) / period_us


def checked(log, names):
    """Figures of a run that reached its end with every measure made."""
    figures = read_figures(log, names)
    if figures["simulated_us"] < STOP_US * (1 - 1e-6):
        raise FigureError(f"the run stopped at {figures['simulated_us']} us of {STOP_US} us")
    failed = re.findall(r"^\s*meas tran (\S+) .* failed!", log, flags=re.M)
    if failed:
        raise FigureError(f"failed measures {', '.join(failed)}")
    return figures


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = pathlib.Path(os.environ["SIGNOFF_DIR"])
    volts   = float(os.environ["SIGNOFF_VDD"])

    gates = ROOT / "build" / "synth" / "sensor_controller.spice"
    if not gates.is_file():
        sys.exit(f"supply: {gates} is missing; run make synth")

    try:
        sensor_log = run_decks({"sensor": sensor_deck(header, netlist)}, work)["sensor"]
        decision_names = [f"decision_{k}" for k in range(EDGES)]
        sensor = checked(sensor_log, FIGURES + ["valid", "result_code"] + decision_names)
        if sensor["valid"] != 1.0:
            raise FigureError(f"the reading is not valid (code {sensor['result_code']:.0f})")
        levels = [sensor[name] for name in decision_names]

        controller_log = run_decks({"controller": controller_deck(header, levels, volts)}, work)["controller"]
        controller = checked(controller_log, FIGURES + ["valid"])
        if controller["valid"] != 1.0:
            raise FigureError("the controller alone did not finish a valid reading")
    except (RuntimeError, FigureError) as problem:
        sys.exit(f"supply: {problem}")

    if abs(sensor["window_us"] - controller["window_us"]) > 1e-3:
        sys.exit("supply: the sensor and the controller ran different reading windows")

    idle_us = IDLE_CYCLES * CLOCK_US
    parts = {name: average_current(figures["reading_pc"], figures["window_us"], figures["idle_pc"], idle_us)
             for name, figures in (("sensor", sensor), ("controller", controller))}
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"current_avg_ua = {parts['sensor'] + parts['controller']:.4f}")
    print(f"sensor_avg_ua = {parts['sensor']:.4f}")
    print(f"controller_avg_ua = {parts['controller']:.4f}")
    print(f"reading_charge_pc = {sensor['reading_pc'] + controller['reading_pc']:.3f}")
    print(f"idle_current_na = {1e3 * (sensor['idle_pc'] + controller['idle_pc']) / idle_us:.3f}")
    print(f"reading_us = {sensor['reading_us']:.3f}")
    print(f"reading_window_us = {sensor['window_us']:.3f}")
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
