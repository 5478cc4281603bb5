#!/usr/bin/env python3
"""himtherm agreement of integrator 1 with the model"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "model"))
import himtherm_params  # noqa: E402
import model_bench  # noqa: E402

CYCLES = 6


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set; signoff runs this after the agreement testbench")
    work = Path(os.environ["SIGNOFF_DIR"])

    # Integrator 1 and the bit of each cycle, as the transistor-level run printed them
    log = (work / "run.log").read_text() if (work / "run.log").is_file() else ""
    circuit = {}
    bits = {}
    for name, value in re.findall(r"(?m)^(int1_mv_\d+|bit_\d+) = (\S+)$", log):
        try:
            number = float(value)
        except ValueError:
            fail(f"{name} = {value} is not a number")
        index = int(name.rsplit("_", 1)[1])
        (circuit if name.startswith("int1") else bits)[index] = number
    if sorted(circuit) != list(range(CYCLES)) or sorted(bits) != list(range(CYCLES)):
        fail("the agreement testbench did not print integrator 1 and the bit for cycles 0 to 5")

    # The run's corner: its header is every line of run.sp above the cells
    deck = (work / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in deck:
        fail("run.sp has no cells line")
    header = "\n".join(deck[1:deck.index(".include cells.spice")]) + "\n"
    temp_match = re.search(r"(?m)^\.temp (\S+)$", header)
    vdd_match = re.search(r"(?m)^\.param vdd=(\S+)$", header)
    if not temp_match or not vdd_match:
        fail("the run's header has no .temp or vdd")
    temp_c = float(temp_match.group(1))
    vdd = float(vdd_match.group(1))
    os.environ["SIGNOFF_NETLIST"] = str(work / "cells.spice")

    # Charges and ota1 at the run's own temperature and supply
    folder = work / "model_charges"
    model_bench.prepare(folder, header, f"{temp_c:g}", "model/charges.sp", {"$SUPPLIES": f"{vdd:g}"})
    print(f"agreement: charge run at {temp_c:g} °C and {vdd:g} V", flush=True)
    lines = [f"run corner=agreement seed=0"] + model_bench.ngspice(folder, "charges ", 1)
    folder = work / "model_ota1"
    model_bench.prepare(folder, header, f"{temp_c:g}", "model/ota1_noise.sp", {})
    ota = himtherm_params.parse_fields(model_bench.ngspice(folder, "ota1 ", 1)[0], folder / "run.log", 0)
    lines.append(f"ota1 gain={ota['gain']:.6g} noise_dvbe_fc=0 noise_vbe_fc=0 "
                 f"c_vg_dvbe_ff={model_bench.C_VG_DVBE_FF:g} c_vg_vbe_ff={model_bench.C_VG_VBE_FF:g}")
    figures = work / "model_figures.txt"
    figures.write_text("\n".join(lines) + "\n")
    if himtherm_params.main(["params", str(figures), "--out", str(work)]) != 0:
        fail("the parameter generator failed")

    # The model driven by the circuit's own bitstream
    bitstream = "".join(str(int(bits[k])) for k in range(CYCLES))
    plan = work / "agreement.plan"
    plan.write_text(f"cycles {temp_c:g} {vdd:g} {CYCLES}\n")
    result = subprocess.run([str(model_bench.MODEL), f"+params={work / 'agreement_seed0.params'}",
                             f"+plan={plan}", f"+bits={bitstream}", "+trace"],
                            capture_output=True, text=True)
    (work / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "plan done" not in result.stdout:
        fail("the model stopped")
    model = {}
    for line in result.stdout.splitlines():
        if line.startswith("x1 "):
            fields = dict(item.split("=") for item in line.split()[1:])
            model[int(fields["cycle"])] = (fields["packet"], float(fields["x1_mv"]))
    if any(k not in model for k in range(CYCLES)):
        fail("the model traced fewer than 6 cycles")

    worst = 0.0
    table = ["cycle bit circuit_mv model_mv"]
    for k in range(CYCLES):
        packet, x1_mv = model[k]
        if (packet == "vbe") != bool(bits[k]):
            fail(f"cycle {k}: the model's packet is {packet}, the circuit's bit {int(bits[k])}")
        print(f"agreement: cycle {k} bit {int(bits[k])} circuit {circuit[k]:+8.3f} mV model {x1_mv:+8.3f} mV")
        table.append(f"{k} {int(bits[k])} {circuit[k]:.4f} {x1_mv:.4f}")
        worst = max(worst, abs(x1_mv - circuit[k]))
    (work / "agreement.txt").write_text("\n".join(table) + "\n")
    print(f"int1_error_mv = {worst:.4f}")


if __name__ == "__main__":
    main()
