import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VALUES = """row,where,value,unit,netlist
log_slope,typ,74.5956,mV/decade,schematic
log_slope,typ,74.7909,mV/decade,schematic
log_deviation,typ,0.37516,mV,schematic
log_slope,ss_hot,86.25,mV/decade,schematic
"""

CELLS = """* The cells of bench wake_up
* logsense_pr, extracted by Magic
.subckt logsense_pr vdda vss pd vlog feedback vmid vref ib_pr en ready mode
X0 vdda ib_pr ib_pr vdda sg13_lv_pmos w=4u l=2u
.ends
* logsense_bias, extracted by Magic
.subckt logsense_bias vdda vss en mode ready ib_pr ib_buf iref vmid
.ends
* sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
.ends
* logsense_buf
.subckt logsense_buf vdda vss in feedback out ib_buf en
.ends
"""


def write(path, text):
    path.write_text(text)
    return path


def write_table(path, names, rows):
    """Same layout as wrdata with wr_vecnames and wr_singlescale."""
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    return write(path, "\n".join(lines) + "\n")


# data tables

def test_table_gives_columns_by_name(tmp_path):
    path = write_table(tmp_path / "bandwidth_fast.dat", ["current", "bandwidth"],
                       [[1e-10, 1808.45], [1e-9, 18542.7], [1e-8, 209823.0]])
    table = plots.read_table(path, ["current", "bandwidth"])
    assert table["current"] == pytest.approx([1e-10, 1e-9, 1e-8], rel=1e-9)
    assert table["bandwidth"] == pytest.approx([1808.45, 18542.7, 209823.0], rel=1e-9)


def test_table_refuses_a_missing_column(tmp_path):
    path = write_table(tmp_path / "transfer_fast.dat", ["v-sweep", "current"], [[-10, 1e-10], [-9, 1e-9]])
    with pytest.raises(plots.PlotError, match="no column 'output'"):
        plots.read_table(path, ["current", "output"])


def test_table_refuses_a_garbled_file(tmp_path):
    path = write(tmp_path / "noise_density.dat", " frequency onoise_spectrum\n 1.0e+00 3.05e-05\n 1.12e+00 oops\n")
    with pytest.raises(plots.PlotError, match="line 3"):
        plots.read_table(path, ["frequency", "onoise_spectrum"])


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_table(tmp_path / "absent.dat", ["current"])


# values.csv

def test_values_give_every_figure_of_a_row_at_a_corner(tmp_path):
    values = plots.read_values(write(tmp_path / "values.csv", VALUES))
    assert plots.row_values(values, "log_slope", "typ", "mV/decade") == pytest.approx([74.5956, 74.7909])
    assert plots.row_values(values, "log_slope", "ss_hot", "mV/decade") == pytest.approx([86.25])
    assert plots.row_values(values, "log_deviation", "typ", "mV") == pytest.approx([0.37516])


def test_values_refuse_an_absent_row_or_corner(tmp_path):
    values = plots.read_values(write(tmp_path / "values.csv", VALUES))
    with pytest.raises(plots.PlotError, match="no figure of row wake_up at typ"):
        plots.row_values(values, "wake_up", "typ", "us")
    with pytest.raises(plots.PlotError, match="no figure of row log_slope at ff_hot"):
        plots.row_values(values, "log_slope", "ff_hot", "mV/decade")


def test_values_refuse_another_unit(tmp_path):
    values = plots.read_values(write(tmp_path / "values.csv", VALUES))
    with pytest.raises(plots.PlotError, match="in mV, not uV"):
        plots.row_values(values, "log_deviation", "typ", "uV")


@pytest.mark.parametrize("text, words", [
    ("row,where,value,unit\nlog_slope,typ,74.6,mV/decade\n", "header"),
    (VALUES + "log_slope,typ,74.6,mV/decade\n", "4 fields"),
    (VALUES + "log_slope,typ,seventy,mV/decade,schematic\n", "unparsable"),
    (VALUES + "log_slope,typ,nan,mV/decade,schematic\n", "non-finite"),
    ("", "header"),
])
def test_values_refuse_a_garbled_table(tmp_path, text, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.read_values(write(tmp_path / "values.csv", text))


def test_values_refuse_a_missing_file(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv")


# enable time

def test_enable_time_is_read_in_seconds(tmp_path):
    log = write(tmp_path / "run.log", "pd_overshoot_mv = 0.4484\nenable_s = 2.0057e-06\nsettle_us = 4.08\n")
    assert plots.read_enable_time(log) == pytest.approx(2.0057e-6, rel=1e-9)


@pytest.mark.parametrize("text, words", [
    ("pd_overshoot_mv = 0.4484\n", "0 enable_s lines"),
    ("enable_s = 2e-06\nenable_s = 3e-06\n", "2 enable_s lines"),
    ("enable_s = soon\n", "unparsable"),
])
def test_enable_time_refuses_a_missing_or_garbled_line(tmp_path, text, words):
    with pytest.raises(plots.PlotError, match=words):
        plots.read_enable_time(write(tmp_path / "run.log", text))


# netlists

def test_netlists_tell_extracted_from_schematic(tmp_path):
    netlists = plots.read_netlists(write(tmp_path / "cells.spice", CELLS))
    assert netlists == {"logsense_pr": "extracted", "logsense_bias": "extracted", "logsense_buf": "schematic"}
    schematic = CELLS.replace("* logsense_pr, extracted by Magic", "* logsense_pr")
    netlists = plots.read_netlists(write(tmp_path / "cells.spice", schematic))
    assert netlists["logsense_pr"] == "schematic"
    assert netlists["logsense_bias"] == "extracted"


def test_netlists_refuse_a_missing_cell_or_comment(tmp_path):
    without_buffer = CELLS.split("* logsense_buf")[0]
    with pytest.raises(plots.PlotError, match="no subcircuit logsense_buf"):
        plots.read_netlists(write(tmp_path / "cells.spice", without_buffer))
    without_comment = CELLS.replace("* logsense_bias, extracted by Magic\n", "")
    with pytest.raises(plots.PlotError, match="no signoff comment above .subckt logsense_bias"):
        plots.read_netlists(write(tmp_path / "cells.spice", without_comment))
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_netlists(tmp_path / "absent.spice")


# grid points

def test_value_at_takes_the_grid_point():
    frequencies = [1e2, 1e3, 1.1220185e3, 1e5]
    densities = [4e-6, 5e-7, 4e-7, 6e-8]
    assert plots.value_at(frequencies, densities, 1e3) == 5e-7
    assert plots.value_at(frequencies, densities, 1e5) == 6e-8
    with pytest.raises(plots.PlotError, match="no point at 10000"):
        plots.value_at(frequencies, densities, 1e4)


# whole script

def test_missing_runs_fail_before_drawing(tmp_path, capsys):
    assert plots.main(["--runs", str(tmp_path), "--output", str(tmp_path)]) == 1
    assert "datasheet-transfer-typ" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_differing_netlists_over_corners_fail(tmp_path):
    for corner, text in (("typ", CELLS), ("ss_hot", CELLS.replace("* logsense_pr, extracted by Magic", "* logsense_pr"))):
        folder = tmp_path / f"datasheet-wake_up-{corner}" / "spec" / "wake_up" / corner
        folder.mkdir(parents=True)
        write(folder / "cells.spice", text)
    assert plots.netlist_words(tmp_path, ["wake_up"], ["typ"]) == \
        "extracted logsense_pr and logsense_bias, schematic logsense_buf"
    with pytest.raises(plots.PlotError, match="wake_up at ss_hot differ"):
        plots.netlist_words(tmp_path, ["wake_up"], ["typ", "ss_hot"])
    with pytest.raises(plots.PlotError, match="wake_up at typ differ from those of wake_up at ss_hot"):
        plots.netlist_words(tmp_path, ["wake_up"], ["ss_hot", "typ"])


# mode difference

def test_mode_difference_is_the_largest_distance_in_either_order():
    currents = [1e-10, 1e-9, 1e-8]
    fast = {"current": currents, "output": [0.550, 0.625, 0.700]}
    low_power = {"current": currents, "output": [0.551, 0.622, 0.700]}
    assert plots.mode_difference(fast, low_power) == pytest.approx(3.0)
    assert plots.mode_difference(low_power, fast) == pytest.approx(3.0)
    higher = {"current": currents, "output": [0.546, 0.625, 0.700]}
    assert plots.mode_difference(fast, higher) == pytest.approx(4.0)
    assert plots.mode_difference(higher, fast) == pytest.approx(4.0)


def test_mode_difference_refuses_unlike_grids():
    fast = {"current": [1e-10, 1e-9], "output": [0.55, 0.62]}
    with pytest.raises(plots.PlotError, match="2 and 1 points"):
        plots.mode_difference(fast, {"current": [1e-10], "output": [0.55]})
    with pytest.raises(plots.PlotError, match="currents differ"):
        plots.mode_difference(fast, {"current": [1e-10, 2e-9], "output": [0.55, 0.62]})
