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

The table holds the last whole run of `make test` (`signoff run signoff/anilimit.toml`), made on 2026-12-22 on the tree of commit RUNCOMMIT. Every figure comes from the schematic netlists; the core is not drawn yet, so no figure comes from an extracted layout. The verdict of that run was SIGNOFF OPEN: every failure is on the pending list.

RESULTS

Rows still open, with their reasons, are in `signoff/pending`.

## Setting up and running

The machine needs ngspice, xschem, Icarus Verilog, the sky130A kit under `PDK_ROOT`, and `signoff`, the project's sign-off tool. CI installs the Python packages it uses into `build/venv`.

```
bash .ci/run                 # install, build from source, unit tests, whole sign-off
make test                    # the test command: unit tests, then signoff run signoff/anilimit.toml
```

`signoff` judges every row of `signoff/anilimit.limits.toml`, a copy of the locked limits, and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`.

Other targets:

| Target | What it runs |
|---|---|
| `make build` | netlists of every leaf for simulation and for LVS, and the sequencer for ngspice's d_cosim |
| `make tb CORNER=tt_27C` | the whole limiter on transistors at one corner (reg and wake) |
| `make mc SEED=1` | mismatch draw SEED of the trip and start-up testbenches (two samples, the least that `signoff sim` runs) |
| `make wake` | wake-up at every corner |
| `make seq` | the sequencer's self-checking testbench (`seq-bench`), its Icarus reset test (`seq-reset`) and its stock OpenROAD flow on sky130hd (`seq-flow`) |
| `make plots` | the waveform plots in `doc/` (needs matplotlib) |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one xschem schematic a leaf: bandgap, comparator, divider, lshift, buffer, switch |
| `spice/` | `core.spice` (reference, comparator, divider) and `anilimit.spice` (top level) |
| `rtl/` | `sequencer.sv` |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `benches/` | ngspice testbenches, the shared pickup-coil model, the sequencer's testbenches and the reference loop measurement |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | unit tests, `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes and plots |
