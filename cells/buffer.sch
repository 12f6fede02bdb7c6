v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -780 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -760 0 0 {name=p2 lab=VSS}
C {ipin.sym} 40 -740 0 0 {name=p3 lab=CMP}
C {ipin.sym} 40 -720 0 0 {name=p4 lab=FORCEH}
C {opin.sym} 40 -700 0 0 {name=p5 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=M1 W=0.75 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=FORCEH}
C {lab_pin.sym} 220 -570 0 0 {name=l3 lab=NS}
C {lab_pin.sym} 220 -600 0 0 {name=l4 lab=VDD}
T {NOR pull-up, 0.75 in series, loads CMP lightly} 260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -600 0 0 {name=M2 W=0.75 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -630 0 0 {name=l5 lab=NS}
C {lab_pin.sym} 600 -600 0 0 {name=l6 lab=CMP}
C {lab_pin.sym} 640 -570 0 0 {name=l7 lab=X1}
C {lab_pin.sym} 640 -600 0 0 {name=l8 lab=VDD}
T {NOR pull-up, matches M1} 680 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -600 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l9 lab=X1}
C {lab_pin.sym} 1020 -600 0 0 {name=l10 lab=CMP}
C {lab_pin.sym} 1060 -570 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 -600 0 0 {name=l12 lab=VSS}
T {NOR pull-down, minimum width} 1100 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -600 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -630 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 1440 -600 0 0 {name=l14 lab=FORCEH}
C {lab_pin.sym} 1480 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 -600 0 0 {name=l16 lab=VSS}
T {NOR pull-down, minimum width} 1520 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=M5 W=2 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l18 lab=X1}
C {lab_pin.sym} 220 -210 0 0 {name=l19 lab=X2}
C {lab_pin.sym} 220 -240 0 0 {name=l20 lab=VDD}
T {first inverter, a fifth of M7 and M8} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -240 0 0 {name=M6 W=0.75 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -270 0 0 {name=l21 lab=X2}
C {lab_pin.sym} 600 -240 0 0 {name=l22 lab=X1}
C {lab_pin.sym} 640 -210 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 640 -240 0 0 {name=l24 lab=VSS}
T {first inverter, minimum fingers} 680 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -240 0 0 {name=M7 W=10 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 -240 0 0 {name=l26 lab=X2}
C {lab_pin.sym} 1060 -210 0 0 {name=l27 lab=X3}
C {lab_pin.sym} 1060 -240 0 0 {name=l28 lab=VDD}
T {second inverter, a fifth of M9 and M10} 1100 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -240 0 0 {name=M8 W=3 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -270 0 0 {name=l29 lab=X3}
C {lab_pin.sym} 1440 -240 0 0 {name=l30 lab=X2}
C {lab_pin.sym} 1480 -210 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 -240 0 0 {name=l32 lab=VSS}
T {second inverter, 3/0.5} 1520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 120 0 0 {name=M9 W=40 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=X3}
C {lab_pin.sym} 220 120 0 0 {name=l35 lab=VDD}
T {output, 40/0.5 in 4 fingers, drives both switch gates in a few ns} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 240 0 0 {name=M10 W=20 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 240 0 0 {name=l36 lab=X3}
C {lab_pin.sym} 220 270 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 220 240 0 0 {name=l38 lab=VSS}
T {output pull-down, 20/0.5 in 4 fingers, half of M9} 260 270 0 0 0.2 0.2 {}
N 220 150 220 210 {}
N 220 150 320 150 {}
C {res.sym} 320 180 0 0 {name=R1 value=10 lvs_ignore=short}
C {lab_pin.sym} 320 210 0 0 {name=l39 lab=GATE}
T {GATE route to both switches, about 80 squares of met2 at 0.125 ohm/sq} 350 210 0 0 0.2 0.2 {}
