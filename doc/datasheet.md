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

The figures come from the whole run named in the README (`signoff run`, 2026-12-22). All of them are simulated on the schematic netlists with junction areas and estimated wire loads. None comes from an extracted layout or from the model, which are not built yet. The corners are tt_27C (tt, 27 C, field 1.0, VCCD 1.8 V), ss_0C (ss, 0 C, high passives, field 0.7, VCCD 1.62 V) and ff_70C (ff, 70 C, low passives, field 1.5, VCCD 1.95 V).

| Parameter | Condition | tt_27C | ss_0C | ff_70C | Limit | Unit |
|---|---|---|---|---|---|---|
| Upper trip | rail ramp at 1 V/ms | 3.059 | 3.060 | 3.052 | 2.75 to 3.25 | V |
| Hysteresis | rail ramp at 1 V/ms | 101.9 | 104.9 | 98.6 | 70 to 140 | mV |
| Upper-trip sigma | 30 mismatch samples, tt_27C | 10.8 | | | 25 (stretch 10) | mV |
| Rail after settling, lowest | whole circuit, 150 to 400 us | 2.928 | 2.916 | 2.933 | 2.70 at least | V |
| Rail after settling, highest | whole circuit, 150 to 400 us | 3.090 | 3.077 | 3.093 | 3.35 at most | V |
| Wake-up | 20 us PD in regulation | 14.7 | 19.7 | 12.2 | 50 at most | us |
| Shunt hold after PD | wake testbench | 8.51 | 8.51 | 8.51 | 8 to 9.5 | cycles |
| Power-down current | rail at 3.3 V, no load | 17 | 24 | 16 | 2000 at most | nA |
| Active static power | 3.0 V, below trip | 41.2 | | | 250 (stretch 60) | uW |
| Reference error after start-up | 0 to 2.6 V in 100 us, from 2.4 V | 0.16 | 0.22 | 0.07 | 3 at most | % |
| Reference loop phase margin | | 62.8 | 65.6 | 61.7 | 45 at least | deg |
| Peak gate voltage, rail ramp | 30 samples at ss_0C, VCCD absent | | 0.237 | | 0.4 at most | V |
| Reference error at 2.4 V | 30 samples at ss_0C | | 0.32 | | 3 at most | % |

## Blocks

| Block | Figure | tt_27C | ss_0C | ff_70C | Budget | Unit |
|---|---|---|---|---|---|---|
| bandgap | VREF | 1.2364 | 1.2364 | 1.2362 | 1.236 within 2% | V |
| bandgap | supply current with IBN | 5.88 | | | 6 | uA |
| bandgap | amplifier offset sigma, 30 samples | 0.57 | | | 0.75 | mV |
| comparator | delay, output rising | 0.278 | 0.351 | 0.282 | 0.3 (tt), 0.5 | us |
| comparator | delay, output falling | 0.269 | 0.270 | 0.264 | 0.3 (tt), 0.5 | us |
| comparator | offset sigma, 30 samples | 1.01 | | | 1.6 | mV |
| divider | R1/R2 sigma, 30 samples | 0.080 | | | 0.1 | % |
| switch | on-resistance at a 2.7 V gate | | 2.00 | | 2 | ohm |
| buffer | delay into both switch gates, rising | 1.89 | 2.04 | 1.74 | 100 | ns |
| buffer | delay into both switch gates, falling | 2.26 | 2.50 | 2.02 | 100 | ns |
| lshift | static current | 2.1 | 0.4 | 17.6 | 50 | nA |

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

Both plots were made by `make plots` from the reg and wake testbenches at tt_27C on the schematic netlists.

## Limitations

- The core is not drawn yet, so the trip rows, which the specification requires on the extracted core, are met only on the schematic.
- The real-number model, the line sweep and the crossing corners are not built or run yet. `signoff/pending` lists each.
- The upper-trip sigma misses the 10 mV stretch goal (10.8 mV). The reference amplifier's offset dominates it.
