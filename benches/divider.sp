divider testbench: trips, hysteresis, supply current and power-down
* The divider is part of the drawn core, so its schematic is simulated here.
.include build/xschem/divider.spice

.param vtrip=1.236

* SUPPLIES
VRAMP vr 0 pwl(0 2.6 10u 2.6 410u 3.4)
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VDDP vddp 0 {vdd}
VDDR vddr 0 {vdd}
VLOW pdl 0 0

* CMP DRIVERS
* The driver stands in for the comparator output inverter and has its own supply.
.subckt driver vdd in out
XMP out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMN out in 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
.ends

* UPPER TRIP, CMP LOW
XDL vr vr cmplo driver
XLO vr 0 cmplo pdl taplo divider
.meas tran upper_v find v(vr) when v(taplo)=vtrip rise=1

* LOWER TRIP, CMP HIGH
XDH vr pdl cmphi driver
XHI vr 0 cmphi pdl taphi divider
.meas tran lower_v find v(vr) when v(taphi)=vtrip rise=1
.meas tran hyst_mv param='(upper_v-lower_v)*1e3'

* SUPPLY CURRENT AT THE CORNER RAIL
XDS vddr vddr cmps driver
XST vdds 0 cmps pdl taps divider
.meas tran idd avg i(VDDS) from=100u to=400u
.meas tran idd_ua param='-idd*1e6'
.meas tran tap_ratio avg par('v(taps)/vdd') from=100u to=400u

* R1/R2 WITH R3 OPEN
* The figure includes the switch, about 300 ohm on top of R1, so it reads 0.1 % above the array ratio.
XRR vdd 0 cmpopen pdl tapr divider
.meas tran r1_r2 avg par('vdd/v(tapr)-1') from=100u to=400u

* POWER-DOWN
XDP vddr vddr cmpp driver
XPD vddp 0 cmpp vddp tapp divider
.meas tran pd_tap_v avg v(tapp) from=100u to=400u
.meas tran pd_idd avg i(VDDP) from=100u to=400u
.meas tran pd_idd_na param='-pd_idd*1e9'

.tran 0.2u 410u
.end
