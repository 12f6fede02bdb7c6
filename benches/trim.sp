trim: upper trip at the rail over eleven trim codes, whole limiter with its level shifters
.include benches/logic.inc
.include spice/anilimit.spice

* RAIL
* 0 -> 2.85 V in 20 us, then a sawtooth from 80 us: 2.85 -> 3.2 V at 1 V/ms through 1 ohm,
* back to 2.85 V in 35 us and held for 15 us, every 400 us. Each rise crosses the upper trip of
* every code at every corner, and each fall passes below every lower trip.
vstart rail_base 0 pwl(0 0 20u 2.85)
vsaw rail_source rail_base pulse(0 0.35 80u 350u 35u 0 400u)
rrail rail_source vdd 1
crail vdd 0 1u

* LOGIC INPUTS
* VCCD is on so that the code reaches the core. PD, CLK and RST_N stay low, which keeps the
* sequencer cleared and idle.
vvccd vccd 0 {vccd}
rpd pd 0 1k
rclk clk 0 1k
rrst rst_n 0 1k

* TRIM CODES
* One code for each rise, changed 10 us before it while CMP is low. In order the codes are -16, -8,
* -4, -2, -1, 0, 1, 2, 4, 8 and 15, that is TRIM[4:0] = 10000, 11000, 11100, 11110, 11111, 00000,
* 00001, 00010, 00100, 01000 and 01111. Only the lowest, middle and highest codes would miss most
* swapped bits.
vtrim4 trim4_source 0 pwl(0 {vccd} 2070u {vccd} 2070.005u 0)
vtrim3 trim3_source 0 pwl(0 0 470u 0 470.005u {vccd} 2070u {vccd} 2070.005u 0 3670u 0 3670.005u {vccd})
vtrim2 trim2_source 0 pwl(0 0 870u 0 870.005u {vccd} 2070u {vccd} 2070.005u 0 3270u 0 3270.005u {vccd}
+ 3670u {vccd} 3670.005u 0 4070u 0 4070.005u {vccd})
vtrim1 trim1_source 0 pwl(0 0 1270u 0 1270.005u {vccd} 2070u {vccd} 2070.005u 0 2870u 0 2870.005u {vccd}
+ 3270u {vccd} 3270.005u 0 4070u 0 4070.005u {vccd})
vtrim0 trim0_source 0 pwl(0 0 1670u 0 1670.005u {vccd} 2070u {vccd} 2070.005u 0 2470u 0 2470.005u {vccd}
+ 2870u {vccd} 2870.005u 0 4070u 0 4070.005u {vccd})
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k

* DEVICE UNDER TEST
* The coil terminals sit on the rail through 1 kohm, as in the trip testbench.
xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit
rla la vdd 1k
rlb lb vdd 1k

.save v(vdd) v(xdut.cmp)
.tran 0.2u 4430u 0 1u

* UPPER TRIP AT EACH CODE
.meas tran upper_m16_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=80u to=430u
.meas tran upper_m8_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=480u to=830u
.meas tran upper_m4_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=880u to=1230u
.meas tran upper_m2_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=1280u to=1630u
.meas tran upper_m1_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=1680u to=2030u
.meas tran upper_0_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=2080u to=2430u
.meas tran upper_p1_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=2480u to=2830u
.meas tran upper_p2_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=2880u to=3230u
.meas tran upper_p4_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=3280u to=3630u
.meas tran upper_p8_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=3680u to=4030u
.meas tran upper_p15_v find v(vdd) when v(xdut.cmp)=1.5 rise=1 from=4080u to=4430u

* RANGE AND MONOTONICITY
* nonmonotonic counts the codes whose trip is not above the trip of the code before.
.meas tran range_down_mv param='(upper_0_v - upper_m16_v) * 1e3'
.meas tran range_up_mv param='(upper_p15_v - upper_0_v) * 1e3'
.meas tran step_mv param='(upper_p15_v - upper_m16_v) / 31 * 1e3'
.meas tran nonmonotonic param='(upper_m8_v > upper_m16_v ? 0 : 1) + (upper_m4_v > upper_m8_v ? 0 : 1)
+ + (upper_m2_v > upper_m4_v ? 0 : 1) + (upper_m1_v > upper_m2_v ? 0 : 1) + (upper_0_v > upper_m1_v ? 0 : 1)
+ + (upper_p1_v > upper_0_v ? 0 : 1) + (upper_p2_v > upper_p1_v ? 0 : 1) + (upper_p4_v > upper_p2_v ? 0 : 1)
+ + (upper_p8_v > upper_p4_v ? 0 : 1) + (upper_p15_v > upper_p8_v ? 0 : 1)'
.end
