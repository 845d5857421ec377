import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (METAL, NWELL, POLY, TOPMETAL, begin, box, device, poly_contact, port, stack,  # noqa: E402
                  substrate_ring, substrate_tie, via, well_ring, well_tie, wire, write)

try:
    output
except NameError:
    output = "build/gds/logsense_pr.gds"

layout, top = begin("logsense_pr")


# feedback capacitor CF, top plate on feedback
device("cmim", {"w": "13u", "l": "13u"}, 0.6, 1.0)
box(METAL[5], 14.2, 2.9, 15.6, 3.7)
stack(2, 5, 15.2, 3.3, pad=0.4)

# Mfb (A) and Mref (B), A B B A four times over in two-finger units, dummy at each end
# The row sits below the rest of the cell, where its 19 um fit without moving the amplifier. Each unit
# has its source on the middle diffusion and its drains, vdda, on the shared outer ones.
x1, y1 = 17.5, -6.0
PATTERN = "ABBAABBAABBAABBA"
device("nmos", {"w": "2.9u", "l": "0.18u", "ng": "1"}, x1, y1)
for unit in range(len(PATTERN)):
    device("nmos", {"w": "5.8u", "l": "0.18u", "ng": "2"}, x1 + 0.56 + 1.12 * unit, y1)
device("nmos", {"w": "2.9u", "l": "0.18u", "ng": "1"}, x1 + 0.56 + 1.12 * len(PATTERN), y1)
row_end = 1.12 * len(PATTERN) + 1.42

# gate straps, one for each run of like units, and the dummies'
runs = []
for unit, kind in enumerate(PATTERN):
    if runs and runs[-1][0] == kind and runs[-1][2] == unit - 1:
        runs[-1][2] = unit
    else:
        runs.append([kind, unit, unit])
gates = {"A": [], "B": []}
for kind, first_unit, last_unit in runs:
    left, right = 0.90 + 1.12 * first_unit, 1.64 + 1.12 * last_unit
    box(POLY, x1 + left, y1 + 3.0, x1 + right, y1 + 3.45)
    poly_contact(x1 + (left + right) / 2, y1 + 3.3)
    gates[kind].append(x1 + (left + right) / 2)
for left in (0.34, row_end - 0.52):
    box(POLY, x1 + left, y1 + 3.0, x1 + left + 0.18, y1 + 3.45)
    poly_contact(x1 + left + 0.09, y1 + 3.3)

# feedback to the A gates on Metal1
for x in gates["A"]:
    wire(1, x, y1 + 3.3, x, y1 + 4.0, 0.32)
wire(1, gates["A"][0], y1 + 4.0, gates["A"][-1], y1 + 4.0, 0.3)
via(1, gates["A"][0], y1 + 4.0, pad=0.4)

# vmid to the B gates on Metal2
for x in gates["B"]:
    via(1, x, y1 + 3.3, pad=0.4)
wire(2, 17.3, y1 + 3.3, gates["B"][-1], y1 + 3.3, 0.3)

# vdda drains
strips = 2 * len(PATTERN) + 3
for strip in range(1, strips - 1, 2):
    x = x1 + 0.15 + 0.56 * strip
    box(METAL[1], x - 0.08, y1 - 1.0, x + 0.08, y1)
for strip in (0, strips - 1):
    x = x1 + 0.15 + 0.56 * strip
    box(METAL[1], x - 0.08, y1 - 1.0, x + 0.08, y1)
box(METAL[1], x1 + 0.07, y1 - 1.3, x1 + row_end - 0.07, y1 - 0.9)

# pd and vref sources
sources = {"A": [], "B": []}
for unit, kind in enumerate(PATTERN):
    sources[kind].append(x1 + 0.15 + 0.56 * (2 + 2 * unit))
for x in sources["A"]:
    via(1, x, y1 + 0.7, pad=0.4)
wire(2, 16.6, y1 + 0.7, sources["A"][-1], y1 + 0.7, 0.4)
for x in sources["B"]:
    via(1, x, y1 + 2.2, pad=0.4)
wire(2, sources["B"][0], y1 + 2.2, sources["B"][-1], y1 + 2.2, 0.4)

# A dummy's gate goes to the net of its diffusions, so that LVS drops it as a shorted device.
box(METAL[1], x1 + 0.07, y1 + 2.9, x1 + 0.23, y1 + 3.46)
box(METAL[1], x1 + 0.07, y1 + 3.14, x1 + 0.59, y1 + 3.46)
box(METAL[1], x1 + row_end - 0.23, y1 + 2.9, x1 + row_end - 0.07, y1 + 3.46)
box(METAL[1], x1 + row_end - 0.59, y1 + 3.14, x1 + row_end - 0.07, y1 + 3.46)

substrate_ring(x1 - 1.6, y1 - 2.2, x1 + row_end + 1.6, y1 + 4.9)

# feedback up the row's left side to the CF top plate
wire(2, 14.4, y1 + 4.0, gates["A"][0], y1 + 4.0, 0.3)
wire(2, 14.4, y1 + 4.0, 14.4, 6.6, 0.3)
wire(2, 14.4, 6.6, 17.6, 6.6, 0.3)
device("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, 15.3, 6.6)
box(TOPMETAL, 13.0, 5.78, 16.12, 7.42)
port("feedback", 2, 17.0, 6.45, 17.6, 6.75)

# vmid port, down to the B gates on Metal3
port("vmid", 2, 17.0, 7.75, 17.6, 8.05)
via(2, 17.3, 7.9, pad=0.4)
via(2, 17.3, y1 + 3.3, pad=0.4)
wire(3, 17.3, y1 + 3.3, 17.3, 7.9, 0.3)

# input pair, Xinverting (A) and Xnoninverting (B), A B B A A B B A in 4 um fingers, dummy at each end
x2, y2 = 17.5, 11.6
FINGERS = "DABBAABBAD"
for finger in range(len(FINGERS)):
    device("pmos", {"w": "4u", "l": "0.5u", "ng": "1"}, x2 + 0.88 * finger, y2)
pair_end = 0.88 * len(FINGERS) + 0.3

# pd gates above, adjacent A fingers on one strap, dummies on first
pd_gates = []
for finger, kind in enumerate(FINGERS):
    if kind == "B" or (kind == "A" and FINGERS[finger - 1] == "A"):
        continue
    right = finger + 1 if kind == "A" and FINGERS[finger + 1] == "A" else finger
    # a strap across a diffusion keeps clear of its contacts
    bottom = y2 + 4.0 if right == finger else y2 + 4.1
    box(POLY, x2 + 0.34 + 0.88 * finger, bottom, x2 + 0.84 + 0.88 * right, y2 + 4.6)
    x = x2 + (0.59 + 0.88 * finger + 0.59 + 0.88 * right) / 2
    poly_contact(x, y2 + 4.45)
    if kind == "A":
        pd_gates.append(x)
for x in pd_gates:
    wire(1, x, y2 + 4.45, x, y2 + 5.0, 0.32)
wire(1, pd_gates[0], y2 + 5.0, pd_gates[-1], y2 + 5.0, 0.3)
via(1, x2 + pair_end / 2, y2 + 5.0, pad=0.4)
wire(2, 16.6, y2 + 5.0, x2 + pair_end / 2, y2 + 5.0, 0.3)
box(METAL[1], x2 + 0.07, y2 + 4.0, x2 + 0.23, y2 + 4.61)
box(METAL[1], x2 + 0.07, y2 + 4.29, x2 + 0.75, y2 + 4.61)
box(METAL[1], x2 + pair_end - 0.23, y2 + 4.0, x2 + pair_end - 0.07, y2 + 4.61)
box(METAL[1], x2 + pair_end - 0.75, y2 + 4.29, x2 + pair_end - 0.07, y2 + 4.61)

# pd from the Mfb sources to CF and the pair
wire(2, 15.2, 3.3, 16.6, 3.3, 0.4)
for y in (y1 + 0.7, 3.3, y2 + 5.0):
    via(2, 16.6, y, pad=0.4)
wire(3, 16.6, y1 + 0.7, 16.6, y2 + 5.0, 0.3)
port("pd", 3, 16.45, 9.0, 16.75, 10.0)

# vref gates below, one strap for each B pair, from the Mref sources
vref_gates = []
for finger, kind in enumerate(FINGERS):
    if kind == "B" and FINGERS[finger - 1] != "B":
        box(POLY, x2 + 0.34 + 0.88 * finger, y2 - 0.62, x2 + 0.84 + 0.88 * (finger + 1), y2 - 0.18)
        vref_gates.append(x2 + 1.03 + 0.88 * finger)
for x in vref_gates:
    poly_contact(x, y2 - 0.42)
    via(1, x, y2 - 0.42, pad=0.4)
wire(2, vref_gates[0], y2 - 0.42, vref_gates[-1], y2 - 0.42, 0.3)
wire(2, vref_gates[0], y2 - 0.42, vref_gates[0], 8.6, 0.3)
wire(2, vref_gates[0], 8.6, 25.9, 8.6, 0.3)
via(2, 25.9, y1 + 2.2, pad=0.4)
via(2, 25.9, 8.6, pad=0.4)
wire(3, 25.9, y1 + 2.2, 25.9, 8.6, 0.3)
port("vref", 3, 25.75, 6.2, 26.05, 7.2)

# first, stage1 and tail
# The tail sits between every A and B finger, stage1 between the B pairs, and first between the A
# pairs and under the dummies.
for strip in (0, 1, 5, 9, 10):
    via(1, x2 + 0.15 + 0.88 * strip, y2 + 0.6, pad=0.4)
for strip in (3, 7):
    via(1, x2 + 0.15 + 0.88 * strip, y2 + 2.0, pad=0.4)
for strip in (2, 4, 6, 8):
    via(1, x2 + 0.15 + 0.88 * strip, y2 + 3.4, pad=0.4)
tail_tie = x2 + pair_end + 2.22 - 0.5
wire(2, x2 + 0.15, y2 + 0.6, 31.75, y2 + 0.6, 0.4)
wire(2, x2 + 0.15 + 0.88 * 3, y2 + 2.0, 39.2, y2 + 2.0, 0.4)
wire(2, x2 + 0.15 + 0.88 * 2, y2 + 3.4, tail_tie, y2 + 3.4, 0.4)
via(1, tail_tie, y2 + 3.4, pad=0.4)

# tail well
# Its ties keep 3.2 um of substrate to the vdda well's (NBL.c), since ntap1 draws nBuLay.
well_ring(x2 - 2.2, y2 - 2.2, x2 + pair_end + 2.22, y2 + 6.6)
box(NWELL, x2 - 2.5, y2 - 2.5, x2 + pair_end + 2.52, y2 + 6.9)

# enable inverter, vref hold switch and bias switch
# The inverter sits beside the hold switch so that en_b stays a short Metal1 run, away from vref.
ex, ey = 28.5, 5.5
device("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, ex, ey - 2.5)
device("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, ex + 1.5, ey - 2.5)
device("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, ex, ey)
# thick-oxide hold switch, its oxide 0.27 um or more from the thin devices and the ring
hx, hy = 25.9, 5.2
device("nmosHV", {"w": "0.3u", "l": "1u", "ng": "1"}, hx, hy)
box(POLY, ex + 0.34, ey - 1.5, ex + 0.47, ey)
box(POLY, ex + 0.34, ey - 0.9, ex + 0.86, ey - 0.6)
poly_contact(ex + 0.71, ey - 0.75)
box(POLY, ex + 1.84, ey - 1.82, ex + 1.97, ey - 0.75)
poly_contact(ex + 1.905, ey - 0.9)
wire(1, ex + 0.71, ey - 0.8, ex + 3.1, ey - 0.8, 0.3)
via(1, ex + 3.1, ey - 0.8, pad=0.4)
wire(2, ex + 3.1, ey - 0.8, ex + 3.1, 0.3, 0.3)
port("en", 2, ex + 2.95, 0.3, ex + 3.25, 1.0)
wire(1, ex + 0.15, ey - 1.5, ex + 0.15, ey + 0.25, 0.16)
box(POLY, hx + 0.34, hy - 0.6, hx + 1.34, hy - 0.1)
poly_contact(hx + 0.84, hy - 0.45)
wire(1, hx + 0.84, hy - 0.45, ex + 0.15, hy - 0.45, 0.3)
via(1, hx + 0.15, hy + 0.15, pad=0.4)
via(2, 25.9, ey + 0.25, pad=0.4)
box(METAL[2], 25.7, 4.6, hx + 0.35, ey + 0.45)
substrate_tie(ex - 1.5, ey + 1.2, ex + 1.0, ey + 1.7)
wire(1, hx + 1.53, hy + 0.15, hx + 1.53, ey + 1.45, 0.16)
wire(1, ex + 0.66, ey + 0.25, ex + 0.66, ey + 1.45, 0.16)
well_tie(ex - 0.6, ey - 4.3, ex + 2.6, ey - 3.3)
wire(1, ex + 0.66, ey - 3.5, ex + 0.66, ey - 2.0, 0.16)
wire(1, ex + 2.16, ey - 3.5, ex + 2.16, ey - 2.25, 0.16)
box(NWELL, ex - 0.9, ey - 4.6, ex + 2.9, ey - 1.2)
via(1, ex + 1.65, ey - 2.25, pad=0.4)
wire(2, 28.0, ey - 2.25, ex + 1.65, ey - 2.25, 0.4)
via(2, 28.0, ey - 2.25, pad=0.4)

# NMOS mirror, Xmirror_diode (A) and Xmirror_out (B), A B B A in 0.3 um fingers with a dummy above and below
# The 6 um fingers lie one above the other, so that one poly sheet makes every mirror gate. Drains face
# the pair on the left and sources the ring on the right.
x4, y4 = 31.6, 13.1
rows = {"D0": 10.9, "A1": 12.1, "B2": 13.0, "B3": 13.9, "A4": 14.8, "D5": 16.0}
for y in rows.values():
    device("nmos", {"w": "0.3u", "l": "6u", "ng": "1"}, x4, y)
box(POLY, x4 + 0.34, rows["A1"] - 0.18, x4 + 6.34, rows["A4"] + 0.48)
# gate contacts between the A and B rows, each tied to the next A drain
for y, row in ((rows["A1"] + 0.6, "A1"), (rows["A4"] - 0.3, "A4")):
    poly_contact(x4 + 3.34, y)
    wire(1, x4 + 0.07, y, x4 + 3.34, y, 0.2)
    box(METAL[1], x4 + 0.07, min(y, rows[row]), x4 + 0.23, max(y, rows[row] + 0.3))
# B drains together, and to stage1
box(METAL[1], x4 + 0.07, rows["B2"], x4 + 0.23, rows["B3"] + 0.3)
wire(1, x4 - 0.6, y2 + 2.0, x4 + 0.23, y2 + 2.0, 0.2)
via(1, x4 - 0.6, y2 + 2.0, pad=0.4)
# first to the lower A drain
via(1, x4 + 0.15, y2 + 0.6)
# sources and dummies to the ring
box(METAL[1], x4 + 6.45, y4 - 4.0, x4 + 6.61, rows["D5"] + 0.3)
box(METAL[1], x4 + 0.07, y4 - 4.0, x4 + 0.23, rows["D0"] + 0.3)
box(METAL[1], x4 + 0.07, rows["D5"], x4 + 0.23, y4 + 4.4)
box(POLY, x4 + 3.0, rows["D0"] - 0.6, x4 + 3.68, rows["D0"] - 0.18)
poly_contact(x4 + 3.34, rows["D0"] - 0.45)
wire(1, x4 + 3.34, rows["D0"] - 0.45, x4 + 3.34, y4 - 4.0, 0.32)
box(POLY, x4 + 3.0, rows["D5"] + 0.48, x4 + 3.68, rows["D5"] + 0.9)
poly_contact(x4 + 3.34, rows["D5"] + 0.75)
wire(1, x4 + 3.34, rows["D5"] + 0.75, x4 + 3.34, y4 + 4.4, 0.32)

# output driver in 1 um fingers, gates from below
xd = 39.6
device("nmos", {"w": "4u", "l": "1u", "ng": "4"}, xd, y4)
box(POLY, xd + 0.34, y4 - 0.65, xd + 5.08, y4 - 0.18)
poly_contact(xd + 1.53, y4 - 0.42)
via(1, xd + 1.53, y4 - 0.42, pad=0.4)
wire(2, 39.2, y2 + 2.0, 39.2, y4 - 0.42, 0.4)
wire(2, 39.2, y4 - 0.42, 49.2, y4 - 0.42, 0.4)
for strip in (0, 2, 4):
    x = xd + 0.15 + 1.38 * strip
    box(METAL[1], x - 0.08, y4 - 4.0, x + 0.08, y4)
for strip in (1, 3):
    via(1, xd + 0.15 + 1.38 * strip, y4 + 0.5, pad=0.4)
wire(2, xd + 1.53, y4 + 0.5, 47.5, y4 + 0.5, 0.4)

substrate_ring(29.8, y4 - 4.2, 46.9, y4 + 4.6)

# PMOS mirror in 4 um fingers, Xbias Xload Xload Xtail Xtail Xload Xload Xbias, one centroid for all three
# Each Xbias finger shares its drain with an end dummy, which is off and so stays in the schematic.
x5, y5 = 17.5, 24.1
for finger in range(10):
    device("pmos", {"w": "4u", "l": "2u", "ng": "1"}, x5 + 2.38 * finger, y5)
box(POLY, x5 + 2.72, y5 + 4.1, x5 + 21.38, y5 + 4.55)
poly_contact(x5 + 10.86, y5 + 4.35)
for finger in (0, 9):
    x = x5 + 1.34 + 2.38 * finger
    box(POLY, x - 1.0, y5 + 4.0, x + 1.0, y5 + 4.55)
    poly_contact(x, y5 + 4.35)
    wire(1, x, y5 + 4.35, x, y5 + 5.6, 0.32)
for strip in (0, 2, 4, 6, 8, 10):
    x = x5 + 0.15 + 2.38 * strip
    box(METAL[1], x - 0.08, y5 - 1.5, x + 0.08, y5)
for strip in (3, 7):
    via(1, x5 + 0.15 + 2.38 * strip, y5 + 1.0, pad=0.4)
wire(2, x5 + 7.29, y5 + 1.0, 47.5, y5 + 1.0, 0.4)
via(1, x5 + 12.05, y5 + 3.0, pad=0.4)
wire(2, 26.5, y5 + 3.0, x5 + 12.05, y5 + 3.0, 0.4)
via(2, 26.5, y5 + 3.0, pad=0.4)
via(2, 26.5, y2 + 3.4, pad=0.4)
wire(3, 26.5, y2 + 3.4, 26.5, y5 + 3.0, 0.3)

# ib_pr down to the bias switch
via(1, x5 + 10.86, y5 + 4.35, pad=0.4)
wire(2, x5 + 10.86, y5 + 4.35, 28.0, y5 + 4.35, 0.3)
via(2, 28.0, y5 + 4.35, pad=0.4)
wire(3, 28.0, ey - 2.25, 28.0, y5 + 4.35, 0.3)
# Xbias drains, one at each end of the row
for strip in (1, 9):
    via(1, x5 + 0.15 + 2.38 * strip, y5 + 2.0, pad=0.4)
wire(2, x5 + 2.53, y5 + 2.0, x5 + 21.57, y5 + 2.0, 0.4)
via(2, 28.0, y5 + 2.0, pad=0.4)
port("ib_pr", 3, 27.85, 19.0, 28.15, 20.0)

# vdda well, PMOS mirror and ready inverter
well_ring(x5 - 2.2, y5 - 2.0, 48.0, y5 + 6.3)
box(NWELL, x5 - 2.5, y5 - 2.3, 48.3, y5 + 6.6)
box(NWELL, 42.5, 19.9, 48.3, y5 - 2.0)

# ready inverter and vlog hold switch
rx, ry = 43.5, 18.1
device("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}, rx, ry)
device("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}, rx, ry + 2.5)
device("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, rx + 1.3, ry)
box(POLY, rx + 0.34, ry + 0.5, rx + 0.47, ry + 2.5)
box(POLY, rx - 0.05, ry + 1.1, rx + 0.47, ry + 1.4)
poly_contact(rx + 0.1, ry + 1.25)
wire(1, rx + 0.66, ry + 0.5, rx + 0.66, ry + 2.5, 0.16)
box(POLY, rx + 1.64, ry + 1.0, rx + 1.77, ry + 1.6)
poly_contact(rx + 1.705, ry + 1.6)
wire(1, rx + 0.66, ry + 1.9, rx + 1.705, ry + 1.9, 0.3)
wire(1, rx + 1.705, ry + 1.6, rx + 1.705, ry + 1.9, 0.32)
wire(1, rx + 0.15, ry, rx + 0.15, y4 + 4.35, 0.16)
wire(1, rx + 1.96, ry, rx + 1.96, y4 + 4.35, 0.16)
wire(1, rx + 0.15, ry + 3.5, rx + 0.15, y5 - 1.5, 0.16)
via(1, rx + 1.45, ry + 0.5, pad=0.4)
wire(2, rx + 1.45, ry + 0.5, 47.5, ry + 0.5, 0.4)
via(1, rx + 0.1, ry + 1.25, pad=0.4)
wire(2, rx + 0.1, ry + 1.25, rx - 0.6, ry + 1.25, 0.3)
via(2, rx - 0.6, ry + 1.25, pad=0.4)
wire(3, rx - 0.6, ry + 1.25, rx - 0.6, y5 + 7.0, 0.3)
port("ready", 3, rx - 0.75, y5 + 6.5, rx - 0.45, y5 + 7.0)

# vlog riser
for y in (y4 + 0.5, ry + 0.5, y5 + 1.0):
    via(2, 47.5, y, pad=0.4)
wire(3, 47.5, y4 + 0.5, 47.5, y5 + 1.0, 0.3)
port("vlog", 3, 47.35, 21.0, 47.65, 22.0)

# nulling resistors, 20 um segments
# From the left: Xnulling_fast_3 to _1, then Xnulling_10 to _1, joined head to head.
xr, yr = 50.0, 2.0
for segment in range(13):
    device("rhigh", {"w": "0.5u", "l": "20u", "b": "0"}, xr + 0.8 * segment, yr)
bottom, upper = yr - 0.28, yr + 20.28
for left in (0, 4, 6, 8, 10):
    box(METAL[1], xr + 0.8 * left + 0.02, upper - 0.13, xr + 0.8 * left + 1.28, upper + 0.13)
for left in (1, 3, 5, 7, 9, 11):
    box(METAL[1], xr + 0.8 * left + 0.02, bottom - 0.13, xr + 0.8 * left + 1.28, bottom + 0.13)

# zero to the Miller bottom plate
for segment in (2, 12):
    stack(1, 3, xr + 0.8 * segment + 0.25, upper, pad=0.4)
wire(3, xr + 1.85, upper, 63.4, upper, 0.3)
stack(3, 5, 63.4, upper, pad=0.4)
box(METAL[5], 63.2, upper - 0.4, 64.2, upper + 0.4)

# stage1 to Xnulling_10
wire(1, xr + 2.65, upper, xr + 2.65, upper + 0.72, 0.26)
wire(1, 49.2, upper + 0.72, xr + 2.65, upper + 0.72, 0.3)
stack(1, 3, 49.2, upper + 0.72, pad=0.4)
via(2, 49.2, y4 - 0.42, pad=0.4)
wire(3, 49.2, y4 - 0.42, 49.2, upper + 0.72, 0.3)

# Miller capacitor, top plate on vlog
device("cmim", {"w": "25u", "l": "25u"}, 64.8, 0.6)
wire(2, 47.5, y5 + 1.0, 61.8, y5 + 1.0, 0.4)
wire(2, 61.8, y5 + 1.0, 61.8, 24.22, 0.4)
device("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}, 61.8, 24.22)
box(TOPMETAL, 60.98, 23.4, 66.0, 25.04)

# mode switch
device("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 47.8, 2.5)
wire(1, 48.46, 2.5, 48.46, bottom, 0.16)
wire(1, 48.46, bottom, xr + 0.25, bottom, 0.26)
box(POLY, 48.14, 3.68, 48.27, 4.15)
box(POLY, 48.14, 3.85, 48.85, 4.15)
poly_contact(48.7, 4.0)
via(1, 48.7, 4.0, pad=0.4)
wire(2, 47.3, 4.0, 48.7, 4.0, 0.3)
wire(2, 47.3, 4.0, 47.3, 0.3, 0.3)
port("mode", 2, 47.15, 0.3, 47.45, 1.0)
wire(1, 47.95, 3.5, 47.95, 5.0, 0.16)
wire(1, 47.95, 5.0, 49.2, 5.0, 0.3)
stack(1, 3, 49.2, 5.0, pad=0.4)
wire(3, 49.2, 5.0, 49.2, y4 - 0.42, 0.3)

# vss between the rings
wire(1, 24.2, 7.1, ex - 1.3, 7.1, 0.6)
wire(1, 24.5, y1 + 4.65, 24.5, 7.1, 0.6)
wire(1, 29.2, 6.95, 29.2, 8.3, 0.3)
wire(1, 29.2, 8.3, 30.05, 8.3, 0.3)
wire(1, 30.05, 8.3, 30.05, y4 - 3.95, 0.3)
port("vss", 1, x1 + 1.0, y1 - 2.1, x1 + 2.0, y1 - 1.8)

# vdda from the Mfb drains to the enable and mirror wells
via(1, ex + 2.3, 1.5, pad=0.4)
via(2, ex + 2.3, 1.5, pad=0.4)
wire(3, ex + 2.3, 1.5, 32.5, 1.5, 0.3)
stack(1, 3, 32.5, y1 - 1.1, pad=0.4)
wire(3, 32.5, y1 - 1.1, 32.5, y5 - 1.5, 0.3)
stack(1, 3, 32.5, y5 - 1.5, pad=0.4)
port("vdda", 3, 32.35, 8.0, 32.65, 9.0)

write(output)
