# ============================================================================
# reset_test.py    controller outputs left unknown by reset, in Icarus
# ============================================================================

# The RTL and the kit-cell netlist are run alike, because RTL x-propagation
# is optimistic: an if on an unknown condition takes its else branch.

import os
import pathlib
import re
import subprocess
import sys

from .decks import ROOT
from .logfile import FigureError
from .model import RTL

NETLIST = "build/synth/sensor_controller.v"
CLOCK   = "clk"
RESET   = "rst_n"
QUIET   = {"start": "1'b0", "periodic": "1'b0"}
UNKNOWN = "'x"

_PORT = re.compile(r"\b(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):0\])?\s*(\w+)")


def ports(source, module):
    """(direction, name, width) of each port in the ANSI header of module."""
    header = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", source, flags=re.S)
    if not header:
        raise FigureError(f"no module {module} in the source")
    text = re.sub(r"//[^\n]*", "", header.group(1))
    found = [(direction, name, int(msb) + 1 if msb else 1)
             for direction, msb, name in _PORT.findall(text)]
    names = [name for _, name, _ in found]
    for needed in (CLOCK, RESET):
        if needed not in names:
            raise FigureError(f"module {module} has no port {needed}")
    if not any(direction == "output" for direction, _, _ in found):
        raise FigureError(f"module {module} has no output")
    return found


def testbench(module, port_list):
    """Icarus bench that holds reset with the clock stopped low and high and
    then running, releases it with start and periodic low, and lists every
    output bit that is x or z at each checkpoint. Inputs other than clock,
    reset, start and periodic are left unknown, so no output may depend on
    them then."""
    lines = ["`timescale 1ns / 1ps", "", "module reset_test;", ""]
    for direction, name, width in port_list:
        vector = f"[{width - 1}:0] " if width > 1 else ""
        if direction == "output":
            lines.append(f"  wire {vector}{name};")
        elif name == CLOCK:
            lines.append(f"  reg {name} = 1'b0;")
        elif name == RESET:
            lines.append(f"  reg {name} = 1'bx;")
        else:
            lines.append(f"  reg {vector}{name} = {QUIET.get(name, UNKNOWN)};")
    connections = ",\n".join(f"    .{name}({name})" for _, name, _ in port_list)
    lines += ["", f"  {module} dut (", connections, "  );", "",
              "  integer unknown = 0;", "  integer checked = 0;", "",
              "  task check(input [8*32-1:0] checkpoint);", "  begin"]
    for direction, name, width in port_list:
        if direction != "output":
            continue
        for bit in range(width):
            signal = f"{name}[{bit}]" if width > 1 else name
            lines += [f"    checked = checked + 1;",
                      f"    if ({signal} !== 1'b0 && {signal} !== 1'b1) begin",
                      f"      unknown = unknown + 1;",
                      f"      $display(\"unknown %0s {signal} = %b\", checkpoint, {signal});",
                      "    end"]
    lines += ["  end", "  endtask", "",
              "  initial begin",
              f"    #10 {RESET} = 1'b0;",
              "    #40 check(\"reset_clock_low\");",
              f"    #10 {CLOCK} = 1'b1;",
              "    #40 check(\"reset_clock_high\");",
              f"    #450 {CLOCK} = 1'b0;",
              f"    repeat (4) begin #500 {CLOCK} = 1'b1; #500 {CLOCK} = 1'b0; end",
              "    #100 check(\"reset_clock_running\");",
              f"    #200 {RESET} = 1'b1;",
              f"    #200 repeat (4) begin {CLOCK} = 1'b1; #500 {CLOCK} = 1'b0; #500; end",
              "    #100 check(\"idle_clock_low\");",
              f"    #200 {CLOCK} = 1'b1;",
              "    #100 check(\"idle_clock_high\");",
              "    $display(\"checked_bits = %0d\", checked);",
              "    $display(\"unknown_outputs = %0d\", unknown);",
              "    $finish;",
              "  end", "", "endmodule", ""]
    return "\n".join(lines)


def unknown_outputs(log):
    """Unknown output bits counted by a reset bench run. The count must be
    printed once, agree with the bits listed, and come from a run that
    checked some bits."""
    counts = re.findall(r"^unknown_outputs = (\S+)\s*$", log, flags=re.M)
    checked = re.findall(r"^checked_bits = (\S+)\s*$", log, flags=re.M)
    if len(counts) != 1 or len(checked) != 1:
        raise FigureError("the reset bench printed no single unknown_outputs and checked_bits")
    try:
        count, bits = int(counts[0]), int(checked[0])
    except ValueError as problem:
        raise FigureError(f"garbled reset bench count: {problem}") from None
    listed = len(re.findall(r"^unknown \S+ \S+ = ", log, flags=re.M))
    if bits <= 0 or not 0 <= count <= bits or listed != count:
        raise FigureError(f"reset bench counted {count} unknown of {bits} bits but listed {listed}")
    return count


def run(sources, module, port_list, folder, options=()):
    """Compile and run the reset bench of module; the unknown output bits."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset_test.v").write_text(testbench(module, port_list))
    compiled = subprocess.run(
        ["iverilog", "-g2012", *options, "-s", "reset_test", "-o", "reset_test.vvp", "reset_test.v",
         *[str(pathlib.Path(source).resolve()) for source in sources]],
        cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise FigureError(f"iverilog failed on {module}: {compiled.stderr[-2000:]}")
    simulated = subprocess.run(["vvp", "-n", "reset_test.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise FigureError(f"vvp failed on {module}")
    return unknown_outputs(simulated.stdout)


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/reset_test"))
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    netlist = ROOT / NETLIST
    if not netlist.is_file():
        sys.exit(f"reset_test: {netlist} is missing; run make synth")

    try:
        port_list = ports((ROOT / "rtl" / "sensor_controller.sv").read_text(), "sensor_controller")
        rtl = run([ROOT / name for name in RTL], "sensor_controller", port_list, work / "rtl")
        gates = run([netlist, models / "sg13g2_udp.v", models / "sg13g2_stdcell.v"], "sensor_controller",
                    port_list, work / "gates", options=("-gno-specify",))
    except (FigureError, OSError) as problem:
        sys.exit(f"reset_test: {problem}")

    print(f"unknown_outputs_rtl = {rtl}")
    print(f"unknown_outputs_gates = {gates}")
    print(f"unknown_outputs = {rtl + gates}")


if __name__ == "__main__":
    main()
