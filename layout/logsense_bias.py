import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (ACTIV, METAL, NWELL, POLY, PSD, begin, box, contact, device, index, port,  # noqa: E402
                  substrate_tie, via, well_tie, wire, write)

try:
    output
except NameError:
    output = "build/gds/logsense_bias.gds"

layout, top = begin("logsense_bias")


# Transistor rows. A row's units share a bottom edge. Sources and drains run on Metal1 strips into a
# channel of Metal2 tracks on one side of the row; gates are contacted on the other side, in one bar
# for a mirror row. Dummies and the odd gate that a track carries are contacted on the channel side.

PITCH = 3.2          # unit pitch in the matched arrays
TRACK = 0.5          # Metal2 track pitch
tracks = {}          # (row, net) -> [y, x positions]
trunk_taps = []      # (net, y) joined to the Metal3 trunk of that net


class Unit:
    def __init__(self, kind, w, l, x, y, left, right, gate):
        self.cell = device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)
        active = pya.Region(self.cell.begin_shapes_rec(index(ACTIV))).bbox().to_dtype(layout.dbu)
        gate_poly = pya.Region(self.cell.begin_shapes_rec(index(POLY))).bbox().to_dtype(layout.dbu)
        self.x, self.y, self.l = x, y, l
        self.width = active.width()
        self.top = y + active.height()
        self.poly_bottom, self.poly_top = y + gate_poly.bottom, y + gate_poly.top
        self.centre = x + self.width / 2
        self.strips = {"left": x + 0.15, "right": x + self.width - 0.15}
        self.nets = {"left": left, "right": right}
        self.gate = gate

    def head_span(self):
        half = max(0.15, min(self.l / 2, 1.0))
        return self.centre - half, self.centre + half

    def contacts(self):
        return [self.centre - 0.6, self.centre, self.centre + 0.6] if self.l >= 1.5 else [self.centre]


class Row:
    def __init__(self, name, y, channel, facing="up"):
        # facing up: channel below, gates above; facing down: the mirror image
        self.name, self.y, self.facing = name, y, facing
        self.channel = channel
        self.units = []
        self.sign = -1 if facing == "up" else 1

    def add(self, kind, w, l, x, left, right, gate):
        unit = Unit(kind, w, l, x, self.y, left, right, gate)
        self.units.append(unit)
        return unit

    @property
    def top(self):
        return max(unit.top for unit in self.units)

    def channel_edge(self, unit=None):
        if self.facing == "up":
            return self.y if unit is None else unit.y
        return self.top if unit is None else unit.top

    def gate_edge(self, unit=None):
        if self.facing == "up":
            return self.top if unit is None else unit.top
        return self.y

    def track_y(self, net):
        return self.channel_edge() + self.sign * (0.5 + TRACK * self.channel.index(net))

    def gate_line(self, unit=None):
        # centre of the gate contacts on the gate side
        return self.gate_edge(unit) - self.sign * 0.345

    def tap(self, net, x):
        tracks.setdefault((self.name, net), [self.track_y(net), []])[1].append(x)

    def build(self, bar_net=None, bar_end=None):
        sign = self.sign
        bar_units = []
        for unit in self.units:
            edge = self.channel_edge(unit)
            for side in ("left", "right"):
                net, x = unit.nets[side], unit.strips[side]
                if net in self.channel:
                    track = self.track_y(net)
                    box(METAL[1], x - 0.08, track - sign * 0.145, x + 0.08, edge - sign * 0.1)
                    via(1, x, track)
                    self.tap(net, x)
                elif net == "bar":
                    box(METAL[1], x - 0.08, self.gate_edge(unit), x + 0.08, self.gate_line() - sign * 0.145)
                elif isinstance(net, float):
                    # straight to a tie strip at that height
                    box(METAL[1], x - 0.08, net, x + 0.08, edge - sign * 0.1)
            if unit.gate == "dummy":
                # gate, source and drain on the first track
                self.channel_contact(unit)
                box(METAL[1], unit.x + 0.07, edge + sign * 0.65, unit.x + unit.width - 0.07, edge)
                track = self.track_y(self.channel[0])
                via(1, unit.centre, track)
                self.tap(self.channel[0], unit.centre)
            elif unit.gate in self.channel:
                # gate carried by a track of the channel
                self.channel_contact(unit)
                track = self.track_y(unit.gate)
                box(METAL[1], unit.centre - 0.13, track - sign * 0.145, unit.centre + 0.13, edge + sign * 0.215)
                via(1, unit.centre, track)
                self.tap(unit.gate, unit.centre)
            elif unit.gate == "bar":
                bar_units.append(unit)
            else:
                # own contact, joined to the shared gate channel by a Metal1 stub
                net, track = unit.gate
                self.gate_contact(unit, self.gate_line(unit))
                box(METAL[1], unit.centre - 0.13, self.gate_line(unit), unit.centre + 0.13, track)
                via(1, unit.centre, track)
                tracks.setdefault(("gates", net), [track, []])[1].append(unit.centre)
        if bar_units:
            line = self.gate_line()
            for unit in bar_units:
                self.gate_contact(unit, line)
            left = min(unit.head_span()[0] for unit in bar_units)
            right = max(unit.head_span()[1] for unit in bar_units) + 0.35
            box(METAL[1], left, line - 0.145, right, line + 0.145)
            via(1, right - 0.145, line)
            wire(2, right - 0.145, line, bar_end, line)
            trunk_taps.append((bar_net, line))

    def gate_contact(self, unit, line):
        left, right = unit.head_span()
        poly_edge = unit.poly_top if self.facing == "up" else unit.poly_bottom
        box(POLY, left, poly_edge + self.sign * 0.08, right, line - self.sign * 0.155)
        self.contact_row(unit, line)

    def channel_contact(self, unit):
        left, right = unit.head_span()
        poly_edge = unit.poly_bottom if self.facing == "up" else unit.poly_top
        line = self.channel_edge(unit) + self.sign * 0.345
        box(POLY, left, poly_edge - self.sign * 0.08, right, line + self.sign * 0.155)
        self.contact_row(unit, line)

    @staticmethod
    def contact_row(unit, line):
        xs = unit.contacts()
        for x in xs:
            contact(x, line)
        box(METAL[1], xs[0] - 0.13, line - 0.145, xs[-1] + 0.13, line + 0.145)


# floorplan
# The resistor array fills the west side with its bars running north-south, so that the vmid tap sits on
# the north edge that faces the photoreceptor. The NMOS array, the PMOS array and the switches share
# the east side, and a channel of Metal3 trunks on the far east joins their tracks.

L_UNIT = 73.33
BAR_PITCH = 0.8
BAR_X0, BAR_Y0 = 1.6, 2.0
TOP_TIE = BAR_Y0 + L_UNIT + 1.3            # north tie strip, shared by both arrays
EAST_TIE = BAR_X0 + 54 * BAR_PITCH + 1.3   # tie strip between the resistor array and the transistors
COLUMN_X0 = EAST_TIE + 3.1
COLUMNS = 14
COLUMN_X = [COLUMN_X0 + PITCH * c for c in range(COLUMNS)]
ARRAY_RIGHT = COLUMN_X[-1] + 2.68
N_EAST_TIE = ARRAY_RIGHT + 0.75
P_EAST_TIE = ARRAY_RIGHT + 0.85
# compare and detect keep bias nets between them, so that the comparator's own gain does not
# multiply the coupling of its input and output
TRUNK_NETS = ["gate_n", "gate_p", "core_drain", "hold_source", "compare", "ib_buf", "pr_common", "detect",
              "pr_fast_drain", "buf_fast_drain", "ib_pr", "en_b", "mode_b", "ready_b", "ready", "en",
              "mode", "ib_tc"]
TRUNK_X0 = P_EAST_TIE + 1.6
TRUNK = {net: TRUNK_X0 + TRACK * k for k, net in enumerate(TRUNK_NETS)}
RIGHT = TRUNK_X0 + TRACK * len(TRUNK_NETS) + 0.3


# vmid divider and core resistor, one array of equal bars
# From west to east: dummy, lower01 to lower29, upper01 to upper21, the three core bars, dummy. Each
# bar's nets are given as (south end, north end).

bars = [("vss", "vss")]
for k in range(1, 30):
    below = "vss" if k == 1 else f"lower_{k - 1:02d}"
    above = "vmid" if k == 29 else f"lower_{k:02d}"
    bars.append((below, above) if k % 2 == 1 else (above, below))
for k in range(1, 22):
    below = "vmid" if k == 1 else f"upper_{k - 1:02d}"
    above = "divider_top" if k == 21 else f"upper_{k:02d}"
    bars.append((above, below) if k % 2 == 1 else (below, above))
bars += [("vss", "core_res_2"), ("core_res_1", "core_res_2"), ("core_res_1", "core_source"),
         ("vss", "vss")]

head_y = {"south": BAR_Y0 - 0.28, "north": BAR_Y0 + L_UNIT + 0.28}
for j, ends in enumerate(bars):
    x = BAR_X0 + BAR_PITCH * j
    device("rhigh", {"w": "0.5u", "l": f"{L_UNIT}u", "b": "0"}, x, BAR_Y0)
    for end, net in zip(("south", "north"), ends):
        y = head_y[end]
        if j + 1 < len(bars) and bars[j + 1][end == "north"] == net and net != "vss":
            # link to the next bar at this end
            box(METAL[1], x + 0.02, y - 0.13, x + BAR_PITCH + 0.48, y + 0.13)
        if net == "vss":
            tie_y = 0.25 if end == "south" else TOP_TIE + 0.25
            box(METAL[1], x + 0.02, min(y, tie_y), x + 0.48, max(y, tie_y))

# ties around the resistor array; the north strip also closes the NMOS ring
substrate_tie(0.0, 0.0, RIGHT, 0.5, cover=True)
substrate_tie(0.0, 0.8, 0.5, TOP_TIE - 0.3, cover=True)
substrate_tie(0.0, TOP_TIE, N_EAST_TIE + 0.5, TOP_TIE + 0.5, cover=True)
substrate_tie(EAST_TIE, 0.8, EAST_TIE + 0.5, TOP_TIE - 0.3, cover=True)
for x in (0.0, EAST_TIE):
    box(METAL[1], x, 0.0, x + 0.5, TOP_TIE + 0.5)
    box(PSD, x - 0.03, 0.0, x + 0.53, TOP_TIE + 0.5)

# vmid from the tap straight out of the north edge
vmid_x = BAR_X0 + BAR_PITCH * 29.5 + 0.25
via(1, vmid_x, head_y["north"])
wire(2, vmid_x, head_y["north"], vmid_x, TOP_TIE + 0.5, 0.3)
port("vmid", 2, vmid_x - 0.15, TOP_TIE, vmid_x + 0.15, TOP_TIE + 0.5)


# NMOS array, from north to south: a dummy row, the first iref string with the comparator's sense,
# hold and detect, the two core rows, the second iref string, a dummy row, and the ib_pr legs.
# The iref strings sit on either side of the core, centred on its columns, so the stack and the core
# share one centroid. Each core row holds two m1 strings in its middle columns, mirrored about the
# centre, with four m2 units on each side.

N_TRACKS = {
    "dummy_north": ["vss"],
    "iref_1": ["vss", "iref", "compare", "hold_source", "detect"],
    "core_north": ["vss", "core_source", "core_drain"],
    "core_south": ["vss", "core_source", "core_drain"],
    "iref_2": ["vss", "iref"],
    "dummy_south": ["vss"],
    "legs": ["vss", "pr_common", "pr_fast_drain"],
}
N_WIDTH = {"dummy_north": 2.0, "iref_1": 2.0, "core_north": 2.0, "core_south": 2.0, "iref_2": 2.0,
           "dummy_south": 2.0, "legs": 2.3}


def row_below(top_of_row_above, tracks_above):
    # top edge of a row under one whose channel holds the given tracks
    return top_of_row_above - 1.4 - TRACK * (len(tracks_above) - 1)


n_rows = {}
active_top = TOP_TIE - 0.75
order = list(N_TRACKS)
for k, name in enumerate(order):
    if k:
        active_top = row_below(n_rows[order[k - 1]].y, N_TRACKS[order[k - 1]])
    n_rows[name] = Row(name, active_top - N_WIDTH[name], N_TRACKS[name])

NMOS = "nmos"
LAST = COLUMNS - 1


def chain(row, column, height):
    # one unit's right diffusion to the next unit's left, the inner node of a series string
    y = row.y + (height - 0.4) / 2
    box(METAL[1], COLUMN_X[column] + 2.45, y, COLUMN_X[column + 1] + 0.23, y + 0.4)


# iref strings, ten units each from iref at the west end to vss at the east end
# The comparator's devices sit together at the east end of the first string's row, next to the trunks,
# with hold_source between the compare and detect tracks. Spread along the row, with detect beside
# compare, they made ready about 0.3 us later on the extraction, and pd passed its final value by
# 28 mV at typ and 55 mV at ff_cold. The second string sits two columns further east, so that the
# two strings' centroid is the core's.
for name, first in (("iref_1", 1), ("iref_2", 3)):
    row = n_rows[name]
    for c in range(first):
        row.add(NMOS, 2, 2, COLUMN_X[c], "vss", "vss", "dummy")
    for k in range(10):
        left = "iref" if k == 0 else "chain"
        right = "vss" if k == 9 else "chain"
        row.add(NMOS, 1.95, 2, COLUMN_X[first + k], left, right, "bar")
        if k < 9:
            chain(row, first + k, 1.95)
    if name == "iref_1":
        row.add(NMOS, 1.65, 2, COLUMN_X[11], "vss", "compare", "bar")          # sense
        row.add(NMOS, 1.65, 2, COLUMN_X[12], "hold_source", "compare", "bar")  # hold
        row.add(NMOS, 2, 2, COLUMN_X[LAST], "vss", "detect", "compare")        # detect
    else:
        row.add(NMOS, 2, 2, COLUMN_X[LAST], "vss", "vss", "dummy")

for name in ("dummy_north", "dummy_south"):
    for c in range(COLUMNS):
        n_rows[name].add(NMOS, 2, 2, COLUMN_X[c], "vss", "vss", "dummy")

# core rows: dummy, four m2, m1 drain and source, m1 source and drain, four m2, dummy
for name in ("core_north", "core_south"):
    row = n_rows[name]
    for c in range(COLUMNS):
        if c in (0, LAST):
            row.add(NMOS, 2, 2, COLUMN_X[c], "vss", "vss", "dummy")
        elif c in (5, 8):
            row.add(NMOS, 2, 2, COLUMN_X[c], "bar" if c == 5 else "chain", "chain" if c == 5 else "bar",
                    "bar")                                                  # m1 drain unit
        elif c in (6, 7):
            row.add(NMOS, 2, 2, COLUMN_X[c], "chain" if c == 6 else "vss", "vss" if c == 6 else "chain",
                    "bar")                                                  # m1 source unit
        else:
            row.add(NMOS, 2, 2, COLUMN_X[c], "core_source", "core_drain", "bar")   # m2
    chain(row, 5, 2.0)
    chain(row, 7, 2.0)

# ib_pr legs: the low-power leg in the middle, ten fast legs, dummies at the ends
row = n_rows["legs"]
for c in range(COLUMNS):
    if c in (0, 1, LAST):
        row.add(NMOS, 2.3, 2, COLUMN_X[c], "vss", "vss", "dummy")
    else:
        drain = "pr_common" if c == 7 else "pr_fast_drain"
        row.add(NMOS, 2.3, 2, COLUMN_X[c], "vss", drain, "bar")

for name, row in n_rows.items():
    row.build("gate_n" if name not in ("dummy_north", "dummy_south") else None, TRUNK["gate_n"])

N_SOUTH_TIE = n_rows["legs"].track_y("pr_fast_drain") - 0.145 - 0.25 - 0.5
substrate_tie(EAST_TIE + 0.8, N_SOUTH_TIE, N_EAST_TIE + 0.5, N_SOUTH_TIE + 0.5, cover=True)
substrate_tie(N_EAST_TIE, N_SOUTH_TIE + 0.8, N_EAST_TIE + 0.5, TOP_TIE - 0.3, cover=True)
box(METAL[1], EAST_TIE, N_SOUTH_TIE, EAST_TIE + 0.9, N_SOUTH_TIE + 0.5)
box(METAL[1], N_EAST_TIE, N_SOUTH_TIE, N_EAST_TIE + 0.5, TOP_TIE + 0.5)
box(PSD, EAST_TIE + 0.5, N_SOUTH_TIE - 0.03, N_EAST_TIE + 0.53, N_SOUTH_TIE + 0.53)
box(PSD, N_EAST_TIE - 0.03, N_SOUTH_TIE, N_EAST_TIE + 0.53, TOP_TIE)

# each row's vss track onto the west tie strip
for name in n_rows:
    tracks[(name, "vss")][1].append(EAST_TIE + 0.25)
    via(1, EAST_TIE + 0.25, n_rows[name].track_y("vss"))

# iref from the south string up past the core and out of the north edge
iref_x = COLUMN_X[1] + 0.15
n_rows["iref_2"].tap("iref", iref_x)
for name in ("iref_1", "iref_2"):
    via(2, iref_x, n_rows[name].track_y("iref"), landing=2)
wire(3, iref_x, n_rows["iref_2"].track_y("iref"), iref_x, TOP_TIE + 0.5)
port("iref", 3, iref_x - 0.1, TOP_TIE, iref_x + 0.1, TOP_TIE + 0.5)

# core_source up the west side of the array and over to the north end of the first core bar
core_x = EAST_TIE + 1.3
for name in ("core_north", "core_south"):
    y = n_rows[name].track_y("core_source")
    n_rows[name].tap("core_source", core_x)
    via(2, core_x, y)
core_bar_x = BAR_X0 + BAR_PITCH * 53 + 0.25
wire(3, core_x, n_rows["core_south"].track_y("core_source"), core_x, head_y["north"])
via(2, core_x, head_y["north"])
wire(2, core_bar_x, head_y["north"], core_x, head_y["north"])
via(1, core_bar_x, head_y["north"])


# PMOS array, three rows of units on gate_p. m3 and m4 are four strings of two units each, in the
# middle columns of the two northern rows and crossed between them; the southern row holds the
# remaining fast legs of ib_buf.

P_TRACKS = {"north": ["vdda", "detect", "gate_n", "compare", "ib_tc", "ib_buf"],
            "middle": ["vdda", "gate_n", "buf_fast_drain"],
            "south": ["vdda", "buf_fast_drain"]}
P_TOP_TIE = N_SOUTH_TIE - 1.8
P_WEST_TIE = EAST_TIE + 1.3
north_top = P_TOP_TIE - 0.8
p_rows = {"north": Row("p_north", north_top - 1.0, P_TRACKS["north"])}
p_rows["middle"] = Row("p_middle", row_below(p_rows["north"].y, P_TRACKS["north"]) - 1.0, P_TRACKS["middle"])
p_rows["south"] = Row("p_south", row_below(p_rows["middle"].y, P_TRACKS["middle"]) - 1.0, P_TRACKS["south"])
P_SOUTH_TIE = p_rows["south"].track_y("buf_fast_drain") - 0.145 - 0.25 - 1.0

PMOS = "pmos"


def mirror_pair(row, column, drain, order):
    # one string of two units, drain unit and source unit in the given order from west to east
    if order == "drain_first":
        row.add(PMOS, 1, 2, COLUMN_X[column], drain, "chain", "bar")
        row.add(PMOS, 1, 2, COLUMN_X[column + 1], "chain", "vdda", "bar")
    else:
        row.add(PMOS, 1, 2, COLUMN_X[column], "vdda", "chain", "bar")
        row.add(PMOS, 1, 2, COLUMN_X[column + 1], "chain", drain, "bar")
    chain(row, column, 1.0)


# middle columns: m3 m4 m4 m3 in the north row, m4 m3 m3 m4 in the middle row
for name, devices in (("north", ("bar", "gate_n", "gate_n", "bar")),
                      ("middle", ("gate_n", "bar", "bar", "gate_n"))):
    row = p_rows[name]
    row.add(PMOS, 1, 2, COLUMN_X[0], "vdda", "vdda", "dummy")
    if name == "north":
        row.add(PMOS, 1, 2, COLUMN_X[1], "vdda", "ib_tc", "bar")        # tc, beside buf_low
        row.add(PMOS, 1, 2, COLUMN_X[2], "vdda", "ib_buf", "bar")       # buf_low
    else:
        row.add(PMOS, 1, 2, COLUMN_X[1], "vdda", "buf_fast_drain", "bar")
        row.add(PMOS, 1, 2, COLUMN_X[2], "vdda", "buf_fast_drain", "bar")
    for k, drain in enumerate(devices):
        mirror_pair(row, 3 + 2 * k, drain, "drain_first" if k % 2 == 0 else "source_first")
    if name == "north":
        # the comparator's loads at the east end, next to the trunks
        row.add(PMOS, 1, 2, COLUMN_X[11], "vdda", "detect", "bar")      # detect_load
        row.add(PMOS, 0.5, 2, COLUMN_X[12], "vdda", "compare", "bar")   # copy
    else:
        row.add(PMOS, 1, 2, COLUMN_X[11], "vdda", "buf_fast_drain", "bar")
        row.add(PMOS, 1, 2, COLUMN_X[12], "vdda", "buf_fast_drain", "bar")
    row.add(PMOS, 1, 2, COLUMN_X[LAST], "vdda", "vdda", "dummy")
row = p_rows["south"]
for c in range(COLUMNS):
    if 4 <= c <= 8:
        row.add(PMOS, 1, 2, COLUMN_X[c], "vdda", "buf_fast_drain", "bar")
    else:
        row.add(PMOS, 1, 2, COLUMN_X[c], "vdda", "vdda", "dummy")
for row in p_rows.values():
    row.build("gate_p", TRUNK["gate_p"])
    box(PSD, COLUMN_X[0] - 0.18, row.y - 0.55, ARRAY_RIGHT + 0.18, row.top + 0.55)
    tracks[(row.name, "vdda")][1].append(P_WEST_TIE + 0.5)
    via(1, P_WEST_TIE + 0.5, row.track_y("vdda"))

# n-well ring
well_tie(P_WEST_TIE, P_SOUTH_TIE, P_EAST_TIE + 1.0, P_SOUTH_TIE + 1.0, cover=True)
well_tie(P_WEST_TIE, P_TOP_TIE, P_EAST_TIE + 1.0, P_TOP_TIE + 1.0, cover=True)
well_tie(P_WEST_TIE, P_SOUTH_TIE + 1.3, P_WEST_TIE + 1.0, P_TOP_TIE - 0.3, cover=True)
well_tie(P_EAST_TIE, P_SOUTH_TIE + 1.3, P_EAST_TIE + 1.0, P_TOP_TIE - 0.3, cover=True)
for x in (P_WEST_TIE, P_EAST_TIE):
    box(METAL[1], x, P_SOUTH_TIE + 0.03, x + 1.0, P_TOP_TIE + 0.97)
box(NWELL, P_WEST_TIE - 0.24, P_SOUTH_TIE - 0.24, P_EAST_TIE + 1.24, P_TOP_TIE + 1.24)


# switches and logic under the PMOS array, PMOS facing down from the array's n-well tie, NMOS facing
# up from a tie of their own, with one channel of gate tracks between them

LN_TRACKS = ["gate_p", "core_drain", "gate_n", "hold_source", "ib_pr", "pr_common", "pr_fast_drain",
             "en_b", "mode_b", "ready_b", "ready"]
LP_TRACKS = ["gate_p", "gate_n", "start_supply", "compare", "ib_buf", "buf_fast_drain", "en_b",
             "mode_b", "ready_b", "ready", "divider_top"]
GATE_TRACKS = ["en", "en_b", "mode", "mode_b", "ready", "ready_b", "detect"]

lp = Row("lp", P_SOUTH_TIE - 0.25 - 0.145 - TRACK * (len(LP_TRACKS) - 1) - 0.5 - 1.0, LP_TRACKS, "down")
gate_track = {net: lp.y - 0.945 - TRACK * (len(GATE_TRACKS) - 1 - k) for k, net in enumerate(GATE_TRACKS)}
ln = Row("ln", gate_track[GATE_TRACKS[0]] - 0.945 - 2.0, LN_TRACKS)
LN_TIE = ln.y - 0.5 - TRACK * (len(LN_TRACKS) - 1) - 0.145 - 0.25 - 0.5
# source strips on a supply run straight into these tie strips
VSS_TIE = LN_TIE + 0.3
VDDA_TIE = P_SOUTH_TIE + 0.5

x = COLUMN_X0 - 0.5
for name, w, l, left, right, gate in (
        ("core_enable", 1, 0.13, "core_drain", "gate_p", "en"),
        ("gate_n_off", 0.5, 0.5, VSS_TIE, "gate_n", "en_b"),
        ("hold_switch", 0.5, 0.13, VSS_TIE, "hold_source", "ready"),
        ("pr_enable", 2, 0.13, "pr_common", "ib_pr", "en"),
        ("pr_switch", 1, 0.13, "pr_fast_drain", "pr_common", "mode"),
        ("enable_n", 0.5, 0.13, VSS_TIE, "en_b", "en"),
        ("mode_n", 0.5, 0.13, VSS_TIE, "mode_b", "mode"),
        ("ready_b_n", 0.5, 0.13, VSS_TIE, "ready_b", "detect"),
        ("ready_n", 0.5, 0.13, VSS_TIE, "ready", "ready_b")):
    unit = ln.add(NMOS, w, l, x, left, right, (gate, gate_track[gate]))
    x += unit.width + 1.3
ln.build()

x = COLUMN_X0 - 0.5
for name, w, l, left, right, gate in (
        ("divider_enable", 1, 0.5, "divider_top", VDDA_TIE, "en_b"),
        ("gate_p_off", 0.5, 0.5, "gate_p", VDDA_TIE, "en"),
        ("compare_on", 0.5, 0.5, "compare", VDDA_TIE, "en"),
        ("start_enable", 0.5, 0.5, VDDA_TIE, "start_supply", "en_b"),
        ("start", 0.15, 10, "start_supply", "gate_n", "ready"),
        ("buf_switch", 1, 0.13, "buf_fast_drain", "ib_buf", "mode_b"),
        ("enable_p", 1, 0.13, VDDA_TIE, "en_b", "en"),
        ("mode_p", 1, 0.13, VDDA_TIE, "mode_b", "mode"),
        ("ready_b_p", 1, 0.13, VDDA_TIE, "ready_b", "detect"),
        ("ready_p", 1, 0.13, VDDA_TIE, "ready", "ready_b")):
    # keep each gate stub clear of the NMOS stubs that rise into the same channel
    width = l + (0.68 if w >= 0.3 else 0.74)
    while any(abs(x + width / 2 - other.centre) < 0.5 for other in ln.units):
        x += 0.1
    unit = lp.add(PMOS, w, l, x, left, right, (gate, gate_track[gate]))
    x += unit.width + 1.3
lp.build()
box(PSD, COLUMN_X0 - 0.7, lp.y - 0.55, x - 1.1, lp.top + 0.3)
box(NWELL, COLUMN_X0 - 1.44, lp.y - 0.6, P_EAST_TIE + 1.24, P_SOUTH_TIE)
substrate_tie(EAST_TIE + 0.8, LN_TIE, N_EAST_TIE + 0.5, LN_TIE + 0.5, cover=True)
box(METAL[1], EAST_TIE, LN_TIE, EAST_TIE + 0.9, LN_TIE + 0.5)
box(PSD, EAST_TIE + 0.5, LN_TIE - 0.03, EAST_TIE + 0.83, LN_TIE + 0.53)

# divider_top from the west end of the logic down to the south end of upper21
div_bar_x = BAR_X0 + BAR_PITCH * 50 + 0.25
div_x = EAST_TIE - 0.35
lp.tap("divider_top", div_x)
via(2, div_x, lp.track_y("divider_top"))
wire(3, div_x, lp.track_y("divider_top"), div_x, head_y["south"])
via(2, div_x, head_y["south"])
wire(2, div_bar_x, head_y["south"], div_x, head_y["south"])
via(1, div_bar_x, head_y["south"])

# logic tracks that leave for the trunks
for row, names in ((ln, ["gate_p", "core_drain", "gate_n", "hold_source", "ib_pr", "pr_common",
                         "pr_fast_drain", "en_b", "mode_b", "ready_b", "ready"]),
                   (lp, ["gate_p", "gate_n", "compare", "ib_buf", "buf_fast_drain", "en_b", "mode_b",
                         "ready_b", "ready"])):
    for net in names:
        trunk_taps.append((net, row.track_y(net)))
        row.tap(net, TRUNK[net])
for net, y in gate_track.items():
    trunk_taps.append((net, y))
    tracks[("gates", net)][1].append(TRUNK[net])

# array tracks that leave for the trunks
for row in list(n_rows.values()) + list(p_rows.values()):
    for net in row.channel:
        if net in TRUNK:
            trunk_taps.append((net, row.track_y(net)))
            row.tap(net, TRUNK[net])

# Metal2 tracks
for (row_name, net), (y, xs) in tracks.items():
    if len(xs) > 1 or net in TRUNK:
        wire(2, min(xs), y, max(xs), y)

# Metal3 trunks, the pins among them run down to the south edge
PINS = ("ib_pr", "ib_buf", "en", "mode", "ready", "ib_tc")
for net, x in TRUNK.items():
    ys = [y for n, y in trunk_taps if n == net]
    for y in ys:
        via(2, x, y)
    low = 0.0 if net in PINS else min(ys)
    wire(3, x, low, x, max(ys))
    if net in PINS:
        port(net, 3, x - 0.1, 0.0, x + 0.1, 0.5)

port("vss", 1, 0.0, 20.0, 0.5, 21.0)
port("vdda", 1, P_WEST_TIE, P_TOP_TIE + 0.1, P_WEST_TIE + 1.0, P_TOP_TIE + 0.9)

write(output)
