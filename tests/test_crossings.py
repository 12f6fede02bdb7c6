import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "doc" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_table_rows_keep_their_values_and_status():
    rows = crossings.read_table((ROOT / "tests" / "cases" / "crossings_table.md").read_text())
    assert [row["worst"] for row in rows] == ["38.279", "41.2"]
    assert rows[0]["unit"] == "uW" and rows[1]["where"] == "ss_0C_passives_low"
    assert rows[1]["status"] == "missed on the schematic"


def test_a_missed_row_marks_the_case_missed_in_either_order():
    rows = crossings.read_table((ROOT / "tests" / "cases" / "crossings_table.md").read_text())
    for ordered in (rows, rows[::-1]):
        case = crossings.Case("crossing", "label", "power", "ss_0C")
        case.table = ordered
        case.figures = "active_uw=1"
        assert crossings.status_of(case) == "missed"


def test_a_garbled_table_line_fails():
    text = (ROOT / "tests" / "cases" / "crossings_table.md").read_text() + "| only | three | cells |\n"
    with pytest.raises(ValueError):
        crossings.read_table(text)


def test_figures_come_from_the_bench_line_only():
    output = "power ss_0C: gate_max_v=5.3e-07, active_uw=35.059\nrow active_power, met: 35.0591 uW\n"
    assert crossings.read_figures(output, "power") == "gate_max_v=5.3e-07, active_uw=35.059"
    assert crossings.read_figures(output, "wake") == ""


def test_a_run_with_no_table_and_no_error_judges_nothing():
    case = crossings.Case("crossing", "label", "switch", "ff_70C")
    case.figures = "ron_la_ohm=1.2"
    assert crossings.status_of(case) == "no row judged here"
    case.error = "the bench printed no figures"
    assert crossings.status_of(case).startswith("error")


def test_parameters_follow_the_deck():
    assert crossings.bench_parameters("reg") == {"field"}
    assert "vdd" in crossings.bench_parameters("bandgap")
    with pytest.raises(SystemExit):
        crossings.bench_parameters("nobench")


def test_each_parameter_gets_its_own_at_flag():
    case = crossings.Case("pd", "label", "wake", "ss_0C", {"field": "1.5", "pd_width": "2u"})
    command = case.command(crossings.BUILD / "crossings_w0.toml")
    assert command[command.index("--at") + 1] == "field=1.5"
    assert command.count("--at") == 2 and "pd_width=2u" in command


def test_a_missed_stretch_row_alone_is_no_miss():
    rows = crossings.read_table((ROOT / "tests" / "cases" / "crossings_table.md").read_text())
    rows[1]["status"] = "missed on the schematic (stretch)"
    case = crossings.Case("sigma", "label", "trip", "ss_0C")
    case.table, case.figures = rows, "upper_v=3.06"
    assert crossings.status_of(case) == "stretch missed"

