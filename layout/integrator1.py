# Integrator 1 layout

import os
import sys

import klayout.db as db

from drawing import Sheet, nm

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/integrator1.gds"

# device sizes (um)
STORE = 25.82
INTEGRATE = 51.64
GROUND = dict(w=0.3, l=0.13)
GROUND_DUMMY = dict(w=0.15, l=0.13)
ZERO = dict(w=1.0, l=0.2)
ZERO_DUMMY = dict(w=0.6, l=0.2)
JOIN = dict(w=1.0, l=0.2)
JOIN_DUMMY = dict(w=0.55, l=0.2)
RESET = dict(w=0.3, l=0.2)

# floorplan (um)
CAP_Y = 11.0
CAP_GAP = 3.0
STORE_X = INTEGRATE + CAP_GAP
TRACK_Y = 3.0
GATE_Y = -2.0
GAP = 1.0

# channel tracks above the row, from the row outwards, and gate tracks below it
TRACKS = ["vss", "vcm", "hold", "x1", "inn", "vg"]
GATES = ["reset1", "reset1_n", "integrate", "integrate_n", "autozero", "autozero_n"]
PORTS = ["vdd", "vss", "vg", "x1", "inn", "vcm"] + GATES


sheet = Sheet("integrator1")
layout, top, layer = sheet.layout, sheet.top, sheet.layer
rect, square, pcell, boxes = sheet.rect, sheet.square, sheet.pcell, sheet.boxes


def place(cell, x, y):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))


# net bookkeeping
track_points = {}


def track_y(net):
    if net in GATES:
        return GATE_Y - GATES.index(net)
    return TRACK_Y + TRACKS.index(net)


def strap(net, x, y, reach=None):
    """Metal2 from a Via1 at (x, y) to the net's track, or on to reach."""
    square("v1", x, y, 0.19)
    track = track_y(net)
    end = track if reach is None else reach
    rect("m2", x - 0.125, min(y - 0.145, end - 0.25), x + 0.125, max(y + 0.145, end + 0.25))
    square("v2", x, track, 0.19)
    track_points.setdefault(net, []).append(x)


def drop(net, x, y_top):
    """Metal4 from y_top down to the net's track."""
    track = track_y(net)
    rect("m4", x - 0.25, track - 0.25, x + 0.25, y_top)
    square("v3", x, track, 0.19)
    track_points.setdefault(net, []).append(x)


# capacitors
# Both top plates are VG. They are joined on TopMetal1 across the gap, and VG leaves them at
# the store capacitor's lower right corner, the end of the row away from x1 and hold.
print("capacitors")
integrate_cap = pcell("cmim", w=INTEGRATE, l=INTEGRATE)
store_cap = pcell("cmim", w=STORE, l=STORE)
place(integrate_cap, 0, CAP_Y)
place(store_cap, STORE_X, CAP_Y)
rect("tm1", INTEGRATE - 1.0, CAP_Y + 2.0, STORE_X + 1.0, CAP_Y + 6.0)


def bottom_tab(net, x):
    """A Metal5 tab below a bottom plate, taken down to the net's track."""
    rect("m5", x - 0.8, CAP_Y - 2.2, x + 0.8, CAP_Y - 0.3)
    for dy in (-1.9, -1.4):
        for dx in (-0.25, 0.25):
            square("v4", x + dx, CAP_Y + dy, 0.19)
    rect("m4", x - 0.5, CAP_Y - 2.15, x + 0.5, CAP_Y - 1.15)
    drop(net, x, CAP_Y - 1.2)


# take VG down beside the store capacitor
VG_X = STORE_X + STORE + 2.0
rect("tm1", STORE_X + STORE - 2.0, CAP_Y - 1.4, VG_X + 0.9, CAP_Y + 3.0)
rect("m5", VG_X - 0.7, CAP_Y - 2.6, VG_X + 0.7, CAP_Y + 0.6)
for dy in (-0.6, 0.25):
    square("tv1", VG_X, CAP_Y + dy, 0.42)
square("v4", VG_X, CAP_Y - 2.2, 0.19)
drop("vg", VG_X, CAP_Y - 2.05)

# devices
print("devices")


def mos(size, x, nets, reach=None):
    """An nmos with its active area's lower left at (x, 0). nets: even stripes, gate, odd stripes."""
    cell = pcell("nmos", w=size["w"], l=size["l"], ng=1)
    place(cell, x, 0)
    stripes = boxes(cell, "m1")
    gates = boxes(cell, "poly")
    active = max(boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    finger = stripes[0][3]

    # Metal1 pads and straps on the stripes
    for k, (x1, _, x2, _) in enumerate(stripes):
        xs = x + (x1 + x2) / 2
        rect("m1", xs - 0.145, finger - 0.29, xs + 0.145, finger + 0.05)
        strap(nets[0] if k % 2 == 0 else nets[2], xs, finger - 0.145)

    # gate bar and contact below the active area
    xc = x + (gates[0][0] + gates[-1][2]) / 2
    half = max(0.18, size["l"] / 2)
    rect("poly", min(x + gates[0][0], xc - half), -0.81, max(x + gates[-1][2], xc + half), -0.36)
    for g in gates:
        rect("poly", x + g[0], -0.4, x + g[2], g[1] + 0.02)
    square("cont", xc, -0.585, 0.16)
    rect("m1", xc - 0.18, -0.78, xc + 0.18, -0.39)
    strap(nets[1], xc, -0.585, reach)
    return x + active[2] - active[0]


def tap(x):
    """A plain 1 um substrate tie at (x, 0) on vss, without the kit cell's sub! label."""
    rect("activ", x, 0, x + 1.0, 1.0)
    rect("psd", x - 0.03, -0.03, x + 1.03, 1.03)
    for dx in (0.3, 0.7):
        for dy in (0.3, 0.7):
            square("cont", x + dx, dy, 0.16)
    rect("m1", x + 0.1, 0.1, x + 0.9, 0.9)
    strap("vss", x + 0.5, 0.75)


def pair(switch, dummy, x, nets, dummy_nets, dummy_first):
    """A switch beside its dummy, the held stripes adjacent and both gate straps equally long."""
    reach = min(track_y(nets[1]), track_y(dummy_nets[1])) - 0.25
    order = [(dummy, dummy_nets), (switch, nets)] if dummy_first else [(switch, nets), (dummy, dummy_nets)]
    for size, stripe_nets in order:
        x = mos(size, x, stripe_nets, reach) + GAP
    return x


# Each switch sits beside its dummy on the held net's side, and the two gate lines run on
# neighbouring tracks. The row runs from hold under the integrating capacitor to VG past the
# store capacitor, so x1 only reaches the middle.
x = 44.0
tap(x)
x += 1.0 + GAP
x = mos(RESET, x, ("vcm", "reset1", "hold")) + GAP
x = pair(JOIN, JOIN_DUMMY, x, ("hold", "integrate", "x1"), ("hold", "integrate_n", "hold"), True)
x = pair(ZERO, ZERO_DUMMY, x + 2.0, ("x1", "autozero", "inn"), ("inn", "autozero_n", "inn"), False)
tap(x)
bottom_tab("inn", x - 1.2)
x = VG_X - 4.2
x = pair(GROUND, GROUND_DUMMY, x, ("vss", "autozero", "vg"), ("vg", "autozero_n", "vg"), False)
tap(x)

# hold from the integrating capacitor
bottom_tab("hold", 47.0)

# tracks and port labels
# A port that reaches no device (vdd and reset1_n) gets a labelled stub at the row's left end.
print("tracks")
for net in PORTS:
    track_points.setdefault(net, [44.0, 46.0])
for net, xs in sorted(track_points.items()):
    y = GATE_Y - len(GATES) if net == "vdd" else track_y(net)
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    rect("m3", x1, y - 0.25, x2, y + 0.25)
    lx = x1 + 0.2
    top.shapes(layer["m3text"]).insert(db.Text(net, db.Trans(nm(lx), nm(y))))
    if net in PORTS:
        rect("m3pin", lx - 0.2, y - 0.25, lx + 0.2, y + 0.25)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")
