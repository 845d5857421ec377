"""Parameters of the channel's real-number model from block runs, and its errors against the transistors."""

import math
import re

from measure import MeasureError, parse_number

LN10 = math.log(10)
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# photocurrents that bound the slope fit and the point of the main figure
SLOPE_LOW = 100e-12
SLOPE_HIGH = 10e-9
MAIN_CURRENT = 1e-9

# order of the model's parameters in a SystemVerilog override list
PARAMETER_NAMES = (
    "IREF", "SLOPE_FACTOR", "TEMPERATURE", "DARK_CURRENT_85C", "LEAKAGE_FAST", "LEAKAGE_LOW_POWER",
    "LEVEL_RATIO_FAST", "LEVEL_RATIO_LOW_POWER",
    "BUFFER_OFFSET_FAST", "BUFFER_OFFSET_LOW_POWER", "BUFFER_GAIN_FAST", "BUFFER_GAIN_LOW_POWER",
    "BUFFER_TAU_FAST", "BUFFER_TAU_LOW_POWER", "BUFFER_SLEW_FAST", "BUFFER_SLEW_LOW_POWER",
    "CAPACITANCE_FAST", "CAPACITANCE_LOW_POWER", "REFERENCE_TAU", "RELEASE_DELAY",
    "RELEASE_SLEW_FAST", "RELEASE_SLEW_LOW_POWER", "WAKE_CURRENT_FAST", "WAKE_CURRENT_LOW_POWER",
)


# physics

def thermal_voltage(temperature):
    """kT/q in volts at a die temperature in C."""
    if temperature <= -273.15:
        raise MeasureError(f"temperature {temperature} C is not above absolute zero")
    return BOLTZMANN * (temperature + 273.15) / CHARGE


def dark_current(temperature, at_85c=10e-12):
    """Photodiode dark current, halving every 10 C below 85 C."""
    return at_85c * 2.0 ** ((temperature - 85.0) / 10.0)


def slope_factor(slope, temperature):
    """n from a slope in V/decade."""
    return slope / (thermal_voltage(temperature) * LN10)


# interpolation and fits

def interpolate(x, xs, ys, name="data"):
    """Linear interpolation in a strictly monotonic table, inside its range only."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError(f"{name}: needs at least 2 points of equal length, has {len(xs)} and {len(ys)}")
    if xs[0] > xs[-1]:
        xs, ys = xs[::-1], ys[::-1]
    for lower, upper in zip(xs, xs[1:]):
        if not lower < upper:
            raise MeasureError(f"{name}: abscissa is not strictly monotonic near {lower:g}")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{name}: {x:g} lies outside the table, {xs[0]:g} to {xs[-1]:g}")
    for index in range(1, len(xs)):
        if x <= xs[index]:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]


def line(xs, ys, name="data"):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 3:
        raise MeasureError(f"{name}: the line needs at least 3 points, has {min(len(xs), len(ys))}")
    count = len(xs)
    mean_x = math.fsum(xs) / count
    mean_y = math.fsum(ys) / count
    sum_xx = math.fsum((x - mean_x) ** 2 for x in xs)
    if sum_xx <= 0:
        raise MeasureError(f"{name}: every point has the same abscissa")
    slope = math.fsum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum_xx
    return slope, mean_y - slope * mean_x


def within(value, low, high):
    return low * (1 - 1e-6) <= value <= high * (1 + 1e-6)


# bias generator

def bias_at(pins, values, vref, name="bias"):
    """A column of the bias run at the iref pin voltage vref."""
    return interpolate(vref, pins, values, name)


# photoreceptor

def log_currents(currents, dark, name="photoreceptor"):
    for current in currents:
        if current <= 0:
            raise MeasureError(f"{name}: photocurrent {current:g} A is not positive")
    return [math.log10(current + dark) for current in currents]


def slope(currents, vlog, dark, name="photoreceptor"):
    """V/decade of vlog against the total current, fitted over the decades around 1 nA."""
    points = [(x, v) for current, x, v in zip(currents, log_currents(currents, dark, name), vlog)
              if within(current, SLOPE_LOW, SLOPE_HIGH)]
    result, _ = line([x for x, _ in points], [v for _, v in points], f"{name}: slope")
    if result <= 0:
        raise MeasureError(f"{name}: vlog falls with the photocurrent ({1e3 * result:.3g} mV/decade)")
    return result


def level_at(currents, vlog, dark, total, name="photoreceptor"):
    """vlog where the photocurrent and the dark current add up to total."""
    if total <= 0:
        raise MeasureError(f"{name}: total current {total:g} A is not positive")
    return interpolate(math.log10(total), log_currents(currents, dark, name), vlog, f"{name}: level")


def photoreceptor_fit(currents, vlog, dark, sink, slope_per_decade=None, name="photoreceptor"):
    """Slope, level at the sink current and leakage at pd besides the photodiode's dark current.

    The leakage is what the lowest photocurrent of the sweep needs to sit on the model's line, never
    below zero. Slope and level are taken again with it until the three agree. A slope that is given
    is kept.
    """
    lowest = min(range(len(currents)), key=lambda index: currents[index])
    leakage = 0.0
    for _ in range(5):
        result = slope_per_decade or slope(currents, vlog, dark + leakage, name)
        level = level_at(currents, vlog, dark + leakage, sink, name)
        total = sink * 10 ** ((vlog[lowest] - level) / result)
        leakage = max(0.0, total - currents[lowest] - dark)
    return result, level, leakage


def pole_capacitance(total, pole, slope_per_decade):
    """C of tau = C n Ut / I for a signal pole in Hz at the total current I."""
    if total <= 0 or pole <= 0 or slope_per_decade <= 0:
        raise MeasureError(f"pole capacitance needs positive current, pole and slope "
                           f"({total:g} A, {pole:g} Hz, {slope_per_decade:g} V/decade)")
    return LN10 * total / (2 * math.pi * pole * slope_per_decade)


# buffer

def buffer_line(inputs, offsets, low, high, centre, name="buffer"):
    """Offset at centre and gain of a follower, from out - in over inputs from low to high."""
    if not low < high:
        raise MeasureError(f"{name}: input range {low:g} to {high:g} V is empty")
    if not min(inputs) <= centre <= max(inputs):
        raise MeasureError(f"{name}: centre {centre:g} V lies outside the inputs, {min(inputs):g} to {max(inputs):g} V")
    points = [(x, y) for x, y in zip(inputs, offsets) if low <= x <= high]
    rise, intercept = line([x for x, _ in points], [y for _, y in points], f"{name}: offset line")
    return intercept + rise * centre, 1 + rise


def pole_time_constant(pole):
    if pole <= 0:
        raise MeasureError(f"pole {pole:g} Hz is not positive")
    return 1 / (2 * math.pi * pole)


# wake-up

def crossing(times, values, level, after=None, rising=True, name="data"):
    """First time after a given time at which values pass level in the given direction."""
    start = times[0] if after is None else after
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, now = values[index - 1], values[index]
        passed = before < level <= now if rising else before > level >= now
        if passed:
            fraction = (level - before) / (now - before)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    direction = "rises through" if rising else "falls through"
    raise MeasureError(f"{name}: never {direction} {level:g} after {start:g} s")


def check_times(times, name):
    if len(times) < 3:
        raise MeasureError(f"{name}: {len(times)} samples")
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise MeasureError(f"{name}: time falls from {earlier:g} to {later:g} s")


def wake_up(times, en, vlog, reference, ready, supply, name="wake-up"):
    """Enable time, reference time constant, release time, and the peak of vlog with its time."""
    check_times(times, name)
    enable = crossing(times, en, supply / 2, name=f"{name}: en")

    # reference as 1 - exp(-t / tau) from its 63 % and 95 % points
    final = reference[-1]
    if final <= 0:
        raise MeasureError(f"{name}: the reference ends at {final:g} V")
    early = crossing(times, reference, (1 - math.exp(-1)) * final, enable, name=f"{name}: reference")
    late = crossing(times, reference, 0.95 * final, enable, name=f"{name}: reference")
    reference_tau = (late - early) / (math.log(20) - 1)

    release = crossing(times, ready, supply / 2, enable, name=f"{name}: ready")
    peak, peak_time = broad_peak(times, vlog, release, GLITCH_WIDTH, name)
    if vlog[-1] > peak - 1e-3:
        raise MeasureError(f"{name}: vlog has not come down from its peak by the end of the record")
    return {"enable": enable, "reference_tau": reference_tau, "release": release,
            "peak": peak, "peak_time": peak_time}


# At release the amplifier's output stage kicks vlog up for some 30 ns before the loop takes it.
GLITCH_WIDTH = 0.2e-6


def broad_peak(times, values, start, width, name="data"):
    """Highest level that values hold for width around one time after start, and that time.

    Each sample is replaced by the least value within width/2 of it, so a spike narrower than
    width cannot set the peak.
    """
    check_times(times, name)
    best = None
    low = 0
    for index, time in enumerate(times):
        if time < start + width / 2 or time > times[-1] - width / 2:
            continue
        while times[low] < time - width / 2:
            low += 1
        high = index
        while high + 1 < len(times) and times[high + 1] <= time + width / 2:
            high += 1
        floor = min(values[low:high + 1])
        if best is None or floor > best[0]:
            best = (floor, time)
    if best is None:
        raise MeasureError(f"{name}: no sample lies {width / 2:g} s inside the record after {start:g} s")
    return best


def wake_current(peak, peak_time, enable, centre, reference_tau, iref, slope_per_decade):
    """Current of the feedback device at vlog's peak, against the reference's level at that time."""
    level = centre * (1 - math.exp(-(peak_time - enable) / reference_tau))
    return iref * 10 ** ((peak - level) / slope_per_decade)


# settled model and its errors

def model_vlog(current, dark, centre, iref, slope_per_decade):
    return centre + slope_per_decade * math.log10((current + dark) / iref)


def model_vout(vlog, centre, offset, gain):
    return centre + offset + gain * (vlog - centre)


def point_at(currents, values, current, name="channel"):
    """The value at a current of the grid, which must hold it."""
    for grid, value in zip(currents, values):
        if abs(grid - current) <= 1e-6 * current:
            return value
    raise MeasureError(f"{name}: no point at {current:g} A")


def conformity(currents, transistor, model, name="channel"):
    """Largest distance in volts of the model from the transistors, with its current."""
    if len(currents) != len(transistor) or len(currents) != len(model):
        raise MeasureError(f"{name}: {len(currents)} currents, {len(transistor)} transistor and "
                           f"{len(model)} model points")
    if not currents:
        raise MeasureError(f"{name}: no points")
    worst = None
    for current, measured, predicted in zip(currents, transistor, model):
        distance = abs(predicted - measured)
        if worst is None or distance > worst[0]:
            worst = (distance, current)
    return worst


def error_terms(model_output, formula_vlog, formula_output, vmid_model, transistor):
    """Signed terms, model less transistors, that add up to the model's error at one point.

    transistor holds the channel's vout, vlog and vmid at that point. The reference term is the
    bias generator's vmid, the photoreceptor term its vlog about vmid, the buffer term vout about
    vlog, and the solver term the simulated model against its own settled equation.
    """
    return {
        "reference": vmid_model - transistor["vmid"],
        "photoreceptor": (formula_vlog - vmid_model) - (transistor["vlog"] - transistor["vmid"]),
        "buffer": (formula_output - formula_vlog) - (transistor["vout"] - transistor["vlog"]),
        "solver": model_output - formula_output,
    }


# model output

MODEL_LINE = re.compile(r"(transfer|wake) (.*)")


def read_model_output(lines, name="model"):
    """Transfer points and wake-up records by mode (1 fast, 0 low power) from the model testbench."""
    transfer = {0: [], 1: []}
    wake = {0: [], 1: []}
    for number, line in enumerate(lines, start=1):
        where = f"{name}: line {number}"
        match = MODEL_LINE.fullmatch(line.strip())
        if not match:
            if line.lstrip().startswith(("transfer", "wake")):
                raise MeasureError(f"{where}: unparsable {line!r}")
            continue
        fields = match.group(2).split()
        if len(fields) != 3 or fields[0] not in ("0", "1"):
            raise MeasureError(f"{where}: a {match.group(1)} line needs a mode of 0 or 1 and two numbers")
        record = transfer if match.group(1) == "transfer" else wake
        record[int(fields[0])].append((parse_number(fields[1], where), parse_number(fields[2], where)))
    for kind, record in (("transfer", transfer), ("wake-up", wake)):
        for mode, points in record.items():
            if not points:
                raise MeasureError(f"{name}: no {kind} points in {'fast' if mode else 'low-power'} mode")
    return transfer, wake


# SystemVerilog parameters

def override_list(parameters):
    """#(.NAME(value), ...) in the model's order, one parameter a line, every parameter given and finite."""
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise MeasureError(f"parameters missing: {' '.join(missing)}")
    extra = sorted(set(parameters) - set(PARAMETER_NAMES))
    if extra:
        raise MeasureError(f"parameters unknown to the model: {' '.join(extra)}")
    items = []
    for name in PARAMETER_NAMES:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"parameter {name} is {value!r}, not a finite number")
        items.append(f"    .{name}({value:.6e})")
    return "#( \\\n" + ", \\\n".join(items) + ")"


def macro(name, parameters):
    if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
        raise MeasureError(f"macro name {name!r} is not an upper-case identifier")
    return f"`define {name} {override_list(parameters)}\n"


def corners_file(corners, runs):
    """The generated include: one macro a corner, LOGSENSE_AFE_ and the corner's name in capitals.

    corners lists (name, process, vdd, temperature) in the locked order and runs maps each name to
    its parameters. A corner without parameters, or parameters of a corner that is not locked, fail.
    """
    names = [corner[0] for corner in corners]
    missing = [name for name in names if name not in runs]
    if missing:
        raise MeasureError(f"no model parameters for {' '.join(missing)}")
    extra = sorted(set(runs) - set(names))
    if extra:
        raise MeasureError(f"model parameters for corners that are not locked: {' '.join(extra)}")
    if not corners:
        raise MeasureError("no corners")
    example, _, example_vdd, _ = corners[0]
    lines = ["// Generated by make model-parameters from the model bench's runs at each locked corner.",
             "// Drive vdda with the corner's supply, for example",
             f"// logsense_afe_model `LOGSENSE_AFE_{example.upper()} channel (.vdda({example_vdd:g}), ...).",
             "`ifndef LOGSENSE_AFE_MODEL_CORNERS_SVH",
             "`define LOGSENSE_AFE_MODEL_CORNERS_SVH", ""]
    for name, process, vdd, temperature in corners:
        parameters = runs[name]
        if parameters["TEMPERATURE"] != temperature:
            raise MeasureError(f"{name}: parameters taken at {parameters['TEMPERATURE']:g} C, the corner is at "
                               f"{temperature:g} C")
        lines.append(f"// {name}: {process}, {vdd:g} V, {temperature:g} C")
        lines.append(macro("LOGSENSE_AFE_" + name.upper(), parameters))
    lines.append("`endif")
    return "\n".join(lines) + "\n"


def read_parameter_file(text, name="parameters"):
    """NAME = value lines, every parameter of the model once."""
    parameters = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{name}: line {number}"
        fields = line.split("=")
        if len(fields) != 2:
            raise MeasureError(f"{where}: not NAME = value: {line!r}")
        key = fields[0].strip()
        if key not in PARAMETER_NAMES:
            raise MeasureError(f"{where}: {key!r} is not a parameter of the model")
        if key in parameters:
            raise MeasureError(f"{where}: {key} given twice")
        parameters[key] = parse_number(fields[1].strip(), where)
    missing = [key for key in PARAMETER_NAMES if key not in parameters]
    if missing:
        raise MeasureError(f"{name}: parameters missing: {' '.join(missing)}")
    return parameters


def write_parameter_file(parameters):
    override_list(parameters)
    return "".join(f"{name} = {parameters[name]:.6e}\n" for name in PARAMETER_NAMES)
