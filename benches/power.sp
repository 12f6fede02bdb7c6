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

.tran 0.1u 100u 0 0.5u

.control
save v(vdd) v(xdut.gate) i(vrail) v(xdut.xcore.vref) v(xdut.xcore.xcomparator_bok) v(xdut.xcore.xcomparator_rv)
run
write power.raw
let last = length(v(vdd)) - 1
let end = time[last]

* STATIC POWER
* GATE must stay low; a shunt that turns on voids the figure.
meas tran gate_max_v max v(xdut.gate) from=20u to=100u
meas tran rail_current avg i(vrail) from=80u to=100u
let active_uw = -rail_current * 3.0e6
if gate_max_v > 0.5
  let active_uw = 1e6
end
echo "active_uw = $&active_uw"

* REFERENCE ONCE THE COMPARATOR'S CLAMPS LET GO
* The clamps let go once BOK and RV both stay above 90 % of the rail, as in the wake testbench.
* The figure is 100 when they still hold within 10 us of the end, or when the final value
* shows a reference that never started.
let held = (v(xdut.xcore.xcomparator_bok) lt 0.9 * v(vdd)) + (v(xdut.xcore.xcomparator_rv) lt 0.9 * v(vdd))
let t_ready = vecmax((held gt 0) * time)
let vref_final = v(xdut.xcore.vref)[last]
let after_ready = time ge t_ready
let vref_low = vecmin(v(xdut.xcore.vref) + (1 - after_ready) * 10)
let vref_under_pct = 100
if vref_final > 1.12
  if vref_final < 1.31
    let vref_under_pct = (vref_final - vref_low) / vref_final * 100
    if vref_under_pct < 0
      let vref_under_pct = 0
    end
  end
end
if t_ready > end - 10e-6
  let vref_under_pct = 100
end
echo "vref_under_pct = $&vref_under_pct"
.endc
.end
