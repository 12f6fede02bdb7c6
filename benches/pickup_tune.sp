pickup_tune: bridge current into a 3.0 V rail with no limiter
.include benches/pickup.inc

xpickup la lb vdd 0 pickup field=1.0 rload=1g
vrail vdd 0 3.0

.save i(vrail)
.tran 20n 300u 0 20n
.meas tran bridge_current avg i(vrail) from=200u to=300u
.meas tran bridge_ma param='bridge_current * 1e3'
.end
