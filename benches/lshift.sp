* lshift: delay, static current, cold start and loss of VCCD

* DELAY AND STATIC CURRENT
Vdd1 vdd1 0 {vdd}
Vccd1 vccd1 0 {vccd}
Vin1 in1 0 pwl(0 0 20u 0 20.005u {vccd} 40u {vccd} 40.005u 0)
Rin1 in1 a1 1k
X1 vdd1 0 vccd1 a1 y1 lshift
C1 y1 0 100f

* COLD START, VCCD AND A ABSENT
Vdd2 vdd2 0 pwl(0 0 100u {vdd})
X2 vdd2 0 0 0 y2 lshift
C2 y2 0 100f

* VCCD LOST WITH Y HIGH, RAIL HELD
Vdd3 vdd3 0 {vdd}
Vccd3 vccd3 0 pwl(0 {vccd} 20u {vccd} 30u 0)
Vin3 in3 0 pwl(0 0 5u 0 5.005u {vccd} 20u {vccd} 30u 0)
Rin3 in3 a3 1k
X3 vdd3 0 vccd3 a3 y3 lshift
C3 y3 0 100f

* VCCD LOST WITH Y HIGH, RAIL AT 1.5 V
Vdd4 vdd4 0 1.5
Vccd4 vccd4 0 pwl(0 {vccd} 20u {vccd} 30u 0)
Vin4 in4 0 pwl(0 0 5u 0 5.005u {vccd} 20u {vccd} 30u 0)
Rin4 in4 a4 1k
X4 vdd4 0 vccd4 a4 y4 lshift
C4 y4 0 100f

.tran 2n 110u

* DELAY
.meas tran delay_rise trig v(in1) val={vccd/2} rise=1 targ v(y1) val={vdd/2} rise=1
.meas tran delay_fall trig v(in1) val={vccd/2} fall=1 targ v(y1) val={vdd/2} fall=1
.meas tran delay_rise_ns param='delay_rise * 1e9'
.meas tran delay_fall_ns param='delay_fall * 1e9'

* STATIC CURRENT, Y LOW AND Y HIGH
.meas tran idd_low avg i(Vdd1) from=10u to=19u
.meas tran idd_high avg i(Vdd1) from=30u to=39u
.meas tran idd_low_na param='-idd_low * 1e9'
.meas tran idd_high_na param='-idd_high * 1e9'
.meas tran static_na param='max(-idd_low, -idd_high) * 1e9'

* COLD START
.meas tran y_cold find v(y2) at=105u
.meas tran y_cold_pct param='y_cold / vdd * 100'
.meas tran y_cold_peak max v(y2) from=1u to=105u
.meas tran y_cold_peak_pct param='y_cold_peak / vdd * 100'

* VCCD LOST
* A latch that never reached Y = 1 reads 100%, so the case cannot pass vacuously.
* The ramp starts at 20 us and ends at 30 us, and Y is read 20 us after its end.
.meas tran y_set find v(y3) at=19u
.meas tran y_set_pct param='y_set / vdd * 100'
.meas tran y_lost find v(y3) at=50u
.meas tran y_lost_pct param='y_set_pct < 90 ? 100 : y_lost / vdd * 100'
.meas tran y_reset when v(y3)={vdd/2} fall=1
.meas tran y_reset_us param='(y_reset - 20u) * 1e6'

.meas tran y_set_low find v(y4) at=19u
.meas tran y_set_low_pct param='y_set_low / 1.5 * 100'
.meas tran y_lost_low find v(y4) at=50u
.meas tran y_lost_low_pct param='y_set_low_pct < 90 ? 100 : y_lost_low / 1.5 * 100'
.meas tran y_reset_low when v(y4)=0.75 fall=1
.meas tran y_reset_low_us param='(y_reset_low - 20u) * 1e6'

.end
