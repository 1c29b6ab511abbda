# ============================================================================
# corners.py    crossing and mismatch tables of doc/corners.rst
# ============================================================================

import argparse
import csv
import pathlib
import re
import statistics
import sys
import tomllib

from .logfile import FigureError, read_figures

ROOT     = pathlib.Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "corners.rst"
LABELS   = ("m40", "27", "125")
SAMPLE   = re.compile(r"^tt_sample_(\d+)$")


# ---------------------------------------------------------------- crossings
def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def within(row, value):
    return row.get("min", value) <= value <= row.get("max", value)


def worst(row, values):
    """A value that misses the row if any does, else the largest in magnitude."""
    missed = [value for value in values if not within(row, value)]
    return max(missed or values, key=abs)


def crossing_values(values_csv, rows, corners):
    """Each row's worst figure at each crossing, from signoff's spec/values.csv.
    A row with no figure at some crossing keeps None there, which is printed
    as not measured, never as met."""
    found = {(row["name"], corner): [] for row in rows for corner in corners}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            key = (record["row"], record["where"].split()[0])
            if key in found:
                found[key].append(float(record["value"]))
    return {row["name"]: {corner: worst(row, found[row["name"], corner])
                          if found[row["name"], corner] else None
                          for corner in corners}
            for row in rows}


def crossing_table(config, run_folder, label):
    settings = tomllib.loads(pathlib.Path(config).read_text())
    corners = [corner["name"] for corner in settings["corner"]]
    rows = settings["spec"]
    values = crossing_values(pathlib.Path(run_folder) / "spec" / "values.csv", rows, corners)
    lines = [f"Run: {label}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for row in rows:
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)} {row.get('unit', '')}".rstrip()]
        for corner in corners:
            value = values[row["name"]][corner]
            if value is None:
                lines.append("     - not measured")
            else:
                lines.append(f"     - {value:.4g}" + ("" if within(row, value) else " (missed)"))
    return "\n".join(lines)


# ---------------------------------------------------------------- mismatch
def sample_errors(run_folder):
    """Trimmed errors of every mismatch sample of the temperature bench."""
    folder = pathlib.Path(run_folder) / "spec" / "temperature"
    samples = {}
    for path in folder.iterdir():
        match = SAMPLE.match(path.name)
        if not match:
            continue
        text = (path / "command.log").read_text(errors="replace")
        figures = read_figures(text, [f"trim_error_{label}_c" for label in LABELS])
        samples[int(match.group(1))] = [figures[f"trim_error_{label}_c"] for label in LABELS]
    if not samples:
        raise FigureError(f"no mismatch samples in {folder}")
    return dict(sorted(samples.items()))


def mismatch_table(run_folder, label):
    samples = sample_errors(run_folder)
    columns = list(zip(*samples.values()))
    lines = [f"Run: {label}. Trimmed error in C of each sample.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Sample", "     - -40 C", "     - 27 C", "     - 125 C"]
    for number, errors in samples.items():
        lines.append(f"   * - {number}")
        lines += [f"     - {error + 0.0:+.3f}" for error in errors]
    summary = (("mean", statistics.fmean, "+.3f"), ("standard deviation", statistics.stdev, ".3f"),
               ("worst", lambda column: max(column, key=abs), "+.3f"))
    for name, function, style in summary:
        lines.append(f"   * - {name}")
        lines += [f"     - {function(column) + 0.0:{style}}" for column in columns]
    return "\n".join(lines)


# ---------------------------------------------------------------- document
def replace_section(text, key, body):
    begin, end = f".. {key} begin", f".. {key} end"
    if begin not in text or end not in text:
        raise ValueError(f"doc/corners.rst has no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return f"{head}{begin}\n\n{body}\n\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description="writes a table of doc/corners.rst")
    parser.add_argument("kind", choices=["crossings", "mismatch"])
    parser.add_argument("run", help="the signoff run folder")
    parser.add_argument("label", help="names the run")
    parser.add_argument("--config", default=str(ROOT / "corners" / "crossings.toml"))
    options = parser.parse_args()
    try:
        if options.kind == "crossings":
            body = crossing_table(options.config, options.run, options.label)
        else:
            body = mismatch_table(options.run, options.label)
        DOCUMENT.write_text(replace_section(DOCUMENT.read_text(), options.kind, body))
    except (OSError, ValueError, KeyError, FigureError) as problem:
        sys.exit(f"corners: {problem}")


if __name__ == "__main__":
    main()
