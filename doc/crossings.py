#!/usr/bin/env python3
"""Runs the benches at the crossings of the specification's ranges and writes doc/crossings.md."""

import argparse
import os
import queue
import re
import subprocess
import sys
import time
import threading
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "crossings"
NAME = "crossings"

# CROSSING CORNERS
# The passives cannot be set with --at, so these two are corners of a configuration of their own.
EXTRA_CORNERS = """
[[corner]]
name = "ff_70C_passives_high"
process = "ff"
vdd = 3.6
temp = 70
res = "high"
cap = "high"
params = {field = 1.5, vccd = 1.95}

[[corner]]
name = "ss_0C_passives_low"
process = "ss"
vdd = 2.7
temp = 0
res = "low"
cap = "low"
params = {field = 0.7, vccd = 1.62}
"""

CROSSINGS = [
    ("ss and cold, field 1.5", "ss_0C", {"field": "1.5"}),
    ("ff and hot, 2.7 V rail, field 0.7", "ff_70C", {"vdd": "2.7", "field": "0.7"}),
    ("ff transistors, high passives", "ff_70C_passives_high", {}),
    ("ss transistors, low passives", "ss_0C_passives_low", {}),
]

BLOCK_BENCHES = ["bandgap", "comparator", "divider", "buffer", "switch", "lshift", "refloop",
                 "trip", "trim", "startup", "pd", "power", "reg", "wake"]
RAMPS = ["35u", "100u", "1m", "5m"]
PD_WIDTHS = ["0.5u", "2u", "6u"]
PD_STARTS = ["200.5u", "202.5u", "204.5u", "206.5u", "208.5u"]
SIGMA_CORNERS = ["ss_0C", "ff_70C"]
TRIP_SAMPLES = 30


class Case:
    def __init__(self, group, label, bench, corner, at=None, samples=0):
        self.group = group
        self.label = label
        self.bench = bench
        self.corner = corner
        self.at = at or {}
        self.samples = samples
        self.table = []
        self.figures = ""
        self.error = ""
        self.serial = 0

    def command(self, config):
        # One core a run: the pool's workers are the parallelism.
        command = ["signoff", "sim", "-j", "1", str(config.relative_to(ROOT)), self.bench, "--corner", self.corner]
        # A comma would list values of one parameter, so each parameter gets its own --at.
        for key, value in self.at.items():
            command += ["--at", f"{key}={value}"]
        if self.samples:
            command += ["--samples", str(self.samples), "--seed", "1"]
        return command


# PARAMETERS THAT A BENCH USES
def bench_parameters(bench):
    """The corner parameters (vdd, field) that a bench's deck or command reads."""
    text = (ROOT / "signoff" / "anilimit.toml").read_text()
    entry = re.search(rf'name = "{bench}"\s*\n(deck|command) = "([^"]+)"', text)
    if entry is None:
        raise SystemExit(f"signoff/anilimit.toml has no bench {bench}")
    if entry.group(1) == "command":
        source = (ROOT / entry.group(2).split()[-1]).read_text()
        return {name for name in ("vdd", "field") if f"SIGNOFF_{name.upper()}" in source}
    deck = (ROOT / entry.group(2)).read_text()
    return {name for name in ("vdd", "field") if f"{{{name}}}" in deck}


def cases():
    found = []
    for label, corner, at in CROSSINGS:
        for bench in BLOCK_BENCHES:
            used = bench_parameters(bench)
            bench_at = {key: value for key, value in at.items() if key in used}
            found.append(Case("crossing", label, bench, corner, bench_at))
    for corner in ("tt_27C", "ss_0C", "ff_70C"):
        for ramp in RAMPS:
            found.append(Case("ramp", f"ramp {ramp}", "startup", corner, {"ramp": ramp}))
    for width in PD_WIDTHS:
        for start in PD_STARTS:
            found.append(Case("pd", f"PD {width} from {start}", "wake", "ss_0C",
                              {"field": "1.5", "pd_width": width, "pd_start": start}))
    for corner in SIGMA_CORNERS:
        found.append(Case("sigma", f"{TRIP_SAMPLES} samples", "trip", corner, samples=TRIP_SAMPLES))
    return found


# RUNS
# Every worker has its own configuration name, so its own run folders.
def worker_config(index):
    return BUILD / f"crossings_w{index}.toml"


def run_case(case, index):
    config = worker_config(index)
    command = case.command(config)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = BUILD / "logs" / f"{case.bench}.{case.corner}.{case.serial}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    table = ROOT / "build" / "signoff" / f"{NAME}-w{index}.sim.{case.bench}" / "spec" / "table.md"
    # A missed row also ends the command with 1, so only a run that printed no figures is an error.
    case.figures = read_figures(result.stdout, case.bench)
    if table.exists():
        case.table = read_table(table.read_text())
        table.unlink()
    if not case.figures or (result.returncode != 0 and not case.table):
        last = (result.stdout + result.stderr).strip().splitlines()
        case.error = f"exit {result.returncode}: " + (last[-1] if last else "no output")


def worker(index, waiting):
    while True:
        try:
            case = waiting.get_nowait()
        except queue.Empty:
            return
        run_case(case, index)


def read_table(text):
    """Rows of a table.md: row, limit, worst, unit, where, status."""
    rows = []
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            raise ValueError(f"unreadable table line: {line}")
        rows.append({"row": cells[0], "limit": cells[1], "worst": cells[2], "unit": cells[3],
                     "where": cells[4], "status": cells[7]})
    return rows


def read_figures(output, bench):
    """The bench's own printed figures, from its summary line."""
    for line in output.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            return line.split(": ", 1)[1]
    return ""


# REPORT
def status_of(case):
    if case.error:
        return f"error: {case.error}"
    if not case.table:
        return "no row judged here"
    missed = [row for row in case.table if "missed" in row["status"]]
    if not missed:
        return "met"
    return "stretch missed" if all("stretch" in row["status"] for row in missed) else "missed"


def write_report(found, started, seconds):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Crossings",
        "",
        "Generated by `make crossings` (doc/crossings.py). Do not edit by hand.",
        "",
        f"Run of {started} on commit {commit}{' with uncommitted changes' if dirty else ''}, "
        f"{os.cpu_count()} cores, {seconds / 60:.0f} min. Every bench was run by `signoff sim` "
        "against configurations that the script writes to build/crossings/, each of which "
        "includes signoff/anilimit.toml and adds the two corners with swapped passives. "
        "The rows and their status are signoff's own tables. Note that `signoff sim` judges every "
        "row of a bench at the corner asked for, also a row that the configuration limits to other "
        "corners (for example the 0.3 us delay budget of tt_27C), so such a miss is against a bar "
        "that was not written for that condition. A run that printed no figures is listed as an error.",
        "",
        "| Crossing | Corner | Set with --at |",
        "|---|---|---|",
    ]
    for label, corner, at in CROSSINGS:
        lines.append(f"| {label} | {corner} | {', '.join(f'{k}={v}' for k, v in at.items()) or '-'} |")
    sections = [
        ("crossing", "Block benches at the crossings"),
        ("ramp", "Start-up with rail ramps from 35 us to 5 ms"),
        ("pd", "Short PD pulses at ss_0C with field 1.5, placed over one shunt period"),
        ("sigma", "Upper-trip sigma at the extreme corners"),
    ]
    for group, title in sections:
        lines += ["", f"## {title}", "", "| Case | Bench | Corner | Row | Worst | Limit | Status |",
                  "|---|---|---|---|---|---|---|"]
        for case in (c for c in found if c.group == group):
            where = case.corner + (" " + ",".join(f"{k}={v}" for k, v in case.at.items()) if case.at else "")
            if case.error or not case.table:
                lines.append(f"| {case.label} | {case.bench} | {where} | | | | {status_of(case)} |")
            for row in case.table:
                lines.append(f"| {case.label} | {case.bench} | {where} | {row['row']} | "
                             f"{row['worst']} {row['unit']} | {row['limit']} | {row['status']} |")
        if group != "sigma":
            lines += ["", "Printed figures:", ""]
            for case in (c for c in found if c.group == group):
                lines.append(f"- {case.label}, {case.bench} at {case.corner}: {case.figures or status_of(case)}")
    failures = [case for case in found if status_of(case) not in ("met", "no row judged here", "stretch missed")]
    lines += ["", "## Misses and errors", ""]
    if failures:
        for case in failures:
            lines.append(f"- {case.label}, {case.bench} at {case.corner}: {status_of(case)}")
    else:
        lines.append("None.")
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--only", help="run only this group: crossing, ramp, pd or sigma")
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    arguments = parser.parse_args()

    (BUILD / "logs").mkdir(parents=True, exist_ok=True)
    for index in range(arguments.jobs):
        worker_config(index).write_text(
            f'include = "signoff/anilimit.toml"\nname = "{NAME}-w{index}"\n' + EXTRA_CORNERS)
    found = [case for case in cases() if arguments.only in (None, case.group)
             and (not arguments.bench or case.bench in arguments.bench)]
    waiting = queue.Queue()
    # Long runs first, so the pool ends together.
    for serial, case in enumerate(sorted(found, key=lambda c: c.group not in ("sigma", "ramp"))):
        case.serial = serial
        waiting.put(case)

    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    begin = time.monotonic()
    threads = [threading.Thread(target=worker, args=(index, waiting)) for index in range(arguments.jobs)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    failures = write_report(found, started, time.monotonic() - begin)
    print(f"doc/crossings.md: {len(found)} runs, {len(failures)} missed or failed")


if __name__ == "__main__":
    sys.exit(main())
