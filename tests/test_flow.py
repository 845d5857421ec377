import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "reports.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("reports", SCRIPT)
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)

SETUP = (CASES / "flow_setup_slow.rpt").read_text()
HOLD = (CASES / "flow_hold_fast.rpt").read_text()
METRICS = (CASES / "flow_route_metrics.json").read_text()
DRC = (CASES / "flow_drc.lyrdb").read_text()


# helpers

def split_paths(text):
    """Units header and path blocks of a report."""
    header, *paths = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    return header, paths


def reorder(text, order):
    header, paths = split_paths(text)
    return header + "".join(paths[index] for index in order)


def flow_folders(tmp_path, setup=SETUP, hold=HOLD, metrics=METRICS, drc=DRC):
    reports_dir = tmp_path / "reports"
    logs_dir = tmp_path / "logs"
    reports_dir.mkdir()
    logs_dir.mkdir()
    for folder, name, text in ((reports_dir, reports.SETUP_REPORT, setup), (reports_dir, reports.HOLD_REPORT, hold),
                               (logs_dir, reports.ROUTE_METRICS, metrics), (reports_dir, reports.LAYOUT_DRC, drc)):
        if text is not None:
            (folder / name).write_text(text)
    return reports_dir, logs_dir


def run_script(reports_dir, logs_dir):
    return subprocess.run([sys.executable, str(SCRIPT), str(reports_dir), str(logs_dir), "logsense_seq"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if re.match(r"^\w+ = ", line)]


# slack

def test_setup_worst_is_the_violated_path():
    # ns report; the middle path of three misses by 1.2125 ns
    assert reports.worst_slack(SETUP, "max", "slow") == pytest.approx(-1.2125, abs=1e-9)


def test_setup_worst_in_every_order():
    for order in ([0, 1, 2], [1, 0, 2], [2, 1, 0], [0, 2, 1]):
        assert reports.worst_slack(reorder(SETUP, order), "max", "slow") == pytest.approx(-1.2125, abs=1e-9)


def test_hold_in_ps_is_converted_to_ns():
    # ps report; the removal check, last of three, misses by 76.5 ps
    assert reports.worst_slack(HOLD, "min", "fast") == pytest.approx(-0.0765, abs=1e-9)


def test_hold_worst_in_every_order():
    for order in ([2, 0, 1], [0, 2, 1], [1, 0, 2]):
        assert reports.worst_slack(reorder(HOLD, order), "min", "fast") == pytest.approx(-0.0765, abs=1e-9)


def test_each_path_slack_is_read():
    assert reports.path_slacks(SETUP, "max", "slow") == pytest.approx([15.2531, -1.2125, 15.5346], abs=1e-9)


def test_minus_zero_violated_is_read_as_zero():
    text = SETUP.replace("-1.2125   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    assert reports.worst_slack(text, "max", "slow") == 0.0


@pytest.mark.parametrize("change, words", [
    (("-1.2125   slack (VIOLATED)", "1.2125   slack (VIOLATED)"), "marked VIOLATED"),
    (("15.2531   slack (MET)", "-15.2531   slack (MET)"), "marked MET"),
    (("-1.2125   slack (VIOLATED)", "-1.2l25   slack (VIOLATED)"), "unreadable slack"),
    (("-1.2125   slack (VIOLATED)", "slack (VIOLATED)"), "unreadable slack"),
    (("                                -1.2125   slack (VIOLATED)\n", ""), "0 slack lines"),
    (("Corner: slow\n\n      Cap", "Corner: fast\n\n      Cap"), "corner 'fast'"),
    (("Path Type: max\nCorner: slow\n\n      Cap      Slew     Delay      Time   Description\n"
      "-------------------------------------------------------------------------------\n"
      "                       0.0000    0.0000   clock clk (rise edge)\n   0.0131",
      "Path Type: min\nCorner: slow\n\n      Cap      Slew     Delay      Time   Description\n"
      "-------------------------------------------------------------------------------\n"
      "                       0.0000    0.0000   clock clk (rise edge)\n   0.0131"), "path type 'min'"),
    ((" time 1ns\n", ""), "time unit"),
])
def test_garbled_path_report_fails(change, words):
    old, new = change
    assert old in SETUP
    with pytest.raises(reports.ReportError, match=re.escape(words)):
        reports.worst_slack(SETUP.replace(old, new, 1), "max", "slow")


def test_report_without_paths_fails():
    header, _ = split_paths(SETUP)
    with pytest.raises(reports.ReportError, match="no timing path"):
        reports.worst_slack(header + "No paths found.\n", "max", "slow")


def test_hold_report_is_refused_as_setup():
    with pytest.raises(reports.ReportError):
        reports.worst_slack(HOLD, "max", "slow")


# violations

def test_route_metrics_give_drc_errors_then_antenna_nets():
    assert reports.route_violations(METRICS) == (3, 2)


@pytest.mark.parametrize("text, words", [
    (METRICS.replace('"detailedroute__route__drc_errors": 3,\n', ""), "drc_errors is None"),
    (METRICS.replace('"detailedroute__antenna__violating__nets": 2', '"detailedroute__antenna__violating__nets": "2"'),
     "violating__nets is '2'"),
    (METRICS.replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": -1'),
     "drc_errors is -1"),
    (METRICS[:-40], "route metrics"),
    ("[3, 2]", "not a JSON object"),
])
def test_garbled_route_metrics_fail(text, words):
    with pytest.raises(reports.ReportError, match=re.escape(words)):
        reports.route_violations(text)


def test_drc_database_markers_are_counted():
    assert reports.layout_markers(DRC, "logsense_seq") == 3


def test_clean_drc_database_counts_zero():
    clean = re.sub(r"<items>.*</items>", "<items>\n </items>", DRC, flags=re.DOTALL)
    assert reports.layout_markers(clean, "logsense_seq") == 0


@pytest.mark.parametrize("text, words", [
    (DRC[: len(DRC) // 2], "DRC database"),
    (re.sub(r"<items>.*</items>", "", DRC, flags=re.DOTALL), "no items section"),
    (re.sub(r"^ <categories>\n.*?^ </categories>\n", " <categories>\n </categories>\n", DRC,
            flags=re.DOTALL | re.MULTILINE), "no rule categories"),
    (DRC.replace("<top-cell>logsense_seq</top-cell>", "<top-cell>other</top-cell>"), "top cell 'other'"),
])
def test_garbled_drc_database_fails(text, words):
    with pytest.raises(reports.ReportError, match=re.escape(words)):
        reports.layout_markers(text, "logsense_seq")


# script

def test_script_prints_the_three_figures(tmp_path):
    completed = run_script(*flow_folders(tmp_path))
    assert completed.returncode == 0, completed.stderr
    assert figure_lines(completed.stdout) == [
        "setup_slack_ns = -1.2125",
        "hold_slack_ns = -0.0765",
        "violations = 8",
    ]


@pytest.mark.parametrize("missing", ["setup", "hold", "metrics", "drc"])
def test_script_fails_on_a_missing_report(tmp_path, missing):
    completed = run_script(*flow_folders(tmp_path, **{missing: None}))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "flow reports:" in completed.stderr


@pytest.mark.parametrize("empty", ["setup", "hold", "metrics", "drc"])
def test_script_fails_on_an_empty_report(tmp_path, empty):
    completed = run_script(*flow_folders(tmp_path, **{empty: ""}))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "empty" in completed.stderr


def test_script_fails_on_a_garbled_report(tmp_path):
    completed = run_script(*flow_folders(tmp_path, setup=SETUP.replace("slack (MET)", "slack (OK)")))
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "unreadable slack" in completed.stderr


# clock period of the design against the constraints

PERIOD_SCRIPT = ROOT / "flow" / "period.py"
period_spec = importlib.util.spec_from_file_location("period", PERIOD_SCRIPT)
period = importlib.util.module_from_spec(period_spec)
period_spec.loader.exec_module(period)

CONFIG_MK = (ROOT / "flow" / "config.mk").read_text()
SDC = (ROOT / "flow" / "logsense_seq.sdc").read_text()


def with_period(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_flow_files_agree_on_20_ns():
    assert period.check(CONFIG_MK, SDC) == 20.0


@pytest.mark.parametrize("config, sdc", [
    (with_period(CONFIG_MK, "CLOCK_PERIOD_NS 20", "CLOCK_PERIOD_NS 1000"), SDC),
    (CONFIG_MK, with_period(SDC, "set clk_period 20.0", "set clk_period 100.0")),
])
def test_different_periods_stop(config, sdc):
    with pytest.raises(period.PeriodError, match="but the constraints time the clock at"):
        period.check(config, sdc)


@pytest.mark.parametrize("config, sdc, words", [
    (with_period(CONFIG_MK, "export VERILOG_TOP_PARAMS = CLOCK_PERIOD_NS 20\n", ""), SDC, "found 0"),
    (CONFIG_MK + "export VERILOG_TOP_PARAMS = CLOCK_PERIOD_NS 20\n", SDC, "found 2"),
    (with_period(CONFIG_MK, "CLOCK_PERIOD_NS 20", "CLOCK_PERIOD 20"), SDC, "does not set CLOCK_PERIOD_NS"),
    (with_period(CONFIG_MK, "CLOCK_PERIOD_NS 20", "CLOCK_PERIOD_NS"), SDC, "not name and value pairs"),
    (with_period(CONFIG_MK, "CLOCK_PERIOD_NS 20", "CLOCK_PERIOD_NS 2O"), SDC, "not a number"),
    (CONFIG_MK, with_period(SDC, "set clk_period 20.0\n", ""), "found 0"),
    (CONFIG_MK, with_period(SDC, "set clk_period 20.0", "set clk_period twenty"), "not a number"),
])
def test_unreadable_period_stops(config, sdc, words):
    with pytest.raises(period.PeriodError, match=re.escape(words)):
        period.check(config, sdc)


def test_flow_script_stops_on_a_copy_with_different_periods(tmp_path):
    (tmp_path / "flow").mkdir()
    for name in ("run.sh", "period.py", "config.mk"):
        (tmp_path / "flow" / name).write_text((ROOT / "flow" / name).read_text())
    (tmp_path / "flow" / "logsense_seq.sdc").write_text(
        with_period(SDC, "set clk_period 20.0", "set clk_period 1000.0"))
    completed = subprocess.run(["sh", str(tmp_path / "flow" / "run.sh"), str(tmp_path / "build" / "flow")],
                               env={"PATH": "/usr/bin:/bin", "FLOW_HOME": str(tmp_path / "no_flow")},
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert "CLOCK_PERIOD_NS is 20 ns but the constraints time the clock at 1000 ns" in completed.stderr
    assert "ORFS" not in completed.stderr


def test_period_script_fails_on_a_missing_file(tmp_path):
    completed = subprocess.run([sys.executable, str(PERIOD_SCRIPT), str(ROOT / "flow" / "config.mk"),
                                str(tmp_path / "missing.sdc")], capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert "flow period:" in completed.stderr
