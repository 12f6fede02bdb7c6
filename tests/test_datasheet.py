import importlib.util
import os
import shutil
import struct
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet_run"
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


# HELPERS
# A checkout gives its files arbitrary times, so each test copies the case run and sets the
# record newer than the reports, as make signoff leaves them.
@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASE, folder)
    for report in folder.glob("*/report.json"):
        os.utime(report, (1000, 1000))
    os.utime(folder / "run.txt", (2000, 2000))
    return folder


def rows_of(run, name="anilimit"):
    record_time = (run / "run.txt").stat().st_mtime
    report, table, values = datasheet.read_run(run, name, record_time)
    specs, benches, corners = datasheet.load_configuration(datasheet.CONFIGURATIONS[name])
    names = [corner["name"] for corner in corners]
    rows = datasheet.join(name, specs, benches, names, report, table, values, datasheet.locked_rows())
    return {row.name: row for row in rows}


def png(text):
    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    chunks = [chunk(b"IHDR", header)]
    chunks += [chunk(b"tEXt", key.encode() + b"\0" + value.encode()) for key, value in text.items()]
    chunks += [chunk(b"IDAT", zlib.compress(b"\0\0")), chunk(b"IEND", b"")]
    return b"\x89PNG\r\n\x1a\n" + b"".join(chunks)


# RUN RECORD
def test_the_record_names_its_run(run):
    record = datasheet.read_record(run)
    assert record["commit"].startswith("028e4c0") and record["clean"] == "yes"


def test_a_run_without_its_record_fails(run):
    (run / "run.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="run.txt is missing"):
        datasheet.read_record(run)


def test_a_record_without_a_commit_fails(run):
    (run / "run.txt").write_text("commit = \nclean = yes\ndate = 2026-12-23 03:23 UTC\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no commit"):
        datasheet.read_record(run)


def test_a_missing_run_folder_fails(run):
    shutil.rmtree(run / "core")
    with pytest.raises(datasheet.DatasheetError, match="core is missing"):
        datasheet.read_run(run, "core", 2000)


def test_a_report_newer_than_the_record_fails(run):
    os.utime(run / "anilimit" / "report.json", (3000, 3000))
    with pytest.raises(datasheet.DatasheetError, match="newer than"):
        datasheet.read_run(run, "anilimit", (run / "run.txt").stat().st_mtime)


def test_a_partial_run_fails(run):
    report = run / "anilimit" / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PARTIAL"'))
    os.utime(report, (1000, 1000))
    with pytest.raises(datasheet.DatasheetError, match="not from a whole run"):
        datasheet.read_run(run, "anilimit", 2000)


# ROWS
def test_rows_with_the_same_text_pair_in_order(run):
    rows = rows_of(run)
    assert [place.corner for place, _ in rows["comparator_delay_typ"].values] == ["tt_27C"]
    assert rows["comparator_delay"].limit == "at most 0.5"
    assert [place.corner for place, _ in rows["comparator_delay"].values] == ["ss_0C", "ff_70C"]


def test_each_figure_names_its_source(run):
    rows = rows_of(run)
    assert rows["trip_upper"].source == "extraction"
    assert rows["wake"].source == "extraction"
    assert rows["comparator_delay"].source == "schematic"
    assert rows["seq_setup_slack"].source == "logic, OpenROAD flow"
    assert rows["model_trip"].source == "model"
    assert rows_of(run, "core")["core_vref"].source == "extraction"


def test_a_bench_of_no_known_source_fails():
    with pytest.raises(datasheet.DatasheetError, match="nobench"):
        datasheet.source_of("nobench")


def test_a_locked_row_that_the_run_lacks_is_said_plainly(run):
    rows = rows_of(run)
    assert rows["reg_min"].status == "not in this run" and rows["reg_min"].locked
    lines = datasheet.lacking_lines(rows.values())
    assert any(line.startswith("- The locked row reg_min ") for line in lines)
    assert any("model_trip" in line and "no [[bench]] named model" in line for line in lines)


def test_a_row_missing_from_the_run_stays_in_its_table(run):
    rows = list(rows_of(run).values())
    text = datasheet.characteristics(rows, ["tt_27C", "ss_0C", "ff_70C"])
    assert "| Lowest rail after settling | - | - | - | at least 2.7 | V | extraction | not in this run |" in text
    assert "| Real-number model against transistors, upper trip | - | - | - | at most 0.015 | V | model | not measured |" in text


def test_ramps_and_samples_are_kept_apart(run):
    rows = rows_of(run)
    text = datasheet.corner_table([rows["startup_false_shunt_ramps"]], ["tt_27C", "ss_0C", "ff_70C"])
    assert "(ramp=35u) | 0.2045 | 0.24088 | 0.1534 |" in text
    assert "(ramp=5m) | 0.1258 | 0.1676 | 0.075514 |" in text
    assert rows["startup_false_shunt_slow_ramp"].sampled and rows["trip_sigma"].sampled
    text = datasheet.mismatch_table([rows["startup_false_shunt_slow_ramp"], rows["trip_sigma"]])
    assert "| ff_70C | 2 | worst sample | 0.11549 |" in text
    assert "| tt_27C | 30 | sigma | 0.010064 |" in text


def test_stretch_status_is_kept():
    assert datasheet.simple_status("missed on the schematic (stretch)") == "missed (stretch)"
    assert datasheet.simple_status("met") == "met"


def test_an_unknown_status_fails():
    with pytest.raises(datasheet.DatasheetError, match="status"):
        datasheet.simple_status("passed somehow")


def test_an_unreadable_place_fails():
    with pytest.raises(datasheet.DatasheetError, match="place"):
        datasheet.read_place("nokit_27C", ["tt_27C"])
    place = datasheet.read_place("ff_70C ramp=5m sample 12", ["ff_70C"])
    assert (place.corner, place.at, place.sample) == ("ff_70C", "ramp=5m", 12)


def test_a_garbled_table_line_fails():
    text = (CASE / "anilimit" / "spec" / "table.md").read_text() + "| only | three | cells |\n"
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_table(text)


# README
def test_the_readme_changes_between_its_markers_only(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# anilimit\n\n## Results\n\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\n\n## Files\n")
    text = datasheet.rewrite_readme(readme, "new table")
    assert text == f"# anilimit\n\n## Results\n\n{datasheet.README_BEGIN}\nnew table\n{datasheet.README_END}\n\n## Files\n"
    readme.write_text("# anilimit\n\n## Results\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.rewrite_readme(readme, "new table")


# CURVES AND RECORDS
def test_a_plot_names_its_run(tmp_path):
    path = tmp_path / "plot.png"
    path.write_bytes(png({"Commit": "6d8bbc1", "Command": "signoff sim signoff/anilimit.toml reg"}))
    assert datasheet.png_record(path)["Commit"] == "6d8bbc1"
    path.write_bytes(png({"Software": "Matplotlib"}))
    with pytest.raises(datasheet.DatasheetError, match="carries no Commit"):
        datasheet.png_record(path)


def test_a_missing_sweep_is_said_plainly(tmp_path):
    text, found = datasheet.sweep_section(tmp_path / "sweep_line.md", tmp_path)
    assert not found and "not recorded yet" in text


def test_the_sweep_table_is_taken_with_its_commit(tmp_path):
    path = tmp_path / "sweep_line.md"
    path.write_text("# Sweep\n\nRun on commit abc1234.\n\n| Carrier | Ripple |\n|---|---|\n| 600 | 214 |\n")
    text, found = datasheet.sweep_section(path, tmp_path)
    assert found and "commit abc1234" in text and "| 600 | 214 |" in text
    path.write_text("# Sweep\n\n| Carrier | Ripple |\n|---|---|\n| 600 | 214 |\n")
    with pytest.raises(datasheet.DatasheetError, match="names no commit"):
        datasheet.sweep_section(path, tmp_path)


# WHOLE DATASHEET
def test_the_datasheet_names_its_run_and_what_it_lacks(run, tmp_path):
    text, section = datasheet.build(run, tmp_path / "sweep_line.md", ROOT / "doc")
    assert text.startswith("# anilimit datasheet\n\nGenerated by `make datasheet`")
    assert "of commit 028e4c0 on a clean tree" in text and "{{" not in text
    assert "- The locked row reg_min (Lowest rail after settling) is not in this run." in text
    assert "is not recorded yet" in text
    assert "of commit 028e4c0" in section and "| Upper trip, rail rising, extracted core |" in section
