"""Offset shares of the channel's device groups, from copies of the block netlists."""

import argparse
import fnmatch
import math
import re
import sys
from pathlib import Path

CELLS = ("logsense_pr", "logsense_bias", "logsense_buf")

# kit devices whose cards carry mismatch gated by mm_ok
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "rsil",
               "cap_cmim"}

# Groups in the order of the table. None takes every device of the cell that no other group names.
GROUPS = (
    ("feedback", "logsense_pr", ("Xfeedback", "Xreplica")),
    ("amplifier_pair", "logsense_pr", ("Xinverting", "Xnoninverting")),
    ("amplifier_load", "logsense_pr", ("Xmirror_diode", "Xmirror_out")),
    ("photoreceptor_other", "logsense_pr", None),
    ("bias_core", "logsense_bias", ("Xm1_*", "Xm2_*", "Xm3_*", "Xm4_*", "Xrcore*")),
    ("iref_stack", "logsense_bias", ("Xiref*",)),
    ("vmid_divider", "logsense_bias", ("Xlower*", "Xupper*", "Xdivider_enable")),
    ("bias_other", "logsense_bias", None),
    ("buffer", "logsense_buf", None),
)
REFERENCE = "all"

MISMATCH_LINE = re.compile(r"^offset (\S+) mismatch: .*\bvout_mv=\S+\(sigma ([0-9.eE+-]+)\)")


class SharesError(Exception):
    pass


def group_names():
    return [REFERENCE] + [name for name, _, _ in GROUPS]


def kit_instances(text, cell):
    """Instance names of the kit devices in one block netlist, in order."""
    names = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            raise SharesError(f"{cell}: line {number} continues a line, which this copy does not follow")
        fields = line.split(";")[0].split()
        if not fields or not fields[0][0] in "Xx":
            continue
        model = [field for field in fields[1:] if "=" not in field][-1]
        if model in KIT_DEVICES:
            if any(field.startswith("mm_ok=") for field in fields):
                raise SharesError(f"{cell}: {fields[0]} already sets mm_ok")
            names.append(fields[0])
    return names


def members(netlists):
    """Kit instances of each group, by cell; every pattern must match and no device may sit in two groups."""
    chosen = {}
    for name, cell, patterns in GROUPS:
        if patterns is None:
            continue
        found = set()
        for pattern in patterns:
            hits = {device for device in kit_instances(netlists[cell], cell) if fnmatch.fnmatchcase(device, pattern)}
            if not hits:
                raise SharesError(f"group {name}: {pattern} matches no device of {cell}")
            found |= hits
        chosen[name] = (cell, found)
    for name, cell, patterns in GROUPS:
        if patterns is None:
            named = set().union(*[found for other, (c, found) in chosen.items() if c == cell]) if chosen else set()
            chosen[name] = (cell, set(kit_instances(netlists[cell], cell)) - named)
    seen = {}
    for name, (cell, found) in chosen.items():
        for device in found:
            if (cell, device) in seen:
                raise SharesError(f"{cell}: {device} is in both {seen[(cell, device)]} and {name}")
            seen[(cell, device)] = name
    return chosen


def switch_off(text, cell, keep):
    """The netlist with mm_ok=0 on every kit device of the cell not in keep."""
    # mm_ok gates every random term of the kit's cards, so the offset bench on such a copy gives
    # the share of the devices kept
    kit = set(kit_instances(text, cell))
    lines = []
    for line in text.splitlines():
        body, semicolon, comment = line.partition(";")
        fields = body.split()
        if fields and fields[0] in kit and fields[0] not in keep:
            line = body.rstrip() + " mm_ok=0" + (" " + semicolon + comment if semicolon else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def write(circuits, out):
    netlists = {}
    for cell in CELLS:
        path = Path(circuits) / f"{cell}.spice"
        if not path.is_file():
            raise SharesError(f"no netlist {path}")
        netlists[cell] = path.read_text()
    chosen = members(netlists)
    for group in group_names():
        folder = Path(out) / group
        folder.mkdir(parents=True, exist_ok=True)
        for cell in CELLS:
            if group == REFERENCE:
                text = netlists[cell]
            else:
                group_cell, found = chosen[group]
                text = switch_off(netlists[cell], cell, found if group_cell == cell else set())
            (folder / f"{cell}.spice").write_text(text)


def sigma(log, corner):
    """Offset sigma in mV at the corner, from one signoff sim log."""
    path = Path(log)
    if not path.is_file():
        raise SharesError(f"no log {path}")
    values = []
    for line in path.read_text().splitlines():
        match = MISMATCH_LINE.match(line)
        if match and match.group(1) == corner:
            values.append(float(match.group(2)))
    if len(values) != 1:
        raise SharesError(f"{path}: {len(values)} offset lines at {corner}, expected one")
    return values[0]


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def table(logs, corner):
    shares = {group: sigma(log, corner) for group, log in logs}
    missing = [group for group in group_names() if group not in shares]
    if missing:
        raise SharesError("no log for " + ", ".join(missing))
    lines = [f"{'group':<22}{'sigma_mv':>10}"]
    for group in group_names():
        lines.append(f"{group:<22}{shares[group]:>10.2f}")
    groups_only = [shares[name] for name, _, _ in GROUPS]
    lines.append(f"{'root_sum_square':<22}{root_sum_square(groups_only):>10.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("groups")
    writer = commands.add_parser("write")
    writer.add_argument("--circuits", required=True)
    writer.add_argument("--out", required=True)
    reader = commands.add_parser("table")
    reader.add_argument("--corner", required=True)
    reader.add_argument("logs", nargs="+", help="GROUP=LOG")
    args = parser.parse_args(argv)
    try:
        if args.command == "groups":
            print(" ".join(group_names()))
        elif args.command == "write":
            write(args.circuits, args.out)
        else:
            pairs = []
            for item in args.logs:
                group, equals, log = item.partition("=")
                if not equals or group not in group_names():
                    raise SharesError(f"{item}: expected GROUP=LOG with one of {' '.join(group_names())}")
                pairs.append((group, log))
            print(table(pairs, args.corner))
    except SharesError as error:
        print(f"offset_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
