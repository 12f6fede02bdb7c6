import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sweep_line", ROOT / "doc" / "sweep_line.py")
sweep_line = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_line)


def bridge(threshold, slope=10.6):
    return lambda drive: max(0.0, slope * (drive - threshold))


def point(carrier, corner, low, high, ripple=None):
    result = sweep_line.Point(carrier, "150u", "400u", corner)
    result.figures = {"rail_min_v": low, "rail_max_v": high,
                      "ripple_mv": (high - low) * 1e3 if ripple is None else ripple}
    return result


# DRIVE SEARCH
def test_search_finds_the_drive_from_below():
    # Threshold 7.3 V leaves 6.2 V on the flat side, as at 40 kHz.
    drive, current, trials = sweep_line.search_drive(bridge(7.3))
    assert abs(current - 50) <= 0.1
    assert drive == pytest.approx(7.3 + 50 / 10.6, abs=0.01)
    assert len(trials) <= sweep_line.TUNING_RUNS


def test_search_finds_the_drive_from_above():
    drive, current, trials = sweep_line.search_drive(bridge(0.5, slope=40))
    assert abs(current - 50) <= 0.1
    assert drive == pytest.approx(0.5 + 50 / 40, abs=0.003)
    assert trials[1][0] == pytest.approx(3.1)


def test_search_keeps_a_first_hit():
    drive, current, trials = sweep_line.search_drive(lambda drive: 50.07)
    assert (drive, len(trials)) == (6.2, 1)
    assert current == pytest.approx(50.07)


def test_search_that_never_reaches_the_target_fails():
    with pytest.raises(sweep_line.SearchError):
        sweep_line.search_drive(lambda drive: 0.0)


def test_search_is_limited_by_count():
    calls = []

    def slow(drive):
        calls.append(drive)
        return 49.0 if len(calls) % 2 else 51.0

    with pytest.raises(sweep_line.SearchError):
        sweep_line.search_drive(slow, runs=5)
    assert len(calls) == 5


# PRINTED FIGURES
def test_figures_come_from_the_bench_line():
    output = ("sweep_line ss_0C carrier=40k drive=13.37 settle=400u stop=2000u: t_rise=none, "
              "rail_min_v=2.4417, rail_max_v=3.2, ripple_mv=758.3, shunt_rises=35, shunt_period_us=54.739\n"
              "Not a sign-off. Schematic of lshift, buffer, switch\n")
    figures = sweep_line.read_figures(output, "sweep_line")
    assert figures == {"rail_min_v": 2.4417, "rail_max_v": 3.2, "ripple_mv": 758.3, "shunt_rises": 35,
                       "shunt_period_us": 54.739}
    assert sweep_line.read_figures(output, "sweep_line_tune") == {}


def test_a_garbled_figure_fails():
    with pytest.raises(sweep_line.RunError):
        sweep_line.read_figures("sweep_line tt_27C: rail_min_v=2.9, rail_max_v=high\n", "sweep_line")
    with pytest.raises(sweep_line.RunError):
        sweep_line.read_figures("sweep_line tt_27C: ngspice: Error: TSTOP is invalid\n", "sweep_line")


def test_a_period_is_required_from_two_rises_on():
    figures = {"rail_min_v": 2.5, "rail_max_v": 2.75, "ripple_mv": 250, "shunt_rises": 0}
    assert sweep_line.check_figures(figures) is figures
    with pytest.raises(sweep_line.RunError, match="shunt_period_us"):
        sweep_line.check_figures(dict(figures, shunt_rises=3))
    with pytest.raises(sweep_line.RunError, match="rail_max_v"):
        sweep_line.check_figures({"rail_min_v": 2.9, "shunt_rises": 0, "ripple_mv": 1})


# STATUS AND WORST POINTS
def test_status_names_the_side_that_fails():
    assert point(40e3, "ss_0C", 2.69, 3.1).status() == "failed: rail below 2.70 V"
    assert point(40e3, "ff_70C", 2.9, 3.36).status() == "failed: rail above 3.35 V"
    assert point(40e3, "ff_70C", 2.6, 3.4).status() == "failed: rail below 2.70 and above 3.35 V"
    assert not point(600e3, "tt_27C", 2.71, 3.34).failed()
    crashed = sweep_line.Point(600e3, "150u", "400u", "tt_27C")
    crashed.error = "exit 1, no output"
    assert crashed.failed() and "exit 1" in crashed.status()


def test_worst_points_in_either_order():
    near_low = point(100e3, "ss_0C", 2.72, 3.10)
    near_high = point(600e3, "ff_70C", 2.90, 3.32)
    wide = point(40e3, "tt_27C", 2.80, 3.30, ripple=500)
    for ordered in ([near_low, near_high, wide], [wide, near_high, near_low]):
        assert sweep_line.least_margin(ordered) is near_low
    assert sweep_line.margin_mv(near_high) == pytest.approx(30)


def test_the_corner_in_band_over_fewest_carriers_is_most_stressed():
    points = [point(600e3, "tt_27C", 2.9, 3.1), point(100e3, "tt_27C", 2.71, 3.2),
              point(600e3, "ss_0C", 2.9, 3.1), point(100e3, "ss_0C", 2.6, 3.1),
              point(600e3, "ff_70C", 2.9, 3.1), point(100e3, "ff_70C", 2.8, 3.3)]
    assert sweep_line.most_stressed(points) == "ss_0C"
    assert sweep_line.most_stressed(points[::-1]) == "ss_0C"
    # With equal reach the least margin decides.
    points[3] = point(100e3, "ss_0C", 2.75, 3.1)
    assert sweep_line.most_stressed(points) == "tt_27C"
    assert sweep_line.most_stressed(points[::-1]) == "tt_27C"


def test_lowest_carrier_stops_at_the_first_failure_going_down():
    points = [point(600e3, "tt_27C", 2.9, 3.1), point(40e3, "tt_27C", 2.9, 3.1),
              point(100e3, "tt_27C", 2.6, 3.1), point(200e3, "tt_27C", 2.85, 3.15)]
    assert sweep_line.lowest_carrier_within(points, "tt_27C") == 200e3
    assert sweep_line.lowest_carrier_within(points[::-1], "tt_27C") == 200e3
    assert sweep_line.lowest_carrier_within(points, "ss_0C") is None


# MEASURES OF THE DECK
def measure_deck(tmp_path, gate, rail, settle="20u", stop="100u"):
    """Runs the measures of benches/sweep_line.sp on a known GATE and rail."""
    deck = (ROOT / "benches" / "sweep_line.sp").read_text()
    control = re.search(r"(?ms)^\.control\n.*?^\.endc\n", deck).group(0)
    text = (f"shunt period test\n.param settle = {settle}\n"
            f".subckt dut vss\nvgate gate vss pwl({gate})\n.ends dut\n"
            f"xdut 0 dut\nvrail vdd 0 pwl({rail})\nvsettle settle_time 0 {{settle}}\n"
            f".tran 10n {stop} 0 20n\n{control}.end\n")
    (tmp_path / "test.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "test.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", result.stdout))


def pulses(*edges):
    """PWL of 3.0 V pulses with 5 ns edges, rising and falling at the given times in us."""
    values = ["0 0"]
    for rise, fall in zip(edges[::2], edges[1::2]):
        values += [f"{rise}u 0", f"{rise + 0.005}u 3.0", f"{fall}u 3.0", f"{fall + 0.005}u 0"]
    return " ".join(values)


def test_shunt_period_counts_rises_in_the_window(tmp_path):
    # Rises at 30, 45 and 70 us average 20 us. The falls would give 22.5 us, and the rail before
    # the window would read 2.0 V.
    figures = measure_deck(tmp_path, pulses(10, 12, 30, 35, 45, 60, 70, 80),
                           "0 2.0 19u 2.0 20u 2.8 50u 3.1 100u 3.0")
    assert float(figures["shunt_rises"]) == 3
    assert float(figures["shunt_period_us"]) == pytest.approx(20, abs=0.01)
    assert float(figures["rail_min_v"]) == pytest.approx(2.8, abs=0.01)
    assert float(figures["rail_max_v"]) == pytest.approx(3.1, abs=1e-3)
    assert float(figures["ripple_mv"]) == pytest.approx(300, abs=10)


def test_no_period_from_a_single_rise(tmp_path):
    figures = measure_deck(tmp_path, pulses(10, 12, 30, 35), "0 3.0 100u 3.0")
    assert float(figures["shunt_rises"]) == 1
    assert "shunt_period_us" not in figures


# RECORD
def test_a_failed_point_stays_in_the_record(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep_line, "RECORD", tmp_path / "sweep_line.md")
    monkeypatch.setattr(sweep_line, "CARRIERS", [(40e3, "400u", "2000u"), (600e3, "150u", "400u")])
    good = point(600e3, "tt_27C", 2.912, 3.127)
    good.drive, good.bridge_ma = 6.2, 50.07
    good.figures.update(shunt_rises=15, shunt_period_us=16.667)
    crashed = sweep_line.Point(40e3, "400u", "2000u", "ss_0C")
    crashed.drive, crashed.error = 13.37, "exit 1, ngspice: Error: TSTOP is invalid"
    tunings = {40e3: {"drive": 13.37, "current": 49.991, "runs": 5},
               600e3: {"error": "no drive within 0.1 mA", "runs": 12}}
    sweep_line.write_record([crashed, good], tunings, "2026-12-23 04:11 UTC", 20, 3)
    rows = [line for line in (tmp_path / "sweep_line.md").read_text().splitlines() if line.startswith("| ")]
    assert any(row.startswith("| 40 | ss_0C | 0.7 | 9.359 |") and "failed: exit 1" in row for row in rows)
    assert any(row.startswith("| 600 | tt_27C | 1 | 6.2 | 50.1 | 2.912 | 3.127 |") and "within" in row
               for row in rows)
    assert any(row.startswith("| 600 | failed: no drive") for row in rows)
