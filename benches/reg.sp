reg: whole circuit regulating the rail from a cold start
.include benches/pickup.inc
.include benches/logic.inc
.include spice/anilimit.spice

* COIL AND RAIL
xpickup la lb vdd 0 pickup field={field}

* LOGIC INPUTS
xhost vccd clk rst_n host
xtrim trim4 trim3 trim2 trim1 trim0 trim_host level={vccd}
vpd pd_source 0 0
rpd pd_source pd 1k

xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit

.save v(vdd) v(xdut.xcore.vref)
.tran 10n 400u 0 20n

* RAIL AFTER SETTLING
.meas tran rail_min_v min v(vdd) from=150u to=400u
.meas tran rail_max_v max v(vdd) from=150u to=400u
.meas tran rail_ripple_mv param='(rail_max_v - rail_min_v) * 1000'

* FIRST OVERSHOOT FROM THE COLD START
.meas tran rail_peak_v max v(vdd)

* REFERENCE RIPPLE
.meas tran vref_max max v(xdut.xcore.vref) from=150u to=400u
.meas tran vref_min min v(xdut.xcore.vref) from=150u to=400u
.meas tran vref_mean avg v(xdut.xcore.vref) from=150u to=400u
.meas tran vref_ripple_pct param='(vref_max - vref_min) / vref_mean * 100'
.end
