# anilimit

anilimit is a hard macro for SKY130 that holds the rectified rail of an inductively powered sensor chip at 3.0 V. A comparator with hysteresis watches the rail through a composite divider against a Kuijk bandgap. When the rail rises past the upper trip, a tapered buffer turns on two triode NMOS switches that short both pickup-coil terminals to VSS, so the coil stops charging the rail. The load pulls the rail down to the lower trip and the switches open again. A power-down input forces the shunt on and removes all bias, and a small sequencer holds the shunt for 8 to 9 cycles of a 1 MHz clock after power-down, so the reference can restart before regulation resumes.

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

The table holds the last whole run of `make test` (`signoff run signoff/anilimit.toml`), made by `.ci/run` in a fresh clone of commit 2314b9d with an empty HOME on 2026-12-22 (95 s on 8 cores). The analog figures come from the schematic netlists, because the core is not drawn yet, and the sequencer's from Icarus and the routed flow. The verdict of that run was SIGNOFF OPEN: every failure is on the pending list.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Upper trip, rail rising, extracted core | at least 2.75, at most 3.25 | 3.06 | V | ss_0C | met on the schematic |
| Hysteresis, extracted core | at least 70, at most 140 | 98.607 | mV | ff_70C | met on the schematic |
| Upper-trip sigma at the rail, untrimmed | at most 0.025 | 0.01077 | V | tt_27C, sigma of 30 samples | met on the schematic |
| Upper-trip sigma at the rail, stretch | at most 0.01 | 0.01077 | V | tt_27C, sigma of 30 samples | missed on the schematic (stretch) |
| Lowest rail after settling, typical | at least 2.7 | 2.928 | V | tt_27C | met on the schematic |
| Highest rail after settling, typical | at most 3.35 | 3.0905 | V | tt_27C | met on the schematic |
| Lowest rail after settling | at least 2.7 | 2.9165 | V | ss_0C | met on the schematic |
| Highest rail after settling | at most 3.35 | 3.0933 | V | ff_70C | met on the schematic |
| Peak shunt gate voltage during a 0 to 2.6 V rail ramp | at most 0.4 | 0.23675 | V | ss_0C sample 30 | met on the schematic |
| Reference error at a 2.4 V rail, against its final value | at most 3 | 0.32359 | % | ss_0C sample 1 | met on the schematic |
| Reference start-up at every corner | at most 3 | 0.22204 | % | ss_0C | met on the schematic |
| Phase margin of the reference amplifier loop | at least 45 | 61.65 | deg | ff_70C | met on the schematic |
| Rail back in 2.70 to 3.35 V with correct shunt switching after PD release | at most 50 | 19.728 | us | ss_0C | met on the schematic |
| Rail current in power-down, rail held at 3.3 V, no load | at most 2e-06 | 2.4114e-08 | A | ss_0C | met on the schematic |
| Active static power at 3.0 V, rail below trip | at most 250 | 41.244 | uW | tt_27C | met on the schematic |
| Active static power, stretch | at most 60 | 41.244 | uW | tt_27C | met on the schematic (stretch) |
| Real-number model against transistors, upper trip | at most 0.015 |  | V |  | not measured |
| Self-checking sequencer bench, failed checks | at most 0 | 0 |  | tt_27C | met |
| Icarus reset test, unknown outputs | at most 0 | 0 |  | tt_27C | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 598.58 | ns | tt_27C | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.256 | ns | tt_27C | met |
| Routing and antenna violations after the stock flow | at most 0 | 0 |  | tt_27C | met |
| Level shifter output after VCCD is lost with Y = 1, rail at the corner's vdd | at most 10 | 8.3993e-07 | % | ff_70C | met on the schematic |
| Level shifter output after VCCD is lost with Y = 1, rail held at 1.5 V | at most 10 | 1.6516e-06 | % | ff_70C | met on the schematic |
| Reference voltage, 1.236 V within 2% | at least 1.2113, at most 1.2607 | 1.2364 | V | tt_27C | met on the schematic |
| Reference supply current with its IBN output | at most 6 | 5.8807 | uA | tt_27C | met on the schematic |
| Reference amplifier input offset, sigma | at most 0.75 | 0.56801 | mV | tt_27C, sigma of 30 samples | met on the schematic |
| Comparator delay, rising output, 65 mV/us input ramp | at most 0.3 | 0.27759 | us | tt_27C | met on the schematic |
| Comparator delay, falling output, 65 mV/us input ramp | at most 0.3 | 0.26902 | us | tt_27C | met on the schematic |
| Comparator delay, rising output, 65 mV/us input ramp | at most 0.5 | 0.35113 | us | ss_0C | met on the schematic |
| Comparator delay, falling output, 65 mV/us input ramp | at most 0.5 | 0.26979 | us | ss_0C | met on the schematic |
| Comparator input offset, sigma | at most 1.6 | 1.0076 | mV | tt_27C, sigma of 30 samples | met on the schematic |
| R1/R2 relative sigma | at most 0.001 | 0.00079884 |  | tt_27C, sigma/mean of 30 samples | met on the schematic |
| Shunt switch on-resistance at a 2.7 V gate, with estimated wiring | at most 2 | 1.9958 | ohm | ss_0C | met on the schematic |
| Buffer delay into both switch gates, GATE rising | at most 100 | 2.0413 | ns | ss_0C | met on the schematic |
| Buffer delay into both switch gates, GATE falling | at most 100 | 2.4962 | ns | ss_0C | met on the schematic |
| Level shifter static current, Y at 0 or 1, VCCD on | at most 50 | 17.554 | nA | ff_70C | met on the schematic |

Rows still open, with their reasons, are in `signoff/pending`.

## Setting up and running

The machine needs ngspice (with d_cosim), xschem, Magic, Netgen, OpenROAD with its flow scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. CI installs Icarus Verilog, make and python3-venv when they are missing, and the Python packages it uses into `build/venv`.

```
bash .ci/run                 # install, build from source, unit tests and the whole sign-off
make tb CORNER=ss_0C         # the whole limiter on transistors at one corner (regulation and wake-up)
```

The test command that `.ci/run` calls is `make test`: the unit tests, then `signoff run` on each configuration in `signoff/`. `signoff` prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make build` | netlists of every leaf for simulation and for LVS, the core's layout, and the sequencer for ngspice's d_cosim |
| `make core-layout lvs pex` | the core's layout from its Magic scripts, Netgen LVS against the leaves' LVS netlists, and a capacitance-only extraction in `build/pex/` |
| `make core-plot` | `doc/core_layout.png` from the core's GDS |
| `make tb CORNER=tt_27C` | the whole limiter on transistors at one corner (reg and wake), with the extracted core |
| `make mc SEED=1` | mismatch draw SEED of the trip and start-up testbenches (two samples, the least that `signoff sim` runs) |
| `make wake` | wake-up at every corner |
| `make seq` | the sequencer's self-checking testbench (`seq-bench`), its Icarus reset test (`seq-reset`) and its stock OpenROAD flow on sky130hd (`seq-flow`) |
| `make plots` | the waveform plots in `doc/` (needs matplotlib) |
| `make crossings` | every block testbench at the crossings of the specification's ranges, start-up ramps, short PD pulses and the trip sigma at the extreme corners, written to `doc/crossings.md` (long, outside CI) |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a leaf: bandgap, comparator, divider, lshift, buffer, switch |
| `spice/` | `core.spice` (reference, comparator, divider) and `anilimit.spice` (top level) |
| `layout/` | Magic Tcl that draws the core (`core.tcl`) from the reference, comparator and divider cells, the Netgen setup and the plot script |
| `rtl/` | `sequencer.sv` |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `benches/` | ngspice testbenches, the shared pickup-coil model, the sequencer's testbenches and the reference loop measurement |
| `signoff/` | `anilimit.toml` (every locked row, kind models), `core.toml` (the drawn core, kind analog), the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `cases/`, and planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, the crossings record and its generator, plots |
