startup: rail ramp from zero with the logic supply absent
.include benches/logic.inc
.include spice/anilimit.spice

* RAIL
* 0 -> 2.6 V in {ramp} through 1 ohm, then held for 100 us.
.param ramp = 100u
vrail rail_source 0 pwl(0 0 {ramp} 2.6)
rrail rail_source vdd 1
crail vdd 0 1u

* Carries the end of the run into the measures, where parameters are not substituted.
vend end_time 0 {ramp + 100u}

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

.tran 0.1u {ramp + 100u} 0 0.5u

.control
save v(vdd) v(xdut.gate) v(xdut.xcore.vref) v(end_time)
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
.endc
.end
