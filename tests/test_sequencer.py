"""Sequencer RTL tests in Icarus."""

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SEQUENCER_RTL = ROOT / "rtl" / "logsense_seq.sv"
SEQUENCE_TB = ROOT / "tests" / "rtl" / "logsense_seq_tb.sv"
MODEL_RTL = ROOT / "rtl" / "logsense_afe_model.sv"
IVERILOG_FLAGS = ["-g2012", "-Wall", "-Wno-timescale"]
TIMEOUT_S = 300

# Each planted bug replaces one line of the RTL in a copy. The anchor must occur exactly once, so a
# bug that no longer applies fails its test instead of running the unchanged RTL.
PLANTED_BUGS = {
    "mode_latched_with_bias_high": (
        "the pending request is served without a bias drop and its mode latched while bias_en is high",
        "end else if (next_mode == mode) begin",
        "end else if (1'b1) begin\n                        mode  <= next_mode;",
    ),
    "hold_of_one_clock": (
        "bias_en may fall one clock after valid falls",
        "localparam logic [15:0] SAMPLE_HOLD_CYCLES = 16'd2;",
        "localparam logic [15:0] SAMPLE_HOLD_CYCLES = 16'd1;",
    ),
    "no_minimum_wait": (
        "the minimum wait of the mode is not applied and a wait of zero counts as one",
        "return (cycles < minimum) ? minimum : cycles;",
        "return (cycles == 16'd0) ? 16'd1 : cycles;",
    ),
    "minimum_of_the_old_mode": (
        "a request of the other mode counts the minimum wait of the mode being left",
        "count   <= wait_length(next_wait, next_mode);",
        "count   <= wait_length(next_wait, mode);",
    ),
    "bias_with_the_mode": (
        "from idle, bias_en rises on the edge that latches the mode",
        "count <= wait_length(wait_cycles, mode_req);\n                        state <= MODE_SET;",
        "bias_en <= 1'b1;\n                        count <= wait_length(wait_cycles, mode_req);\n"
        "                        state <= WAIT;",
    ),
    "first_request_wins": (
        "a second start during a run does not replace the pending request",
        "end else if (start && (state != IDLE)) begin",
        "end else if (start && (state != IDLE) && !pending) begin",
    ),
    "trim_copied_while_biased": (
        "the trim requests are copied at every start, also at one that arrives while bias_en is high",
        "end else if (start && (state == IDLE)) begin",
        "end else if (start) begin",
    ),
    "minimum_rounded_down": (
        "the minimum times are rounded down to whole clocks, so valid may come before them",
        "return (time_ns + CLOCK_PERIOD_NS - 1) / CLOCK_PERIOD_NS;",
        "return time_ns / CLOCK_PERIOD_NS;",
    ),
    "minimum_in_microsecond_clocks": (
        "the minimum times are counted in 1 us clocks whatever the period, as a count of clocks alone was",
        "return (time_ns + CLOCK_PERIOD_NS - 1) / CLOCK_PERIOD_NS;",
        "return (time_ns + 999) / 1000;",
    ),
}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run_sequence_bench(rtl, work):
    image = work / "logsense_seq_tb.vvp"
    build = subprocess.run(
        [tool("iverilog"), *IVERILOG_FLAGS, "-I", str(ROOT / "rtl"), "-s", "logsense_seq_tb", "-o", str(image),
         str(SEQUENCE_TB), str(rtl), str(MODEL_RTL)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    return subprocess.run([tool("vvp"), "-N", str(image)], capture_output=True, text=True,
                          timeout=TIMEOUT_S)


def reported_failures(result):
    counts = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert len(counts) == 1, f"no single failures line:\n{result.stdout}{result.stderr}"
    return int(counts[0])


def test_sequence_bench_passes(tmp_path):
    result = run_sequence_bench(SEQUENCER_RTL, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert reported_failures(result) == 0
    assert "FAIL" not in result.stdout


def test_reset_leaves_no_unknown_output():
    tool("make")
    result = subprocess.run(["make", "-s", "logic-reset"], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == ["unknown_outputs = 0"]


@pytest.mark.parametrize("name", sorted(PLANTED_BUGS))
def test_sequence_bench_catches_planted_bug(name, tmp_path):
    description, anchor, replacement = PLANTED_BUGS[name]
    source = SEQUENCER_RTL.read_text()
    assert source.count(anchor) == 1, f"planted bug {name} no longer applies to the RTL"
    broken = tmp_path / "logsense_seq.sv"
    broken.write_text(f"// Deliberate test bug: {description}.\n"
                      + source.replace(anchor, replacement))

    result = run_sequence_bench(broken, tmp_path)
    assert reported_failures(result) > 0, result.stdout
