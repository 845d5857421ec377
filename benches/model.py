"""Model bench: the channel model's parameters from block runs at this corner, then the model in
Icarus against the whole channel on transistors."""

import math
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_parameters as parameters_from  # noqa: E402
from measure import MeasureError, Table, parse_number  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODES = (("fast", 1), ("low_power", 0))
CELLS = ("logsense_pr", "logsense_bias", "logsense_buf")

# iref pin voltage for the first guess of iref, inside the 0.4 to 0.8 V that vref spans
FIRST_VREF = 0.5

# wake-up check at 1 nA, read 20 clocks of the 1 MHz bench clock after en rises
WAKE_CHECK_CURRENT = 1e-9
WAKE_CHECK_DELAY = 20e-6

FALLBACK = "Transient op started"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {' '.join(missing)}")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            settings[name] = float(settings[name])
        except ValueError:
            raise BenchError(f"{name} is {os.environ[name]!r}, not a number") from None
    return settings


# decks

def write(directory, name, text):
    path = os.path.join(directory, name)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return path


def spice_init(directory, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, model + ".osdi")
        if not os.path.isfile(path):
            raise BenchError(f"no compiled model {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    write(directory, ".spiceinit", "\n".join(lines) + "\n")


def analog_top(directory, netlist, cells=CELLS, source="logsense_afe.spice", name="model_afe.spice"):
    """The analog top with its block includes left out, as the corner's netlist holds the blocks."""
    with open(netlist, encoding="ascii") as handle:
        defined = set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE))
    missing = [cell for cell in cells if cell not in defined]
    if missing:
        raise BenchError(f"{netlist} lacks {' '.join(missing)}")
    kept = []
    with open(os.path.join(ROOT, "circuits", source), encoding="ascii") as handle:
        for line in handle:
            include = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if include:
                cell = os.path.splitext(os.path.basename(include.group(1)))[0]
                if cell not in cells:
                    raise BenchError(f"{source} includes {include.group(1)}, which is not a cell of the bench")
                continue
            kept.append(line)
    return write(directory, name, "".join(kept))


def deck(settings, name, values=None, top=None):
    """benches/NAME.sp with the corner's models, the cells and the parameters under its title."""
    with open(os.path.join(ROOT, "benches", name + ".sp"), encoding="ascii") as handle:
        title, body = handle.read().split("\n", 1)
    stdcells = os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                            "sg13g2_stdcell.spice")
    lines = [title, f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    if top:
        lines.append(f".include {top}")
    lines += [f".include {stdcells}", f".include {ROOT}/benches/photodiode.spice",
              f".include {ROOT}/benches/driver.spice"]
    for key, value in (values or {}).items():
        lines.append(f".param {key}={value:.9e}")
    return write(settings["SIGNOFF_DIR"], name + ".sp", "\n".join(lines) + "\n" + body + "\n.end\n")


def ngspice(settings, path):
    directory = settings["SIGNOFF_DIR"]
    name = os.path.splitext(os.path.basename(path))[0]
    began = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True,
                                timeout=900)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past 15 minutes") from None
    log = result.stdout + result.stderr
    write(directory, name + ".log", log)
    problems = [line for line in log.splitlines()
                if line.lstrip().lower().startswith("error") or FALLBACK in line or "timestep too small" in line]
    if result.returncode != 0 or problems:
        shown = "\n".join(problems[:5]) or f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed, see {name}.log\n{shown}")
    print(f"model: {name} ran for {time.monotonic() - began:.1f} s", file=sys.stderr)
    return log


def echoed(log, name, deck_name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{deck_name}: {len(found)} lines '{name} = number' where one was expected")
    return parse_number(found[0], f"{deck_name}: {name}")


def table(settings, name):
    return Table(os.path.join(settings["SIGNOFF_DIR"], name))


# block runs

def bias_run(settings):
    ngspice(settings, deck(settings, "model_bias"))
    results = {}
    for mode, _ in MODES:
        data = table(settings, f"model_bias_{mode}.dat")
        ready = data.column("ready")
        if min(ready) < 0.9:
            raise BenchError(f"model_bias: ready is low in {mode} mode ({min(ready):.3g} of vdda)")
        results[mode] = data
    return results


def photoreceptor_run(settings, bias, dark):
    vdd = settings["SIGNOFF_VDD"]
    values, sinks = {}, {}
    for mode, _ in MODES:
        data = bias[mode]
        pins = data.column("pin")
        sinks[mode] = parameters_from.bias_at(pins, data.column("iref"), FIRST_VREF, "model_bias: iref")
        values[f"vmid_{mode}"] = vdd * parameters_from.bias_at(pins, data.column("vmid_ratio"), FIRST_VREF)
        values[f"iref_{mode}"] = sinks[mode]
        values[f"ib_pr_{mode}"] = parameters_from.bias_at(pins, data.column("ib_pr"), FIRST_VREF)
        values[f"ib_buf_{mode}"] = parameters_from.bias_at(pins, data.column("ib_buf"), FIRST_VREF)
    log = ngspice(settings, deck(settings, "model_photoreceptor", values))

    results = {}
    slope = None
    for mode, _ in MODES:
        data = table(settings, f"model_photoreceptor_{mode}.dat")
        currents, vlog = data.column("current"), data.column("vlog")
        vref = data.column("vref")
        # one slope for both modes, from the fast mode's run
        slope, level, leakage = parameters_from.photoreceptor_fit(currents, vlog, dark, sinks[mode], slope,
                                                                  f"model_photoreceptor {mode}")
        results[mode] = {
            "slope": slope,
            "level": level,
            "leakage": leakage,
            "vref": vref[len(vref) // 2],
            "pole": echoed(log, f"photoreceptor_pole_{mode}_hz", "model_photoreceptor"),
            "currents": currents,
            "vlog": vlog,
            "ib_buf": values[f"ib_buf_{mode}"],
        }
    return results


def buffer_run(settings, photoreceptor, dark):
    values = {}
    for mode, _ in MODES:
        values[f"ib_buf_{mode}"] = photoreceptor[mode]["ib_buf"]
        values[f"level_{mode}"] = photoreceptor[mode]["level"]
    log = ngspice(settings, deck(settings, "model_buffer", values))

    results = {}
    for mode, _ in MODES:
        data = table(settings, f"model_buffer_{mode}.dat")
        inputs = data.column(data.names[0])
        block = photoreceptor[mode]
        # the output range of the decades around 1 nA
        floor = dark + block["leakage"]
        low = parameters_from.level_at(block["currents"], block["vlog"], floor, parameters_from.SLOPE_LOW + floor)
        high = parameters_from.level_at(block["currents"], block["vlog"], floor, parameters_from.SLOPE_HIGH + floor)
        offset, gain = parameters_from.buffer_line(inputs, data.column("offset"), low, high, block["level"],
                                                   f"model_buffer {mode}")
        tail = parameters_from.interpolate(block["level"], inputs, data.column("tail"), f"model_buffer {mode}: tail")
        results[mode] = {
            "offset": offset,
            "gain": gain,
            "tau": parameters_from.pole_time_constant(echoed(log, f"buffer_pole_{mode}_hz", "model_buffer")),
            # 2 pF of ADC input and 10 fF of wire
            "slew": tail / 2.01e-12,
        }
    return results


def wake_up_run(settings, centres, iref, slope):
    ngspice(settings, deck(settings, "model_wake_up", top=settings["top"]))
    vdd = settings["SIGNOFF_VDD"]
    results = {}
    for mode, _ in MODES:
        data = table(settings, f"model_wake_up_{mode}.dat")
        record = parameters_from.wake_up(data.column(data.names[0]), data.column("en"), data.column("vlog"),
                                         data.column("reference"), data.column("ready"), vdd,
                                         f"model_wake_up {mode}")
        record["delay"] = record["release"] - record["enable"]
        record["slew"] = record["peak"] / (record["peak_time"] - record["release"])
        record["wake_current"] = parameters_from.wake_current(
            record["peak"], record["peak_time"], record["enable"], centres[mode], record["reference_tau"],
            iref, slope)
        results[mode] = record
    return results


# check runs

def channel_run(settings):
    ngspice(settings, deck(settings, "model_channel", top=settings["top"]))
    results = {}
    for mode, _ in MODES:
        data = table(settings, f"model_channel_{mode}.dat")
        results[mode] = {column: data.column(column) for column in ("current", "vout", "vlog", "vmid")}
        wake = table(settings, f"model_channel_wake_up_{mode}.dat")
        times = wake.column(wake.names[0])
        results[mode]["wake_time"] = times
        results[mode]["wake_vout"] = wake.column("vout")
        results[mode]["enable"] = parameters_from.crossing(times, wake.column("en"), settings["SIGNOFF_VDD"] / 2,
                                                           name=f"model_channel {mode}: en")
    return results


def icarus(settings, parameters, wake_start):
    directory = settings["SIGNOFF_DIR"]
    header = write(directory, "logsense_afe_model_parameters.svh",
                   "// Generated by benches/model.py from the block runs of this corner.\n"
                   + parameters_from.macro("LOGSENSE_AFE_MEASURED", parameters))
    executable = os.path.join(directory, "logsense_afe_model_tb.vvp")
    compile_command = [
        "iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "logsense_afe_model_tb", "-o", executable,
        f"-Plogsense_afe_model_tb.VDDA={settings['SIGNOFF_VDD']!r}",
        f"-Plogsense_afe_model_tb.WAKE_CURRENT={WAKE_CHECK_CURRENT!r}",
        f"-Plogsense_afe_model_tb.WAKE_START={wake_start!r}",
        header, os.path.join(ROOT, "rtl", "logsense_afe_model.sv"),
        os.path.join(ROOT, "tests", "rtl", "logsense_afe_model_tb.sv")]
    for command, log_name in ((compile_command, "icarus_compile.log"), (["vvp", "-n", executable], "icarus.log")):
        try:
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=600)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{command[0]} ran past 10 minutes") from None
        write(directory, log_name, result.stdout + result.stderr)
        if result.returncode != 0 or "warning" in (result.stdout + result.stderr).lower():
            raise BenchError(f"{command[0]} failed, see {log_name}\n{(result.stdout + result.stderr)[-2000:]}")
    return parameters_from.read_model_output(result.stdout.splitlines(), "icarus.log")


# figures

def assemble(settings, photoreceptor, iref, buffer, wake, dark):
    vdd, temperature = settings["SIGNOFF_VDD"], settings["SIGNOFF_TEMP"]
    slope = photoreceptor["fast"]["slope"]
    parameters = {
        "IREF": iref,
        "SLOPE_FACTOR": parameters_from.slope_factor(slope, temperature),
        "TEMPERATURE": temperature,
        "DARK_CURRENT_85C": 10e-12,
        "REFERENCE_TAU": wake["fast"]["reference_tau"],
        "RELEASE_DELAY": wake["fast"]["delay"],
    }
    for mode, _ in MODES:
        suffix = mode.upper()
        block = photoreceptor[mode]
        parameters[f"LEAKAGE_{suffix}"] = block["leakage"]
        parameters[f"LEVEL_RATIO_{suffix}"] = block["level"] / vdd
        parameters[f"BUFFER_OFFSET_{suffix}"] = buffer[mode]["offset"]
        parameters[f"BUFFER_GAIN_{suffix}"] = buffer[mode]["gain"]
        parameters[f"BUFFER_TAU_{suffix}"] = buffer[mode]["tau"]
        parameters[f"BUFFER_SLEW_{suffix}"] = buffer[mode]["slew"]
        parameters[f"CAPACITANCE_{suffix}"] = parameters_from.pole_capacitance(
            parameters_from.MAIN_CURRENT + dark + block["leakage"], block["pole"], slope)
        parameters[f"RELEASE_SLEW_{suffix}"] = wake[mode]["slew"]
        parameters[f"WAKE_CURRENT_{suffix}"] = wake[mode]["wake_current"]
    return parameters


def compare(mode, measured, transfer, wake_record, block, buffer, iref, vmid, dark):
    """The model against the whole channel in one mode: error at 1 nA with its terms, conformity, wake-up."""
    grid = [current for current, _ in transfer]
    outputs = [output for _, output in transfer]
    predicted = [parameters_from.point_at(grid, outputs, current, f"icarus {mode}") for current in measured["current"]]
    main = parameters_from.MAIN_CURRENT
    transistor = {key: parameters_from.point_at(measured["current"], measured[key], main, f"model_channel {mode}")
                  for key in ("vout", "vlog", "vmid")}
    formula_vlog = parameters_from.model_vlog(main, dark + block["leakage"], block["level"], iref, block["slope"])
    formula_output = parameters_from.model_vout(formula_vlog, block["level"], buffer["offset"], buffer["gain"])
    model_output = parameters_from.point_at(measured["current"], predicted, main, f"icarus {mode}")
    terms = parameters_from.error_terms(model_output, formula_vlog, formula_output, vmid, transistor)
    distance, where = parameters_from.conformity(measured["current"], measured["vout"], predicted, mode)

    figures = [("error_mv", 1e3 * abs(model_output - transistor["vout"])),
               (f"error_{mode}_signed_mv", 1e3 * (model_output - transistor["vout"]))]
    figures += [(f"error_{term}_{mode}_mv", 1e3 * value) for term, value in terms.items()]
    figures += [("conformity_mv", 1e3 * distance), (f"conformity_{mode}_current_a", where)]

    # wake-up at 1 nA, above the settled point of the same run
    read = measured["enable"] + WAKE_CHECK_DELAY
    settled = parameters_from.point_at(measured["current"], measured["vout"], WAKE_CHECK_CURRENT)
    woken = parameters_from.interpolate(read, measured["wake_time"], measured["wake_vout"],
                                        f"model_channel {mode}: wake-up")
    model_settled = parameters_from.point_at(measured["current"], predicted, WAKE_CHECK_CURRENT)
    model_woken = parameters_from.interpolate(read, [time for time, _ in wake_record],
                                              [value for _, value in wake_record], f"icarus {mode}: wake-up")
    figures += [(f"wake_up_{mode}_transistor_mv", 1e3 * (woken - settled)),
                (f"wake_up_{mode}_model_mv", 1e3 * (model_woken - model_settled))]
    return figures


def run(settings):
    directory = settings["SIGNOFF_DIR"]
    dark = parameters_from.dark_current(settings["SIGNOFF_TEMP"])
    spice_init(directory, settings["PDK_ROOT"])
    settings["top"] = analog_top(directory, settings["SIGNOFF_NETLIST"])

    # block runs
    bias = bias_run(settings)
    photoreceptor = photoreceptor_run(settings, bias, dark)
    pins = bias["fast"].column("pin")
    vref = photoreceptor["fast"]["vref"]
    iref = parameters_from.bias_at(pins, bias["fast"].column("iref"), vref, "model_bias: iref")
    vmid_ratio = parameters_from.bias_at(pins, bias["fast"].column("vmid_ratio"), vref)
    buffer = buffer_run(settings, photoreceptor, dark)
    centres = {mode: photoreceptor[mode]["level"] for mode, _ in MODES}
    wake = wake_up_run(settings, centres, iref, photoreceptor["fast"]["slope"])
    parameters = assemble(settings, photoreceptor, iref, buffer, wake, dark)

    # the model against the whole channel
    channel = channel_run(settings)
    transfer, wake_records = icarus(settings, parameters, channel["fast"]["enable"])
    figures = []
    for mode, flag in MODES:
        figures += compare(mode, channel[mode], transfer[flag], wake_records[flag], photoreceptor[mode],
                           buffer[mode], iref, vmid_ratio * settings["SIGNOFF_VDD"], dark)

    figures += [
        ("iref_na", 1e9 * iref),
        ("vmid_ratio", vmid_ratio),
        ("slope_mv_per_decade", 1e3 * photoreceptor["fast"]["slope"]),
        ("slope_factor", parameters["SLOPE_FACTOR"]),
        ("dark_current_pa", 1e12 * dark),
        ("reference_tau_us", 1e6 * parameters["REFERENCE_TAU"]),
        ("release_delay_us", 1e6 * parameters["RELEASE_DELAY"]),
    ]
    for mode, _ in MODES:
        suffix = mode.upper()
        figures += [
            (f"leakage_{mode}_pa", 1e12 * parameters[f"LEAKAGE_{suffix}"]),
            (f"level_ratio_{mode}", parameters[f"LEVEL_RATIO_{suffix}"]),
            (f"buffer_offset_{mode}_mv", 1e3 * parameters[f"BUFFER_OFFSET_{suffix}"]),
            (f"buffer_gain_{mode}", parameters[f"BUFFER_GAIN_{suffix}"]),
            (f"buffer_tau_{mode}_ns", 1e9 * parameters[f"BUFFER_TAU_{suffix}"]),
            (f"buffer_slew_{mode}_v_per_us", 1e-6 * parameters[f"BUFFER_SLEW_{suffix}"]),
            (f"photoreceptor_pole_{mode}_khz", 1e-3 * photoreceptor[mode]["pole"]),
            (f"capacitance_{mode}_pf", 1e12 * parameters[f"CAPACITANCE_{suffix}"]),
            (f"release_slew_{mode}_v_per_us", 1e-6 * parameters[f"RELEASE_SLEW_{suffix}"]),
            (f"wake_current_{mode}_na", 1e9 * parameters[f"WAKE_CURRENT_{suffix}"]),
        ]

    # kept for make model-parameters, and only from a run that got this far
    write(directory, "model_parameters.txt", parameters_from.write_parameter_file(parameters))
    return figures


def main():
    try:
        figures = run(environment())
    except (BenchError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
