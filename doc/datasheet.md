# anilimit datasheet

anilimit is a hysteretic shunt limiter for the rectified rail of an inductively powered chip on SKY130. It regulates the rail between a lower trip near 2.95 V and an upper trip near 3.05 V by shorting both pickup-coil terminals to VSS through two triode NMOS switches. Nothing is trimmed, so every figure here is untrimmed.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0 to 3.6 V | rectified rail, regulated between the trips |
| VSS | supply | 0 V | ground and substrate |
| LA, LB | inout | -0.3 to VDD + 0.3 V | pickup-coil terminals, shorted to VSS while shunting |
| VCCD | supply | 1.62 to 1.95 V | logic supply of the sequencer and of the level shifters' inputs |
| PD | input | VCCD | power-down, active high, asynchronous |
| CLK | input | VCCD | 1 MHz sequencer clock |
| RST_N | input | VCCD | asynchronous sequencer reset, active low |

## Operation

In regulation the switches open at the lower trip and close at the upper trip, so the rail ripples between the two trips plus the overshoot of one comparator and buffer delay. With the testbench coil (10 uH secondary, Q = 10, tuned to 600 kHz, 1 uF rail capacitor, 150 ohm load) the rail stays within the band given in the table below.

Power-down (PD high) forces the shunt on and removes the bias of the reference, the comparator and the divider. The rail then discharges into the load. When PD falls, the sequencer keeps the shunt on until the 9th rising edge of CLK, 8 to 9 cycles later, while the reference restarts and the comparator's bias-OK clamp lets go. The wake testbench shows both ready before the shunt is released. A PD pulse of any length, even one with no clock edge in it, gets the whole hold.

At power-up with VCCD absent, both level shifters read 0, so the shunt is not forced and bias is not removed. The reference holds the comparator's bias off while its rail check fails, and the comparator holds CMP low until its bias has been present for a few microseconds and until the rail leaves its second stage enough headroom. If VCCD is lost while PD is high, the level shifters reset to 0 and the shunt is released.

## Host rules

- PD must come from the VCCD domain. PD driven high while VCCD is absent gives Y = 1 at its level shifter, so the limiter is powered down although the logic supply is off.
- CLK must run through the whole hold after PD, because the sequencer counts its edges. A stopped clock holds the shunt on.
- RST_N must stay high from the moment PD is asserted until the hold after it has ended. PD wins over RST_N while PD is high, but RST_N asserted after PD falls ends the hold at once.

## Electrical characteristics

The figures come from the whole run named in the README (`signoff run signoff/anilimit.toml` in `.ci/run`, commit 028e4c0, 2026-12-23). "Worst" is the value nearest its limit over the corners and mismatch samples of that row, "Least" and "Greatest" span the same runs. The corners are tt_27C (tt, 27 C, field 1.0, VCCD 1.8 V), ss_0C (ss, 0 C, high passives, field 0.7, VCCD 1.62 V) and ff_70C (ff, 70 C, low passives, field 1.5, VCCD 1.95 V). "Extracted core" rows simulate the reference, comparator and divider from the core's Magic extraction, capacitance only, with the level shifters, buffer and switch as schematics with estimated wire loads. "Schematic" rows are block testbenches of one leaf with its neighbours as loads. No figure comes from the model, which is not built yet.

| Parameter | Worst | Where | Least | Greatest | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| Upper trip, rail rising, extracted core | 3.0657 | ss_0C | 3.055 | 3.0657 | at least 2.75, at most 3.25 | V | extracted core |
| Hysteresis, extracted core | 112.56 | ss_0C | 102.91 | 112.56 | at least 70, at most 140 | mV | extracted core |
| Upper-trip sigma at the rail, untrimmed | 0.010064 | tt_27C, sigma of 30 samples | 0.010064 | 0.010064 | at most 0.025 | V | extracted core |
| Upper-trip sigma at the rail, stretch | 0.010064 | tt_27C, sigma of 30 samples | 0.010064 | 0.010064 | at most 0.01 | V | extracted core |
| Lowest rail after settling, typical | 2.9123 | tt_27C | 2.9123 | 2.9123 | at least 2.7 | V | extracted core |
| Highest rail after settling, typical | 3.1267 | tt_27C | 3.1267 | 3.1267 | at most 3.35 | V | extracted core |
| Lowest rail after settling | 2.8945 | ss_0C | 2.8945 | 2.9164 | at least 2.7 | V | extracted core |
| Highest rail after settling | 3.152 | ff_70C | 3.0953 | 3.152 | at most 3.35 | V | extracted core |
| Peak shunt gate voltage during a 0 to 2.6 V rail ramp | 0.23047 | ss_0C sample 27 | 0.22316 | 0.23047 | at most 0.4 | V | extracted core |
| Reference error at a 2.4 V rail, against its final value | 1.3056 | ss_0C sample 3 | 1.0749 | 1.3056 | at most 3 | % | extracted core |
| Reference start-up at every corner | 1.1883 | ss_0C | 0.21507 | 1.1883 | at most 3 | % | extracted core |
| Phase margin of the reference amplifier loop | 68.63 | ff_70C | 68.63 | 70.95 | at least 45 | deg | extracted core |
| Rail back in 2.70 to 3.35 V with correct shunt switching after PD release | 23.158 | ss_0C | 11.446 | 23.158 | at most 50 | us | extracted core |
| Rail current in power-down, rail held at 3.3 V, no load | 2.4191e-08 | ss_0C | 1.6818e-08 | 2.4191e-08 | at most 2e-06 | A | extracted core |
| Active static power at 3.0 V, rail below trip | 43.612 | tt_27C | 43.612 | 43.612 | at most 250 | uW | extracted core |
| Active static power, stretch | 43.612 | tt_27C | 43.612 | 43.612 | at most 60 | uW | extracted core |
| Level shifter output after VCCD is lost with Y = 1, rail at the corner's vdd | 3.3108e-07 | ss_0C | 2.7595e-07 | 3.3108e-07 | at most 10 | % | schematic |
| Level shifter output after VCCD is lost with Y = 1, rail held at 1.5 V | 7.2039e-07 | ss_0C | 6.1587e-07 | 7.2039e-07 | at most 10 | % | schematic |
| Reference error at the shunt release after PD, against its value in regulation | 1.1706 | tt_27C | 0.13899 | 1.1706 | at most 3 | % | extracted core |
| Comparator ready (BOK and RV at 90 % of the rail) before the shunt release after PD | 0.2032 | ss_0C | 0.2032 | 5.6818 | at least 0 | us | extracted core |
| Peak shunt gate voltage during 0 to 2.6 V rail ramps of 35 us and 5 ms | 0.24088 | ss_0C ramp=35u | 0.075514 | 0.24088 | at most 0.4 | V | extracted core |
| Peak shunt gate voltage during a 5 ms rail ramp, 30 mismatch samples | 0.11549 | ff_70C ramp=5m sample 1 | 0.06685 | 0.11549 | at most 0.4 | V | extracted core |
| Reference error from the 2.4 V crossing on, 0 to 2.6 V rail ramp of 35 us | 33.662 | ss_0C ramp=35u | 4.8192 | 33.662 | at most 3 | % | extracted core |
| Reference voltage, 1.236 V within 2% | 1.2363 | ss_0C | 1.236 | 1.2363 | at least 1.2113, at most 1.2607 | V | schematic |
| Reference supply current with its IBN output | 5.881 | tt_27C | 5.881 | 5.881 | at most 6 | uA | schematic |
| Reference amplifier input offset, sigma | 0.42551 | tt_27C, sigma of 30 samples | 0.42551 | 0.42551 | at most 0.75 | mV | schematic |
| Comparator delay, rising output, 65 mV/us input ramp | 0.2884 | tt_27C | 0.2884 | 0.2884 | at most 0.3 | us | schematic |
| Comparator delay, falling output, 65 mV/us input ramp | 0.25855 | tt_27C | 0.25855 | 0.25855 | at most 0.3 | us | schematic |
| Comparator delay, rising output, 65 mV/us input ramp | 0.43216 | ss_0C | 0.27027 | 0.43216 | at most 0.5 | us | schematic |
| Comparator delay, falling output, 65 mV/us input ramp | 0.28796 | ss_0C | 0.23053 | 0.28796 | at most 0.5 | us | schematic |
| Comparator input offset, sigma | 1.5365 | tt_27C, sigma of 30 samples | 1.5365 | 1.5365 | at most 1.6 | mV | schematic |
| R1/R2 relative sigma | 0.00079884 | tt_27C, sigma/mean of 30 samples | 0.00079884 | 0.00079884 | at most 0.001 |  | schematic |
| Shunt switch on-resistance at a 2.7 V gate, with estimated wiring | 1.8095 | ss_0C | 1.8095 | 1.8095 | at most 2 | ohm | schematic |
| Buffer delay into both switch gates, GATE rising | 2.2535 | ss_0C | 1.9165 | 2.2535 | at most 100 | ns | schematic |
| Buffer delay into both switch gates, GATE falling | 2.6531 | ss_0C | 2.1558 | 2.6531 | at most 100 | ns | schematic |
| Level shifter static current, Y at 0 or 1, VCCD on | 17.691 | ff_70C | 0.38348 | 17.691 | at most 50 | nA | schematic |

The row for the reference on a 35 us rail ramp is not met and stands in `signoff/pending`. The upper-trip sigma misses the 10 mV stretch goal by 0.06 mV, which is within the scatter of a 30-sample sigma.

## Layout

The core (reference, comparator and divider) is drawn as one Magic cell by `layout/core.tcl`, 278.4 x 283.5 um (78,917 um2). It passes DRC in the KLayout deck and in Magic's full rules and matches its schematic in LVS (`signoff/core.toml`, same run). The reference sits on the left with its 7 x 7 pnp array (Q1 in the centre, the 24 units of Q2 around it, a ring of dummies), RA and RB interleaved from 16 segments each with RC beside them, and its input pair in an ABBA row in its own n-well. The comparator sits above the divider on the right. R1 and R2 are interdigitated from equal units with dummies at both ends, and R3 is drawn 0.35 um wide in series bars. A p+ ring to VSS and an n-well ring to VDD surround the core.

![Core layout](core_layout.png)

## Sequencer

| Figure | Value | Limit | Source |
|---|---|---|---|
| failed checks, self-checking testbench (925 checks) | 0 | 0 | Icarus, RTL |
| unknown outputs after reset (410 samples) | 0 | 0 | Icarus, RTL |
| worst setup slack, slow and fast corners, 5% derate | 598.6 | 0 at least (ns) | stock OpenROAD flow, sky130hd, routed |
| worst hold slack, slow and fast corners, 5% derate | 0.256 | 0 at least (ns) | stock OpenROAD flow, sky130hd, routed |
| routing and antenna violations | 0 | 0 | stock OpenROAD flow, sky130hd, routed |

## Waveforms

![Regulation from a cold start at tt_27C](reg_tt_27C.png)

![Power-down for 20 us and wake-up at tt_27C](wake_tt_27C.png)

Both plots were made by `make plots` from the reg and wake testbenches at tt_27C on the schematic netlists, before the core was drawn and before the repairs named in the design notes. They were not made again for this run.

## Limitations

- The level shifters, the buffer and the switches stay schematic with estimated wiring, as the specification allows. Only the core is drawn and extracted, and the extraction holds capacitance only.
- ngspice has no periodic noise analysis, and its devices are silent in transient, so no figure here includes noise.
- The real-number model, the carrier sweep and `make datasheet` are not built yet. `signoff/pending` lists each, with the crossing cases that are not mended yet.
- The crossing runs in `doc/crossings.md` were made on commit 4b4ca96, before the comparator's tail grew from 10/4 to 12/4 um.
