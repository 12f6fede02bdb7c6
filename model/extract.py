#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TRIP_BENCH = ROOT / "benches/trip.sp"
MODEL_SOURCES = [ROOT / "model/anilimit_model_tb.sv", ROOT / "model/anilimit_model.sv", ROOT / "rtl/sequencer.sv"]
TESTBENCH = "anilimit_model_tb"

CORE = "core"
COMPARATOR = "comparator"
COMPARATOR_INPUT = "inp"
INPUT_NET = "tap"           # INP of the comparator, on the gates of M1
MOVED_NET = "inp"
INPUT_PAIR_WIDTH_UM = 20.0  # M1, 20/10 um, in fingers once extracted

# Held rails of the block runs. The divider is read on either side of the hysteresis band, and the
# comparator near the upper trip, where the model is compared.
RAIL_CMP_LOW_V = 2.85
RAIL_CMP_HIGH_V = 3.25
RAIL_COMPARATOR_V = 3.05
RAIL_WAKE_V = 2.35          # the rail sags to about this during the sequencer's hold

SETTLED = (50e-6, 60e-6)    # averaging window of the held runs
PD_HIGH = (60e-6, 80e-6)
WAKE_STOP = 130e-6
WAKE_BAND = 0.01            # VREF within 1 % of its final value

SOURCE_OHM = 117.6e3        # R1 || R2 || R3 of the divider, as seen from TAP
STEP_CODE = -16             # the held run that sets the VREF step, T4 alone set
TRIM_CODE = 15              # the second trip compared, T3 to T0 set, so the step is extrapolated
STIMULUS_START = 50e-6
FAST_RAMP_V_US = 65.0e-3
FAST_SPAN_V = 0.1
SWEEP_V_US = 1.0e-3         # the rail's slope in the trip sweep
SLOW_SPAN_V = 0.01

VREF_RANGE = (1.1, 1.4)
RATIO_RANGE = (0.3, 0.5)


class ExtractError(Exception):
    pass


# NETLIST
def subcircuit(lines, name):
    """First and last line numbers of a subcircuit."""
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\s*\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise ExtractError(f"the netlist has no subcircuit {name}")
    end = next((n for n in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[n])), None)
    if end is None:
        raise ExtractError(f"the subcircuit {name} has no .ends")
    return start, end


def gate_width(lines, start, end, net):
    """Total width of the NMOS gates on a net between two line numbers, refusing a PMOS there."""
    width = 0.0
    for n in range(start + 1, end):
        fields = lines[n].split()
        if len(fields) < 6 or fields[0][0] not in "xX" or "fet" not in fields[5].lower() or fields[2].lower() != net:
            continue
        if "nfet" not in fields[5].lower():
            raise ExtractError(f"{fields[0]} has its gate on {net} but is no NMOS")
        found = re.search(r"(?i)\bw=([\d.e+-]+)", lines[n])
        if not found:
            raise ExtractError(f"{fields[0]} has no width")
        width += float(found[1])
    if not math.isclose(width, INPUT_PAIR_WIDTH_UM, rel_tol=1e-3):
        raise ExtractError(f"the NMOS gates on {net} add up to {width:g} um, not M1's {INPUT_PAIR_WIDTH_UM:g} um")


def open_input(netlist):
    """The core with the comparator's INP moved from TAP to a new port, so that a run can drive the
    comparator's input while the divider still hangs on TAP. In the flat extraction the gates of M1
    move; in the schematic the comparator's instance does."""
    lines = netlist.split("\n")
    start, end = subcircuit(lines, CORE)
    if re.search(rf"(?i)(?<![\w.]){MOVED_NET}(?![\w.])", "\n".join(lines[start:end + 1])):
        raise ExtractError(f"the netlist already has a net named {MOVED_NET}")
    instances = [n for n in range(start + 1, end) if lines[n].split() and lines[n].split()[0][0] in "xX"
                 and lines[n].split()[-1].lower() == COMPARATOR]
    if instances:
        if len(instances) != 1:
            raise ExtractError(f"the core holds {len(instances)} instances of {COMPARATOR}, not one")
        low, high = subcircuit(lines, COMPARATOR)
        ports = [port.lower() for port in lines[low].split()[2:]]
        if COMPARATOR_INPUT not in ports:
            raise ExtractError(f"the subcircuit {COMPARATOR} has no port {COMPARATOR_INPUT}")
        gate_width(lines, low, high, COMPARATOR_INPUT)
        fields = lines[instances[0]].split()
        pin = 1 + ports.index(COMPARATOR_INPUT)
        if fields[pin].lower() != INPUT_NET:
            raise ExtractError(f"the comparator's {COMPARATOR_INPUT} is on {fields[pin]}, not {INPUT_NET}")
        fields[pin] = MOVED_NET
        lines[instances[0]] = " ".join(fields)
    else:
        gate_width(lines, start, end, INPUT_NET)
        for n in range(start + 1, end):
            fields = lines[n].split()
            if len(fields) >= 6 and fields[0][0] in "xX" and "fet" in fields[5].lower() and fields[2].lower() == INPUT_NET:
                fields[2] = MOVED_NET
                lines[n] = " ".join(fields)
    lines[start] = f"{lines[start]} {MOVED_NET}"
    return "\n".join(lines)


# TRIM
def trim_drive(code):
    """T4 to T0 of the core at a trim code: each bit through 1 kohm, a set one from the rail and a
    clear one from 0 V, as the trip testbench drives them."""
    if not -16 <= code <= 15:
        raise ExtractError(f"trim code {code} is outside -16 to 15")
    word = code % 32
    lines = ["vtrim trim_source 0 0"]
    lines += [f"rtrim{bit} {'vdd' if word >> bit & 1 else 'trim_source'} t{bit} 1k" for bit in range(4, -1, -1)]
    return "\n".join(lines)


def coded(deck, code):
    """A deck whose T4 to T0 drive lines, each at 0 V as in the trip testbench, are set to a code."""
    lines = deck.split("\n")
    drives = [n for n, line in enumerate(lines) if re.match(r"(?i)\s*rtrim[0-4]\s", line)]
    wanted = [f"rtrim{bit} trim_source t{bit} 1k" for bit in range(4, -1, -1)]
    if sorted(" ".join(lines[n].split()).lower() for n in drives) != sorted(wanted):
        raise ExtractError("the deck does not drive T4 to T0 from trim_source through 1 kohm, one line each")
    for n, line in zip(sorted(drives, key=lambda n: -int(lines[n].split()[0][-1])), trim_drive(code).split("\n")[1:]):
        lines[n] = line
    return "\n".join(lines)


# DECKS
def held_rail(volts):
    """The rail ramped to a held level through 1 ohm onto 1 uF, as in the trip testbench."""
    return f"""vrail rail_source 0 pwl(0 0 20u {volts})
rrail rail_source vdd 1
crail vdd 0 1u"""


# The buffer and switch on CMP, as in the trip testbench
SHUNT = """xbuffer vdd 0 cmp 0 gate buffer
xswitch la lb gate 0 switch
rla la vdd 1k
rlb lb vdd 1k"""


def held_deck(header, netlist, title, volts, restart=False, code=0):
    """The core, buffer and switch on a rail ramped to a held level, the trim at a code. The restart run
    powers the core down for a while once it has settled."""
    on, off = PD_HIGH
    pd = f"""vpd pd_source 0 pwl(0 0 {on} 0 {on + 5e-9} {volts} {off} {volts} {off + 5e-9} 0)
rpd pd_source pd 1k""" if restart else "vpd pd 0 0"
    return f"""{title}
.include "{header}"
.include "{netlist}"

* RAIL, PD AND TRIM
{held_rail(volts)}
{pd}
{trim_drive(code)}

* DEVICE UNDER TEST
xcore vdd 0 pd cmp t4 t3 t2 t1 t0 core
{SHUNT}

.save v(vdd) v(xcore.tap) v(xcore.vref) v(cmp)
.control
tran 0.1u {WAKE_STOP if restart else SETTLED[1]} 0 0.1u
meas tran vref avg v(xcore.vref) from={SETTLED[0]} to={SETTLED[1]}
meas tran tap avg v(xcore.tap) from={SETTLED[0]} to={SETTLED[1]}
meas tran cmp avg v(cmp) from={SETTLED[0]} to={SETTLED[1]}
meas tran rail avg v(vdd) from={SETTLED[0]} to={SETTLED[1]}
{"wrdata wake.txt v(xcore.vref)" if restart else ""}
.endc
.end
"""


def ramps(centre, span, rising, falling, hold):
    """A PWL that waits below the centre, ramps up through it, holds, and ramps back down."""
    low, high = centre - span, centre + span
    up = STIMULUS_START + 2 * span / rising * 1e-6
    down = up + hold + 2 * span / falling * 1e-6
    points = [(0.0, low), (STIMULUS_START, low), (up, high), (up + hold, high), (down, low), (down + hold, low)]
    return " ".join(f"{time:.9g} {volts:.6f}" for time, volts in points), down + hold


def comparator_deck(header, netlist, title, wave, stop, step, measures, extra="", saves=""):
    return f"""{title}
.include "{header}"
.include "{netlist}"

* RAIL
{held_rail(RAIL_COMPARATOR_V)}

* INPUT AND TRIM
* INP is driven through the divider's own source resistance.
vinp inp_source 0 pwl({wave})
rinp inp_source inp {SOURCE_OHM}
{trim_drive(0)}

* DEVICE UNDER TEST
xcore vdd 0 0 cmp t4 t3 t2 t1 t0 inp core
{SHUNT}
{extra}
.save v(vdd) v(inp) v(xcore.vref) v(cmp) {saves}
.tran {step} {stop:.9g} 0 {step}

{measures}
.end
"""


def fast_deck(header, netlist, centre):
    """Comparator delays at 65 mV/us both ways, from INP crossing VREF to CMP at half the rail, and the
    buffer's delays from a sharp CMP edge, as the model's CMP has, to GATE at half the rail."""
    wave, stop = ramps(centre, FAST_SPAN_V, FAST_RAMP_V_US, FAST_RAMP_V_US, 10e-6)
    half, start = RAIL_COMPARATOR_V / 2, STIMULUS_START
    step_on, step_off = 20e-6, 30e-6
    buffer = f"""
* BUFFER FROM A SHARP CMP EDGE
* An inverter of the comparator's output strength drives CMP, and each coil terminal is fed about
* 100 mA so that GATE sees the switches' Miller charge. The buffer has supplies of its own.
vstep vdd_step 0 {RAIL_COMPARATOR_V}
vload vdd_load 0 {RAIL_COMPARATOR_V}
vpre pre 0 pwl(0 {RAIL_COMPARATOR_V} {step_on} {RAIL_COMPARATOR_V} {step_on + 5e-9} 0 {step_off} 0 {step_off + 5e-9} {RAIL_COMPARATOR_V})
xstep_p cmp_step pre vdd_step vdd_step sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xstep_n cmp_step pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0
xbuffer_step vdd_step 0 cmp_step 0 gate_step buffer
xswitch_step la_step lb_step gate_step 0 switch
rla_step la_step vdd_load 30
rlb_step lb_step vdd_load 30
"""
    measures = f"""* DELAYS
.meas tran t_in_rise when v(inp)=v(xcore.vref) rise=1 from={start}
.meas tran t_cmp_rise when v(cmp)={half} rise=1 from={start}
.meas tran t_in_fall when v(inp)=v(xcore.vref) fall=1 from={start}
.meas tran t_cmp_fall when v(cmp)={half} fall=1 from={start}
.meas tran buffer_rise trig v(cmp_step) val={half} rise=1 targ v(gate_step) val={half} rise=1
.meas tran buffer_fall trig v(cmp_step) val={half} fall=1 targ v(gate_step) val={half} fall=1"""
    return comparator_deck(header, netlist, "comparator and buffer delays", wave, stop, "20n", measures, buffer,
                           "v(cmp_step) v(gate_step)")


def slow_deck(header, netlist, centre, rising, falling):
    """INP at the slopes that TAP has in the trip sweep, with CMP low on the way up and high on the way
    down. The switching points give the comparator's offset and the overdrive it needs. They are taken
    against VREF before the ramp, because the input pair kicks VREF by about a millivolt as it switches
    and the model's VREF stays put."""
    wave, stop = ramps(centre, SLOW_SPAN_V, rising, falling, 5e-6)
    half, start = RAIL_COMPARATOR_V / 2, STIMULUS_START
    measures = f"""* SWITCHING POINTS
.meas tran vref_settled avg v(xcore.vref) from={start - 10e-6} to={start}
.meas tran inp_rise find v(inp) when v(cmp)={half} rise=1 from={start}
.meas tran inp_fall find v(inp) when v(cmp)={half} fall=1 from={start}"""
    return comparator_deck(header, netlist, "comparator switching points on slow ramps", wave, stop, "0.1u", measures)


def trip_deck(header, netlist, code=0):
    """The trip testbench itself, with the configured models and cells in place of its own include,
    so that the transistors' trip is the one that the trip row judges, and the trim at a code."""
    lines = TRIP_BENCH.read_text().split("\n")
    includes = [n for n, line in enumerate(lines) if re.match(r"(?i)\s*\.include\b", line)]
    if not includes:
        raise ExtractError(f"{TRIP_BENCH} includes no cells")
    body = [line for n, line in enumerate(lines[1:], 1) if n not in includes]
    return coded("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]), code)


# RUNS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix|failed!|no such vector")


def values(text, names):
    """The numbers printed as 'name = number', each of the names given exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{name}\s*=\s*({NUMBER})(?:\s|$)", text)
        if len(hits) != 1:
            raise ExtractError(f"{name} was printed {len(hits)} times, not once")
        value = float(hits[0])
        if not math.isfinite(value):
            raise ExtractError(f"{name} is {value}")
        found[name] = value
    return found


def simulate(folder, name, deck, names):
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(text)
    failed = [line.strip() for line in text.split("\n") if SPICE_FAILURE.search(line)]
    if run.returncode != 0 or failed:
        raise ExtractError(f"ngspice failed in {name}: {(failed or ['exit code %d' % run.returncode])[0]}")
    return values(text, names)


def wake_time(path, release):
    """Release to the last instant that VREF is outside its band around the final value."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"can't read {path}: {error}") from None
    if rows.shape[1] < 2 or rows.shape[0] < 100:
        raise ExtractError(f"{path} holds {rows.shape[0]} rows of {rows.shape[1]} columns, not a transient")
    time, vref = rows[:, 0], rows[:, 1]
    final = np.mean(vref[time >= WAKE_STOP - 10e-6])
    if not VREF_RANGE[0] <= final <= VREF_RANGE[1]:
        raise ExtractError(f"VREF ends at {final:.3f} V after PD, so the reference did not restart")
    after = time > release
    outside = after & (np.abs(vref - final) > WAKE_BAND * final)
    if not outside.any():
        raise ExtractError("VREF never left its band after PD, so the run did not power the reference down")
    last = np.nonzero(outside)[0][-1]
    if time[last] > WAKE_STOP - 20e-6:
        raise ExtractError("VREF is still settling at the end of the restart run")
    return (time[last + 1] - release) * 1e6


def model_trips(folder, parameters):
    """The model's upper and lower trips at code 0 and its upper trip at TRIM_CODE."""
    overrides = [f"-P{TESTBENCH}.{name}={value:.9g}" for name, value in parameters.items()]
    overrides.append(f"-P{TESTBENCH}.TRIM_CODE={TRIM_CODE}")
    compiled = folder / "model.vvp"
    compiled.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", TESTBENCH, *overrides,
                            "-o", str(compiled), *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True) if build.returncode == 0 else None
    text = build.stdout + build.stderr + (run.stdout + run.stderr if run else "")
    (folder / "model.log").write_text(text)
    if build.returncode != 0 or build.stderr.strip():
        raise ExtractError(f"iverilog failed: {(build.stderr.strip() or 'exit code %d' % build.returncode).splitlines()[0]}")
    if run.returncode != 0:
        raise ExtractError(f"vvp exited with {run.returncode}")
    found = values(run.stdout, ["upper_v", "lower_v", "upper_coded_v", "checks", "failures"])
    if found["checks"] < 1 or found["failures"] != 0:
        raise ExtractError(f"the model's testbench reports {found['failures']:g} failures in {found['checks']:g} checks")
    return found["upper_v"], found["lower_v"], found["upper_coded_v"]


def within(name, value, limits):
    if not limits[0] <= value <= limits[1]:
        raise ExtractError(f"{name} = {value:.4g}, outside {limits[0]} to {limits[1]}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"model: the environment lacks {error}", file=sys.stderr)
        return 2
    try:
        cells = netlist.read_text()
        (folder / "wake.txt").unlink(missing_ok=True)

        # Divider with CMP low and high, VREF at both rails
        low = simulate(folder, "cmp_low", held_deck(header, netlist, "divider with CMP low, rail below the lower trip", RAIL_CMP_LOW_V),
                       ["vref", "tap", "cmp", "rail"])
        high = simulate(folder, "cmp_high", held_deck(header, netlist, "divider with CMP high, rail above the upper trip", RAIL_CMP_HIGH_V),
                        ["vref", "tap", "cmp", "rail"])
        if low["cmp"] > 0.1 or high["cmp"] < high["rail"] - 0.1:
            raise ExtractError(f"CMP reads {low['cmp']:.3f} V and {high['cmp']:.3f} V at the held rails, not low and high")
        for run in (low, high):
            run["ratio"] = run["tap"] / run["rail"]
            within("VREF", run["vref"], VREF_RANGE)
            within("TAP/VDD", run["ratio"], RATIO_RANGE)

        # Reference step from a held run at another code
        stepped = simulate(folder, "step", held_deck(header, netlist, "reference at a trim code, rail below the lower trip",
                                                     RAIL_CMP_LOW_V, code=STEP_CODE), ["vref", "tap", "cmp", "rail"])
        within("VREF at the step's code", stepped["vref"], VREF_RANGE)
        step_mv = (low["vref"] - stepped["vref"]) / -STEP_CODE * 1e3

        # Reference restart after PD
        restart = simulate(folder, "restart", held_deck(header, netlist, "reference restart after PD on a sagged rail", RAIL_WAKE_V, True),
                           ["vref", "tap", "cmp", "rail"])
        within("VREF before PD", restart["vref"], VREF_RANGE)
        wake_us = wake_time(folder / "wake.txt", PD_HIGH[1])

        # Comparator and buffer
        (folder / "open_input.spice").write_text(open_input(cells))
        vref = (low["vref"] + high["vref"]) / 2
        fast = simulate(folder, "fast", fast_deck(header, folder / "open_input.spice", vref),
                        ["t_in_rise", "t_cmp_rise", "t_in_fall", "t_cmp_fall", "buffer_rise", "buffer_fall"])
        rising, falling = SWEEP_V_US * low["ratio"], SWEEP_V_US * high["ratio"]
        slow = simulate(folder, "slow", slow_deck(header, folder / "open_input.spice", vref, rising, falling),
                        ["vref_settled", "inp_rise", "inp_fall"])
        delay_rise = (fast["t_cmp_rise"] - fast["t_in_rise"]) * 1e6
        delay_fall = (fast["t_cmp_fall"] - fast["t_in_fall"]) * 1e6

        # The model adds its delay after the threshold, so the ramp's travel during that delay is taken
        # off the switching points, and the model then switches where the comparator did.
        above = slow["inp_rise"] - slow["vref_settled"] - delay_rise * rising
        below = slow["inp_fall"] - slow["vref_settled"] + delay_fall * falling
        parameters = {
            "VREF_V": vref,
            "TAP_RATIO_CMP_LOW": low["ratio"],
            "TAP_RATIO_CMP_HIGH": high["ratio"],
            "COMPARATOR_OFFSET_MV": (above + below) / 2 * 1e3,
            "COMPARATOR_OVERDRIVE_MV": (above - below) / 2 * 1e3,
            "COMPARATOR_DELAY_RISE_US": delay_rise,
            "COMPARATOR_DELAY_FALL_US": delay_fall,
            "BUFFER_DELAY_RISE_NS": fast["buffer_rise"] * 1e9,
            "BUFFER_DELAY_FALL_NS": fast["buffer_fall"] * 1e9,
            "WAKE_US": wake_us,
            "VREF_STEP_MV": step_mv,
        }
        for name, value in parameters.items():
            if name not in ("COMPARATOR_OFFSET_MV", "COMPARATOR_OVERDRIVE_MV") and value <= 0:
                raise ExtractError(f"{name} = {value:.4g}, not positive")

        # Model and transistors on the same rail sweep, at code 0 and at TRIM_CODE
        model_upper, model_lower, model_coded = model_trips(folder, parameters)
        trip = simulate(folder, "trip", trip_deck(header, netlist), ["upper_v", "lower_v"])
        trip_coded = simulate(folder, "trip_coded", trip_deck(header, netlist, TRIM_CODE), ["upper_v", "lower_v"])
    except (ExtractError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    difference = model_upper - trip["upper_v"]
    coded_difference = model_coded - trip_coded["upper_v"]
    print(f"trip_error_v = {abs(difference):.6f}")
    print(f"trip_diff_mv = {difference * 1e3:.3f}")
    print(f"trip_code_error_v = {abs(coded_difference):.6f}")
    print(f"trip_code_diff_mv = {coded_difference * 1e3:.3f}")
    print(f"lower_diff_mv = {(model_lower - trip['lower_v']) * 1e3:.3f}")
    print(f"model_upper_v = {model_upper:.5f}")
    print(f"model_lower_v = {model_lower:.5f}")
    print(f"transistor_upper_v = {trip['upper_v']:.5f}")
    print(f"transistor_lower_v = {trip['lower_v']:.5f}")
    print(f"model_upper_coded_v = {model_coded:.5f}")
    print(f"transistor_upper_coded_v = {trip_coded['upper_v']:.5f}")
    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    print(f"vref_line_mv = {(high['vref'] - low['vref']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
