# ============================================================================
# plots.py    datasheet curves from a sign-off run
# ============================================================================

import argparse
import csv
import io
import pathlib
import sys
import textwrap

from .conversion import reading_to_temperature
from .inl import inl_lsb, read_codes, transition_levels
from .logfile import FigureError, read_figures
from .monitor_ramp import levels as monitor_levels, run as run_monitor_ramp

ROOT      = pathlib.Path(__file__).resolve().parent.parent
CORNERS   = ("ss_cold", "tt", "ff_hot")
TRIM_ROWS = {-40.0: "trim_error_m40", 27.0: "trim_error_27", 125.0: "trim_error_125"}
PERIOD_US = 1000.0

SUPPLY_FIGURES = ["sensor_reading_charge_pc", "sensor_idle_current_na", "controller_reading_current_ua",
                  "controller_idle_current_na", "reading_window_us", "current_avg_ua"]


# ---------------------------------------------------------------- values of a run
def row_values(values_csv, row):
    """Value of one row at each place where it was judged, from signoff's
    spec/values.csv. A row that is absent or has an unreadable value fails."""
    values = {}
    for record in csv.DictReader(io.StringIO(values_csv)):
        if record.get("row") != row:
            continue
        try:
            values[record["where"]] = float(record["value"])
        except (TypeError, ValueError):
            raise FigureError(f"{row} at {record.get('where')} has the value {record.get('value')!r}")
    if not values:
        raise FigureError(f"values.csv has no row {row}")
    return values


def trim_errors(values_csv):
    """Error after trim in C, by corner, as (temperature, error) pairs."""
    rows = {celsius: row_values(values_csv, row) for celsius, row in TRIM_ROWS.items()}
    curves = {}
    for corner in CORNERS:
        missing = [TRIM_ROWS[celsius] for celsius, values in rows.items() if corner not in values]
        if missing:
            raise FigureError(f"no {', '.join(missing)} at {corner}")
        curves[corner] = [(celsius, rows[celsius][corner]) for celsius in sorted(rows)]
    return curves


def supply_parts(log):
    """Average current in uA over one period, split into the sensor and the
    controller, each during the reading window and between readings."""
    figures = read_figures(log, SUPPLY_FIGURES)
    window = figures["reading_window_us"]
    if not 0 < window < PERIOD_US:
        raise FigureError(f"reading window of {window} us does not fit the period")
    idle_share = (PERIOD_US - window) / PERIOD_US
    parts = {
        "sensor, reading":     figures["sensor_reading_charge_pc"] / PERIOD_US,
        "sensor, idle":        1e-3 * figures["sensor_idle_current_na"] * idle_share,
        "controller, reading": figures["controller_reading_current_ua"] * window / PERIOD_US,
        "controller, idle":    1e-3 * figures["controller_idle_current_na"] * idle_share,
    }
    total = sum(parts.values())
    if abs(total - figures["current_avg_ua"]) > 0.002 * figures["current_avg_ua"] + 1e-4:
        raise FigureError(f"the parts add up to {total:.4f} uA, the bench printed {figures['current_avg_ua']} uA")
    return parts


def inl_curves(folder):
    """INL in LSB of every code boundary, one curve a mismatch seed, from
    the swept codes that model_inl left in its run folder."""
    sweeps = sorted(pathlib.Path(folder).glob("inl_seed*/codes.txt"))
    if not sweeps:
        raise FigureError(f"{folder} holds no inl_seed*/codes.txt")
    curves = {}
    for path in sweeps:
        try:
            boundaries, levels = transition_levels(*read_codes(path))
            curves[path.parent.name.replace("inl_", "")] = (boundaries, inl_lsb(boundaries, levels))
        except ValueError as problem:
            raise FigureError(str(problem)) from None
    return curves


def accuracy_errors(text):
    """Errors after trim in C by temperature, from make accuracy's errors.csv."""
    errors = {}
    for record in csv.DictReader(io.StringIO(text)):
        try:
            errors.setdefault(float(record["temperature"]), []).append(float(record["error_c"]))
        except (KeyError, TypeError, ValueError):
            raise FigureError(f"garbled accuracy record {record}") from None
    if not errors:
        raise FigureError("errors.csv holds no records")
    return errors


# ---------------------------------------------------------------- figures
def _figure(note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(figsize=(5.2, 3.4), dpi=100)
    figure.text(0.01, 0.01, textwrap.fill(note, 120), fontsize=6, color="0.35")
    return pyplot, figure, axes


def _save(pyplot, figure, path):
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def plot_trim(curves, path, note):
    pyplot, figure, axes = _figure(note)
    # Corners that read the same codes would hide each other, so each has
    # its own marker and line.
    styles = {"ss_cold": ("s", "--", 8), "tt": ("o", "-", 5), "ff_hot": ("^", "-.", 6)}
    for corner, points in curves.items():
        marker, line, size = styles.get(corner, ("x", ":", 5))
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=marker, linestyle=line,
                  markersize=size, markerfacecolor="none", label=corner)
    for limit in (-3.0, 3.0):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("die temperature (C)")
    axes.set_ylabel("error after trim at 27 C (C)")
    axes.set_ylim(-3.5, 3.5)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


def plot_supply(parts, path, note):
    pyplot, figure, axes = _figure(note)
    bottom = 0.0
    for label, value in parts.items():
        axes.bar(["tt, 1.2 V, 27 C"], [value], bottom=bottom, label=f"{label}: {value:.3f} uA", width=0.4)
        bottom += value
    axes.axhline(2.0, color="red", linewidth=0.8)
    axes.set_ylabel("average supply current (uA)")
    axes.set_ylim(0, 2.2)
    axes.legend(fontsize=7, loc="upper right")
    _save(pyplot, figure, path)


def plot_inl(curves, path, note):
    pyplot, figure, axes = _figure(note)
    for label, (boundaries, inl) in curves.items():
        axes.plot(boundaries, inl, linewidth=0.7, label=label)
    for limit in (-0.5, 0.5):
        axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_ylim(-0.6, 0.6)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=4)
    _save(pyplot, figure, path)


def plot_accuracy(errors, path, note):
    pyplot, figure, axes = _figure(note)
    bins = [x / 8 for x in range(-24, 25)]
    for celsius in sorted(errors):
        axes.hist(errors[celsius], bins=bins, histtype="step", label=f"{celsius:g} C")
    for limit in (-3.0, 3.0):
        axes.axvline(limit, color="red", linewidth=0.8)
    axes.set_xlabel("error after trim at 27 C (C)")
    axes.set_ylabel("readings")
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


def plot_monitor(rows, settings, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(5.2, 4.2), dpi=100, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    figure.text(0.01, 0.01, textwrap.fill(note, 120), fontsize=6, color="0.35")
    times = list(range(len(rows)))

    # die temperature of each reading, open where valid was low, and the
    # levels and their hysteresis converted back to temperature
    good = [(t, row["celsius"]) for t, row in zip(times, rows) if row["valid"]]
    voided = [(t, row["celsius"]) for t, row in zip(times, rows) if not row["valid"]]
    upper.plot([t for t, _ in good], [c for _, c in good], "o", markersize=3, label="valid")
    upper.plot([t for t, _ in voided], [c for _, c in voided], "o", markersize=3,
               markerfacecolor="none", label="valid low")
    for name, color in (("warn_level", "tab:blue"), ("shutdown_level", "tab:orange")):
        upper.axhline(reading_to_temperature(settings[name] / 2.0), color=color, linewidth=0.8,
                      label=name)
        upper.axhline(reading_to_temperature((settings[name] - settings["hysteresis"]) / 2.0),
                      color=color, linewidth=0.6, linestyle="--")
    upper.set_ylabel("die temperature (C)")
    upper.legend(fontsize=6, loc="upper left")
    upper.grid(True, linewidth=0.3)

    # flags after each reading, stacked
    for offset, name in ((4.0, "warn"), (2.0, "shutdown"), (0.0, "fault")):
        lower.step(times, [offset + row[name] for row in rows], where="post", label=name)
    lower.set_yticks([0.5, 2.5, 4.5], ["fault", "shutdown", "warn"])
    lower.set_xlabel("reading (one a millisecond, periodic on)")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


# ---------------------------------------------------------------- command line
def main():
    parser = argparse.ArgumentParser(description="datasheet curves from a sign-off run")
    parser.add_argument("label", help="names the run, for example the commit and date")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "autoswapthermometer"))
    parser.add_argument("--accuracy", default=str(ROOT / "build" / "accuracy"),
                        help="the folder of a make accuracy run")
    parser.add_argument("--accuracy-label", default="make accuracy",
                        help="names the accuracy run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args()
    run = pathlib.Path(options.run)
    out = pathlib.Path(options.out)

    try:
        values = (run / "spec" / "values.csv").read_text()
        curves = trim_errors(values)
        parts = supply_parts((run / "spec" / "supply" / "tt" / "command.log").read_text(errors="replace"))
        inl = inl_curves(run / "spec" / "model_inl" / "tt")
        errors = accuracy_errors((pathlib.Path(options.accuracy) / "errors.csv").read_text())
        ramp = run_monitor_ramp(ROOT / "build" / "monitor_ramp")
    except (OSError, RuntimeError, FigureError) as problem:
        sys.exit(f"plots: {problem}")

    plot_trim(curves, out / "trim_error.png",
              f"Drawn by tsense/plots.py from {options.label}; transistors, "
              f"extracted sensor_front, capacitor_dac and comparator.")
    plot_supply(parts, out / "supply_current.png",
                f"Drawn by tsense/plots.py from {options.label}; transistors, controller priced by Liberty.")
    plot_inl(inl, out / "model_inl.png",
             f"Drawn by tsense/plots.py from model_inl at tt in {options.label}; model, "
             f"bit capacitances of the extracted layout.")
    plot_accuracy(errors, out / "accuracy.png",
                  f"Drawn by tsense/plots.py from {options.accuracy_label}; model, "
                  f"{sum(len(v) for v in errors.values())} readings.")
    settings = monitor_levels()
    plot_monitor(ramp, settings, out / "monitor_flags.png",
                 f"Drawn by tsense/plots.py from model/monitor_ramp.sv on the nominal model "
                 f"(python3 -m tsense.monitor_ramp); warn_level {settings['warn_level']} (120 C), "
                 f"shutdown_level {settings['shutdown_level']} (140 C), hysteresis "
                 f"{settings['hysteresis']}, persist 2, untrimmed conversion.")


if __name__ == "__main__":
    main()
