# Fast-ramp reference, attempt 1: tail boost

On a 35 us ramp from 0 to 2.6 V the reference read 21 % (tt_27C) to 34 % (ss_0C) high at the 2.4 V crossing. TAIL of the amplifier carries the gate and well capacitance of the 720/3.6 um input pair, about 6 pF, and MP5's 0.5 uA takes about 10 us to charge it. Until then the pair is off and the second stage holds VREF near 1.5 V.

## Change

A boost was added to the reference's netlist on the extracted core. MN33 senses the missing pair current at D1 against a pull-up MP32, and while the pair carries nothing MP38 charges TAIL through an inverter (MN35, MP36). MN34 and MP37 hold it off in power-down.

## Run

The startup testbench at ramp=35u (`signoff sim signoff/anilimit.toml startup --at ramp=35u`) at tt_27C, ss_0C and ff_70C, a netlist trial on the extracted core with the boost added by hand, before it was drawn (commit ad116ac draws it).

## Result

| Corner | vref_err_pct |
|---|---|
| tt_27C | 1.0 |
| ss_0C | 5.5 |
| ff_70C | 1.1 |

The row's 3 % is met at tt_27C and ff_70C, not at ss_0C. There the loop can close only once the rail passes about 2.0 V, since TAIL needs a VBE and a pair VSG (about 1.7 V) plus MP5's headroom, and a 35 us ramp leaves about 5 us from there to the 2.4 V crossing.
