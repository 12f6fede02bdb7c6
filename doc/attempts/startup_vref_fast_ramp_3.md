# Fast-ramp reference, attempt 3: boost drawn and extracted

The boost of attempt 2 (MP38 4/1 um) was drawn into the reference's layout (commit ad116ac) and judged on the extraction.

## Change

With the drawn wiring the 0.42/20 um pull-ups on K and KB slowed the boost's release so much that MP38 stayed on about 3 us too long, drove TAIL to the rail and pushed VREF to 2.1 V (25 % at ss_0C). The pull-ups became 0.42/4 um with a 0.42/1 um sense device, so the boost releases within about 1 us. The sense branch draws about 30 nA, and the reference drew 5.93 uA at tt_27C.

## Runs

- `signoff sim signoff/anilimit.toml startup --at ramp=35u` on the extracted core of ad116ac at tt_27C, ss_0C and ff_70C.
- `make crossings` on 9bbc5a5, whose tables commit 43fe1ad took into Crossings.

## Result

| Corner | vref_err_pct |
|---|---|
| tt_27C | 1.0 |
| ss_0C | 5.2 |
| ff_70C | 1.0 |

The crossing runs then found the boost's cost. With the loop closed early VREF undershot to 1.17 V just after the power testbench's 20 us ramp to 3.0 V, below TAP (1.21 V with CMP low). The comparator tripped inside the hysteresis band and held the shunt on at the held 3.0 V rail, so GATE read 3 V and the power figure was voided (active_uw = 1e+06) in every crossing case. Pulling VREF high until the ramp ends is what had kept the comparator from tripping early. The boost was removed (commit faf52fa), and the row stays open with 33.7 % at ss_0C.
