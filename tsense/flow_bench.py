# ============================================================================
# flow_bench.py    routing violations and corner slack of the controller
# ============================================================================

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["slow", "fast"]


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- detailed routing
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

DRC_LINES = [
    re.compile(r"^  violation type: \S.*$"),
    re.compile(r"^    srcs: .*$"),
    re.compile(r"^    bbox = \( -?[\d.e+-]+, -?[\d.e+-]+ \) - \( -?[\d.e+-]+, -?[\d.e+-]+ \) on Layer \S+$"),
]


def route_log_violations(text):
    """Violations after the last iteration of the detailed router's log."""
    count = None
    done = False
    for line in text.splitlines():
        match = ROUTE_COUNT.match(line.strip())
        if match:
            count = int(match.group(1))
            done = False
        elif line.strip() == ROUTE_DONE:
            done = True
    if count is None:
        raise ReportError("the routing log gives no violation count")
    if not done:
        raise ReportError("the routing log does not end its detailed routing")
    return count


def drc_report_violations(text):
    """Violations listed in the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % len(DRC_LINES):
        raise ReportError(f"the DRC report has {len(lines)} lines, not whole violations")
    for number, line in enumerate(lines):
        if not DRC_LINES[number % len(DRC_LINES)].match(line):
            raise ReportError(f"unparsed DRC report line: {line!r}")
    return len(lines) // len(DRC_LINES)


def route_violations(log_text, report_text):
    """The DRC report's count, which the router's own last count must equal."""
    from_log = route_log_violations(log_text)
    from_report = drc_report_violations(report_text)
    if from_log != from_report:
        raise ReportError(f"the routing log counts {from_log} violations and the DRC report {from_report}")
    return from_report


# ---------------------------------------------------------------- corner timing
SECTIONS = ["check_setup", "setup", "hold", "electrical", "end"]
GROUP = {"setup": re.compile(r"^max_delay/setup group (\S+)$"),
         "hold":  re.compile(r"^min_delay/hold group (\S+)$")}
HEADINGS = [re.compile(r"^\s*Required\s+Actual$"),
            re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
            re.compile(r"^-+$")]
NUMBER = r"(-?\d+\.\d{4})"
LIMIT_HEADING = re.compile(r"^Pin\s+Limit\s+(Slew|Cap|Fanout)\s+Slack$")
LIMIT_ROW = re.compile(r"^\S+\s+-?\d+(\.\d+)?\s+-?\d+(\.\d+)?\s+-?\d+(\.\d+)? \(VIOLATED\)$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s*" + NUMBER + r"\s*" + NUMBER + r"\s*" + NUMBER
                      + r" \((MET|VIOLATED)\)$")


def worst_slack(slacks):
    """The least slack of a list."""
    if not slacks:
        raise ReportError("no slack to compare")
    return min(slacks)


def single_precision_step(time):
    """Spacing of single-precision floats at a time in ns."""
    return 2.0 ** (math.frexp(time)[1] - 24)


def endpoint_slack(kind, line):
    """Slack of one endpoint row, checked against its required and actual delays."""
    match = ENDPOINT.match(line)
    if not match:
        raise ReportError(f"unparsed {kind} line: {line!r}")
    required, actual, slack = (float(match.group(k)) for k in (3, 4, 5))
    expected = required - actual if kind == "setup" else actual - required
    # OpenSTA keeps times in single precision, whose step grows from 0.5 ps at
    # 7 us to 16 ps at 255 us (edges of the timer's slowest clock), so the
    # allowance for rounding grows with the time.
    allowance = 2e-4 + 2 * single_precision_step(max(abs(required), abs(actual)))
    if abs(expected - slack) > allowance:
        raise ReportError(f"{kind} slack {slack} does not follow from its delays: {line!r}")
    if (match.group(6) == "MET") != (slack >= 0):
        raise ReportError(f"{kind} slack {slack} is marked {match.group(6)}: {line!r}")
    return slack


def section_slack(kind, lines):
    """Least slack of a setup or hold section, which must time the clock clk."""
    groups = {}
    group = None
    for line in lines:
        if not line.strip() or any(heading.match(line) for heading in HEADINGS):
            continue
        match = GROUP[kind].match(line)
        if match:
            group = match.group(1)
            groups[group] = []
        elif group is None:
            raise ReportError(f"{kind} row before its group: {line!r}")
        else:
            groups[group].append(endpoint_slack(kind, line))
    if "clk" not in groups:
        raise ReportError(f"the {kind} section has no group of clock clk")
    for name, slacks in groups.items():
        if not slacks:
            raise ReportError(f"{kind} group {name} lists no endpoint")
    return worst_slack([slack for slacks in groups.values() for slack in slacks])


def limit_violations(lines):
    """Pins over a slew, capacitance or fanout limit."""
    count = 0
    for line in lines:
        if not line.strip() or LIMIT_HEADING.match(line) or HEADINGS[2].match(line):
            continue
        if not LIMIT_ROW.match(line):
            raise ReportError(f"unparsed electrical line: {line!r}")
        count += 1
    return count


def corner_figures(text, corner):
    """Least setup and hold slack in ns, and the pins over an electrical
    limit, from one corner's timing report."""
    lines = text.splitlines()
    heading = {}
    for line in lines[:3]:
        key, _, value = line.partition(" ")
        heading[key] = value
    if heading.get("corner") != corner:
        raise ReportError(f"the report is not of corner {corner}")
    if "liberty" not in heading or "parasitics" not in heading:
        raise ReportError("the report does not name its Liberty and parasitics")

    sections = {}
    order = []
    current = None
    for line in lines[3:]:
        if line.startswith("== "):
            current = line[3:].strip()
            order.append(current)
            sections[current] = []
        elif current is None:
            raise ReportError(f"unparsed line before the first section: {line!r}")
        else:
            sections[current].append(line)
    if order != SECTIONS:
        raise ReportError(f"sections {order} where {SECTIONS} were expected")

    # check_setup prints nothing when every endpoint is constrained and every
    # register clocked. Anything there would leave paths untimed.
    problems = [line for line in sections["check_setup"] if line.strip()]
    if problems:
        raise ReportError(f"check_setup is not clean: {problems[0]!r}")
    if any(line.strip() for line in sections["end"]):
        raise ReportError("lines after the end of the report")
    return {"setup": section_slack("setup", sections["setup"]),
            "hold": section_slack("hold", sections["hold"]),
            "electrical": limit_violations(sections["electrical"])}


# ---------------------------------------------------------------- bench
def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as problem:
        raise ReportError(f"cannot read {path}: {problem}") from problem


def figures(run):
    """The flow figures of a finished run folder, in print order."""
    run = pathlib.Path(run)
    found = {"route_violations": route_violations(read(run / "logs" / "5_2_route.log"),
                                                  read(run / "reports" / "5_route_drc.rpt"))}
    for corner in CORNERS:
        timing = corner_figures(read(run / f"timing_{corner}.rpt"), corner)
        found[f"setup_slack_{corner}_ns"] = timing["setup"]
        found[f"hold_slack_{corner}_ns"] = timing["hold"]
        found[f"electrical_violations_{corner}"] = timing["electrical"]
    return found


def main():
    run = pathlib.Path(sys.argv[1] if len(sys.argv) > 1
                       else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    flow = subprocess.run([str(ROOT / "flow" / "run_flow.sh"), str(run)], cwd=ROOT)
    if flow.returncode:
        sys.exit(f"flow_bench: the flow stopped with exit code {flow.returncode}")
    try:
        found = figures(run)
    except ReportError as problem:
        sys.exit(f"flow_bench: {problem}")
    print(f"route_violations = {found['route_violations']}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
    for corner in CORNERS:
        print(f"electrical_violations_{corner} = {found[f'electrical_violations_{corner}']}")


if __name__ == "__main__":
    main()
