import cmath
import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "measure.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("measure", SCRIPT)
measure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(measure)


# helpers

def write_table(path, names, rows):
    """Same layout as wrdata with wr_vecnames and wr_singlescale."""
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(arguments, signoff_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    result = []
    for line in completed.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        result.append((name, float(value)))
    return result


def assert_fails(completed, words):
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert words in completed.stderr


# reader

def test_reader_takes_a_real_wrdata_file():
    # A diode (is=1e-14, n=1) fed 100 pA to 1 uA at five points a decade, 27 C,
    # written by ngspice 45 with wr_vecnames and wr_singlescale.
    table = measure.Table(str(CASES / "diode_transfer.dat"))
    assert table.names == ["v-sweep", "current", "output"]
    assert len(table.rows) == 21
    assert table.column("current")[0] == pytest.approx(1e-10, rel=1e-8)
    assert table.column("current")[-1] == pytest.approx(1e-6, rel=1e-8)
    assert table.column("output")[-1] == pytest.approx(0.476449367, rel=1e-9)
    assert table.column("v-sweep")[0] == -10


def test_fit_of_the_real_file_gives_the_diode_slope():
    # kT/q ln10 at 27 C is 59.56 mV/decade
    completed = run_script(["fit", "diode_transfer.dat"], CASES)
    (slope_name, slope), (deviation_name, deviation) = figures(completed)
    assert (slope_name, deviation_name) == ("slope_mv_per_decade", "deviation_mv")
    assert slope == pytest.approx(59.56, abs=0.05)
    assert 0 <= deviation < 0.1


def test_relative_names_without_signoff_dir_come_from_the_current_folder(tmp_path, monkeypatch):
    write_table(tmp_path / "here.dat", ["current", "output"], [[1e-9, 0.5], [1e-8, 0.6], [1e-7, 0.7]])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(tmp_path)
    assert measure.Table("here.dat").column("output") == [0.5, 0.6, 0.7]
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.Table("here.dat")
    assert len(measure.Table(str(tmp_path / "here.dat")).rows) == 3


GOOD_HEADER = " current         output         \n"
GOOD_ROW = " 1.00000000e-09  5.00000000e-01 \n"


@pytest.mark.parametrize("text, words", [
    ("", "no header"),
    (GOOD_HEADER, "no rows"),
    (GOOD_ROW + GOOD_ROW, "holds numbers"),
    (GOOD_HEADER + " 1.00000000e-09 \n", "1 fields"),
    (GOOD_HEADER + GOOD_ROW + " 1e-9 0.5 0.7\n", "line 3: 3 fields"),
    (GOOD_HEADER + " 1.00000000e-09  nan \n", "non-finite"),
    (GOOD_HEADER + " 1.00000000e-09  -nan \n", "non-finite"),
    (GOOD_HEADER + " 1.00000000e-09  inf \n", "non-finite"),
    (GOOD_HEADER + " 1.00000000e-09  1e999 \n", "non-finite"),
    (GOOD_HEADER + " 1.00000000e-09  5.0e-01x \n", "unparsable"),
    (GOOD_HEADER + " 1_0  5.0e-01 \n", "unparsable"),
    (GOOD_HEADER + GOOD_ROW + "\n" + GOOD_ROW, "line 3"),
    (GOOD_HEADER + GOOD_ROW + GOOD_HEADER + GOOD_ROW, "line 3"),
    (" frequency       t               t              \n 1.0e+03 1.0 0.0\n", "repeated"),
])
def test_reader_refuses_garbled_files(tmp_path, text, words):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=words):
        measure.Table(str(path))


def test_reader_refuses_a_missing_file_and_column(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.Table(str(tmp_path / "absent.dat"))
    table = measure.Table(str(CASES / "diode_transfer.dat"))
    with pytest.raises(measure.MeasureError, match="no column 'frequency'"):
        table.column("frequency")


# fit

DECADES = [-10, -9, -8, -7, -6]


def line_rows(slope, displaced_index, displacement):
    rows = []
    for index, decade in enumerate(DECADES):
        output = 0.4 + slope * (decade + 8)
        if index == displaced_index:
            output += displacement
        rows.append([10.0 ** decade, output])
    return rows


def test_fit_of_a_line_with_its_middle_point_displaced(tmp_path):
    # The middle point leaves the slope alone and sits 4 * (1 - 1/5) mV off the line.
    write_table(tmp_path / "line.dat", ["current", "output"], line_rows(-0.070, 2, 0.004))
    completed = run_script(["fit", "line.dat"], tmp_path)
    (slope_name, slope), (deviation_name, deviation) = figures(completed)
    assert slope_name == "slope_mv_per_decade"
    assert deviation_name == "deviation_mv"
    assert slope == pytest.approx(-70.0, abs=1e-4)
    assert deviation == pytest.approx(3.2, abs=1e-4)


def test_fit_of_a_line_with_its_last_point_displaced():
    # slope moves by 4 mV * 2 decades / 10 decades^2, residual 4 * (1 - 1/5 - 4/10) mV
    rows = line_rows(-0.070, 4, 0.004)
    slope, deviation = measure.line_fit([row[0] for row in rows], [row[1] for row in rows])
    assert slope == pytest.approx(-69.2, abs=1e-6)
    assert deviation == pytest.approx(1.6, abs=1e-6)


def test_fit_prints_each_file_in_the_order_given(tmp_path):
    write_table(tmp_path / "fast.dat", ["current", "output"], line_rows(0.080, 1, -0.004))
    write_table(tmp_path / "low_power.dat", ["current", "output"], line_rows(0.100, None, 0))
    completed = run_script(["fit", "low_power.dat", "fast.dat", "--slope-name", "slope",
                            "--deviation-name", "deviation"], tmp_path)
    result = figures(completed)
    assert [name for name, value in result] == ["slope", "deviation", "slope", "deviation"]
    # -4 mV at the second point tilts the line by +0.4 mV/decade and leaves 2.8 mV there
    assert [value for name, value in result] == pytest.approx([100.0, 0.0, 80.4, 2.8], abs=1e-4)


def test_fit_refuses_too_few_points_and_non_positive_currents(tmp_path):
    with pytest.raises(measure.MeasureError, match="at least 3"):
        measure.line_fit([1e-9, 1e-8], [0.5, 0.6])
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.line_fit([1e-9, 0.0, 1e-7], [0.5, 0.6, 0.7])
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.line_fit([1e-9, -1e-8, 1e-7], [0.5, 0.6, 0.7])
    with pytest.raises(measure.MeasureError, match="same current"):
        measure.line_fit([1e-9, 1e-9, 1e-9], [0.5, 0.6, 0.7])
    write_table(tmp_path / "two.dat", ["current", "output"], [[1e-9, 0.5], [1e-8, 0.6]])
    assert_fails(run_script(["fit", "two.dat"], tmp_path), "at least 3")


def test_fit_fails_without_a_figure_on_bad_input(tmp_path):
    write_table(tmp_path / "good.dat", ["current", "output"], line_rows(0.080, None, 0))
    write_table(tmp_path / "no_output.dat", ["current", "vout"], line_rows(0.080, None, 0))
    (tmp_path / "garbled.dat").write_text(GOOD_HEADER + GOOD_ROW + " 1.0e-08  0.6?? \n" + GOOD_ROW)
    assert_fails(run_script(["fit", "good.dat", "absent.dat"], tmp_path), "absent.dat")
    assert_fails(run_script(["fit", "good.dat", "no_output.dat"], tmp_path), "no column 'output'")
    assert_fails(run_script(["fit", "good.dat", "garbled.dat"], tmp_path), "line 3")


# margin

def loop_rows(gain, poles, current, sign=1, first=1.0, last=1e9, per_decade=20):
    rows = []
    count = round(per_decade * math.log10(last / first))
    for index in range(count + 1):
        frequency = first * 10 ** (index / per_decade)
        loop = sign * gain
        for pole in poles:
            loop /= 1 + 1j * frequency / pole
        rows.append([frequency, loop.real, loop.imag, current])
    return rows


LOOP_COLUMNS = ["frequency", "loop_real", "loop_imag", "current"]


def two_pole_margin(gain, first_pole, second_pole):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first_pole * second_pole) ** 2
    b = 1 / first_pole ** 2 + 1 / second_pole ** 2
    c = 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))


def test_margin_of_a_two_pole_loop(tmp_path):
    expected = two_pole_margin(1000, 1e3, 1.3e6)
    assert expected == pytest.approx(57.20, abs=0.01)
    write_table(tmp_path / "loop.dat", LOOP_COLUMNS, loop_rows(1000, [1e3, 1.3e6], 1e-9))
    completed = run_script(["margin", "loop.dat", "--name", "photoreceptor"], tmp_path)
    result = dict(figures(completed))
    assert list(result) == ["photoreceptor_margin_deg", "photoreceptor_current_a"]
    assert result["photoreceptor_margin_deg"] == pytest.approx(expected, abs=0.05)
    assert result["photoreceptor_current_a"] == pytest.approx(1e-9, rel=1e-6)


def test_margin_unwraps_past_half_a_turn():
    # Three equal poles and a gain of 27 cross at f/p = 2 sqrt(2), 3 atan(2 sqrt(2)) past zero.
    expected = 180 - 3 * math.degrees(math.atan(2 * math.sqrt(2)))
    assert expected == pytest.approx(-31.59, abs=0.01)
    rows = loop_rows(27, [1e5, 1e5, 1e5], 1e-8, per_decade=50)
    margin = measure.phase_margin(*([row[column] for row in rows] for column in range(3)))
    assert margin == pytest.approx(expected, abs=0.05)


def test_margin_takes_the_first_fall_through_one():
    # |T| of a loop with a resonant peak rises above 1 again after the first crossing
    def resonance(frequency):
        return 1 / (1 - (frequency / 1e3) ** 2 + 1j * frequency / 1e3 / 500)

    rows = []
    for index in range(121):
        frequency = 10 ** (index / 20)
        loop = 2 / (1 + 1j * frequency / 10) * resonance(frequency)
        rows.append([frequency, loop.real, loop.imag])
    assert max(math.hypot(row[1], row[2]) for row in rows[60:]) > 5
    margin = measure.phase_margin(*([row[column] for row in rows] for column in range(3)))
    # 2 / |1 + j f / 10| = 1 at 10 sqrt(3) Hz, where the resonance adds almost nothing
    crossing = 10 * math.sqrt(3)
    expected = 120 + math.degrees(cmath.phase(resonance(crossing)))
    assert margin == pytest.approx(expected, abs=0.1)
    assert margin == pytest.approx(120, abs=0.2)


@pytest.mark.parametrize("order", [["wide.dat", "narrow.dat"], ["narrow.dat", "wide.dat"]])
def test_margin_reports_the_worst_file_in_either_order(tmp_path, order):
    write_table(tmp_path / "wide.dat", LOOP_COLUMNS, loop_rows(1000, [1e3, 3e6], 1e-9))
    write_table(tmp_path / "narrow.dat", LOOP_COLUMNS, loop_rows(1000, [1e3, 0.8e6], 1e-6))
    completed = run_script(["margin", *order, "--name", "buffer"], tmp_path)
    result = dict(figures(completed))
    assert result["buffer_margin_deg"] == pytest.approx(two_pole_margin(1000, 1e3, 0.8e6), abs=0.05)
    assert result["buffer_current_a"] == pytest.approx(1e-6, rel=1e-6)


def test_margin_fails_without_a_figure_on_a_loop_that_never_crosses(tmp_path):
    write_table(tmp_path / "good.dat", LOOP_COLUMNS, loop_rows(1000, [1e3, 1.3e6], 1e-9))
    write_table(tmp_path / "flat.dat", LOOP_COLUMNS, loop_rows(1000, [1e3], 1e-8, last=1e5))
    assert_fails(run_script(["margin", "good.dat", "flat.dat", "--name", "loop"], tmp_path),
                 "never falls through 1")


@pytest.mark.parametrize("rows, words", [
    (loop_rows(0.5, [1e3], 1e-9), "lowest frequency, not above 1"),
    (loop_rows(1000, [1e3, 1e6], 1e-9, sign=-1), "outside (-90, 90)"),
    (loop_rows(1000, [1e3, 1e6], 1e-9)[:1], "at least 2"),
    (loop_rows(1000, [1e3, 1e6], 1e-9)[::-1], "positive and rising"),
    ([[1, 10, 0, 1e-9], [10, 0.5 * math.cos(math.radians(150)), -0.5 * math.sin(math.radians(150)), 1e-9]],
     "too coarse"),
])
def test_margin_refuses_loops_it_cannot_judge(tmp_path, rows, words):
    write_table(tmp_path / "loop.dat", LOOP_COLUMNS, rows)
    assert_fails(run_script(["margin", "loop.dat", "--name", "loop"], tmp_path), words)


def test_margin_fails_without_a_figure_on_bad_input(tmp_path):
    rows = loop_rows(1000, [1e3, 1.3e6], 1e-9)
    write_table(tmp_path / "good.dat", LOOP_COLUMNS, rows)
    write_table(tmp_path / "no_current.dat", LOOP_COLUMNS[:3], [row[:3] for row in rows])
    rows[5][3] = 2e-9
    write_table(tmp_path / "two_currents.dat", LOOP_COLUMNS, rows)
    text = (tmp_path / "good.dat").read_text().splitlines()
    text[7] = text[7].replace("e", "x", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(text) + "\n")
    assert_fails(run_script(["margin", "good.dat", "absent.dat", "--name", "loop"], tmp_path), "absent.dat")
    assert_fails(run_script(["margin", "good.dat", "no_current.dat", "--name", "loop"], tmp_path),
                 "no column 'current'")
    assert_fails(run_script(["margin", "good.dat", "two_currents.dat", "--name", "loop"], tmp_path),
                 "not constant")
    assert_fails(run_script(["margin", "good.dat", "garbled.dat", "--name", "loop"], tmp_path), "line 8")


# settle

def exponential_rows(start, initial, final, time_constant, end, step=10e-9):
    rows = []
    for index in range(round(end / step) + 1):
        time = index * step
        if time < start:
            value = initial
        else:
            value = final + (initial - final) * math.exp(-(time - start) / time_constant)
        rows.append([time, value])
    return rows


def test_settle_of_a_rising_exponential(tmp_path):
    # 2 us to within 5 mV of a 1 V step takes 2 us ln(200)
    expected = 2 * math.log(1 / 0.005)
    write_table(tmp_path / "wake.dat", ["time", "v(vout)"], exponential_rows(1e-6, 0.0, 1.0, 2e-6, 61e-6))
    completed = run_script(["settle", "wake.dat", "--signal", "v(vout)", "--start", "1e-6",
                            "--band", "0.005", "--name", "settle_us"], tmp_path)
    [(name, settle)] = figures(completed)
    assert name == "settle_us"
    # the last sample outside the band lies within one 10 ns step before the crossing
    assert expected - 0.011 < settle <= expected


def test_settle_of_a_falling_exponential_ignores_the_record_before_start():
    # 1 us from 1.0 V to 0.6 V within 2 mV takes 1 us ln(200), the same as the rising case
    rows = exponential_rows(3e-6, 1.0, 0.6, 1e-6, 40e-6)
    times, signal = [row[0] for row in rows], [row[1] for row in rows]
    assert measure.settling_time(times, signal, 3e-6, 0.002) == pytest.approx(math.log(200), abs=0.011)
    # starting later keeps the same crossing and drops the delay
    assert measure.settling_time(times, signal, 4e-6, 0.002) == pytest.approx(math.log(200) - 1, abs=0.011)
    # starting past the crossing finds nothing outside the band
    assert measure.settling_time(times, signal, 20e-6, 0.002) == 0


def test_settle_takes_its_time_column_by_name(tmp_path):
    rows = [[value, time] for time, value in exponential_rows(0, 1.2, 0.8, 1e-6, 20e-6)]
    write_table(tmp_path / "step.dat", ["vout", "t"], rows)
    completed = run_script(["settle", "step.dat", "--signal", "vout", "--time", "t", "--start", "0",
                            "--band", "0.004", "--name", "step_us"], tmp_path)
    assert figures(completed)[0][1] == pytest.approx(math.log(100), abs=0.011)


@pytest.mark.parametrize("arguments, words", [
    (["--start=-1e-6"], "outside the record"),
    (["--start", "30e-6"], "outside the record"),
    (["--start", "20e-6"], "1 samples at or after start"),
    (["--start", "1e-6", "--band", "0"], "not positive"),
    (["--start", "nan"], "not finite"),
    (["--start", "1e-6", "--signal", "v(pd)"], "no column 'v(pd)'"),
])
def test_settle_refuses_what_it_cannot_judge(tmp_path, arguments, words):
    write_table(tmp_path / "wake.dat", ["time", "v(vout)"], exponential_rows(1e-6, 0.0, 1.0, 2e-6, 20e-6))
    options = {"--signal": "v(vout)", "--band": "0.005", "--name": "settle_us"}
    command = ["settle", "wake.dat", *arguments]
    command += [item for option, value in options.items() if option not in arguments for item in (option, value)]
    assert_fails(run_script(command, tmp_path), words)


def test_settle_fails_without_a_figure_on_bad_input(tmp_path):
    write_table(tmp_path / "wake.dat", ["time", "v(vout)"], exponential_rows(1e-6, 0.0, 1.0, 2e-6, 20e-6))
    lines = (tmp_path / "wake.dat").read_text().splitlines()
    lines[100] = lines[100] + " 1.0"
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    options = ["--signal", "v(vout)", "--start", "1e-6", "--band", "0.005", "--name", "settle_us"]
    assert_fails(run_script(["settle", "absent.dat", *options], tmp_path), "absent.dat")
    assert_fails(run_script(["settle", "garbled.dat", *options], tmp_path), "line 101")
    assert_fails(run_script(["settle", "wake.dat", *options, "--time", "t"], tmp_path), "no column 't'")


def test_settle_with_a_band_relative_to_the_final_current(tmp_path):
    # 100 nA reached with a 0.5 us time constant, 5 % band: 0.5 us ln(20) after the 2 us start
    rows = exponential_rows(2e-6, 0.0, 100e-9, 0.5e-6, 30e-6)
    write_table(tmp_path / "core.dat", ["time", "current"], rows)
    command = ["settle", "core.dat", "--signal", "current", "--start", "2e-6", "--fraction", "0.05",
               "--least", "30e-9", "--name", "settle_us"]
    [(_, settle)] = figures(run_script(command, tmp_path))
    assert 0.5 * math.log(20) - 0.011 < settle <= 0.5 * math.log(20)
    # a current that settles to a negative value is judged on its magnitude
    write_table(tmp_path / "sunk.dat", ["time", "current"], [[time, -value] for time, value in rows])
    command[1] = "sunk.dat"
    [(_, settle)] = figures(run_script(command, tmp_path))
    assert 0.5 * math.log(20) - 0.011 < settle <= 0.5 * math.log(20)


def test_settle_refuses_a_current_that_never_started(tmp_path):
    rows = exponential_rows(2e-6, 0.0, 1e-12, 0.5e-6, 30e-6)
    write_table(tmp_path / "dead.dat", ["time", "current"], rows)
    command = ["settle", "dead.dat", "--signal", "current", "--start", "2e-6", "--fraction", "0.05",
               "--least", "30e-9", "--name", "settle_us"]
    assert_fails(run_script(command, tmp_path), "below --least")
    # both kinds of band, or neither, is a call the script cannot read
    assert_fails(run_script(command + ["--band", "0.001"], tmp_path), "exactly one")
    command[command.index("--fraction"):command.index("--fraction") + 2] = []
    assert_fails(run_script(command, tmp_path), "exactly one")


# step

def dimming_rows(start, initial, final, dip, ramp, time_constant, end, step=10e-9):
    """A level that ramps past final by dip over ramp, then recovers with time_constant."""
    rows = []
    for index in range(round(end / step) + 1):
        time = index * step
        if time < start:
            value = initial
        elif time < start + ramp:
            value = initial + (final - dip - initial) * (time - start) / ramp
        else:
            value = final - dip * math.exp(-(time - start - ramp) / time_constant)
        rows.append([time, value])
    return rows


def test_step_of_a_fall_that_undershoots(tmp_path):
    # 1.0 V to 0.6 V, 100 mV below it 1 us after the step, back within 5 mV after 2 us ln(20) more
    rows = dimming_rows(5e-6, 1.0, 0.6, 0.1, 1e-6, 2e-6, 60e-6)
    write_table(tmp_path / "light.dat", ["time", "vout"], rows)
    completed = run_script(["step", "light.dat", "--signal", "vout", "--start", "5e-6", "--stop", "60e-6",
                            "--band", "0.005", "--name", "dim"], tmp_path)
    (settle_name, settle), (beyond_name, beyond) = figures(completed)
    assert (settle_name, beyond_name) == ("dim_settle_us", "dim_beyond_mv")
    expected = 1 + 2 * math.log(20)
    assert expected - 0.011 < settle <= expected
    assert beyond == pytest.approx(100, abs=0.01)


def test_step_of_a_rise_that_overshoots_and_of_one_that_does_not():
    # the mirror image overshoots by the same 100 mV
    rows = dimming_rows(5e-6, 0.2, 0.6, -0.1, 1e-6, 2e-6, 60e-6)
    times, signal = [row[0] for row in rows], [row[1] for row in rows]
    settle, beyond = measure.step_response(times, signal, 5e-6, 60e-6, 0.005)
    assert beyond == pytest.approx(100, abs=0.01)
    # a rise that stops 40 mV short and creeps up never passes its final value
    rows = dimming_rows(5e-6, 0.2, 0.6, 0.04, 1e-6, 2e-6, 60e-6)
    signal = [row[1] for row in rows]
    settle, beyond = measure.step_response(times, signal, 5e-6, 60e-6, 0.005)
    assert beyond == 0
    assert settle == pytest.approx(1 + 2 * math.log(8), abs=0.011)


@pytest.mark.parametrize("first, second", [(0.03, 0.08), (0.08, 0.03)])
def test_step_takes_the_larger_of_two_excursions_in_either_order(first, second):
    times = [index * 1e-6 for index in range(8)]
    signal = [1.0, 1.0, 0.6 - first, 0.6, 0.6 - second, 0.6, 0.6, 0.6]
    settle, beyond = measure.step_response(times, signal, 1e-6, 7e-6, 0.005)
    assert beyond == pytest.approx(80)
    assert settle == pytest.approx(3)


def test_step_takes_its_final_value_at_stop_and_ignores_the_next_step():
    # dimmed at 5 us and brightened again at 40 us, as the light-step bench does
    dim = dimming_rows(5e-6, 1.0, 0.6, 0.05, 1e-6, 1e-6, 40e-6)
    bright = dimming_rows(40e-6, 0.6, 1.0, -0.02, 1e-6, 1e-6, 80e-6)
    rows = dim[:-1] + bright[len(dim) - 1:]
    times, signal = [row[0] for row in rows], [row[1] for row in rows]
    settle, beyond = measure.step_response(times, signal, 5e-6, 40e-6, 0.005)
    assert beyond == pytest.approx(50, abs=0.01)
    assert settle == pytest.approx(1 + math.log(10), abs=0.011)
    settle, beyond = measure.step_response(times, signal, 40e-6, 80e-6, 0.005)
    assert beyond == pytest.approx(20, abs=0.01)
    assert settle == pytest.approx(1 + math.log(4), abs=0.011)


@pytest.mark.parametrize("arguments, words", [
    (["--start", "30e-6", "--stop", "10e-6"], "do not lie in order"),
    (["--start", "5e-6", "--stop", "90e-6"], "do not lie in order"),
    (["--start=-1e-6", "--stop", "20e-6"], "do not lie in order"),
    (["--start", "30e-6", "--stop", "60e-6"], "not more than the band"),
    (["--start", "5e-6", "--stop", "60e-6", "--band", "0"], "not positive"),
    (["--start", "5e-6", "--stop", "nan"], "not finite"),
    (["--start", "5e-6", "--stop", "60e-6", "--signal", "v(pd)"], "no column 'v(pd)'"),
])
def test_step_refuses_what_it_cannot_judge(tmp_path, arguments, words):
    write_table(tmp_path / "light.dat", ["time", "vout"], dimming_rows(5e-6, 1.0, 0.6, 0.1, 1e-6, 2e-6, 60e-6))
    options = {"--signal": "vout", "--band": "0.005", "--name": "dim"}
    command = ["step", "light.dat", *arguments]
    command += [item for option, value in options.items() if option not in arguments for item in (option, value)]
    assert_fails(run_script(command, tmp_path), words)


def test_step_fails_without_a_figure_on_bad_input(tmp_path):
    write_table(tmp_path / "light.dat", ["time", "vout"], dimming_rows(5e-6, 1.0, 0.6, 0.1, 1e-6, 2e-6, 60e-6))
    lines = (tmp_path / "light.dat").read_text().splitlines()
    lines[700] = lines[700].replace("e-", "x-", 1)
    (tmp_path / "garbled.dat").write_text("\n".join(lines) + "\n")
    options = ["--signal", "vout", "--start", "5e-6", "--stop", "60e-6", "--band", "0.005", "--name", "dim"]
    assert_fails(run_script(["step", "absent.dat", *options], tmp_path), "absent.dat")
    assert_fails(run_script(["step", "garbled.dat", *options], tmp_path), "line 701")
    assert_fails(run_script(["step", "light.dat", *options, "--time", "t"], tmp_path), "no column 't'")
    assert_fails(run_script(["step", "light.dat", *options[:-2], "--name", "dim step"], tmp_path), "not a plain identifier")


# noise shares

GROUPS = ["--group", "photoreceptor=xafe.xblocks.xphotoreceptor", "--group", "bias=xafe.xblocks.xbias"]


def write_totals(path, total, devices):
    """Same layout as ngspice's 'print all' of the noise2 plot, per-source lines included."""
    lines = [f"inoise_total = {total / 100:.10e}", f"onoise_total = {total:.10e}"]
    for device, value in devices:
        lines.append(f"onoise_total_{device} = {value:.10e}")
        lines.append(f"onoise_total_{device}_flicker = 0.0000000000e+00")
        lines.append(f"onoise_total_{device}_flicker = {value / 10:.10e}")
        lines.append(f"onoise_total_{device}_body thermal noise = {value / 2:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def shares_of(completed):
    return {name: value for name, value in figures(completed)}


@pytest.mark.parametrize("replica, core", [(3e-4, 4e-4), (4e-4, 3e-4)])
def test_shares_are_of_noise_power_in_either_order(tmp_path, replica, core):
    write_totals(tmp_path / "totals.txt", 5e-4, [
        ("n.xafe.xblocks.xphotoreceptor.xreplica.nsg13_lv_nmos", replica),
        ("n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos", core)])
    result = shares_of(run_script(["shares", "totals.txt", "--name", "noise_share", *GROUPS], tmp_path))
    assert result["noise_share_photoreceptor_pct"] == pytest.approx(100 * (replica / 5e-4) ** 2, rel=1e-4)
    assert result["noise_share_bias_pct"] == pytest.approx(100 * (core / 5e-4) ** 2, rel=1e-4)
    assert result["noise_share_other_pct"] == pytest.approx(0, abs=1e-9)


def test_shares_match_whole_path_components_and_list_devices(tmp_path):
    write_totals(tmp_path / "totals.txt", 5e-4, [
        ("n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos", 3e-4),
        ("r.xafe.xblocks.xbias_extra.xr1.nr1", 4e-4)])
    result = shares_of(run_script(["shares", "totals.txt", "--name", "noise_share", *GROUPS,
                                   "--devices", "devices.txt"], tmp_path))
    assert result["noise_share_bias_pct"] == pytest.approx(36, rel=1e-4)
    assert result["noise_share_other_pct"] == pytest.approx(64, rel=1e-4)
    listing = (tmp_path / "devices.txt").read_text().split()
    assert listing == ["xafe.xblocks.xbias_extra.xr1", "64.000", "xafe.xblocks.xbias.xm1", "36.000"]


def test_shares_refuse_devices_that_miss_the_total(tmp_path):
    write_totals(tmp_path / "totals.txt", 1e-3, [("n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos", 5e-4)])
    assert_fails(run_script(["shares", "totals.txt", "--name", "noise_share", *GROUPS], tmp_path),
                 "against a total")


@pytest.mark.parametrize("text, words", [
    ("", "no onoise_total vector"),
    ("onoise_total = 1e-3\nonoise_total_n.xa.m1.nmos 1e-3\n", "not 'name = value'"),
    ("onoise_total = 1e-3\nonoise_total_n.xa.m1.nmos = one\n", "unparsable field"),
    ("onoise_total = 1e-3\nonoise_total_n.xa.m1.nmos = nan\n", "non-finite"),
])
def test_shares_refuse_garbled_listings(tmp_path, text, words):
    (tmp_path / "totals.txt").write_text(text)
    assert_fails(run_script(["shares", "totals.txt", "--name", "noise_share", *GROUPS], tmp_path), words)


def test_shares_refuse_a_device_listed_twice(tmp_path):
    path = write_totals(tmp_path / "totals.txt", 5e-4, [("n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos", 5e-4)])
    with path.open("a") as handle:
        handle.write("onoise_total_n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos = 1.0e-4\n")
    assert_fails(run_script(["shares", "totals.txt", "--name", "noise_share", *GROUPS], tmp_path),
                 "listed twice")


def test_shares_refuse_a_missing_file_and_a_bad_group(tmp_path):
    assert_fails(run_script(["shares", "absent.txt", "--name", "noise_share", *GROUPS], tmp_path),
                 "cannot read")
    write_totals(tmp_path / "totals.txt", 5e-4, [("n.xafe.xblocks.xbias.xm1.nsg13_lv_nmos", 5e-4)])
    assert_fails(run_script(["shares", "totals.txt", "--name", "noise_share", "--group", "bias"], tmp_path),
                 "not NAME=PREFIX")
    assert_fails(run_script(["shares", "totals.txt", "--name", "noise_share", "--group", "bias=,"], tmp_path),
                 "names no prefix")
    assert_fails(run_script(["shares", "totals.txt", "--name", "noise_share"], tmp_path),
                 "at least one --group")
