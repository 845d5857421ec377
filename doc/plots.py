"""Datasheet plots of logsense from the runs that `make plots` leaves in build/signoff."""

import argparse
import csv
import importlib.util
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/datasheet.toml"
LOCKED_CORNERS = ["typ", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BANDWIDTH_CORNERS = ["typ", "ss_hot"]
NOISE_CORNERS = ["typ", "ff_hot"]
MODES = ["fast", "low_power"]
MODE_NAMES = {"fast": "fast", "low_power": "low-power"}
DRAWN_CELLS = ["logsense_pr", "logsense_bias", "logsense_buf"]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ENABLE_LINE = re.compile(r"enable_s = (\S+)")
CELL_COMMENT = re.compile(r"\* (\w+)(, extracted by \w+)?")

# plot size and look, small enough for the datasheet
FIGURE_SIZE = (6, 4)
DPI = 90
CORNER_COLOURS = {"typ": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
                  "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}

spec = importlib.util.spec_from_file_location("measure", ROOT / "benches" / "measure.py")
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


class PlotError(Exception):
    pass


# readers

def read_table(path, columns):
    """Columns of a wrdata file, by name, as lists of floats."""
    try:
        table = measure.Table(str(path))
        return {column: table.column(column) for column in columns}
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_values(path):
    """signoff's spec/values.csv as (row, where, value, unit) tuples."""
    try:
        with open(path, encoding="ascii", newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: not a values table ({error})") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise PlotError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}: line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = measure.parse_number(value, f"{path}: line {number}")
        except measure.MeasureError as error:
            raise PlotError(str(error)) from None
        values.append((row, where, number_value, unit))
    return values


def row_values(values, row, where, unit):
    """Every figure of one row at one corner, in the unit expected."""
    found = [(value, found_unit) for name, place, value, found_unit in values if name == row and place == where]
    if not found:
        raise PlotError(f"no figure of row {row} at {where}")
    for _, found_unit in found:
        if found_unit != unit:
            raise PlotError(f"row {row} at {where} is in {found_unit}, not {unit}")
    return [value for value, _ in found]


def read_enable_time(path):
    """Time of enable in seconds, from the wake-up deck's echo in its run.log."""
    try:
        lines = Path(path).read_text(encoding="ascii", errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}") from None
    found = [match.group(1) for match in map(ENABLE_LINE.fullmatch, lines) if match]
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} enable_s lines, 1 expected")
    try:
        return measure.parse_number(found[0], f"{path}: enable_s")
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def read_netlists(path):
    """Each cell of a run's cells.spice, 'extracted' or 'schematic', from signoff's comment above it."""
    try:
        lines = Path(path).read_text(encoding="ascii", errors="replace").splitlines()
    except OSError as error:
        raise PlotError(f"{path}: cannot read: {error.strerror}") from None
    netlists = {}
    for previous, line in zip(lines, lines[1:]):
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        cell = fields[1]
        comment = CELL_COMMENT.fullmatch(previous.strip())
        if not comment or comment.group(1) != cell:
            raise PlotError(f"{path}: no signoff comment above .subckt {cell}")
        netlists[cell] = "extracted" if comment.group(2) else "schematic"
    missing = [cell for cell in DRAWN_CELLS if cell not in netlists]
    if missing:
        raise PlotError(f"{path}: no subcircuit {' '.join(missing)}")
    return {cell: netlists[cell] for cell in DRAWN_CELLS}


def value_at(scale, values, point, name="data"):
    """The value at a grid point of the scale, which must hold it within 0.1 %."""
    for scale_value, value in zip(scale, values):
        if abs(scale_value - point) <= 1e-3 * abs(point):
            return value
    raise PlotError(f"{name}: no point at {point:g}")


def mode_difference(fast, low_power, name="transfer"):
    """Largest distance in mV between the two modes' outputs on one current grid."""
    if len(fast["current"]) != len(low_power["current"]):
        raise PlotError(f"{name}: the modes have {len(fast['current'])} and {len(low_power['current'])} points")
    for first, second in zip(fast["current"], low_power["current"]):
        if abs(first - second) > 1e-6 * abs(first):
            raise PlotError(f"{name}: the modes' currents differ ({first:g} and {second:g} A)")
    return 1e3 * max(abs(first - second) for first, second in zip(fast["output"], low_power["output"]))


# runs

def run_folder(runs, bench, corner):
    return Path(runs) / f"datasheet-{bench}-{corner}"


def bench_file(runs, bench, corner, name):
    return run_folder(runs, bench, corner) / "spec" / bench / corner / name


def run_values(runs, bench, corner):
    return read_values(run_folder(runs, bench, corner) / "spec" / "values.csv")


def netlist_words(runs, benches, corners):
    """One phrase for the netlists of the benches' runs, which must agree over benches and corners."""
    found = {(bench, corner): read_netlists(bench_file(runs, bench, corner, "cells.spice"))
             for bench in benches for corner in corners}
    first = found[(benches[0], corners[0])]
    for (bench, corner), netlists in found.items():
        if netlists != first:
            raise PlotError(f"the netlists of {bench} at {corner} differ from those of {benches[0]} at {corners[0]}")
    extracted = [cell for cell in DRAWN_CELLS if first[cell] == "extracted"]
    schematic = [cell for cell in DRAWN_CELLS if first[cell] == "schematic"]
    words = []
    if extracted:
        words.append(f"extracted {' and '.join(extracted)}")
    if schematic:
        words.append(f"schematic {' and '.join(schematic)}")
    return ", ".join(words)


def load(runs):
    """Everything that the plots draw, read and checked before any drawing."""
    data = {"transfer": {}, "bandwidth": {}, "noise": {}, "wake_up": {}}

    for corner in LOCKED_CORNERS:
        curves = {mode: read_table(bench_file(runs, "transfer", corner, f"transfer_{mode}.dat"),
                                   ["current", "output"]) for mode in MODES}
        slopes = row_values(run_values(runs, "transfer", corner), "log_slope", corner, "mV/decade")
        if len(slopes) != len(MODES):
            raise PlotError(f"log_slope at {corner}: {len(slopes)} figures, {len(MODES)} expected")
        data["transfer"][corner] = {"curves": curves, "slopes": slopes}
    data["transfer_netlists"] = netlist_words(runs, ["transfer"], LOCKED_CORNERS)

    for corner in BANDWIDTH_CORNERS:
        curves = {mode: read_table(bench_file(runs, "bandwidth_sweep", corner, f"bandwidth_{mode}.dat"),
                                   ["current", "bandwidth"]) for mode in MODES}
        values = run_values(runs, "bandwidth", corner)
        locked = {mode: row_values(values, f"bandwidth_{mode}", corner, "kHz") for mode in MODES}
        for mode, figures in locked.items():
            if len(figures) != 1:
                raise PlotError(f"bandwidth_{mode} at {corner}: {len(figures)} figures, 1 expected")
        data["bandwidth"][corner] = {"curves": curves, "locked": {mode: figures[0] for mode, figures in locked.items()}}
    data["bandwidth_netlists"] = netlist_words(runs, ["bandwidth_sweep", "bandwidth"], BANDWIDTH_CORNERS)

    for corner in NOISE_CORNERS:
        spectrum = read_table(bench_file(runs, "noise_density", corner, "noise_density.dat"),
                              ["frequency", "onoise_spectrum"])
        total = row_values(run_values(runs, "noise", corner), "output_noise", corner, "mV rms")
        if len(total) != 1:
            raise PlotError(f"output_noise at {corner}: {len(total)} figures, 1 expected")
        data["noise"][corner] = {"spectrum": spectrum, "total": total[0]}
    data["noise_netlists"] = netlist_words(runs, ["noise_density", "noise"], NOISE_CORNERS)

    for corner in LOCKED_CORNERS:
        record = read_table(bench_file(runs, "wake_up", corner, "wake_up.dat"),
                            ["time", "vout_after", "vmid_after"])
        enable = read_enable_time(bench_file(runs, "wake_up", corner, "run.log"))
        settle = row_values(run_values(runs, "wake_up", corner), "wake_up", corner, "us")
        if len(settle) != 1:
            raise PlotError(f"wake_up at {corner}: {len(settle)} figures, 1 expected")
        data["wake_up"][corner] = {"record": record, "enable": enable, "settle": settle[0]}
    data["wake_up_netlists"] = netlist_words(runs, ["wake_up"], LOCKED_CORNERS)
    return data


def figures(data):
    """The name = value figures that the datasheet quotes."""
    result = []
    for corner in LOCKED_CORNERS:
        curves = data["transfer"][corner]["curves"]
        result.append((f"transfer_{corner}_mode_difference_mv",
                       mode_difference(curves["fast"], curves["low_power"], f"transfer at {corner}")))
    for corner in BANDWIDTH_CORNERS:
        for mode in MODES:
            curve = data["bandwidth"][corner]["curves"][mode]
            for label, current in (("100p", 1e-10), ("1n", 1e-9), ("10n", 1e-8), ("100n", 1e-7), ("1u", 1e-6)):
                bandwidth = value_at(curve["current"], curve["bandwidth"], current, f"bandwidth_{mode} at {corner}")
                result.append((f"bandwidth_{mode}_{corner}_{label}_khz", bandwidth / 1e3))
    for corner in NOISE_CORNERS:
        spectrum = data["noise"][corner]["spectrum"]
        for label, frequency in (("1k", 1e3), ("100k", 1e5)):
            density = value_at(spectrum["frequency"], spectrum["onoise_spectrum"], frequency, f"noise at {corner}")
            result.append((f"noise_{corner}_{label}_uv_per_root_hz", density * 1e6))
        result.append((f"noise_{corner}_total_mv_rms", data["noise"][corner]["total"]))
    for corner in LOCKED_CORNERS:
        result.append((f"wake_up_{corner}_settle_us", data["wake_up"][corner]["settle"]))
    return result


# drawing

def caption(figure, benches, corners, netlists):
    text = f"{benches} of {CONFIG} at {' '.join(corners)}\nnetlists: {netlists}"
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Description": f"Generated by doc/plots.py (make plots) from {CONFIG}"})


def draw_transfer(pyplot, data, path):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in LOCKED_CORNERS:
        entry = data["transfer"][corner]
        slopes = entry["slopes"]
        label = f"{corner}, {min(slopes):.1f} to {max(slopes):.1f} mV/decade"
        fast, low_power = entry["curves"]["fast"], entry["curves"]["low_power"]
        axes.plot(fast["current"], fast["output"], "-", color=CORNER_COLOURS[corner], linewidth=1.2, label=label)
        axes.plot(low_power["current"], low_power["output"], "o", color=CORNER_COLOURS[corner],
                  markerfacecolor="none", markersize=4, markeredgewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlim(1e-10, 1e-6)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("vout (V)")
    axes.set_title("Transfer, fast mode as lines, low-power mode as circles", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    caption(figure, "transfer bench", LOCKED_CORNERS, data["transfer_netlists"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def draw_bandwidth(pyplot, data, path):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    colours = {"fast": "tab:blue", "low_power": "tab:green"}
    styles = {"typ": "-", "ss_hot": "--"}
    for corner in BANDWIDTH_CORNERS:
        entry = data["bandwidth"][corner]
        for mode in MODES:
            curve = entry["curves"][mode]
            axes.plot(curve["current"], [value / 1e3 for value in curve["bandwidth"]], styles[corner],
                      marker=".", markersize=4, color=colours[mode], linewidth=1.2,
                      label=f"{MODE_NAMES[mode]}, {corner}")
    locked = [data["bandwidth"][corner]["locked"][mode] for corner in BANDWIDTH_CORNERS for mode in MODES]
    axes.plot([1e-8] * len(locked), locked, "o", markerfacecolor="none", markeredgecolor="black", markersize=7,
              label="bandwidth bench, 10 nA")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(1e-10, 1e-6)
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("-3 dB frequency of vout (kHz)")
    axes.set_title("Bandwidth for a small photocurrent modulation", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    caption(figure, "bandwidth_sweep and bandwidth benches", BANDWIDTH_CORNERS, data["bandwidth_netlists"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def draw_noise(pyplot, data, path):
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for corner in NOISE_CORNERS:
        entry = data["noise"][corner]
        spectrum = entry["spectrum"]
        axes.plot(spectrum["frequency"], [value * 1e6 for value in spectrum["onoise_spectrum"]],
                  color=CORNER_COLOURS[corner], linewidth=1.2,
                  label=f"{corner}, {entry['total']:.2f} mV rms from 1 Hz to 1 MHz")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(1, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (\u00b5V/\u221aHz)")
    axes.set_title("Output noise at 10 nA, fast mode, shot noise included", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    caption(figure, "noise_density and noise benches", NOISE_CORNERS, data["noise_netlists"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def draw_wake_up(pyplot, data, path):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    for corner in LOCKED_CORNERS:
        entry = data["wake_up"][corner]
        record = entry["record"]
        times = [1e6 * (time - entry["enable"]) for time in record["time"]]
        colour = CORNER_COLOURS[corner]
        top.plot(times, record["vout_after"], color=colour, linewidth=1.2,
                 label=f"{corner}, {entry['settle']:.2f} us to 5 mV")
        bottom.plot(times, record["vmid_after"], color=colour, linewidth=1.2)
    top.set_xlim(-1, 12)
    top.set_ylabel("vout (V)")
    bottom.set_ylabel("vmid (V)")
    bottom.set_xlabel("time from enable (us)")
    top.set_title("Wake-up at 10 nA, fast mode, photodiode discharged", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=7, loc="lower right")
    caption(figure, "wake_up bench", LOCKED_CORNERS, data["wake_up_netlists"])
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, path)


def draw(data, output):
    # matplotlib only here, so the readers run without it
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    output = Path(output)
    for name, drawer in (("transfer", draw_transfer), ("bandwidth", draw_bandwidth),
                         ("noise", draw_noise), ("wake_up", draw_wake_up)):
        drawer(pyplot, data, output / f"datasheet_{name}.png")
        pyplot.close("all")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="plots.py", description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff", help="folder holding the datasheet-BENCH-CORNER runs")
    parser.add_argument("--output", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        data = load(arguments.runs)
        result = figures(data)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        if not math.isfinite(value):
            print(f"plots.py: {name} is not finite", file=sys.stderr)
            return 1
    draw(data, arguments.output)
    for name, value in result:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
