import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402

SCRIPT = ROOT / "model" / "extract.py"
MODEL = ROOT / "model" / "anilimit_model.sv"


# INPUT PAIR
CORE = """* extracted core
.subckt core VDD VSS PDH CMP
X1 tail tap pg VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X2 tail tap pg VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X3 top tap VSS sky130_fd_pr__res_high_po_1p41 l=53.6
X4 tail vref o1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=20 l=10
Cw1 tap VSS 3e-14
.ends
.subckt buffer VDD VSS CMP FORCEH GATE
.ends
"""


def test_input_gates_move_to_their_own_port():
    lines = extract.open_input(CORE).split("\n")
    assert lines[1].split()[-1] == "inp"
    assert [line.split()[2] for line in lines[2:4]] == ["inp", "inp"]
    assert lines[4].split()[2] == "tap"
    assert lines[5].split()[2] == "vref"
    assert lines[6] == "Cw1 tap VSS 3e-14"
    assert lines[8] == ".subckt buffer VDD VSS CMP FORCEH GATE"


@pytest.mark.parametrize("netlist, message", [
    (CORE.replace("X2 tail tap pg VSS sky130_fd_pr__nfet", "X2 tail tap pg VSS sky130_fd_pr__pfet"), "no NMOS"),
    (CORE.replace("X2 tail tap", "X2 tail vref"), "add up to 10"),
    (CORE.replace("X4 tail vref", "X4 tail tap"), "add up to 40"),
    (CORE.replace("tail vref o1", "tail vref inp"), "already has a net named inp"),
    (CORE.replace(".subckt core", ".subckt other"), "no subcircuit core"),
])
def test_wrong_input_pair_is_refused(netlist, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.open_input(netlist)


SCHEMATIC = """* core of leaf schematics
.subckt core VDD VSS PDH CMP T4 T3 T2 T1 T0
xtrim VDD VSS VBG RT T4 T3 T2 T1 T0 VREF trim
xcomparator VDD VSS TAP VREF IBN PDH CMP comparator
xdivider VDD VSS CMP PDH TAP divider
.ends core
.subckt comparator VDD VSS INP INN IBN PDH CMP
XM1 O1B INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=20 nf=1
XM2 O1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=20 nf=1
.ends
"""


def test_schematic_comparator_input_moves_to_its_own_port():
    lines = extract.open_input(SCHEMATIC).split("\n")
    assert lines[1].split()[-1] == "inp"
    assert lines[3] == "xcomparator VDD VSS inp VREF IBN PDH CMP comparator"
    assert lines[4] == "xdivider VDD VSS CMP PDH TAP divider"
    assert lines[8] == SCHEMATIC.split("\n")[8]


@pytest.mark.parametrize("netlist, message", [
    (SCHEMATIC.replace("VSS TAP VREF IBN", "VSS VREF TAP IBN"), "is on VREF, not tap"),
    (SCHEMATIC.replace("W=20 nf=1\nXM2", "W=10 nf=1\nXM2"), "add up to 10"),
    (SCHEMATIC.replace("VSS INP INN IBN", "VSS INA INN IBN"), "no port inp"),
    (SCHEMATIC.replace("xdivider VDD", "xcomparator2 VDD VSS TAP VREF IBN PDH CMP comparator\nxdivider VDD"), "2 instances"),
])
def test_wrong_schematic_comparator_is_refused(netlist, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.open_input(netlist)


# STIMULUS
def test_ramps_cross_the_centre_at_the_given_slopes():
    wave, stop = extract.ramps(1.2, 0.01, 0.4e-3, 0.5e-3, 5e-6)
    numbers = [float(word) for word in wave.split()]
    time, volts = numbers[0::2], numbers[1::2]
    assert volts[1] == pytest.approx(1.19) and volts[2] == pytest.approx(1.21)
    assert (volts[2] - volts[1]) / (time[2] - time[1]) == pytest.approx(400.0)
    assert (volts[3] - volts[4]) / (time[4] - time[3]) == pytest.approx(500.0)
    assert stop == pytest.approx(time[-1])


# TRIM DRIVE
def test_trim_drive_sets_the_bits_of_a_code():
    assert extract.trim_drive(15).split("\n")[1:] == [
        "rtrim4 trim_source t4 1k", "rtrim3 vdd t3 1k", "rtrim2 vdd t2 1k", "rtrim1 vdd t1 1k", "rtrim0 vdd t0 1k"]
    assert extract.trim_drive(-16).split("\n")[1:] == [
        "rtrim4 vdd t4 1k", "rtrim3 trim_source t3 1k", "rtrim2 trim_source t2 1k", "rtrim1 trim_source t1 1k",
        "rtrim0 trim_source t0 1k"]
    assert extract.trim_drive(0).count("vdd") == 0


@pytest.mark.parametrize("code", [16, -17])
def test_trim_drive_refuses_a_code_out_of_range(code):
    with pytest.raises(extract.ExtractError, match="outside"):
        extract.trim_drive(code)


DECK = """trip: test deck
vtrim trim_source 0 0
rtrim0 trim_source t0 1k
rtrim1 trim_source t1 1k
rtrim4 trim_source t4 1k
rtrim2  trim_source  t2  1k
rtrim3 trim_source t3 1k
xcore vdd 0 0 cmp t4 t3 t2 t1 t0 core
.end"""


def test_coded_deck_drives_each_pin_from_its_own_bit():
    lines = extract.coded(DECK, -11).split("\n")
    assert lines[2:7] == ["rtrim0 vdd t0 1k", "rtrim1 trim_source t1 1k", "rtrim4 vdd t4 1k",
                          "rtrim2 vdd t2 1k", "rtrim3 trim_source t3 1k"]
    assert lines[7] == "xcore vdd 0 0 cmp t4 t3 t2 t1 t0 core"


@pytest.mark.parametrize("deck", [
    DECK.replace("rtrim2  trim_source  t2  1k\n", ""),
    DECK.replace("rtrim3 trim_source t3 1k", "rtrim3 trim_source t3 1k\nrtrim3 trim_source t3 1k"),
    DECK.replace("rtrim1 trim_source t1 1k", "rtrim1 trim_source t1 10k"),
    DECK.replace("rtrim4 trim_source t4", "rtrim4 vdd t4"),
])
def test_coded_deck_refuses_other_drive_lines(deck):
    with pytest.raises(extract.ExtractError, match="does not drive"):
        extract.coded(deck, 3)


def test_trip_testbench_runs_at_code_zero_unchanged():
    deck = extract.trip_deck(Path("header.spice"), Path("cells.spice"))
    assert "rtrim3 trim_source t3 1k" in deck and "vdd t3" not in deck


# PRINTED VALUES
def test_values_are_read_once_each():
    text = "upper_v             =  3.062734e+00\nlower_v = 2.95 at= 1e-3\n"
    assert extract.values(text, ["upper_v", "lower_v"]) == {"upper_v": 3.062734, "lower_v": 2.95}


@pytest.mark.parametrize("text", [
    "upper_v = 3.0\nupper_v = 3.1\n",
    "lower_v = 2.9\n",
    "upper_v = failed\n",
    "upper_v = nan\n",
])
def test_missing_or_repeated_values_are_refused(text):
    with pytest.raises(extract.ExtractError):
        extract.values(text, ["upper_v"])


# WAKE-UP TIME
def restart(path, tau=2e-6, final=1.236, start=0.4):
    time = np.arange(0, extract.WAKE_STOP, 0.1e-6)
    after = time >= extract.PD_HIGH[1]
    vref = np.where(after, final * (1 + start * np.exp(-(time - extract.PD_HIGH[1]) / tau)), 0.2)
    np.savetxt(path, np.column_stack([time, vref]))


def test_wake_time_of_a_settling_reference(tmp_path):
    restart(tmp_path / "wake.txt")
    expected = 2.0 * math.log(0.4 / extract.WAKE_BAND)
    assert extract.wake_time(tmp_path / "wake.txt", extract.PD_HIGH[1]) == pytest.approx(expected, abs=0.15)


@pytest.mark.parametrize("settings, message", [
    ({"final": 0.3}, "did not restart"),
    ({"start": 0.0}, "never left"),
    ({"tau": 10e-6}, "still settling"),
])
def test_bad_restart_is_refused(tmp_path, settings, message):
    restart(tmp_path / "wake.txt", **settings)
    with pytest.raises(extract.ExtractError, match=message):
        extract.wake_time(tmp_path / "wake.txt", extract.PD_HIGH[1])


# MODEL TESTBENCH
def run_testbench(tmp_path, model_text, *overrides):
    (tmp_path / "anilimit_model.sv").write_text(model_text)
    sources = [ROOT / "model/anilimit_model_tb.sv", tmp_path / "anilimit_model.sv", ROOT / "rtl/sequencer.sv"]
    compiled = tmp_path / "tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(compiled), *overrides, *map(str, sources)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    return extract.values(run.stdout, ["upper_v", "lower_v", "checks", "failures", "unknown_outputs"])


def test_model_passes_its_testbench(tmp_path):
    found = run_testbench(tmp_path, MODEL.read_text())
    assert found["failures"] == 0 and found["checks"] > 20
    assert found["upper_v"] - found["lower_v"] > 0.09


def test_model_passes_with_a_slow_reference(tmp_path):
    found = run_testbench(tmp_path, MODEL.read_text(), "-Panilimit_model_tb.WAKE_US=10.9",
                      "-Panilimit_model_tb.COMPARATOR_DELAY_RISE_US=0.95")
    assert found["failures"] == 0


@pytest.mark.parametrize("original, slip", [
    ("vdd * TAP_RATIO_CMP_HIGH", "vdd * TAP_RATIO_CMP_LOW"),
    ("(COMPARATOR_OFFSET_MV + COMPARATOR_OVERDRIVE_MV)", "(COMPARATOR_OVERDRIVE_MV - COMPARATOR_OFFSET_MV)"),
    ("gate = cmp | force_on", "gate = cmp"),
    ("assign #(WAKE_US * 1000.0, 0.0) vref_settled", "assign vref_settled"),
    ("#(COMPARATOR_DELAY_RISE_US * 1000.0, COMPARATOR_DELAY_FALL_US * 1000.0)", "#(COMPARATOR_DELAY_FALL_US * 1000.0, 0.0)"),
    (".HOLD_EDGES(HOLD_EDGES)", ".HOLD_EDGES(7)"),
    ("real'(code) * VREF_STEP_MV / 1000.0", "real'(code) * VREF_STEP_MV / 100.0"),
    ("? 5'sd0 : $signed(trim)", "? 5'sd0 : $signed({1'b0, trim[3:0]})"),
    ("? 5'sd0 : $signed(trim)", "? 5'sd0 : $signed({trim[0], trim[1], trim[2], trim[3], trim[4]})"),
    ("(^trim === 1'bx) ? 5'sd0", "(^trim === 1'bx) ? 5'sd1"),
])
def test_testbench_catches_a_slip_in_the_model(tmp_path, original, slip):
    text = MODEL.read_text()
    assert original in text
    assert run_testbench(tmp_path, text.replace(original, slip))["failures"] > 0


def test_testbench_counts_unknown_outputs(tmp_path):
    text = MODEL.read_text().replace("gate = cmp | force_on", "gate = cmp | (pd === 1'b1 ? 1'b1 : 1'bx)")
    found = run_testbench(tmp_path, text)
    assert found["unknown_outputs"] > 0 and found["failures"] >= found["unknown_outputs"]


# THE WHOLE SCRIPT
def test_script_needs_its_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and " = " not in done.stdout


def test_script_fails_without_a_core(tmp_path):
    (tmp_path / "header.spice").write_text("* test header\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(CORE.replace(".subckt core", ".subckt other"))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and " = " not in done.stdout
    assert "ngspice failed" in done.stderr


def test_make_model_refuses_an_unknown_corner():
    done = subprocess.run(["make", "-s", "model", "CORNER=nokit"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr
