vccdloss: logic supply and PD lost together during power-down in regulation
.include benches/pickup.inc
.include benches/logic.inc
.include spice/anilimit.spice

* PD AND SUPPLY LOSS
* PD rises half-way between clock edges, and VCCD and PD start to fall 2 us later.
.param pd_start = 200.5u
.param cut = 202.5u

* COIL AND RAIL
xpickup la lb vdd 0 pickup field={field}

* LOGIC INPUTS
xhost vccd clk rst_n pd host_lost pd_start={pd_start} cut={cut}

* Carry the PD and loss instants into the measures, where parameters are not substituted.
vstart start_time 0 {pd_start}
vloss loss_time 0 {cut}

xtrim trim4 trim3 trim2 trim1 trim0 trim_host level={vccd}
xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit

.tran 10n {cut + 120u} 0 20n

.control
save v(vdd) v(xdut.gate) v(xdut.xcore.vref) v(xdut.xcore.xcomparator_bok) v(xdut.xcore.xcomparator_rv) v(start_time) v(loss_time)
run
write vccdloss.raw
let pd_begin = v(start_time)[0]
let loss = v(loss_time)[0]
let last = length(v(vdd)) - 1
let end = time[last]

* RAIL PEAK AFTER THE LOSS
meas tran rail_peak_v max v(vdd) from=$&loss

* LAST EXCURSION OUT OF 2.70 TO 3.35 V
let t_low = 0
let t_high = 0
meas tran t_low when v(vdd)=2.70 cross=last from=$&loss
meas tran t_high when v(vdd)=3.35 cross=last from=$&loss
let t_back = loss
if t_low > t_back
  let t_back = t_low
end
if t_high > t_back
  let t_back = t_high
end
let recover_us = (t_back - loss) * 1e6
let rail_end = v(vdd)[last]
if rail_end < 2.70
  let recover_us = 1000
end
if rail_end > 3.35
  let recover_us = 1000
end

* FORCED RELEASE
* No hold runs without VCCD, so the first GATE fall after the loss is the release.
let t_release = 0
meas tran t_release when v(xdut.gate)=1.2 fall=1 from=$&loss
if t_release <= loss
  let recover_us = 1000
end

* SHUNT SWITCHING AFTER THE LOSS
* Each rise of GATE must come with the rail above the lowest rail seen at a
* regulating fall, the falls after the release.
let lowest_fall = 10
let index = 2
let rises_after = 0
let falls_after = 0
while index <= 60
  let t_fall = 0
  meas tran t_fall when v(xdut.gate)=1.2 fall=$&index from=$&loss
  if t_fall > t_release
    meas tran rail_at_fall find v(vdd) at=$&t_fall
    if rail_at_fall < lowest_fall
      let lowest_fall = rail_at_fall
    end
    if t_fall > t_back
      let falls_after = falls_after + 1
    end
  end
  let index = index + 1
end
let index = 1
while index <= 60
  let t_rise = 0
  meas tran t_rise when v(xdut.gate)=1.2 rise=$&index from=$&loss
  if t_rise > t_release
    meas tran rail_at_rise find v(vdd) at=$&t_rise
    if rail_at_rise < lowest_fall
      let recover_us = 1000
    end
    if t_rise > t_back
      let rises_after = rises_after + 1
    end
  end
  let index = index + 1
end
if rises_after < 2
  let recover_us = 1000
end
if falls_after < 2
  let recover_us = 1000
end

* REFERENCE ONCE THE COMPARATOR'S CLAMPS LET GO
* The clamps let go once BOK and RV both stay above 90 % of the rail, as in the wake testbench.
* The figure is 100 when they still hold within 10 us of the end, or when the final value
* shows a reference that never started.
let held = (v(xdut.xcore.xcomparator_bok) lt 0.9 * v(vdd)) + (v(xdut.xcore.xcomparator_rv) lt 0.9 * v(vdd))
let not_ready = (held gt 0) * (time gt pd_begin) * time
let t_ready = vecmax(not_ready)
if t_ready < pd_begin
  let t_ready = pd_begin
end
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
let ready_after_us = (t_ready - loss) * 1e6

echo "rail_peak_v = $&rail_peak_v"
echo "recover_us = $&recover_us"
echo "vref_under_pct = $&vref_under_pct"
echo "ready_after_us = $&ready_after_us"
.endc
.end
