wake: power-down for 20 us during regulation, then release
.include benches/pickup.inc
.include benches/logic.inc
.include spice/anilimit.spice

* COIL AND RAIL
xpickup la lb vdd 0 pickup field={field}

* LOGIC INPUTS
* PD is high from 200.5 to 220.5 us, half-way between clock edges.
xhost vccd clk rst_n host
vpd pd_source 0 pwl(0 0 200.5u 0 200.505u {vccd} 220.5u {vccd} 220.505u 0)
rpd pd_source pd 1k

xdut vdd 0 la lb vccd pd clk rst_n anilimit

.control
save v(vdd) v(xdut.gate)
tran 10n 340.5u 0 20n
let release = 220.5e-6

* LAST EXCURSION OUT OF 2.70 TO 3.35 V
let t_low = 0
let t_high = 0
meas tran t_low when v(vdd)=2.70 cross=last from=220.5u
meas tran t_high when v(vdd)=3.35 cross=last from=220.5u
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
meas tran t_release when v(xdut.gate)=1.2 fall=1 from=221u
let hold_cycles = (t_release - release) / 1e-6
if hold_cycles < 8
  let recover_us = 1000
end
if hold_cycles > 9.5
  let recover_us = 1000
end

* SHUNT SWITCHING AFTER RELEASE
* Each rise of GATE must come with the rail above the lowest rail seen at a
* regulating fall (the first fall is the release itself).
let lowest_fall = 10
let index = 2
let rises_after = 0
let falls_after = 0
while index <= 60
  let t_fall = 0
  meas tran t_fall when v(xdut.gate)=1.2 fall=$&index from=221u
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
.endc
.end
