#!/usr/bin/env python3
"""Datasheet curves from the model bench's tables at each corner."""
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def table(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def available_w(dbm):
    return 10 ** ((np.asarray(dbm, dtype=float) - 30) / 10)


def power_plot(folders, png):
    figure, (rails, efficiency) = plt.subplots(1, 2, figsize=(9, 3.6))
    for corner, folder in folders.items():
        model = table(folder / "model_power.csv")
        check = table(folder / "check.csv")
        for load, style in ((60e3, "-"), (200e3, "--")):
            rows = [row for row in model if float(row["load_ohm"]) == load]
            dbm = np.array([float(row["dbm"]) for row in rows])
            rail = np.array([float(row["model_v"]) for row in rows])
            label = f"{corner}, {load / 1e3:g} kOhm"
            rails.plot(dbm, rail, style, color=COLOURS[corner], label=label)
            efficiency.plot(dbm, 100 * rail**2 / load / available_w(dbm), style, color=COLOURS[corner])
            points = [row for row in check if float(row["load_ohm"]) == load]
            dbm = np.array([float(row["dbm"]) for row in points])
            rail = np.array([float(row["transistor_v"]) for row in points])
            marker = "o" if load == 60e3 else "s"
            rails.plot(dbm, rail, marker, color=COLOURS[corner], fillstyle="none")
            efficiency.plot(dbm, 100 * rail**2 / load / available_w(dbm), marker, color=COLOURS[corner],
                            fillstyle="none")
    rails.set_xlabel("available power (dBm)")
    rails.set_ylabel("rail (V)")
    efficiency.set_xlabel("available power (dBm)")
    efficiency.set_ylabel("PCE (%)")
    rails.legend(fontsize=7)
    for axes in (rails, efficiency):
        axes.grid(True, alpha=0.3)
    figure.suptitle("Code 16, nominal coil: model (lines) and transistors (markers)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def code_plot(folder, png):
    rows = table(folder / "model_code.csv")
    figure, axes = plt.subplots(figsize=(5, 3.4))
    for detune in sorted({float(row["detune"]) for row in rows}):
        points = [row for row in rows if float(row["detune"]) == detune]
        axes.plot([int(row["code"]) for row in points], [float(row["model_v"]) for row in points],
                  marker=".", label=f"coil {detune:+.0%}")
    axes.set_xlabel("code")
    axes.set_ylabel("rail (V)")
    axes.set_title("-8 dBm into 60 kOhm, tt, model", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def calibration_plot(folder, png):
    figure, axes = plt.subplots(figsize=(5, 3.4))
    width = 0.2
    for shift, (name, label) in enumerate((("60k", "-8 dBm, 60 kOhm"), ("200k", "-12 dBm, 200 kOhm"))):
        rows = table(folder / f"calibration_{name}.csv")
        for side, detune in enumerate(sorted({float(row["detune"]) for row in rows})):
            misses = [int(row["code"]) - int(row["optimum"]) if row["code"] else None
                      for row in rows if float(row["detune"]) == detune]
            landed = [miss for miss in misses if miss is not None]
            bins = np.arange(-3, 4)
            counts = [landed.count(value) for value in bins]
            offset = (2 * shift + side - 1.5) * width
            axes.bar(bins + offset, counts, width, label=f"{label}, coil {detune:+.0%}")
    axes.set_xlabel("held code less the swept optimum")
    axes.set_ylabel("calibrations of 40")
    axes.set_title("Calibration on the model, tt", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", type=Path, required=True, help=f"model bench folder at {corner}")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    folders = {corner: getattr(args, corner) for corner in CORNERS}

    # a corner whose model bench stopped before its tables is left out of the power plot
    for corner in CORNERS[1:]:
        if not (folders[corner] / "model_power.csv").exists():
            print(f"plot_datasheet: no model tables at {corner}, left out of rail_power.png")
            del folders[corner]
    power_plot(folders, args.out / "rail_power.png")
    code_plot(folders["tt"], args.out / "rail_code.png")
    calibration_plot(folders["tt"], args.out / "calibration.png")


if __name__ == "__main__":
    main()
