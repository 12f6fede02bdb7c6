source [file join [file dirname [info script]] draw.tcl]

# SIZES
# name type W L nf row drain gate source body; rows are stacked in order of
# first use, bottom first.
# M1 and M2 are split in halves, placed M1 M2 M2 M1 about a common centre.
# MR2 is placed between MI2 and MI3.
# MBP and MRN stand in the PMOS rows, which have room, so the NMOS rows set
# no width.
# MN2, M8 and MC2 stand in the p row with M5, M7 and MC, so O2 stays in one
# channel. Its wiring is a Miller load of the second stage and set the delay.
set devices {
    MB   nfet 8    4   1 n  IBN  IBN  VSS  VSS
    MT   nfet 12   4   1 n  TAIL IBN  VSS  VSS
    M1A  nfet 10   10  1 n  PG   INP  TAIL VSS
    M2A  nfet 10   10  1 n  O1   INN  TAIL VSS
    M2B  nfet 10   10  1 n  O1   INN  TAIL VSS
    M1B  nfet 10   10  1 n  PG   INP  TAIL VSS
    MS3  nfet 2    10  1 m  PG   IBN  VSS  VSS
    MS4  nfet 2    10  1 m  O1   IBN  VSS  VSS
    MK   nfet 1    0.5 1 m  VDD  PG   O1   VSS
    MN2  nfet 3.2  4   1 p  O2   IBN  VSS  VSS
    M8   nfet 0.42 0.5 1 p  CMP  O2   VSS  VSS
    MD   nfet 8    4   1 m  NB   IBN  VSS  VSS
    MI1  nfet 0.5  0.5 1 m  BOK  NB   VSS  VSS
    MR1  nfet 2    10  1 m  NR   IBN  VSS  VSS
    M3   pfet 2    10  1 p  PG   PG   VDD  VDD
    M4   pfet 2    10  1 p  O1   PG   VDD  VDD
    M5   pfet 0.42 3.3 1 p  O2   O1   VDD  VDD
    M7   pfet 1    0.5 1 p  CMP  O2   VDD  VDD
    MC   pfet 0.42 0.5 1 p  O2   BOK  VDD  VDD
    MBP  nfet 1    0.5 1 p  IBN  PDH  VSS  VSS
    MRP  pfet 0.42 6.6 1 p  RV   VSS  VDD  VDD
    MU1  pfet 0.42 20  1 u  NU   IBN  VDD  VDD
    MU2  pfet 0.42 20  1 u  NV   IBN  NU   VDD
    MU3  pfet 0.42 20  1 u  NW   IBN  NV   VDD
    MC2  pfet 0.42 0.5 1 p  O2   RV   VDD  VDD
    MU4  pfet 0.42 20  1 v  NB   IBN  NW   VDD
    MI2  pfet 2    10  1 v  BOK  NR   VDD  VDD
    MR2  pfet 2    10  1 v  NR   NR   VDD  VDD
    MI3  pfet 2    10  1 v  BOK  NR   VDD  VDD
    MRN  nfet 3.2  4   1 v  RV   IBN  VSS  VSS
}
# name W L row top bottom
set capacitors {
    XCB  4  4  p  BOK VSS
}

lay::reset
file mkdir $lay::out
addpath $lay::out
lay::begin comparator

# TRANSISTORS
foreach {name type w l nf row d g s b} $devices {
    lay::mos $name ${type}_g5v0d10v5 $w $l $nf $row $d $g $s $b
}

# MIM CAPACITORS
# The top plate leaves on metal4 above the bottom plate and drops to metal2,
# the bottom plate reaches metal2 through a metal3 tab below it.
foreach {name w l row top bottom} $capacitors {
    set cell [lay::device cap_mim_m3_1 w $w l $l]
    lay::item $name $cell $row
    lassign [lay::bounds [lay::rects $cell metal3]] px1 py1 px2 py2
    lassign [lay::bounds [lay::rects $cell mimcapcontact]] tx1 ty1 tx2 ty2
    set tx [expr {($tx1 + $tx2) / 2.0}]
    set ya [expr {$py2 + 1.8}]
    lay::extra $name metal4 [expr {$tx - 0.4}] [expr {$ty2 - 0.5}] [expr {$tx + 0.4}] [expr {$ya + 0.25}]
    lay::extra $name via3 [expr {$tx - 0.16}] [expr {$ya - 0.16}] [expr {$tx + 0.16}] [expr {$ya + 0.16}]
    lay::extra $name metal3 [expr {$tx - 0.25}] [expr {$ya - 0.25}] [expr {$tx + 0.25}] [expr {$ya + 0.25}]
    lay::pin $name $top hi $tx $ya m3
    set bx [expr {($px1 + $px2) / 2.0}]
    set yb [expr {$py1 - 0.8}]
    lay::extra $name metal3 [expr {$bx - 0.4}] [expr {$yb - 0.25}] [expr {$bx + 0.4}] [expr {$py1 + 0.5}]
    lay::pin $name $bottom lo $bx $yb m3
    lay::grow $name $px1 [expr {$yb - 0.5}] $px2 [expr {$ya + 0.5}]
}

lay::assemble {VDD VSS INP INN IBN PDH CMP} bottom
lay::write comparator
quit -noprompt
