# Layer table and drawing primitives of the logsense cells
# A cell script calls begin() once, draws with the functions below in microns and ends with write().

import pya

# layers as (layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL = (126, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}

layout = None
top = None


def begin(name):
    global layout, top
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    return layout, top


def write(path):
    layout.write(path)


def index(layer):
    return layout.layer(*layer)


def box(layer, x1, y1, x2, y2):
    top.shapes(index(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(level, x1, y1, x2, y2, width=0.2):
    # straight run between two centre points
    half = width / 2
    if y1 == y2:
        box(METAL[level], min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        box(METAL[level], x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def via(level, x, y, landing=None, pad=0.29):
    # one cut with square landings; a landing that no wire continues is stretched for the area rules
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        if metal == landing:
            box(METAL[metal], x - 0.26, y - 0.14, x + 0.26, y + 0.14)
        else:
            box(METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def stack(low, high, x, y, pad=0.29):
    for level in range(low, high):
        via(level, x, y, pad=pad)


def contact(x, y):
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def poly_contact(x, y):
    # poly landing, contact and Metal1 pad
    box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    contact(x, y)
    box(METAL[1], x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def device(name, params, x, y, rotation=0):
    # one of the kit's PCells, parameters as strings such as "2u"
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell


def port(name, level, x1, y1, x2, y2):
    box(METAL[level], x1, y1, x2, y2)
    box(PIN[level], x1, y1, x2, y2)
    top.shapes(index(TEXT[level])).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def _strip(kind, x1, y1, x2, y2):
    # tie PCell turned to its long side
    width, length = x2 - x1, y2 - y1
    if width <= length:
        device(kind, {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, x1, y1)
    else:
        device(kind, {"w": f"{length:.3f}u", "l": f"{width:.3f}u"}, x2, y1, 90)


def substrate_tie(x1, y1, x2, y2, cover=False):
    # ptap1 strip, with Metal1 over its whole area when covered
    _strip("ptap1", x1, y1, x2, y2)
    if cover:
        box(METAL[1], x1, y1, x2, y2)


def well_tie(x1, y1, x2, y2, cover=False):
    # ntap1 strip, 1 um across for NBL.a
    _strip("ntap1", x1, y1, x2, y2)
    if cover:
        box(METAL[1], x1, y1 + 0.03, x2, y2 - 0.03)


def _ring(tie, left, bottom, right, upper, width, gap, half, inset):
    # The strips stop short of each other at the corners, where butted implants would break their
    # spacing rules, and Metal1 joins them so that no tie reaches its net through the bulk alone.
    tie(left, bottom, left + width, upper)
    tie(right - width, bottom, right, upper)
    tie(left + gap, bottom, right - gap, bottom + width)
    tie(left + gap, upper - width, right - gap, upper)
    for x in (left + width / 2, right - width / 2):
        box(METAL[1], x - half, bottom + inset, x + half, upper - inset)
    for y in (bottom + width / 2, upper - width / 2):
        box(METAL[1], left + inset, y - half, right - inset, y + half)


def substrate_ring(left, bottom, right, upper):
    # ptap1 strips 0.5 um wide
    _ring(substrate_tie, left, bottom, right, upper, 0.5, 0.95, 0.08, 0.17)


def well_ring(left, bottom, right, upper):
    # ntap1 strips 1 um wide
    _ring(well_tie, left, bottom, right, upper, 1.0, 1.4, 0.3, 0.2)
