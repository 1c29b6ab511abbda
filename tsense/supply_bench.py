# ============================================================================
# supply_bench.py    average supply current at one reading per millisecond
# ============================================================================

# The sensor, its kit control buffers and the comparator run on transistors
# in the reading deck. The synthesized controller's share comes from its
# kit-cell netlist: on transistors it took 7.5 CPU minutes for the first
# 17.5 us and then stopped with 'timestep too small' on the clock net, so
# its activity is simulated at gate level and priced by the kit's Liberty.
# Both runs hold periodic high and start low, so the timer's first request
# starts the reading, and the gate-level run covers the whole period.

import collections
import os
import pathlib
import re
import resource
import subprocess
import sys

from .conversion import temperature_to_level
from .decks import ROOT, extended_reading, monitor_settings, run_decks
from .logfile import FigureError, read_figures

PERIOD_US    = 1000.0
CLOCK_US     = 1.0
IDLE_CYCLES  = 20
SETTLE       = 5
WINDOW_START = 3.25
STOP_US      = 95.0
FIRST_EDGE   = 3.5
EDGES        = 90

MONITOR_BUDGET_UA = 0.1

# ---------------------------------------------------------------- monitor settings
# The deck and the gate-level run take the same settings. The levels stand
# for 110 C and 125 C untrimmed, above the 27 C die, so no flag rises.
SETTINGS = {
    "periodic":       1,
    "persist":        1,
    "average":        2,
    "hysteresis":     8,
    "warn_level":     temperature_to_level(110.0),
    "shutdown_level": temperature_to_level(125.0),
}

DECK_START = ("vstart   start_source  0      pwl(0 0 {start_time} 0 {start_time + 2n} {vdd} "
              "{start_time + 1.5u} {vdd} {start_time + 1.502u} 0)\n")

# ---------------------------------------------------------------- timer and monitor cells
# The flattened netlist keeps the hierarchical names of the timer's and the
# monitor's register nets and of the clock gates' instances, but abc names
# the logic cells by number. These names seed each block, and connections
# grow it, so a resynthesis that renumbers cells finds the same blocks.
BLOCK_PREFIXES = {
    "timer":   ("timer.",),
    "monitor": ("monitor.", "monitor_gate."),
}

# ---------------------------------------------------------------- measurements
# The reading window runs from the cycle before busy rises to whole clock
# cycles past the end of busy, so that the tails of the bias line and the
# sensing node are charged to the reading and not to the idle current. Every
# window edge falls in the quiet low half of the clock.
WINDOWS = """\
meas tran begun when v(busy)=0.5 rise=1
meas tran done  when v(busy)=0.5 fall=1
let begun_us     = 1e6 * begun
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
print reading_pc idle_pc window_us reading_us simulated_us begun_us
"""

FIGURES = ["reading_pc", "idle_pc", "window_us", "reading_us", "simulated_us", "begun_us"]


def sensor_deck(header, netlist):
    """The reading deck, run into the idle cycles with periodic high and
    start low, with the sensor's supply windows and the decision and bias_ok
    at every rising clock edge."""
    windows = WINDOWS.format(window_start=WINDOW_START, clock=CLOCK_US, settle=SETTLE,
                             idle=IDLE_CYCLES * CLOCK_US)
    samples = "".join(f"meas tran decision_{k} find v(decision_buffered) at={FIRST_EDGE + k * CLOCK_US}u\n"
                      f"meas tran bias_ok_{k} find v(bias_ok_buffered) at={FIRST_EDGE + k * CLOCK_US}u\n"
                      f"print decision_{k} bias_ok_{k}\n" for k in range(EDGES))
    return extended_reading(header, netlist, [
        monitor_settings(SETTINGS),
        (DECK_START, "vstart   start_source  0      0\n"),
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


# ---------------------------------------------------------------- kit-cell netlist
def bare(name):
    return name[1:] if name.startswith("\\") else name


def liberty_pins(text):
    """{cell: {pin: (is_output, is_clock)}} from a Liberty file. A pin's own
    attributes come before its first group, so only that head is read."""
    heads = list(re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)\s*\{', text, flags=re.M))
    cells = {}
    for head, following in zip(heads, heads[1:] + [None]):
        body = text[head.end():following.start() if following else len(text)]
        pins = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{([^{}]*)', body):
            direction = re.search(r'\bdirection\s*:\s*"?(\w+)', pin.group(2))
            if not direction:
                raise FigureError(f"Liberty pin {head.group(1)}/{pin.group(1)} has no direction")
            clock = re.search(r'\bclock\s*:\s*"?true', pin.group(2)) is not None
            pins[pin.group(1)] = (direction.group(1) == "output", clock)
        cells[head.group(1)] = pins
    return cells


def netlist_cells(text):
    """Kit cells of a Yosys netlist as (cell, instance, {pin: net}), escaped
    names without their backslash."""
    cells = []
    for match in re.finditer(r'^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);', text, flags=re.M | re.S):
        cell, instance, body = match.groups()
        connections = {pin: bare(net) for pin, net in re.findall(r'\.(\w+)\(\s*([^()]*?)\s*\)', body)}
        cells.append((cell, bare(instance), connections))
    if not cells:
        raise FigureError("the controller netlist holds no kit cells")
    return cells


def output_ports(text):
    ports = []
    for match in re.finditer(r'^\s*output\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;', text, flags=re.M):
        high, low, name = match.groups()
        if high is None:
            ports.append(name)
        else:
            ports += [f"{name}[{bit}]" for bit in range(min(int(high), int(low)), max(int(high), int(low)) + 1)]
    return ports


def block_cells(cells, pins, ports, prefixes=BLOCK_PREFIXES):
    """{instance: block} for the cells of each block. A cell is seeded by its
    instance name or the name of a net it drives. A flip-flop or clock gate
    joins the block whose cell drives its clock. Any other cell joins a block
    that holds every load of its outputs, or that drives every input not fed
    by a port or by a cell of ports alone. Output ports count as loads
    outside every block."""
    for cell, instance, _ in cells:
        if cell not in pins:
            raise FigureError(f"{instance} is a {cell}, which the Liberty lacks")
    driver, loads = {}, collections.defaultdict(list)
    for cell, instance, connections in cells:
        for pin, net in connections.items():
            if pins[cell][pin][0]:
                driver[net] = instance
            else:
                loads[net].append(instance)
    for port in ports:
        loads[port].append(None)

    port_fed = {instance for cell, instance, connections in cells
                if not any(net in driver for pin, net in connections.items() if not pins[cell][pin][0])}

    owner = {}
    for cell, instance, connections in cells:
        driven = [net for pin, net in connections.items() if pins[cell][pin][0]]
        for block, names in prefixes.items():
            if any(name.startswith(names) for name in [instance] + driven):
                owner[instance] = block

    def single(members):
        blocks = {owner.get(member) for member in members}
        if members and len(blocks) == 1 and None not in blocks:
            return blocks.pop()
        return None

    grown = True
    while grown:
        grown = False
        for cell, instance, connections in cells:
            if instance in owner:
                continue
            clocks  = [net for pin, net in connections.items() if pins[cell][pin] == (False, True)]
            inputs  = [net for pin, net in connections.items() if not pins[cell][pin][0]]
            outputs = [net for pin, net in connections.items() if pins[cell][pin][0]]
            if clocks:
                block = single([driver.get(net) for net in clocks])
            else:
                block = (single([sink for net in outputs for sink in loads[net]])
                         or single([driver[net] for net in inputs
                                    if net in driver and driver[net] not in port_fed]))
            if block:
                owner[instance] = block
                grown = True
    return owner


# ---------------------------------------------------------------- power reports
def power_watts(report):
    """Total power from OpenSTA's report_power."""
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s", report, flags=re.M)
    if not match:
        raise FigureError("report_power printed no Total line")
    watts = float(match.group(1))
    if not watts > 0.0:
        raise FigureError(f"report_power gave a total of {watts} W")
    return watts


def instance_watts(report):
    """{instance: total W} from report_power -instances."""
    watts = {}
    for row in re.finditer(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", report, flags=re.M):
        try:
            values = [float(value) for value in row.groups()[:4]]
        except ValueError:
            continue
        watts[row.group(5)] = values[3]
    return watts


def block_watts(total, instances, owner, names):
    """Power in W of each block, and under None of the rest, after checking
    that the instance report holds exactly the netlist's cells and adds up
    to the total."""
    if set(instances) != set(names):
        missing = sorted(set(names) - set(instances))[:5]
        raise FigureError(f"report_power -instances does not match the netlist (missing {missing})")
    if abs(sum(instances.values()) - total) > 0.01 * total:
        raise FigureError(f"instance powers add up to {sum(instances.values()):.4g} W, the total is {total:.4g} W")
    shares = collections.defaultdict(float)
    for instance, watts in instances.items():
        shares[owner.get(instance)] += watts
    return shares


# ---------------------------------------------------------------- gate-level activity
def vvp(folder, settings, last_ns, first_ns=None):
    arguments = ["vvp", "-n", "activity", f"+last_ns={round(last_ns)}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    if first_ns is not None:
        arguments.append(f"+first_ns={round(first_ns)}")
    return subprocess.run(arguments, cwd=folder, capture_output=True, text=True)


def controller_power(levels, bias_levels, volts, window_start_us, window_end_us, result_code, work):
    """Mean power in W of the synthesized controller and of its timer and
    monitor, in the reading window and in the rest of the period: an Icarus
    run of the kit-cell netlist with the kit's Verilog models dumps the
    activity, and OpenSTA prices it with the kit's typical Liberty."""
    folder = pathlib.Path(work) / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "decisions.txt").write_text(decision_file(levels, volts))
    (folder / "bias_ok.txt").write_text(decision_file(bias_levels, volts))
    kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    netlist = ROOT / "build" / "synth" / "sensor_controller.v"
    compile_log = subprocess.run(
        ["iverilog", "-g2012", "-gno-specify", "-o", "activity", str(ROOT / "bench" / "controller_activity.v"),
         str(netlist), str(kit / "verilog" / "sg13g2_udp.v"), str(kit / "verilog" / "sg13g2_stdcell.v")],
        cwd=folder, capture_output=True, text=True)
    if compile_log.returncode != 0:
        raise FigureError(f"iverilog failed: {compile_log.stderr[-2000:]}")

    # timer period check
    period_end_us = window_start_us + PERIOD_US
    run = vvp(folder, SETTINGS, 1e3 * (period_end_us + 2 * CLOCK_US))
    (folder / "period.vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FigureError("vvp failed in the period check")
    timer = read_figures(run.stdout, ["readings", "first_busy_ns", "period_ns"])
    if (timer["readings"] != 2 or timer["first_busy_ns"] != round(1e3 * FIRST_EDGE)
            or timer["period_ns"] != round(1e3 * PERIOD_US)):
        raise FigureError(f"the timer started readings at {timer['first_busy_ns']:.0f} ns and "
                          f"{timer['period_ns']:.0f} ns later, not at {1e3 * FIRST_EDGE:.0f} ns and every "
                          f"{1e3 * PERIOD_US:.0f} ns")

    # blocks of the netlist
    text = netlist.read_text()
    cells = netlist_cells(text)
    owner = block_cells(cells, liberty_pins(liberty.read_text()), output_ports(text))
    (folder / "blocks.txt").write_text("".join(f"{instance} {owner.get(instance, 'controller')}\n"
                                               for _, instance, _ in cells))
    counts = collections.Counter(owner.values())
    if not all(counts[block] for block in BLOCK_PREFIXES):
        raise FigureError(f"no cells found for {', '.join(block for block in BLOCK_PREFIXES if not counts[block])}")

    powers = {}
    for window, first, last in (("reading", window_start_us, window_end_us), ("idle", window_end_us, period_end_us)):
        run = vvp(folder, SETTINGS, 1e3 * last, 1e3 * first)
        (folder / f"{window}.vvp.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise FigureError(f"vvp failed in the {window} window")
        figures = read_figures(run.stdout, ["valid", "result_code", "readings"])
        if figures["readings"] != 1:
            raise FigureError(f"{figures['readings']:.0f} readings began by the end of the {window} window")
        if window == "reading" and (figures["valid"] != 1.0 or figures["result_code"] != result_code):
            raise FigureError(f"the kit-cell controller read code {figures['result_code']:.0f} "
                              f"(valid {figures['valid']:.0f}), the reading deck {result_code:.0f}")
        (folder / "activity.vcd").rename(folder / f"{window}.vcd")

        (folder / "power.tcl").write_text(f"source {ROOT / 'flow' / 'controller_power.tcl'}\n"
                                          f"report_power -instances [get_cells *] -digits 6 > {window}.instances.rpt\n")
        environment = dict(os.environ, NETLIST=str(netlist), VCD=str(folder / f"{window}.vcd"),
                           LIBERTY=str(liberty))
        report = subprocess.run(["sta", "-no_init", "-exit", "power.tcl"],
                                cwd=folder, capture_output=True, text=True, env=environment)
        (folder / f"{window}.sta.log").write_text(report.stdout + report.stderr)
        if report.returncode != 0 or "Error" in report.stdout + report.stderr:
            raise FigureError(f"OpenSTA failed in the {window} window")
        total = power_watts(report.stdout)
        shares = block_watts(total, instance_watts((folder / f"{window}.instances.rpt").read_text()), owner,
                             [instance for _, instance, _ in cells])
        powers[window] = {"total": total, **{block: shares[block] for block in BLOCK_PREFIXES}}
    return powers, counts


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
        if not WINDOW_START < sensor["begun_us"] < WINDOW_START + CLOCK_US:
            raise FigureError(f"the timer started the reading at {sensor['begun_us']:.3f} us, "
                              f"not in the cycle after {WINDOW_START} us")
        window_end = WINDOW_START + sensor["window_us"]
        powers, counts = controller_power([sensor[name] for name in decision_names],
                                          [sensor[name] for name in bias_names], volts,
                                          WINDOW_START, window_end, sensor["result_code"], work)
    except (RuntimeError, FigureError, OSError) as problem:
        sys.exit(f"supply: {problem}")

    # The sensor idles at a steady current, so its short idle run stands for
    # the whole period. The controller's idle window is the rest of the
    # period, because the timer's later stages move only a few times in it.
    idle_us = IDLE_CYCLES * CLOCK_US
    rest_us = PERIOD_US - sensor["window_us"]
    sensor_ua = average_current(sensor["reading_pc"], sensor["window_us"], sensor["idle_pc"], idle_us)

    def period_ua(reading_watts, idle_watts):
        # W over V is A; times us it is pC
        return average_current(1e6 * reading_watts / volts * sensor["window_us"], sensor["window_us"],
                               1e6 * idle_watts / volts * rest_us, rest_us)

    controller_ua = period_ua(powers["reading"]["total"], powers["idle"]["total"])
    timer_ua = period_ua(powers["reading"]["timer"], powers["idle"]["timer"])
    monitor_ua = timer_ua + period_ua(powers["reading"]["monitor"], powers["idle"]["monitor"])
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"current_avg_ua = {sensor_ua + controller_ua:.4f}")
    print(f"sensor_avg_ua = {sensor_ua:.4f}")
    print(f"controller_avg_ua = {controller_ua:.4f}")
    print(f"sensor_reading_charge_pc = {sensor['reading_pc']:.3f}")
    print(f"sensor_idle_current_na = {1e3 * sensor['idle_pc'] / idle_us:.3f}")
    print(f"controller_reading_current_ua = {1e6 * powers['reading']['total'] / volts:.4f}")
    print(f"controller_idle_current_na = {1e9 * powers['idle']['total'] / volts:.3f}")
    print(f"monitor_current_ua = {monitor_ua:.4f}")
    print(f"timer_current_ua = {timer_ua:.4f}")
    verdict = "within" if monitor_ua <= MONITOR_BUDGET_UA else "over"
    print(f"The periodic timer ({counts['timer']} cells) and the thermal monitor with its clock gate "
          f"({counts['monitor']} cells) draw {monitor_ua:.4f} uA, {verdict} the budget of {MONITOR_BUDGET_UA} uA.")
    print(f"reading_us = {sensor['reading_us']:.3f}")
    print(f"reading_window_us = {sensor['window_us']:.3f}")
    print(f"cpu_minutes = {(children.ru_utime + children.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    main()
