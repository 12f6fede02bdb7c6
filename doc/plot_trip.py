#!/usr/bin/env python3

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from plot_waves import record

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "anilimit.limits.toml"
TITLE = "Upper trip and hysteresis over temperature, trip testbench, extracted core"
DESCRIPTION = ("Each corner sets the process and the passives, and temp sets the temperature. The testbench "
               "sweeps the rail itself, so the corner's rail and field do not apply.")
ROWS = {"trip_upper": "upper trip (V)", "trip_hysteresis": "hysteresis (mV)"}


def read_values(path):
    if not path.is_file():
        sys.exit(f"{path} is missing: run the trip testbench over temperature first")
    values = {}
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            if entry["row"] not in ROWS:
                continue
            match = re.fullmatch(r"(\w+) temp=([-\d.]+)", entry["where"])
            if not match:
                sys.exit(f"{path}: cannot read the place '{entry['where']}'")
            corner, temperature = match.group(1), float(match.group(2))
            values.setdefault(entry["row"], {}).setdefault(corner, []).append((temperature, float(entry["value"])))
    for row in ROWS:
        if row not in values:
            sys.exit(f"{path} holds no {row}")
    return values


def corner_labels():
    labels = {}
    for corner in tomllib.loads(LIMITS.read_text())["corner"]:
        passives = f", {corner['res']} passives" if corner.get("res") else ""
        labels[corner["name"]] = f"{corner['process']}{passives}"
    return labels


def plot(values, metadata, out):
    labels = corner_labels()
    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=80)
    for axis, (row, label) in zip(axes, ROWS.items()):
        for corner, points in values[row].items():
            points.sort()
            axis.plot([t for t, _ in points], [v for _, v in points], marker="o", markersize=3,
                      linewidth=0.8, label=labels.get(corner, corner))
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel(label)
        axis.grid(color="0.9")
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Trip testbench, extracted core, {metadata['Commit']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, metadata=metadata)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the run folder of the trip testbench over temperature")
    parser.add_argument("--command", required=True, help="the command that made the run, for the record")
    arguments = parser.parse_args()

    metadata = record(TITLE, arguments.command, DESCRIPTION)
    values = read_values(arguments.run / "spec" / "values.csv")
    plot(values, metadata, ROOT / "doc" / "trip_temperature.png")


if __name__ == "__main__":
    main()
