# Block areas

import argparse
import math
import os
import re
import sys

import klayout.db as db

BLOCKS = ["frontend", "ota1", "ota2", "bias", "integrator1", "integrator2", "adder", "comparator",
          "drivers", "driver_rail"]
DRAWN = ["frontend", "ota1", "integrator1"]

# The logic top is not estimated here. Its figure is the cell area of the OpenROAD flow's
# synthesis for area (flow/), as given in the datasheet.
LOGIC_TOP = ("logic top", 28000)

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PLATES = {"cap_cmim", "rhigh", "rppd", "rsil"}
BIPOLARS = {"npn13g2": "npn13G2", "pnpmpa": "pnpMPA"}
IGNORED = {"ng", "ad", "as", "pd", "ps", "b", "selft", "ac", "pc", "trise"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
         "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*(?![\w.])")
TOKEN = re.compile(r"[^\s=]+=\{[^}]*\}|[^\s=]+=\S+|\S+")

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")


class ReadError(Exception):
    pass


def value(text, params, where):
    expression = text.strip("{}").strip()
    expression = NUMBER.sub(lambda match: repr(float(match.group(1)) * SCALE.get(match.group(2), 1.0)),
                            expression)
    try:
        return float(eval(expression, {"__builtins__": {}}, params))
    except Exception:
        raise ReadError(f"{where}: cannot evaluate '{text}'")


def read_deck(path):
    """Return the subcircuits of a deck as {name: (params, instances)}."""
    lines = []
    with open(path) as deck:
        for number, raw in enumerate(deck, 1):
            line = raw.split(" $")[0].rstrip().lower()
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            elif line and not line.startswith("*"):
                lines.append((number, line))

    subcircuits = {}
    current = None
    for number, line in lines:
        where = f"{path}:{number}"
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = TOKEN.findall(line)
        head = tokens[0]

        if head == ".subckt":
            current = tokens[1]
            subcircuits[current] = ({}, [])
        elif head == ".ends":
            current = None
        elif current is None:
            raise ReadError(f"{where}: line outside a subcircuit: {line}")
        elif head == ".param":
            params = subcircuits[current][0]
            for token in tokens[1:]:
                name, _, text = token.partition("=")
                params[name] = value(text, params, where)
        elif head.startswith("cw_") and len(tokens) == 4:
            continue
        elif head.startswith("x"):
            plain = [token for token in tokens if "=" not in token]
            settings = dict(token.split("=", 1) for token in tokens if "=" in token)
            if len(plain) < 3:
                raise ReadError(f"{where}: cannot read instance: {line}")
            subcircuits[current][1].append((where, plain[0], plain[-1], settings))
        else:
            raise ReadError(f"{where}: cannot read line: {line}")
    return subcircuits


class Kit:
    def __init__(self):
        self.cells = {}
        self.layout = None
        library = db.Layout()
        library.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
        self.fixed = {cell.name: cell.dbbox() for cell in library.each_cell()}

        with open(os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")) as lef:
            text = lef.read()
        self.stdcells = {name.lower(): float(x) * float(y) for name, x, y in
                         re.findall(r"MACRO (\S+).*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)}

    def pcell(self, name, **params):
        """Bounding box area of one of the kit's SG13_dev PCells, in um2."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            if self.layout is None:
                python = os.path.join(KIT, "libs.tech", "klayout", "python")
                sys.path += [python, os.path.join(python, "pycell4klayout-api", "source", "python")]
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
                self.layout = db.Layout()
                self.layout.technology_name = "sg13g2"
            cell = self.layout.create_cell(name, "SG13_dev", params)
            box = cell.dbbox()
            self.cells[key] = box.width() * box.height()
        return self.cells[key]

    def bipolar(self, model, settings, params, where):
        name = BIPOLARS[model]
        if name == "npn13G2":
            if value(settings.get("nx", "1"), params, where) != 1:
                raise ReadError(f"{where}: npn13G2 with Nx other than 1 has no fixed cell")
            box = self.fixed[name]
            return box.width() * box.height()

        # Recover the emitter's w and l from its area and perimeter, w being the shorter side.
        if "w" in settings and "l" in settings:
            width = value(settings["w"], params, where) * 1e6
            length = value(settings["l"], params, where) * 1e6
        elif "a" in settings and "p" in settings:
            area = value(settings["a"], params, where) * 1e12
            half = value(settings["p"], params, where) * 1e6 / 2
            root = math.sqrt(max(half * half - 4 * area, 0.0))
            width, length = (half - root) / 2, (half + root) / 2
        else:
            raise ReadError(f"{where}: pnpMPA needs w and l, or a and p")
        return self.pcell(name, w=f"{width:.3f}u", l=f"{length:.3f}u")


def device_area(kit_data, deck, name, found=None, scale=1.0):
    """Sum of the device areas of one subcircuit in um2. MOS and plate devices are also listed in found."""
    params, instances = deck[name]
    total = 0.0
    for where, instance, model, settings in instances:
        unknown = set(settings) - IGNORED - {"w", "l", "m", "nx", "a", "p"}
        if unknown:
            raise ReadError(f"{where}: unexpected parameter {', '.join(sorted(unknown))} on {instance}")
        count = value(settings.get("m", "1"), params, where)

        if model in deck:
            area = device_area(kit_data, deck, model, found, scale * count)
        elif model in MOS or model in PLATES:
            # A MOS device's w is the total over its fingers, so ng does not enter the gate area.
            if "w" not in settings or "l" not in settings:
                raise ReadError(f"{where}: {instance} has no w or l")
            width = value(settings["w"], params, where) * 1e6
            length = value(settings["l"], params, where) * 1e6
            area = width * length
            if found is not None:
                fingers = int(value(settings.get("ng", "1"), params, where))
                found.append((instance, model, count * scale, area * count * scale, (width, length, fingers)))
        elif model in BIPOLARS:
            area = kit_data.bipolar(model, settings, params, where)
        elif model in kit_data.stdcells:
            area = kit_data.stdcells[model]
        else:
            raise ReadError(f"{where}: unknown device {model} on {instance}")
        total += area * count
    return total


def drawn_area(gds, block):
    path = os.path.join(gds, f"{block}.gds")
    if not os.path.exists(path):
        raise ReadError(f"{path} is missing, but {block} is listed as drawn. "
                        f"Build its layout, or take {block} off the drawn list.")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(block)
    if cell is None:
        raise ReadError(f"{path} has no cell named {block}")
    box = cell.dbbox()
    return box.width() * box.height(), box


def rounded(area):
    if area <= 0:
        return 0
    digits = 3 - int(math.floor(math.log10(area))) - 1
    return int(round(area, min(digits, 0)))


def main():
    parser = argparse.ArgumentParser(description="Print the area of every himtherm block.")
    parser.add_argument("--spice", default="spice")
    parser.add_argument("--gds", default="build/gds")
    args = parser.parse_args()

    kit_data = Kit()

    # read every block's devices
    devices = {}
    decoupling = []
    for block in BLOCKS:
        path = os.path.join(args.spice, f"{block}.sp")
        deck = read_deck(path)
        if block not in deck:
            raise ReadError(f"{path} has no subcircuit named {block}")
        found = []
        devices[block] = device_area(kit_data, deck, block, found=found)
        if block == "driver_rail":
            decoupling = [item for item in found if "decouple" in item[0] and item[1] == "sg13_hv_nmos"]
        print(f"read {path}: {devices[block]:.0f} um2 of devices")

    # measure the drawn blocks
    drawn = {}
    for block in DRAWN:
        drawn[block], box = drawn_area(args.gds, block)
        print(f"read {args.gds}/{block}.gds: {box.width():.2f} x {box.height():.2f} um, "
              f"{drawn[block] / devices[block]:.2f} times its devices")

    # calibrate the layout factor on every drawn block together
    drawn_sum = sum(drawn.values())
    device_sum = sum(devices[block] for block in drawn)
    factor = drawn_sum / device_sum
    print(f"layout factor {factor:.2f}, from {', '.join(DRAWN)} ({drawn_sum:.0f} um2 drawn "
          f"over {device_sum:.0f} um2 of devices)")

    # report the rail's decoupling
    if decoupling:
        count = sum(item[2] for item in decoupling)
        share = sum(item[3] for item in decoupling)
        footprint = sum(item[2] * kit_data.pcell("nmosHV", w=f"{item[4][0]:g}u", l=f"{item[4][1]:g}u",
                                                  ng=str(item[4][2])) for item in decoupling)
        print(f"driver_rail decoupling: {count:.0f} sg13_hv_nmos devices, {share:.0f} um2 of gate, "
              f"{100 * share / devices['driver_rail']:.0f}% of the rail's devices, "
              f"{footprint:.0f} um2 as the kit's nmosHV cells")

    # print the table
    print()
    print("| Block | Devices (µm²) | Area (µm²) | Source |")
    print("|---|---:|---:|---|")
    total = 0
    for block in BLOCKS:
        if block in drawn:
            area, source = round(drawn[block]), "drawn (GDS bounding box)"
        else:
            area, source = rounded(devices[block] * factor), f"estimated (devices × {factor:.2f})"
        total += area
        print(f"| {block} | {devices[block]:,.0f} | {area:,} | {source} |")
    name, logic_area = LOGIC_TOP
    total += logic_area
    print(f"| {name} | | {logic_area:,} | from the flow |")
    print(f"| IP total | | {rounded(total):,} | |")

    # give the total with no layout factor
    bare = sum(round(drawn[block]) if block in drawn else devices[block] for block in BLOCKS) + logic_area
    print()
    print(f"With no layout factor on the estimated blocks the IP total is {rounded(bare):,} um2.")


if __name__ == "__main__":
    try:
        main()
    except ReadError as error:
        sys.exit(f"areas: {error}")
