#!/usr/bin/env python3
"""himtherm datasheet plots"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

K_OVER_Q = 8.617333e-5
SIZE = (5.2, 3.2)


def save(figure, path, run):
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")


def error_after_trim(records, out, run):
    rows = list(csv.reader(line for line in records.read_text().splitlines() if not line.startswith("#")))
    temps = [int(t) for t in rows[0][3:]]
    figure, axes = plt.subplots(figsize=SIZE)
    for row in rows[1:]:
        name = row[0]
        errors = [float(value) for value in row[3:]]
        sample = name.startswith("tt_")
        axes.plot(temps, errors, color="0.7" if sample else None, linewidth=0.7 if sample else 1.5,
                  label=None if sample else name)
    axes.plot([], [], color="0.7", label="tt, 20 mismatch samples")
    axes.axhline(2.5, color="r", linewidth=0.8, linestyle="--")
    axes.axhline(-2.5, color="r", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("error after trim (°C)")
    axes.set_title("Error after the 25 °C trim, model", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, out / "error_after_trim.png", run)


def dvbe_error(model_folder, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for params in sorted(Path(model_folder).glob("*/*.params")):
        name = params.parent.name
        points = {}
        for line in params.read_text().splitlines():
            words = line.split()
            if words and words[0] == "point":
                temp, vdd = float(words[1]), float(words[2])
                points.setdefault(vdd, []).append((temp, (float(words[8]) + float(words[9])) / 2))
        sample = name.startswith("tt_")
        for vdd, values in sorted(points.items()):
            values.sort()
            temps = [t for t, _ in values]
            errors = [100 * (dvbe / (1000 * K_OVER_Q * (t + 273.15) * math.log(32)) - 1) for t, dvbe in values]
            axes.plot(temps, errors, marker="." if not sample else None, color="0.7" if sample else None,
                      linewidth=0.7 if sample else 1.2, label=None if sample else f"{name}, {vdd:g} V")
    axes.plot([], [], color="0.7", label="tt, mismatch samples")
    axes.axhline(2, color="r", linewidth=0.8, linestyle="--")
    axes.axhline(-2, color="r", linewidth=0.8, linestyle="--")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("ΔVBE error against (kT/q)·ln 32 (%)")
    axes.set_title("Held ΔVBE, mean of both cell orders, extracted front-end", fontsize=9)
    axes.legend(fontsize=6)
    axes.grid(alpha=0.3)
    save(figure, out / "dvbe_error.png", run)


def agreement(agreement_folder, out, run):
    figure, axes = plt.subplots(figsize=SIZE)
    for table in sorted(Path(agreement_folder).glob("*/agreement.txt")):
        rows = [line.split() for line in table.read_text().splitlines()[1:]]
        circuit = [float(row[2]) for row in rows]
        model = [float(row[3]) for row in rows]
        name = table.parent.name
        line, = axes.plot(range(len(rows)), circuit, marker="o", label=f"{name}, transistors")
        axes.plot(range(len(rows)), model, marker="x", linestyle="--", color=line.get_color(), label=f"{name}, model")
    axes.set_xlabel("cycle")
    axes.set_ylabel("x1 - vcm at the end of the transfer (mV)")
    axes.set_title("Integrator 1, circuit against the model on the same bitstream", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, out / "int1_agreement.png", run)


def ota1_loop(data, out, run):
    frequency, gain, phase = [], [], []
    for line in data.read_text().splitlines():
        words = line.split()
        if len(words) >= 4:
            frequency.append(float(words[0]))
            gain.append(float(words[1]))
            phase.append(float(words[3]))
    figure, gain_axes = plt.subplots(figsize=SIZE)
    gain_axes.semilogx(frequency, gain, color="C0")
    gain_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_ylabel("loop gain (dB)", color="C0")
    phase_axes = gain_axes.twinx()
    phase_axes.semilogx(frequency, phase, color="C1")
    phase_axes.set_ylabel("180° + phase (°)", color="C1")
    gain_axes.axhline(0, color="0.5", linewidth=0.6)
    gain_axes.set_title("ota1 loop gain and phase in the transfer, tt", fontsize=9)
    gain_axes.grid(alpha=0.3)
    save(figure, out / "ota1_loop.png", run)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--records", type=Path, help="error_after_trim.csv of model/records.py")
    parser.add_argument("--model", type=Path, help="the model testbench's run folder")
    parser.add_argument("--agreement", type=Path, help="the agreement testbench's run folder")
    parser.add_argument("--ota1", type=Path, help="ota1 loop data (frequency, dB, frequency, degrees)")
    parser.add_argument("--run", required=True, help="name of the run that made the data")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    if args.records:
        error_after_trim(args.records, args.out, args.run)
    if args.model:
        dvbe_error(args.model, args.out, args.run)
    if args.agreement:
        agreement(args.agreement, args.out, args.run)
    if args.ota1:
        ota1_loop(args.ota1, args.out, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
