import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

Error = (trim.BenchError, trim.MeasureError)


def sweep(first=-10, last=-6, step=0.2):
    count = round((last - first) / step)
    return [10 ** (first + index * step) for index in range(count + 1)]


def ideal(currents, vdd=1.2, slope=trim.SLOPE, shift=0.0):
    return [trim.LEVEL_RATIO * vdd + slope * math.log10(current / 10e-9) + shift for current in currents]


# interpolation and nearest code

def test_interpolated_code_known_answer():
    # 0.9 mV a code from 120 mV at code 0, so 150 mV at code 33.3
    assert trim.interpolated_code((0, 0.120), (63, 0.120 + 63 * 0.0009), 0.150, (0, 63)) == 33


def test_interpolated_code_either_order_and_falling_values():
    assert trim.interpolated_code((63, 0.1767), (0, 0.120), 0.150, (0, 63)) == 33
    # a trim whose value falls with the code
    assert trim.interpolated_code((0, 0.700), (31, 0.669), 0.690, (0, 31)) == 10


def test_interpolated_code_is_kept_in_range():
    assert trim.interpolated_code((0, 0.1), (63, 0.2), 0.5, (0, 63)) == 63
    assert trim.interpolated_code((0, 0.1), (63, 0.2), -0.5, (0, 63)) == 0


def test_interpolated_code_refuses_flat_or_garbled_points():
    with pytest.raises(Error):
        trim.interpolated_code((0, 0.1), (63, 0.1), 0.15, (0, 63))
    with pytest.raises(Error):
        trim.interpolated_code((0, float("nan")), (63, 0.2), 0.15, (0, 63))


def test_nearest_code_in_both_orders():
    assert trim.nearest_code({10: 0.148, 11: 0.1495, 12: 0.1512}, 0.150) == 11
    assert trim.nearest_code({12: 0.1512, 11: 0.1495, 10: 0.148}, 0.150) == 11
    # the lower code wins a tie
    assert trim.nearest_code({4: 0.101, 3: 0.099}, 0.100) == 3


def test_nearest_code_refuses_nothing_or_nan():
    with pytest.raises(Error):
        trim.nearest_code({}, 0.1)
    with pytest.raises(Error):
        trim.nearest_code({3: float("nan")}, 0.1)


# search

def test_search_finds_the_code_of_a_linear_trim():
    calls = []

    def measure(code):
        calls.append(code)
        return 0.120 + 0.0009 * code

    code, measured = trim.search(measure, 0.150, (0, 63), (0, 63))
    assert code == 33
    assert set(measured) >= {32, 33, 34}
    assert len(calls) == len(set(calls)) <= 6


def test_search_follows_a_bent_trim_to_its_nearest_code():
    # the steps shrink towards the top, so the line through the ends lands two codes low
    def measure(code):
        return 0.100 + 0.002 * code - 0.00002 * code * code

    code, measured = trim.search(measure, 0.150, (0, 63), (0, 63))
    best = min(range(64), key=lambda c: abs(measure(c) - 0.150))
    assert code == best
    assert abs(measured[code] - 0.150) == min(abs(value - 0.150) for value in measured.values())


def test_search_stops_at_the_end_of_the_range():
    code, _ = trim.search(lambda code: 0.600 + 0.0014 * code, 0.700, (0, 31), (0, 31))
    assert code == 31


# figures

def test_reading_error_of_an_ideal_channel_is_zero_and_a_shift_is_found():
    currents = sweep()
    assert trim.reading_error(currents, ideal(currents), [1.2] * len(currents)) == pytest.approx(0, abs=1e-12)
    # 7.5 mV high is a tenth of a decade, whichever the sign
    assert trim.reading_error(currents, ideal(currents, shift=0.0075), [1.2] * len(currents)) == pytest.approx(0.1)
    assert trim.reading_error(currents, ideal(currents, shift=-0.0075), [1.2] * len(currents)) == pytest.approx(0.1)


def test_reading_error_is_ratiometric():
    currents = sweep()
    # a channel that follows 0.58 vdda at 1.08 V reads right, and one left at 1.2 V's level reads high
    assert trim.reading_error(currents, ideal(currents, vdd=1.08), [1.08] * len(currents)) == pytest.approx(0, abs=1e-12)
    error = trim.reading_error(currents, ideal(currents, vdd=1.2), [1.08] * len(currents))
    assert error == pytest.approx(0.58 * 0.12 / trim.SLOPE)


def test_reading_error_takes_the_worst_point_only_inside_the_range():
    currents = sweep(-11, -5)
    outputs = ideal(currents)
    # a large miss outside 100 pA to 1 uA is not read, a small one inside is
    outputs[0] += 0.050
    inside = currents.index(min(currents, key=lambda current: abs(current - 1e-9)))
    outputs[inside] -= 0.0030
    assert trim.reading_error(currents, outputs, [1.2] * len(currents)) == pytest.approx(0.04)


def test_reading_error_refuses_an_empty_range_or_a_bad_current():
    with pytest.raises(Error):
        trim.reading_error([1e-12, 2e-12], [0.5, 0.5], [1.2, 1.2])
    with pytest.raises(Error):
        trim.reading_error([0.0, 1e-9], [0.5, 0.6], [1.2, 1.2])


def test_slope_error_known_answers():
    currents = sweep()
    assert trim.slope_error(currents, ideal(currents)) == pytest.approx(0, abs=1e-9)
    # 82.5 mV a decade is 10 % steep, 37.5 mV is 50 % shallow
    assert trim.slope_error(currents, ideal(currents, slope=0.0825)) == pytest.approx(10)
    assert trim.slope_error(currents, ideal(currents, slope=0.0375)) == pytest.approx(50)


def test_value_at_finds_a_sweep_point_and_refuses_a_missing_one():
    currents = sweep()
    outputs = ideal(currents)
    assert trim.value_at(currents, outputs, 1e-9, "data") == pytest.approx(0.696 - 0.075)
    with pytest.raises(Error):
        trim.value_at(currents, outputs, 3e-9, "data")


def test_environment_refuses_a_missing_or_garbled_setting(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"):
        monkeypatch.setenv(name, "1.2")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(Error):
        trim.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(Error):
        trim.environment()
