# ota1 layout

import os
import sys

import klayout.db as db

from drawing import Sheet, nm

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota1.gds"

# device sizes (um)
BIAS_SINK = dict(w=3.0, l=2.0, ng=3)
BIAS_DIODE = dict(w=2.0, l=1.0)
TAIL = dict(w=28.0, l=1.0, ng=14)
SOURCE = dict(w=36.0, l=1.0, ng=18)
INPUT_PAIR = dict(w=40.0, l=0.5, ng=8)
INPUT_DUMMY = dict(w=5.0, l=0.5)
MIRROR_PAIR = dict(w=14.0, l=2.0, ng=4)
MIRROR_DUMMY = dict(w=3.5, l=2.0)
DRIVER = dict(w=18.0, l=2.0, ng=6)
ZERO = dict(w=1.0, l=18.0, b=0)
MILLER = 25.82

# floorplan (um)
TRACKS = ["vss", "nbias", "mirror", "first", "out", "zero", "pbias", "inn", "inp", "tail", "vdd"]
PORTS = ["vdd", "vss", "inp", "inn", "out", "nbias"]
TRACK_Y = 1.8
PMOS_Y = TRACK_Y + len(TRACKS) + 1.2
GAP = 1.0
DUMMY_GAP = 0.4
WELL_GAP = 2.0
CAP_GAP = 3.5


sheet = Sheet("ota1")
layout, top, layer = sheet.layout, sheet.top, sheet.layer
rect, square, pcell, boxes = sheet.rect, sheet.square, sheet.pcell, sheet.boxes


def plain_tap(name):
    """A static copy of the kit's 1 um tap without its "well" or "sub!" text."""
    # The kit's LVS deck turns a tap that carries the text into a device of its own, which the
    # schematic does not have. Without it the tap is a plain connection.
    proxy = layout.create_cell(name, "SG13_dev", {"w": "1u", "l": "1u"})
    cell = layout.create_cell(f"{name}_plain")
    cell.copy_shapes(proxy)
    layout.delete_cell(proxy.cell_index())
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)
    return cell


def active_of(cell):
    return max(boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


# channel tracks between the rows
track_points = {}


def track_y(net):
    return TRACK_Y + TRACKS.index(net)


def strap_low(net, x, y):
    """Via1 at (x, y) and Metal2 up to the net's track, for the NMOS row."""
    square("v1", x, y, 0.19)
    track = track_y(net)
    rect("m2", x - 0.1, y - 0.145, x + 0.1, track + 0.25)
    square("v2", x, track, 0.19)
    track_points.setdefault(net, []).append(x)


def strap_high(net, x, y, pad):
    """Via stack at (x, y) and Metal4 down to the net's track, for the PMOS row."""
    # The PMOS row's straps run on Metal4, so they never meet the NMOS row's Metal2 straps
    # where both cross the channel.
    for via in ("v1", "v2", "v3"):
        square(via, x, y, 0.19)
    for metal in ("m2", "m3"):
        rect(metal, x - 0.15, pad[0], x + 0.15, pad[1])
    track = track_y(net)
    rect("m4", x - 0.1, track - 0.25, x + 0.1, y + 0.145)
    square("v3", x, track, 0.19)
    track_points.setdefault(net, []).append(x)


def drop(net, x, y_top):
    """Metal4 from y_top down to the net's track."""
    track = track_y(net)
    rect("m4", x - 0.25, track - 0.25, x + 0.25, y_top)
    square("v3", x, track, 0.19)
    track_points.setdefault(net, []).append(x)


# devices
print("devices")


def mos(kind, size, x, stripes, gates, tie_gate=False):
    """A transistor whose active area starts at x on its row's channel side.

    stripes: one net for each source or drain stripe, left to right, or one net for all of them.
    gates: one net for each finger, or one net for a single gate contact.
    """
    ng = size.get("ng", 1)
    cell = pcell(kind, w=size["w"], l=size["l"], ng=ng)
    fingers = boxes(cell, "poly")
    metal = boxes(cell, "m1")
    active = active_of(cell)
    if isinstance(stripes, str):
        stripes = [stripes] * len(metal)
    per_finger = not isinstance(gates, str)

    # NMOS hang below the channel and PMOS stand above it, both with their terminals towards it
    if kind == "nmos":
        edge, sign = 0.0, -1
        place = db.Trans(db.Trans.M0, nm(x), nm(edge))
    else:
        edge, sign = PMOS_Y, 1
        place = db.Trans(nm(x), nm(edge))
    top.insert(db.CellInstArray(cell.cell_index(), place))

    def y(v):
        return edge + sign * v

    def terminal(net, xt, v, towards_channel):
        if kind == "nmos":
            strap_low(net, xt, y(v))
        else:
            pad = (v - 0.355, v + 0.245) if towards_channel else (v - 0.245, v + 0.355)
            strap_high(net, xt, y(v), (y(pad[0]), y(pad[1])))

    # Metal1 pads on the stripes at the channel side
    for k, (x1, _, x2, _) in enumerate(metal):
        xs = x + (x1 + x2) / 2
        rect("m1", xs - 0.145, y(-0.05), xs + 0.145, y(0.29))
        terminal(stripes[k], xs, 0.145, False)

    # gate contacts beyond the active area's channel side
    if per_finger:
        for g, net in zip(fingers, gates):
            xc = x + (g[0] + g[2]) / 2
            rect("poly", x + g[0], y(-0.81), x + g[2], y(-0.18))
            square("cont", xc, y(-0.585), 0.16)
            rect("m1", xc - 0.18, y(-0.78), xc + 0.18, y(-0.39))
            terminal(net, xc, -0.585, True)
        return x + active[2] - active[0]

    # one gate bar with its contact on the middle finger, clear of the stripes' straps
    middle = fingers[len(fingers) // 2]
    xc = x + (middle[0] + middle[2]) / 2
    half = max(0.18, size["l"] / 2)
    rect("poly", min(x + fingers[0][0], xc - half), y(-0.81), max(x + fingers[-1][2], xc + half), y(-0.36))
    for g in fingers:
        rect("poly", x + g[0], y(-0.4), x + g[2], y(-0.18))
    square("cont", xc, y(-0.585), 0.16)
    rect("m1", xc - 0.18, y(-0.78), xc + 0.18, y(-0.39))
    if tie_gate:
        x1, _, x2, _ = metal[0]
        rect("m1", x + x1, y(-0.78), xc, y(-0.39))
        rect("m1", x + x1, y(-0.78), x + x2, y(0.0))
    else:
        terminal(gates, xc, -0.585, True)
    return x + active[2] - active[0]


def width(kind, size):
    active = active_of(pcell(kind, w=size["w"], l=size["l"], ng=size.get("ng", 1)))
    return active[2] - active[0]


ptap = plain_tap("ptap1")
ntap = plain_tap("ntap1")


def implant(x1, x2, finger):
    """pSD over a group of PMOS devices and their gate contacts, one piece to avoid notches."""
    rect("psd", x1 - 0.18, PMOS_Y - 1.0, x2 + 0.18, PMOS_Y + finger + 0.3)


def tap(kind, x, net):
    """A 1 um substrate or well tie at x on its row."""
    if kind == "ptap1":
        top.insert(db.CellInstArray(ptap.cell_index(), db.Trans(nm(x), nm(-1.0))))
        strap_low(net, x + 0.5, -0.5)
    else:
        top.insert(db.CellInstArray(ntap.cell_index(), db.Trans(nm(x), nm(PMOS_Y))))
        strap_high(net, x + 0.5, PMOS_Y + 0.5, (PMOS_Y + 0.2, PMOS_Y + 0.8))
    return x + 1.0


# NMOS row: bias sink, mirror pair between its dummies, driver and the zero resistor
# A tie on each side of the driver keeps every part of every N+ area within the 20 um of a
# substrate tie that the latch-up rule LU.b allows: no part is more than 13.5 um from one.
print("nmos row")
x = tap("ptap1", 0.0, "vss") + GAP
x = mos("nmos", BIAS_SINK, x, ["vss", "pbias", "vss", "pbias"], "nbias") + GAP
x = mos("nmos", MIRROR_DUMMY, x, "vss", "vss", tie_gate=True) + DUMMY_GAP

# Fingers run diode, output, output, diode (ABBA). The diode's drains are the outer stripes,
# and the output's drain is the middle one, which its two fingers share.
x = mos("nmos", MIRROR_PAIR, x, ["mirror", "vss", "first", "vss", "mirror"], "mirror") + DUMMY_GAP
x = mos("nmos", MIRROR_DUMMY, x, "vss", "vss", tie_gate=True) + GAP
x = tap("ptap1", x, "vss") + GAP
x = mos("nmos", DRIVER, x, ["vss", "out"] * 3 + ["vss"], "first") + GAP
x = tap("ptap1", x, "vss") + GAP

# zero resistor, lying along the row with its ends on first and zero
resistor = pcell("rhigh", w=ZERO["w"], l=ZERO["l"], b=ZERO["b"])
resistor_x = x + ZERO["l"] + 0.61
top.insert(db.CellInstArray(resistor.cell_index(), db.Trans(db.Trans.R90, nm(resistor_x), nm(-1.0))))
strap_low("zero", resistor_x + 0.28, -0.5)
strap_low("first", resistor_x - ZERO["l"] - 0.28, -0.5)
nmos_end = tap("ptap1", resistor_x + 0.61 + GAP, "vss")

# PMOS row: source, bias diode and tail in one well on vdd
# A tap on each side of the source and of the tail keeps every P+ area within the 20 um of a
# well tie that the latch-up rule LU.a allows.
print("pmos row")
well_left = -0.5
x = tap("ntap1", 0.0, "vdd") + GAP
group = x
x = mos("pmos", SOURCE, x, ["vdd", "out"] * 9 + ["vdd"], "pbias")
implant(group, x, 2.0)
x = tap("ntap1", x + GAP, "vdd") + GAP
group = x
x = mos("pmos", BIAS_DIODE, x, ["vdd", "pbias"], "pbias") + GAP
x = mos("pmos", TAIL, x, ["vdd", "tail"] * 7 + ["vdd"], "pbias")
implant(group, x, 2.0)
x = tap("ntap1", x + GAP, "vdd")
well_right = x + 0.5
rect("nwell", well_left, PMOS_Y - 1.3, well_right, PMOS_Y + SOURCE["w"] / SOURCE["ng"] + 0.6)

# input pair in its own well on tail, between dummies with every terminal on tail
# Fingers run ABBAABBA with the inn half (drain mirror) as A, so both halves share one centroid.
well_left = well_right + WELL_GAP
x = tap("ntap1", well_left + 0.5, "tail") + GAP
group = x
x = mos("pmos", INPUT_DUMMY, x, "tail", "tail", tie_gate=True) + DUMMY_GAP
x = mos("pmos", INPUT_PAIR, x, ["mirror", "tail", "first", "tail", "mirror", "tail", "first", "tail", "mirror"],
        ["inn", "inp", "inp", "inn", "inn", "inp", "inp", "inn"]) + DUMMY_GAP
x = mos("pmos", INPUT_DUMMY, x, "tail", "tail", tie_gate=True)
implant(group, x, INPUT_DUMMY["w"])
x = tap("ntap1", x + GAP, "tail")
well_right = x + 0.5
rect("nwell", well_left, PMOS_Y - 1.3, well_right, PMOS_Y + INPUT_DUMMY["w"] + 0.6)

# Miller capacitor beside both rows, bottom plate on out and top plate on zero
print("miller capacitor")
cap_x = max(nmos_end, well_right) + CAP_GAP
cap_y = -4.2
top.insert(db.CellInstArray(pcell("cmim", w=MILLER, l=MILLER).cell_index(), db.Trans(nm(cap_x), nm(cap_y))))

# meet the bottom plate with Via4 right over the out track's end
out_x = cap_x + 1.0
square("v4", out_x, track_y("out"), 0.19)
drop("out", out_x, track_y("out") + 0.25)

# take the top plate out to the left and down to Metal4
stack_x = cap_x - 2.2
stack_y = track_y("zero")
rect("tm1", stack_x - 1.2, stack_y - 0.5, cap_x + 2.0, stack_y + 1.6)
square("tv1", stack_x, stack_y + 0.8, 0.42)
rect("m5", stack_x - 0.6, stack_y - 0.35, stack_x + 0.6, stack_y + 1.3)
square("v4", stack_x, stack_y, 0.19)
drop("zero", stack_x, stack_y + 0.25)

# channel tracks and port labels
print("tracks")
for net, xs in sorted(track_points.items()):
    y = track_y(net)
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    rect("m3", x1, y - 0.25, x2, y + 0.25)
    if net in PORTS:
        top.shapes(layer["m3text"]).insert(db.Text(net, db.Trans(nm(x1 + 0.2), nm(y))))
        rect("m3pin", x1, y - 0.25, x1 + 0.4, y + 0.25)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
