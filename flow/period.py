"""Stops the flow when the sequencer's CLOCK_PERIOD_NS differs from the constrained clock period.

The sequencer counts its minimum waits in clocks of CLOCK_PERIOD_NS, so a netlist built for a longer
period than its clock would raise valid early. The parameter is read from the one VERILOG_TOP_PARAMS
line of the flow configuration and the period from the one `set clk_period` line of the constraints.
"""

import re
import sys
from pathlib import Path

PARAMETER = "CLOCK_PERIOD_NS"
TOP_PARAMS_LINE = re.compile(r"^\s*(?:export\s+)?VERILOG_TOP_PARAMS\s*[:?+]?=(.*)$")
PERIOD_LINE = re.compile(r"^\s*set\s+clk_period\s+(\S+)\s*(?:#.*)?$")


class PeriodError(ValueError):
    """A configuration or constraint that can't be read, or periods that differ."""


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise PeriodError(f"{what} {text!r} is not a number") from None


def parameter_period(config_text):
    """CLOCK_PERIOD_NS as the flow passes it to the design, in ns."""
    lines = [match for match in map(TOP_PARAMS_LINE.match, config_text.splitlines()) if match]
    if len(lines) != 1:
        raise PeriodError(f"expected one VERILOG_TOP_PARAMS line in the flow configuration, found {len(lines)}")
    words = lines[0].group(1).split()
    if len(words) % 2:
        raise PeriodError(f"VERILOG_TOP_PARAMS is not name and value pairs: {' '.join(words)!r}")
    pairs = dict(zip(words[0::2], words[1::2]))
    if PARAMETER not in pairs:
        raise PeriodError(f"VERILOG_TOP_PARAMS does not set {PARAMETER}")
    return number(pairs[PARAMETER], PARAMETER)


def constraint_period(sdc_text):
    """clk_period of the constraints, in ns."""
    lines = [match for match in map(PERIOD_LINE.match, sdc_text.splitlines()) if match]
    if len(lines) != 1:
        raise PeriodError(f"expected one 'set clk_period' line in the constraints, found {len(lines)}")
    return number(lines[0].group(1), "clk_period")


def check(config_text, sdc_text):
    parameter = parameter_period(config_text)
    constraint = constraint_period(sdc_text)
    if parameter != constraint:
        raise PeriodError(f"{PARAMETER} is {parameter:g} ns but the constraints time the clock at {constraint:g} ns")
    return parameter


def main(arguments):
    if len(arguments) != 2:
        print("usage: period.py CONFIG_MK SDC", file=sys.stderr)
        return 2
    try:
        texts = [Path(name).read_text() for name in arguments]
        period = check(*texts)
    except (OSError, PeriodError) as error:
        print(f"flow period: {error}", file=sys.stderr)
        return 1
    print(f"flow period: {PARAMETER} and the constraints agree at {period:g} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
