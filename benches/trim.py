"""Trim bench: the test procedure at 27 C and 1.20 V with this corner's process, then the
transfer at the corner's own temperature and supply with the codes it found."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import MeasureError, Table, line_fit  # noqa: E402
from model import BenchError, analog_top, environment, ngspice, spice_init, write  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("logsense_pr", "logsense_bias", "logsense_tc", "logsense_buf")

# target slope S0 and the ratiometric level, 0.58 vdda at 10 nA
SLOPE = 0.075
LEVEL_RATIO = 0.58
REFERENCE_CURRENT = 10e-9

# test conditions of the procedure
TRIM_TEMP = 27.0
TRIM_VDD = 1.20
LOW_CURRENT = 1e-9
HIGH_CURRENT = 100e-9

SLOPE_CODES = (0, 63)
LEVEL_CODES = (0, 31)
MID_SLOPE = 32
MID_LEVEL = 16

# the readings span 100 pA to 1 uA
RANGE = (100e-12, 1e-6)

# Options tried in turn until an operating point converges without ngspice's transient fallback,
# which leaves the loops unsettled. With the stage in the channel the first operating point of a
# sweep failed at a few corners and codes with each of them alone, and with none of them at all.
CONVERGENCE = (None, "gmin=1e-15", "noopiter", "pivtol=1e-15", "pivtol=1e-15 pivrel=1e-5")


# search

def interpolated_code(first, second, target, codes):
    """The code where the line through two (code, value) points reaches target, kept inside codes."""
    (code_a, value_a), (code_b, value_b) = first, second
    for value in (value_a, value_b, target):
        if not math.isfinite(value):
            raise BenchError(f"search: non-finite value {value!r}")
    if code_a == code_b or value_a == value_b:
        raise BenchError(f"search: codes {code_a} and {code_b} give no slope to interpolate")
    code = code_a + (target - value_a) * (code_b - code_a) / (value_b - value_a)
    return min(max(int(round(code)), codes[0]), codes[1])


def nearest_code(measured, target):
    """The measured code whose value lies nearest target, the lower code on a tie."""
    if not measured:
        raise BenchError("search: nothing measured")
    for code, value in measured.items():
        if not math.isfinite(value):
            raise BenchError(f"search: code {code} gave a non-finite value")
    return min(sorted(measured), key=lambda code: abs(measured[code] - target))


def search(measure, target, codes, first):
    """Code of a monotonic trim whose measured value lies nearest target.

    Two codes set a line, its crossing is measured, and neighbours are measured until the nearest
    code has both of its neighbours inside the range measured too."""
    measured = {}
    for code in first:
        measured[code] = measure(code)
    guess = interpolated_code(*[(code, measured[code]) for code in first], target, codes)
    for _ in range(codes[1] - codes[0] + 1):
        if guess not in measured:
            measured[guess] = measure(guess)
        best = nearest_code(measured, target)
        unknown = [code for code in (best - 1, best + 1) if codes[0] <= code <= codes[1] and code not in measured]
        if not unknown:
            return best, measured
        guess = unknown[0]
    raise BenchError("search: no code was settled")


# figures

def value_at(currents, outputs, current, name):
    """Output at one of the sweep's currents, found to within 1 %."""
    for point, output in zip(currents, outputs):
        if abs(point / current - 1) < 0.01:
            return output
    raise BenchError(f"{name}: the sweep has no point at {current:g} A")


def reading_error(currents, outputs, supply, name="data"):
    """Largest distance in decades from 0.58 vdda + S0 log10(I / 10 nA) over 100 pA to 1 uA."""
    worst = None
    for current, output, vdd in zip(currents, outputs, supply):
        if current <= 0:
            raise MeasureError(f"{name}: current {current:g} A is not positive")
        if RANGE[0] * 0.99 <= current <= RANGE[1] * 1.01:
            ideal = LEVEL_RATIO * vdd + SLOPE * math.log10(current / REFERENCE_CURRENT)
            error = abs(output - ideal) / SLOPE
            worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasureError(f"{name}: no point between 100 pA and 1 uA")
    return worst


def slope_error(currents, outputs, name="data"):
    """Distance of the fitted slope from S0, in percent."""
    inside = [(current, output) for current, output in zip(currents, outputs)
              if RANGE[0] * 0.99 <= current <= RANGE[1] * 1.01]
    slope, _ = line_fit([current for current, _ in inside], [output for _, output in inside], name)
    return 100 * abs(slope / (1e3 * SLOPE) - 1)


# runs

class Channel:
    """Transfer runs of the whole channel at given codes, temperature and supply."""

    def __init__(self, settings):
        self.settings = settings
        directory = settings["SIGNOFF_DIR"]
        spice_init(directory, settings["PDK_ROOT"])
        self.top = analog_top(directory, settings["SIGNOFF_NETLIST"], CELLS, "logsense_afe_corrected.spice",
                              "trim_afe.spice")
        with open(os.path.join(ROOT, "benches", "trim.sp"), encoding="ascii") as handle:
            self.title, self.body = handle.read().split("\n", 1)
        self.stdcells = os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                                     "sg13g2_stdcell.spice")

    def transfer(self, slope, level, fast, temp, vdd):
        name = f"trim_s{slope}_l{level}_{'fast' if fast else 'low_power'}_{temp:g}c_{vdd:g}v".replace(".", "p")
        data = name + ".dat"
        # The header's .temp and vdd are the corner's, and the lines after it set the run's own.
        lines = [self.title, f".include {self.settings['SIGNOFF_HEADER']}", f".temp {temp:g}",
                 f".param vdd={vdd:g}", f".include {self.settings['SIGNOFF_NETLIST']}",
                 f".include {self.top}", f".include {self.stdcells}"]
        for include in ("photodiode.spice", "driver.spice", "trim_pins.spice"):
            lines.append(f".include {ROOT}/benches/{include}")
        lines.append(f".param fast={fast} slope={slope} level={level}")
        body = self.body.replace("TRANSFER_FILE", data)
        failures = []
        for option in CONVERGENCE:
            text = "\n".join(lines + ([f".option {option}"] if option else [])) + "\n" + body + "\n.end\n"
            path = write(self.settings["SIGNOFF_DIR"], name + ".sp", text)
            try:
                ngspice(self.settings, path)
            except BenchError as error:
                failures.append(f"{option or 'default options'}: {error}")
                continue
            table = Table(os.path.join(self.settings["SIGNOFF_DIR"], data))
            return table.column("current"), table.column("output"), table.column("supply")
        raise BenchError("; ".join(failures))


def run(settings):
    channel = Channel(settings)

    # slope trim, 2 S0 between 1 nA and 100 nA
    def step(code):
        currents, outputs, _ = channel.transfer(code, MID_LEVEL, 1, TRIM_TEMP, TRIM_VDD)
        return (value_at(currents, outputs, HIGH_CURRENT, "trim") - value_at(currents, outputs, LOW_CURRENT, "trim"))

    slope_code, steps = search(step, 2 * SLOPE, (0, 63), SLOPE_CODES)

    # level trim, 0.58 vdda - S0 at 1 nA
    def level(code):
        currents, outputs, _ = channel.transfer(slope_code, code, 1, TRIM_TEMP, TRIM_VDD)
        return value_at(currents, outputs, LOW_CURRENT, "trim")

    level_code, levels = search(level, LEVEL_RATIO * TRIM_VDD - SLOPE, (0, 31), LEVEL_CODES)

    figures = [("slope_code", slope_code), ("level_code", level_code),
               ("trim_step_mv", 1e3 * steps[slope_code]), ("trim_level_mv", 1e3 * levels[level_code])]

    # the corner's own temperature and supply, trimmed and at mid-code
    temp, vdd = settings["SIGNOFF_TEMP"], settings["SIGNOFF_VDD"]
    for label, codes in (("", (slope_code, level_code)), ("untrimmed_", (MID_SLOPE, MID_LEVEL))):
        for mode, fast in (("fast", 1), ("low_power", 0)):
            currents, outputs, supply = channel.transfer(*codes, fast, temp, vdd)
            name = f"{label}{mode}"
            slope_figure = slope_error(currents, outputs, name)
            reading_figure = reading_error(currents, outputs, supply, name)
            figures += [(f"{label}slope_error_percent", slope_figure),
                        (f"{label}reading_error_decade", reading_figure)]
    return figures


def main():
    try:
        figures = run(environment())
    except (BenchError, MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"trim: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
