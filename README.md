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

<!-- BEGIN RESULTS: written by make datasheet from the last whole sign-off run -->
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
| `make seq` | the sequencer's self-checking testbench (`seq-bench`), its Icarus reset test (`seq-reset`) and its stock OpenROAD flow on sky130hd (`seq-flow`) |
| `make plots` | the curves in `doc/`: regulation and wake-up at tt_27C, and the upper trip and hysteresis from 0 to 70 C at every process corner (matplotlib in a venv of its own) |
| `make datasheet` | `doc/datasheet.md` and the results above from the last whole `make signoff` (`SIGNOFF_RUN=folder` reads a copy of one) |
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
