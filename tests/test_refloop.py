import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import refloop  # noqa: E402

SCRIPT = ROOT / "benches" / "refloop.py"


# KNOWN LOOPS
def two_pole(freq, gain, first, second):
    s = 1j * np.asarray(freq) / np.array([first, second])[:, None]
    return gain / ((1 + s[0]) * (1 + s[1]))


def exact_margin(transfer, low=1.0, high=1e9):
    """Margin of a loop gain given as a function of frequency, by bisection on |T| = 1."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(transfer(middle)) > 1 else (low, middle)
    return 180 + math.degrees(np.angle(transfer(low))), low


def sweep(start=0.1, stop=1e9, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def test_two_pole_table_margin():
    freq = sweep()
    margin, crossover, low_gain = refloop.phase_margin(freq, two_pole(freq, 1000, 100, 2e5))
    expected, expected_crossover = exact_margin(lambda f: two_pole([f], 1000, 100, 2e5)[0])
    assert abs(margin - expected) < 0.5
    assert abs(crossover / expected_crossover - 1) < 0.02
    assert abs(low_gain - 1000) < 1


def test_gain_off_by_two_is_told_apart():
    freq = sweep()
    nominal = refloop.phase_margin(freq, two_pole(freq, 1000, 100, 1e5))[0]
    doubled = refloop.phase_margin(freq, two_pole(freq, 2000, 100, 1e5))[0]
    expected = exact_margin(lambda f: two_pole([f], 2000, 100, 1e5)[0])[0]
    assert abs(doubled - expected) < 0.5
    assert nominal - doubled > 8


def test_flipped_sign_fails():
    freq = sweep()
    with pytest.raises(refloop.LoopError, match="not negative"):
        refloop.phase_margin(freq, -two_pole(freq, 1000, 100, 2e5))


def test_low_gain_fails():
    freq = sweep()
    with pytest.raises(refloop.LoopError, match="not well above 1"):
        refloop.phase_margin(freq, two_pole(freq, 3, 100, 2e5))


def test_missing_crossover_fails():
    freq = sweep(stop=1e3)
    with pytest.raises(refloop.LoopError, match="never falls to 1"):
        refloop.phase_margin(freq, two_pole(freq, 1000, 100, 2e5))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_two_crossings(order):
    """A loop gain that falls through 1, rises again and falls once more: the smaller margin is reported."""
    freq = sweep(1, 1e8)
    decade = np.log10(freq)
    magnitude = 10 ** (3 - decade + 2.5 * np.exp(-((decade - 4.5) / 0.4) ** 2))
    phases = [-120.0, -150.0][::order]
    phase = np.select([decade < 2, decade < 4.2], [0.0, phases[0]], phases[1])
    margin = refloop.phase_margin(freq, magnitude * np.exp(1j * np.radians(phase)))[0]
    assert abs(margin - 30.0) < 1e-6


@pytest.mark.parametrize("freq, gain, message", [
    (np.logspace(0, 8, 5), np.ones(5) * 100, "at least 10"),
    (sweep()[::-1], two_pole(sweep()[::-1], 1000, 100, 2e5), "increasing"),
    (sweep(), np.where(sweep() > 1e4, np.nan, 1000 + 0j), "not finite"),
])
def test_garbled_sweep_fails(freq, gain, message):
    with pytest.raises(refloop.LoopError, match=message):
        refloop.phase_margin(freq, gain)


def test_unreadable_table_fails(tmp_path):
    (tmp_path / "loop.txt").write_text("frequency real imaginary\n1 2 x\n")
    with pytest.raises(refloop.LoopError):
        refloop.read_table(tmp_path / "loop.txt")
    with pytest.raises(refloop.LoopError):
        refloop.read_table(tmp_path / "absent.txt")


# THE WHOLE SCRIPT ON A SMALL CIRCUIT
# Two transconductors, the second loaded by R2 || C2 at the amplifier output GA, and a gate load CG at G.
# The comparator and divider stand in for the loads on VREF and IBN and stay out of the loop.
# The true loop gain is gm1 Z1 gm2 (Z2 || ZG), so voltage injection alone would read another margin.
GM1, R1, C1, GM2, R2, C2, CG = 1e-4, 1e6, 1.59e-9, 1e-4, 1e5, 7.96e-12, 7.96e-12

STAND_IN = """* test header
.temp 27
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
rload d s 1meg
.ends
"""


def cell(gm2=GM2, sign=1, wire="RLOOP GA G 20", ports="VDD VSS PDH VREF IBN"):
    second = "g2 VSS GA N1 VSS {}" if sign > 0 else "g2 GA VSS N1 VSS {}"
    return f"""* The cells of bench refloop
.subckt bandgap {ports}
rtop VDD VREF 18k
rbottom VREF VSS 12k
ribn IBN VSS 1meg
rpd PDH VSS 1meg
g1 N1 VSS G VSS {GM1}
r1 N1 VSS {R1}
c1 N1 VSS {C1}
{second.format(gm2)}
r2 GA VSS {R2}
c2 GA VSS {C2}
{wire}
cg G VSS {CG}
.ends
.subckt comparator VDD VSS INP INN IBN PDH CMP
rinn INN VSS 1g
rinp INP VSS 1g
rcmp CMP VSS 1meg
.ends
.subckt divider VDD VSS CMP PDH TAP
rtop VDD TAP 1meg
rbottom TAP VSS 1meg
.ends
"""


def true_loop(gm2):
    def transfer(freq):
        s = 2j * math.pi * freq
        z1 = R1 / (1 + s * R1 * C1)
        z2 = R2 / (1 + s * R2 * (C2 + CG))
        return GM1 * z1 * gm2 * z2
    return transfer


def run_script(tmp_path, netlist, vdd="3.0"):
    (tmp_path / "header.spice").write_text(STAND_IN)
    (tmp_path / "cells.spice").write_text(netlist)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=vdd,
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    done = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n") if " = " in line)
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


@pytest.mark.parametrize("gm2", [GM2, 2 * GM2])
def test_script_finds_known_margin(tmp_path, gm2):
    code, figures, error = run_script(tmp_path, cell(gm2))
    assert code == 0, error
    expected, crossover = exact_margin(true_loop(gm2))
    assert abs(figures["pm_deg"] - expected) < 1.0
    assert abs(figures["ugf_khz"] / (crossover / 1e3) - 1) < 0.03


def test_script_margins_differ_for_doubled_gain(tmp_path):
    margins = []
    for name, gm2 in (("nominal", GM2), ("doubled", 2 * GM2)):
        (tmp_path / name).mkdir()
        margins.append(run_script(tmp_path / name, cell(gm2))[1]["pm_deg"])
    assert margins[0] - margins[1] > 5


def test_script_fails_on_positive_feedback(tmp_path):
    code, figures, error = run_script(tmp_path, cell(sign=-1))
    assert code != 0 and "pm_deg" not in figures
    assert "not negative" in error


@pytest.mark.parametrize("netlist, message", [
    (cell(wire="RWIRE GA G 20"), "not one"),
    (cell(wire="RLOOP GA G 20\nRLOOP2 GA G 20\nrloop GA G 20"), "not one"),
    (cell().replace(".subckt bandgap", ".subckt other"), "no subcircuit"),
    (cell().replace(".ends", ""), "no .ends"),
    (cell(wire="RLOOP GA VREF 20"), "port"),
    ("", "no subcircuit"),
])
def test_script_fails_on_bad_netlist(tmp_path, netlist, message):
    code, figures, error = run_script(tmp_path, netlist)
    assert code != 0 and "pm_deg" not in figures
    assert message in error


def test_script_fails_when_reference_is_off(tmp_path):
    code, figures, error = run_script(tmp_path, cell().replace("rtop VDD VREF 18k", "rtop VDD VREF 180k"))
    assert code != 0 and "not started" in error


def test_script_fails_without_environment(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], env={"PATH": os.environ["PATH"]}, capture_output=True, text=True)
    assert done.returncode != 0 and "pm_deg" not in done.stdout


# DRAWN CORE
EXTRACTED = """.subckt core VDD VSS PDH CMP
X1 vref xbandgap_ga VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X2 xbandgap_tail xbandgap_ga VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X3 xbandgap_ga xbandgap_ga VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
X4 xbandgap_ga xbandgap_x xbandgap_s6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
X5 xbandgap_ga xbandgap_pdb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
Cw1 VSS xbandgap_ga 2e-14
.ends
"""


def test_drawn_core_breaks_only_the_mirror_outputs():
    lines = refloop.break_at_gates(EXTRACTED).split("\n")
    assert lines[0].split()[-2:] == ["xbandgap_ga", "xbandgap_ga_gates"]
    assert lines[1].split()[2] == "xbandgap_ga_gates"
    assert lines[2].split()[2] == "xbandgap_ga_gates"
    assert lines[3].split()[1:3] == ["xbandgap_ga", "xbandgap_ga"]
    assert lines[4] == EXTRACTED.split("\n")[4]
    assert lines[5] == EXTRACTED.split("\n")[5]
    assert lines[6] == "Cw1 VSS xbandgap_ga 2e-14"


@pytest.mark.parametrize("netlist, message", [
    (EXTRACTED.replace("xbandgap_ga", "xbandgap_gb"), "no PMOS gate"),
    (EXTRACTED.replace(".ends", ""), "no .ends"),
    (EXTRACTED.replace(".subckt core", ".subckt other"), "no subcircuit core"),
])
def test_drawn_core_fails_without_its_loop_node(netlist, message):
    with pytest.raises(refloop.LoopError, match=message):
        refloop.break_at_gates(netlist)

