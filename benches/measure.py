"""Figures from the data files that the benches write with ngspice's wrdata."""

import argparse
import math
import os
import re
import sys

# one field as wrdata prints it, e.g. -1.58489319e-10
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
NON_FINITE = {"nan", "inf", "infinity"}
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MeasureError(Exception):
    pass


# data files

def data_path(name):
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", ""), name)


def read_lines(name):
    path = data_path(name)
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{name}: cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{name}: not a text file") from None


def parse_number(token, where):
    if NUMBER.fullmatch(token):
        value = float(token)
        if math.isfinite(value):
            return value
        raise MeasureError(f"{where}: non-finite number {token!r}")
    if token.lstrip("+-").lower() in NON_FINITE:
        raise MeasureError(f"{where}: non-finite number {token!r}")
    raise MeasureError(f"{where}: unparsable field {token!r}")


class Table:
    """A wrdata file written with wr_vecnames and wr_singlescale.

    The first line names the columns and every further line holds one number
    per column. Anything else, a blank line or a second header left by
    appendwrite included, is refused rather than skipped.
    """

    def __init__(self, name):
        self.name = name
        lines = read_lines(name)
        if not lines or not lines[0].split():
            raise MeasureError(f"{name}: no header line")
        self.names = lines[0].split()
        for column in self.names:
            if NUMBER.fullmatch(column) or column.lstrip("+-").lower() in NON_FINITE:
                raise MeasureError(f"{name}: line 1 holds numbers, not column names (set wr_vecnames)")
        repeated = sorted({column for column in self.names if self.names.count(column) > 1})
        if repeated:
            # a complex vector or a missing wr_singlescale repeats a name
            raise MeasureError(f"{name}: column names repeated: {' '.join(repeated)}")
        self.rows = []
        for number, line in enumerate(lines[1:], start=2):
            where = f"{name}: line {number}"
            fields = line.split()
            if len(fields) != len(self.names):
                raise MeasureError(f"{where}: {len(fields)} fields where the header names {len(self.names)}")
            self.rows.append([parse_number(field, where) for field in fields])
        if not self.rows:
            raise MeasureError(f"{name}: no rows of data")

    def column(self, column):
        if column not in self.names:
            raise MeasureError(f"{self.name}: no column {column!r} (columns: {' '.join(self.names)})")
        index = self.names.index(column)
        return [row[index] for row in self.rows]


def check_figure_name(name):
    if not FIGURE_NAME.fullmatch(name):
        raise MeasureError(f"figure name {name!r} is not a plain identifier")
    return name


# fit

def line_fit(currents, outputs, name="data"):
    """Slope in mV/decade and largest distance from the line in mV."""
    if len(currents) < 3:
        raise MeasureError(f"{name}: {len(currents)} points, the fit needs at least 3")
    for current in currents:
        if current <= 0:
            raise MeasureError(f"{name}: current {current:g} A is not positive")
    decades = [math.log10(current) for current in currents]
    count = len(decades)
    mean_x = math.fsum(decades) / count
    mean_y = math.fsum(outputs) / count
    sum_xx = math.fsum((x - mean_x) ** 2 for x in decades)
    sum_xy = math.fsum((x - mean_x) * (y - mean_y) for x, y in zip(decades, outputs))
    if sum_xx <= 0:
        raise MeasureError(f"{name}: every point has the same current")
    slope = sum_xy / sum_xx
    deviation = max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(decades, outputs))
    return 1e3 * slope, 1e3 * deviation


def run_fit(arguments):
    slope_name = check_figure_name(arguments.slope_name)
    deviation_name = check_figure_name(arguments.deviation_name)
    figures = []
    for name in arguments.files:
        table = Table(name)
        slope, deviation = line_fit(table.column("current"), table.column("output"), name)
        figures += [(slope_name, slope), (deviation_name, deviation)]
    return figures


# margin

def phase_margin(frequencies, real_parts, imaginary_parts, name="data"):
    """Phase margin in degrees of a loop gain T with the loop's inversion removed."""
    if len(frequencies) < 2:
        raise MeasureError(f"{name}: {len(frequencies)} rows, the margin needs at least 2")
    for lower, upper in zip(frequencies, frequencies[1:]):
        if not 0 < lower < upper:
            raise MeasureError(f"{name}: frequencies must be positive and rising")
    magnitudes = [math.hypot(re_part, im_part) for re_part, im_part in zip(real_parts, imaginary_parts)]
    if magnitudes[0] <= 1:
        raise MeasureError(f"{name}: |T| is {magnitudes[0]:.4g} at the lowest frequency, not above 1")
    crossing = next((index for index, magnitude in enumerate(magnitudes) if magnitude <= 1), None)
    if crossing is None:
        raise MeasureError(f"{name}: |T| never falls through 1 (last {magnitudes[-1]:.4g})")
    angles = [math.degrees(math.atan2(im_part, re_part)) for re_part, im_part in zip(real_parts, imaginary_parts)]
    if not -90 < angles[0] < 90:
        raise MeasureError(f"{name}: angle of T is {angles[0]:.1f} deg at the lowest frequency, "
                           "outside (-90, 90): is the loop's inversion removed?")

    # unwrap from the lowest frequency up to the crossing
    unwrapped = [angles[0]]
    for index in range(1, crossing + 1):
        step = angles[index] - angles[index - 1]
        step -= 360 * math.floor((step + 180) / 360)
        # Near half a turn the direction of the step is a guess.
        if abs(step) > 120:
            raise MeasureError(f"{name}: angle of T moves {step:.0f} deg between "
                               f"{frequencies[index - 1]:.4g} and {frequencies[index]:.4g} Hz, too coarse to unwrap")
        unwrapped.append(unwrapped[-1] + step)

    above, below = magnitudes[crossing - 1], magnitudes[crossing]
    if below == 1:
        fraction = 1.0
    elif below == 0:
        raise MeasureError(f"{name}: |T| is zero at {frequencies[crossing]:.4g} Hz")
    else:
        # linear in log |T| against log f, so the same fraction holds for both
        fraction = math.log(above) / (math.log(above) - math.log(below))
    angle = unwrapped[crossing - 1] + fraction * (unwrapped[crossing] - unwrapped[crossing - 1])
    return 180 + angle


def operating_current(table):
    currents = table.column("current")
    first = currents[0]
    for current in currents:
        if abs(current - first) > 1e-9 * abs(first):
            raise MeasureError(f"{table.name}: column 'current' is not constant ({first:g} and {current:g})")
    return first


def run_margin(arguments):
    name = check_figure_name(arguments.name)
    worst = None
    for file_name in arguments.files:
        table = Table(file_name)
        margin = phase_margin(table.column("frequency"), table.column("loop_real"),
                              table.column("loop_imag"), file_name)
        current = operating_current(table)
        if worst is None or margin < worst[0]:
            worst = (margin, current)
    return [(f"{name}_margin_deg", worst[0]), (f"{name}_current_a", worst[1])]


# settle

def settling_time(times, signal, start, band, name="data"):
    """Microseconds from start to the last sample outside band of the final value."""
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError(f"{name}: time falls from {earlier:g} to {later:g} s")
    if not times[0] <= start <= times[-1]:
        raise MeasureError(f"{name}: start {start:g} s lies outside the record, {times[0]:g} to {times[-1]:g} s")
    after = [index for index, time in enumerate(times) if time >= start]
    if len(after) < 2:
        raise MeasureError(f"{name}: {len(after)} samples at or after start, at least 2 needed")
    final = signal[-1]
    outside = [index for index in after if abs(signal[index] - final) > band]
    if not outside:
        return 0.0
    return 1e6 * (times[outside[-1]] - start)


def run_settle(arguments):
    name = check_figure_name(arguments.name)
    if (arguments.band is None) == (arguments.fraction is None):
        raise MeasureError("give exactly one of --band and --fraction")
    for option, value in (("--start", arguments.start), ("--band", arguments.band),
                          ("--fraction", arguments.fraction), ("--least", arguments.least)):
        if value is not None and not math.isfinite(value):
            raise MeasureError(f"{option} {value} is not finite")
    for option, value in (("--band", arguments.band), ("--fraction", arguments.fraction)):
        if value is not None and value <= 0:
            raise MeasureError(f"{option} {value:g} is not positive")
    table = Table(arguments.file)
    signal = table.column(arguments.signal)
    final = signal[-1]
    # A signal that never came up has no band to settle into, so it is refused, not timed.
    if arguments.least is not None and abs(final) < arguments.least:
        raise MeasureError(f"{arguments.file}: final value {final:g} is below --least {arguments.least:g}")
    band = arguments.band if arguments.band is not None else arguments.fraction * abs(final)
    if band <= 0:
        raise MeasureError(f"{arguments.file}: final value {final:g} gives no band")
    settle = settling_time(table.column(arguments.time), signal, arguments.start, band, arguments.file)
    return [(name, settle)]


# step

def step_response(times, signal, start, stop, band, name="data"):
    """Settling time in us and the largest excursion past the final value in mV, for a step at start.

    The final value is the last sample at or before stop and the initial value the last sample at
    or before start. The excursion counts only the far side of the final value, below it after a
    fall and above it after a rise, and is zero when the signal never passes it.
    """
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError(f"{name}: time falls from {earlier:g} to {later:g} s")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"{name}: start {start:g} s and stop {stop:g} s do not lie in order inside "
                           f"the record, {times[0]:g} to {times[-1]:g} s")
    window = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(window) < 2:
        raise MeasureError(f"{name}: {len(window)} samples from start to stop, at least 2 needed")
    initial = signal[max(index for index, time in enumerate(times) if time <= start)]
    final = signal[window[-1]]
    # A step smaller than the band has no direction to judge the excursion by.
    if abs(final - initial) <= band:
        raise MeasureError(f"{name}: the signal moves {1e3 * (final - initial):.4g} mV from start to stop, "
                           f"not more than the band of {1e3 * band:.4g} mV")
    direction = 1.0 if final > initial else -1.0
    beyond = max(0.0, max(direction * (signal[index] - final) for index in window))
    settle = settling_time([times[index] for index in window], [signal[index] for index in window],
                           start, band, name)
    return settle, 1e3 * beyond


def run_step(arguments):
    name = check_figure_name(arguments.name)
    for option, value in (("--start", arguments.start), ("--stop", arguments.stop), ("--band", arguments.band)):
        if not math.isfinite(value):
            raise MeasureError(f"{option} {value} is not finite")
    if arguments.band <= 0:
        raise MeasureError(f"--band {arguments.band:g} is not positive")
    table = Table(arguments.file)
    settle, beyond = step_response(table.column(arguments.time), table.column(arguments.signal),
                                   arguments.start, arguments.stop, arguments.band, arguments.file)
    return [(f"{name}_settle_us", settle), (f"{name}_beyond_mv", beyond)]


# noise shares

def read_noise_totals(name, prefix):
    """Integrated noise by vector, from ngspice's 'print all' of the noise2 plot."""
    lines = read_lines(name)
    totals = {}
    repeated = set()
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        # Noise-source names of OSDI devices hold spaces, so the value is split off at the last ' = '.
        vector, equals, value = line.rpartition(" = ")
        vector = vector.strip()
        if not equals or not vector:
            raise MeasureError(f"{name}: line {number} is not 'name = value'")
        number_value = parse_number(value.strip(), f"{name}: line {number}")
        if vector in totals:
            # The PSP model lists its flicker source twice under one name. Only a device's
            # per-source vectors may repeat, which device_totals checks.
            repeated.add(vector)
            continue
        totals[vector] = number_value
    if prefix not in totals:
        raise MeasureError(f"{name}: no {prefix} vector")
    if prefix in repeated:
        raise MeasureError(f"{name}: {prefix} is listed twice")
    return totals, repeated


def device_totals(totals, prefix, repeated=()):
    """Each device's integrated noise, without the per-source vectors that follow its name."""
    names = [vector for vector in totals if vector.startswith(prefix + "_")]
    devices = {}
    for vector in names:
        if any(vector != other and vector.startswith(other + "_") for other in names):
            continue
        if vector in repeated:
            raise MeasureError(f"device vector {vector!r} is listed twice")
        # n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos becomes xafe.xblocks.xbias.xm1
        path = vector[len(prefix) + 1:]
        kind, dot, path = path.partition(".")
        instance, dot, _ = path.rpartition(".")
        if not kind or not instance:
            raise MeasureError(f"device vector {vector!r} names no instance")
        devices[instance] = devices.get(instance, 0.0) + totals[vector] ** 2
    return devices


def noise_shares(devices, total, groups):
    """Percent of the output noise power from each group of instance prefixes, and the rest."""
    if total <= 0:
        raise MeasureError(f"total noise {total:g} is not positive")
    power = math.fsum(devices.values())
    # The devices must account for the total, or the listing is not the whole circuit.
    if abs(power - total ** 2) > 0.01 * total ** 2:
        raise MeasureError(f"devices give {math.sqrt(power):.4g} rms against a total of {total:.4g}")
    shares = {group: 0.0 for group, _ in groups}
    shares["other"] = 0.0
    for instance, value in devices.items():
        owner = "other"
        for group, prefixes in groups:
            if any(instance == prefix or instance.startswith(prefix + ".") for prefix in prefixes):
                owner = group
                break
        shares[owner] += 100 * value / total ** 2
    return shares


def run_shares(arguments):
    groups = []
    for text in arguments.group:
        group, equals, prefixes = text.partition("=")
        if not equals or not prefixes:
            raise MeasureError(f"--group {text!r} is not NAME=PREFIX[,PREFIX]")
        prefixes = [prefix for prefix in prefixes.split(",") if prefix]
        if not prefixes:
            raise MeasureError(f"--group {text!r} names no prefix")
        groups.append((check_figure_name(group), prefixes))
    if not groups:
        raise MeasureError("give at least one --group")
    totals, repeated = read_noise_totals(arguments.file, arguments.total)
    devices = device_totals(totals, arguments.total, repeated)
    shares = noise_shares(devices, totals[arguments.total], groups)
    if arguments.devices:
        # whole listing for a look, largest first
        ranked = sorted(devices.items(), key=lambda item: -item[1])
        with open(data_path(arguments.devices), "w", encoding="ascii") as handle:
            for instance, value in ranked:
                handle.write(f"{instance} {100 * value / totals[arguments.total] ** 2:.3f}\n")
    return [(check_figure_name(f"{arguments.name}_{group}_pct"), share) for group, share in shares.items()]


# command line

def parser():
    top = argparse.ArgumentParser(prog="measure.py", description=__doc__)
    commands = top.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="straight line of output against log10(current)")
    fit.add_argument("files", nargs="+", metavar="FILE")
    fit.add_argument("--slope-name", default="slope_mv_per_decade")
    fit.add_argument("--deviation-name", default="deviation_mv")
    fit.set_defaults(run=run_fit)

    margin = commands.add_parser("margin", help="worst phase margin over AC runs of a loop gain")
    margin.add_argument("files", nargs="+", metavar="FILE")
    margin.add_argument("--name", required=True)
    margin.set_defaults(run=run_margin)

    settle = commands.add_parser("settle", help="settling time of a transient into a band")
    settle.add_argument("file", metavar="FILE")
    settle.add_argument("--signal", required=True, metavar="COLUMN")
    settle.add_argument("--start", required=True, type=float, metavar="SECONDS")
    settle.add_argument("--band", type=float, metavar="VOLTS", help="absolute band around the final value")
    settle.add_argument("--fraction", type=float, help="band as a share of the final value")
    settle.add_argument("--least", type=float, help="smallest magnitude of the final value that counts as started")
    settle.add_argument("--name", required=True)
    settle.add_argument("--time", default="time", metavar="COLUMN")
    settle.set_defaults(run=run_settle)

    step = commands.add_parser("step", help="settling time and excursion past the final value after a step")
    step.add_argument("file", metavar="FILE")
    step.add_argument("--signal", required=True, metavar="COLUMN")
    step.add_argument("--start", required=True, type=float, metavar="SECONDS", help="time of the step")
    step.add_argument("--stop", required=True, type=float, metavar="SECONDS", help="end of the step's window")
    step.add_argument("--band", required=True, type=float, metavar="VOLTS", help="absolute band around the final value")
    step.add_argument("--name", required=True)
    step.add_argument("--time", default="time", metavar="COLUMN")
    step.set_defaults(run=run_step)

    shares = commands.add_parser("shares", help="shares of the output noise power by block")
    shares.add_argument("file", metavar="FILE")
    shares.add_argument("--total", default="onoise_total", metavar="VECTOR")
    shares.add_argument("--group", action="append", default=[], metavar="NAME=PREFIX[,PREFIX]")
    shares.add_argument("--name", required=True)
    shares.add_argument("--devices", metavar="FILE", help="write each instance's share here")
    shares.set_defaults(run=run_shares)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = arguments.run(arguments)
    except MeasureError as error:
        print(f"measure.py {arguments.command}: {error}", file=sys.stderr)
        return 1
    # all figures are computed before the first is printed
    for name, value in figures:
        if not math.isfinite(value):
            print(f"measure.py {arguments.command}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
