* buffer: GATE drive into both switches

Vdd vdd 0 {vdd}
Vcmp vcmp 0 {vdd}
Vload vload 0 {vdd}

* CMP SOURCE
* A push-pull inverter of the comparator's strength (pfet 1/0.5, nfet 0.42/0.5) on its own supply.
Vpre pre 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 15u 0 15.005u {vdd})
Xcp cmp pre vcmp vcmp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Xcn cmp pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0

* FORCEH FROM THE RAIL DOMAIN
Vforce forceh 0 pwl(0 0 25u 0 25.005u {vdd} 35u {vdd} 35.005u 0)

* BUFFER AND SHUNTS
* Each coil terminal is fed about 100 mA from the rail, so GATE sees the Miller charge of the switches.
Xdut vdd 0 cmp forceh gate buffer
Xsw la lb gate 0 switch
Rla vload la 30
Rlb vload lb 30

* COLD START, CMP AND FORCEH LOW
Vramp vramp 0 pwl(0 0 100u {vdd})
Xcold vramp 0 0 0 gate2 buffer
Xsw2 la2 lb2 gate2 0 switch
Rla2 vramp la2 30
Rlb2 vramp lb2 30

.tran 2n 110u

* DELAY FROM CMP
.meas tran delay_rise trig v(cmp) val={vdd/2} rise=1 targ v(gate) val={vdd/2} rise=1
.meas tran delay_fall trig v(cmp) val={vdd/2} fall=1 targ v(gate) val={vdd/2} fall=1
.meas tran delay_rise_ns param='delay_rise * 1e9'
.meas tran delay_fall_ns param='delay_fall * 1e9'
.meas tran gate_rise trig v(gate) val={0.1*vdd} rise=1 targ v(gate) val={0.9*vdd} rise=1
.meas tran gate_rise_ns param='gate_rise * 1e9'

* STATIC CURRENT, GATE LOW AND HIGH
.meas tran idd_low avg i(Vdd) from=2u to=4.5u
.meas tran idd_high avg i(Vdd) from=10u to=14.5u
.meas tran idd_static_na param='max(-idd_low, -idd_high) * 1e9'

* FORCEH ALONE
.meas tran gate_force find v(gate) at=34u
.meas tran gate_force_pct param='gate_force / vdd * 100'
.meas tran delay_force trig v(forceh) val={vdd/2} rise=1 targ v(gate) val={vdd/2} rise=2
.meas tran delay_force_ns param='delay_force * 1e9'

* COLD START
.meas tran gate_cold_peak_v max v(gate2) from=1u to=105u

.end
