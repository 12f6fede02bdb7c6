# anilimit

anilimit is a hard macro for SKY130 that holds the rectified rail of an inductively powered sensor chip at 3.0 V. A comparator with hysteresis watches the rail through a composite divider against a Kuijk bandgap. When the rail rises past the upper trip, a tapered buffer turns on two triode NMOS switches that short both pickup-coil terminals to VSS, so the coil stops charging the rail. The load pulls the rail down to the lower trip and the switches open again. A power-down input forces the shunt on and removes all bias, and a small sequencer holds the shunt for 8 to 9 cycles of a 1 MHz clock after power-down, so the reference can restart before regulation resumes. A five-bit trim from the logic domain selects one of 32 taps of a resistor string in the reference as VREF, and reads 0, the untrimmed centre, without the logic supply.

```
            VDD (rail) ─────────────┬───────────────┬──────────────┐
                                    │               │              │
   ┌──────────┐  VREF   ┌────────────┐  CMP  ┌──────────┐  GATE  ┌──────────┐
   │ bandgap  ├────────►│ comparator ├──┬───►│  buffer  ├───────►│  switch  │── LA
   │ (Kuijk)  ├─IBN────►│  3-stage   │  │    │ NOR+3inv │        │ 2×NMOS   │── LB
   └────▲─────┘         └─────▲──────┘  │    └────▲─────┘        └──────────┘
        │                 TAP │         │ R3      │ FORCEH
        │               ┌─────┴─────────┴┐        │
        │ PDH           │    divider     │        │
        ├──────────────►│ R1 R2 R3, EN   │        │
        │               └────────────────┘        │
   ┌────┴─────┐                          ┌────────┴─┐  FORCE  ┌───────────┐
   │ lshift   │◄──────────── PD ─────────│ lshift   │◄────────│ sequencer │◄─ PD CLK RST_N
   └──────────┘  (VCCD to rail)          └──────────┘         │ (VCCD)    │
                                                              └───────────┘
```

Every transistor is a 5 V g5v0d10v5 device, the reference uses pnp_05v5, the resistors are res_high_po and the capacitors cap_mim_m3_1. The datasheet is in `doc/datasheet.md`.

## Results

<!-- BEGIN RESULTS: written by make datasheet from the last whole sign-off run -->
The table holds the last whole sign-off run (`make signoff`), of commit 1b36f1c on a clean tree, finished 2026-12-24 03:39 UTC. `signoff/anilimit.toml` ended in SIGNOFF OPEN and `signoff/core.toml` ended in SIGNOFF PASS. All 5 planted faults were caught. Open rows and their reasons are in `signoff/pending`. `make datasheet` writes this section and `doc/datasheet.md` from the same run.

The column From says what a figure was simulated on. Extraction means that the reference, comparator and divider ran from the core's Magic extraction while the level shifters, buffer and switches stayed schematic with estimated wire loads (signoff prints "on the schematic" for these rows). Schematic means a block testbench of one leaf, model the real-number model, and logic the sequencer in Icarus or in the OpenROAD flow.

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| Upper trip, rail rising, extracted core | at least 2.75, at most 3.25 | 3.069 | V | ss_0C | extraction | met |
| Hysteresis, extracted core | at least 70, at most 140 | 101.3 | mV | ff_70C | extraction | met |
| Upper-trip sigma at the rail, untrimmed | at most 0.025 | 0.01048 | V | tt_27C, sigma of 30 samples | extraction | met |
| Upper-trip sigma at the rail, stretch | at most 0.01 | 0.01048 | V | tt_27C, sigma of 30 samples | extraction | missed (stretch) |
| Lowest rail after settling, typical | at least 2.7 | 2.9289 | V | tt_27C | extraction | met |
| Highest rail after settling, typical | at most 3.35 | 3.1198 | V | tt_27C | extraction | met |
| Lowest rail after settling | at least 2.7 | 2.9103 | V | ss_0C | extraction | met |
| Highest rail after settling | at most 3.35 | 3.1513 | V | ff_70C | extraction | met |
| Peak shunt gate voltage during a 0 to 2.6 V rail ramp | at most 0.4 | 0.22928 | V | ss_0C sample 17 | extraction | met |
| Reference error at a 2.4 V rail, against its final value | at most 3 | 1.4418 | % | ss_0C sample 24 | extraction | met |
| Reference start-up at every corner | at most 3 | 1.269 | % | ss_0C | extraction | met |
| Phase margin of the reference amplifier loop | at least 45 | 69.08 | deg | tt_27C | extraction | met |
| Rail back in 2.70 to 3.35 V with correct shunt switching after PD release | at most 50 | 23.101 | us | ss_0C | extraction | met |
| Rail current in power-down, rail held at 3.3 V, no load | at most 2e-06 | 8.4062e-08 | A | ss_0C | extraction | met |
| Active static power at 3.0 V, rail below trip | at most 250 | 44.217 | uW | tt_27C | extraction | met |
| Active static power, stretch | at most 60 | 44.217 | uW | tt_27C | extraction | met (stretch) |
| Real-number model against transistors, upper trip | at most 0.015 | 0.000513 | V | ff_70C | model | met |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | no corner | logic, Icarus | met |
| Icarus reset test, unknown outputs | at most 0 | 0 |  | no corner | logic, Icarus | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 598.58 | ns | no corner | logic, OpenROAD flow | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.256 | ns | no corner | logic, OpenROAD flow | met |
| Routing and antenna violations after the stock flow | at most 0 | 0 |  | no corner | logic, OpenROAD flow | met |
| Level shifter output after VCCD is lost with Y = 1, rail at the corner's vdd | at most 10 | 3.3108e-07 | % | ss_0C | schematic | met |
| Level shifter output after VCCD is lost with Y = 1, rail held at 1.5 V | at most 10 | 7.2039e-07 | % | ss_0C | schematic | met |
| Reference error at the shunt release after PD, against its value in regulation | at most 3 | 1.4638 | % | tt_27C | extraction | met |
| Comparator ready (BOK and RV at 90 % of the rail) before the shunt release after PD | at least 0 | 0.3232 | us | ss_0C | extraction | met |
| Peak shunt gate voltage during 0 to 2.6 V rail ramps of 35 us and 5 ms | at most 0.4 | 0.24081 | V | ss_0C ramp=35u | extraction | met |
| Peak shunt gate voltage during a 5 ms rail ramp, 30 mismatch samples | at most 0.4 | 0.11071 | V | ff_70C ramp=5m sample 29 | extraction | met |
| Reference error from the 2.4 V crossing on, 0 to 2.6 V rail ramp of 35 us | at most 3 | 31.403 | % | ss_0C ramp=35u | extraction | missed |
| Upper trip at code 0 less the trip at code -16 | at least 45 | 54.553 | mV | ss_0C | extraction | met |
| Upper trip at code 15 less the trip at code 0 | at least 45 | 51.186 | mV | ss_0C | extraction | met |
| Trim codes -16, -8, -4, -2, -1, 0, 1, 2, 4, 8 and 15 whose upper trip is not above the code before | at most 0 | 0 |  | tt_27C | extraction | met |
| Upper-trip sigma at the rail after trim | at most 0.002 | 0.0012087 | V | tt_27C, sigma of 30 samples | extraction | met |
| Trimmed upper trip less its target, in steps of the sample's own trim | at most 1 | 0.55699 |  | tt_27C sample 11 | extraction | met |
| Reference voltage, 1.236 V within 2% | at least 1.2113, at most 1.2607 | 1.2397 | V | ff_70C | schematic | met |
| Reference supply current with its IBN output | at most 6 | 5.9594 | uA | tt_27C | schematic | met |
| Reference amplifier input offset, sigma | at most 0.75 | 0.46961 | mV | tt_27C, sigma of 30 samples | schematic | met |
| Comparator delay, rising output, 65 mV/us input ramp | at most 0.3 | 0.28719 | us | tt_27C | schematic | met |
| Comparator delay, falling output, 65 mV/us input ramp | at most 0.3 | 0.25272 | us | tt_27C | schematic | met |
| Comparator delay, rising output, 65 mV/us input ramp | at most 0.5 | 0.43895 | us | ss_0C | schematic | met |
| Comparator delay, falling output, 65 mV/us input ramp | at most 0.5 | 0.28272 | us | ss_0C | schematic | met |
| Comparator input offset, sigma | at most 1.6 | 1.1321 | mV | tt_27C, sigma of 30 samples | schematic | met |
| R1/R2 relative sigma | at most 0.001 | 0.00079884 |  | tt_27C, sigma/mean of 30 samples | schematic | met |
| Rail at which TAP reaches 1.236 V with CMP low, 3.057 V within 20 mV | at least 3.037, at most 3.077 | 3.056 | V | ff_70C | schematic | met |
| Upper less lower trip of the divider at a 1.236 V threshold | at least 85, at most 115 | 103.08 | mV | ss_0C | schematic | met |
| Shunt switch on-resistance at a 2.7 V gate, with estimated wiring | at most 2 | 1.8095 | ohm | ss_0C | schematic | met |
| Buffer delay into both switch gates, GATE rising | at most 100 | 2.2535 | ns | ss_0C | schematic | met |
| Buffer delay into both switch gates, GATE falling | at most 100 | 2.6531 | ns | ss_0C | schematic | met |
| Level shifter static current, Y at 0 or 1, VCCD on | at most 50 | 17.691 | nA | ff_70C | schematic | met |
| Real-number model against transistors, upper trip at trim code 15 | at most 0.015 | 0.000352 | V | ss_0C | model | met |
| Self-checking testbench of the real-number model, failed checks and unknown outputs | at most 0 | 0 |  | no corner | model | met |
| Rail peak after VCCD and PD are lost during PD | at most 3.35 | 3.2447 | V | ff_70C | extraction | met |
| Rail back in 2.70 to 3.35 V with correct shunt switching after VCCD and PD are lost | at most 50 | 0 | us | tt_27C | extraction | met |
| Rail peak after VCCD and PD are lost during PD, field 1.5 | at most 3.35 | 3.2963 | V | ss_0C field=1.5 | extraction | met |
| Rail back in 2.70 to 3.35 V with correct shunt switching after VCCD and PD are lost, field 1.5 | at most 50 | 0 | us | tt_27C field=1.5 | extraction | met |
| Reference below its final value once the comparator's clamps let go, 20 us ramp to a held 3.0 V | at most 1 | 1.84 | % | ff_70C | extraction | missed |
| Reference below its final value once the comparator's clamps let go, after VCCD and PD are lost | at most 1 | 6.0805 | % | tt_27C | extraction | missed |
| Reference below its final value once the comparator's clamps let go, 35 us ramp on to a held 3.0 V | at most 1 | 1.8794 | % | ff_70C rail_top=3.0 ramp=35u | extraction | missed |
| Peak shunt gate voltage during a 35 us ramp on to a held 3.0 V | at most 0.4 | 0.24081 | V | ss_0C rail_top=3.0 ramp=35u | extraction | met |
| Rail back in 2.70 to 3.35 V with correct shunt switching after a 0.5 us PD, field 1.5 | at most 50 | 1000 | us | ff_70C field=1.5 pd_start=202.5u pd_width=0.5u | extraction | missed |
| Reference error at the shunt release after a 0.5 us PD, field 1.5 | at most 3 | 4.1314 | % | tt_27C field=1.5 pd_start=202.5u pd_width=0.5u | extraction | missed |
| Reference peak to peak in regulation from 150 us, against its mean | at most 0.5 | 3.7474 | % | ff_70C | extraction | missed |
| Rail peak to peak in regulation from 150 us, typical | at most 175 | 190.94 | mV | tt_27C | extraction | missed |
| Rail peak to peak in regulation from 150 us | at most 210 | 221.54 | mV | ff_70C | extraction | missed |
| Rail peak from a cold start, whole run | at most 3.35 | 3.1513 | V | ff_70C | extraction | met |
| Comparator delay on the extracted core, rising output, 65 mV/us input ramp | at most 0.3 | 0.3614 | us | tt_27C | model | missed |
| Comparator delay on the extracted core, falling output, 65 mV/us input ramp | at most 0.3 | 0.3195 | us | tt_27C | model | missed |
| Comparator delay on the extracted core, rising output, 65 mV/us input ramp | at most 0.5 | 0.3998 | us | ss_0C | model | met |
| Comparator delay on the extracted core, falling output, 65 mV/us input ramp | at most 0.5 | 0.3552 | us | ss_0C | model | met |
| Reference voltage inside the drawn core, rail held at the corner's vdd, 1.236 V within 2% | at least 1.2113, at most 1.2607 | 1.2397 | V | ff_70C | extraction | met |

The drawn core measures 103,099 um2 (`core.area_um2` of the same run).
<!-- END RESULTS -->

## Setting up and running

The machine needs ngspice (with d_cosim), xschem, Magic, Netgen, OpenROAD with its flow scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. CI installs Icarus Verilog, make and python3-venv when they are missing, and the Python packages it uses into `build/venv`.

```
bash .ci/run                 # install, build from source, unit tests and the whole sign-off
make tb CORNER=ss_0C         # the whole limiter on transistors at one corner (regulation and wake-up)
```

The test command that `.ci/run` calls is `make test`: the unit tests, then `signoff run` on each configuration in `signoff/`, after which `build/signoff/run.txt` records the commit, whether the tree was clean and the date. `signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make build` | netlists of every leaf for simulation and for LVS, the core's layout, and the sequencer for ngspice's d_cosim |
| `make core-layout lvs pex` | the core's layout from its Magic scripts, Netgen LVS against the leaves' LVS netlists, and a capacitance-only extraction in `build/pex/` |
| `make core-plot` | `doc/core_layout.png` from the core's GDS |
| `make tb CORNER=tt_27C` | the whole limiter on transistors at one corner (reg and wake), with the extracted core |
| `make mc SEED=1` | mismatch draw SEED of the trip and start-up testbenches (two samples, the least that `signoff sim` runs) |
| `make wake` | wake-up at every corner |
| `make model CORNER=tt_27C` | the real-number model's parameter runs on the extracted core, the model's trip sweep in Icarus and the transistors' own trip at one corner (the `model` testbench) |
| `make model-tb` | the model's self-checking Icarus testbench (trips, hysteresis, hold and wake-up against its parameters, unknown outputs) |
| `make seq` | the sequencer's self-checking testbench (`seq-bench`), its Icarus reset test (`seq-reset`) and its stock OpenROAD flow on sky130hd (`seq-flow`) |
| `make plots` | the curves in `doc/`: regulation and wake-up at tt_27C, the upper trip and hysteresis from 0 to 70 C at every process corner, and the upper trip against the trim code at the three corners (matplotlib in a venv of its own) |
| `make datasheet` | `doc/datasheet.md` and the results above from the last whole `make signoff` (`SIGNOFF_RUN=folder` reads a copy of one) |
| `make sweep-line` | the whole limiter with the testbench coil retuned at carriers from 40 to 600 kHz at every corner, field 1.0 set again at each carrier, written to `doc/sweep_line.md` with `doc/sweep_line.png` (long, outside CI) |
| `make trim-drift` | the trim search on 30 mismatch samples at tt_27C with each code held at 0 and 70 C, written to `doc/trim_drift.md` (long, outside CI) |
| `make crossings` | every block testbench at the crossings of the specification's ranges, start-up ramps, short PD pulses and the trip sigma at the extreme corners, written to `doc/crossings.md` (long, outside CI) |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a leaf: bandgap, trim, comparator, divider, lshift, buffer, switch |
| `spice/` | `core.spice` (reference, trim, comparator, divider) and `anilimit.spice` (top level) |
| `layout/` | Magic Tcl that draws the core (`core.tcl`) from the reference, trim, comparator and divider cells (the comparator's gain path in a hand-wired cell of its own), the Netgen setup and the plot script |
| `rtl/` | `sequencer.sv` |
| `model/` | `anilimit_model.sv` (the real-number model), its self-checking testbench and `extract.py` (its parameter extraction, the `model` testbench) |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `benches/` | ngspice testbenches, the shared pickup-coil model, the sequencer's testbenches and the reference loop measurement |
| `signoff/` | `anilimit.toml` (every locked row, kind models), `core.toml` (the drawn core, kind analog), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, the crossings and trim drift records and their generators, plots |
