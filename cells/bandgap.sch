v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 80 0 0 {name=p2 lab=PDH}
C {opin.sym} -300 120 0 0 {name=p3 lab=VBG}
C {iopin.sym} -300 140 0 0 {name=p5 lab=RT}
C {opin.sym} -300 160 0 0 {name=p4 lab=IBN}
T {CORE} 0 0 0 0 0.5 0.5 {}
T {Q2 is 24 separate units, each with its own mismatch draw. I = VT ln24 / Rc, about 1.9 uA a branch.
Ra / Rc sets VREF = VBE1 + (Ra / Rc) VT ln24 = 1.236 V. All three resistors are 1.41 um wide so their ratio tracks.} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 160 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
T {unit emitter, centre of the 5 x 5 array} 40 205 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=l12 sig_type=std_logic lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 220 160 0 0 {name=Q2[23:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
T {24 units around Q1 for VT ln24} 260 205 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 190 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 130 0 1 {name=l15 sig_type=std_logic lab=E2}
C {sky130_fd_pr/res_high_po.sym} 440 160 0 0 {name=RA[43:0]
W=1.41
L=25.3
model=res_high_po
spiceprefix=X
mult=1}
T {44 units of 1.41 x 25.3 um (6.1 k each), RT to A; the trim string above RT adds 4 units} 480 205 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 130 0 0 {name=l16 sig_type=std_logic lab=RT,NA[42:0]}
C {lab_pin.sym} 440 190 0 0 {name=l17 sig_type=std_logic lab=NA[42:0],A}
C {lab_pin.sym} 420 160 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 660 160 0 0 {name=RB[47:0]
W=1.41
L=25.3
model=res_high_po
spiceprefix=X
mult=1}
T {48 units, equal to RA with the trim string, so both branches carry the same current} 700 205 0 0 0.15 0.15 {}
C {lab_pin.sym} 660 130 0 0 {name=l19 sig_type=std_logic lab=VBG,NB[46:0]}
C {lab_pin.sym} 660 190 0 0 {name=l20 sig_type=std_logic lab=NB[46:0],B}
C {lab_pin.sym} 640 160 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 160 0 0 {name=RC[6:0]
W=1.41
L=25.3
model=res_high_po
spiceprefix=X
mult=1}
T {7 units, Ra / Rc sets the PTAT share} 920 205 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 130 0 0 {name=l22 sig_type=std_logic lab=B,NC[5:0]}
C {lab_pin.sym} 880 190 0 0 {name=l23 sig_type=std_logic lab=NC[5:0],E2}
C {lab_pin.sym} 860 160 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {AMPLIFIER} 0 340 0 0 0.5 0.5 {}
T {MP1 and MP2 run in weak inversion (W/L 200, 2592 um2 each) for an offset sigma near 0.43 mV.
R3 and R4 degenerate the load to under a third of the pair's gm. R6 is twice R3, so MN6 can never pull G
harder than the load can sink the tail current it sets; with equal resistors a high-current state latches.
CC sets the dominant pole at X. RLOOP is the estimated wire where benches/refloop.py breaks the loop.
The gates behind RLOOP are wired without a label so that the LVS netlist shorts RLOOP.} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 590 0 0 {name=MP1
W=720
L=3.6
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {720/3.6 in 24 fingers (was 360/3.6), W/L 200 in weak inversion, 2592 um2.
The pair is most of the offset (0.47 of 0.57 mV before), so its area was doubled} 40 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 620 0 1 {name=l25 sig_type=std_logic lab=D1}
C {lab_pin.sym} -20 590 0 0 {name=l26 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 560 0 1 {name=l27 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 590 0 1 {name=l28 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 590 0 0 {name=MP2
W=720
L=3.6
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {matches MP1} 260 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 620 0 1 {name=l29 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 590 0 0 {name=l30 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 560 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 240 590 0 1 {name=l32 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 590 0 0 {name=MN3
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {10/10 load, degenerated to a third of the pair gm} 480 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 560 0 1 {name=l33 sig_type=std_logic lab=D1}
C {lab_pin.sym} 420 590 0 0 {name=l34 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 620 0 1 {name=l35 sig_type=std_logic lab=S3}
C {lab_pin.sym} 460 590 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 590 0 0 {name=MN4
W=10
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {matches MN3} 700 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 560 0 1 {name=l37 sig_type=std_logic lab=X}
C {lab_pin.sym} 640 590 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 680 620 0 1 {name=l39 sig_type=std_logic lab=S4}
C {lab_pin.sym} 680 590 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 590 0 0 {name=R3
W=0.69
L=955
model=res_high_po
spiceprefix=X
mult=1}
T {0.69 x 955 um, about 440 k of degeneration} 920 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 880 560 0 0 {name=l41 sig_type=std_logic lab=S3}
C {lab_pin.sym} 880 620 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 590 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1100 590 0 0 {name=R4
W=0.69
L=955
model=res_high_po
spiceprefix=X
mult=1}
T {matches R3} 1140 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1100 560 0 0 {name=l44 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1100 620 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 590 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 590 0 0 {name=CC model=cap_mim_m3_1 W=23.35 L=23.35 MF=2 spiceprefix=X}
T {two plates of 23.35 x 23.35 um (1090 um2, the area of 33 x 33; the kit's plate is at most 30 um),
about 2.2 pF (was 24 x 24, then 30 x 30), dominant pole at X. At 30 um VREF dipped 3.4 % below
its final value at the release after PD at tt_27C (extracted core with the trim). With less, VREF undershot by
3 to 4 % while settling from above after a start or PD, and a comparator released in the dip
latched a false shunt with the rail held at 3.0 V (extracted core)} 1360 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 560 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 620 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 590 0 0 {name=MN6
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {2/2 second stage} 1580 635 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 560 0 1 {name=l49 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1520 590 0 0 {name=l50 sig_type=std_logic lab=X}
C {lab_pin.sym} 1560 620 0 1 {name=l51 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1560 590 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 810 0 0 {name=R6
W=0.69
L=1910
model=res_high_po
spiceprefix=X
mult=1}
T {twice R3, so MN6 cannot latch a high-current state} 40 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 780 0 0 {name=l53 sig_type=std_logic lab=S6}
C {lab_pin.sym} 0 840 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 810 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 810 0 0 {name=MP7
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {one 2/2 unit, diode of the output mirror} 260 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 840 0 1 {name=l56 sig_type=std_logic lab=GA}
C {lab_pin.sym} 200 810 0 0 {name=l57 sig_type=std_logic lab=GA}
C {lab_pin.sym} 240 780 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 240 810 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {res.sym} 440 810 0 0 {name=RLOOP
value=20
footprint=1206
device=resistor
m=1
lvs_ignore=short}
T {estimated wire, loop break for the AC testbench} 480 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 780 0 0 {name=l60 sig_type=std_logic lab=GA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 810 0 0 {name=MP5
W=2
L=2
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {2 units, amplifier tail from the output mirror} 700 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 840 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 780 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 810 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 810 0 0 {name=MP8
W=2
L=2
nf=1
mult=15
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {15 units, output device} 920 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 840 0 1 {name=l64 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 900 780 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 810 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 810 0 0 {name=MP9
W=2
L=2
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {4 units, about 1 uA of IBN} 1140 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 840 0 1 {name=l67 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1120 780 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 810 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 810 0 0 {name=MP10
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {2/1 switch, IBN off until VREF is up} 1360 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 840 0 1 {name=l70 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 1300 810 0 0 {name=l71 sig_type=std_logic lab=S}
C {lab_pin.sym} 1340 780 0 1 {name=l72 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1340 810 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 810 0 0 {name=MP26
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {2/1 switch, IBN off until the rail check passes} 1580 855 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 840 0 1 {name=l74 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1520 810 0 0 {name=l75 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 1560 780 0 1 {name=l76 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 1560 810 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 440 840 440 940 {}
N 640 810 640 940 {}
N 860 810 860 940 {}
N 1080 810 1080 940 {}
N 440 940 640 940 {}
N 640 940 860 940 {}
N 860 940 1080 940 {}
T {RAIL CHECK} 0 990 0 0 0.5 0.5 {}
T {MP27 needs about RT + |VTP| of rail (2.0 V at ff_70C, 2.35 V at ss_0C) to beat the 0.3 uA sink MN28.
Below that, MP26 holds IBN off, so the comparator sees no bias while its second stage lacks headroom
and cannot hold CMP low. MN30 and MN31 ground IBN while it is held off, so switch leakage cannot half-bias
the comparator. In power-down RT is 0, so MN28 draws nothing. Both gates sit on RT, the foot of the trim
string, about 25 mV below code 0's tap: gated from VBG, 25 mV above it, the check let IBN through
at the 2.4 V crossing at ss_0C, and the comparator's pair kicked VREF by up to 4.9 % there.} 0 1030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1210 0 0 {name=MP27
W=2
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {2/1, needs RT + |VTP| of rail to win} 40 1255 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1240 0 1 {name=l78 sig_type=std_logic lab=ROK}
C {lab_pin.sym} -20 1210 0 0 {name=l79 sig_type=std_logic lab=RT}
C {lab_pin.sym} 20 1180 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1210 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1210 0 0 {name=MN28
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {0.42/20, 0.3 uA sink at RT} 260 1255 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1180 0 1 {name=l82 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 200 1210 0 0 {name=l83 sig_type=std_logic lab=RT}
C {lab_pin.sym} 240 1240 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1210 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1210 0 0 {name=MP29
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {minimum inverter} 480 1255 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1240 0 1 {name=l86 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 420 1210 0 0 {name=l87 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 460 1180 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1210 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1210 0 0 {name=MN29
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {minimum inverter} 700 1255 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 1180 0 1 {name=l90 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 640 1210 0 0 {name=l91 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 680 1240 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1210 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1210 0 0 {name=MN30
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {grounds IBN while it is held off} 920 1255 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1180 0 1 {name=l94 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 860 1210 0 0 {name=l95 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 900 1240 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1210 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1210 0 0 {name=MN31
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {grounds IBN until VREF is up} 1140 1255 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1180 0 1 {name=l98 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1080 1210 0 0 {name=l99 sig_type=std_logic lab=S}
C {lab_pin.sym} 1120 1240 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1210 0 1 {name=l101 sig_type=std_logic lab=VSS}
T {START-UP} 0 1390 0 0 0.5 0.5 {}
T {S is high while VBG is below about one NMOS threshold. SB then turns MP15 on, which charges X, and MN24
precharges D1, until VBG trips MN14. MP12 and MP13 weaken as VBG rises. At L = 10 um (was 20) S rises twice as fast after PD, which
brings the comparator's bias 0.5 to 1 us earlier at ss_0C.
MP10 holds IBN off while S is high, so the comparator gets no bias before VBG is up.} 0 1430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1580 0 0 {name=MP11
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {0.42/10 (was 0.42/20), opened by PDH} 40 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1610 0 1 {name=l102 sig_type=std_logic lab=U1}
C {lab_pin.sym} -20 1580 0 0 {name=l103 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 20 1550 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1580 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1580 0 0 {name=MP12
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {0.42/10 (was 0.42/20), weakens as VBG rises} 260 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1610 0 1 {name=l106 sig_type=std_logic lab=U2}
C {lab_pin.sym} 200 1580 0 0 {name=l107 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 240 1550 0 1 {name=l108 sig_type=std_logic lab=U1}
C {lab_pin.sym} 240 1580 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1580 0 0 {name=MP13
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {0.42/10 (was 0.42/20); the stack adds about 50 nA to the reference's supply at 3 V} 480 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1610 0 1 {name=l110 sig_type=std_logic lab=S}
C {lab_pin.sym} 420 1580 0 0 {name=l111 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 460 1550 0 1 {name=l112 sig_type=std_logic lab=U2}
C {lab_pin.sym} 460 1580 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1580 0 0 {name=MN14
W=1
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {1/4, trips S when VBG passes one threshold} 700 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 1550 0 1 {name=l114 sig_type=std_logic lab=S}
C {lab_pin.sym} 640 1580 0 0 {name=l115 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 680 1610 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1580 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1580 0 0 {name=MP25
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {inverter of S} 920 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1610 0 1 {name=l118 sig_type=std_logic lab=SB}
C {lab_pin.sym} 860 1580 0 0 {name=l119 sig_type=std_logic lab=S}
C {lab_pin.sym} 900 1550 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 1580 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1580 0 0 {name=MN25
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {inverter of S} 1140 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1550 0 1 {name=l122 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1080 1580 0 0 {name=l123 sig_type=std_logic lab=S}
C {lab_pin.sym} 1120 1610 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1580 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1580 0 0 {name=MP15
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {0.42/4 injector into X} 1360 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 1340 1610 0 1 {name=l126 sig_type=std_logic lab=X}
C {lab_pin.sym} 1300 1580 0 0 {name=l127 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1340 1550 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 1580 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 1580 0 0 {name=MN24
W=0.42
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {0.42/10 precharge of D1} 1580 1625 0 0 0.15 0.15 {}
C {lab_pin.sym} 1560 1550 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1580 0 0 {name=l131 sig_type=std_logic lab=S}
C {lab_pin.sym} 1560 1610 0 1 {name=l132 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1560 1580 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {POWER-DOWN} 0 1760 0 0 0.5 0.5 {}
T {PDH opens MP11, grounds S, X and D1, and pulls GA and the mirror gates to VDD through MP17.} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1890 0 0 {name=MP20
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {PDH inverter} 40 1935 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1920 0 1 {name=l134 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -20 1890 0 0 {name=l135 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 20 1860 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1890 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1890 0 0 {name=MN21
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {PDH inverter} 260 1935 0 0 0.15 0.15 {}
C {lab_pin.sym} 240 1860 0 1 {name=l138 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 200 1890 0 0 {name=l139 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 240 1920 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 1890 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1890 0 0 {name=MP17
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
T {1/1, pulls the mirror gates to VDD in power-down} 480 1935 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1920 0 1 {name=l142 sig_type=std_logic lab=GA}
C {lab_pin.sym} 420 1890 0 0 {name=l143 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 460 1860 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 1890 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1890 0 0 {name=MN16
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {grounds S in power-down} 700 1935 0 0 0.15 0.15 {}
C {lab_pin.sym} 680 1860 0 1 {name=l146 sig_type=std_logic lab=S}
C {lab_pin.sym} 640 1890 0 0 {name=l147 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 680 1920 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1890 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1890 0 0 {name=MN18
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {grounds X in power-down} 920 1935 0 0 0.15 0.15 {}
C {lab_pin.sym} 900 1860 0 1 {name=l150 sig_type=std_logic lab=X}
C {lab_pin.sym} 860 1890 0 0 {name=l151 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 900 1920 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 1890 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1890 0 0 {name=MN19
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
T {grounds D1 in power-down} 1140 1935 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 1860 0 1 {name=l154 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1080 1890 0 0 {name=l155 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1120 1920 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1890 0 1 {name=l157 sig_type=std_logic lab=VSS}
