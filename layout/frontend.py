# Front-end layout

import os
import sys

import klayout.db as db

from drawing import Sheet, nm

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/frontend.gds"

# device sizes (um)
PIECE = 6.615
EXTENSION_LENGTH = 17.8
EXTENSION_SWITCH = dict(w=1.0, l=0.45)
GROUND_SWITCH = dict(w=1.0, l=0.45)
DISCHARGE = dict(w=4.0, l=0.13, ng=2)
DISCHARGE_DUMMY = dict(w=2.0, l=0.13)
EMITTER_LIFT = dict(w=2.0, l=0.13)
PRECHARGE_UPPER = dict(w=2.0, l=0.13)
PRECHARGE_LOWER = dict(w=1.0, l=0.13)
PRECHARGE_SINK = dict(w=0.3, l=0.13)
UNIT_VG = dict(w=0.3, l=0.13)
UNIT_VSS = dict(w=1.2, l=0.13)
REST_VG = dict(w=2.0, l=0.13)
REST_VSS = dict(w=16.0, l=0.13, ng=8)
JOIN_N = dict(w=2.0, l=0.13)
JOIN_P = dict(w=2.0, l=0.3)
JOIN_DUMMY_N = dict(w=1.0, l=0.13)
JOIN_DUMMY_P = dict(w=1.0, l=0.3)

# floorplan (um)
PITCH = 8.2
ARRAY_Y = 35.0
CENTRE = 2.5 * PITCH + PIECE / 2
STACK_Y = 21.5
TRACK_Y = 6.0
GATE_Y = -2.0
NPN_OFFSET = 13.0
GAP = 1.0

# channel tracks above and below the device row, from the row outwards
TRACKS = ["emitter", "vss", "top_a", "vss", "top_b", "vss", "precharge_mid", "bottom_unit",
          "bottom_rest", "bottom_extension", "vg", "vpre", "vdrv"]
GATES = ["precharge_n", "discharge", "extend", "ground", "vg_unit", "vg_unit_n", "vg_rest",
         "vg_rest_n", "join", "join_n", "join_vdd", "join_vdd_n"]
PORTS = ["vdrv", "vpre", "vss", "vg", "join", "join_n", "join_vdd", "join_vdd_n"]
LOCAL_PORTS = ["precharge_n", "discharge", "extend", "ground", "vg_unit", "vg_unit_n",
               "vg_rest", "vg_rest_n"]


sheet = Sheet("frontend")
layout, top, layer = sheet.layout, sheet.top, sheet.layer
pcell, boxes = sheet.pcell, sheet.boxes


def mirror(x, side):
    return x if side == "a" else 2 * CENTRE - x


def rect(name, x1, y1, x2, y2, side="a"):
    sheet.rect(name, mirror(x1, side), y1, mirror(x2, side), y2)


def square(name, x, y, size, side="a"):
    sheet.square(name, mirror(x, side), y, size)


def place(cell, x, y, side="a", rotation=None):
    if rotation is not None:
        trans = db.Trans(rotation, nm(x), nm(y))
    elif side == "a":
        trans = db.Trans(nm(x), nm(y))
    else:
        trans = db.Trans(db.Trans.M90, nm(mirror(x, side)), nm(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


# net bookkeeping: each net is "name/side", or a bare name for shared nets
track_points = {}


def net(name, side):
    return name if name in PORTS or name in ("top_a", "top_b") else f"{name}/{side}"


def track_ys(full):
    base = full.split("/")[0]
    if base in GATES:
        return [GATE_Y - GATES.index(base)]
    return [TRACK_Y + i for i, name in enumerate(TRACKS) if name == base]


def strap(full, x, y, side, via=True):
    """Metal2 from a Via1 at (x, y) to the net's channel track."""
    if via:
        square("v1", x, y, 0.19, side)
    ys = track_ys(full)
    end = max(ys) if ys[0] > y else min(ys)
    rect("m2", x - 0.125, min(y - 0.145, end - 0.25), x + 0.125, max(y + 0.145, end + 0.25), side)
    for track in ys:
        square("v2", x, track, 0.19, side)
        track_points.setdefault((full, track), []).append(mirror(x, side))


def drop(full, x, y_top, side):
    """Metal4 from y_top down to the net's channel track."""
    track = max(track_ys(full))
    rect("m4", x - 0.25, track - 0.25, x + 0.25, y_top, side)
    square("v3", x, track, 0.19, side)
    track_points.setdefault((full, track), []).append(mirror(x, side))


# capacitor array
print("capacitor array")

COLUMNS = 6
UNIT_ROWS = 5
EXTENSION_ROW = UNIT_ROWS
UNIT_SLOT = (2, 2)
RING = [(c, r) for c in range(-1, COLUMNS + 1) for r in (-1, EXTENSION_ROW + 1)] \
    + [(c, r) for c in (-1, COLUMNS) for r in range(EXTENSION_ROW + 1)]
SPARE = []

# Cell A takes columns 1, 2 and 5 and cell B columns 0, 3 and 4, so mirroring the array about
# its centre line maps one cell onto the other. Whole columns keep the two tops apart: a
# checkerboard put 45 fF between them, which moved ΔVBE by -0.6%.
A_COLUMNS = (1, 2, 5)
A_SLOTS = [(c, r) for r in range(UNIT_ROWS) for c in A_COLUMNS]
piece = pcell("cmim", w=PIECE, l=PIECE)
extension = pcell("cmim", w=PIECE, l=EXTENSION_LENGTH)


def slot_x(c):
    return c * PITCH


def slot_y(r):
    return ARRAY_Y + r * PITCH


def piece_x(c):
    return slot_x(c) + 3.31


for c, r in RING + SPARE:
    place(piece, slot_x(c), slot_y(r))
for c, r in A_SLOTS:
    for side in "ab":
        place(piece, slot_x(c), slot_y(r), side)

# place the extension pieces lengthwise, ending with column 2 (A) and starting with column 3 (B)
# They keep the unit pieces' edge at the centre line, so the top vias of columns 1 and 2 sit
# inside them as they do in a unit piece. 23 um is the most that columns 0 to 2 can take.
extension_x = nm(slot_x(2) + PIECE - EXTENSION_LENGTH) / 1000
for side in "ab":
    left = extension_x if side == "a" else mirror(extension_x + EXTENSION_LENGTH, "b")
    place(extension, left + EXTENSION_LENGTH, slot_y(EXTENSION_ROW), rotation=db.Trans.R90)

# top plates
# Each cell has a TopMetal2 strip over each of its columns. Cell A's strips meet on a TopMetal2
# bus below the array and cell B's stop above it on a TopMetal1 bus. A vss strip runs in every
# gap between columns.
BUS_A = (19.0, 21.0)
BUS_B = (23.2, 25.2)
STACK_X = -3.2
TOP_ROWS = {c: EXTENSION_ROW if c in (1, 2) else UNIT_ROWS - 1 for c in A_COLUMNS}

for c in A_COLUMNS:
    x = piece_x(c)
    for side in "ab":
        bottom = BUS_A[0] if side == "a" else BUS_B[0] + 0.05
        rect("tm2", x - 1.0, bottom, x + 1.0, slot_y(TOP_ROWS[c]) + 6.3, side)
        for r in range(TOP_ROWS[c] + 1):
            square("tv2", x, slot_y(r) + 3.3, 0.9, side)
        if side == "b":
            square("tv2", x, sum(BUS_B) / 2, 0.9, side)
rect("tm2", STACK_X - 1.5, BUS_A[0], piece_x(max(A_COLUMNS)) + 1.0, BUS_A[1])
rect("tm1", STACK_X - 1.5, BUS_B[0], piece_x(max(A_COLUMNS)) + 1.0, BUS_B[1], "b")

for c in range(-1, COLUMNS):
    x = nm(slot_x(c) + (PIECE + PITCH) / 2) / 1000
    rect("tm2", x - 1.0, slot_y(-1) + 2.0, x + 1.0, slot_y(EXTENSION_ROW + 1) + 4.6)
    for r in (-1, EXTENSION_ROW + 1):
        square("tv2", x, slot_y(r) + 3.3, 0.9)

# bottom plates
# A Metal3 strip under each row carries a plate net out to a Metal4 spine under the ring.
SPINE = {"bottom_extension": -7.6, "bottom_rest": -6.6, "bottom_unit": -5.6}


def strip_y(r, kind, side):
    if kind != "bottom_rest":
        return 3.3
    return 1.2 if (r % 2 == 0) == (side == "a") else 5.4


spine_top = {}
for side in "ab":
    for r in range(EXTENSION_ROW + 1):
        groups = {}
        if r < UNIT_ROWS:
            for c, row in A_SLOTS:
                if row == r:
                    kind = "bottom_unit" if (c, r) == UNIT_SLOT else "bottom_rest"
                    groups.setdefault(kind, []).append(piece_x(c))
        else:
            groups["bottom_extension"] = [extension_x + 2.0]
        for kind, xs in groups.items():
            y = slot_y(r) + strip_y(r, kind, side)
            for x in xs:
                for dx in (-0.205, 0.205):
                    square("v4", x + dx, y, 0.19, side)
                    square("v3", x + dx, y, 0.19, side)
                rect("m4", x - 0.35, y - 0.2, x + 0.35, y + 0.2, side)
            rect("m3", SPINE[kind] - 0.3, y - 0.3, max(xs) + 0.45, y + 0.3, side)
            square("v3", SPINE[kind], y, 0.19, side)
            spine_top[kind] = max(spine_top.get(kind, 0), y + 0.3)

for kind, x in SPINE.items():
    for side in "ab":
        drop(net(kind, side), x, spine_top[kind], side)

# dummy ring, both plates on vss
dummies = set(RING + SPARE)
for c, r in dummies:
    x, y = slot_x(c), slot_y(r)
    if (c + 1, r) in dummies:
        rect("m5", x + 6.9, y + 2.0, x + PITCH - 0.3, y + 4.6)
        rect("tm1", x + 6.0, y + 2.0, x + PITCH + 0.6, y + 4.6)
    if (c, r + 1) in dummies:
        rect("m5", x + 2.0, y + 6.9, x + 4.6, y + PITCH - 0.3)
        rect("tm1", x + 2.0, y + 6.0, x + 4.6, y + PITCH + 0.6)

# tie the ring to vss beside the array
for side in "ab":
    y = slot_y(0)
    rect("tm1", -11.5, y + 2.0, -6.0, y + 4.6, side)
    rect("m5", -11.5, y + 2.0, -7.0, y + 4.6, side)
    rect("tm1", -13.5, y + 0.5, -10.5, y + 6.1, side)
    rect("m5", -13.2, y + 0.8, -10.8, y + 5.8, side)
    for dy in (2.3, 3.3, 4.3):
        square("tv1", -12.0, y + dy, 0.42, side)
    square("v4", -12.0, y + 1.1, 0.19, side)
    drop("vss", -12.0, y + 1.25, side)

# take each top down to Metal4
rect("tm1", STACK_X - 1.5, BUS_A[0], STACK_X + 1.5, BUS_A[1] + 1.0)
square("tv2", STACK_X, BUS_A[0] + 0.95, 0.9)
square("tv1", STACK_X, BUS_A[1] + 0.2, 0.42)
rect("m5", STACK_X - 0.8, BUS_A[0] + 0.3, STACK_X + 0.8, BUS_A[1] + 0.9)
square("v4", STACK_X, BUS_A[0] + 0.5, 0.19)
drop("top_a", STACK_X, BUS_A[0] + 0.65, "a")
square("tv1", STACK_X, sum(BUS_B) / 2, 0.42, "b")
rect("m5", STACK_X - 0.8, BUS_B[0] + 0.1, STACK_X + 0.8, BUS_B[1] - 0.3, "b")
square("v4", STACK_X, BUS_B[0] + 0.4, 0.19, "b")
drop("top_b", STACK_X, BUS_B[0] + 0.55, "b")

# devices
print("devices")


def mos(kind, size, x, nets, side, tie_gate=False):
    """A transistor with its active area's lower left at (x, 0). nets: even stripes, gate, odd stripes."""
    cell = pcell(kind, w=size["w"], l=size["l"], ng=size.get("ng", 1))
    place(cell, x, 0, side)
    stripes = boxes(cell, "m1")
    gates = boxes(cell, "poly")
    active = max(boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    finger = stripes[0][3]
    if kind == "pmos":
        rect("psd", x - 0.18, -1.0, x + active[2] + 0.18, finger + 0.3, side)

    # Metal1 pads and straps on the stripes
    for k, (x1, _, x2, _) in enumerate(stripes):
        xs = x + (x1 + x2) / 2
        rect("m1", xs - 0.145, finger - 0.29, xs + 0.145, finger + 0.05, side)
        strap(nets[0] if k % 2 == 0 else nets[2], xs, finger - 0.145, side)

    # gate bar and contact below the active area
    xc = x + (gates[0][0] + gates[-1][2]) / 2
    half = max(0.18, size["l"] / 2)
    rect("poly", min(x + gates[0][0], xc - half), -0.81, max(x + gates[-1][2], xc + half), -0.36, side)
    for g in gates:
        rect("poly", x + g[0], -0.4, x + g[2], -0.18, side)
    square("cont", xc, -0.585, 0.16, side)
    rect("m1", xc - 0.18, -0.78, xc + 0.18, -0.39, side)
    if tie_gate:
        x1, _, x2, _ = stripes[0]
        rect("m1", x + x1, -0.78, xc, -0.39, side)
        rect("m1", x + x1, -0.78, x + x2, 0.0, side)
    else:
        strap(nets[1], xc, -0.585, side)
    return x + active[2] - active[0]


def tap(kind, x, side):
    """A substrate or well tie at (x, 0), 1 um square, on vss or vdrv."""
    # Draw plain ties, not the kit's ntap1 and ptap1 cells. Their "well" and "sub!" labels make
    # the kit's KLayout LVS extract a tap device, which the schematic does not hold.
    x = nm(x) / 1000
    rect("activ", x, 0, x + 1.0, 1.0, side)
    for cx in (0.16, 0.5, 0.84):
        for cy in (0.16, 0.5, 0.84):
            square("cont", x + cx, cy, 0.16, side)
    rect("m1", x + 0.08, 0.03, x + 0.92, 0.97, side)
    if kind == "substrate":
        rect("psd", x - 0.03, -0.03, x + 1.03, 1.03, side)
    strap("vss" if kind == "substrate" else "vdrv", x + 0.5, 0.75, side)


def width(kind, size):
    cell = pcell(kind, w=size["w"], l=size["l"], ng=size.get("ng", 1))
    active = max(boxes(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    return active[2] - active[0]


def npn(x, side):
    """The kit's npn13G2 at (x, 1), base and collector joined on both sides."""
    centre = mirror(x, side)
    place(npn_cell, centre, 1.0, rotation=db.Trans.R0)
    for s in (-1, 1):
        rect("m1", x + s * 0.9, -0.25, x + s * 1.5, -0.01, side)
        rect("m1", x + s * 0.9, 2.02, x + s * 1.5, 2.26, side)
        rect("m1", x + s * 1.2, -0.25, x + s * 1.5, 2.26, side)
        strap(f"top_{side}", x + s * 1.35, 1.9, side)
    strap(net("emitter", side), x, 1.65, side, via=False)


library = db.Layout()
library.read(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds",
                          "sg13g2_pr.gds"))
npn_cell = top.layout().create_cell("npn13G2")
npn_cell.copy_tree(library.cell("npn13G2"))

# Cell A's row runs outwards from its npn13G2, and cell B's is its mirror image.
for side in "ab":
    def n(name):
        return net(name, side)

    x_npn = CENTRE - NPN_OFFSET
    npn(x_npn, side)
    tap("substrate", x_npn + 4.35, side)
    cursor = x_npn - 3.35 - GAP

    def left_of(kind, size, gap=GAP):
        global cursor
        x = nm(cursor - width(kind, size)) / 1000
        cursor = x - gap
        return x

    tap("substrate", cursor - 1.0, side)
    cursor -= 1.0 + GAP

    # discharge switch between its dummies
    mos("nmos", DISCHARGE_DUMMY, left_of("nmos", DISCHARGE_DUMMY), ("vss", "vss", "vss"), side, tie_gate=True)
    mos("nmos", DISCHARGE, left_of("nmos", DISCHARGE), ("vss", n("discharge"), n("emitter")), side)
    mos("nmos", DISCHARGE_DUMMY, left_of("nmos", DISCHARGE_DUMMY, 1.5), ("vss", "vss", "vss"), side,
        tie_gate=True)

    # PMOS devices in one well on vdrv
    well_right = cursor + 0.7
    mos("pmos", EMITTER_LIFT, left_of("pmos", EMITTER_LIFT), ("vdrv", n("discharge"), n("emitter")), side)
    mos("pmos", PRECHARGE_LOWER, left_of("pmos", PRECHARGE_LOWER), (n("precharge_mid"), n("precharge_n"), f"top_{side}"), side)
    mos("pmos", PRECHARGE_UPPER, left_of("pmos", PRECHARGE_UPPER), ("vpre", n("precharge_n"), n("precharge_mid")), side)
    tap("well", cursor - 1.0, side)
    well_left = cursor - 1.0 - 0.5
    rect("nwell", well_left, -1.2, well_right, 2.6, side)
    cursor = well_left - 1.2

    # plate switches and the precharge sink
    mos("nmos", PRECHARGE_SINK, left_of("nmos", PRECHARGE_SINK), ("vss", n("precharge_n"), n("precharge_mid")), side)
    mos("nmos", UNIT_VG, left_of("nmos", UNIT_VG), ("vg", n("vg_unit"), n("bottom_unit")), side)
    mos("nmos", UNIT_VSS, left_of("nmos", UNIT_VSS), ("vss", n("vg_unit_n"), n("bottom_unit")), side)
    mos("nmos", REST_VG, left_of("nmos", REST_VG), ("vg", n("vg_rest"), n("bottom_rest")), side)
    mos("nmos", REST_VSS, left_of("nmos", REST_VSS), ("vss", n("vg_rest_n"), n("bottom_rest")), side)
    tap("substrate", cursor - 1.0, side)
    cursor -= 1.0 + GAP

    # thick-oxide switches under one ThickGateOx
    oxide_right = cursor
    cursor -= 0.4
    mos("nmosHV", GROUND_SWITCH, left_of("nmosHV", GROUND_SWITCH, 1.2), ("vss", n("ground"), f"top_{side}"), side)
    mos("nmosHV", EXTENSION_SWITCH, left_of("nmosHV", EXTENSION_SWITCH), ("vss", n("extend"), n("bottom_extension")), side)
    oxide_left = cursor + GAP - 0.4
    rect("tgo", oxide_left, -1.1, oxide_right, 1.55, side)
    tap("substrate", oxide_left - 2.0, side)

# join between the two tops, NMOS left of the centre line and PMOS right of it
x = nm(CENTRE - 1.0 - 3 * width("nmos", JOIN_N) - 1.2) / 1000
x = mos("nmos", JOIN_DUMMY_N, x, ("top_a", "join_n", "top_a"), "a") + 0.6
x = mos("nmos", JOIN_N, x, ("top_a", "join", "top_b"), "a") + 0.6
mos("nmos", JOIN_DUMMY_N, x, ("top_b", "join_n", "top_b"), "a")
x = nm(CENTRE + 0.5) / 1000
x = mos("pmos", JOIN_DUMMY_P, x, ("top_a", "join_vdd", "top_a"), "a") + 0.7
x = mos("pmos", JOIN_P, x, ("top_a", "join_vdd_n", "top_b"), "a") + 0.7
x = mos("pmos", JOIN_DUMMY_P, x, ("top_b", "join_vdd", "top_b"), "a") + 0.7
tap("well", x, "a")
rect("nwell", CENTRE, -1.2, x + 1.3, 2.6)

# channel tracks and port labels
print("tracks")
labelled = set()
for (full, y), xs in sorted(track_points.items()):
    x1, x2 = min(xs) - 0.3, max(xs) + 0.3
    rect("m3", x1, y - 0.25, x2, y + 0.25)
    name, _, side = full.partition("/")
    if name in LOCAL_PORTS:
        label = f"{name[:-2]}_{side}_n" if name.endswith("_n") else f"{name}_{side}"
    elif name in PORTS or name in ("top_a", "top_b"):
        label = name
    else:
        continue
    if (name, side) in labelled:
        continue
    labelled.add((name, side))
    lx = x1 + 0.2 if side != "b" else x2 - 0.2
    top.shapes(layer["m3text"]).insert(db.Text(label, db.Trans(nm(lx), nm(y))))
    if label not in ("top_a", "top_b"):
        rect("m3pin", lx - 0.2, y - 0.25, lx + 0.2, y + 0.25)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"wrote {OUTPUT}: {box.width():.1f} x {box.height():.1f} um")
