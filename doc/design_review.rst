Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and arithmetic
with small Python models of the coil, and again by a second reading of the plan and the
specification. Each case below failed the plan as first written. The plan was fixed and
no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PD pulse shorter than a clock period, one caught by a single edge, one
       re-asserted during the count, or RST_N low when PD falls, lets busy clear early.
       The reference then restarts blind for up to 6 us and, at ss with field 1.5, the
       rail climbs past 3.35 V.
     - serious
     - pd sets busy asynchronously and holds the count clear while pd or its
       synchronised copy is high. pd wins over RST_N. The host must not assert RST_N
       during the hold (datasheet).
     - seq testbench (all four sequences). Wake crossings with 0.5, 2 and 6 us PD pulses
       at ss, field 1.5 (doc/crossings.md).
   * - R2
     - In power-down the reference start-up either restarts the core (9 uA) or fights
       the clamp, and a divider opened at its foot still leaks 0.4 uA through R1 and R3
       into CMP.
     - serious
     - PDH opens the start-up's sense branch, holds its injector off and drives every
       bias node. The divider opens at its top with a PMOS, so TAP sits at VSS.
     - pd_current at every corner. The wake row shows the start-up re-arms.
   * - R3
     - At ss_0C, field 0.7, a start-up that fails on a sagged rail after PD, or a CMP
       clamp that never releases, leaves the shunt off while the rail runs away, yet
       "last entry into the band" still reads 22 us.
     - serious
     - recover_us is the last instant the rail is outside 2.70 to 3.35 V. It reads 1000
       when the rail is outside at the end, and unless GATE rises and falls twice after
       recovery.
     - wake at every corner.
   * - R4
     - PD falling just before a clock edge releases the shunt after 7.01 us, and PD
       edges on whole microseconds race the synchroniser.
     - moderate
     - Release on the 9th rising edge after PD falls (8 to 9 cycles). PD edges fall
       half-way between clock edges in every testbench, and the wake check accepts a
       GATE fall from 8 to 9.5 cycles.
     - seq testbench (ten PD phases). wake.
   * - R5
     - A reference that never starts (VREF creeping at 0.70 V) reads 2.8% against its
       own final value at one instant, so the start-up rows pass.
     - moderate
     - vref_err_pct is the largest error from the 2.4 V crossing on, and 100 when the
       final value lies outside 1.12 to 1.31 V.
     - startup_vref (30 samples at ss_0C) and ref_startup.
   * - R6
     - Three blocks drawn apart leave the wiring between them (VREF, TAP, CMP, IBN) out
       of every extraction.
     - moderate
     - The core is drawn as one cell that places and wires the reference, comparator
       and divider, and it is judged in its own configuration of kind analog.
     - trip_upper and trip_hysteresis on the extracted core (layout not drawn yet).
   * - R7
     - The Kuijk offset gain is 8.5 with the emitter resistance, not 7.8. A 30/20 um
       PMOS pair with a 20/20 um load reads above 25 mV of upper-trip sigma in about 10%
       of 30-sample seed sets. Small pnps would give VREF = 1.32 V.
     - moderate
     - Amplifier offset 0.75 mV or less from a weak-inversion pair or a degenerated
       load, pnp_05v5_W3p40L3p40, and a design aim of 20 mV.
     - trip_sigma (30 samples). A 30-sample run of the reference alone.
   * - R8
     - A rail keeper in each level shifter draws 6 to 7 uA with Y = 1, about 13 uA in
       power-down against 2 uA.
     - moderate
     - No static path in either state. The VCCD sense is a long-device pull-up of
       20 nA or less.
     - pd_current. startup (VCCD held at 0).
   * - R9
     - R3 drawn 1.41 um wide is 37 mm long with 5.5 pF, about 46 us of distributed RC in
       the hysteresis path.
     - moderate
     - R3 is drawn 0.35 um wide (0.3 pF).
     - trip_hysteresis on the extracted core.
   * - R10
     - The CPU plan left out the drawn core, the build and the fault reruns, and the
       charging slope at field 0.7 is +10 mV/us, not +15.
     - moderate
     - CPU table and slopes corrected. No fault aims at a 30-sample row.
     - CI wall time of each whole run.
   * - S1
     - A level shifter whose latch is skewed by a MIM capacitor only at power-up keeps
       Y = 1 when VCCD collapses during power-down. The shunt stays on, the rail settles
       near the switch threshold, and the chip locks up until the field is removed.
     - serious
     - The MIM option is dropped. A static VCCD sense resets Y to 0 whenever VCCD is
       absent, whatever the latch held.
     - lshift_vccd_loss and lshift_vccd_loss_low_rail rows (VCCD removed with Y = 1,
       rail at the corner's vdd and at 1.5 V).
   * - S2
     - A PD pulse that holds no clock edge is never seen by the synchroniser, so the
       count starts on the next edge and the shunt is released after about 6.3 us
       instead of 8.
     - serious
     - pd also sets both synchroniser stages asynchronously, so every pulse leaves the
       same state behind it.
     - seq testbench (edgeless pulse). Planted fault that removes the set.

Review of the first cut
-----------------------

The first cut was read as netlists, testbenches and waveforms, and run outside the project at
crossings of the ranges and at cases its testbenches did not cover. Each finding below was fixed in
the circuit or the testbenches, and each has a row or a run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - After PD the comparator's bias-OK clamp held CMP low about 8 us after IBN returned, and the
       reference may restart first, yet the sequencer releases the shunt after 8.5 cycles
       regardless. Nothing measured either against the release.
     - serious
     - Matched sinks MS3 and MS4 settle the first stage within 0.5 us of bias. The clamp is timed
       by a mirrored copy of IBN, about 1 us at any rail. CC of the reference grew to 30 x 30 um so
       that VREF settles from above after a restart without a dip. The hold stays 8 to 9 cycles.
     - wake_vref and wake_comparator_ready at every corner. PD sweep of 0.5, 2 and 6 us pulses
       over one shunt period at ss, field 1.5 (doc/crossings.md).
   * - F2
     - A slow rail ramp (5 ms, ff_70C) held GATE at 0.49 V with the rail near 0.5 V, because the
       level shifter's latch left both nodes low below the thresholds. On the extracted core a
       5 ms ramp also gave a GATE pulse near 1 V at a 0.9 V rail at every corner, where the
       comparator was biased but its second stage could not hold its output.
     - serious
     - The level shifter's output is the NOR of both latch sides, so it is high only in the set
       state, and its latch is skewed (M6 a third of M5) so it powers up reset. The comparator
       holds O2 high through MC2 while a replica of its second stage says the rail is too low for
       it.
     - startup_false_shunt_ramps (35 us and 5 ms ramps) at every corner, and
       startup_false_shunt_slow_ramp (5 ms, 30 samples, ff_70C). Ramps of 35 us, 100 us, 1 ms and
       5 ms at every corner (doc/crossings.md).
   * - F3
     - The reference's loop and block testbenches loaded VREF with 50 fF and IBN with a diode, and
       the comparator testbench fed IBN and INP from ideal sources.
     - moderate
     - The reference's loop is measured inside the extracted core, broken at the gates that GA
       drives, with the comparator and divider as drawn. The block testbenches load VREF with the
       comparator and 100 fF of wiring, take IBN from the reference and INP from the divider, and
       load CMP with the buffer and R3.
     - ref_loop_pm, the comparator and reference rows.
   * - F4
     - The switch's on-resistance read 1.996 ohm against its 2 ohm budget at ss_0C.
     - moderate
     - 100 fingers of 15 um (1500/0.5 um), 1.81 ohm at ss_0C. Hot is the worst case (2.22 ohm at ss
       and 70 C), where regulation at field 1.5 still holds (2.905 to 3.191 V, reg at ss, 70 C and
       field 1.5 on 4a2b103).
     - switch_on_resistance. reg at ss with field 1.5 (doc/crossings.md).
   * - F5
     - The README and the datasheet stated more than was run.
     - minor
     - Documents name the run behind each figure. The datasheet states that PD must come from the
       VCCD domain and that CLK must run through the hold.
     - README and datasheet.
   * - F6
     - The CI script stopped on missing Debian packages that it could install.
     - minor
     - It installs make, Icarus Verilog and python3-venv when they are missing.
     - CI on a clean machine.
   * - F7
     - Upper-trip sigma 10.8 mV against the 10 mV stretch goal.
     - stretch
     - One attempt: the amplifier's input pair doubled to 720/3.6 um, offset sigma 0.57 to 0.43 mV.
     - trip_sigma_stretch.

Review of the drawn core and the model
--------------------------------------

The drawn core was read again against its extraction, the fast start-up ramps and the
real-number model's parameter runs. Rows or runs cover each finding, and what stays open is in
signoff/pending with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F8
     - On a 35 us rail ramp VREF was 22 % (tt_27C) to 34 % (ss_0C) high at the 2.4 V crossing.
       MP5 alone took about 10 us to charge the 6 pF on the input pair's tail, so the loop
       stayed open until the ramp ended.
     - serious
     - A tail boost (MN33 sensed D1, MP38 charged TAIL) met the row at tt_27C and ff_70C and
       read 5.2 % at ss_0C, but VREF then undershot TAP after a fast ramp to 3.0 V and the shunt
       latched on inside the hysteresis band. It was removed, and the row stays open after three
       recorded attempts.
     - startup_vref_fast_ramp (out of reach, with its attempts). The power testbench at the
       crossings (doc/crossings.md), which found the latch.
   * - F9
     - The comparator's delay on the extracted core read 0.82 us at tt_27C against its 0.3 us
       budget (0.29 us on its schematic). The row router's long tracks put 50 to 60 fF on O1,
       PG and O2, and O2 loads the second stage as a Miller capacitance.
     - moderate
     - O2's devices in one row: 0.72 us at tt_27C and 0.83 us at ss_0C. Regulation is met at
       every corner with the slower comparator. The budget stays open after three attempts.
     - comparator_delay_rise_us of the model bench at every corner. comparator-delay-extracted in
       signoff/pending.
   * - F10
     - No planted circuit fault moved a figure that the model carries, and the divider's trips
       had no row of their own.
     - moderate
     - Rows on the divider's trips at a 1.236 V threshold (3.057 V within 20 mV up, hysteresis
       85 to 115 mV) at every corner, and the planted fault of an R1 string one unit short
       (2.978 V up).
     - divider_upper_trip, divider_hysteresis. Fault divider_r1_unit_short.
   * - F11
     - After a 0.5 us PD at ss_0C with field 1.5 the reference restarts from a partly discharged
       state, overshoots and dips 3.05 % low at a release after 8.01 cycles, against 3 %. One
       phase reads 1000 in the wake testbench, because the comparator keeps the shunt on with the
       rail above the lower trip, which is its normal shunt.
     - moderate
     - None kept. A weaker start-up injector removes the dip but delays the comparator's readiness
       after the 20 us PD at ss_0C past the release. The rail stays within 2.67 to 3.19 V after
       every pulse.
     - PD sweep at ss, field 1.5 (doc/crossings.md). crossing-wake-short-pd in signoff/pending.
   * - F12
     - Budgets written for one corner read over them at the crossings: reference current 7.59 uA
       at ff_70C with a 2.7 V rail (6 uA at tt_27C), switch on-resistance 2.03 ohm
       at ff_70C (2 ohm at ss_0C), comparator offset sigma 1.61 mV at ff_70C with high passives (1.6 mV at tt_27C).
     - minor
     - No change. The specification sets no limit at those conditions, and regulation, start-up
       and wake-up hold at every crossing.
     - doc/crossings.md, which names each such bar as written for another corner.

Review of the finished specification
------------------------------------

The finished specification (83dc0ba) was read as netlists, layout scripts, extraction, model and
documents, and run at cases that its testbenches did not cover. Most findings trace back to the
reference's loop, which has 29 to 34 dB of gain and a 48 to 64 kHz crossover, so VREF follows the
rail while it moves. Each finding has a row or a run that covers it, and the rows that today's
circuit misses stand in signoff/pending with their figures until the reference and the comparator
are redrawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - VCCD and PD fall together 2 us into a PD pulse at ss with field 1.5. The VCCD sense resets
       PDH and FORCEH, so no hold runs. VREF restarts to 2.24 V, the first shunt comes 5.7 us
       later and the rail reaches 3.366 V.
     - moderate
     - The limiter protects itself when the logic supply is lost: a restart that does not pull VREF
       to the rail, and a hold from the rail side until the comparator is ready, where needed.
     - vccdloss testbench (host whose VCCD falls through 10 ohm in 100 ns): vccdloss_peak and
       vccdloss_recover at every corner, and again at field 1.5 (vccdloss_peak_field_high,
       vccdloss_recover_field_high). vccdloss_vref_undershoot.
   * - G2
     - Every restart pulls VREF towards the rail and back. After a 0.5 us PD at ss with field 1.5
       it peaks at 2.19 V and then reads 1.186 V (3.4 % low), and CMP trips inside the hysteresis
       band at a 2.88 V rail and holds GATE to 11.2 cycles. VREF peaks at 1.75 V on a 5 us ramp at
       ss and is 34 % high at 2.4 V on a 35 us ramp.
     - serious
     - Bound the reference's large-signal excursion and speed its restart through the amplifier's
       tail and start-up, not with a boost that undershoots.
     - startup_vref_fast_ramp. wake_short_pd and wake_short_pd_vref (0.5 us PD from 202.5 us,
       field 1.5) at every corner.
   * - G3
     - In regulation VREF moves 2.6 % (tt) to 4.0 % (ss, field 1.5) peak to peak with the rail,
       about -16 dB of supply rejection at the shunt frequency, so the dynamic upper trip sits 20
       to 135 mV above the static one. With the extracted comparator delay of 0.72 to 0.83 us the
       rail ripples 199 to 285 mV peak to peak against 105 mV of hysteresis.
     - serious
     - Supply rejection of the reference at the shunt frequency from a pre-regulated or cascoded
       supply for the core and amplifier (H2), and the comparator drawn with short inner wiring so
       that its extracted delay meets 0.3 us at tt and 0.5 us at ss.
     - reg_vref_ripple, reg_ripple_typ and reg_ripple on the reg testbench. The model bench's
       extracted delays: comparator_delay_extracted_typ, comparator_delay_fall_extracted_typ,
       comparator_delay_extracted and comparator_delay_fall_extracted.
   * - G4
     - The out_of_reach list of startup_vref_fast_ramp held sentences, for which signoff reports
       "there is no file", so the row was an error and not an out-of-reach item.
     - minor
     - Each entry is a file that records one attempt, with what was changed, its run and its
       figure.
     - signoff run.
   * - G5
     - The mirrors MN3/MN4 of the reference and M3/M4 of the comparator are drawn side by side,
       not common-centroid, and the segments of RC (61.5 um) differ from those of RA and RB
       (75.88 um).
     - minor
     - Mirrors split and interleaved. RA, RB and RC drawn from one unit length.
     - trip_sigma on the extraction.
   * - G6
     - Nothing measured the first overshoot from a cold start, since reg reads from 150 us.
     - minor
     - A row on the rail's peak over the whole cold start.
     - reg_cold_start_peak at every corner.
   * - G7
     - The design notes gave figures with no run (2.22 ohm at ss and 70 C, 2.92 to 3.13 V at 0
       and 70 C).
     - minor
     - Each figure names its run.
     - Design notes.

Review of the plan for later work
---------------------------------

The plan for the rebuilt reference, its trim and the drawn power path was read by arithmetic
alone. Each case below failed the plan as first written, the plan was fixed and no requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - A restart that meets the 3 % rows by dipping 2 to 3 % puts VREF at 1.20 to 1.21 V, below
       TAP (1.213 V at a 3.0 V rail with CMP low, 1.9 % margin, 1.3 % after a 3 sigma comparator
       offset). CMP rises, TAP jumps to 1.254 V and the shunt latches on at the power
       testbench's held rail, as the tail boost did.
     - serious
     - VREF at most 1 % below its final value once the comparator's clamps let go.
     - power_vref_undershoot, vccdloss_vref_undershoot and startup_vref_undershoot (35 us ramp on to
       a held 3.0 V) at every corner, with startup_false_shunt_to_3v on that ramp.
   * - H2
     - The reference's 6 uA budget (5.88 uA today) cannot hold the trim's 0.5 uA and a faster
       loop. 0.5 % of VREF ripple needs -28 to -29 dB at a 70 to 90 kHz shunt frequency, so the
       crossover would have to rise to 300 to 400 kHz at 2 to 4 uA more, and an RC supply filter
       lags the 100 us ramp by 0.34 V and needs about 260 pF.
     - serious
     - The rejection comes from a pre-regulated or cascoded supply for the core and amplifier,
       which is broadband within the current. The 6 uA row stands, and stays open with its figure
       if three recorded attempts show it cannot hold with the rejection.
     - bandgap_current (6 uA, tt). reg_vref_ripple.
   * - H3
     - A 1.2 mV trim step is 2.97 mV at the rail, so codes -16 to +15 reach +44.5 mV against 45 mV
       of 4 sigma at ff_70C, and a step cut from the PTAT current is 9 % smaller at 0 C. The trim
       target was unnamed.
     - moderate
     - Step about 1.4 mV (3.46 mV at the rail). The target is the untrimmed tt mean, and the
       residual is one step.
     - Trim range rows at every corner and the trim search rows, which come with the trim.
   * - H4
     - The 150 mV ripple budget at tt sums to 151 mV before the charging packet (107 mV of
       hysteresis, 15 mV of VREF at 0.5 %, 9 mV of overshoot, 20 mV of undershoot), about 175 mV
       with it, and about 210 mV at ff_70C.
     - moderate
     - Ripple budgets of 175 mV at tt_27C and 210 mV at every corner, with the VREF ripple row
       judging the reference's share.
     - reg_ripple_typ, reg_ripple and reg_vref_ripple.

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - LA and LB read -0.3 to VDD + 0.3 V; the testbench bridge swings them a diode drop
       past both rails. Wake times came from one unnamed PD timing.
     - minor
     - Level as one bridge-diode drop; PD timing named.
     - Datasheet.

State of each finding
---------------------

Figures from the whole run of df38bca (`signoff run signoff/anilimit.toml`, extracted core) and
`signoff run signoff/core.toml` on the same commit. Open rows stand in signoff/pending with these
figures.

.. list-table::
   :header-rows: 1
   :widths: 4 60 36

   * - #
     - State
     - Rows
   * - G1
     - The rail peaks at 3.30 V (ss_0C, field 1.5) and recovers at every corner once the
       rail check is gated from RT and the start-up stack is faster. VREF still undershoots 1.3
       to 6.1 % after the restart. No hold from the rail side was built.
     - vccdloss_peak, vccdloss_recover and their field 1.5 rows met;
       vccdloss_vref_undershoot open.
   * - G2
     - Open. The reference keeps its plain start-up, which pulls VREF towards the rail. One
       rebuild (tail boost, start-up ended by the mirror current) was drawn, latched the shunt
       on the extracted core and was taken back. The wake, start-up and power rows of the
       specification are met.
     - startup_vref_fast_ramp (out of reach, three records), wake_short_pd (ff_70C, 9.62
       cycles), wake_short_pd_vref (4.13 % at tt_27C) open.
   * - G3
     - Open. The cascoded rebuild gave 1.07 to 1.9 % of VREF ripple and was taken back with
       the rest of that rebuild. The comparator's gain path is hand-wired, 0.361 us at tt_27C on
       the extracted core, limited by the circuit (0.281 us with its wiring removed).
     - reg_vref_ripple (1.75 to 3.75 %), reg_ripple_typ (190.9 mV), reg_ripple (221.5 mV at
       ff_70C), comparator_delay_extracted_typ and its falling row open; the ss and ff delay rows
       met.
   * - G4
     - Done: each out_of_reach entry of startup_vref_fast_ramp is a file under doc/attempts.
     - signoff run reads the three files.
   * - G5
     - Done: MN3/MN4 and M3/M4 in halves about a common centre, RA, RB and RC from one
       25.3 um unit in two stacked common-centroid arrays.
     - core.toml passes (LVS, DRC); trip_sigma on the extraction met.
   * - G6
     - Done.
     - reg_cold_start_peak met, at most 3.151 V (ff_70C).
   * - G7
     - Done: each figure in the design notes names its run or was dropped.
     - Design notes.
   * - H1
     - Rows built. power_vref_undershoot is met at tt_27C and ss_0C and open at ff_70C
       (1.84 %); startup_false_shunt_to_3v met.
     - power_vref_undershoot, startup_vref_undershoot (1.88 % at ff_70C) and
       vccdloss_vref_undershoot open.
   * - H2
     - The 6 uA row stands and is met (5.96 uA at tt_27C). The pre-regulated or cascoded supply
       was tried once in the rebuild and not kept.
     - bandgap_current met; reg_vref_ripple open.
   * - H3
     - Done: about 3.77 mV per code at the rail at tt_27C (60.1 mV over 16 codes down, 56.6
       mV over 15 up); at least -54.6/+51.2 mV at ss_0C, trimmed sigma 1.21 mV, worst residual 0.56 step.
     - trim_range_down, trim_range_up, trim_monotonic, trim_search_sigma,
       trim_search_residual met.
   * - H4
     - Rows built.
     - reg_ripple_typ and reg_ripple open (above).
