sweep_line_tune: bridge current into a 3.0 V rail with no limiter, coil retuned to the carrier
.include benches/pickup.inc

* CARRIER
* The run and its window scale with the carrier period, so 600 kHz gives the 300 us run of pickup_tune.
.param carrier = 600k
.param drive = 6.2

xpickup la lb vdd 0 pickup field=1.0 rload=1g carrier={carrier} drive={drive}
vrail vdd 0 3.0

* Carry the period into the measures, where parameters are not substituted.
vperiod carrier_period 0 {1 / carrier}

.tran {12n * 1e6 / carrier} {180 / carrier} 0 {12n * 1e6 / carrier}

.control
save i(vrail) v(carrier_period)
run
let period = v(carrier_period)[0]
let from = 120 * period
let to = 180 * period
meas tran bridge_current avg i(vrail) from=$&from to=$&to
let bridge_ma = bridge_current * 1e3
echo "bridge_ma = $&bridge_ma"
.endc
.end
