source [file join [file dirname [info script]] draw.tcl]

# SIZES
# The gain path is placed and wired by hand in its own cell, so that O1, PG,
# O2 and TAIL stay short. Its wiring loads the first stage and the Miller
# node of the second, and set the delay when it was routed. The bias and
# no-bias devices below are routed in rows.
# name type W L nf row drain gate source body; rows are stacked in order of
# first use, bottom first.
set devices {
    MB   nfet 8    4   1 n  IBN  IBN  VSS  VSS
    MBP  nfet 1    0.5 1 n  IBN  PDH  VSS  VSS
    MD   nfet 8    4   1 n  NB   IBN  VSS  VSS
    MI1  nfet 0.5  0.5 1 n  BOK  NB   VSS  VSS
    MR1  nfet 2    10  1 n  NR   IBN  VSS  VSS
    MRP  pfet 0.42 6.6 1 n  RV   VSS  VDD  VDD
    MU1  pfet 0.42 20  1 u  NU   IBN  VDD  VDD
    MU2  pfet 0.42 20  1 u  NV   IBN  NU   VDD
    MU3  pfet 0.42 20  1 u  NW   IBN  NV   VDD
    MU4  pfet 0.42 20  1 v  NB   IBN  NW   VDD
    MI2  pfet 2    10  1 v  BOK  NR   VDD  VDD
    MR2  pfet 2    10  1 v  NR   NR   VDD  VDD
    MI3  pfet 2    10  1 v  BOK  NR   VDD  VDD
    MRN  nfet 3.2  4   1 v  RV   IBN  VSS  VSS
}
# name W L row top bottom
set capacitors {
    XCB  3  3  n  BOK VSS
}

file mkdir $lay::out
addpath $lay::out
source [file join [file dirname [info script]] comparator_gain.tcl]

lay::reset
lay::begin comparator
lay::item gain comparator_gain c
lay::grow gain {*}$gain_box
foreach pin $gain_pins {
    lay::pin gain {*}$pin
}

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
