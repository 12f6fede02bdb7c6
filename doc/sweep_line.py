#!/usr/bin/env python3
import argparse
import queue
import subprocess
import sys
import threading
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sweep"
RECORD = ROOT / "doc" / "sweep_line.md"
PLOT = ROOT / "doc" / "sweep_line.png"
COMMAND = "make sweep-line"

# CARRIERS
# Carrier (Hz), start of the rail window and end of the run. Below 200 kHz the rail takes longer
# to settle and its pattern repeats only over several shunt periods, so the window is longer.
CARRIERS = [
    (40e3, "400u", "2000u"),
    (70e3, "300u", "1400u"),
    (100e3, "200u", "1000u"),
    (150e3, "150u", "600u"),
    (200e3, "150u", "500u"),
    (300e3, "150u", "400u"),
    (400e3, "150u", "400u"),
    (600e3, "150u", "400u"),
]
LIMITS = tomllib.loads((ROOT / "signoff" / "anilimit.limits.toml").read_text())
FIELDS = {corner["name"]: corner["params"]["field"] for corner in LIMITS["corner"]}
CORNERS = list(FIELDS)

# FIELD 1.0
TARGET_MA = 50.0
TOLERANCE_MA = 0.1
DRIVE_600K = 6.2  # pickup default
TUNING_RUNS = 12

RAIL_LOW = 2.70
RAIL_HIGH = 3.35
LOAD_A = 3.0 / 150
RAIL_F = 1e-6
FIGURES = ["rail_min_v", "rail_max_v", "ripple_mv", "shunt_rises"]


class RunError(Exception):
    pass


class SearchError(Exception):
    pass


def kilohertz(carrier):
    return f"{carrier / 1e3:g}"


# SIGNOFF RUNS
def worker_config(index):
    return BUILD / f"w{index}.toml"


def write_configs(jobs):
    (BUILD / "logs").mkdir(parents=True, exist_ok=True)
    for index in range(jobs):
        worker_config(index).write_text(
            'include = "signoff/anilimit.toml"\n'
            f'name = "sweep-w{index}"\n\n'
            '[[bench]]\nname = "sweep_line"\ndeck = "benches/sweep_line.sp"\nminutes = 30\n'
            'may_fail = ["t_rise"]\n\n'
            '[[bench]]\nname = "sweep_line_tune"\ndeck = "benches/sweep_line_tune.sp"\n')


def simulate(index, bench, corner, at, log_name):
    command = ["signoff", "sim", "-j", "1", str(worker_config(index).relative_to(ROOT)), bench,
               "--corner", corner]
    # One --at for each parameter, because a comma would sweep one.
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (BUILD / "logs" / f"{log_name}.log").write_text(
        " ".join(command) + f"\nexit {result.returncode}\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        line = summary_line(result.stdout, bench) or (result.stdout + result.stderr).strip()
        raise RunError(f"exit {result.returncode}, {line.splitlines()[-1][:160] if line else 'no output'}")
    figures = read_figures(result.stdout, bench)
    if not figures:
        raise RunError("no figures printed")
    return figures


def summary_line(output, bench):
    for line in output.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            return line.split(": ", 1)[1]
    return ""


def read_figures(output, bench):
    """Figures by name from the line that signoff prints for the bench."""
    figures = {}
    line = summary_line(output, bench)
    for item in line.split(", ") if line else []:
        name, separator, value = item.partition("=")
        if not separator:
            raise RunError(f"unreadable figure '{item}'")
        # A failed measure prints none, and check_figures then finds the figure missing.
        if value == "none":
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise RunError(f"unreadable figure '{item}'") from None
    return figures


# DRIVE SEARCH
# The drive is doubled or halved until the target is bracketed, then found by false position
# with the Illinois step. The bridge current is flat at zero below the diodes' threshold, where
# plain false position would creep along one side.
def search_drive(measure, target=TARGET_MA, tolerance=TOLERANCE_MA, start=DRIVE_600K, runs=TUNING_RUNS):
    trials = []

    def probe(drive):
        if len(trials) == runs:
            raise SearchError(f"no drive within {tolerance} mA of {target:g} mA in {runs} runs, "
                              f"last {trials[-1][0]:g} V for {trials[-1][1]:g} mA")
        drive = float(f"{drive:.5g}")
        current = measure(drive)
        trials.append((drive, current))
        return drive, current - target

    drive, error = probe(start)
    low = high = None
    while abs(error) > tolerance:
        if error < 0:
            low = [drive, error]
        else:
            high = [drive, error]
        if low and high:
            break
        drive, error = probe(drive * 2 if error < 0 else drive / 2)

    kept = None
    while abs(error) > tolerance:
        drive, error = probe(low[0] - low[1] * (high[0] - low[0]) / (high[1] - low[1]))
        side = "low" if error < 0 else "high"
        if side == "low":
            low = [drive, error]
            if kept == "low":
                high[1] /= 2
        else:
            high = [drive, error]
            if kept == "high":
                low[1] /= 2
        kept = side
    return drive, error + target, trials


def tune(carrier):
    at = {"carrier": f"{kilohertz(carrier)}k"}
    runs = []

    def measure(drive):
        runs.append(drive)
        figures = simulate(0, "sweep_line_tune", "tt_27C", dict(at, drive=f"{drive:g}"),
                           f"tune_{kilohertz(carrier)}k_{len(runs)}")
        if "bridge_ma" not in figures:
            raise RunError("bridge_ma not printed")
        return figures["bridge_ma"]

    try:
        drive, current, _ = search_drive(measure)
    except (RunError, SearchError) as error:
        return {"error": str(error), "runs": len(runs)}
    return {"drive": drive, "current": current, "runs": len(runs)}


# POINTS
class Point:
    def __init__(self, carrier, settle, stop, corner):
        self.carrier = carrier
        self.settle = settle
        self.stop = stop
        self.corner = corner
        self.drive = None
        self.figures = {}
        self.bridge_ma = None
        self.error = ""
        self.minutes = 0.0

    def at(self):
        return {"carrier": f"{kilohertz(self.carrier)}k", "drive": f"{self.drive:g}",
                "settle": self.settle, "stop": self.stop}

    def status(self):
        if self.error:
            return f"failed: {self.error}"
        low = self.figures["rail_min_v"] < RAIL_LOW
        high = self.figures["rail_max_v"] > RAIL_HIGH
        if low and high:
            return "failed: rail below 2.70 and above 3.35 V"
        if low:
            return "failed: rail below 2.70 V"
        if high:
            return "failed: rail above 3.35 V"
        return "within 2.70 to 3.35 V"

    def failed(self):
        return self.status().startswith("failed")


def check_figures(figures):
    missing = [name for name in FIGURES if name not in figures]
    # The deck prints a period only from two rises of GATE on.
    if figures.get("shunt_rises", 0) >= 2 and "shunt_period_us" not in figures:
        missing.append("shunt_period_us")
    if missing:
        raise RunError("not printed: " + ", ".join(missing))
    return figures


def measure_bridge(point):
    """Bridge current into a 3.0 V source with no limiter, at the point's corner and drive."""
    at = {"carrier": f"{kilohertz(point.carrier)}k", "drive": f"{point.drive * FIELDS[point.corner]:.5g}"}
    try:
        figures = simulate(0, "sweep_line_tune", point.corner, at,
                           f"bridge_{kilohertz(point.carrier)}k_{point.corner}")
        if "bridge_ma" not in figures:
            raise RunError("bridge_ma not printed")
        point.bridge_ma = figures["bridge_ma"]
    except RunError as error:
        point.error = f"bridge current, {error}"


def run_point(point, index):
    begin = time.monotonic()
    try:
        point.figures = simulate(index, "sweep_line", point.corner, point.at(),
                                 f"{kilohertz(point.carrier)}k_{point.corner}")
        check_figures(point.figures)
    except RunError as error:
        point.error = str(error)
    point.minutes = (time.monotonic() - begin) / 60


def worker(index, waiting):
    while True:
        try:
            point = waiting.get_nowait()
        except queue.Empty:
            return
        run_point(point, index)
        print(f"{kilohertz(point.carrier)} kHz {point.corner}: {point.status()} ({point.minutes:.1f} min)",
              flush=True)


# FINDINGS
def margin_mv(point):
    return min(point.figures["rail_min_v"] - RAIL_LOW, RAIL_HIGH - point.figures["rail_max_v"]) * 1e3


def measured(points):
    return [point for point in points if "rail_min_v" in point.figures and "rail_max_v" in point.figures]


def least_margin(points):
    """The point with the least margin to the band (negative outside it), or None."""
    return min(measured(points), key=margin_mv, default=None)


def lowest_carrier_within(points, corner):
    """The lowest carrier from which every higher carrier of the corner stayed within the band."""
    lowest = None
    for point in sorted((point for point in points if point.corner == corner), key=lambda point: -point.carrier):
        if point.failed():
            break
        lowest = point.carrier
    return lowest


def droop_mv(carrier):
    return LOAD_A / (2 * carrier) / RAIL_F * 1e3


def most_stressed(points):
    """The corner whose rail stays within the band over the fewest carriers, then by least margin."""
    def stress(corner):
        lowest = lowest_carrier_within(points, corner)
        worst = least_margin([point for point in points if point.corner == corner])
        return (float("inf") if lowest is None else lowest, -margin_mv(worst) if worst else float("inf"))
    return max(CORNERS, key=stress)


def findings(points):
    lines = []
    for corner in CORNERS:
        lowest = lowest_carrier_within(points, corner)
        reach = f"from {kilohertz(lowest)} kHz up" if lowest is not None else "at no carrier of the sweep"
        drawn = sorted((point for point in points if point.corner == corner and "ripple_mv" in point.figures),
                       key=lambda point: point.carrier)
        ripple = (f", and its ripple is {drawn[0].figures['ripple_mv']:.0f} mV at {kilohertz(drawn[0].carrier)} kHz "
                  f"and {drawn[-1].figures['ripple_mv']:.0f} mV at {kilohertz(drawn[-1].carrier)} kHz"
                  if len(drawn) > 1 else "")
        lines.append(f"- At {corner} the rail stays within 2.70 to 3.35 V {reach}{ripple}.")

    corner = most_stressed(points)
    worst = least_margin([point for point in points if point.corner == corner and not point.failed()])
    if worst:
        side = "2.70" if worst.figures["rail_min_v"] - RAIL_LOW <= RAIL_HIGH - worst.figures["rail_max_v"] \
            else "3.35"
        lines.append(f"- {corner} stresses the limiter most. Among its points within the band, the least margin "
                     f"is {margin_mv(worst):.0f} mV to {side} V, at {kilohertz(worst.carrier)} kHz.")
    else:
        lines.append(f"- {corner} stresses the limiter most.")

    for point in points:
        if point.figures.get("shunt_rises", 2) < 2 and "rail_max_v" in point.figures:
            cause = (f", because the bridge delivers {point.bridge_ma:.1f} mA into 3.0 V, less than the load takes"
                     if point.bridge_ma is not None and point.bridge_ma < LOAD_A * 1e3 else "")
            lines.append(f"- At {kilohertz(point.carrier)} kHz and {point.corner} the limiter never shunted in the "
                         f"window and the rail peaked at {point.figures['rail_max_v']:.3f} V{cause}.")

    failures = [point for point in points if point.failed()]
    if failures:
        lines.append(f"- {len(failures)} of {len(points)} points failed: "
                     + ", ".join(f"{kilohertz(point.carrier)} kHz at {point.corner}" for point in failures) + ".")
    else:
        lines.append(f"- Every one of the {len(points)} points kept the rail within 2.70 to 3.35 V.")
    slowest = max(points, key=lambda point: point.minutes)
    lines.append(f"- Every point ran on transistors. The longest took {slowest.minutes:.1f} min "
                 f"({kilohertz(slowest.carrier)} kHz, {slowest.corner}).")
    return lines


# RECORD
def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True).stdout.strip()


def run_name():
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with uncommitted changes"
    return commit


def cell(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else ""


def write_record(points, tunings, started, minutes, jobs):
    lines = [
        "# Carrier sweep",
        "",
        f"Generated by `{COMMAND}` (doc/sweep_line.py) on commit {run_name()}, {started}, in {minutes:.0f} min "
        f"with {jobs} ngspice runs at a time. Do not edit by hand.",
        "",
        "The whole limiter regulates the rail from a cold start while the pickup coil runs at carriers from "
        "40 to 600 kHz. Both tanks of the coil are retuned to each carrier and the secondary keeps Q = 10. "
        "Field 1.0 is defined at every carrier as at 600 kHz, as the drive at which the bridge, with no "
        "limiter, delivers 50 mA into a 3.0 V source at tt_27C. Each corner scales that drive by its own "
        "field.",
        "",
        "Every point ran on transistors through `signoff sim` with benches/sweep_line.sp, the core extracted "
        "from its layout, the level shifters, buffer and switch from their schematics, and the corner's "
        "models. No figure comes from the real-number model. We run all three corners, because two of them "
        "stress the rail from opposite sides. At ss_0C the field is weakest (0.7) and the comparator "
        "slowest, so the rail recovers most slowly after each shunt. At ff_70C field 1.5 charges the rail "
        "fastest and the overshoot past the upper trip is largest.",
        "",
        "## Field 1.0 at each carrier",
        "",
        f"The drive was searched at tt_27C with benches/sweep_line_tune.sp. It is doubled or halved from "
        f"{DRIVE_600K:g} V until the bridge current of {TARGET_MA:g} mA is bracketed, then found by false "
        f"position to within {TOLERANCE_MA:g} mA, in at most {TUNING_RUNS} runs. The rail is judged over the "
        "window, which ends with the run. The droop is what the 20 mA load takes from the 1 uF rail "
        "capacitor in half a carrier period, the gap between two charging packets of the bridge.",
        "",
        "| Carrier (kHz) | Drive (V) | Bridge current (mA) | Tuning runs | Window (us) | Droop (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for carrier, settle, stop in CARRIERS:
        tuning = tunings[carrier]
        window = f"{settle.rstrip('u')} to {stop.rstrip('u')}"
        if "error" in tuning:
            lines.append(f"| {kilohertz(carrier)} | failed: {tuning['error']} | | {tuning['runs']} | {window} | "
                         f"{droop_mv(carrier):.0f} |")
        else:
            lines.append(f"| {kilohertz(carrier)} | {tuning['drive']:g} | {tuning['current']:.2f} | "
                         f"{tuning['runs']} | {window} | {droop_mv(carrier):.0f} |")
    lines += [
        "",
        "## Regulation",
        "",
        "A point fails when its run failed or a figure could not be read, or when the rail leaves 2.70 to "
        "3.35 V in the window. The shunt period is the mean time between rises of GATE in the window, and "
        "none is given below two rises. The bridge current is what the bridge with no limiter delivers "
        "into a 3.0 V source at the point's corner and drive, against the 20 mA of the load.",
        "",
        "| Carrier (kHz) | Corner | Field | Drive (V) | Bridge (mA) | Rail min (V) | Rail max (V) "
        "| Ripple (mV) | Shunt period (us) | GATE rises | Run (min) | Status |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        figures = point.figures
        drive = f"{point.drive * FIELDS[point.corner]:.5g}" if point.drive else ""
        rises = f"{figures['shunt_rises']:.0f}" if "shunt_rises" in figures else ""
        bridge = f"{point.bridge_ma:.1f}" if point.bridge_ma is not None else ""
        lines.append(f"| {kilohertz(point.carrier)} | {point.corner} | {FIELDS[point.corner]:g} | {drive} | "
                     f"{bridge} | {cell(figures, 'rail_min_v', 3)} | {cell(figures, 'rail_max_v', 3)} | "
                     f"{cell(figures, 'ripple_mv', 0)} | {cell(figures, 'shunt_period_us', 1)} | {rises} | "
                     f"{point.minutes:.1f} | {point.status()} |")
    lines += ["", "## Findings", "", *findings(points), "",
              "![Rail ripple against the carrier, from the same run](sweep_line.png)", ""]
    RECORD.write_text("\n".join(lines))


def write_plot(points):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=90)
    for corner in CORNERS:
        drawn = [point for point in points if point.corner == corner and "ripple_mv" in point.figures]
        if not drawn:
            continue
        line, = axis.plot([point.carrier / 1e3 for point in drawn], [point.figures["ripple_mv"] for point in drawn],
                          marker="o", markersize=4, linewidth=1, label=corner)
        outside = [point for point in drawn if point.failed()]
        axis.plot([point.carrier / 1e3 for point in outside], [point.figures["ripple_mv"] for point in outside],
                  linestyle="none", marker="x", markersize=9, color=line.get_color())
    axis.set_xscale("log")
    axis.set_xticks([carrier / 1e3 for carrier, _, _ in CARRIERS])
    axis.set_xticklabels([kilohertz(carrier) for carrier, _, _ in CARRIERS])
    axis.minorticks_off()
    axis.set_xlabel("carrier (kHz)")
    axis.set_ylabel("rail ripple (mV)")
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=8, title="x: failed point", title_fontsize=7)
    axis.set_title(f"Rail ripple after settling, {COMMAND} on {run_name()}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT)


# SWEEP
def main():
    parser = argparse.ArgumentParser(description="Carrier sweep of the whole limiter, written to doc/sweep_line.md")
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()

    write_configs(arguments.jobs)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    begin = time.monotonic()

    tunings = {}
    for carrier, _, _ in CARRIERS:
        tunings[carrier] = tune(carrier)
        print(f"{kilohertz(carrier)} kHz field 1.0: {tunings[carrier]}", flush=True)

    points = []
    waiting = queue.Queue()
    for carrier, settle, stop in CARRIERS:
        for corner in CORNERS:
            point = Point(carrier, settle, stop, corner)
            if "error" in tunings[carrier]:
                point.error = "no field-1.0 drive"
            else:
                point.drive = tunings[carrier]["drive"]
                measure_bridge(point)
            if not point.error:
                waiting.put(point)
            points.append(point)

    # The lowest carriers run longest and go first.
    threads = [threading.Thread(target=worker, args=(index, waiting)) for index in range(arguments.jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    write_record(points, tunings, started, (time.monotonic() - begin) / 60, arguments.jobs)
    write_plot(points)
    errors = [point for point in points if point.error]
    outside = [point for point in points if point.failed() and not point.error]
    print(f"doc/sweep_line.md: {len(points)} points, {len(outside)} with the rail outside 2.70 to 3.35 V, "
          f"{len(errors)} failed runs or unread figures")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
