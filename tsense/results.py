# ============================================================================
# results.py    README results table from a sign-off run
# ============================================================================

import argparse
import json
import pathlib
import re
import sys
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parent.parent
BEGIN  = "<!-- results begin -->"
END    = "<!-- results end -->"
SOURCE = (("extracted", "extracted layout"), ("model", "model"), ("schematic", "schematic"))

# Benches whose figures come from neither a circuit simulation nor the
# schematic alone, by the figure's prefix; the first match wins.
SOURCE_OF_FIGURE = (
    ("model_inl.", "model, bit capacitances from mismatch runs of the extracted capacitor_dac"),
    ("temperature.model_error", "model against transistors, extracted capacitor_dac and sensor_front in both"),
    ("logic_bench.", "controller RTL around the model, Icarus"),
    ("reset_test.", "controller RTL and kit-cell netlist, Icarus"),
    ("flow.", "controller routed by the stock OpenROAD flow, extracted parasitics"),
)

_TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)
_EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic\s*$", re.M)


def layout_names(extracted):
    """Extracted blocks by name, the kit's buffer cells as one entry."""
    blocks = sorted(name for name in extracted if not name.startswith("sg13g2_"))
    if len(blocks) < len(extracted):
        blocks.append("kit buffers")
    return ", ".join(blocks)


def source_of(status, extracted=(), figure=""):
    """The source of a row's figure. signoff's status names the schematic as
    soon as any block of the bench is one, so the blocks that its runs took
    from an extracted layout are named beside it; a row met on layout alone
    names its extracted blocks. The model, the logic simulations and the flow
    are named by the figure's bench."""
    for prefix, source in SOURCE_OF_FIGURE:
        if figure.startswith(prefix):
            return source
    for word, source in SOURCE:
        if word in status:
            if extracted and source == "schematic":
                return "extracted " + layout_names(extracted) + ", schematic elsewhere"
            return source
    if status.startswith(("met", "missed")):
        if extracted:
            return "extracted " + layout_names(extracted)
        return "kit devices of the bench alone"
    return "none"


def row_figures(config):
    """Label in spec/table.md of every row of a configuration and its
    includes, with the figure that it judges."""
    rows = {}
    settings = tomllib.loads(pathlib.Path(config).read_text())
    if "include" in settings:
        rows.update(row_figures(ROOT / settings["include"]))
    for row in settings.get("spec", []):
        rows[row.get("about", row["name"])] = row["figure"]
    return rows



def extracted_cells(run_folder, bench):
    """Blocks that any run of the bench took from an extracted layout."""
    cells = set()
    for netlist in (run_folder / "spec" / bench).glob("*/cells.spice"):
        cells.update(_EXTRACTED.findall(netlist.read_text(errors="replace")))
    return cells


def table_rows(table_text, extracted=None, figures=None):
    """Rows of signoff's spec/table.md, as lists of cells. extracted maps a
    row's label to the blocks that its runs took from a layout, and figures
    a row's label to its figure."""
    extracted = extracted or {}
    figures = figures or {}
    rows = [line for line in table_text.splitlines() if line.startswith("|")]
    if len(rows) < 3:
        raise ValueError("spec/table.md holds no rows")
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Status"]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise ValueError(f"spec/table.md lacks the columns {missing}")
    result = []
    for line in rows[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"garbled table line: {line}")
        row = dict(zip(header, cells))
        source = source_of(row["Status"], extracted.get(row["Row"], ()), figures.get(row["Row"], ""))
        result.append([row[name] for name in wanted] + [source])
    return result


def reading_seconds(run_folder):
    log = run_folder / "spec" / "reading" / "tt" / "run.log"
    match = _TIME.search(log.read_text(errors="replace")) if log.exists() else None
    if not match:
        raise ValueError(f"no analysis time in {log}")
    return float(match.group(1))


def section(run_folder, config, label, wall_seconds):
    report = json.loads((run_folder / "report.json").read_text())
    figures = row_figures(config)
    benches = {row: figure.split(".")[0] for row, figure in figures.items()}
    cells = {bench: extracted_cells(run_folder, bench) for bench in set(benches.values())}
    extracted = {row: cells[bench] for row, bench in benches.items()}
    rows = table_rows((run_folder / "spec" / "table.md").read_text(), extracted, figures)
    lines = [f"Run: {label}. Verdict: SIGNOFF {report['verdict']}.", ""]
    lines += ["| Row | Limit | Worst | Unit | Where | Status | Source |",
              "|---|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    lines += ["", f"One reading on transistors with the controller in d_cosim took "
              f"{reading_seconds(run_folder):.0f} s of analysis time at tt (ngspice rusage)."]
    if wall_seconds is not None:
        lines += [f"The whole CI run took {wall_seconds / 60:.1f} minutes of wall time."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("label", help="names the run, for example the commit and date")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "autoswapthermometer"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "autoswapthermometer.toml"))
    parser.add_argument("--wall-seconds", type=float)
    parser.add_argument("--write", action="store_true", help="replace the README section")
    options = parser.parse_args()

    try:
        text = section(pathlib.Path(options.run), options.config, options.label, options.wall_seconds)
    except (OSError, ValueError, KeyError) as problem:
        sys.exit(f"results: {problem}")
    if not options.write:
        print(text)
        return
    readme = ROOT / "README.md"
    old = readme.read_text()
    if BEGIN not in old or END not in old:
        sys.exit("results: README.md has no results markers")
    head, rest = old.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


if __name__ == "__main__":
    main()
