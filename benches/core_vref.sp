core_vref: drawn core with the rail held at the corner's vdd, reference voltage after settling

* SUPPLIES
* The rail ramps to the corner's vdd in 100 us and is held. PDH stays low.
vrail rail 0 pwl(0 0 100u {vdd})
rrail rail vdd 10

* TRIM
* Code 0: T4 to T0 at 0 V through 1 kohm.
vtrim trim_source 0 0
rtrim4 trim_source t4 1k
rtrim3 trim_source t3 1k
rtrim2 trim_source t2 1k
rtrim1 trim_source t1 1k
rtrim0 trim_source t0 1k

* DEVICE UNDER TEST
xcore vdd 0 0 cmp t4 t3 t2 t1 t0 core

* CMP LOAD
* The gates of the buffer's first stage.
xloadp vdd cmp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.75 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nrd=0.387 nrs=0.387 sa=0 sb=0 sd=0 mult=1 m=1
xloadn 0 cmp 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1

.control
save v(xcore.vref) v(vdd)
tran 20n 140u 0 20n
meas tran vref_v avg v(xcore.vref) from=130u to=140u
.endc
.end
