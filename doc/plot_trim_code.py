#!/usr/bin/env python3

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "anilimit.limits.toml"
TITLE = "Upper trip against the trim code, trim testbench, extracted core"
DESCRIPTION = ("The whole limiter with its rail swept near the upper trip at eleven codes in one run. The corner "
               "sets process, passives and temperature; the rail is the testbench's own.")
CODES = {"m16": -16, "m8": -8, "m4": -4, "m2": -2, "m1": -1, "0": 0, "p1": 1, "p2": 2, "p4": 4, "p8": 8, "p15": 15}
FIGURE = re.compile(r"^upper_(m16|m8|m4|m2|m1|0|p1|p2|p4|p8|p15)_v\s*=\s*([-+0-9.eE]+)", re.M)


# READING
def read_trips(log):
    """Upper trip in V at each code, from one run.log of the trim testbench."""
    if not log.is_file():
        raise ValueError(f"{log} is missing: run the trim testbench at that corner first")
    trips = {}
    for name, value in FIGURE.findall(log.read_text()):
        code = CODES[name]
        if code in trips:
            raise ValueError(f"{log} prints the trip at code {code} twice")
        trips[code] = float(value)
    missing = sorted(set(CODES.values()) - set(trips))
    if missing:
        raise ValueError(f"{log} gives no trip at codes {missing}")
    return dict(sorted(trips.items()))


def read_run(folder, corners):
    return {corner: read_trips(folder / "spec" / "trim" / corner / "run.log") for corner in corners}


# PLOT
def plot(trips, metadata, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    labels = {c["name"]: c["name"] for c in tomllib.loads(LIMITS.read_text())["corner"]}
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    for corner, points in trips.items():
        axis.plot(list(points), list(points.values()), marker="o", markersize=3, linewidth=0.8,
                  label=labels.get(corner, corner))
    axis.set_xlabel("trim code")
    axis.set_ylabel("upper trip (V)")
    axis.grid(color="0.9")
    axis.legend(fontsize=7)
    axis.set_title(f"Trim testbench, extracted core, {metadata['Commit']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, metadata=metadata)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="the run folder of the trim testbench")
    parser.add_argument("--command", required=True, help="the command that made the run, for the record")
    arguments = parser.parse_args()

    from plot_waves import record
    corners = [c["name"] for c in tomllib.loads(LIMITS.read_text())["corner"]]
    try:
        trips = read_run(arguments.run, corners)
    except ValueError as error:
        sys.exit(str(error))
    plot(trips, record(TITLE, arguments.command, DESCRIPTION), ROOT / "doc" / "trim_code.png")


if __name__ == "__main__":
    main()
