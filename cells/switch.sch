v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -780 0 0 {name=p1 lab=LA}
C {iopin.sym} 40 -760 0 0 {name=p2 lab=LB}
C {ipin.sym} 40 -740 0 0 {name=p3 lab=GATE}
C {iopin.sym} 40 -720 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -400 0 0 {name=M1 W=1500 L=0.5 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -400 0 0 {name=l1 lab=VSS}
T {LA shunt, 100 fingers of 15 um (was 90): 1.80 ohm at a 2.7 V gate, ss_0C, 10 % under the 2 ohm budget} 360 -370 0 0 0.2 0.2 {}
N 320 -460 320 -430 {}
C {res.sym} 320 -490 0 0 {name=R1 value=0.1 lvs_ignore=short}
C {lab_pin.sym} 320 -520 0 0 {name=l2 lab=LA}
T {LA bus, about 2 squares of met4 at 0.047 ohm/sq} 350 -460 0 0 0.2 0.2 {}
N 320 -340 320 -370 {}
C {res.sym} 320 -310 0 0 {name=R2 value=0.05 lvs_ignore=short}
C {lab_pin.sym} 320 -280 0 0 {name=l3 lab=VSS}
T {VSS bus, about 1 square of met4} 350 -280 0 0 0.2 0.2 {}
N 200 -400 280 -400 {}
C {res.sym} 200 -430 0 0 {name=R3 value=5.4 lvs_ignore=short}
C {lab_pin.sym} 200 -460 0 0 {name=l4 lab=GATE}
T {poly fingers, 30 squares at 48 ohm/sq contacted at one end give R/3, 100 in parallel} 230 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -400 0 0 {name=M2 W=1500 L=0.5 nf=100 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -400 0 0 {name=l5 lab=VSS}
T {LB shunt, 100 fingers of 15 um (was 90): 1.80 ohm at a 2.7 V gate, ss_0C, 10 % under the 2 ohm budget} 960 -370 0 0 0.2 0.2 {}
N 920 -460 920 -430 {}
C {res.sym} 920 -490 0 0 {name=R4 value=0.1 lvs_ignore=short}
C {lab_pin.sym} 920 -520 0 0 {name=l6 lab=LB}
T {LB bus, about 2 squares of met4 at 0.047 ohm/sq} 950 -460 0 0 0.2 0.2 {}
N 920 -340 920 -370 {}
C {res.sym} 920 -310 0 0 {name=R5 value=0.05 lvs_ignore=short}
C {lab_pin.sym} 920 -280 0 0 {name=l7 lab=VSS}
T {VSS bus, about 1 square of met4} 950 -280 0 0 0.2 0.2 {}
N 800 -400 880 -400 {}
C {res.sym} 800 -430 0 0 {name=R6 value=5.4 lvs_ignore=short}
C {lab_pin.sym} 800 -460 0 0 {name=l8 lab=GATE}
T {poly fingers, 30 squares at 48 ohm/sq contacted at one end give R/3, 100 in parallel} 830 -400 0 0 0.2 0.2 {}
C {capa.sym} 300 0 0 0 {name=C1 value=100f lvs_ignore=open}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=LA}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=VSS}
T {LA bus and route to the pad, area and fringe} 330 30 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=C2 value=100f lvs_ignore=open}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=LB}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=VSS}
T {LB bus and route to the pad, area and fringe} 630 30 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=C3 value=50f lvs_ignore=open}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=GATE}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=VSS}
T {GATE strap over both devices} 930 30 0 0 0.2 0.2 {}
