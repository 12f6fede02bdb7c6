power: active static power at 3.0 V with the rail below trip
.include benches/logic.inc
.include spice/anilimit.spice

* RAIL
vrail vdd 0 pwl(0 0 20u 3.0)

* LOGIC INPUTS
xhost vccd clk rst_n host
xtrim trim4 trim3 trim2 trim1 trim0 trim_host level={vccd}
vpd pd_source 0 0
rpd pd_source pd 1k

xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit
rla la 0 1g
rlb lb 0 1g

.save v(vdd) v(xdut.gate) i(vrail)
.tran 0.1u 100u 0 0.5u

* STATIC POWER
* GATE must stay low; a shunt that turns on voids the figure.
.meas tran gate_max_v max v(xdut.gate) from=20u to=100u
.meas tran rail_current avg i(vrail) from=80u to=100u
.meas tran active_uw param='gate_max_v > 0.5 ? 1e6 : -rail_current * 3.0e6'
.end
