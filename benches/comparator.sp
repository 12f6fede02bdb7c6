comparator testbench: offset, ramp delay, supply current, power-down and no-bias states
* The comparator is part of the drawn core, so its own schematic is simulated here.
.include build/xschem/comparator.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}
VSS vss 0 0
VTAP tap 0 1.24
VREF ref 0 1.236
RINN ref inn 10k

* INPUT RAMP
* 65 mV/us through INN in both directions for the delays, then 0.5 mV/us both ways for the offset
VINP inp 0 pwl(0 1.136 2u 1.136 5.077u 1.336 8u 1.336 11.077u 1.136 14u 1.136 15u 1.226
+ 55u 1.246 56u 1.246 96u 1.226)

* NORMAL OPERATION
IBN vdd ibn 1u
VPD pdh 0 0
XDUT vdd vss inp inn ibn pdh cmp comparator
CL cmp 0 20f
RL cmp tap 8.4meg

* POWER-DOWN
* The reference is off in power-down, so the IBN source is left out here. INP is held above INN
* in this and the no-bias copy, so a live comparator would drive CMP high.
VPDP pdhp 0 {vdd}
VINPH inph 0 1.336
XPD vddp vss inph inn ibnp pdhp cmpp comparator
CLP cmpp 0 20f
RLP cmpp tap 8.4meg

* NO BIAS AT COLD START
XNB vddn vss inph inn ibnn pdh cmpn comparator
CLN cmpn 0 20f
RLN cmpn tap 8.4meg

.tran 10n 96u

.meas tran t_in_rise when v(inp)=v(inn) rise=1
.meas tran t_out_rise when v(cmp)='vdd/2' rise=1
.meas tran delay_rise_us param='(t_out_rise-t_in_rise)*1e6'
.meas tran t_in_fall when v(inp)=v(inn) fall=1
.meas tran t_out_fall when v(cmp)='vdd/2' fall=1
.meas tran delay_fall_us param='(t_out_fall-t_in_fall)*1e6'

.meas tran vinp_rise find v(inp) when v(cmp)='vdd/2' rise=2
.meas tran vinp_fall find v(inp) when v(cmp)='vdd/2' fall=2
.meas tran offset_mv param='((vinp_rise+vinp_fall)/2-1.236)*1e3'

.meas tran idd_low avg i(VDD) from=1u to=2u
.meas tran idd_high avg i(VDD) from=7u to=8u
.meas tran idd_ua param='-idd_low*1e6'
.meas tran idd_high_ua param='-idd_high*1e6'
.meas tran cmp_high_v avg v(cmp) from=7u to=8u
.meas tran cmp_pd_v max v(cmpp) from=1u to=96u
.meas tran pd_idd avg i(VDDP) from=10u to=96u
.meas tran pd_idd_na param='-pd_idd*1e9'
.meas tran cmp_nobias_v max v(cmpn) from=1u to=96u
.meas tran nobias_idd avg i(VDDN) from=10u to=96u
.meas tran nobias_idd_na param='-nobias_idd*1e9'

.end
