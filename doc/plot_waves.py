#!/usr/bin/env python3

import argparse
import re
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NODES = [
    ("vdd", "rail"),
    ("xdut.gate", "GATE"),
    ("xdut.cmp", "CMP"),
    ("xdut.xcore.vref", "VREF"),
    ("xdut.xcore.tap", "TAP"),
]
STOP = {"reg": "400u", "wake": "340.5u"}
TITLES = {
    "reg": "Regulation from a cold start at {corner}, extracted core",
    "wake": "Power-down for 20 us and wake-up at {corner}, extracted core",
}


# RUN RECORD
# The plots themselves are tracked files, so they are left out of the check for a clean tree.
def record(title, command, description):
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            sys.exit(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc/*.png"):
        commit += " with uncommitted changes"
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return {"Title": title, "Commit": commit, "Command": command, "Date": date, "Description": description}


# WAVEFORMS
# The deck that signoff left is rerun with its measures removed and the nodes written out, so the
# plot shows the same netlist, models and corner as the run.
def rerun(folder, bench, corner):
    run = folder / "spec" / bench / corner
    if not (run / "run.sp").is_file():
        sys.exit(f"{run / 'run.sp'} is missing: run signoff sim for {bench} at {corner} first")
    deck = (run / "run.sp").read_text()
    deck = re.sub(r"(?ms)^\.control.*?^\.endc\n", "", deck)
    deck = re.sub(r"(?m)^\.(save|tran|meas).*\n", "", deck)
    deck = re.sub(r"(?m)^\.end\s*$", "", deck)
    vectors = " ".join(f"v({node})" for node, _ in NODES)
    deck += f"\n.control\nsave {vectors}\ntran 10n {STOP[bench]} 0 20n\nwrdata waves.txt {vectors}\n.endc\n.end\n"
    (run / "waves.sp").write_text(deck)
    shutil.copy(folder / "spice" / ".spiceinit", run / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or not (run / "waves.txt").exists():
        sys.exit(f"ngspice failed in {run}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return np.loadtxt(run / "waves.txt")


def plot(data, title, metadata, out):
    time = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=80)
    for index, (_, label) in enumerate(NODES):
        axis = top if label in ("rail", "GATE", "CMP") else bottom
        axis.plot(time, data[:, 2 * index + 1], label=label, linewidth=0.8)
    top.axhspan(2.70, 3.35, color="0.9", zorder=0)
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    top.legend(loc="lower right", fontsize=7)
    bottom.legend(loc="lower right", fontsize=7)
    top.set_title(f"{title}, {metadata['Commit']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, metadata=metadata)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(STOP))
    parser.add_argument("corner")
    parser.add_argument("--command", required=True, help="the command that made the run, for the record")
    parser.add_argument("--run", type=Path, help="signoff's run folder (default build/signoff/anilimit.sim.BENCH)")
    arguments = parser.parse_args()

    folder = arguments.run or ROOT / "build" / "signoff" / f"anilimit.sim.{arguments.bench}"
    title = TITLES[arguments.bench].format(corner=arguments.corner)
    metadata = record(title, arguments.command, "doc/plot_waves.py reran the deck of that run to write the waveforms.")
    data = rerun(folder, arguments.bench, arguments.corner)
    plot(data, title, metadata, ROOT / "doc" / f"{arguments.bench}_{arguments.corner}.png")


if __name__ == "__main__":
    main()
