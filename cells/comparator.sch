v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -580 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -560 0 0 {name=p3 lab=INP}
C {ipin.sym} 0 -540 0 0 {name=p4 lab=INN}
C {ipin.sym} 0 -520 0 0 {name=p5 lab=IBN}
C {ipin.sym} 0 -500 0 0 {name=p6 lab=PDH}
C {opin.sym} 0 -480 0 0 {name=p7 lab=CMP}
T {BIAS} 160 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -600 0 0 {name=MB W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l8 lab=IBN}
C {lab_pin.sym} 220 -570 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 180 -600 0 0 {name=l10 lab=IBN}
C {lab_pin.sym} 220 -600 0 1 {name=l11 lab=VSS}
T {MB 8/4: diode for the 1 uA from IBN} 310 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -460 0 0 {name=MBP W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -490 0 1 {name=l12 lab=IBN}
C {lab_pin.sym} 220 -430 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 180 -460 0 0 {name=l14 lab=PDH}
C {lab_pin.sym} 220 -460 0 1 {name=l15 lab=VSS}
T {MBP 1/0.5: holds IBN at VSS in power-down} 310 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -320 0 0 {name=MT W=12 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -350 0 1 {name=l16 lab=TAIL}
C {lab_pin.sym} 220 -290 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 180 -320 0 0 {name=l18 lab=IBN}
C {lab_pin.sym} 220 -320 0 1 {name=l19 lab=VSS}
T {MT 12/4: tail 1.5 uA (was 10/4), wide for 0.2 V headroom at ss_0C. The larger CC of the reference
slowed the rising delay to 0.301 us at tt_27C, and the extra tail current brings it back under 0.3 us} 310 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -180 0 0 {name=MN2 W=3.2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l20 lab=O2}
C {lab_pin.sym} 220 -150 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 180 -180 0 0 {name=l22 lab=IBN}
C {lab_pin.sym} 220 -180 0 1 {name=l23 lab=VSS}
T {MN2 3.2/4: stage 2 load, 0.4 uA} 310 -190 0 0 0.2 0.2 {}
T {INPUT STAGE} 960 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -600 0 0 {name=M1 W=20 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -630 0 1 {name=l24 lab=PG}
C {lab_pin.sym} 1020 -570 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 980 -600 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 1020 -600 0 1 {name=l27 lab=VSS}
T {M1 20/10: input pair, area for the offset sigma} 1110 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -460 0 0 {name=M2 W=20 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -490 0 1 {name=l28 lab=O1}
C {lab_pin.sym} 1020 -430 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 980 -460 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 1020 -460 0 1 {name=l31 lab=VSS}
T {M2 20/10: input pair, area for the offset sigma} 1110 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -320 0 0 {name=M3 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -350 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1020 -290 0 1 {name=l33 lab=PG}
C {lab_pin.sym} 980 -320 0 0 {name=l34 lab=PG}
C {lab_pin.sym} 1020 -320 0 1 {name=l35 lab=VDD}
T {M3 2/10: mirror load, low gm against the offset} 1110 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -180 0 0 {name=M4 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -210 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1020 -150 0 1 {name=l37 lab=O1}
C {lab_pin.sym} 980 -180 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 1020 -180 0 1 {name=l39 lab=VDD}
T {M4 2/10: mirror load, low gm against the offset} 1110 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -40 0 0 {name=MK W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1020 -10 0 1 {name=l41 lab=O1}
C {lab_pin.sym} 980 -40 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 1020 -40 0 1 {name=l43 lab=VSS}
T {MK 1/0.5: keeps O1 above the tail so M2 stays saturated} 1110 -50 0 0 0.2 0.2 {}
T {SECOND STAGE AND OUTPUT} 1760 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -600 0 0 {name=M5 W=0.42 L=3.3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 1820 -570 0 1 {name=l45 lab=O2}
C {lab_pin.sym} 1780 -600 0 0 {name=l46 lab=O1}
C {lab_pin.sym} 1820 -600 0 1 {name=l47 lab=VDD}
T {M5 0.42/3.3: 0.64 of the M4 W/L to meet MN2 at zero input} 1910 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -460 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -490 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1820 -430 0 1 {name=l49 lab=CMP}
C {lab_pin.sym} 1780 -460 0 0 {name=l50 lab=O2}
C {lab_pin.sym} 1820 -460 0 1 {name=l51 lab=VDD}
T {M7 1/0.5: drives 20 fF and R3} 1910 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -320 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 1 {name=l52 lab=CMP}
C {lab_pin.sym} 1820 -290 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1780 -320 0 0 {name=l54 lab=O2}
C {lab_pin.sym} 1820 -320 0 1 {name=l55 lab=VSS}
T {M8 0.42/0.5: light load on O2} 1910 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -180 0 0 {name=MC W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 -210 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} 1820 -150 0 1 {name=l57 lab=O2}
C {lab_pin.sym} 1780 -180 0 0 {name=l58 lab=BOK}
C {lab_pin.sym} 1820 -180 0 1 {name=l59 lab=VDD}
T {MC 0.42/0.5: holds O2 high without bias, so CMP is low} 1910 -190 0 0 0.2 0.2 {}
T {NO-BIAS DETECT} 2560 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 -600 0 0 {name=MD W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 1 {name=l60 lab=NB}
C {lab_pin.sym} 2620 -570 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2580 -600 0 0 {name=l62 lab=IBN}
C {lab_pin.sym} 2620 -600 0 1 {name=l63 lab=VSS}
T {MD 8/4: outruns the pull-up once IBN flows} 2710 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -460 0 0 {name=MU1 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -490 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2620 -430 0 1 {name=l65 lab=NU}
C {lab_pin.sym} 2580 -460 0 0 {name=l66 lab=IBN}
C {lab_pin.sym} 2620 -460 0 1 {name=l67 lab=VDD}
T {MU1 0.42/20: weak pull-up, about 50 nA} 2710 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -320 0 0 {name=MU2 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -350 0 1 {name=l68 lab=NU}
C {lab_pin.sym} 2620 -290 0 1 {name=l69 lab=NV}
C {lab_pin.sym} 2580 -320 0 0 {name=l70 lab=IBN}
C {lab_pin.sym} 2620 -320 0 1 {name=l71 lab=VDD}
T {MU2 0.42/20: weak pull-up, about 50 nA} 2710 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -180 0 0 {name=MU3 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -210 0 1 {name=l72 lab=NV}
C {lab_pin.sym} 2620 -150 0 1 {name=l73 lab=NW}
C {lab_pin.sym} 2580 -180 0 0 {name=l74 lab=IBN}
C {lab_pin.sym} 2620 -180 0 1 {name=l75 lab=VDD}
T {MU3 0.42/20: weak pull-up, about 50 nA} 2710 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 -40 0 0 {name=MU4 W=0.42 L=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -70 0 1 {name=l76 lab=NW}
C {lab_pin.sym} 2620 -10 0 1 {name=l77 lab=NB}
C {lab_pin.sym} 2580 -40 0 0 {name=l78 lab=IBN}
C {lab_pin.sym} 2620 -40 0 1 {name=l79 lab=VDD}
T {MU4 0.42/20: weak pull-up, about 50 nA} 2710 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 100 0 0 {name=MI1 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l80 lab=BOK}
C {lab_pin.sym} 2620 130 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 2580 100 0 0 {name=l82 lab=NB}
C {lab_pin.sym} 2620 100 0 1 {name=l83 lab=VSS}
T {MI1 0.5/0.5: inverter, rail inputs only} 2710 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 240 0 0 {name=MI2 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 210 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2620 270 0 1 {name=l85 lab=BOK}
C {lab_pin.sym} 2580 240 0 0 {name=l86 lab=NR}
C {lab_pin.sym} 2620 240 0 1 {name=l87 lab=VDD}
T {MI2, MI3 2/10 in parallel (were 0.42/20 in series, gated by NB): charge CB with twice the MR1 current,
about 0.2 uA from IBN, so the clamp lets go a set time after bias arrives, 2 to 4 us at any rail. With CC of
the reference at 24x24 um VREF settles from above, so the comparator may wake before VREF has settled and
is ready within the 8-cycle hold after PD} 2710 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 800 0 0 {name=MI3 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l260 lab=VDD}
C {lab_pin.sym} 2620 830 0 1 {name=l261 lab=BOK}
C {lab_pin.sym} 2580 800 0 0 {name=l262 lab=NR}
C {lab_pin.sym} 2620 800 0 1 {name=l263 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 520 0 0 {name=MR1 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 490 0 1 {name=l240 lab=NR}
C {lab_pin.sym} 2620 550 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 2580 520 0 0 {name=l242 lab=IBN}
C {lab_pin.sym} 2620 520 0 1 {name=l243 lab=VSS}
T {MR1 2/10: 0.1 uA copy of IBN for the clamp timer, off without bias} 2710 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 660 0 0 {name=MR2 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 630 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 2620 690 0 1 {name=l251 lab=NR}
C {lab_pin.sym} 2580 660 0 0 {name=l252 lab=NR}
C {lab_pin.sym} 2620 660 0 1 {name=l253 lab=VDD}
T {MR2 2/10: diode of the timer mirror, one unit of MI2 and MI3} 2710 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 380 0 0 {name=CB model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 350 0 1 {name=l200 lab=BOK}
C {lab_pin.sym} 2600 410 0 1 {name=l201 lab=VSS}
T {CB 3x3 um (was 8x8, then 4x4): the clamp lets go under 1 us after bias, so the comparator is
ready within the hold after PD at ss_0C on the extracted core. MS3 and MS4 settle stage 1 within 0.5 us of bias} 2710 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MS3 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l210 lab=PG}
C {lab_pin.sym} 1020 130 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l212 lab=IBN}
C {lab_pin.sym} 1020 100 0 1 {name=l213 lab=VSS}
T {MS3 2/10: 0.1 uA sink from IBN on PG. Without it PG floats up to the rail when M1 is starved and decays
for about 8 us, and MK then holds O1 high, which is the false start-up shunt} 1110 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 240 0 0 {name=MS4 W=2 L=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l220 lab=O1}
C {lab_pin.sym} 1020 270 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 980 240 0 0 {name=l222 lab=IBN}
C {lab_pin.sym} 1020 240 0 1 {name=l223 lab=VSS}
T {MS4 2/10: matches MS3 on O1, so the two sinks add no systematic offset} 1110 230 0 0 0.2 0.2 {}
T {RAIL HEADROOM} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 160 0 0 {name=MRP W=0.42 L=6.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 1820 190 0 1 {name=l301 lab=RV}
C {lab_pin.sym} 1780 160 0 0 {name=l302 lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l303 lab=VDD}
T {MRP 0.42/6.6: half of M5 at full gate drive, sets RV high once M5 could hold O2 with twice MN2} 1910 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=MRN W=3.2 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l310 lab=RV}
C {lab_pin.sym} 1820 330 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1780 300 0 0 {name=l312 lab=IBN}
C {lab_pin.sym} 1820 300 0 1 {name=l313 lab=VSS}
T {MRN 3.2/4: copy of MN2 against MRP} 1910 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 440 0 0 {name=MC2 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 1820 470 0 1 {name=l321 lab=O2}
C {lab_pin.sym} 1780 440 0 0 {name=l322 lab=RV}
C {lab_pin.sym} 1820 440 0 1 {name=l323 lab=VDD}
T {MC2 0.42/0.5: holds O2 high while the rail is too low for M5. The bias can arrive\nat a 0.9 V rail during a slow ramp, where M5 loses to MN2 and CMP went high} 1910 430 0 0 0.2 0.2 {}
