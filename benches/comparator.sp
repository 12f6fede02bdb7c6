comparator testbench: offset, ramp delay, supply current, power-down and no-bias states
* The comparator and its neighbours are parts of the drawn core, so their schematics are simulated here.
.include build/xschem/comparator.spice
.include build/xschem/bandgap.spice
.include build/xschem/trim.spice
.include build/xschem/divider.spice

* SUPPLIES
* The reference, the divider copies and the buffer have their own supplies, so idd_ua stays the
* comparator's. The reference starts on a 20 us ramp, and the stimulus begins at 62 us.
VDD vdd 0 {vdd}
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}
VDDR vddr 0 pwl(0 0 20u {vdd})
VDDL vddl 0 {vdd}
VSS vss 0 0
VPD pdh 0 0

* REFERENCE
* IBN and INN come from the reference itself; VREF carries about 100 fF of core wiring.
XREF vddr vss pdh vbgr rtr ibn_ref bandgap
XTRIM vddr vss vbgr rtr vss vss vss vss vss inn trim
VIBN ibn_ref ibn 0
CINN inn 0 100f

* INPUT RAMP THROUGH THE DIVIDER
* A copy of the divider with CMP low sets the source impedance and capacitance at INP. Its top is
* driven so that INP ramps at 65 mV/us in both directions for the delays, then at 0.5 mV/us both
* ways for the offset, from 1.221 to 1.255 V: VREF at code 0 spans 1.227 to 1.245 V over 30
* samples at tt_27C, and a window of 1.226 to 1.246 V missed the falling crossing of one of them.
.param tap_ratio = 0.4046
VSRC src 0 pwl(0 {1.136 / tap_ratio} 62u {1.136 / tap_ratio} 65.077u {1.336 / tap_ratio}
+ 68u {1.336 / tap_ratio} 71.077u {1.136 / tap_ratio} 74u {1.136 / tap_ratio} 75u {1.221 / tap_ratio}
+ 143u {1.255 / tap_ratio} 144u {1.255 / tap_ratio} 212u {1.221 / tap_ratio})
XSRC src vss vss pdh inp divider

* NORMAL OPERATION
* CMP drives the buffer, whose GATE sits on the real switches, and R3 of a divider copy.
XDUT vdd vss inp inn ibn pdh cmp comparator
XR3 vddl vss cmp pdh tapl divider
XBUF vddl vss cmp vss gate buffer
XSW vss vss gate vss switch

* POWER-DOWN
* The reference is off in power-down, so IBN is left open here. INP is held above INN in this and
* the no-bias copy, so a live comparator would drive CMP high.
VPDP pdhp 0 {vdd}
VINPH inph 0 1.336
VTAP tap 0 1.24
XPD vddp vss inph inn ibnp pdhp cmpp comparator
CLP cmpp 0 20f
RLP cmpp tap 8.4meg

* NO BIAS AT COLD START
XNB vddn vss inph inn ibnn pdh cmpn comparator
CLN cmpn 0 20f
RLN cmpn tap 8.4meg

.tran 10n 212u

.meas tran vref_v find v(inn) at=61u

.meas tran t_in_rise when v(inp)=v(inn) rise=1 from=62u
.meas tran t_out_rise when v(cmp)='vdd/2' rise=1 from=62u
.meas tran delay_rise_us param='(t_out_rise-t_in_rise)*1e6'
.meas tran t_in_fall when v(inp)=v(inn) fall=1 from=62u
.meas tran t_out_fall when v(cmp)='vdd/2' fall=1 from=62u
.meas tran delay_fall_us param='(t_out_fall-t_in_fall)*1e6'

.meas tran vinp_rise find v(inp) when v(cmp)='vdd/2' rise=2 from=62u
.meas tran vinp_fall find v(inp) when v(cmp)='vdd/2' fall=2 from=62u
.meas tran vinn_trip find v(inn) at=143u
.meas tran offset_mv param='((vinp_rise+vinp_fall)/2-vinn_trip)*1e3'

.meas tran idd_low avg i(VDD) from=61u to=62u
.meas tran idd_high avg i(VDD) from=67u to=68u
.meas tran idd_ua param='-idd_low*1e6'
.meas tran idd_high_ua param='-idd_high*1e6'
.meas tran ibn_avg avg i(VIBN) from=61u to=62u
.meas tran ibn_ua param='ibn_avg*1e6'
.meas tran cmp_high_v avg v(cmp) from=67u to=68u
.meas tran cmp_pd_v max v(cmpp) from=1u to=212u
.meas tran pd_idd avg i(VDDP) from=10u to=212u
.meas tran pd_idd_na param='-pd_idd*1e9'
.meas tran cmp_nobias_v max v(cmpn) from=1u to=212u
.meas tran nobias_idd avg i(VDDN) from=10u to=212u
.meas tran nobias_idd_na param='-nobias_idd*1e9'

.end
