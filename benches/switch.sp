* switch: on-resistance and gate charge of the coil shunts at a 2.7 V gate

Vss vss 0 0
Vgate gate 0 pwl(0 0 100n 0 200n 2.7)
Ila 0 la pwl(0 0 1u 0 1.1u 10m 3u 10m 3.1u 100m)
Ilb 0 lb pwl(0 0 1u 0 1.1u 10m 3u 10m 3.1u 100m)

Xdut la lb gate vss switch

* OFF STATE AT THE ENDS OF THE COIL SWING
Vneg la2 0 -0.3
Vpos lb2 0 {vdd + 0.3}
Xoff la2 lb2 0 0 switch

.tran 1n 4u

* GATE CHARGE
.meas tran qgate integ i(Vgate) from=50n to=900n
.meas tran cgate_pf param='-qgate / 2.7 * 1e12'

* ON-RESISTANCE
.meas tran vla find v(la) at=2.9u
.meas tran vlb find v(lb) at=2.9u
.meas tran ron_la_ohm param='vla / 10m'
.meas tran ron_lb_ohm param='vlb / 10m'
.meas tran vla_peak find v(la) at=3.9u
.meas tran ron_peak_ohm param='vla_peak / 100m'

* OFF CURRENTS
.meas tran ineg avg i(Vneg) from=3u to=4u
.meas tran ipos avg i(Vpos) from=3u to=4u
.meas tran ioff_neg_ua param='ineg * 1e6'
.meas tran ioff_pos_ua param='-ipos * 1e6'

.end
