"""Writes doc/BENCH_CORNER.png from the deck that `signoff sim` left for that bench and corner.

Generator of the waveform plots in doc/ (run by `make plots`). The deck is rerun with its
measures removed and the nodes below written out, so the plot shows the same circuit and corner.
"""

import re
import shutil
import subprocess
import sys
from datetime import date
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


def rerun(bench, corner):
    run = ROOT / f"build/signoff/anilimit.sim.{bench}/spec/{bench}/{corner}"
    deck = (run / "run.sp").read_text()
    deck = re.sub(r"(?ms)^\.control.*?^\.endc\n", "", deck)
    deck = re.sub(r"(?m)^\.(save|tran|meas).*\n", "", deck)
    deck = re.sub(r"(?m)^\.end\s*$", "", deck)
    vectors = " ".join(f"v({node})" for node, _ in NODES)
    deck += f"\n.control\nsave {vectors}\ntran 10n {STOP[bench]} 0 20n\nwrdata waves.txt {vectors}\n.endc\n.end\n"
    (run / "waves.sp").write_text(deck)
    shutil.copy(ROOT / f"build/signoff/anilimit.sim.{bench}/spice/.spiceinit", run / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "waves.sp"], cwd=run, capture_output=True, text=True)
    if result.returncode != 0 or not (run / "waves.txt").exists():
        sys.exit(f"ngspice failed in {run}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return np.loadtxt(run / "waves.txt")


def plot(bench, corner, data):
    time = data[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=90)
    for index, (_, label) in enumerate(NODES):
        axis = top if label in ("rail", "GATE", "CMP") else bottom
        axis.plot(time, data[:, 2 * index + 1], label=label, linewidth=0.8)
    top.axhspan(2.70, 3.35, color="0.9", zorder=0)
    top.set_ylabel("V")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    top.legend(loc="lower right", fontsize=7)
    bottom.legend(loc="lower right", fontsize=7)
    top.set_title(f"{bench} at {corner}, schematic netlists, make plots on {date.today()}", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / f"doc/{bench}_{corner}.png")


def main():
    bench, corner = sys.argv[1], sys.argv[2]
    plot(bench, corner, rerun(bench, corner))


if __name__ == "__main__":
    main()
