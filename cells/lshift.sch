v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -780 0 0 {name=p1 lab=VDD}
C {iopin.sym} 40 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} 40 -740 0 0 {name=p3 lab=VCCD}
C {ipin.sym} 40 -720 0 0 {name=p4 lab=A}
C {opin.sym} 40 -700 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l1 lab=VCCD}
C {lab_pin.sym} 180 -600 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 -570 0 0 {name=l3 lab=AN}
C {lab_pin.sym} 220 -600 0 0 {name=l4 lab=VCCD}
T {input inverter on VCCD, drives one 2 um gate} 260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 -600 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -630 0 0 {name=l5 lab=AN}
C {lab_pin.sym} 600 -600 0 0 {name=l6 lab=A}
C {lab_pin.sym} 640 -570 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 640 -600 0 0 {name=l8 lab=VSS}
T {minimum width, drives one 2 um gate} 680 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -600 0 0 {name=M3 W=2 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -630 0 0 {name=l9 lab=N1}
C {lab_pin.sym} 1020 -600 0 0 {name=l10 lab=A}
C {lab_pin.sym} 1060 -570 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 -600 0 0 {name=l12 lab=VSS}
T {2/0.5, overpowers M5 at a 1.62 V gate and a 3.6 V rail} 1100 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -600 0 0 {name=M4 W=2 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -630 0 0 {name=l13 lab=N2}
C {lab_pin.sym} 1440 -600 0 0 {name=l14 lab=AN}
C {lab_pin.sym} 1480 -570 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1480 -600 0 0 {name=l16 lab=VSS}
T {matches M3} 1520 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=M5 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -240 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 220 -210 0 0 {name=l19 lab=N1}
C {lab_pin.sym} 220 -240 0 0 {name=l20 lab=VDD}
T {0.42/2, weak so the VCCD-level pull-downs win} 260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 -240 0 0 {name=M6 W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 -270 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 600 -240 0 0 {name=l22 lab=N1}
C {lab_pin.sym} 640 -210 0 0 {name=l23 lab=N2}
C {lab_pin.sym} 640 -240 0 0 {name=l24 lab=VDD}
T {0.42/6, a third of M5, so the latch powers up reset when VCCD is absent. With M5 and M6 matched,
mismatch alone decided the state below the sense threshold, and Y followed a 0.8 V rail at ff_70C} 680 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -240 0 0 {name=M7 W=2 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 -270 0 0 {name=l25 lab=N2}
C {lab_pin.sym} 1020 -240 0 0 {name=l26 lab=VCCDOFF}
C {lab_pin.sym} 1060 -210 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1060 -240 0 0 {name=l28 lab=VSS}
T {2/0.5, resets the latch when VCCD is gone, overpowers M6 down to a 1.5 V rail} 1100 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1460 -240 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 -270 0 0 {name=l29 lab=VCCDOFF}
C {lab_pin.sym} 1440 -240 0 0 {name=l30 lab=VCCD}
C {lab_pin.sym} 1480 -210 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1480 -240 0 0 {name=l32 lab=VSS}
T {VCCD sense, holds VCCDOFF low against the stack} 1520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 120 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 180 120 0 0 {name=l34 lab=N2}
C {lab_pin.sym} 220 150 0 0 {name=l35 lab=YB}
C {lab_pin.sym} 220 120 0 0 {name=l36 lab=VDD}
T {inverter of N2 (Y was the inverter of N1). Below the thresholds the latch can leave N1 and N2
both low, and an output taken from N1 alone then followed the rail} 260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 120 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 90 0 0 {name=l37 lab=YB}
C {lab_pin.sym} 600 120 0 0 {name=l38 lab=N2}
C {lab_pin.sym} 640 150 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 640 120 0 0 {name=l40 lab=VSS}
T {inverter of N2, drives M23 and M24 (was the output pull-down)} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 120 0 0 {name=M11 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1020 120 0 0 {name=l42 lab=VCCD}
C {lab_pin.sym} 1060 150 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 1060 120 0 0 {name=l44 lab=VDD}
T {sense pull-up, 12 of 0.42/20 in series keep it below 20 nA at ff with VCCD present. The gates sit on VCCD, so the pull-up gets stronger when VCCD is gone.} 1100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 120 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 90 0 0 {name=l45 lab=S1}
C {lab_pin.sym} 1440 120 0 0 {name=l46 lab=VCCD}
C {lab_pin.sym} 1480 150 0 0 {name=l47 lab=S2}
C {lab_pin.sym} 1480 120 0 0 {name=l48 lab=VDD}
T {sense pull-up stack} 1520 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 480 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l49 lab=S2}
C {lab_pin.sym} 180 480 0 0 {name=l50 lab=VCCD}
C {lab_pin.sym} 220 510 0 0 {name=l51 lab=S3}
C {lab_pin.sym} 220 480 0 0 {name=l52 lab=VDD}
T {sense pull-up stack} 260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 480 0 0 {name=M14 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 450 0 0 {name=l53 lab=S3}
C {lab_pin.sym} 600 480 0 0 {name=l54 lab=VCCD}
C {lab_pin.sym} 640 510 0 0 {name=l55 lab=S4}
C {lab_pin.sym} 640 480 0 0 {name=l56 lab=VDD}
T {sense pull-up stack} 680 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 480 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l57 lab=S4}
C {lab_pin.sym} 1020 480 0 0 {name=l58 lab=VCCD}
C {lab_pin.sym} 1060 510 0 0 {name=l59 lab=S5}
C {lab_pin.sym} 1060 480 0 0 {name=l60 lab=VDD}
T {sense pull-up stack} 1100 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 480 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l61 lab=S5}
C {lab_pin.sym} 1440 480 0 0 {name=l62 lab=VCCD}
C {lab_pin.sym} 1480 510 0 0 {name=l63 lab=S6}
C {lab_pin.sym} 1480 480 0 0 {name=l64 lab=VDD}
T {sense pull-up stack} 1520 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 840 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 810 0 0 {name=l65 lab=S6}
C {lab_pin.sym} 180 840 0 0 {name=l66 lab=VCCD}
C {lab_pin.sym} 220 870 0 0 {name=l67 lab=S7}
C {lab_pin.sym} 220 840 0 0 {name=l68 lab=VDD}
T {sense pull-up stack} 260 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 840 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l69 lab=S7}
C {lab_pin.sym} 600 840 0 0 {name=l70 lab=VCCD}
C {lab_pin.sym} 640 870 0 0 {name=l71 lab=S8}
C {lab_pin.sym} 640 840 0 0 {name=l72 lab=VDD}
T {sense pull-up stack} 680 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 840 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 810 0 0 {name=l73 lab=S8}
C {lab_pin.sym} 1020 840 0 0 {name=l74 lab=VCCD}
C {lab_pin.sym} 1060 870 0 0 {name=l75 lab=S9}
C {lab_pin.sym} 1060 840 0 0 {name=l76 lab=VDD}
T {sense pull-up stack} 1100 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 840 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 810 0 0 {name=l77 lab=S9}
C {lab_pin.sym} 1440 840 0 0 {name=l78 lab=VCCD}
C {lab_pin.sym} 1480 870 0 0 {name=l79 lab=S10}
C {lab_pin.sym} 1480 840 0 0 {name=l80 lab=VDD}
T {sense pull-up stack} 1520 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l81 lab=S10}
C {lab_pin.sym} 180 1200 0 0 {name=l82 lab=VCCD}
C {lab_pin.sym} 220 1230 0 0 {name=l83 lab=S11}
C {lab_pin.sym} 220 1200 0 0 {name=l84 lab=VDD}
T {sense pull-up stack} 260 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 620 1200 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 1170 0 0 {name=l85 lab=S11}
C {lab_pin.sym} 600 1200 0 0 {name=l86 lab=VCCD}
C {lab_pin.sym} 640 1230 0 0 {name=l87 lab=VCCDOFF}
C {lab_pin.sym} 640 1200 0 0 {name=l88 lab=VDD}
T {sense pull-up stack} 680 1230 0 0 0.2 0.2 {}
C {capa.sym} 1040 1200 0 0 {name=C1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1040 1170 0 0 {name=l89 lab=Y}
C {lab_pin.sym} 1040 1230 0 0 {name=l90 lab=VSS}
T {Y route, about 100 um of met1} 1070 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1460 1200 0 0 {name=M23 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1440 1200 0 0 {name=l101 lab=YB}
C {lab_pin.sym} 1480 1230 0 0 {name=l102 lab=YP}
C {lab_pin.sym} 1480 1200 0 0 {name=l103 lab=VDD}
T {output NOR of N1 and YB, so Y is high only with N1 low and N2 high. With both latch nodes
low (ff, low rail) or both high (ss, low rail) Y stays at VSS. 2/0.5 in series for 100 fF in a few ns} 1520 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1560 0 0 {name=M25 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 0 {name=l110 lab=YP}
C {lab_pin.sym} 180 1560 0 0 {name=l111 lab=N1}
C {lab_pin.sym} 220 1590 0 0 {name=l112 lab=Y}
C {lab_pin.sym} 220 1560 0 0 {name=l113 lab=VDD}
T {series pull-up, matches M23} 260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 620 1560 0 0 {name=M24 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 0 {name=l120 lab=Y}
C {lab_pin.sym} 600 1560 0 0 {name=l121 lab=YB}
C {lab_pin.sym} 640 1590 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 640 1560 0 0 {name=l123 lab=VSS}
T {output pull-down from YB} 680 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 1560 0 0 {name=M26 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 0 {name=l130 lab=Y}
C {lab_pin.sym} 1020 1560 0 0 {name=l131 lab=N1}
C {lab_pin.sym} 1060 1590 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 1060 1560 0 0 {name=l133 lab=VSS}
T {output pull-down from N1} 1100 1590 0 0 0.2 0.2 {}
