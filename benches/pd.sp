pd: rail current in power-down, rail held at 3.3 V, coil terminals open
.include benches/logic.inc
.include spice/anilimit.spice

* RAIL
vrail vdd 0 pwl(0 0 10u 3.3)

* LOGIC INPUTS
xhost vccd clk rst_n host
xtrim trim4 trim3 trim2 trim1 trim0 trim_host level={vccd}
vpd pd_source 0 {vccd}
rpd pd_source pd 1k

xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit
rla la 0 1g
rlb lb 0 1g

.save v(vdd) i(vrail)
.tran 0.1u 100u 0 0.5u
.meas tran rail_current avg i(vrail) from=80u to=100u
.meas tran rail_a param='-rail_current'
.end
