sweep_line: whole circuit regulating from a cold start, coil retuned to the carrier
.include benches/pickup.inc
.include benches/logic.inc
.include spice/anilimit.spice

* CARRIER AND WINDOW
* drive is the field-1.0 amplitude at this carrier. The rail is judged from settle to the end of
* the run, and a low carrier needs a longer run to hold enough shunt periods.
.param carrier = 600k
.param drive = 6.2
.param settle = 150u
.param stop = 400u

* COIL AND RAIL
xpickup la lb vdd 0 pickup field={field} carrier={carrier} drive={drive}

* LOGIC INPUTS
xhost vccd clk rst_n host
xtrim trim4 trim3 trim2 trim1 trim0 trim_host level={vccd}
vpd pd_source 0 0
rpd pd_source pd 1k

xdut vdd 0 la lb vccd pd clk rst_n trim4 trim3 trim2 trim1 trim0 anilimit

* Carry the window into the measures, where parameters are not substituted.
vsettle settle_time 0 {settle}

.tran 10n {stop} 0 20n

.control
save v(vdd) v(xdut.gate) v(settle_time)
run
let from = v(settle_time)[0]

* RAIL AFTER SETTLING
meas tran rail_min_v min v(vdd) from=$&from
meas tran rail_max_v max v(vdd) from=$&from
let ripple_mv = (rail_max_v - rail_min_v) * 1e3

* SHUNT PERIOD
* Mean time between GATE rises in the window. With fewer than two rises no period is printed.
let rises = 0
let first_rise = 0
let last_rise = 0
let index = 1
let searching = 1
while searching
  let t_rise = 0
  meas tran t_rise when v(xdut.gate)=1.2 rise=$&index from=$&from
  if t_rise > from
    if rises = 0
      let first_rise = t_rise
    end
    let last_rise = t_rise
    let rises = rises + 1
    let index = index + 1
  else
    let searching = 0
  end
  if index > 5000
    let searching = 0
  end
end

echo "ripple_mv = $&ripple_mv"
echo "shunt_rises = $&rises"
if rises > 1
  let shunt_period_us = (last_rise - first_rise) / (rises - 1) * 1e6
  echo "shunt_period_us = $&shunt_period_us"
end
.endc
.end
