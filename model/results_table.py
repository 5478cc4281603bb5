#!/usr/bin/env python3
"""himtherm results table for the datasheet, from a signoff run's values"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

# What each testbench simulates
NETLIST = {
    "model": "model",
    "agreement": "extracted front-end and ota1, against the model",
    "frontend": "extracted front-end",
    "ota1": "extracted ota1",
    "packet": "extracted front-end and ota1",
    "conversion": "extracted front-end and ota1",
    "logic": "RTL",
    "flow": "OpenROAD layout",
}

# Conditions that a row's corner does not name
CONDITION = {
    "rail_startup": "10 µs vdd ramp from 0 V",
}


def rows_of(config):
    data = tomllib.loads(Path(config).read_text())
    rows = list(data.get("spec", []))
    include = data.get("include")
    if include:
        rows = rows_of(include) + rows
    return rows


def margin(value, row):
    margins = []
    if "max" in row:
        margins.append(row["max"] - value)
    if "min" in row:
        margins.append(value - row["min"])
    return min(margins)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"≤ {row['max']:g}{unit}"
    return f"≥ {row['min']:g}{unit}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--config", default="signoff/himtherm.toml")
    parser.add_argument("--run", required=True, help="name of the run")
    args = parser.parse_args()

    values = {}
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()
            kept = [word for word in where if not word.startswith("temp=") and word != "sample" and not word.isdigit()]
            group = " ".join(kept) + (", samples" if "sample" in where else "")
            values.setdefault(record["row"], {}).setdefault(group, []).append(float(record["value"]))

    print(f"| Row | Limit | Corner | Worst | Margin | Netlist |")
    print("|---|---|---|---|---|---|")
    missing = []
    for row in rows_of(args.config):
        name = row["name"]
        if name not in values:
            missing.append(name)
            continue
        bench = row["figure"].split(".")[0]
        notes = [CONDITION[name]] if name in CONDITION else []
        notes += ["stretch"] if row.get("stretch") else []
        label = name + (f" ({', '.join(notes)})" if notes else "")
        for group, found in sorted(values[name].items()):
            worst = min(found, key=lambda value: margin(value, row))
            count = f" ({len(found)} values)" if len(found) > 1 else ""
            print(f"| {label} | {limit_text(row)} | {group}{count} | {worst:.4g} | {margin(worst, row):.3g} | "
                  f"{NETLIST.get(bench, 'schematic')} |")
    print()
    print(f"Made by model/results_table.py from {args.run}. A negative margin is a miss.")
    if missing:
        print(f"error: no values for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
