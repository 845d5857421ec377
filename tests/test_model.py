import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_corners  # noqa: E402
import model_parameters as mp  # noqa: E402

Error = mp.MeasureError

# a channel near typ: 76.8 mV/decade, 0.696 V at iref = 9.93 nA
SLOPE = 0.0768
IREF = 9.93e-9
LEVEL = 0.696


def close(value, rel=1e-6):
    """Relative tolerance alone, as pytest's default absolute one would pass any picoampere."""
    return pytest.approx(value, rel=rel, abs=0)


def decades(first, last, step):
    count = round((last - first) / step)
    return [10 ** (first + index * step) for index in range(count + 1)]


def log_output(currents, dark, slope=SLOPE, level=LEVEL, iref=IREF):
    return [level + slope * math.log10((current + dark) / iref) for current in currents]


def typical_parameters():
    values = dict.fromkeys(mp.PARAMETER_NAMES, 0.0)
    values.update(IREF=IREF, SLOPE_FACTOR=1.289, TEMPERATURE=27.0, DARK_CURRENT_85C=10e-12,
                  LEVEL_RATIO_FAST=0.58, LEVEL_RATIO_LOW_POWER=0.5795, BUFFER_OFFSET_FAST=5.6e-3,
                  BUFFER_OFFSET_LOW_POWER=7.3e-3, BUFFER_GAIN_FAST=0.976, BUFFER_GAIN_LOW_POWER=0.979,
                  BUFFER_TAU_FAST=56e-9, BUFFER_TAU_LOW_POWER=275e-9, BUFFER_SLEW_FAST=1.6e6,
                  BUFFER_SLEW_LOW_POWER=0.24e6, CAPACITANCE_FAST=0.257e-12, CAPACITANCE_LOW_POWER=0.221e-12,
                  REFERENCE_TAU=0.47e-6, RELEASE_DELAY=0.56e-6, RELEASE_SLEW_FAST=0.61e6,
                  RELEASE_SLEW_LOW_POWER=0.13e6, WAKE_CURRENT_FAST=80e-9, WAKE_CURRENT_LOW_POWER=26e-9)
    return values


# physics

def test_dark_current_halves_every_ten_degrees():
    assert mp.dark_current(85) == close(10e-12)
    assert mp.dark_current(75) == close(5e-12)
    assert mp.dark_current(27) == close(10e-12 * 2 ** -5.8)


def test_slope_factor_from_a_known_slope():
    assert mp.thermal_voltage(27) == close(0.025865, rel=1e-4)
    assert mp.slope_factor(0.0768, 27) == close(0.0768 / (0.025865 * math.log(10)), rel=1e-4)
    with pytest.raises(Error):
        mp.thermal_voltage(-300)


# interpolation and fits

def test_interpolate_in_either_order_and_only_inside():
    assert mp.interpolate(0.25, [0.0, 0.5, 1.0], [1.0, 2.0, 4.0]) == close(1.5)
    assert mp.interpolate(0.75, [1.0, 0.5, 0.0], [4.0, 2.0, 1.0]) == close(3.0)
    for xs in ([0.0, 0.5, 0.5], [0.0, 0.6, 0.5]):
        with pytest.raises(Error, match="monotonic"):
            mp.interpolate(0.2, xs, [1.0, 2.0, 3.0])
    with pytest.raises(Error, match="outside"):
        mp.interpolate(1.5, [0.0, 1.0], [0.0, 1.0])
    with pytest.raises(Error):
        mp.interpolate(0.5, [0.0, 1.0], [0.0])


def test_slope_and_level_of_a_known_log_line():
    dark = 0.18e-12
    currents = decades(-6, -11, -0.1)
    vlog = log_output(currents, dark)
    assert mp.slope(currents, vlog, dark) == close(SLOPE, rel=1e-9)
    assert mp.level_at(currents, vlog, dark, IREF) == pytest.approx(LEVEL, abs=1e-4)
    # a falling output is refused, so a swapped sign cannot pass
    with pytest.raises(Error, match="falls"):
        mp.slope(currents, [-value for value in vlog], dark)
    # the decades around 1 nA must be in the sweep
    with pytest.raises(Error, match="at least 3"):
        mp.slope(decades(-6, -7, -0.1), log_output(decades(-6, -7, -0.1), dark), dark)
    with pytest.raises(Error, match="not positive"):
        mp.slope([0.0] + currents, [0.5] + vlog, dark)


def test_photoreceptor_fit_finds_the_leakage_at_pd():
    dark = 10e-12
    currents = decades(-6, -11, -0.1)
    vlog = log_output(currents, dark + 7e-12)
    slope, level, leakage = mp.photoreceptor_fit(currents, vlog, dark, IREF)
    assert slope == close(SLOPE, rel=1e-4)
    assert level == pytest.approx(LEVEL, abs=1e-4)
    assert leakage == close(7e-12, rel=1e-2)
    # none when the line already holds, never below zero, and a given slope is kept
    assert mp.photoreceptor_fit(currents, log_output(currents, dark), dark, IREF)[2] == pytest.approx(0, abs=1e-15)
    assert mp.photoreceptor_fit(currents, log_output(currents, 0.0), dark, IREF)[2] == 0.0
    assert mp.photoreceptor_fit(currents, vlog, dark, IREF, 0.07)[0] == 0.07


def test_pole_capacitance_of_a_known_pole():
    # tau = C n Ut / I, with n Ut = S / ln 10
    capacitance = 0.25e-12
    tau = capacitance * SLOPE / (math.log(10) * 1e-9)
    assert mp.pole_capacitance(1e-9, 1 / (2 * math.pi * tau), SLOPE) == close(capacitance, rel=1e-9)
    assert mp.pole_time_constant(1 / (2 * math.pi * 56e-9)) == close(56e-9)
    with pytest.raises(Error):
        mp.pole_capacitance(1e-9, -1.0, SLOPE)


def test_buffer_line_gives_offset_at_the_centre_and_gain():
    inputs = [1.0 - 0.005 * index for index in range(161)]
    offsets = [0.010 - 0.024 * (x - 0.6) for x in inputs]
    offset, gain = mp.buffer_line(inputs, offsets, 0.5, 0.7, 0.62)
    assert offset == close(0.010 - 0.024 * 0.02)
    assert gain == close(0.976)
    with pytest.raises(Error, match="empty"):
        mp.buffer_line(inputs, offsets, 0.7, 0.5, 0.62)
    with pytest.raises(Error, match="outside"):
        mp.buffer_line(inputs, offsets, 0.5, 0.7, 1.5)


# wake-up

def wake_record(glitch=True, peaks=((2.4e-6, 0.75),)):
    """en at 0.5 us, vmid with tau 0.5 us, ready at 1.1 us, vlog ramping to its peaks."""
    times = [index * 10e-9 for index in range(1201)]
    en = [1.2 if time > 0.5e-6 else 0.0 for time in times]
    vmid = [0.7 * (1 - math.exp(-(time - 0.5e-6) / 0.5e-6)) if time > 0.5e-6 else 0.0 for time in times]
    ready = [1.2 if time > 1.1e-6 else 0.0 for time in times]
    vlog = []
    for time in times:
        value = 0.0
        if time > 1.1e-6:
            value = 0.63
            for centre, height in peaks:
                value = max(value, 0.63 + (height - 0.63) * math.exp(-((time - centre) / 0.6e-6) ** 2))
            if time < min(centre for centre, _ in peaks):
                value = min(value, 0.3 + 0.5e6 * (time - 1.1e-6))
        if glitch and 1.12e-6 <= time <= 1.14e-6:
            value = 0.9
        vlog.append(value)
    return times, en, vlog, vmid, ready


def test_wake_up_of_a_known_record():
    record = mp.wake_up(*wake_record(), 1.2)
    assert record["enable"] == pytest.approx(0.5e-6, abs=10e-9)
    assert record["reference_tau"] == close(0.5e-6, rel=0.03)
    assert record["release"] == pytest.approx(1.1e-6, abs=10e-9)
    # the 20 ns spike at release is not the peak
    assert record["peak"] == pytest.approx(0.75, abs=0.01)
    assert record["peak_time"] == pytest.approx(2.4e-6, abs=0.15e-6)


def test_broad_peak_picks_the_higher_of_two_in_either_order():
    for peaks in (((2.4e-6, 0.75), (6e-6, 0.70)), ((2.4e-6, 0.70), (6e-6, 0.75))):
        times, _, vlog, _, _ = wake_record(False, peaks)
        peak, when = mp.broad_peak(times, vlog, 1.1e-6, 0.2e-6)
        higher = max(peaks, key=lambda item: item[1])
        assert peak == pytest.approx(higher[1], abs=0.005)
        assert when == pytest.approx(higher[0], abs=0.15e-6)


def test_wake_up_refuses_an_unfinished_or_broken_record():
    times, en, vlog, vmid, ready = wake_record()
    with pytest.raises(Error, match="come down"):
        mp.wake_up(times[:200], en[:200], vlog[:200], vmid[:200], ready[:200], 1.2)
    with pytest.raises(Error, match="ready"):
        mp.wake_up(times, en, vlog, vmid, [0.0] * len(times), 1.2)
    with pytest.raises(Error, match="time falls"):
        mp.wake_up(times[::-1], en, vlog, vmid, ready, 1.2)


def test_wake_current_against_the_level_of_the_moment():
    # vmid fully settled: the peak 2 decades above iref's level means 100 iref
    assert mp.wake_current(LEVEL + 2 * SLOPE, 1.0, 0.0, LEVEL, 1e-9, IREF, SLOPE) == close(100 * IREF)
    # one time constant after enable the level is 0.632 of it
    lagging = mp.wake_current(LEVEL, 1e-6, 0.0, LEVEL, 1e-6, IREF, SLOPE)
    assert lagging == close(IREF * 10 ** (LEVEL * math.exp(-1) / SLOPE))


# errors

def test_conformity_picks_the_worst_in_either_order():
    currents = [1e-11, 1e-9, 1e-6]
    assert mp.conformity(currents, [0.5, 0.6, 0.7], [0.503, 0.6, 0.699]) == (close(0.003), 1e-11)
    assert mp.conformity(currents, [0.5, 0.6, 0.7], [0.501, 0.6, 0.696]) == (close(0.004), 1e-6)
    with pytest.raises(Error):
        mp.conformity(currents, [0.5, 0.6], [0.5, 0.6, 0.7])
    with pytest.raises(Error):
        mp.conformity([], [], [])


def test_point_at_needs_the_grid_point():
    assert mp.point_at([1e-9 * (1 + 1e-9), 1e-8], [0.6, 0.7], 1e-9) == 0.6
    with pytest.raises(Error, match="no point"):
        mp.point_at([1.1e-9, 1e-8], [0.6, 0.7], 1e-9)


def test_error_terms_add_up_with_their_signs():
    transistor = {"vout": 0.627, "vlog": 0.620, "vmid": 0.6956}
    terms = mp.error_terms(0.6281, 0.6202, 0.6280, 0.6950, transistor)
    assert terms["reference"] == close(-0.0006)
    assert terms["photoreceptor"] == close((0.6202 - 0.6950) - (0.620 - 0.6956))
    assert terms["buffer"] == close((0.6280 - 0.6202) - 0.007)
    assert terms["solver"] == close(0.0001)
    assert sum(terms.values()) == close(0.6281 - 0.627)


def test_settled_model_equation():
    vlog = mp.model_vlog(1e-9, 0.0, LEVEL, 1e-8, SLOPE)
    assert vlog == close(LEVEL - SLOPE)
    assert mp.model_vout(vlog, LEVEL, 0.005, 0.98) == close(LEVEL + 0.005 - 0.98 * SLOPE)


# testbench output

def test_model_output_is_read_by_mode():
    lines = ["VCD info: nothing", "transfer 1 1.000000e-09 0.627100000", "transfer 0 1.000000e-09 0.628300000",
             "wake 1 0.000000e+00 0.000000000", "wake 0 5.000000e-08 0.010000000", "done"]
    transfer, wake = mp.read_model_output(lines)
    assert transfer[1] == [(1e-9, 0.6271)]
    assert transfer[0] == [(1e-9, 0.6283)]
    assert wake[0] == [(5e-8, 0.01)]


@pytest.mark.parametrize("lines, words", [
    (["transfer 1 1e-9 0.6x", "transfer 0 1e-9 0.6", "wake 1 0 0", "wake 0 0 0"], "unparsable"),
    (["transfer 2 1e-9 0.6", "transfer 0 1e-9 0.6", "wake 1 0 0", "wake 0 0 0"], "mode"),
    (["transfer 1 1e-9", "transfer 0 1e-9 0.6", "wake 1 0 0", "wake 0 0 0"], "mode"),
    (["transfer 1 1e-9 0.6", "wake 1 0 0", "wake 0 0 0"], "low-power"),
    (["transfer 1 1e-9 0.6", "transfer 0 1e-9 0.6", "wake 0 0 0"], "wake-up"),
])
def test_model_output_refuses_garbled_or_missing_lines(lines, words):
    with pytest.raises(Error, match=words):
        mp.read_model_output(lines)


# parameter files and the corner include

def test_parameter_file_round_trip_and_refusals():
    parameters = typical_parameters()
    text = mp.write_parameter_file(parameters)
    assert mp.read_parameter_file(text) == close(parameters)
    with pytest.raises(Error, match="missing"):
        mp.read_parameter_file("IREF = 1e-8\n")
    with pytest.raises(Error, match="twice"):
        mp.read_parameter_file(text + "IREF = 1e-8\n")
    with pytest.raises(Error, match="not a parameter"):
        mp.read_parameter_file(text + "SPEED = 1\n")
    with pytest.raises(Error, match="NAME = value"):
        mp.read_parameter_file(text + "IREF 1e-8\n")
    with pytest.raises(Error):
        mp.read_parameter_file(text.replace("9.930000e-09", "nan"))


def test_override_list_holds_every_parameter_once():
    text = mp.override_list(typical_parameters())
    for name in mp.PARAMETER_NAMES:
        assert text.count(f".{name}(") == 1
    assert ".IREF(9.930000e-09)" in text
    with pytest.raises(Error, match="missing"):
        mp.override_list({"IREF": 1e-8})
    with pytest.raises(Error, match="finite"):
        mp.override_list(dict(typical_parameters(), IREF=math.inf))


def corner_list():
    return [("typ", "tt", 1.2, 27.0), ("ss_cold", "ss", 1.08, 0.0)]


def test_corners_file_has_one_macro_a_corner():
    cold = dict(typical_parameters(), TEMPERATURE=0.0)
    text = mp.corners_file(corner_list(), {"typ": typical_parameters(), "ss_cold": cold})
    assert text.startswith("// Generated by make model-parameters")
    assert text.count("`define LOGSENSE_AFE_TYP #(") == 1
    assert text.count("`define LOGSENSE_AFE_SS_COLD #(") == 1
    with pytest.raises(Error, match="no model parameters for ss_cold"):
        mp.corners_file(corner_list(), {"typ": typical_parameters()})
    with pytest.raises(Error, match="0 C"):
        mp.corners_file(corner_list(), {"typ": typical_parameters(), "ss_cold": typical_parameters()})


def test_corner_script_writes_nothing_when_a_run_is_missing(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n'
                      '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.08\ntemp = 0\n')
    (tmp_path / "runs" / "typ").mkdir(parents=True)
    (tmp_path / "runs" / "typ" / "model_parameters.txt").write_text(mp.write_parameter_file(typical_parameters()))
    output = tmp_path / "corners.svh"
    command = [sys.executable, str(ROOT / "benches" / "model_corners.py"), str(tmp_path / "runs"),
               "--limits", str(limits), "--output", str(output)]
    failed = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert failed.returncode != 0 and "ss_cold" in failed.stderr
    assert not output.exists()

    (tmp_path / "runs" / "ss_cold").mkdir()
    cold = dict(typical_parameters(), TEMPERATURE=0.0)
    (tmp_path / "runs" / "ss_cold" / "model_parameters.txt").write_text(mp.write_parameter_file(cold))
    passed = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert passed.returncode == 0, passed.stderr
    assert "LOGSENSE_AFE_SS_COLD" in output.read_text()
    assert model_corners.locked_corners(str(limits))[1] == ("ss_cold", "ss", 1.08, 0.0)


# the model itself in Icarus

MODEL_TESTBENCH = """
`timescale 1ns / 1ps
`include "logsense_afe_model_corners.svh"
module check;
    real vdda = 1.2, light = 1e-9, out, settled;
    logic en = 1'b0, mode = 1'b1;
    logsense_afe_model `LOGSENSE_AFE_TYP channel (.vdda(vdda), .photocurrent(light), .en(en), .mode(mode), .vout(out));
    initial begin
        #1000 en = 1'b1;
        #400000 $display("settled %.9f", out);
        settled = out;
        en = 1'b0;
        light = 1e-6;
        #50000 $display("held %.9f", out);
        light = 0.0;
        en = 1'b1;
        #20000 $display("dark %.9f", out);
        $finish;
    end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_model_settles_on_its_equation_and_holds(tmp_path):
    typ = typical_parameters()
    (tmp_path / "logsense_afe_model_corners.svh").write_text(
        mp.corners_file([("typ", "tt", 1.2, 27.0)], {"typ": typ}))
    (tmp_path / "check.sv").write_text(MODEL_TESTBENCH)
    executable = tmp_path / "check.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(tmp_path), "-o", str(executable),
                               str(ROOT / "rtl" / "logsense_afe_model.sv"), str(tmp_path / "check.sv")],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True, timeout=120)
    assert ran.returncode == 0, ran.stderr
    values = dict(line.split() for line in ran.stdout.splitlines() if line.split()[0] in ("settled", "held", "dark"))

    slope = typ["SLOPE_FACTOR"] * mp.thermal_voltage(27.0) * math.log(10)
    dark = mp.dark_current(27.0)
    centre = typ["LEVEL_RATIO_FAST"] * 1.2
    vlog = mp.model_vlog(1e-9, dark, centre, typ["IREF"], slope)
    expected = mp.model_vout(vlog, centre, typ["BUFFER_OFFSET_FAST"], typ["BUFFER_GAIN_FAST"])
    assert float(values["settled"]) == pytest.approx(expected, abs=1e-5)
    assert float(values["held"]) == float(values["settled"])
    # In the dark, 20 us after enable the output still reads far above the dark level, as the
    # feedback current left is about S C / (ln 10 t), near 0.4 nA.
    assert 0.56 < float(values["dark"]) < 0.62
