#!/usr/bin/env python3
"""himtherm model records: error after trim at 1 °C steps, and the error budget"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "model_tb"
TRIM_TEMP = 25.0
TRIM_VDD = 1.2
BUDGET_TEMPS = (-40, -20, 0, 25, 45, 65, 85, 105)

# Terms of the error budget, each turned off in the model by its +drop name
BUDGET_TERMS = (("curvature", "curvature"), ("residual offset charge", "offset"),
                ("ota1 finite gain", "gain"), ("packet charge errors", "packet"))


def run_model(params, plan_lines, work, name, extra=()):
    plan = work / f"{name}.plan"
    plan.write_text("\n".join(plan_lines) + "\n")
    result = subprocess.run([str(MODEL), f"+params={params}", f"+plan={plan}", *extra],
                            capture_output=True, text=True)
    if result.returncode != 0 or "plan done" not in result.stdout:
        raise RuntimeError(f"the model stopped on {params}")
    trim = None
    readings = {}
    for line in result.stdout.splitlines():
        if line.startswith("trim = "):
            trim = int(line.split("=")[1])
        if line.startswith("reading "):
            fields = dict(item.split("=") for item in line.split()[1:])
            readings.setdefault(float(fields["temp"]), []).append(int(fields["temperature"]) / 1024.0)
    return trim, readings


def runs_of(folder):
    """Every corner and sample of a signoff run of the model testbench, with its supply."""
    runs = []
    for params in sorted(Path(folder).glob("*/*.params")):
        header = (params.parent / "header.spice").read_text()
        match = re.search(r"(?m)^\.param vdd=(\S+)$", header)
        if not match:
            raise RuntimeError(f"{params.parent} has no supply in its header")
        runs.append((params.parent.name, params, float(match.group(1))))
    if not runs:
        raise RuntimeError(f"no parameter files under {folder}")
    return runs


def sweep(entry, work):
    name, params, vdd = entry
    plan = [f"trim {TRIM_TEMP} {TRIM_VDD}"] + [f"read {t} {vdd:g} 1" for t in range(-40, 106)]
    trim, readings = run_model(params, plan, work, name)
    return name, vdd, trim, {t: readings[float(t)][0] - t for t in range(-40, 106)}


def with_typical_vbe(params, typical, out):
    """The corner's parameter file with the typical run's held V_L at the same points: each VBE
    packet is scaled by the ratio of the two, so the corner keeps its own capacitors."""
    held = {}
    for line in typical.read_text().splitlines():
        words = line.split()
        if words and words[0] == "point":
            held[(words[1], words[2])] = (float(words[10]), float(words[11]))
    lines = []
    for line in params.read_text().splitlines():
        words = line.split()
        if words and words[0] == "point":
            key = (words[1], words[2])
            if key not in held:
                raise RuntimeError(f"the typical run has no point at {key}")
            for charge, level, typical_level in ((6, 10, held[key][0]), (7, 11, held[key][1])):
                words[charge] = f"{float(words[charge]) * typical_level / float(words[level]):.9g}"
                words[level] = f"{typical_level:.9g}"
            line = " ".join(words)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


def budget(entry, work, typical):
    name, params, vdd = entry
    rows = []
    plan = [f"trim {TRIM_TEMP} {TRIM_VDD}"] + [f"read {t} {vdd:g} 1" for t in BUDGET_TEMPS]
    _, full = run_model(params, plan, work, f"{name}_full")
    worst_full = max(abs(full[float(t)][0] - t) for t in BUDGET_TEMPS)
    variants = [(label, params, [f"+drop={term}"]) for label, term in BUDGET_TERMS]
    if typical is not None and params != typical:
        variants.append(("VBE spread against tt", with_typical_vbe(params, typical, work / f"{name}_vbe.params"), []))
    for label, variant, extra in variants:
        _, dropped = run_model(variant, plan, work, f"{name}_{label.split()[0]}", extra=extra)
        worst = max(abs(dropped[float(t)][0] - t) for t in BUDGET_TEMPS)
        shift = max(abs(full[float(t)][0] - dropped[float(t)][0]) for t in BUDGET_TEMPS)
        rows.append((label, worst, shift))
    return name, worst_full, rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model testbench's run folder (build/signoff/NAME/spec/model)")
    parser.add_argument("--out", required=True, help="folder for the records")
    parser.add_argument("--run", required=True, help="name of the run that made the parameter files")
    parser.add_argument("-j", type=int, default=2)
    args = parser.parse_args()

    if not MODEL.is_file():
        print("error: build/model/model_tb is not built; run make model")
        return 1
    out = Path(args.out)
    work = ROOT / "build" / "records"
    work.mkdir(parents=True, exist_ok=True)
    out.mkdir(parents=True, exist_ok=True)
    runs = runs_of(args.folder)

    # Error after trim at 1 °C steps
    print(f"records: {len(runs)} corners and samples at 1 °C steps", flush=True)
    with ThreadPoolExecutor(args.j) as pool:
        sweeps = list(pool.map(lambda entry: sweep(entry, work), runs))
    lines = [f"# Error after the 25 °C, 1.2 V trim, model, parameters from {args.run}; "
             "written by model/records.py",
             "run,vdd,trim," + ",".join(str(t) for t in range(-40, 106))]
    for name, vdd, trim, errors in sweeps:
        lines.append(f"{name},{vdd:g},{trim}," + ",".join(f"{errors[t]:.4f}" for t in range(-40, 106)))
        worst_t = max(errors, key=lambda t: abs(errors[t]))
        print(f"records: {name:16s} trim {trim:5d}, worst {errors[worst_t]:+.3f} °C at {worst_t} °C")
    (out / "error_after_trim.csv").write_text("\n".join(lines) + "\n")

    # Error budget: each term turned off in turn
    print("records: error budget", flush=True)
    corners = [entry for entry in runs if not entry[0].startswith("tt_")]
    typical = next((params for name, params, _ in corners if name == "tt"), None)
    with ThreadPoolExecutor(args.j) as pool:
        budgets = list(pool.map(lambda entry: budget(entry, work, typical), corners))
    lines = [f"# Error budget, model, parameters from {args.run}; written by model/records.py",
             "run,term,worst_error_without_c,largest_shift_c"]
    for name, worst_full, rows in budgets:
        lines.append(f"{name},all terms,{worst_full:.4f},0")
        for label, worst, shift in rows:
            lines.append(f"{name},{label},{worst:.4f},{shift:.4f}")
    (out / "error_budget.csv").write_text("\n".join(lines) + "\n")
    # One whole conversion at 25 °C and 1.2 V at tt, with integrator 1 traced
    if typical is not None:
        plan = work / "full.plan"
        plan.write_text(f"trim {TRIM_TEMP} {TRIM_VDD}\nread 25 1.2 1\n")
        result = subprocess.run([str(MODEL), f"+params={typical}", f"+plan={plan}", "+trace"],
                                capture_output=True, text=True)
        if result.returncode != 0 or "plan done" not in result.stdout:
            raise RuntimeError("the model stopped in the whole conversion")
        x1 = [float(line.split("x1_mv=")[1]) for line in result.stdout.splitlines() if line.startswith("x1 ")]
        reading = [line for line in result.stdout.splitlines() if line.startswith("reading ")][-1]
        (out / "full_conversion.txt").write_text(
            f"# One 2,500-cycle conversion at tt, 25 °C, 1.2 V after the trim, model, parameters from "
            f"{args.run}; written by model/records.py\n{reading}\n"
            f"x1 over the traced cycles: {min(x1):+.2f} to {max(x1):+.2f} mV against vcm\n")
        print(f"records: whole conversion: {reading}")

    print(f"records: wrote {out / 'error_after_trim.csv'} and {out / 'error_budget.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
