#!/usr/bin/env python3
"""himtherm typical conversion: its configuration, its prerequisites and its reading"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import backend  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCH = "conversion"
CYCLES = 64
RECORD = ROOT / "doc" / "records" / "full_conversion.txt"
HEADER = re.compile(r"^\[")


def spec_blocks(text):
    """Split a TOML file into blocks, each from one table header to the next."""
    blocks, block = [], []
    for line in text.splitlines(keepends=True):
        if HEADER.match(line) and block:
            blocks.append(block)
            block = []
        block.append(line)
    blocks.append(block)
    return blocks


def write_config(source, out):
    # Drop the testbench's rows at their own supply or temperature, because signoff sim runs a
    # bench once for every row variant. The conversion then runs once, at the corner's own 1.2 V and 25 °C.
    kept, dropped = [], []
    for block in spec_blocks(Path(source).read_text()):
        is_varied_row = block[0].strip() == "[[spec]]" \
            and any(re.match(rf'\s*figure\s*=\s*"{BENCH}\.', line) for line in block) \
            and any(re.match(r"\s*at\s*=", line) for line in block)
        if is_varied_row:
            dropped.append(next(line.split("=", 1)[1].strip().strip('"') for line in block
                                if line.strip().startswith("name")))
        else:
            kept.append("".join(block))
    text = "".join(kept)

    # check that no row on the bench still has a variant, in the file or what it includes
    config = tomllib.loads(text)
    rows = list(config.get("spec", []))
    if "include" in config:
        rows += tomllib.loads((ROOT / config["include"]).read_text()).get("spec", [])
    varied = [row["name"] for row in rows if row.get("figure", "").startswith(f"{BENCH}.") and "at" in row]
    if varied:
        sys.exit(f"typical: rows {', '.join(varied)} would run the {BENCH} testbench more than once")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(f"# Written by benches/typical.py from {source}, without the rows {', '.join(dropped)}\n"
                         + text)
    print(f"typical: wrote {out} without the rows {', '.join(dropped)}")


def deck_files(deck):
    """The deck and every file it includes, with $ROOT resolved."""
    files, pending = [], [ROOT / deck]
    while pending:
        path = pending.pop()
        files.append(path)
        for line in path.read_text().splitlines():
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                pending.append(Path(match.group(1).replace("$ROOT", str(ROOT))))
    return files


def check(config_path):
    config = tomllib.loads(Path(config_path).read_text())
    needed = [(f"layout of {cell['name']}", ROOT / cell["layout"])
              for cell in config.get("cell", []) if cell.get("layout")]
    bench = next(bench for bench in config["bench"] if bench["name"] == BENCH)
    for path in deck_files(bench["deck"]):
        if not path.exists():
            needed.append((f"file included by {bench['deck']}", path))
            continue
        for built in re.findall(r"\$ROOT/(build/[^\s\"']+)", path.read_text()):
            needed.append((f"{built.split('/')[1]} file named in {path.relative_to(ROOT)}", ROOT / built))

    missing = 0
    for what, path in needed:
        found = path.exists()
        missing += not found
        print(f"typical: {'found' if found else 'MISSING'} {what}: {path.relative_to(ROOT)}")
    if missing:
        sys.exit(f"typical: {missing} prerequisites of the {BENCH} testbench are not built")
    print(f"typical: all {len(needed)} prerequisites are built")


def typical_trim():
    """The trim word of the model's typical reading in doc/records."""
    for line in RECORD.read_text().splitlines():
        match = re.search(r"\btrim=(-?\d+)", line)
        if line.startswith("reading ") and match:
            return int(match.group(1))
    sys.exit(f"typical: no trim word in {RECORD}")


def report(out, trim):
    logs = sorted(Path(out).resolve().glob(f"spec/{BENCH}/*/run.log"))
    if len(logs) != 1:
        sys.exit(f"typical: expected one run of the {BENCH} testbench under {out}, found {len(logs)}")
    figures = {}
    for line in logs[0].read_text().splitlines():
        match = re.match(r"^(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in ("code", "mu", "power_uw") if name not in figures]
    if missing:
        sys.exit(f"typical: {logs[0]} prints no {', '.join(missing)}")

    code = int(float(figures["code"]))
    if trim is None:
        trim = typical_trim()
    slope, offset = backend.read_constants()
    n_sum = backend.n_sum(CYCLES)
    temperature = backend.temperature_code(code, trim, slope, offset, n_conv=CYCLES) / 1024
    step = backend.temperature_code(code + 1, trim, slope, offset, n_conv=CYCLES) / 1024 - temperature

    print(f"Typical conversion ({CYCLES} cycles at tt, 1.2 V, 25 °C), from {logs[0].relative_to(ROOT)}")
    print(f"  code         {code}")
    print(f"  mu           {float(figures['mu']):.5f}")
    if "mu_error" in figures:
        print(f"  mu error     {float(figures['mu_error']):.4f} against the held front-end voltages")
    print(f"  power        {float(figures['power_uw']):.2f} uW")
    print(f"  temperature  {temperature:.2f} °C with trim word {trim}")
    print(f"The temperature is the back-end's formula with the {CYCLES}-cycle N_sum of {n_sum:,} in place of")
    print(f"the {backend.n_sum(2500):,} of the 2,500-cycle conversion that the back-end is built for, so one code")
    print(f"step is about {step:.2f} °C. The trim word is the model's at tt ({RECORD.relative_to(ROOT)}).")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="write a configuration that runs the conversion once")
    config.add_argument("source")
    config.add_argument("--out", required=True)
    prerequisites = commands.add_parser("check", help="check that the conversion's build files exist")
    prerequisites.add_argument("config")
    reading = commands.add_parser("report", help="print the conversion's reading")
    reading.add_argument("out", help="the --out folder of signoff sim")
    reading.add_argument("--trim", type=int, help="trim word (default: the model's at tt)")
    args = parser.parse_args()

    if args.command == "config":
        write_config(args.source, args.out)
    elif args.command == "check":
        check(args.config)
    else:
        report(args.out, args.trim)


if __name__ == "__main__":
    main()
