# Kit LVS of a drawn block

import os
import re
import subprocess
import sys

import klayout.db as db

BLOCK = sys.argv[1]
SCHEMATIC = f"spice/{BLOCK}.sp"
LAYOUT = f"build/gds/{BLOCK}.gds"
DUMMIES = f"layout/{BLOCK}_dummies.cdl"
RUN = f"build/lvs_klayout/{BLOCK}"
DECK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs",
                    "run_lvs.py")

ELEMENTS = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
            "cap_cmim": "C", "rhigh": "R", "rppd": "R", "rsil": "R", "npn13g2": "Q"}

# The kit's deck compares the npn13G2's emitter size, which the simulation netlist leaves to the
# model. These are the fixed device's sizes, as the kit's own schematic symbol writes them.
NPN_SIZE = "le=900n we=70n"


# The deck reads the kit's devices in CDL element forms, so their X instances become M, C, R and Q.
def element(line):
    """The kit device's CDL element line for an X instance, or the line as it is."""
    fields = line.split()
    if not fields or not fields[0].lower().startswith("x"):
        return line
    positional = [f for f in fields if "=" not in f]
    letter = ELEMENTS.get(positional[-1].lower())
    if letter is None:
        return line
    if letter == "Q" and not re.search(r"\b(le|we)=", line, re.IGNORECASE):
        line = f"{line} {NPN_SIZE}"
    return letter + line[1:]


# write the CDL copy
print(f"{BLOCK}: netlist from {SCHEMATIC}")
os.makedirs(RUN, exist_ok=True)
lines = []
for line in open(SCHEMATIC):
    line = re.sub(r"\s\$\s.*$", "", line.rstrip("\n"))
    lines.append(element(line))

# Add the layout's shorted dummies inside the top subcircuit. The deck extracts the array in
# its own cells and joins the plates only after it has purged shorted devices, so it keeps them.
if os.path.exists(DUMMIES):
    end = max(i for i, line in enumerate(lines) if line.strip().lower() == f".ends {BLOCK}".lower())
    lines[end:end] = [line.rstrip("\n") for line in open(DUMMIES)]
    print(f"{BLOCK}: dummies from {DUMMIES}")
netlist = os.path.join(RUN, f"{BLOCK}.cdl")
with open(netlist, "w") as out:
    out.write("\n".join(lines) + "\n")

# run the kit's deck
print(f"{BLOCK}: kit LVS of {LAYOUT}")
log = os.path.join(RUN, "run_lvs.log")
with open(log, "w") as out:
    deck = subprocess.run([sys.executable, DECK, f"--layout={LAYOUT}", f"--netlist={netlist}",
                           f"--topcell={BLOCK}", f"--run_dir={RUN}", "--run_mode=deep"],
                          stdout=out, stderr=subprocess.STDOUT)

# Judge the cross-reference and the log's verdict, because the deck exits 0 on a mismatch.
said_match = "Netlists match" in open(log).read()
lvsdb = os.path.join(RUN, f"{BLOCK}.lvsdb")
if deck.returncode != 0 or not os.path.exists(lvsdb):
    print(f"{BLOCK}: the deck stopped (exit {deck.returncode}), see {log}")
    sys.exit(1)

lvs = db.LayoutVsSchematic()
lvs.read(lvsdb)
xref = lvs.xref()
matched = said_match
for circuits in xref.each_circuit_pair():
    layout, schematic = circuits.first(), circuits.second()
    status = str(circuits.status())
    print(f"{BLOCK}: circuit {layout and layout.name} against {schematic and schematic.name}: {status}")
    if status != "Match":
        matched = False
    pairs = [("net", p) for p in xref.each_net_pair(circuits)] \
        + [("device", p) for p in xref.each_device_pair(circuits)] \
        + [("pin", p) for p in xref.each_pin_pair(circuits)]
    for kind, pair in pairs:
        if str(pair.status()) != "Match":
            names = [item.expanded_name() if item else "-" for item in (pair.first(), pair.second())]
            print(f"  {kind} {pair.status()}: layout {names[0]}, schematic {names[1]}")

if not matched:
    print(f"{BLOCK}: netlists do not match, see {RUN}")
    sys.exit(1)
print(f"{BLOCK}: netlists match")
