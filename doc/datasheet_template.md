# anilimit datasheet

{{generated}}

anilimit is a hysteretic shunt limiter for the rectified rail of an inductively powered chip on SKY130. It regulates the rail between a lower trip near 2.95 V and an upper trip near 3.05 V by shorting both pickup-coil terminals to VSS through two triode NMOS switches. A five-bit trim moves both trips. Every figure here is at trim code 0, the untrimmed centre, unless its row names the trim.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 0 to 3.6 V | rectified rail, regulated between the trips |
| VSS | supply | 0 V | ground and substrate |
| LA, LB | inout | one bridge-diode drop below VSS to one above VDD | pickup-coil terminals, shorted to VSS while shunting |
| VCCD | supply | 1.62 to 1.95 V | logic supply of the sequencer and of the level shifters' inputs |
| PD | input | VCCD | power-down, active high, asynchronous |
| CLK | input | VCCD | 1 MHz sequencer clock |
| RST_N | input | VCCD | asynchronous sequencer reset, active low |
| TRIM4 to TRIM0 | input | VCCD | trim code, two's complement with TRIM4 as the sign, 0 is the untrimmed centre |

## Operation

In regulation the switches open at the lower trip and close at the upper trip, so the rail ripples between the two trips plus the overshoot of one comparator and buffer delay. With the testbench coil (10 uH secondary, Q = 10, tuned to 600 kHz, 1 uF rail capacitor, 150 ohm load) the rail stays within the band given under the electrical characteristics.

At power-up with VCCD absent, both level shifters read 0, so the shunt is not forced and bias is not removed. The reference holds the comparator's bias off while its rail check fails, and the comparator holds CMP low until its bias has been present for a few microseconds and until the rail leaves its second stage enough headroom.

The trim selects one of 32 taps of a resistor string at the top of the reference's RA branch and passes it to the comparator through a tree of transmission gates. Code 0 is tap 16, 15 steps below the reference's top node. No current of the reference flows through a switch, so the rail's effect on a switch does not reach VREF. Each code moves VREF by one step of the string and the upper trip by that step times the divider ratio. The step follows the reference's PTAT current, so it is smaller cold. The trim rows give the range and the order of the trips at each corner, and the trim search rows the trimmed sigma at typical.

The reference pulls VREF above TAP until its loop closes, so the comparator cannot trip early on a rising rail. On the fastest ramps the reference is therefore still settling from above when the rail passes 2.4 V (the start-up rows give the error for 100 us and 35 us ramps).

## Host rules

- PD must come from the VCCD domain. PD driven high while VCCD is absent gives Y = 1 at its level shifter, so the limiter is powered down although the logic supply is off.
- CLK must run through the whole hold after PD, because the sequencer counts its edges. A stopped clock holds the shunt on.
- TRIM must come from the VCCD domain. Each bit reads 0 while VCCD is absent, so a lost logic supply returns the limiter to its untrimmed trips.
- RST_N must stay high from the moment PD is asserted until the hold after it has ended. PD wins over RST_N while PD is high, but RST_N asserted after PD falls ends the hold at once.

## Electrical characteristics

Every figure is taken from the sign-off run named at the top. Each corner column holds the value at that corner, and a dash marks a corner that the row does not cover. The status is the run's own verdict on the row, and a stretch row gates nothing. The corners are these:

{{corners}}

The column Source says what a figure was simulated on:

- extraction: the whole-circuit testbenches (reg, wake, startup, pd, power), the trip and trim testbenches and the reference loop measurement run the drawn core from its Magic extraction, {{extraction}}, with the level shifters, the buffer and the switches as schematics with estimated wire loads.
- schematic: a block testbench of one leaf (bandgap, comparator, divider, buffer, switch or level shifter) with its neighbours as loads.
- model: the real-number model and its testbench.
- logic: the sequencer in Icarus and in the stock OpenROAD flow on sky130hd.

signoff prints "on the schematic" for the extraction rows too, because some leaves stay schematic there.

{{characteristics}}

## Mismatch

Mismatch runs use fixed seeds. A sigma row gives the spread of its samples, and a row judged on every sample gives its worst one.

{{mismatch}}

## Power-down and wake-up

Power-down (PD high) forces the shunt on and removes the bias of the reference, the comparator and the divider. The rail then discharges into the load. When PD falls, the sequencer keeps the shunt on until the 9th rising edge of CLK, 8 to 9 cycles later, while the reference restarts and the comparator's bias-OK clamp lets go. The wake testbench asserts PD for 20 us during regulation, from 200.5 us, at one point of the rail's ripple, and checks that both are ready before the shunt is released. The wake time depends on the rail's level when PD is asserted, so the row "Rail back in 2.70 to 3.35 V with correct shunt switching after PD release" gives the time for that timing and not the worst. A PD pulse of any length, even one with no clock edge in it, gets the whole hold. If VCCD is lost while PD is high, the level shifters reset to 0 and the shunt is released.

{{powerdown}}

## Crossings

{{crossings}}

## Layout

The core (reference, comparator and divider) is drawn as one Magic cell by `layout/core.tcl` and covers {{core_area}} um2. The reference sits on the left with its 7 x 7 pnp array (Q1 in the centre, the 24 units of Q2 around it, a ring of dummies), RA and RB interleaved from 16 segments each with RC beside them, and its input pair in an ABBA row in its own n-well. The comparator sits above the divider on the right. R1 and R2 are interdigitated from equal units with dummies at both ends, and R3 is drawn 0.35 um wide in series bars. A p+ ring to VSS and an n-well ring to VDD surround the core. The core's own checks in the same run were these:

{{core_checks}}

{{core_picture}}

## Curves

{{curves}}

## Not simulated

{{not_simulated}}
