# Design notes

These notes keep each design failure met while the limiter was brought up, with its cause and the fix. Figures are from `signoff sim` runs on the schematic netlists at the corner named.

## Whole circuit

**Rail locked at 1.44 V by a false shunt (reg, tt_27C).** The reference starts delivering IBN at a rail of 1.1 to 1.4 V. There the comparator's second stage cannot turn its PMOS on hard enough against the mirrored load, so CMP went high, GATE followed, and the shunt held the rail at the level where it happened. We added a rail check to the reference: MP27, gated by VREF, must beat a 0.3 uA sink before MP26 passes IBN, which needs about VREF + |VTP| of rail (2.0 V at ff_70C, 2.4 V at ss_0C). MN30 and MN31 ground IBN while it is held off, because switch leakage alone half-biased the comparator and confused its no-bias detector at a 1.5 V rail.

**False shunt pulse when the bias arrives (startup, tt_27C, 2.3 V GATE pulse at a 2.3 V rail).** From the no-bias state the first stage takes about 7 us to settle, because the clamp MK holds O1 near the mirror node until the tail current pulls it down. The no-bias clamp on the second stage let go within a microsecond, so CMP went high while O1 was still high. The clamp is now released slowly: the inverter's pull-up is two 0.42/20 PMOS in series charging a 1 pF MIM capacitor, so the clamp holds for about 8 us after the bias arrives and engages again at once when it goes. The peak gate voltage during the ramp fell to 0.19 V. After power-down the clamp keeps CMP low for a few microseconds past the sequencer's 8.5-cycle hold. The rail is below the lower trip then and still charging, so the wake figure stays at 12 to 20 us against 50 us. The wake readiness row later refused this slow release, and the clamp was timed from IBN instead (below).

**Shunt released after 7.5 clock cycles in the wake testbench, 8.5 in the sequencer's own testbench.** The adc_bridge between the analog CLK pin and the d_cosim model had separate low and high thresholds, and a time step that fell inside the band gave X. Verilog counts both 0 to X and X to 1 as rising edges, so the counter advanced twice on some clock edges and the hold depended on where PD fell in time (6.5 to 8.5 cycles). The bridge now has one threshold at half of VCCD.

**Rail never charged in the first whole-circuit run.** The pickup model's drive amplitude was still a placeholder. `benches/pickup_tune.sp` now finds field 1.0 as the drive at which the bridge, with no limiter, delivers 50 mA into a 3.0 V source at tt_27C (6.2 V, 50.07 mA).

**Comparator not ready when the shunt was released after PD (wake, ss_0C, readiness -2.3 us).** With the first stage's mirror starved, PG floated up to the rail and decayed for about 8 us, and MK then held O1 high, which is why the clamp had been made slow. Two matched 0.1 uA sinks from IBN (MS3 on PG, MS4 on O1) settle the first stage within 0.5 us of bias, so the clamp can let go much sooner.

**False shunt in the power testbench once the clamp was fast (tt_27C and ss_0C, rail held at 3.0 V).** After its restart VREF undershot by up to 4 %, and a comparator released during the dip latched the shunt at a rail inside the hysteresis band. The old clamp's pull-up current rose steeply with the rail, so no capacitor served both this case and the wake at ss_0C.
- MI2 and MI3 now charge CB (8 x 8 um) with a mirrored 0.2 uA from IBN (MR1, MR2), so the clamp lets go 2 to 4 us after bias at any rail.
- CC of the reference is 24 x 24 um, so VREF settles from above.

**GATE followed the rail during slow ramps (startup, 5 ms ramp, ff_70C, 0.49 V at a 0.5 V rail).** Below the thresholds the level shifter's latch left N1 and N2 both low (ff) or both high (ss). Y, the inverter of N1, then followed the rail, and FORCEH turned the shunt on. Y is now the NOR of N1 and the inverse of N2, so it is high only in the set state.

**False shunt at a 0.9 V rail on the extracted core (startup, 5 ms ramp, GATE 1.04 V at tt_27C, 1.14 V at ss_0C, 0.90 V at ff_70C).** The schematic passed these ramps. In the extraction the reference started later, near a 0.88 V rail, and VREF jumped to 0.6 V while the rail check's output still read OK, because its sink (MN28, gated by VREF) is weak at such a VREF. IBN flowed for about 60 us, the clamp timer ran out, and the second stage could not hold O2 high: with only the rail on its gate M5 loses to MN2 below about 1 V. The comparator now has a replica of its second stage (MRP, half of M5 at full gate drive, against MRN, a copy of MN2) whose output RV holds O2 high through MC2 until M5 could win with a factor of two. It draws a copy of the second stage's 0.4 uA while biased and nothing in power-down.

**False shunt in the power testbench on the extracted core (tt_27C, rail held at 3.0 V).** The schematic passed, but on the extraction VREF, settling from above after the rail check let IBN through, undershot to 1.198 V, below TAP (1.215 V with CMP low), about 2 us after the clamp had let go. The comparator latched the shunt, because 3.0 V lies inside the hysteresis band. Removing the 0.7 pF of n-well capacitance that the extraction puts on the amplifier's TAIL net did not change this, so the cause is the loop's settling and not that well. CC grew from 24 x 24 to 30 x 30 um (phase margin 69 to 71 deg on the extraction), and VREF now settles from above without the dip.

**Comparator not ready at the release after PD on the extracted core (wake, ss_0C, readiness -0.8 us, VREF 3.1 % low).** The reference restarts more slowly in the extraction, and IBN arrived about 4.5 us after PD fell. With CC at 30 x 30 um VREF is within 0.35 % at the release, and CB went from 8 x 8 to 4 x 4 um, so the clamp lets go about 1 us after bias. Runs of CB from 3 to 8 um on a side and of CC at 24 and 30 um were made on the extracted netlist before the change (power at tt_27C, wake at ss_0C).

**GATE followed a 0.8 V rail in 2 of 30 mismatch samples (crossing runs, startup, 1 ms and 5 ms ramps, ff_70C).** The nominal run passed. With VCCD absent the sense stack cannot pull VCCDOFF up below about 0.8 V, so the latch of the FORCE level shifter was left to its power-up state, which mismatch between the matched pull-ups M5 and M6 decided. M6 is now 0.42/6 um, a third of M5, so the latch powers up reset, and the 30-sample run at ff_70C with the 5 ms ramp reads at most 0.12 V. The case is kept as the row startup_false_shunt_slow_ramp.

**Short PD pulses at ss_0C with field 1.5 (crossing runs).** After every release the rail stayed within 2.66 to 3.21 V, and it was back within 2.70 to 3.35 V at most 9.5 us after the release. Three cases still read 1000 in the wake figure, because its hold check expects GATE to fall 8 to 9.5 cycles after PD. When a 0.5 or 2 us PD ends with the rail above the lower trip, the comparator keeps the shunt on after the hold, and GATE fell 11.8 to 13 cycles after PD, which is correct operation. The reference error at the release reached 3.07 and 3.42 % in two of the 0.5 us cases, against the 3 % of the wake_vref row, which is written for the 20 us PD. With the 20 us PD and field 1.5 the comparator was ready 0.36 us after the release, where the row wake_comparator_ready (field 0.7 at ss_0C) reads +0.38 us. Recorded again on 3a3a9f8, after the comparator's O2 went into one row, the comparator is ready 1.32 us before the release at field 1.5, the worst reference error after a short pulse is 3.05 % (one case of fifteen) and one case reads 1000 for the same normal shunt.

**Comparator rising delay 0.301 us against 0.3 us (whole run, tt_27C).** The comparator testbench takes VREF from the reference, and with CC at 30 x 30 um the reference recovers more slowly from the pair's kick when the comparator switches. MT went from 10/4 to 12/4 um (tail 1.25 to 1.5 uA), and the rising delay reads 0.288 us (the offset sigma 1.54 mV, 30 samples). doc/crossings.md was recorded again afterwards, on 3a3a9f8.

**Rail below 2.70 V at low carriers (carrier sweep, first on e7eb5f7, recorded again on 815d6e9).** With the coil retuned and field 1.0 set again at each carrier, the rail fell to 2.449 V at 40 kHz and 2.550 V at 70 kHz at tt_27C, and to 2.556 V at 100 kHz at ss_0C (815d6e9). The bridge charges the rail in packets every half carrier period, and between them the 20 mA load takes 250 mV from the 1 uF rail at 40 kHz. The rail fell about 500 mV below the lower trip there, so it went about a whole carrier period without charge after each shunt. At ss_0C the low field adds to this. The drive at which the bridge starts to conduct grows as the carrier falls, so field 0.7 gives only 23.7 mA into 3.0 V at 100 kHz (30.1 mA at 600 kHz), and at 40 kHz the rail never reaches the upper trip. At 40 kHz ff_70C peaks at 3.334 V (3.369 V in the first record). Nothing was changed, because the specification's coil runs at 600 kHz, where every corner keeps at least 190 mV to either limit. Holding the band down to 40 kHz would need a larger rail capacitor, since the droop scales with the carrier period. The points are recorded in doc/sweep_line.md.

## Sequencer

**A PD pulse that holds no clock edge got a hold two cycles short.** The synchroniser never saw such a pulse, so counting began on the first edge after it and busy cleared on the 7th edge. pd now sets both synchroniser stages asynchronously, so every pulse leaves the same state behind. The self-checking testbench drives such a pulse, and the planted fault `sequencer_sync_not_set` removes the set and is caught by it.

RTL simulation and the gates differ in one case that the host must avoid anyway. With RST_N held low, PD falling fires nothing in the sensitivity list of the flops that have both pd and rst_n as asynchronous inputs, so in simulation busy stays high until the next clock edge, while the set/reset flop of the netlist resets at once. The datasheet forbids RST_N during the hold, and no testbench drives that overlap.

## Sequencer flow

- The flow's read_slang frontend stops with "multiple asynchronous loads unsupported" on the flops that have both pd and rst_n as asynchronous inputs. The stock `read_verilog -sv` frontend maps them to set/reset flops.
- `set_placement_padding -masters` takes plain cell names; the result of `get_lib_cells` failed detailed placement with DPL-0039.
- Left to itself, the port-buffering step chose a delay cell (clkdlybuf4s15_1) as the port buffer, so `BUFFER_PORTS_ARGS` names buf_2.
- This OpenROAD has no `-corner` on `report_worst_slack`; `flow/figures.tcl` uses `sta::worst_slack -corner` on the final database with its SPEF.

## Reference

- The kit bins the 5 V devices by total width, so W = 15 with nf = 15 gave 0.45 uA/um against 0.74 uA/um for W = 1, and the mirror ratios broke. The mirrors now repeat one 2/2 unit device.
- With equal degeneration in the amplifier's load and second stage, the operating point at ff_70C could latch with VREF at 3.4 V. The second-stage resistor R6 is now twice the load's, so MN6 can never pull harder than the load can sink.
- A start-up variant that shorted the first-stage output to the load's diode node had a stuck operating point and was dropped. The loop measurement refuses an operating point with VREF outside 1.0 to 1.45 V.
- The amplifier's offset comes mostly from its input pair with the kit's mismatch coefficients (about 0.47 of 0.57 mV). A load mirror of four times the area left the offset at 0.566 mV and slowed the wake-up from 4.5 to 16.7 us, so it was not kept. MP1 and MP2 went from 360/3.6 to 720/3.6 um, and the offset sigma fell to 0.43 mV (30 samples, tt_27C).
- The larger pair and CC slowed the restart after PD. On a 2.35 V rail at ss_0C the reference alone now takes 7.4 us to settle within 1 % (6.9 us to 3 %) with CC at 30 x 30 um, against 5.2 us in the first cut and the plan's 6 us (bandgap testbench, signoff sim at ss_0C). The wake rows of the whole circuit are met with it.
- Voltage injection alone at the loop break showed a false second unity-gain crossing near 5 MHz and would have reported -98 degrees. `benches/refloop.py` uses both of Middlebrook's injections.
- On a 35 us rail ramp VREF sits 21 % (tt_27C) to 34 % (ss_0C) high at the 2.4 V crossing. TAIL carries the gate and well capacitance of the 720/3.6 pair, about 6 pF, and MP5's 0.5 uA takes about 10 us to charge it, so the pair stays off and the second stage holds VREF near 1.5 V until the ramp ends.
- A tail boost was tried: MN33 sensed the missing pair current at D1 against a pull-up MP32, and MP38 (4/1) charged TAIL through an inverter. With 0.42/20 pull-ups its wiring slowed the release so much that MP38 drove TAIL to the rail (25 % at ss_0C). With 0.42/4 pull-ups it read 1.0 % at tt_27C and ff_70C and 5.2 % at ss_0C, where the loop can close only above a 2.0 V rail.
- The boost was removed again. With the loop closed early, VREF undershot to 1.17 V just after a 20 us ramp to 3.0 V, below TAP (1.21 V), so the comparator tripped inside the hysteresis band and held the shunt on at the held 3.0 V rail of the power testbench at every corner (the crossing runs found it). Pulling VREF high until the ramp ends is what keeps the comparator from tripping early, so the fast-ramp row stays open.
- After a PD pulse of 0.5 us at ss_0C with field 1.5 the start-up injector MP15 restarts the reference from a partly discharged state, VREF overshoots to about 2.1 V and then dips 3 to 4 % low at the shunt release. A weaker injector (0.42/8) cut that dip to 0.8 % and the 35 us ramp error at tt_27C from 21 % to 10 %, but the restart after the 20 us PD got slower and the comparator was ready 1.7 us after the release at ss_0C, against wake_comparator_ready. A 0.42/6 injector, tried while the tail boost was in, gave 2.2 % after the short pulse but 8 % on the 35 us ramp at tt_27C. MP15 stays 0.42/4 (netlist trials on the extracted core).

### Rebuilt reference, and the trim

**A rebuilt amplifier latched the shunt on the extracted core (power, tt_27C).** For supply rejection and a bounded restart the amplifier was rebuilt once: a cascode under MP8 with its own bias string, a tail boost while the pair is starved, a start-up ended by the mirror current, 1 pF of compensation and a 26.8 um resistor unit (commit 6ac75eb, drawn on 65eb7e8). Its netlist trials met wake, VCCD loss and the 0.5 us PD at tt_27C on the schematic. On the extracted core (`signoff sim` runs of that layout) it latched the shunt on at the power testbench's held 3.0 V rail at tt_27C, the loop measurement at ff_70C stopped with a low-frequency loop gain of 3.07, the comparator testbench lost its falling crossing at ff_70C, VREF fell to 1.221 V at ff_70C (a second device sharing R6 raised X and gave an offset that grows with temperature), wake_vref read 8 % with the comparator ready 2.6 us after the release at ss_0C, and VREF still moved 1.07 to 1.9 % peak to peak in regulation against 0.5 %. Commit 8dfda98 put back the drawn amplifier of the finished specification, split at the trim. Two trials inside that rebuild also failed and were not kept: cascoding MP7, MP9 and MP5 with the output stopped the restart, and holding X across PD lost its charge to the amplifier's nodes when PD ended.

**The trim's taps are inside the Kuijk branch.** The string lies between VBG and RT, in series with RA, so any current drawn from a tap changes the current that sets A. A capacitor from VREF to VSS (the 30 x 30 um CF moved from VBG to VSS, and a 42 x 42 um one) loads a tap through the tree while VBG moves by a volt at each restart, and latched the shunt on at the power testbench's held rail at every corner (netlist trials on the extracted core of 9300cd6). CF stays between VREF and VBG.

**The trim's PMOS wells sit on VBG.** With their gates swinging between VSS and the rail, the gate-to-well capacitance of the tree couples the rail into VBG, about 4 dB of VBG's supply rejection (AC netlist trial on the schematic core at tt_27C). A gate drive at VBG's level recovered it in a netlist trial; it is not built.

**Comparator bias released at the 2.4 V crossing (startup, ss_0C, 7 of 30 samples above 3 %, worst 4.93 % against 3 %; whole run of 9300cd6).** The rail check MP27 and its sink MN28 were gated from VBG, which with the trim sits about 25 mV above code 0's VREF, so IBN arrived about 1 us later on the 100 us ramp than before the trim, near the 2.4 V crossing in some samples. When IBN arrives the comparator's pair forms its channel and draws its gate charge from VREF, and the reference dipped by up to 4.9 % inside the measured window. With an ideal buffer between VREF and the pair the same samples read 1.4 to 1.7 %, and with the tree bypassed 3.8 to 4.0 %, so the tree is not the cause. Both gates now sit on RT, the foot of the string, and the samples that failed read 1.1 to 1.3 % (netlist trials on the extracted core of 9300cd6).

**VREF 3.4 % low at the release after PD (wake, tt_27C), comparator ready 0.41 us after it (ss_0C; whole run of 9300cd6).** The restart overshoots to about 1.9 V, and the pair's charge as the comparator's bias arrives adds to the undershoot that follows. A larger CC damps the undershoot but slows the restart at ss_0C, where the start-up stack MP11 to MP13 takes about 2 us to raise S after PD. CC went to 1090 um2 (two plates of 23.35 um, as the kit draws a MIM plate at most 30 um on a side), the stack to L = 10 um, so S rises about twice as fast, and CB to 3 x 3 um. Netlist trials on the extracted core of 9300cd6 read 1.58, 0.36 and 1.19 % at the release and the comparator ready 2.72, 0.44 and 5.72 us before it at tt_27C, ss_0C and ff_70C. The shorter stack adds about 50 nA to the reference's supply (5.91 to 5.96 uA at tt_27C, bandgap testbench, `signoff sim` on the tree of df38bca). Trials that did not serve: a 3.2 pF capacitor on VBG (the power testbench latched at every corner), a slower tail for the comparator's pair through 3 MOhm and 0.5 pF (latched at tt_27C), and MP27 four times wider (0.3 us gained at ss_0C, not needed with the shorter stack).

## Comparator and divider

- The first no-bias clamp pulled O1 to VSS, and the input pair then conducted backwards from the mirror into the clamp, 15 uA in power-down. The clamp now holds the second-stage output high instead.
- The rising delay was 0.51 us because O1 fell to the tail and put M2 in triode, whose gate-drain capacitance then loaded O1. MK keeps O1 near the mirror node, and a narrow M5 with 0.4 uA in the second stage brought the delay to 0.28 us at tt_27C.
- Longer input devices for offset cost too much speed (0.34 to 0.45 us), so the 20/10 pair and 2/10 mirror stay.
- The comparator testbench's slow ramp for the offset ran from 1.226 to 1.246 V. With the trim, VREF at code 0 spans 1.227 to 1.245 V over its 30 samples at tt_27C, and one sample's falling crossing fell outside (whole run of 9300cd6). The ramp now runs from 1.221 to 1.255 V at the same 0.5 mV/us.
- The plan's divider (R2 = 200 k) draws 6.22 uA against 6.2 uA. The unit segment is now 12.65 k, so R2 = 202.4 k and the divider draws 6.15 uA at tt_27C.

## Level shifter, buffer and switch

- The 5 V models stop at L = 20 um, and L = 25 um failed with "could not find a valid modelname".
- A VCCD sense stack of four 0.42/20 PMOS drew 52 nA at ff_70C. Twelve in series draw 17.6 nA and still reset Y within 15 us at a 1.5 V rail.
- xschem's `lvs_ignore=short` did not merge two nets that both carried labels, so the LVS netlist left the switch unconnected. The inner side of each estimated wire resistor is drawn as an unlabelled wire.
- The plan's switch of 1200/0.5 um in 80 fingers measured 2.23 ohm at a 2.7 V gate at ss_0C, against 2 ohm. It is now 1350/0.5 um in 90 fingers of 15 um (2.00 ohm, gate capacitance 4.2 pF for both switches).
- With 100 fingers of 15 um (1500/0.5 um) the switch reads 1.81 ohm at a 2.7 V gate at ss_0C. Hot is the worst case, not slow: at ss and 70 C it reads 2.22 ohm (`signoff sim signoff/anilimit.toml switch --corner ss_0C --at temp=70` on 4a2b103) and at ff_70C 2.03 ohm (Crossings, on 3a3a9f8). Regulation at ss with field 1.5 holds at both temperatures, with the gate near 3 V. The rail stays within 2.907 to 3.192 V at 0 C (Crossings, on 3a3a9f8) and 2.905 to 3.191 V at 70 C (`signoff sim signoff/anilimit.toml reg --corner ss_0C --at temp=70 --at field=1.5` on 4a2b103).

## Real-number model

The model's parameters come from block runs of the extracted core, buffer and switch at each corner. The table holds what the `model` testbench read in the whole run of 7e6662d (`.ci/run`). The transistor trip is a run of the trip testbench's sweep.

| Figure | tt_27C | ss_0C | ff_70C | Unit |
|---|---|---|---|---|
| model upper trip | 3.0613 | 3.0627 | 3.0540 | V |
| transistor upper trip | 3.0630 | 3.0650 | 3.0550 | V |
| model less transistors, upper trip | -1.67 | -2.27 | -1.01 | mV |
| model less transistors, lower trip | 2.04 | 2.97 | 2.68 | mV |
| VREF | 1.2371 | 1.2373 | 1.2345 | V |
| TAP/VDD with CMP low | 0.40441 | 0.40430 | 0.40450 | |
| TAP/VDD with CMP high | 0.41808 | 0.41831 | 0.41783 | |
| comparator offset | 0.25 | 0.17 | 0.25 | mV |
| comparator overdrive on the sweep's ramp | 0.37 | 0.46 | 0.32 | mV |
| comparator delay, rising and falling, 65 mV/us | 0.72, 0.60 | 0.83, 0.66 | 0.63, 0.55 | us |
| buffer delay, rising and falling | 2.10, 2.50 | 2.04, 2.52 | 2.21, 2.60 | ns |
| wake-up time, VREF within 1 % on a 2.35 V rail | 7.52 | 10.74 | 7.66 | us |

**No operating point in the held-rail runs (model, tt_27C).** A measure of `par('v(xcore.tap) / v(vdd)')` makes ngspice add a behavioural source, which divides by zero at t = 0, where the rail starts. Gmin and source stepping failed, and the transient fallback either stopped with "timestep too small" or ran for more than ten minutes. TAP and VDD are now averaged separately and divided in the script.

**Model upper trip 1.8 mV high (model, tt_27C).** The comparator's switching points were first taken against VREF at the same instant. The input pair kicks VREF by about 0.6 mV as it switches, down at the rising point and up at the falling one, while the model's VREF is constant. The points are now taken against VREF settled before the ramp, and the ramp's travel during the model's own delay is taken off them, so the model's comparator switches where the transistors did. The difference fell to -0.56 mV.

**Comparator delay on the extracted core (model, all corners).** The block run first read a rising delay of 0.82 us at tt_27C for a 65 mV/us input (commit 3f610ec), against 0.288 us from the comparator testbench, which simulates the schematic. The delay rows judge the schematic, so none of them fails. The cause and the partial mend are under Core layout below.

**Reference restart on the extracted core (model, ss_0C).** With the rail held at 2.35 V, VREF is within 1 % of its final value 10.7 us after PD falls (whole run of 7e6662d), against the 6 us of the plan and the 8 to 9 cycles of the hold. The wake rows, which take 3 % at the release in the whole circuit, are met. The model keeps CMP low until its wake-up time has passed.

## Testbench traps

- `.meas ... at=` another measure's name fails in ngspice; `find ... when` is used instead.
- `{vdd}` is substituted only outside `.control`, and not inside a quoted `param=` expression, where the bare name works.
- The first cut of each schematic was placed by a short script; the schematics are edited as the sources from now on.
- Once the core is simulated from its extraction, an inner net of a leaf is named `xcomparator_bok`, not `xcomparator.bok`, so the wake testbench probes the extracted names and runs only on the drawn core.
- A command testbench must read the configured netlist. The reference loop is therefore broken inside the extracted core, at the gates that GA drives (where RLOOP sits in the schematic), and not in the reference's own schematic.
- In batch mode a deck with both a `.tran` line and `run` in its `.control` section simulates twice and prints every measure twice. The model's held-rail decks give their analysis in `.control` alone.

## Core layout

- The reference draws 24 dummy pnps and dummy resistor segments that its schematic leaves out, and Netgen did not match until devices with every terminal on one net were dropped on both sides (`layout/lvs_setup.tcl`). The signoff match drops shorted dummies itself.
- Magic names an extracted poly resistor by its width variant (`res_high_po_1p41`) and xschem by its W, so `make lvs` rewrites the extracted name before the match.
- The three layout scripts write the same generated device cells into `build/layout`, so the layout must be built without `make -j`.
- A device that abuts fingers of one mirror unit extracts as one wide device, which the kit bins differently from the 2/2 unit. Every unit of MP5, MP7, MP8 and MP9 is a separate device cell, and the extracted netlist shows 22 devices of W = 2.
- The model's parameter runs showed the comparator 0.82 us slow at tt_27C on the extracted core (0.29 us on its schematic). Removing the wiring capacitance of O1, PG and O2 in the extracted netlist brought it back to 0.32 us, so the row router's long tracks are the cause, O2's most of all because M5 sees it as a Miller load. Placing MN2, M8 and MC2 in the p row keeps O2 in one channel (59 to 35 fF) and gives 0.72 us. Wider track spacing (0.76 us) and also moving the first stage's sinks into that row (0.80 us) did not help enough. The budget is still missed on the extracted core.
- The comparator's gain path (pair, mirror, tail, the two sinks, MK and the second stage with its clamps and the output inverter) is now one cell placed and wired by hand (`layout/comparator_gain.tcl`), and the row router keeps only the bias and no-bias devices. The pair M1A M2A M2B M1B and the mirror halves M3A M4A M4B M3B stand in columns about one centre, so O1 lies in the middle gap and rises on one metal2 column to the gate of M5, and PG joins the mirror's gate line at both ends. The pair's stripes and the long gates of the mirror and M5 are contacted over their middle fifth, because the full-length contacts put about 2 fF of stripe metal on each pair drain and 3.3 fF of contact head over the well on each mirror gate. The comparator cell shrank from 10,544 to 7,944 um2.
- Wiring capacitance of the extracted comparator alone, before and after:

| Net | Row router | Hand-wired |
|---|---|---|
| O1 | 55.1 fF | 8.6 fF |
| PG | 60.4 fF | 22.0 fF |
| O2 | 34.7 fF | 5.7 fF |
| TAIL | 25.0 fF | 9.9 fF |

- The model testbench now reads a rising delay of 0.365 us at tt_27C, 0.408 us at ss_0C and 0.328 us at ff_70C on the extracted core, falling 0.326, 0.363 and 0.288 us (`signoff sim signoff/anilimit.toml model --corner C`, commit c36a039). The comparator testbench on the extracted comparator alone reads 0.360 and 0.325 us at tt_27C, 0.483 and 0.357 us at ss_0C. With the wiring of O1, PG, O2 and TAIL removed from that netlist it still reads 0.281 us at tt_27C and 0.408 us at ss_0C, so the 0.3 us budget at tt is out of reach of the layout alone and needs a faster first stage.
- The reference's load MN3 and MN4 is drawn as four halves of 5/10 um placed MN3 MN4 MN4 MN3 about one centre, at the left end of the NMOS row above R3 and R4.
- RA (44 units), RB (48) and RC (7) are drawn from the one 1.41 x 25.3 um unit in two arrays stacked in the resistor row. Each array is symmetric about the same centre line and holds 22 units of RA and 24 of RB, so the two share a centroid in both directions. RC has 3 units in the lower array (one on the centre line) and 4 in the upper one, among RA and RB, and each array has a dummy at both ends. The upper array has one unit more, so its heads fall half a pitch from the lower ones and the links of both arrays meet in the gap between them without touching. A chain runs through about half of its lower units, crosses to the upper array, runs through all of those and comes back through the rest, so both of its ends lie on lower heads. RC's count is odd, so its last unit ends in the gap, and that end (B) leaves the block on its left.
- The trim (`layout/trim.tcl`) stands on top of the reference in 32 columns of 3.8 um. Its 31 segments are separate units in one row, segment j between columns j and j + 1, so tap t drops on metal2 straight into the level-1 gates of column t. Level n of the tree stands in column 2^(n-1) m + 2^(n-2) - 1 for its input m, so every SEL net meets the next level on a short track. The PMOS rows share one n-well on VBG, CF (30 x 30 um) stands right of the tree with its bottom plate on tap 31, and VREF leaves on the right towards the comparator. The cell covers 9,477 um2.
- The first match of the trim failed on every gate of the last level. Because the code is two's complement, level 5 passes its even input with T4 high, the opposite of the other four levels, and the script now draws it so.
- CC asked for 33 x 33 um was drawn 30 x 30 by the kit's generator, which stops at 30 um, and the match failed on its area (1089 against 900 um2). A stacked pair of plates from the generator left the upper bottom plate unconnected and broke the MIM-to-metal3 spacing at the VSS tab. CC is now two plates of 23.35 um side by side in row 0, each with its own riser to X and tab to VSS.
- The core covers 103,100 um2 with the two-plate CC (`signoff run signoff/core.toml` passes on df38bca), 102,615 um2 (302.4 x 339.3 um) before it, against 83,247 um2 before the trim. The trim and its five-track channel add about 65 um of height across the reference, and the stacked RA, RB and RC widen the reference from 166.8 to 190.6 um. `signoff run signoff/core.toml` passes on 35a96f7 and again on 8dfda98 (DRC in both decks, LVS, extraction with 4,858 fF of wiring, core_vref 1.2397 V at its worst corner).
