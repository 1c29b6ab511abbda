# ============================================================================
# decks.py    reading decks for command benches
# ============================================================================

import os
import pathlib
import re
import subprocess

from .logfile import read_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit():
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def expand(text):
    """Substitute $ROOT and $PDK_ROOT, and inline the project's own includes,
    which ngspice alone would not expand."""
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line)
        if match and match.group(1).startswith(str(ROOT)):
            lines.append(expand(pathlib.Path(match.group(1)).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def extended_deck(deck, header, netlist, edits=()):
    """A deck of bench/ for a command bench: the corner's header and the
    cells' netlist included, and each (anchor, replacement) applied once. A
    missing anchor fails, so that a changed deck cannot silently drop an edit."""
    text = expand((ROOT / "bench" / deck).read_text())
    title, body = text.split("\n", 1)
    for anchor, replacement in edits:
        if anchor not in body:
            raise RuntimeError(f"bench/{deck} has no '{anchor.strip()}' to extend")
        body = body.replace(anchor, replacement, 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def extended_reading(header, netlist, edits):
    return extended_deck("reading.sp", header, netlist, edits)


def operating_point(celsius, volts):
    """Edit that sets another temperature and supply. reset restores the
    header's temperature, so the new one is set after it."""
    return ("set num_threads=1\n",
            f"set num_threads=1\nalterparam vdd = {volts}\nreset\noption temp = {celsius}\n")


# The reading decks run with the thermal monitor off.
MONITOR_OFF = ".param periodic = 0 persist = 0 average = 0 hysteresis = 0 warn_level = 0 shutdown_level = 0\n"


def monitor_line(settings):
    return ".param " + " ".join(f"{name} = {value}" for name, value in settings.items()) + "\n"


def monitor_settings(settings):
    """Edit that gives the controller's monitor inputs these values."""
    return (MONITOR_OFF, monitor_line(settings))


# A second start as the first reading ends, the run lengthened to hold it,
# the bit cycles of both measured, and the second result and sensed dVBE.
SECOND_START_US = 75.3
SECOND_STOP_US  = 147.5

SECOND_READING = """\
* ---------------------------------------------------------------- second reading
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
meas tran sample_a3 when v(top_a)=0.5 fall=3
meas tran sample_b3 when v(top_b)=0.5 fall=3
meas tran sample_a4 when v(top_a)=0.5 fall=4
meas tran sample_b4 when v(top_b)=0.5 fall=4
meas tran sense_a3 find v(xcore.sense) at=sample_a3
meas tran sense_b3 find v(xcore.sense) at=sample_b3
meas tran sense_a4 find v(xcore.sense) at=sample_a4
meas tran sense_b4 find v(xcore.sense) at=sample_b4
let code_2 = 1024 * (second_bit10 gt 0.5) + 512 * (second_bit9 gt 0.5) + 256 * (second_bit8 gt 0.5)
+ + 128 * (second_bit7 gt 0.5) + 64 * (second_bit6 gt 0.5) + 32 * (second_bit5 gt 0.5)
+ + 16 * (second_bit4 gt 0.5) + 8 * (second_bit3 gt 0.5) + 4 * (second_bit2 gt 0.5)
+ + 2 * (second_bit1 gt 0.5) + (second_bit0 gt 0.5)
let valid_2 = second_valid gt 0.5
let sensed_second = ((sense_b3 - sense_a3) + (sense_a4 - sense_b4)) / 2
let sensed_second_mv = 1000 * sensed_second
echo "result_code_2 = $&code_2"
echo "valid_2 = $&valid_2"
echo "dvbe_sensed_2_mv = $&sensed_second_mv"
"""


def second_reading():
    """Edits that run a second reading straight after the first."""
    second = f"{SECOND_START_US}u"
    return [
        ("{start_time + 1.502u} 0)",
         f"{{start_time + 1.502u}} 0 {second} 0 {{{second} + 2n}} {{vdd}} {{{second} + 1.5u}} {{vdd}}"
         f" {{{second} + 1.502u}} 0)"),
        ("tran 100n 72.5u\n", f"tran 100n {SECOND_STOP_US}u\n"),
        ("let strobes = 20\n", "let strobes = 40\n"),
        ("rusage time\n", SECOND_READING + "rusage time\n"),
    ]


def reading_deck(header, netlist, celsius, volts):
    """The reading at another temperature and supply."""
    return extended_reading(header, netlist, [operating_point(celsius, volts)])


def front_deck(header, netlist, celsius, volts):
    """The reading's circuit and sequence with the comparator's strobe held
    low, so that no decision is taken, printing the sensing node at the four
    sampling instants."""
    return extended_reading(header, netlist, [
        operating_point(celsius, volts),
        ("down0_l strobe_l\n", "down0_l vss\n"),
        ("let strobes = 20\n", "let strobes = 0\n"),
        ("rusage time\n", "print sense_a1 sense_b1 sense_a2 sense_b2\nrusage time\n")])


def front_figures(log):
    return read_figures(log, ["sense_a1", "sense_b1", "sense_a2", "sense_b2"])


def run_processes(jobs, limit):
    """Run each job (folder, arguments, log name) in its folder with its
    output in the log, at most limit at a time. Returns the exit status and
    the log's text of each job, in the order given."""
    waiting = list(enumerate(jobs))
    running, results = [], [None] * len(jobs)
    while waiting or running:
        while waiting and len(running) < limit:
            index, (folder, arguments, log_name) = waiting.pop(0)
            log = open(pathlib.Path(folder) / log_name, "w")
            running.append((index, log, subprocess.Popen(arguments, cwd=folder, stdout=log,
                                                         stderr=subprocess.STDOUT)))
        index, log, process = running.pop(0)
        status = process.wait()
        log.close()
        folder, _, log_name = jobs[index]
        results[index] = (status, (pathlib.Path(folder) / log_name).read_text(errors="replace"))
    return results


def run_decks(decks, work, limit=None):
    """Run each deck in its own folder, one thread each, all at once or at
    most limit at a time."""
    jobs = []
    for name, deck in decks.items():
        folder = pathlib.Path(work) / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "run.sp").write_text(deck)
        jobs.append((folder, ["ngspice", "-b", "run.sp"], "run.log"))
    results = run_processes(jobs, limit or len(jobs))
    failed = [f"ngspice failed on {folder / 'run.sp'} (exit {status})"
              for (folder, _, _), (status, _) in zip(jobs, results) if status != 0]
    if failed:
        raise RuntimeError("; ".join(failed))
    return {name: text for name, (_, text) in zip(decks, results)}


def reading_figures(log):
    return read_figures(log, ["reading_lsb", "valid", "conversion_error_lsb"])
