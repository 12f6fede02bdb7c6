wake: power-down for 20 us during regulation, then release
.include benches/pickup.inc
.include benches/logic.inc
.include spice/anilimit.spice

* PD PULSE
* Start and width of the PD pulse; both edges fall half-way between clock edges.
.param pd_start = 200.5u
.param pd_width = 20u

* COIL AND RAIL
xpickup la lb vdd 0 pickup field={field}

* LOGIC INPUTS
xhost vccd clk rst_n host
xtrim trim4 trim3 trim2 trim1 trim0 trim_host level={vccd}
vpd pd_source 0 pwl(0 0 {pd_start} 0 {pd_start + 5n} {vccd} {pd_start + pd_width} {vccd} {pd_start + pd_width + 5n} 0)
rpd pd_source pd 1k

* Carry the PD edges into the measures, where parameters are not substituted.
vstart start_time 0 {pd_start}
vrelease release_time 0 {pd_start + pd_width}

xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit

.tran 10n {pd_start + pd_width + 120u} 0 20n

.control
save v(vdd) v(xdut.gate) v(xdut.xcore.vref) v(xdut.xcore.xcomparator_bok) v(xdut.xcore.xcomparator_rv) v(start_time) v(release_time)
run
write wake.raw
let pd_begin = v(start_time)[0]
let release = v(release_time)[0]
let late = release + 0.5e-6

* LAST EXCURSION OUT OF 2.70 TO 3.35 V
let t_low = 0
let t_high = 0
meas tran t_low when v(vdd)=2.70 cross=last from=$&release
meas tran t_high when v(vdd)=3.35 cross=last from=$&release
let t_back = release
if t_low > t_back
  let t_back = t_low
end
if t_high > t_back
  let t_back = t_high
end
let recover_us = (t_back - release) * 1e6
let last = length(v(vdd)) - 1
let rail_end = v(vdd)[last]
if rail_end < 2.70
  let recover_us = 1000
end
if rail_end > 3.35
  let recover_us = 1000
end

* SHUNT RELEASE
* The sequencer must let GATE fall 8 to 9.5 clock cycles after PD.
let t_release = 0
meas tran t_release when v(xdut.gate)=1.2 fall=1 from=$&late
let hold_cycles = (t_release - release) / 1e-6
if hold_cycles < 8
  let recover_us = 1000
end
if hold_cycles > 9.5
  let recover_us = 1000
end

* REFERENCE AT THE SHUNT RELEASE
* Against its mean over the last 20 us, when the loop regulates again.
let vref_err_pct = 100
let end_from = release + 100e-6
let end_to = release + 120e-6
meas tran vref_final avg v(xdut.xcore.vref) from=$&end_from to=$&end_to
if t_release > release
  meas tran vref_at_fall find v(xdut.xcore.vref) at=$&t_release
  let vref_err_pct = abs(vref_at_fall / vref_final - 1) * 100
end

* COMPARATOR READY AT THE SHUNT RELEASE
* The comparator is ready once BOK and RV, the gates of its clamps MC and MC2, both stay above 90 %
* of the rail, where the clamps are off and CMP is free to rise. A short PD can leave BOK high
* throughout, and then it is ready from the start of PD. Net names are those of the extracted core.
let held = (v(xdut.xcore.xcomparator_bok) lt 0.9 * v(vdd)) + (v(xdut.xcore.xcomparator_rv) lt 0.9 * v(vdd))
let not_ready = (held gt 0) * (time gt pd_begin) * time
let t_ready = vecmax(not_ready)
if t_ready < pd_begin
  let t_ready = pd_begin
end
let cmp_ready_us = -1000
if t_release > release
  let cmp_ready_us = (t_release - t_ready) * 1e6
end

* RAIL AFTER THE SHUNT RELEASE
let rail_min_after_v = 0
let rail_max_after_v = 10
if t_release > release
  meas tran rail_min_after_v min v(vdd) from=$&t_release
  meas tran rail_max_after_v max v(vdd) from=$&t_release
end
meas tran rail_min_pd_v min v(vdd) from=$&release

* SHUNT SWITCHING AFTER RELEASE
* Each rise of GATE must come with the rail above the lowest rail seen at a
* regulating fall (the first fall is the release itself).
let lowest_fall = 10
let index = 2
let rises_after = 0
let falls_after = 0
while index <= 60
  let t_fall = 0
  meas tran t_fall when v(xdut.gate)=1.2 fall=$&index from=$&late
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
  meas tran t_rise when v(xdut.gate)=1.2 rise=$&index from=$&t_release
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

echo "hold_cycles = $&hold_cycles"
echo "recover_us = $&recover_us"
echo "vref_err_pct = $&vref_err_pct"
echo "cmp_ready_us = $&cmp_ready_us"
echo "rail_min_after_v = $&rail_min_after_v"
echo "rail_max_after_v = $&rail_max_after_v"
let ready_after_us = (t_ready - release) * 1e6
echo "ready_after_us = $&ready_after_us"
.endc
.end
