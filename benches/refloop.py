#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

CELL = "bandgap"
LOAD = "comparator"  # next stage on VREF and IBN, with about 100 fF of core wiring on VREF
DIVIDER = "divider"  # sets the comparator's INP with CMP low
WIRE = "rloop"
DRAWN = "core"  # the drawn core, extracted, in which RLOOP is a plain wire
DRAWN_NET = "xbandgap_ga"  # GA in the extracted core, as the schematic names it
FREQUENCIES = "dec 50 0.1 1e9"
MIN_LOW_GAIN = 10.0
STARTED = (1.0, 1.45)  # VREF of an operating point in which the reference runs


class LoopError(Exception):
    pass


# NETLIST
def break_loop(netlist):
    """The netlist with RLOOP taken out and its nodes (amplifier output, then gates) added to the cell's ports."""
    lines = netlist.split("\n")
    start, end = subcircuit(lines, CELL)
    wires = [n for n in range(start + 1, end) if re.match(rf"(?i){WIRE}\s", lines[n])]
    if len(wires) != 1:
        raise LoopError(f"the subcircuit {CELL} holds {len(wires)} elements named {WIRE}, not one")
    driver, gates = lines[wires[0]].split()[1:3]
    if driver.lower() == gates.lower():
        raise LoopError(f"{WIRE} connects {driver} to itself")
    ports = lines[start].split()[2:]
    if {driver.lower(), gates.lower()} & {port.lower() for port in ports}:
        raise LoopError(f"{WIRE} ends on a port of {CELL}")
    lines[start] = f"{lines[start]} {driver} {gates}"
    del lines[wires[0]]
    return "\n".join(lines)


def subcircuit(lines, name):
    """First and last line numbers of a subcircuit."""
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise LoopError(f"the netlist has no subcircuit {name}")
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[n])), None)
    if end is None:
        raise LoopError(f"the subcircuit {name} has no .ends")
    return start, end


def break_at_gates(netlist):
    """The extracted core with the gates of the PMOS that GA drives (the mirror outputs, not its diode)
    moved to their own node, and both nodes added to the core's ports. This is where RLOOP sits in the
    schematic."""
    lines = netlist.split("\n")
    start, end = subcircuit(lines, DRAWN)
    gates = f"{DRAWN_NET}_gates"
    moved = 0
    for n in range(start + 1, end):
        fields = lines[n].split()
        if len(fields) < 6 or fields[0][0] not in "xX" or "pfet" not in fields[5].lower():
            continue
        drain, gate = fields[1].lower(), fields[2].lower()
        if gate == DRAWN_NET and drain != DRAWN_NET:
            fields[2] = gates
            lines[n] = " ".join(fields)
            moved += 1
    if moved == 0:
        raise LoopError(f"no PMOS gate of the subcircuit {DRAWN} is on {DRAWN_NET}")
    lines[start] = f"{lines[start]} {DRAWN_NET} {gates}"
    return "\n".join(lines)


# Voltage injection alone is not enough here: the diode load's 1/gm at GA against the gate capacitance
# behind RLOOP gives a false second unity crossing near 5 MHz. So the wire is replaced by a series voltage
# and a shunt current in two AC runs of the same sample, and Middlebrook's combination gives the exact gain.
SCHEMATIC_LOADS = f"""xdut vdd 0 pdh vref ibn ga_loop g_loop {CELL}
cvref vref 0 100f
xload vdd 0 tap vref ibn pdh cmp {LOAD}
xtap vdd 0 0 pdh tap {DIVIDER}"""

# The comparator and the divider are inside the drawn core, with its wiring. CMP carries the
# buffer's input gates, and the trim sits at code 0.
DRAWN_LOADS = f"""vtrim trim_source 0 0
rtrim4 trim_source t4 1k
rtrim3 trim_source t3 1k
rtrim2 trim_source t2 1k
rtrim1 trim_source t1 1k
rtrim0 trim_source t0 1k
xdut vdd 0 pdh cmp t4 t3 t2 t1 t0 ga_loop g_loop {DRAWN}
xcmpp vdd cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.387 nrs=0.387 sa=0 sb=0 sd=0 mult=1 m=1
xcmpn 0 cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1"""


def deck(header, netlist, vdd, drawn=False):
    return f"""* reference loop gain
.include "{header}"
.include "{netlist}"
vrail rail 0 dc {vdd}
rrail rail vdd 10
vpd pdsrc 0 dc 0
rpd pdsrc pdh 1k
{DRAWN_LOADS if drawn else SCHEMATIC_LOADS}
vinj g_loop ga_loop dc 0 ac 1
iinj 0 g_loop dc 0 ac 0
.control
op
let vref_op = v({"xdut.vref" if drawn else "vref"})
print vref_op
ac {FREQUENCIES}
let tv = -v(ga_loop) / v(g_loop)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac {FREQUENCIES}
let driven = -i(vinj)
let ti = -driven / (driven + 1)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop.txt loop
.endc
.end
"""


# ANALYSIS
def read_table(path):
    """Frequencies and complex loop gain from ngspice's wrdata: frequency, real, imaginary."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"can't read {path}: {error}") from None
    if rows.shape[1] < 3 or rows.shape[0] < 10:
        raise LoopError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not a frequency sweep")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2]


def phase_margin(freq, gain):
    """(margin in degrees, crossover in Hz, low-frequency gain) of a negative-feedback loop gain T(f)."""
    freq, gain = np.asarray(freq, float), np.asarray(gain, complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 10:
        raise LoopError("the sweep needs at least 10 frequencies, each with one loop gain")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain is not finite everywhere")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise LoopError("the frequencies are not positive and increasing")
    magnitude = np.abs(gain)
    if magnitude[0] < MIN_LOW_GAIN:
        raise LoopError(f"the low-frequency loop gain is {magnitude[0]:.3g}, not well above 1")
    if gain[0].real <= 0:
        raise LoopError(f"the low-frequency loop gain has phase {math.degrees(np.angle(gain[0])):.0f} deg, so the feedback is not negative")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    decibels, logf = 20 * np.log10(np.maximum(magnitude, 1e-300)), np.log10(freq)
    margins = []
    for n in np.nonzero(np.sign(decibels[:-1]) != np.sign(decibels[1:]))[0]:
        share = decibels[n] / (decibels[n] - decibels[n + 1])
        crossing = phase[n] + share * (phase[n + 1] - phase[n])
        margins.append((180.0 + crossing, 10 ** (logf[n] + share * (logf[n + 1] - logf[n]))))
    if not margins:
        raise LoopError(f"the loop gain never falls to 1 below {freq[-1]:.3g} Hz")
    margin, crossover = min(margins)
    return margin, crossover, magnitude[0]


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
        header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    except (KeyError, ValueError) as error:
        print(f"refloop: the environment lacks {error}", file=sys.stderr)
        return 2
    try:
        text = netlist.read_text()
        drawn = re.search(rf"(?im)^\s*\.subckt\s+{DRAWN}\s", text) is not None
        broken = break_at_gates(text) if drawn else break_loop(text)
        (folder / "broken.spice").write_text(broken)
        (folder / "refloop.sp").write_text(deck(header, folder / "broken.spice", vdd, drawn))
        (folder / "loop.txt").unlink(missing_ok=True)
        run = subprocess.run(["ngspice", "-b", "refloop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "refloop.log").write_text(run.stdout + run.stderr)
        failed = [line for line in (run.stdout + run.stderr).split("\n") if re.search(r"(?i)^\s*error|singular|aborted|too small", line)]
        if run.returncode != 0 or failed:
            raise LoopError(f"ngspice failed: {(failed or ['exit code %d' % run.returncode])[0].strip()}")
        found = re.search(r"(?m)^vref_op\s*=\s*(\S+)", run.stdout)
        if not found:
            raise LoopError("ngspice printed no operating point")
        vref = float(found[1])
        if not STARTED[0] <= vref <= STARTED[1]:
            raise LoopError(f"the operating point has VREF = {vref:.3f} V, so the reference has not started")
        margin, crossover, low_gain = phase_margin(*read_table(folder / "loop.txt"))
    except (LoopError, OSError) as error:
        print(f"refloop: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.2f}")
    print(f"vref_op_v = {vref:.4f}")
    print(f"ugf_khz = {crossover / 1e3:.2f}")
    print(f"loop_gain_db = {20 * math.log10(low_gain):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
