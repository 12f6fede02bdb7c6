* bandgap reference alone: start-up ramp, operating point, power-down, wake-up and low rail
* The bandgap and its neighbours are parts of the drawn core, so their schematics are simulated here.
.include build/xschem/bandgap.spice
.include build/xschem/trim.spice
.include build/xschem/comparator.spice
.include build/xschem/divider.spice

* SUPPLIES
* Ramp to the corner's rail by 100 us, power-down from 140 us, rail down to 2.35 V at 180 us,
* release at 190 us, rail down to 2.3 V at 230 us. The measures below use the same times.
vrail rail 0 pwl(0 0 100u {vdd} 180u {vdd} 181u 2.35 230u 2.35 231u 2.3)
rrail rail vdd 10
vpd pdsrc 0 pwl(0 0 140u 0 140.005u {vdd} 180u {vdd} 181u 2.35 190u 2.35 190.005u 0)
rpd pdsrc pdh 1k

* DEVICE UNDER TEST AND ITS LOADS
* The comparator loads VREF with its input device and IBN with its bias diode, on a supply of its
* own so that idd_ua stays the reference's. VREF also carries about 100 fF of core wiring, and the
* comparator's INP sits on a divider copy with CMP low.
xdut vdd 0 pdh vbg rt ibn bandgap
xtrim vdd 0 vbg rt 0 0 0 0 0 vref trim
cvref vref 0 100f
vibn ibn ibn_load 0
vrailc railc 0 pwl(0 0 100u {vdd} 180u {vdd} 181u 2.35 230u 2.35 231u 2.3)
rrailc railc vddc 10
xload vddc 0 tap vref ibn_load pdh cmp comparator
xtap vddc 0 0 pdh tap divider

.control
save v(vref) v(vdd) i(vrail) i(vibn) v(xdut.a) v(xdut.b)
tran 20n 250u 0 20n
meas tran tstart when v(vdd)=2.4 rise=1

* OPERATING POINT AT THE CORNER'S RAIL
meas tran vref_v find v(vref) at=135u
meas tran idd_avg avg i(vrail) from=115u to=135u
meas tran ibn_avg avg i(vibn) from=115u to=135u
meas tran pd_avg avg i(vrail) from=165u to=180u
meas tran va find v(xdut.a) at=135u
meas tran vb find v(xdut.b) at=135u
let idd_ua = -idd_avg * 1e6
let ibn_ua = ibn_avg * 1e6
let pd_idd_na = -pd_avg * 1e9
let amp_offset_mv = (vb - va) * 1e3

* START-UP: LAST TIME OUTSIDE 3 % AFTER THE 2.4 V CROSSING
let start_window = (time gt tstart) * (time lt 140u)
let start_bad = start_window * (abs(v(vref) / vref_v - 1) gt 0.03) * time
let start_late = vecmax(start_bad) - tstart
let startup_us = abs((start_late gt 0) * start_late) * 1e6

* WAKE-UP ON A 2.35 V RAIL: LAST TIME OUTSIDE 1 % AND 3 % AFTER RELEASE
meas tran vref_wake find v(vref) at=229u
let wake_window = (time gt 190u) * (time lt 230u)
let wake_bad1 = wake_window * (abs(v(vref) / vref_wake - 1) gt 0.01) * time
let wake_bad3 = wake_window * (abs(v(vref) / vref_wake - 1) gt 0.03) * time
let wake_late1 = vecmax(wake_bad1) - 190u
let wake_late3 = vecmax(wake_bad3) - 190u
let wake_us = abs((wake_late1 gt 0) * wake_late1) * 1e6
let wake3_us = abs((wake_late3 gt 0) * wake_late3) * 1e6

* LOW RAIL
meas tran vref_23 find v(vref) at=249u
let vref_23_err_pct = (vref_23 / vref_v - 1) * 100
let vref_wake_err_pct = (vref_wake / vref_v - 1) * 100

print vref_v amp_offset_mv idd_ua ibn_ua pd_idd_na startup_us wake_us wake3_us vref_23_err_pct vref_wake_err_pct
.endc
.end
