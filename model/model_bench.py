#!/usr/bin/env python3
"""himtherm model testbench"""

import math
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
import himtherm_params  # noqa: E402

# Temperatures of the charge runs and of the readings
# A mismatch sample runs the two ends only and takes the T·ln(T) terms of its charges from the
# typical run (model/typical.params): mismatch moves the charges' offset and slope, while their
# curvature is set by the npn13G2's physics and the discharge timing.
CHARGE_TEMPS = (-40, 25, 105)
SAMPLE_CHARGE_TEMPS = (-40, 105)
TYPICAL = ROOT / "model" / "typical.params"
READ_TEMPS = (-40, -20, 0, 25, 45, 65, 85, 105)
TRIM_TEMP = 25.0
TRIM_VDD = 1.2
SUPPLY_LOW = 1.08
SUPPLY_HIGH = 1.32
RESOLUTION_REPEATS = 64

# Capacitances of the noise estimate
# A ΔVBE packet takes the tops (about 1 pF each) through the packet capacitance (packet testbench,
# 471 to 473 fF at tt), and a VBE packet takes one 66.7 fF unit. From VG, each packet is its
# pieces in series with the rest of its tops, so VG sees about the packet capacitance, plus 20 fF
# of wiring. ota1's noise reaches C_int1 through that capacitance.
C_TOP_FF = 1000.0
C_PACKET_FF = 472.0
C_UNIT_FF = 66.7
C_VG_DVBE_FF = 492.0
C_VG_VBE_FF = 82.0
BOLTZMANN = 1.380649e-23

MODEL = ROOT / "build" / "model" / "model_tb"


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {kit / (name + '.osdi')}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(folder, header, temp_c, deck, substitutions):
    folder.mkdir(parents=True, exist_ok=True)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp_c}", header)
    if f".temp {temp_c}" not in text:
        fail("the corner's header has no .temp line")
    (folder / "header.spice").write_text(text)
    (folder / "cells.spice").write_text(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    spiceinit(folder)
    deck_text = (ROOT / deck).read_text().replace("$ROOT", str(ROOT))
    for key, value in substitutions.items():
        deck_text = deck_text.replace(key, value)
    (folder / "run.sp").write_text(deck_text)


def ngspice(folder, pattern, expected):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    lines = [line for line in result.stdout.splitlines() if line.startswith(pattern)]
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("error")]
    if result.returncode != 0 or errors or len(lines) != expected:
        fail(f"ngspice in {folder.name} ended with code {result.returncode}, {len(lines)} of "
             f"{expected} '{pattern}' lines, {' '.join(errors[:2])}")
    return lines


def ngspice_each(jobs, side_by_side):
    """ngspice(folder, pattern, expected) for every job, at once or one after another, in order."""
    with ThreadPoolExecutor(len(jobs) if side_by_side else 1) as pool:
        return list(pool.map(lambda job: ngspice(*job), jobs))


def run_model(params, plan_lines, folder, name, noise=False, seed=1):
    plan = folder / f"{name}.plan"
    plan.write_text("\n".join(plan_lines) + "\n")
    command = [str(MODEL), f"+params={params}", f"+plan={plan}", f"+seed={seed}"]
    if noise:
        command.append("+noise")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "plan done" not in result.stdout:
        fail(f"the model stopped in {name}: {(result.stdout + result.stderr).strip().splitlines()[-1:]}")
    readings = []
    for line in result.stdout.splitlines():
        if line.startswith("reading "):
            fields = dict(item.split("=") for item in line.split()[1:])
            readings.append((float(fields["temp"]), float(fields["vdd"]), int(fields["trim"]),
                             int(fields["code"]), int(fields["temperature"]) / 1024.0))
    return readings


def main():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set; signoff runs this testbench")
    if not MODEL.is_file():
        fail(f"{MODEL.relative_to(ROOT)} is not built; run make model")
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = os.environ["SIGNOFF_CORNER"]
    seed_text = os.environ.get("SIGNOFF_SEED", "")
    sample = seed_text != ""
    own_vdd = float(os.environ["SIGNOFF_VDD"])

    # A mismatch sample needs its own supply only. A corner runs the supply pair, between which
    # the model interpolates 1.2 V.
    supplies = [own_vdd] if sample else [SUPPLY_LOW, SUPPLY_HIGH]
    supply_list = " ".join(f"{supply:g}" for supply in supplies)

    # Charge runs
    run_lines = [f"run corner={corner} seed={int(seed_text) if sample else 0}"]
    jobs = []
    for temp_c in (SAMPLE_CHARGE_TEMPS if sample else CHARGE_TEMPS):
        folder = work / f"charges_{temp_c}"
        prepare(folder, header, temp_c, "model/charges.sp", {"$SUPPLIES": supply_list})
        print(f"model: charge run at {temp_c} °C, {supply_list} V", flush=True)
        jobs.append((folder, "charges ", len(supplies)))

    # ota1's gain and noise at 25 °C and the corner's supply
    folder = work / "ota1"
    prepare(folder, header, 25, "model/ota1_noise.sp", {})
    print("model: ota1 gain and noise", flush=True)
    jobs.append((folder, "ota1 ", 1))

    # Run a corner's decks side by side, each ngspice on one thread, so that the run takes the time
    # of its longest deck. A mismatch sample runs its decks one after another, because the 20
    # samples already fill the cores and more processes than cores cost CPU time.
    *charges, ota_lines = ngspice_each(jobs, side_by_side=not sample)
    for lines in charges:
        run_lines += lines
    ota = himtherm_params.parse_fields(ota_lines[0], folder / "run.log", 0)
    kt = BOLTZMANN * (25 + 273.15)
    noise_in = ota["x1_noise_uv"] * 1e-6 / ota["noise_gain"]
    noise = {}
    for packet, c_sampled, c_vg in (("dvbe", 2 * C_PACKET_FF ** 2 / C_TOP_FF, C_VG_DVBE_FF),
                                    ("vbe", C_UNIT_FF ** 2 / C_TOP_FF, C_VG_VBE_FF)):
        q_ktc = math.sqrt(kt * (c_sampled + c_vg) * 1e-15)
        q_ota = c_vg * 1e-15 * noise_in
        noise[packet] = 1e15 * math.hypot(q_ktc, q_ota)
        print(f"model: {packet} packet noise {noise[packet]:.3f} fC ({1e15 * q_ktc:.3f} kT/C, "
              f"{1e15 * q_ota:.3f} ota1)", flush=True)
    run_lines.append(f"ota1 gain={ota['gain']:.6g} noise_dvbe_fc={noise['dvbe']:.6g} "
                     f"noise_vbe_fc={noise['vbe']:.6g} c_vg_dvbe_ff={C_VG_DVBE_FF:g} c_vg_vbe_ff={C_VG_VBE_FF:g}")

    # Parameter file
    figures = work / "figures.txt"
    figures.write_text("\n".join(run_lines) + "\n")
    curvature = ["--curvature", str(TYPICAL)] if sample else []
    if himtherm_params.main(["params", str(figures), "--out", str(work)] + curvature) != 0:
        fail("the parameter generator failed")
    params = sorted(work.glob("*.params"))
    if len(params) != 1:
        fail(f"{len(params)} parameter files")
    params = params[0]

    # Trim at 25 °C and 1.2 V, then read every temperature at the corner's supply
    plan = [f"trim {TRIM_TEMP} {TRIM_VDD}"]
    plan += [f"read {temp_c} {own_vdd:g} 1" for temp_c in READ_TEMPS]
    if not sample:
        plan += [f"read {temp_c} {supply:g} 1" for temp_c in READ_TEMPS for supply in (SUPPLY_LOW, SUPPLY_HIGH)]
    print("model: trim and temperature sweep", flush=True)
    readings = run_model(params, plan, work, "sweep")
    trim = readings[0][2]
    own = {temp: reading for temp, vdd, _, _, reading in readings if abs(vdd - own_vdd) < 1e-4}
    if sorted(own) != sorted(float(t) for t in READ_TEMPS):
        fail("the sweep misses a temperature")
    for temp_c in READ_TEMPS:
        print(f"model: {temp_c:4d} °C reads {own[temp_c]:8.3f} °C, error {own[temp_c] - temp_c:+.3f} °C")
    print(f"trim_word = {trim}")
    print(f"inaccuracy_c = {max(abs(own[t] - t) for t in READ_TEMPS):.4f}")

    if not sample:
        low = {temp: reading for temp, vdd, _, _, reading in readings if abs(vdd - SUPPLY_LOW) < 1e-4}
        high = {temp: reading for temp, vdd, _, _, reading in readings if abs(vdd - SUPPLY_HIGH) < 1e-4}
        slopes = [abs(high[t] - low[t]) / (SUPPLY_HIGH - SUPPLY_LOW) for t in READ_TEMPS]
        print(f"pss_c_per_v = {max(slopes):.4f}")

        # Repeated conversions at 25 °C with the noise estimate
        print("model: repeated conversions with noise", flush=True)
        repeats = run_model(params, [f"set_trim {trim}", f"read {TRIM_TEMP} {own_vdd:g} {RESOLUTION_REPEATS}"],
                            work, "resolution", noise=True, seed=1)
        values = [reading for *_, reading in repeats]
        if len(values) != RESOLUTION_REPEATS:
            fail("the resolution run is short")
        print(f"resolution_mk = {1000 * statistics.stdev(values):.3f}")


if __name__ == "__main__":
    main()
