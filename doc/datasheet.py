#!/usr/bin/env python3

import argparse
import csv
import io
import json
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet_template.md"
CONFIGURATIONS = {"anilimit": "signoff/anilimit.toml", "core": "signoff/core.toml"}
LOCKED = "signoff/anilimit.limits.toml"
README_BEGIN = "<!-- BEGIN RESULTS: written by make datasheet from the last whole sign-off run -->"
README_END = "<!-- END RESULTS -->"

# SOURCES
# signoff prints "on the schematic" for every bench that holds a schematic leaf, also for the
# whole-circuit benches that run the extracted core, so the source is set here by bench.
SOURCES = {
    "trip": "extraction",
    "reg": "extraction",
    "wake": "extraction",
    "vccdloss": "extraction",
    "startup": "extraction",
    "pd": "extraction",
    "power": "extraction",
    "refloop": "extraction",
    "core_vref": "extraction",
    "trim": "extraction",
    "trimsearch": "extraction",
    "bandgap": "schematic",
    "comparator": "schematic",
    "divider": "schematic",
    "buffer": "schematic",
    "switch": "schematic",
    "lshift": "schematic",
    "seq": "logic, Icarus",
    "seqreset": "logic, Icarus",
    "seqflow": "logic, OpenROAD flow",
}

# TABLE GROUPS
GROUPS = [
    ("Regulation", ["trip", "reg", "power", "core_vref"]),
    ("Start-up", ["startup", "refloop"]),
    ("Trim", ["trim", "trimsearch"]),
    ("Blocks", ["bandgap", "comparator", "divider", "buffer", "switch", "lshift"]),
    ("Model", ["model"]),
    ("Sequencer", ["seq", "seqreset", "seqflow"]),
]
POWERDOWN_BENCHES = ["pd", "wake", "vccdloss"]
LOGIC_BENCHES = ["seq", "seqreset", "seqflow"]

CURVES = [
    ("reg_tt_27C.png", "Regulation from a cold start at tt_27C"),
    ("wake_tt_27C.png", "Power-down for 20 us and wake-up at tt_27C"),
    ("trip_temperature.png", "Upper trip and hysteresis over temperature"),
    ("trim_code.png", "Upper trip against the trim code at the three corners"),
]

STATUS = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout|model))?( \(stretch\))?$")
WHERE = re.compile(
    r"^(?P<corner>[A-Za-z0-9_]+)"
    r"(?:, (?P<statistic>\S+) of (?P<samples>\d+) samples)?"
    r"(?P<at>(?: [A-Za-z_]\w*=\S+)*)"
    r"(?: sample (?P<sample>\d+))?$"
)


class DatasheetError(Exception):
    pass


@dataclass
class Place:
    corner: str
    at: str = ""
    statistic: str = ""
    samples: int = 0
    sample: int = 0


@dataclass
class Row:
    configuration: str
    name: str
    about: str
    bench: str
    source: str
    corners: list = None
    locked: bool = False
    stretch: bool = False
    no_corners: bool = False
    limit: str = ""
    unit: str = ""
    worst: str = ""
    where: str = ""
    status: str = "not in this run"
    note: str = ""
    values: list = field(default_factory=list)

    @property
    def sampled(self):
        return any(place.statistic or place.sample for place, _ in self.values)


# RUN
def read_record(run):
    path = run / "run.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: the datasheet needs the record that `make signoff` "
                             "writes after a whole run")
    record = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        if not equals:
            raise DatasheetError(f"{path}:{number}: cannot read '{line}'")
        record[key.strip()] = value.strip()
    for key in ("commit", "clean", "date"):
        if not record.get(key):
            raise DatasheetError(f"{path} gives no {key}")
    if not re.fullmatch(r"[0-9a-f]{40}", record["commit"]):
        raise DatasheetError(f"{path}: '{record['commit']}' is not a commit")
    if record["clean"] not in ("yes", "no"):
        raise DatasheetError(f"{path}: clean must be yes or no, not '{record['clean']}'")
    return record


def read_run(run, name, record_time):
    folder = run / name
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing: run `make signoff` whole first")
    paths = {part: folder / part for part in ("report.json", "spec/table.md", "spec/values.csv")}
    for path in paths.values():
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `make signoff` whole first")
    try:
        report = json.loads(paths["report.json"].read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"cannot read {paths['report.json']}: {error}")
    if not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{paths['report.json']} holds no checks")
    if report.get("verdict") in (None, "PARTIAL"):
        raise DatasheetError(f"{paths['report.json']} is not from a whole run "
                             f"(verdict {report.get('verdict')})")
    if paths["report.json"].stat().st_mtime > record_time:
        raise DatasheetError(f"{paths['report.json']} is newer than {run / 'run.txt'}, so it comes "
                             "from a later run than the whole one: run `make signoff` again")
    return report, read_table(paths["spec/table.md"].read_text()), read_values(paths["spec/values.csv"].read_text())


def read_table(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |"):
        raise DatasheetError("the run's table has no header")
    header = cells(lines[0])
    rows = []
    for line in lines[2:]:
        row = cells(line)
        if len(row) != len(header):
            raise DatasheetError(f"cannot read the table line '{line}'")
        rows.append(dict(zip(header, row)))
    return rows


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"cannot read the table line '{line}'")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_values(text):
    values = {}
    for entry in csv.DictReader(io.StringIO(text)):
        try:
            value = float(entry["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"cannot read the value line {entry}")
        values.setdefault(entry["row"], []).append((entry["where"], value))
    return values


# CONFIGURATION
def load_configuration(path):
    data = tomllib.loads((ROOT / path).read_text())
    specs, benches, corners = [], {}, []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_specs, more_benches, more_corners = load_configuration(include)
        specs += more_specs
        benches.update(more_benches)
        corners += more_corners
    specs += data.get("spec", [])
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    corners += data.get("corner", [])
    return specs, benches, corners


def locked_rows():
    return {spec["name"] for spec in tomllib.loads((ROOT / LOCKED).read_text()).get("spec", [])}


def source_of(bench):
    if bench.startswith("model"):
        return "model"
    if bench not in SOURCES:
        raise DatasheetError(f"no source (model, schematic, extraction or logic) is known for the bench "
                             f"'{bench}': add it to SOURCES in doc/datasheet.py")
    return SOURCES[bench]


def simple_status(status):
    match = STATUS.match(status)
    if not match:
        raise DatasheetError(f"cannot read the status '{status}'")
    return match.group(1) + (match.group(2) or "")


def read_place(where, corners):
    match = WHERE.match(where)
    if not match or match.group("corner") not in corners:
        raise DatasheetError(f"cannot read the place '{where}'")
    return Place(match.group("corner"), match.group("at").strip(), match.group("statistic") or "",
                 int(match.group("samples") or 0), int(match.group("sample") or 0))


def limit_text(spec):
    bounds = [f"at least {spec['min']:g}" if "min" in spec else "", f"at most {spec['max']:g}" if "max" in spec else ""]
    return ", ".join(bound for bound in bounds if bound)


def join(configuration, specs, benches, corners, report, table, values, locked):
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        rows.append(Row(configuration, spec["name"], spec.get("about", spec["name"]), bench,
                        source_of(bench), spec.get("corners"), spec["name"] in locked and configuration == "anilimit",
                        spec.get("stretch", False), "no_corners" in benches.get(bench, {}),
                        limit_text(spec), spec.get("unit", "")))
    texts = {item["name"]: item["text"] for item in report["checks"].get("spec", {}).get("items", [])}
    unused = list(rows)
    for line in table:
        row = next((row for row in unused if row.about == line["Row"]), None)
        if row is None:
            raise DatasheetError(f"the row '{line['Row']}' of the {configuration} run is not in "
                                 f"{CONFIGURATIONS[configuration]}: run `make signoff` again")
        unused.remove(row)
        row.limit, row.unit, row.worst, row.where = line["Limit"], line["Unit"], line["Worst"], line["Where"]
        row.status = simple_status(line["Status"])
        row.values = [(read_place(where, corners), value) for where, value in values.get(row.name, [])]
        if row.worst and not row.values:
            raise DatasheetError(f"the {configuration} run gives no values for the row {row.name}")
        if row.status == "not measured":
            row.note = texts.get(row.name, "")
    return rows


# FORMAT
def number(value):
    return f"{value:.5g}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for line in lines:
        text.append("| " + " | ".join(str(cell).replace("|", "\\|") for cell in line) + " |")
    return "\n".join(text)


def corner_table(rows, corners):
    lines = []
    for row in rows:
        groups = {}
        for place, value in row.values:
            groups.setdefault(place.at, {})[place.corner] = value
        for at, by_corner in (groups or {"": {}}).items():
            label = row.about + (f" ({at})" if at else "")
            lines.append([label] + [number(by_corner[corner]) if corner in by_corner else "-" for corner in corners]
                         + [row.limit, row.unit, row.source, row.status])
    return table(["Parameter"] + corners + ["Limit", "Unit", "Source", "Status"], lines)


def logic_table(rows):
    lines = [[row.about, row.worst or "-", row.limit, row.unit, row.source, row.status] for row in rows]
    return table(["Parameter", "Value", "Limit", "Unit", "Source", "Status"], lines)


def mismatch_table(rows):
    lines = []
    for row in rows:
        places = [place for place, _ in row.values]
        corner = ", ".join(sorted({place.corner for place in places}))
        at = ", ".join(sorted({place.at for place in places if place.at}))
        if places[0].statistic:
            samples, statistic = places[0].samples, places[0].statistic
        else:
            samples, statistic = len(places), "worst sample"
        label = row.about + (f" ({at})" if at else "")
        lines.append([label, corner, samples, statistic, row.worst, row.limit, row.unit, row.source, row.status])
    return table(["Parameter", "Corner", "Samples", "Statistic", "Value", "Limit", "Unit", "Source", "Status"], lines)


def corner_definitions(corners):
    lines = []
    for corner in corners:
        params = corner.get("params", {})
        passives = f"{corner['res']}" if corner.get("res") else "typical"
        lines.append([corner["name"], corner["process"], f"{corner['temp']} C", passives, f"{corner['vdd']} V",
                      params.get("field", "-"), f"{params['vccd']} V" if "vccd" in params else "-"])
    return table(["Corner", "Process", "Temperature", "Passives", "Rail where held", "Field", "VCCD"], lines)


# PNG RECORDS
def png_record(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: make it with `make plots`")
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path} is not a PNG")
    record, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            record[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"zTXt":
            key, _, text = body.partition(b"\0")
            record[key.decode("latin-1")] = zlib.decompress(text[1:]).decode("latin-1")
        elif kind == b"iTXt":
            key, _, rest = body.partition(b"\0")
            compressed = rest[0]
            text = rest[2:].split(b"\0", 2)[2]
            record[key.decode("latin-1")] = (zlib.decompress(text) if compressed else text).decode("utf-8")
        offset += 12 + length
    for key in ("Commit", "Command"):
        if key not in record:
            raise DatasheetError(f"{path} carries no {key}: remake it with `make plots`")
    return record


# GIT
def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def short(commit):
    return commit[:7]


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


# SECTIONS
def generated_line(record, reports):
    tree = "a clean tree" if record["clean"] == "yes" else "a tree with uncommitted changes"
    verdicts = " and ".join(f"`{CONFIGURATIONS[name]}` ended in SIGNOFF {report['verdict']}"
                            for name, report in reports.items())
    return (f"Generated by `make datasheet` (doc/datasheet.py) from the whole sign-off run (`make signoff`) "
            f"of commit {short(record['commit'])} on {tree}, finished {record['date']}. In that run {verdicts}. "
            "Do not edit it by hand, because its prose is kept in doc/datasheet_template.md.")


def faults_line(reports):
    items = [item for report in reports.values() for item in report["checks"].get("faults", {}).get("items", [])]
    caught = sum(item["status"] == "pass" for item in items)
    if caught == len(items):
        return f"All {caught} planted faults were caught."
    return f"{caught} of the {len(items)} planted faults were caught."


def lacking_lines(rows):
    lines = []
    for row in rows:
        kind = "locked row" if row.locked else "row"
        if row.status == "not in this run":
            lines.append(f"- The {kind} {row.name} ({row.about}) is not in this run.")
        elif row.status == "not measured":
            reason = f" signoff reports that {row.note}." if row.note else ""
            lines.append(f"- The {kind} {row.name} ({row.about}) was not measured in this run.{reason}")
    return lines


def group_of(row):
    if row.sampled:
        return "Mismatch"
    if row.bench in POWERDOWN_BENCHES:
        return "Power-down"
    for heading, benches in GROUPS:
        if row.bench in benches or (heading == "Model" and row.source == "model"):
            return heading
    raise DatasheetError(f"the row {row.name} (bench {row.bench}) belongs to no table: add its bench to GROUPS "
                         "in doc/datasheet.py")


def characteristics(rows, corner_names):
    parts = []
    for heading, _ in GROUPS:
        chosen = [row for row in rows if group_of(row) == heading]
        if not chosen:
            continue
        text = logic_table(chosen) if heading == "Sequencer" else corner_table(chosen, corner_names)
        parts.append(f"### {heading}\n\n{text}")
    return "\n\n".join(parts)


def crossings_section(path, rows, run_commit):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: it is made by `make crossings`")
    text = path.read_text()
    made = re.search(r"^Run of (.+?) on commit ([0-9a-f]{7,40})( with uncommitted changes)?", text, re.M)
    if not made:
        raise DatasheetError(f"{path} names no commit in its 'Run of' line")
    tables = re.findall(r"(?:^\|.*\|$\n?)+", text, re.M)
    if not tables:
        raise DatasheetError(f"{path} holds no table")
    definitions = tables[0].strip()
    judged, missed = 0, []
    by_text = {(row.about, row.limit): row for row in rows}
    for block in tables[1:]:
        lines = block.strip().splitlines()
        header = cells(lines[0])
        if header != ["Case", "Bench", "Corner", "Row", "Worst", "Limit", "Status"]:
            raise DatasheetError(f"{path}: cannot read the table that begins '{lines[0]}'")
        for line in lines[2:]:
            case, bench, corner, row_text, worst, limit, status = cells(line)
            judged += 1
            status = simple_status(status)
            if status.startswith("met"):
                continue
            note = "stretch, gates nothing" if status.endswith("(stretch)") else ""
            row = by_text.get((row_text, limit))
            base = corner.split()[0]
            if row and row.corners and base not in row.corners:
                note = f"limit written for {', '.join(row.corners)}"
            missed.append([case, corner, row_text, worst, limit, source_of(bench), status, note])
    commit = made.group(2)
    dirty = " with uncommitted changes" if made.group(3) else ""
    older = ""
    if not run_commit.startswith(commit):
        ancestor = subprocess.run(["git", "merge-base", "--is-ancestor", commit, run_commit], cwd=ROOT).returncode == 0
        relation = "so these runs predate it" if ancestor else "not the commit of these runs"
        older = f" The sign-off run above is of commit {short(run_commit)}, {relation}."
    lines = [
        f"The crossing runs hold every block testbench at the crossings of the specification's ranges, "
        f"start-up ramps from 35 us to 5 ms, short PD pulses at ss_0C with field 1.5 and the trip sigma at "
        f"the extreme corners. They were made by `make crossings` on commit {commit}{dirty} ({made.group(1)}) "
        f"and are recorded in full in [crossings.md](crossings.md).{older}",
        definitions,
        f"Of the {judged} rows judged there, {judged - len(missed)} were met. The others are listed below. "
        "signoff judges every row of a bench at the corner asked for, so a row whose limit was written for "
        "another corner is marked in the note.",
        table(["Case", "Corner", "Row", "Worst", "Limit", "Source", "Status", "Note"], missed),
    ]
    return "\n\n".join(lines)


def sweep_section(path, doc):
    if not path.is_file():
        return ("The carrier sweep from 40 to 600 kHz (`make sweep-line`) is not recorded yet, "
                "so this datasheet gives no figure for it."), False
    text = path.read_text()
    commit = re.search(r"commit ([0-9a-f]{7,40})", text)
    if not commit:
        raise DatasheetError(f"{path} names no commit")
    tables = re.findall(r"(?:^\|.*\|$\n?)+", text, re.M)
    if not tables:
        raise DatasheetError(f"{path} holds no table")
    picture = ""
    if (doc / "sweep_line.png").is_file():
        picture = "![Ripple against carrier](sweep_line.png)\n\n"
    caption = (f"Made by `make sweep-line` on commit {commit.group(1)}. The record, with the source of each "
               f"point and its failures, is [sweep_line.md](sweep_line.md).")
    # The regulation table is the one with a status column; the drive table comes first.
    results = [t for t in tables if "| Status |" in t.split("\n")[0]] or tables[-1:]
    findings = re.search(r"^## Findings\n\n((?:- .*\n?)+)", text, re.M)
    tail = f"\n\n{findings.group(1).strip()}" if findings else ""
    return f"{picture}{caption}\n\n{results[0].strip()}{tail}", True


def curves_section(doc):
    parts = []
    for name, title in CURVES:
        record = png_record(doc / name)
        date = f" ({record['Date']})" if record.get("Date") else ""
        description = f" {record['Description']}" if record.get("Description") else ""
        parts.append(f"![{title}]({name})\n\n{record.get('Title', title)}. Made by `make plots` on commit "
                     f"{record['Commit']}{date}, which ran `{record['Command']}`.{description}")
    return parts


def layout_picture(doc, run_commit):
    name = "core_layout.png"
    if not (doc / name).is_file():
        raise DatasheetError(f"{doc / name} is missing: it is made by `make core-plot`")
    made = git("log", "-1", "--format=%h", "--", f"doc/{name}")
    if not made:
        return f"![Core layout]({name})\n\nMade by `make core-plot` and not committed yet."
    later = git("log", "--format=%h", f"{made}..{run_commit}", "--", "layout/", "cells/bandgap.sch",
                "cells/comparator.sch", "cells/divider.sch").split()
    caption = f"Made by `make core-plot` and committed in {made}."
    stale = ""
    if later:
        caption += (f" It predates the core changes of {words(reversed(later))}, so it does not show the core "
                    "of the sign-off run.")
    return f"![Core layout]({name})\n\n{caption}"


def core_checks(report):
    lines = []
    for check in ("drc", "lvs", "pex"):
        for item in report["checks"].get(check, {}).get("items", []):
            lines.append([check.upper() if check != "pex" else "Extraction", item["name"], item["status"], item["text"]])
    if not lines:
        raise DatasheetError("the core run holds no DRC, LVS or extraction result")
    return table(["Check", "Cell", "Status", "Result"], lines)


def core_area(report):
    area = report.get("figures", {}).get("core.area_um2")
    if area is None:
        raise DatasheetError("the core run gives no core.area_um2")
    return float(area["value"] if isinstance(area, dict) else area)


def extraction_kind(report):
    for item in report["checks"].get("pex", {}).get("items", []):
        if re.search(r"\b0 resistors\b", item["text"]):
            return "capacitance only"
    return "capacitance and wire resistance"


def not_simulated(rows, reports, extraction, sweep_found):
    lines = [
        f"- The level shifters, the buffer and the switches stay schematic with estimated wiring. Only the core "
        f"is drawn, and its extraction holds {extraction}.",
        "- ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here "
        "includes noise.",
        "- Temperature is swept only for the trip curves. Every other figure is at its corner's temperature.",
    ]
    lines += lacking_lines(rows)
    if not sweep_found:
        lines.append("- The carrier sweep from 40 to 600 kHz is not recorded yet.")
    if any(row.sampled for row in rows):
        lines.append("- Mismatch was simulated only for the rows of the mismatch table, each at the corner given there.")
    for name, report in reports.items():
        for check in ("drc", "lvs", "spec"):
            for note in report["checks"].get(check, {}).get("notes", []):
                if re.search(r"\bnot (run|simulated)\b|\bonly\b", note):
                    lines.append(f"- The run of `{CONFIGURATIONS[name]}` notes that {note}.")
    return "\n".join(lines)


# README
def readme_section(record, reports, rows, area):
    tree = "a clean tree" if record["clean"] == "yes" else "a tree with uncommitted changes"
    verdicts = " and ".join(f"`{CONFIGURATIONS[name]}` ended in SIGNOFF {report['verdict']}"
                            for name, report in reports.items())
    lines = []
    for row in rows:
        where = "no corner" if row.no_corners else row.where
        lines.append([row.about, row.limit, row.worst, row.unit, where if row.worst else "", row.source, row.status])
    text = [
        f"The table holds the last whole sign-off run (`make signoff`), of commit {short(record['commit'])} on "
        f"{tree}, finished {record['date']}. {verdicts}. {faults_line(reports)} Open rows and their reasons "
        "are in `signoff/pending`. `make datasheet` writes this section and `doc/datasheet.md` from the same run.",
        "The column From says what a figure was simulated on. Extraction means that the reference, comparator "
        "and divider ran from the core's Magic extraction while the level shifters, buffer and switches stayed "
        "schematic with estimated wire loads (signoff prints \"on the schematic\" for these rows). Schematic "
        "means a block testbench of one leaf, model the real-number model, and logic the sequencer in Icarus or in "
        "the OpenROAD flow.",
        table(["Row", "Limit", "Worst", "Unit", "Where", "From", "Status"], lines),
        f"The drawn core measures {area:,.0f} um2 (`core.area_um2` of the same run).",
    ]
    return "\n\n".join(text)


def rewrite_readme(path, section):
    text = path.read_text()
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} must hold exactly one pair of the results markers")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return f"{head}{README_BEGIN}\n{section}\n{README_END}{tail}"


# DATASHEET
def build(run, sweep, doc):
    record = read_record(run)
    record_time = (run / "run.txt").stat().st_mtime
    locked = locked_rows()
    reports, rows, corners = {}, [], []
    for name, configuration in CONFIGURATIONS.items():
        report, run_table, values = read_run(run, name, record_time)
        specs, benches, corner_list = load_configuration(configuration)
        corners = corners or corner_list
        reports[name] = report
        rows += join(name, specs, benches, [corner["name"] for corner in corner_list], report, run_table,
                     values, locked)
    missing = locked - {row.name for row in rows if row.configuration == "anilimit"}
    if missing:
        raise DatasheetError(f"the configuration lacks the locked rows {', '.join(sorted(missing))}")
    corner_names = [corner["name"] for corner in corners]

    area = core_area(reports["core"])
    extraction = extraction_kind(reports["core"])
    picture = layout_picture(doc, record["commit"])
    sweep_text, sweep_found = sweep_section(sweep, doc)
    curves = curves_section(doc)
    powerdown = [row for row in rows if group_of(row) == "Power-down"]

    fills = {
        "generated": generated_line(record, reports),
        "corners": corner_definitions(corners),
        "extraction": extraction,
        "characteristics": characteristics(rows, corner_names),
        "mismatch": mismatch_table([row for row in rows if group_of(row) == "Mismatch"]),
        "powerdown": corner_table(powerdown, corner_names),
        "crossings": crossings_section(doc / "crossings.md", rows, record["commit"]),
        "core_area": f"{area:,.0f}",
        "core_checks": core_checks(reports["core"]),
        "core_picture": picture,
        "curves": "\n\n".join(curves[:2] + ["### Trip over temperature", curves[2], "### Trim", curves[3],
                                       "### Carrier sweep", sweep_text]),
        "not_simulated": not_simulated(rows, reports, extraction, sweep_found),
    }
    text = TEMPLATE.read_text()
    for key, value in fills.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        raise DatasheetError(f"{TEMPLATE} holds unknown fields {', '.join(left)}")
    return text, readme_section(record, reports, rows, area)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--sweep", type=Path, default=ROOT / "doc" / "sweep_line.md")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    arguments = parser.parse_args()
    try:
        datasheet, section = build(arguments.run.resolve(), arguments.sweep, ROOT / "doc")
        readme = rewrite_readme(arguments.readme, section)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    arguments.out.write_text(datasheet)
    arguments.readme.write_text(readme)
    print(f"datasheet: wrote {arguments.out} and the results section of {arguments.readme}")


if __name__ == "__main__":
    main()
