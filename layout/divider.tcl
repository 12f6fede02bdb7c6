source [file join [file dirname [info script]] draw.tcl]

# SIZES
set unit      res_high_po_1p41   ;# R1 and R2 unit
set unit_l    53.6
set r1_units  23
set r2_units  16
set r3_unit   res_high_po_0p35
set r3_l      427.6
set r3_units  20
set r3_bars   5                    ;# series bars drawn for each R3 unit
set mp        {pfet_g5v0d10v5 25 0.5 1}   ;# type W L nf

lay::reset
file mkdir $lay::out
addpath $lay::out

# R1 AND R2 ARRAY
# The two strings share one row of equal units, spread as evenly as 23:16
# allows, with a dummy at each end.
set total [expr {$r1_units + $r2_units}]
set pattern {}
for {set k 0} {$k < $total} {incr k} {
    set before [expr {int(floor($k * $r2_units / double($total) + 0.5))}]
    set after [expr {int(floor(($k + 1) * $r2_units / double($total) + 0.5))}]
    lappend pattern [expr {$after > $before ? "R2" : "R1"}]
}
set pattern [concat D $pattern D]

set array [lay::device $unit l $unit_l nx [llength $pattern] viagb 100]
set r3_count [expr {$r3_units * $r3_bars}]
set r3_cell [lay::device $r3_unit l [format %.3f [expr {$r3_l / $r3_bars}]] nx $r3_count viagb 100]

lay::begin divider

lay::item RA $array main
lassign [lay::contact_rows $array] ring bottoms tops

# Each string runs as a serpentine in array order, so unit k of a string has
# node k at its bottom when k is even.
set nodes(R1) [list TAP]
for {set k 1} {$k < $r1_units} {incr k} { lappend nodes(R1) r1_$k }
lappend nodes(R1) TOP
set nodes(R2) [list VSS]
for {set k 1} {$k < $r2_units} {incr k} { lappend nodes(R2) r2_$k }
lappend nodes(R2) TAP
set seen(R1) 0
set seen(R2) 0
foreach kind $pattern bottom $bottoms top $tops {
    if {$kind eq "D"} {
        set lower VSS
        set upper VSS
    } else {
        set k $seen($kind)
        set a [lindex $nodes($kind) $k]
        set b [lindex $nodes($kind) [expr {$k + 1}]]
        if {$k % 2 == 0} { set lower $a; set upper $b } else { set lower $b; set upper $a }
        incr seen($kind)
    }
    lassign [lay::center $bottom] x y
    lay::pin RA $lower lo $x $y
    lassign [lay::center $top] x y
    lay::pin RA $upper hi $x $y
}
# Array guard ring to VSS
lassign [lay::bounds $ring] x1 y1 x2 y2
set yc [expr {($y1 + $y2) / 2.0}]
lay::extra RA metal1 [expr {$x1 - 1.0}] [expr {$yc - 0.115}] [expr {$x1 + 0.1}] [expr {$yc + 0.115}]
lay::pin RA VSS lo [expr {$x1 - 0.75}] $yc
lay::grow RA [expr {$x1 - 1.0}] $y1 $x2 $y2

# TOP SWITCH
lay::mos MP [lindex $mp 0] [lindex $mp 1] [lindex $mp 2] [lindex $mp 3] main TOP PDH VDD VDD

# R3
# Every unit is drawn as a few shorter bars in series, and the bars run as
# one serpentine. Both free ends are on top, TAP on the left and CMP on the
# right, so that the two drops stay far apart.
lay::item R3 $r3_cell r3
lassign [lay::contact_rows $r3_cell] ring lowers uppers
for {set k 0} {$k < $r3_count - 1} {incr k} {
    set ends [expr {$k % 2 ? $uppers : $lowers}]
    lassign [lindex $ends $k] ax1 ay1 ax2 ay2
    lassign [lindex $ends [expr {$k + 1}]] bx1 by1 bx2 by2
    lay::extra R3 metal1 [expr {$ax1 - 0.03}] [expr {$ay1 - 0.03}] [expr {$bx2 + 0.03}] [expr {$ay2 + 0.03}]
}
lassign [lay::center [lindex $uppers 0]] x y
lay::pin R3 TAP hi $x $y
lassign [lay::center [lindex $uppers end]] x y
lay::pin R3 CMP hi $x $y
lassign [lay::bounds $ring] x1 y1 x2 y2
set yc [expr {($y1 + $y2) / 2.0}]
lay::extra R3 metal1 [expr {$x1 - 1.0}] [expr {$yc - 0.115}] [expr {$x1 + 0.1}] [expr {$yc + 0.115}]
lay::pin R3 VSS lo [expr {$x1 - 0.75}] $yc
lay::grow R3 [expr {$x1 - 1.0}] $y1 $x2 $y2

lay::assemble {VDD VSS CMP PDH TAP} top
lay::write divider
quit -noprompt
