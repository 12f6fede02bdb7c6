# Fast-ramp reference, attempt 2: stronger boost device

The first boost met 3 % at tt_27C and ff_70C but read 5.5 % at ss_0C, where the loop closes late in the ramp. We tried to close it sooner with a stronger charge into TAIL.

## Change

MP38 of the tail boost was made stronger in the netlist, keeping the 0.42/20 um pull-ups on K and KB. The boost's own devices had no drawn wiring yet. Two sizes were tried: 1/1 um and 4/1 um.

## Run

The startup testbench at ramp=35u (`signoff sim signoff/anilimit.toml startup --at ramp=35u`), netlist trials on the extracted core with the boost added by hand, before commit ad116ac drew it.

## Result

| Boost device | vref_err_pct at ss_0C |
|---|---|
| MP38 1/1 um | 3.8 |
| MP38 4/1 um | 3.1 |

The trials read 1.3 % at tt_27C and 1.1 % at ff_70C.

Neither size reaches 3 % at ss_0C. VREF is still recovering from its undershoot at the 2.4 V crossing, because the loop cannot close below a 2.0 V rail whatever the boost.
