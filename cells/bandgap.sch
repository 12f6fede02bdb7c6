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
C {iopin.sym} -300 160 0 0 {name=p4 lab=RT}
C {opin.sym} -300 200 0 0 {name=p5 lab=IBN}
T {CORE} 0 0 0 0 0.5 0.5 {}
T {Q2 is 24 separate units, each with its own mismatch draw. I = VT ln24 / Rc, about 1.8 uA a branch.
Every resistor is built from one 1.41 x 26.8 um unit. RB equals RA plus the trim string above RT (4 units),
so both branches carry the same current, and VREF = VBE1 + (Ra / Rc) VT ln24 at the string's centre tap.} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 180 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 180 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l3 sig_type=std_logic lab=A}
T {unit emitter, centre of the array} 40 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/pnp_05v5.sym} 220 180 0 0 {name=Q2[23:0]
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X}
C {lab_pin.sym} 240 210 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 180 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 240 150 0 1 {name=l6 sig_type=std_logic lab=E2}
T {24 units around Q1 for VT ln24} 260 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 440 180 0 0 {name=RA[43:0]
W=1.41
L=26.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 440 150 0 0 {name=l7 sig_type=std_logic lab=RT,NA[42:0]}
C {lab_pin.sym} 440 210 0 0 {name=l8 sig_type=std_logic lab=NA[42:0],A}
C {lab_pin.sym} 420 180 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {44 units, 6.45 k each, RT to A} 480 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 660 180 0 0 {name=RB[47:0]
W=1.41
L=26.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 660 150 0 0 {name=l10 sig_type=std_logic lab=VBG,NB[46:0]}
C {lab_pin.sym} 660 210 0 0 {name=l11 sig_type=std_logic lab=NB[46:0],B}
C {lab_pin.sym} 640 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {48 units, RA plus the trim string} 700 225 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 880 180 0 0 {name=RC[6:0]
W=1.41
L=26.8
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 150 0 0 {name=l13 sig_type=std_logic lab=B,NC[5:0]}
C {lab_pin.sym} 880 210 0 0 {name=l14 sig_type=std_logic lab=NC[5:0],E2}
C {lab_pin.sym} 860 180 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {7 units, Ra / Rc sets the PTAT share} 920 225 0 0 0.15 0.15 {}
T {AMPLIFIER} 0 340 0 0 0.5 0.5 {}
T {MP1 and MP2 run in weak inversion (W/L 200, 2592 um2 each) for an offset sigma near 0.43 mV. Their wells are TAIL,
which carries about 6 pF of gate and well capacitance. MN6 and MN6B share R6, so the cascode bias follows the loop.} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MP1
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
C {lab_pin.sym} 20 550 0 1 {name=l16 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 490 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 520 0 0 {name=l18 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 520 0 1 {name=l19 sig_type=std_logic lab=TAIL}
T {720/3.6 in 24 fingers, W/L 200 in weak inversion} 40 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 520 0 0 {name=MP2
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
C {lab_pin.sym} 240 550 0 1 {name=l20 sig_type=std_logic lab=X}
C {lab_pin.sym} 240 490 0 1 {name=l21 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 200 520 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 240 520 0 1 {name=l23 sig_type=std_logic lab=TAIL}
T {matches MP1} 260 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 520 0 0 {name=MN3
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
C {lab_pin.sym} 460 490 0 1 {name=l24 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 550 0 1 {name=l25 sig_type=std_logic lab=S3}
C {lab_pin.sym} 420 520 0 0 {name=l26 sig_type=std_logic lab=D1}
C {lab_pin.sym} 460 520 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {10/10 load, degenerated to a third of the pair gm} 480 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 520 0 0 {name=MN4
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
C {lab_pin.sym} 680 490 0 1 {name=l28 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 550 0 1 {name=l29 sig_type=std_logic lab=S4}
C {lab_pin.sym} 640 520 0 0 {name=l30 sig_type=std_logic lab=D1}
C {lab_pin.sym} 680 520 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {matches MN3} 700 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 880 520 0 0 {name=R3
W=0.69
L=955
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 880 490 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 550 0 0 {name=l33 sig_type=std_logic lab=S3}
C {lab_pin.sym} 860 520 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {0.69 x 955 um, about 440 k of degeneration} 920 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1100 520 0 0 {name=R4
W=0.69
L=955
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 490 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 550 0 0 {name=l36 sig_type=std_logic lab=S4}
C {lab_pin.sym} 1080 520 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {matches R3} 1140 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 520 0 0 {name=CC model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 490 0 0 {name=l38 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 550 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {22.4 x 22.4 um, about 1 pF, dominant pole at X; 68 deg at tt with the cascode} 1360 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 520 0 0 {name=MN6B
W=0.5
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
C {lab_pin.sym} 1780 490 0 1 {name=l40 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1780 550 0 1 {name=l41 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1740 520 0 0 {name=l42 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 520 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {0.5/2, about 80 nA of cascode bias} 1800 565 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1980 520 0 0 {name=R6
W=0.69
L=1910
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1980 490 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 550 0 0 {name=l45 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1960 520 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {twice R3, so MN6 cannot latch a high-current state} 2020 565 0 0 0.15 0.15 {}
T {OUTPUT MIRROR} 0 680 0 0 0.5 0.5 {}
T {The output device is cascoded, so the rail's ripple no longer moves its drain current through its output conductance.
MC8's gate is biased apart from GA, because its gate capacitance to VBG on GA cost 4 dB of supply rejection at 80 kHz.
MPB and MPB2 are long, so GC sits about 0.4 V under GA; MNGD grounds GC in power-down, so the cascode is fully on at the restart.} 0 720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 860 0 0 {name=MP7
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
C {lab_pin.sym} 20 830 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 860 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {one 2/2 unit, diode of the output mirror} 40 905 0 0 0.15 0.15 {}
N -20 860 -20 890 {}
N -20 890 20 890 {}
N 20 890 20 920 {}
N 20 920 120 920 {}
N 20 920 20 970 {}
N -180 920 20 920 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 890 0 0 {name=MP17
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
C {lab_pin.sym} -180 860 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 890 0 0 {name=l50 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -180 890 0 1 {name=l51 sig_type=std_logic lab=VDD}
T {1/1, pulls the mirror gates to VDD in power-down} -160 935 0 0 0.15 0.15 {}
C {res.sym} 120 950 0 0 {name=RLOOP
value=20
footprint=1206
device=resistor
m=1
lvs_ignore=short}
C {lab_pin.sym} 120 980 0 0 {name=l52 sig_type=std_logic lab=GA}
T {estimated wire, loop break for the AC testbench} 160 995 0 0 0.15 0.15 {}
T {The diode side of RLOOP is wired, not labelled, so the LVS netlist that shorts RLOOP keeps the one name GA} 160 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MN6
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
C {lab_pin.sym} 20 1030 0 1 {name=l53 sig_type=std_logic lab=S6}
C {lab_pin.sym} -20 1000 0 0 {name=l54 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 1000 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {2/2 second stage} 40 1045 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 860 0 0 {name=MP5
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
C {lab_pin.sym} 460 890 0 1 {name=l56 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 460 830 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 860 0 0 {name=l58 sig_type=std_logic lab=GA}
C {lab_pin.sym} 460 860 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {2 units, amplifier tail} 480 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 860 0 0 {name=MP8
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
C {lab_pin.sym} 680 890 0 1 {name=l60 sig_type=std_logic lab=VC8}
C {lab_pin.sym} 680 830 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 860 0 0 {name=l62 sig_type=std_logic lab=GA}
C {lab_pin.sym} 680 860 0 1 {name=l63 sig_type=std_logic lab=VDD}
T {15 units, output device} 700 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 860 0 0 {name=MC8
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
C {lab_pin.sym} 900 890 0 1 {name=l64 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 900 830 0 1 {name=l65 sig_type=std_logic lab=VC8}
C {lab_pin.sym} 860 860 0 0 {name=l66 sig_type=std_logic lab=GC}
C {lab_pin.sym} 900 860 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {15 units, cascode, about 0.4 V across MP8} 920 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 860 0 0 {name=MP9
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
C {lab_pin.sym} 1120 890 0 1 {name=l68 sig_type=std_logic lab=IBS}
C {lab_pin.sym} 1120 830 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 860 0 0 {name=l70 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1120 860 0 1 {name=l71 sig_type=std_logic lab=VDD}
T {4 units, about 1 uA of IBN} 1140 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 860 0 0 {name=MPBS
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
C {lab_pin.sym} 1340 890 0 1 {name=l72 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1340 830 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 860 0 0 {name=l74 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1340 860 0 1 {name=l75 sig_type=std_logic lab=VDD}
T {opens the bias string in power-down} 1360 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 860 0 0 {name=MPB2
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1560 890 0 1 {name=l76 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1560 830 0 1 {name=l77 sig_type=std_logic lab=GS}
C {lab_pin.sym} 1520 860 0 0 {name=l78 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1560 860 0 1 {name=l79 sig_type=std_logic lab=VDD}
T {0.42/20, cascode bias diode} 1580 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 860 0 0 {name=MPB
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1780 890 0 1 {name=l80 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1780 830 0 1 {name=l81 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1740 860 0 0 {name=l82 sig_type=std_logic lab=GC}
C {lab_pin.sym} 1780 860 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {0.42/20, in series with MPB2} 1800 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 860 0 0 {name=MNGD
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
C {lab_pin.sym} 2000 830 0 1 {name=l84 sig_type=std_logic lab=GC}
C {lab_pin.sym} 2000 890 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 860 0 0 {name=l86 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 2000 860 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {grounds GC in power-down} 2020 905 0 0 0.15 0.15 {}
T {BIAS OUTPUT} 0 1160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1260 0 0 {name=MP10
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
C {lab_pin.sym} 20 1290 0 1 {name=l88 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 20 1230 0 1 {name=l89 sig_type=std_logic lab=IBS}
C {lab_pin.sym} -20 1260 0 0 {name=l90 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 1260 0 1 {name=l91 sig_type=std_logic lab=VDD}
T {2/1 switch, IBN off until VBG is up} 40 1305 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1260 0 0 {name=MP26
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
C {lab_pin.sym} 240 1290 0 1 {name=l92 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 240 1230 0 1 {name=l93 sig_type=std_logic lab=IBR}
C {lab_pin.sym} 200 1260 0 0 {name=l94 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 240 1260 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {2/1 switch, IBN off until the rail check passes} 260 1305 0 0 0.15 0.15 {}
T {TAIL BOOST} 0 1420 0 0 0.5 0.5 {}
T {After power-down or on a cold ramp TAIL starts far below its operating point, and 0.5 uA charges its 6 pF at 0.1 V/us.
While the pair is starved, D1 stays below MN3S's threshold, SNS is pulled up by MP5R and MPBO adds 6 units into TAIL.
Once the pair carries current MN3S wins, so the boost ends before TAIL reaches its operating point and nothing overshoots.} 0 1460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1600 0 0 {name=MP5R
W=2
L=8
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
C {lab_pin.sym} 20 1630 0 1 {name=l96 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 20 1570 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 1600 0 1 {name=l99 sig_type=std_logic lab=VDD}
T {2/8, a quarter unit, about 70 nA} 40 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1600 0 0 {name=MN3S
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
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 240 1570 0 1 {name=l100 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 240 1630 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1600 0 0 {name=l102 sig_type=std_logic lab=D1}
C {lab_pin.sym} 240 1600 0 1 {name=l103 sig_type=std_logic lab=VSS}
T {0.42/4, trips near a third of the pair current} 260 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1600 0 0 {name=MNSP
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
C {lab_pin.sym} 460 1570 0 1 {name=l104 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 460 1630 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l106 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 460 1600 0 1 {name=l107 sig_type=std_logic lab=VSS}
T {holds SNS low in power-down} 480 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1600 0 0 {name=MPSI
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
C {lab_pin.sym} 680 1630 0 1 {name=l108 sig_type=std_logic lab=SNSB}
C {lab_pin.sym} 680 1570 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1600 0 0 {name=l110 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 680 1600 0 1 {name=l111 sig_type=std_logic lab=VDD}
T {minimum inverter} 700 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1600 0 0 {name=MNSI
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
C {lab_pin.sym} 900 1570 0 1 {name=l112 sig_type=std_logic lab=SNSB}
C {lab_pin.sym} 900 1630 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1600 0 0 {name=l114 sig_type=std_logic lab=SNS}
C {lab_pin.sym} 900 1600 0 1 {name=l115 sig_type=std_logic lab=VSS}
T {minimum inverter} 920 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1600 0 0 {name=MPBO
W=2
L=2
nf=1
mult=6
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1120 1630 0 1 {name=l116 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1120 1570 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1600 0 0 {name=l118 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1120 1600 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {6 units, about 1.5 uA while boosting} 1140 1645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1320 1600 0 0 {name=MPSW
W=2
L=0.5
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
C {lab_pin.sym} 1340 1630 0 1 {name=l120 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1340 1570 0 1 {name=l121 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1300 1600 0 0 {name=l122 sig_type=std_logic lab=SNSB}
C {lab_pin.sym} 1340 1600 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {2/0.5 switch} 1360 1645 0 0 0.15 0.15 {}
T {RAIL CHECK} 0 1760 0 0 0.5 0.5 {}
T {MP27 needs about VBG + |VTP| of rail (2.0 V at ff_70C, 2.4 V at ss_0C) to beat the 0.2 uA sink MN28.
Until it does, ROKB holds IBN off and grounds it, so the comparator keeps CMP low. In power-down VBG is 0, so MN28 draws nothing.} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1940 0 0 {name=MP27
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
C {lab_pin.sym} 20 1970 0 1 {name=l124 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 20 1910 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1940 0 0 {name=l126 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 20 1940 0 1 {name=l127 sig_type=std_logic lab=VDD}
T {2/1, needs VBG + |VTP| of rail to win} 40 1985 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1940 0 0 {name=MN28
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
C {lab_pin.sym} 240 1910 0 1 {name=l128 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 240 1970 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 1940 0 0 {name=l130 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 240 1940 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {0.42/20, 0.2 uA sink at VBG} 260 1985 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1940 0 0 {name=MP29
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
C {lab_pin.sym} 460 1970 0 1 {name=l132 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 460 1910 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1940 0 0 {name=l134 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 460 1940 0 1 {name=l135 sig_type=std_logic lab=VDD}
T {minimum inverter} 480 1985 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1940 0 0 {name=MN29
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
C {lab_pin.sym} 680 1910 0 1 {name=l136 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 680 1970 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1940 0 0 {name=l138 sig_type=std_logic lab=ROK}
C {lab_pin.sym} 680 1940 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {minimum inverter} 700 1985 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1940 0 0 {name=MN30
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
C {lab_pin.sym} 900 1910 0 1 {name=l140 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 900 1970 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 1940 0 0 {name=l142 sig_type=std_logic lab=ROKB}
C {lab_pin.sym} 900 1940 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {grounds IBN while it is held off} 920 1985 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 1940 0 0 {name=MN31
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
C {lab_pin.sym} 1120 1910 0 1 {name=l144 sig_type=std_logic lab=IBN}
C {lab_pin.sym} 1120 1970 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 1940 0 0 {name=l146 sig_type=std_logic lab=S}
C {lab_pin.sym} 1120 1940 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {grounds IBN until VBG is up} 1140 1985 0 0 0.15 0.15 {}
T {START-UP} 0 2100 0 0 0.5 0.5 {}
T {S is high while VBG is below about one NMOS threshold and the output mirror carries little current. SB then turns on MP15,
which charges X slowly, and MN24 precharges D1. MNSM ends the start-up as soon as the mirror conducts, before VBG has risen,
because VBG lags X by the mirror and the core, and a start-up that waited for VBG overcharged X and slammed VBG towards the rail.
MP10 holds IBN off while S is high, so the comparator gets no bias before VBG is up.} 0 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 2320 0 0 {name=MP11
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 240 2350 0 1 {name=l148 sig_type=std_logic lab=U1}
C {lab_pin.sym} 240 2290 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 2320 0 0 {name=l150 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 240 2320 0 1 {name=l151 sig_type=std_logic lab=VDD}
T {0.42/20, opened by PDH} 260 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 2320 0 0 {name=MP12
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 460 2350 0 1 {name=l152 sig_type=std_logic lab=U2}
C {lab_pin.sym} 460 2290 0 1 {name=l153 sig_type=std_logic lab=U1}
C {lab_pin.sym} 420 2320 0 0 {name=l154 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 460 2320 0 1 {name=l155 sig_type=std_logic lab=VDD}
T {0.42/20, weakens as VBG rises} 480 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 2320 0 0 {name=MP13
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 680 2350 0 1 {name=l156 sig_type=std_logic lab=S}
C {lab_pin.sym} 680 2290 0 1 {name=l157 sig_type=std_logic lab=U2}
C {lab_pin.sym} 640 2320 0 0 {name=l158 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 680 2320 0 1 {name=l159 sig_type=std_logic lab=VDD}
T {0.42/20, about 90 nA at 3 V in all} 700 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 2320 0 0 {name=MN14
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
C {lab_pin.sym} 900 2290 0 1 {name=l160 sig_type=std_logic lab=S}
C {lab_pin.sym} 900 2350 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2320 0 0 {name=l162 sig_type=std_logic lab=VBG}
C {lab_pin.sym} 900 2320 0 1 {name=l163 sig_type=std_logic lab=VSS}
T {1/4, trips S when VBG passes one threshold} 920 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 2320 0 0 {name=MPS
W=2
L=8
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
C {lab_pin.sym} 1120 2350 0 1 {name=l164 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1120 2290 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 2320 0 0 {name=l166 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1120 2320 0 1 {name=l167 sig_type=std_logic lab=VDD}
T {2/8, a quarter unit of the mirror} 1140 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 2320 0 0 {name=MNSD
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
C {lab_pin.sym} 1340 2290 0 1 {name=l168 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1340 2350 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 2320 0 0 {name=l170 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1340 2320 0 1 {name=l171 sig_type=std_logic lab=VSS}
T {0.42/20 diode} 1360 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1540 2320 0 0 {name=MNSM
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
C {lab_pin.sym} 1560 2290 0 1 {name=l172 sig_type=std_logic lab=S}
C {lab_pin.sym} 1560 2350 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 2320 0 0 {name=l174 sig_type=std_logic lab=SM}
C {lab_pin.sym} 1560 2320 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {0.42/1, twenty times MNSD, trips S at about a third of the mirror current} 1580 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 2320 0 0 {name=MP25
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
C {lab_pin.sym} 1780 2350 0 1 {name=l176 sig_type=std_logic lab=SB}
C {lab_pin.sym} 1780 2290 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 2320 0 0 {name=l178 sig_type=std_logic lab=S}
C {lab_pin.sym} 1780 2320 0 1 {name=l179 sig_type=std_logic lab=VDD}
T {inverter of S} 1800 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1980 2320 0 0 {name=MN25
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
C {lab_pin.sym} 2000 2290 0 1 {name=l180 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2000 2350 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1960 2320 0 0 {name=l182 sig_type=std_logic lab=S}
C {lab_pin.sym} 2000 2320 0 1 {name=l183 sig_type=std_logic lab=VSS}
T {inverter of S} 2020 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2320 0 0 {name=MP15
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2220 2350 0 1 {name=l184 sig_type=std_logic lab=X}
C {lab_pin.sym} 2220 2290 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2320 0 0 {name=l186 sig_type=std_logic lab=SB}
C {lab_pin.sym} 2220 2320 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {0.42/20 injector into X, about 1 uA at 3 V} 2240 2365 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2420 2320 0 0 {name=MN24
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
C {lab_pin.sym} 2440 2290 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2440 2350 0 1 {name=l189 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2400 2320 0 0 {name=l190 sig_type=std_logic lab=S}
C {lab_pin.sym} 2440 2320 0 1 {name=l191 sig_type=std_logic lab=VSS}
T {0.42/10 precharge of D1} 2460 2365 0 0 0.15 0.15 {}
T {POWER-DOWN} 0 2480 0 0 0.5 0.5 {}
T {PDH opens MP11 and MPBS, grounds S, X, D1, GC and SNS, and pulls GA and the mirror gates to VDD through MP17.} 0 2520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2640 0 0 {name=MP20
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
C {lab_pin.sym} 20 2670 0 1 {name=l192 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 2610 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2640 0 0 {name=l194 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 20 2640 0 1 {name=l195 sig_type=std_logic lab=VDD}
T {PDH inverter} 40 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 2640 0 0 {name=MN21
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
C {lab_pin.sym} 240 2610 0 1 {name=l196 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 240 2670 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 2640 0 0 {name=l198 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 240 2640 0 1 {name=l199 sig_type=std_logic lab=VSS}
T {PDH inverter} 260 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2640 0 0 {name=MN16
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
C {lab_pin.sym} 680 2610 0 1 {name=l200 sig_type=std_logic lab=S}
C {lab_pin.sym} 680 2670 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2640 0 0 {name=l202 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 680 2640 0 1 {name=l203 sig_type=std_logic lab=VSS}
T {grounds S in power-down} 700 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 2640 0 0 {name=MN18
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
C {lab_pin.sym} 900 2610 0 1 {name=l204 sig_type=std_logic lab=X}
C {lab_pin.sym} 900 2670 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 2640 0 0 {name=l206 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 900 2640 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {grounds X in power-down} 920 2685 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2640 0 0 {name=MN19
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
C {lab_pin.sym} 1120 2610 0 1 {name=l208 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1120 2670 0 1 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1080 2640 0 0 {name=l210 sig_type=std_logic lab=PDH}
C {lab_pin.sym} 1120 2640 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {grounds D1 in power-down} 1140 2685 0 0 0.15 0.15 {}
