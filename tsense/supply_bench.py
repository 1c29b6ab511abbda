# ============================================================================
# supply_bench.py    average supply current at one reading per millisecond
# ============================================================================

# The sensor, its kit control buffers and the comparator run on transistors
# in the reading deck. The synthesized controller's share comes from its
# kit-cell netlist: on transistors it took 7.5 CPU minutes for the first
# 17.5 us and then stopped with 'timestep too small' on the clock net, so
# its activity is simulated at gate level and priced by the kit's Liberty.

import os
import pathlib
import re
import resource
import subprocess
import sys

from .decks import ROOT, extended_reading, run_decks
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
let supply_current = -i(vsupply)
meas tran reading_charge integ supply_current from=window_start to=window_end
meas tran idle_charge    integ supply_current from=window_end   to=idle_end
let reading_pc = 1e12 * reading_charge
let idle_pc    = 1e12 * idle_charge
let window_us  = 1e6 * (window_end - window_start)
let reading_us = 1e6 * (done - begun)
let simulated_us = 1e6 * time[length(time) - 1]
print reading_pc idle_pc window_us reading_us simulated_us
"""

FIGURES = ["reading_pc", "idle_pc", "window_us", "reading_us", "simulated_us"]


def sensor_deck(header, netlist):
    """The reading deck, run into the idle cycles, with the sensor's supply
    windows and the decision and bias_ok at every rising clock edge."""
    windows = WINDOWS.format(window_start=WINDOW_START, clock=CLOCK_US, settle=SETTLE,
                             idle=IDLE_CYCLES * CLOCK_US)
    samples = "".join(f"meas tran decision_{k} find v(decision_buffered) at={FIRST_EDGE + k * CLOCK_US}u\n"
                      f"meas tran bias_ok_{k} find v(bias_ok_buffered) at={FIRST_EDGE + k * CLOCK_US}u\n"
                      f"print decision_{k} bias_ok_{k}\n" for k in range(EDGES))
    return extended_reading(header, netlist, [
        ("tran 100n 72.5u", f"tran 100n {STOP_US}u"),
        ("save v(clk)", "save v(decision_buffered) v(bias_ok_buffered) v(clk)"),
        (".endc", windows + samples + ".endc"),
    ])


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


def decision_file(levels, volts):
    """One logic level a line for $readmemb, from sampled volts."""
    return "".join("1\n" if level > volts / 2 else "0\n" for level in levels)


def power_watts(report):
    """Total power from OpenSTA's report_power."""
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s", report, flags=re.M)
    if not match:
        raise FigureError("report_power printed no Total line")
    watts = float(match.group(1))
    if not watts > 0.0:
        raise FigureError(f"report_power gave a total of {watts} W")
    return watts


def controller_power(levels, bias_levels, volts, window_start_us, window_end_us, idle_end_us, work):
    """Mean power of the synthesized controller in the reading window and in
    the idle window: an Icarus run of the kit-cell netlist with the kit's
    Verilog models dumps the activity, and OpenSTA prices it with the kit's
    typical Liberty."""
    folder = pathlib.Path(work) / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decisions.txt").write_text(decision_file(levels, volts))
    (folder / "bias_ok.txt").write_text(decision_file(bias_levels, volts))
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    netlist = ROOT / "build" / "synth" / "sensor_controller.v"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-o", "activity", str(ROOT / "bench" / "controller_activity.v"),
         str(netlist), str(models / "verilog" / "sg13g2_udp.v"), str(models / "verilog" / "sg13g2_stdcell.v")],
        cwd=folder, capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise FigureError(f"iverilog failed: {compile_log.stderr[-2000:]}")

    watts = {}
    for window, first, last in (("reading", window_start_us, window_end_us), ("idle", window_end_us, idle_end_us)):
        run = subprocess.run(["vvp", "-n", "activity", f"+first_ns={round(first * 1e3)}",
                              f"+last_ns={round(last * 1e3)}"], cwd=folder, capture_output=True, text=True)
        (folder / f"{window}.vvp.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise FigureError(f"vvp failed in the {window} window")
        if window == "reading" and read_figures(run.stdout, ["valid"])["valid"] != 1.0:
            raise FigureError("the kit-cell controller did not finish a valid reading")
        (folder / "activity.vcd").rename(folder / f"{window}.vcd")
        environment = dict(os.environ, NETLIST=str(netlist), VCD=str(folder / f"{window}.vcd"),
                           LIBERTY=str(models / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"))
        report = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "controller_power.tcl")],
                                cwd=folder, capture_output=True, text=True, env=environment)
        (folder / f"{window}.sta.log").write_text(report.stdout + report.stderr)
        if report.returncode != 0 or "Error" in report.stdout + report.stderr:
            raise FigureError(f"OpenSTA failed in the {window} window")
        watts[window] = power_watts(report.stdout)
    return watts


def main():
    header  = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    work    = pathlib.Path(os.environ["SIGNOFF_DIR"])
    volts   = float(os.environ["SIGNOFF_VDD"])

    gates = ROOT / "build" / "synth" / "sensor_controller.v"
    if not gates.is_file():
        sys.exit(f"supply: {gates} is missing; run make synth")

    try:
        sensor_log = run_decks({"sensor": sensor_deck(header, netlist)}, work)["sensor"]
        decision_names = [f"decision_{k}" for k in range(EDGES)]
        bias_names = [f"bias_ok_{k}" for k in range(EDGES)]
        sensor = checked(sensor_log, FIGURES + ["valid", "result_code"] + decision_names + bias_names)
        if sensor["valid"] != 1.0:
            raise FigureError(f"the reading is not valid (code {sensor['result_code']:.0f})")
        window_end = WINDOW_START + sensor["window_us"]
        watts = controller_power([sensor[name] for name in decision_names],
                                 [sensor[name] for name in bias_names], volts,
                                 WINDOW_START, window_end, window_end + IDLE_CYCLES * CLOCK_US, work)
    except (RuntimeError, FigureError, OSError) as problem:
        sys.exit(f"supply: {problem}")

    idle_us = IDLE_CYCLES * CLOCK_US
    sensor_ua = average_current(sensor["reading_pc"], sensor["window_us"], sensor["idle_pc"], idle_us)
    # W over V is A; times us it is pC
    controller_reading_pc = 1e6 * watts["reading"] / volts * sensor["window_us"]
    controller_idle_pc = 1e6 * watts["idle"] / volts * idle_us
    controller_ua = average_current(controller_reading_pc, sensor["window_us"], controller_idle_pc, idle_us)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"current_avg_ua = {sensor_ua + controller_ua:.4f}")
    print(f"sensor_avg_ua = {sensor_ua:.4f}")
    print(f"controller_avg_ua = {controller_ua:.4f}")
    print(f"sensor_reading_charge_pc = {sensor['reading_pc']:.3f}")
    print(f"sensor_idle_current_na = {1e3 * sensor['idle_pc'] / idle_us:.3f}")
    print(f"controller_reading_current_ua = {1e6 * watts['reading'] / volts:.4f}")
    print(f"controller_idle_current_na = {1e9 * watts['idle'] / volts:.3f}")
    print(f"reading_us = {sensor['reading_us']:.3f}")
    print(f"reading_window_us = {sensor['window_us']:.3f}")
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
