v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VBG}
C {iopin.sym} -300 60 0 0 {name=p3 lab=RT}
C {ipin.sym} -300 80 0 0 {name=p4 lab=T4}
C {ipin.sym} -300 100 0 0 {name=p5 lab=T3}
C {ipin.sym} -300 120 0 0 {name=p6 lab=T2}
C {ipin.sym} -300 140 0 0 {name=p7 lab=T1}
C {ipin.sym} -300 160 0 0 {name=p8 lab=T0}
C {opin.sym} -300 180 0 0 {name=p9 lab=VREF}
T {STRING} 0 -260 0 0 0.5 0.5 {}
T {Tap k is k segments above RT, so VBG is tap 31. The RA branch current runs through every segment,
and 31 segments equal 4 of the reference's 1.41 x 25.3 um units, so RA and the string still equal RB.} 0 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 -60 0 0 {name=RS[30:0]
W=1.41
L=2.19
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 40 -90 0 1 {name=l1 sig_type=std_logic lab=VBG,TAP[30:1]}
C {lab_pin.sym} 40 -30 0 1 {name=l2 sig_type=std_logic lab=TAP[30:1],RT}
C {lab_pin.sym} 20 -60 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {1.41 x 2.19 um, 769 ohm each at tt_27C by an operating point, against 770 ohm for 4 units / 31.
The units' width, so process and width bias track them. 1.51 mV a step at VREF, 3.7 mV at the rail.
The heads are a larger share here and have their own temperature coefficient, so the string moves
1.4 % against the units from 0 to 70 C, which is 0.1 % of RB.} 80 -45 0 0 0.15 0.15 {}
T {SELECTOR TREE} 0 60 0 0 0.5 0.5 {}
T {Five levels of 2:1 transmission gates from T0 at the taps to T4 at VREF. The tap index is
{~T4, T3, T2, T1, T0}, so code 0 (every input low) selects tap 16. VREF only feeds the comparator's
gate, so no current of the core flows through a switch. The PMOS n-wells sit on VBG, because wells on
the rail would couple its ripple into every tap and the body effect would starve the gates at a low rail.} 0 120 0 0 0.2 0.2 {}
T {LEVEL 1, 16 x 2:1 on T0} 0 190 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 260 0 0 {name=MN0E[15:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 230 0 1 {name=l4 sig_type=std_logic lab=TAP[30],TAP[28],TAP[26],TAP[24],TAP[22],TAP[20],TAP[18],TAP[16],TAP[14],TAP[12],TAP[10],TAP[8],TAP[6],TAP[4],TAP[2],RT}
C {lab_pin.sym} 20 260 0 0 {name=l5 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 60 290 0 1 {name=l6 sig_type=std_logic lab=SEL1[15:0]}
C {lab_pin.sym} 60 260 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {1/0.5: small, because an on NMOS has its gate on the rail and couples it into the tree.
It carries the gate at high rails.} 100 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 260 0 0 {name=MP0E[15:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l8 sig_type=std_logic lab=SEL1[15:0]}
C {lab_pin.sym} 620 260 0 0 {name=l9 sig_type=std_logic lab=T0}
C {lab_pin.sym} 660 290 0 1 {name=l10 sig_type=std_logic lab=TAP[30],TAP[28],TAP[26],TAP[24],TAP[22],TAP[20],TAP[18],TAP[16],TAP[14],TAP[12],TAP[10],TAP[8],TAP[6],TAP[4],TAP[2],RT}
C {lab_pin.sym} 660 260 0 1 {name=l11 sig_type=std_logic lab=VBG}
T {4/0.5, n-well on VBG, the highest tap, so no junction forward-biases and there is no body
effect: the gate still conducts at a 2.3 V rail at ss_0C. Small, because every off PMOS couples the
rail into VBG through its gate (8/0.5 costs another 1 dB of rejection at 60 kHz).} 700 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 260 0 0 {name=MN0O[15:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 230 0 1 {name=l12 sig_type=std_logic lab=VBG,TAP[29],TAP[27],TAP[25],TAP[23],TAP[21],TAP[19],TAP[17],TAP[15],TAP[13],TAP[11],TAP[9],TAP[7],TAP[5],TAP[3],TAP[1]}
C {lab_pin.sym} 1220 260 0 0 {name=l13 sig_type=std_logic lab=T0}
C {lab_pin.sym} 1260 290 0 1 {name=l14 sig_type=std_logic lab=SEL1[15:0]}
C {lab_pin.sym} 1260 260 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {1/0.5, odd input, as MN0E} 1300 275 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 260 0 0 {name=MP0O[15:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 230 0 1 {name=l16 sig_type=std_logic lab=SEL1[15:0]}
C {lab_pin.sym} 1820 260 0 0 {name=l17 sig_type=std_logic lab=T0B}
C {lab_pin.sym} 1860 290 0 1 {name=l18 sig_type=std_logic lab=VBG,TAP[29],TAP[27],TAP[25],TAP[23],TAP[21],TAP[19],TAP[17],TAP[15],TAP[13],TAP[11],TAP[9],TAP[7],TAP[5],TAP[3],TAP[1]}
C {lab_pin.sym} 1860 260 0 1 {name=l19 sig_type=std_logic lab=VBG}
T {4/0.5, odd input, as MP0E} 1900 275 0 0 0.15 0.15 {}
T {LEVEL 2, 8 x 2:1 on T1} 0 390 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 460 0 0 {name=MN1E[7:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 430 0 1 {name=l20 sig_type=std_logic lab=SEL1[14],SEL1[12],SEL1[10],SEL1[8],SEL1[6],SEL1[4],SEL1[2],SEL1[0]}
C {lab_pin.sym} 20 460 0 0 {name=l21 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 60 490 0 1 {name=l22 sig_type=std_logic lab=SEL2[7:0]}
C {lab_pin.sym} 60 460 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {1/0.5, as level 1} 100 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 460 0 0 {name=MP1E[7:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l24 sig_type=std_logic lab=SEL2[7:0]}
C {lab_pin.sym} 620 460 0 0 {name=l25 sig_type=std_logic lab=T1}
C {lab_pin.sym} 660 490 0 1 {name=l26 sig_type=std_logic lab=SEL1[14],SEL1[12],SEL1[10],SEL1[8],SEL1[6],SEL1[4],SEL1[2],SEL1[0]}
C {lab_pin.sym} 660 460 0 1 {name=l27 sig_type=std_logic lab=VBG}
T {4/0.5, as level 1} 700 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 460 0 0 {name=MN1O[7:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 430 0 1 {name=l28 sig_type=std_logic lab=SEL1[15],SEL1[13],SEL1[11],SEL1[9],SEL1[7],SEL1[5],SEL1[3],SEL1[1]}
C {lab_pin.sym} 1220 460 0 0 {name=l29 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1260 490 0 1 {name=l30 sig_type=std_logic lab=SEL2[7:0]}
C {lab_pin.sym} 1260 460 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {1/0.5, odd input, as MN1E} 1300 475 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 460 0 0 {name=MP1O[7:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 430 0 1 {name=l32 sig_type=std_logic lab=SEL2[7:0]}
C {lab_pin.sym} 1820 460 0 0 {name=l33 sig_type=std_logic lab=T1B}
C {lab_pin.sym} 1860 490 0 1 {name=l34 sig_type=std_logic lab=SEL1[15],SEL1[13],SEL1[11],SEL1[9],SEL1[7],SEL1[5],SEL1[3],SEL1[1]}
C {lab_pin.sym} 1860 460 0 1 {name=l35 sig_type=std_logic lab=VBG}
T {4/0.5, odd input, as MP1E} 1900 475 0 0 0.15 0.15 {}
T {LEVEL 3, 4 x 2:1 on T2} 0 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 660 0 0 {name=MN2E[3:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 630 0 1 {name=l36 sig_type=std_logic lab=SEL2[6],SEL2[4],SEL2[2],SEL2[0]}
C {lab_pin.sym} 20 660 0 0 {name=l37 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 60 690 0 1 {name=l38 sig_type=std_logic lab=SEL3[3:0]}
C {lab_pin.sym} 60 660 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {1/0.5, as level 1} 100 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 660 0 0 {name=MP2E[3:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 630 0 1 {name=l40 sig_type=std_logic lab=SEL3[3:0]}
C {lab_pin.sym} 620 660 0 0 {name=l41 sig_type=std_logic lab=T2}
C {lab_pin.sym} 660 690 0 1 {name=l42 sig_type=std_logic lab=SEL2[6],SEL2[4],SEL2[2],SEL2[0]}
C {lab_pin.sym} 660 660 0 1 {name=l43 sig_type=std_logic lab=VBG}
T {4/0.5, as level 1} 700 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 660 0 0 {name=MN2O[3:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 630 0 1 {name=l44 sig_type=std_logic lab=SEL2[7],SEL2[5],SEL2[3],SEL2[1]}
C {lab_pin.sym} 1220 660 0 0 {name=l45 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1260 690 0 1 {name=l46 sig_type=std_logic lab=SEL3[3:0]}
C {lab_pin.sym} 1260 660 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {1/0.5, odd input, as MN2E} 1300 675 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 660 0 0 {name=MP2O[3:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 630 0 1 {name=l48 sig_type=std_logic lab=SEL3[3:0]}
C {lab_pin.sym} 1820 660 0 0 {name=l49 sig_type=std_logic lab=T2B}
C {lab_pin.sym} 1860 690 0 1 {name=l50 sig_type=std_logic lab=SEL2[7],SEL2[5],SEL2[3],SEL2[1]}
C {lab_pin.sym} 1860 660 0 1 {name=l51 sig_type=std_logic lab=VBG}
T {4/0.5, odd input, as MP2E} 1900 675 0 0 0.15 0.15 {}
T {LEVEL 4, 2 x 2:1 on T3} 0 790 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 860 0 0 {name=MN3E[1:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 830 0 1 {name=l52 sig_type=std_logic lab=SEL3[2],SEL3[0]}
C {lab_pin.sym} 20 860 0 0 {name=l53 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 60 890 0 1 {name=l54 sig_type=std_logic lab=SEL4[1:0]}
C {lab_pin.sym} 60 860 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {1/0.5, as level 1} 100 875 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 860 0 0 {name=MP3E[1:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 830 0 1 {name=l56 sig_type=std_logic lab=SEL4[1:0]}
C {lab_pin.sym} 620 860 0 0 {name=l57 sig_type=std_logic lab=T3}
C {lab_pin.sym} 660 890 0 1 {name=l58 sig_type=std_logic lab=SEL3[2],SEL3[0]}
C {lab_pin.sym} 660 860 0 1 {name=l59 sig_type=std_logic lab=VBG}
T {4/0.5, as level 1} 700 875 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 860 0 0 {name=MN3O[1:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 830 0 1 {name=l60 sig_type=std_logic lab=SEL3[3],SEL3[1]}
C {lab_pin.sym} 1220 860 0 0 {name=l61 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1260 890 0 1 {name=l62 sig_type=std_logic lab=SEL4[1:0]}
C {lab_pin.sym} 1260 860 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {1/0.5, odd input, as MN3E} 1300 875 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 860 0 0 {name=MP3O[1:0] W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 830 0 1 {name=l64 sig_type=std_logic lab=SEL4[1:0]}
C {lab_pin.sym} 1820 860 0 0 {name=l65 sig_type=std_logic lab=T3B}
C {lab_pin.sym} 1860 890 0 1 {name=l66 sig_type=std_logic lab=SEL3[3],SEL3[1]}
C {lab_pin.sym} 1860 860 0 1 {name=l67 sig_type=std_logic lab=VBG}
T {4/0.5, odd input, as MP3E} 1900 875 0 0 0.15 0.15 {}
T {LEVEL 5, 1 x 2:1 on T4} 0 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 1060 0 0 {name=MN4E W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 1030 0 1 {name=l68 sig_type=std_logic lab=SEL4[0]}
C {lab_pin.sym} 20 1060 0 0 {name=l69 sig_type=std_logic lab=T4}
C {lab_pin.sym} 60 1090 0 1 {name=l70 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 60 1060 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {1/0.5, as level 1} 100 1075 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1060 0 0 {name=MP4E W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1030 0 1 {name=l72 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 620 1060 0 0 {name=l73 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 660 1090 0 1 {name=l74 sig_type=std_logic lab=SEL4[0]}
C {lab_pin.sym} 660 1060 0 1 {name=l75 sig_type=std_logic lab=VBG}
T {4/0.5, as level 1} 700 1075 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 1060 0 0 {name=MN4O W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1260 1030 0 1 {name=l76 sig_type=std_logic lab=SEL4[1]}
C {lab_pin.sym} 1220 1060 0 0 {name=l77 sig_type=std_logic lab=T4B}
C {lab_pin.sym} 1260 1090 0 1 {name=l78 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1260 1060 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {1/0.5, odd input, as MN4E} 1300 1075 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 1060 0 0 {name=MP4O W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1860 1030 0 1 {name=l80 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1820 1060 0 0 {name=l81 sig_type=std_logic lab=T4}
C {lab_pin.sym} 1860 1090 0 1 {name=l82 sig_type=std_logic lab=SEL4[1]}
C {lab_pin.sym} 1860 1060 0 1 {name=l83 sig_type=std_logic lab=VBG}
T {4/0.5, odd input, as MP4E} 1900 1075 0 0 0.15 0.15 {}
T {COMPLEMENTS} 0 1240 0 0 0.5 0.5 {}
T {Rail-domain inverters make the complements of T4 to T0 and draw no static current.} 0 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 1400 0 0 {name=MNI[4:0] W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 1370 0 1 {name=l84 sig_type=std_logic lab=T4B,T3B,T2B,T1B,T0B}
C {lab_pin.sym} 20 1400 0 0 {name=l85 sig_type=std_logic lab=T4,T3,T2,T1,T0}
C {lab_pin.sym} 60 1430 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 1400 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {0.42/0.5: minimum width, drives at most 16 gate pairs} 100 1415 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 1400 0 0 {name=MPI[4:0] W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1400 0 0 {name=l89 sig_type=std_logic lab=T4,T3,T2,T1,T0}
C {lab_pin.sym} 660 1430 0 1 {name=l90 sig_type=std_logic lab=T4B,T3B,T2B,T1B,T0B}
C {lab_pin.sym} 660 1400 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {1/0.5: about twice the NMOS strength} 700 1415 0 0 0.15 0.15 {}
T {VREF FILTER} 0 1540 0 0 0.5 0.5 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1620 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 40 1590 0 1 {name=l92 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 40 1650 0 1 {name=l93 sig_type=std_logic lab=VBG}
T {30 x 30 um, 1.8 pF, top plate on VREF, bottom plate on VBG. VREF follows VBG through it without the
tree's lag, for example after PD, and it holds VREF to VBG while the comparator's input pair draws its
charge as its bias arrives. On a 35 us ramp at tt_27C VREF then stays within 23 mV of its tap, against
72 mV for 2/0.5 gates on rail wells with no capacitor.} 80 1635 0 0 0.15 0.15 {}
C {capa.sym} 640 1620 0 0 {name=CW value=50f lvs_ignore=open}
C {lab_pin.sym} 640 1590 0 1 {name=l94 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 640 1650 0 1 {name=l95 sig_type=std_logic lab=VSS}
T {VREF route to the comparator, about 50 fF until the trim is drawn} 680 1635 0 0 0.15 0.15 {}
