v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=CMP}
C {ipin.sym} 0 -540 0 0 {name=p4 lab=PDH}
C {opin.sym} 0 -520 0 0 {name=p5 lab=TAP}
T {POWER-DOWN SWITCH} 160 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=MP W=25 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -570 0 1 {name=l7 lab=TOP}
C {lab_pin.sym} 180 -600 0 0 {name=l8 lab=PDH}
C {lab_pin.sym} 220 -600 0 1 {name=l9 lab=VDD}
T {MP 25/0.5: W/L 50, about 300 ohm on, moves the trip by about 2 mV} 310 -610 0 0 0.2 0.2 {}
T {R1/R2 ARRAY} 160 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R1[22:0] W=1.41 L=53.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -430 0 1 {name=l10 lab=TOP,N1[21:0]}
C {lab_pin.sym} 200 -370 0 1 {name=l11 lab=N1[21:0],TAP}
C {lab_pin.sym} 180 -400 0 0 {name=l12 lab=VSS}
T {R1[22:0] 1.41/53.6: 23 units of 12.65 kohm, R1/R2 = 23/16 = 1.4375 for 3.057 V up} 350 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -260 0 0 {name=R2[15:0] W=1.41 L=53.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -290 0 1 {name=l13 lab=TAP,N2[14:0]}
C {lab_pin.sym} 200 -230 0 1 {name=l14 lab=N2[14:0],VSS}
C {lab_pin.sym} 180 -260 0 0 {name=l15 lab=VSS}
T {R2[15:0] 1.41/53.6: 16 units, width for 0.08 % R1/R2 sigma} 350 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -120 0 0 {name=RD[1:0] W=1.41 L=53.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -150 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 200 -90 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 180 -120 0 0 {name=l18 lab=VSS}
T {RD[1:0] 1.41/53.6: dummy units at both ends of the interdigitated array} 350 -130 0 0 0.2 0.2 {}
T {FEEDBACK} 960 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R3[19:0] W=0.35 L=427.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -430 0 1 {name=l19 lab=CMP,N3[18:0]}
C {lab_pin.sym} 1000 -370 0 1 {name=l20 lab=N3[18:0],TAP}
C {lab_pin.sym} 980 -400 0 0 {name=l21 lab=VSS}
T {R3[19:0] 0.35/427.6: 20 segments, 42.2 R2 for 100 mV hysteresis, narrow for about 0.3 pF} 1150 -410 0 0 0.2 0.2 {}
