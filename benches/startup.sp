startup: rail ramp from zero with the logic supply absent
.include benches/logic.inc
.include spice/anilimit.spice

* RAIL
* 0 -> 2.6 V in {ramp} through 1 ohm, on at the same slope to {rail_top}, then held for 100 us.
.param ramp = 100u
.param rail_top = 2.6
vrail rail_source 0 pwl(0 0 {ramp * rail_top / 2.6} {rail_top})
rrail rail_source vdd 1
crail vdd 0 1u

* Carries the end of the run into the measures, where parameters are not substituted.
vend end_time 0 {ramp * rail_top / 2.6 + 100u}

* LOGIC INPUTS
* VCCD, PD, CLK, RST_N and TRIM[4:0] all stay at 0.
rvccd vccd 0 1k
rpd pd 0 1k
rclk clk 0 1k
rrst rst_n 0 1k
xtrim trim4 trim3 trim2 trim1 trim0 trim_host level=0

* The coil terminals sit on the rail through 1 kohm, so a false shunt draws current.
xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit
rla la vdd 1k
rlb lb vdd 1k

.tran 0.1u {ramp * rail_top / 2.6 + 100u} 0 0.5u

.control
save v(vdd) v(xdut.gate) v(xdut.xcore.vref) v(xdut.xcore.xcomparator_bok) v(xdut.xcore.xcomparator_rv) v(end_time)
run
write startup.raw
let end = v(end_time)[0] - 10e-9

* FALSE SHUNT
meas tran gate_max_v max v(xdut.gate)

* REFERENCE FROM THE 2.4 V CROSSING ON
* The error is 100 when the final value shows a reference that never started.
let t_valid = end
meas tran t_valid when v(vdd)=2.4 rise=1
meas tran vref_end find v(xdut.xcore.vref) at=$&end
meas tran vref_max max v(xdut.xcore.vref) from=$&t_valid to=$&end
meas tran vref_min min v(xdut.xcore.vref) from=$&t_valid to=$&end
let vref_err_pct = 100
if vref_end > 1.12
  if vref_end < 1.31
    let above = (vref_max - vref_end) / vref_end * 100
    let below = (vref_end - vref_min) / vref_end * 100
    let vref_err_pct = above
    if below > above
      let vref_err_pct = below
    end
  end
end
echo "vref_err_pct = $&vref_err_pct"

* REFERENCE ONCE THE COMPARATOR'S CLAMPS LET GO
* The clamps let go once BOK and RV both stay above 90 % of the rail, as in the wake testbench.
* The figure is 100 when they still hold within 10 us of the end, or when the final value
* shows a reference that never started.
let held = (v(xdut.xcore.xcomparator_bok) lt 0.9 * v(vdd)) + (v(xdut.xcore.xcomparator_rv) lt 0.9 * v(vdd))
let t_ready = vecmax((held gt 0) * time)
let after_ready = time ge t_ready
let vref_low = vecmin(v(xdut.xcore.vref) + (1 - after_ready) * 10)
let vref_under_pct = 100
if vref_end > 1.12
  if vref_end < 1.31
    let vref_under_pct = (vref_end - vref_low) / vref_end * 100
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
