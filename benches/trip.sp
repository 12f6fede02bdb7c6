trip: core and buffer, rail swept through both trips
.include spice/core.spice

* RAIL
* Start-up ramp and settling, then 2.6 -> 3.4 -> 2.6 V at 1 V/ms through 1 ohm.
vrail rail_source 0 pwl(0 0 20u 2.6 70u 2.6 870u 3.4 1670u 2.6)
rrail rail_source vdd 1
crail vdd 0 1u

* TRIM
* Code 0: T4 to T0 at 0 V through 1 kohm.
vtrim trim_source 0 0
rtrim4 trim_source t4 1k
rtrim3 trim_source t3 1k
rtrim2 trim_source t2 1k
rtrim1 trim_source t1 1k
rtrim0 trim_source t0 1k

* DEVICE UNDER TEST
* The buffer drives the real switch gates; the coil terminals sit on the rail through 1 kohm.
xcore vdd 0 0 cmp t4 t3 t2 t1 t0 core
xbuffer vdd 0 cmp 0 gate buffer
xswitch la lb gate 0 switch
rla la vdd 1k
rlb lb vdd 1k

.save v(vdd) v(cmp)
.tran 0.2u 1670u 0 1u

* TRIPS
.meas tran upper_v find v(vdd) when v(cmp)=1.5 rise=1 from=70u
.meas tran lower_v find v(vdd) when v(cmp)=1.5 fall=1 from=870u
.meas tran hyst_mv param='(upper_v - lower_v) * 1000'
.end
