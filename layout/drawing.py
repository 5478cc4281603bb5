# Shared drawing helpers

import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "tgo": (44, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
    "m3pin": (30, 2), "m3text": (30, 25),
}


def nm(value):
    return int(round(value * 200)) * 5


class Sheet:
    """One top cell on the kit's layers, with each kit device made once for each size."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.cells = {}

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                                        nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, name, x, y, size):
        x, y, half = nm(x), nm(y), int(round(size * 500))
        self.top.shapes(self.layer[name]).insert(db.Box(x - half, y - half, x + half, y + half))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            text = {k: (f"{v:g}u" if k in ("w", "l") else str(v)) for k, v in params.items()}
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", text)
            print(f"  made {name} {text}")
        return self.cells[key]

    def boxes(self, cell, name):
        found = {(b.left, b.bottom, b.right, b.top) for b in
                 (shape.box for shape in cell.shapes(self.layer[name]).each() if shape.is_box())}
        return sorted(tuple(v / 1000 for v in b) for b in found)
