source [file join [file dirname [info script]] draw.tcl]

# Leaf ports and the core nets they join, as in the core's netlist
set joins {
    bandgap    {VDD VDD VSS VSS PDH PDH VBG VBG RT RT IBN IBN}
    comparator {VDD VDD VSS VSS INP TAP INN VREF IBN IBN PDH PDH CMP CMP}
    divider    {VDD VDD VSS VSS CMP CMP PDH PDH TAP TAP}
    trim       {VDD VDD VSS VSS VBG VBG RT RT T4 T4 T3 T3 T2 T2 T1 T1 T0 T0 VREF VREF}
}
set ports  {VDD VSS PDH CMP}
set trim_ports {T4 T3 T2 T1 T0}
set probes {VREF TAP IBN}
set ring_gap 2.0     ;# substrate ring to the nearest shape
set ring_width 0.8
set well_gap 0.6     ;# n-well ring to the substrate ring
set well_width 1.2

lay::reset
addpath $lay::out
set lay::gap 10.0
lay::begin core

# PLACEMENT
# The comparator sits above the divider, and the channel between them
# holds every core net. The comparator's ports are on its bottom edge and
# the divider's on its top edge. The reference stands left of the trunks,
# as tall as both.
foreach {name row} {divider div comparator top} {
    lay::item $name $name $row
}
foreach name {comparator divider} {
    foreach entry [lay::labels $name] {
        lassign $entry port layer x1 y1 x2 y2
        if {![dict exists [dict get $joins $name] $port]} continue
        lay::pin $name [dict get [dict get $joins $name] $port] hi_div \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] m2
    }
}

# Trunks are listed nearest the channel first, and the channel stacks its
# tracks in the reverse order, so CMP and PDH lie on top and VREF and TAP at
# the bottom, with the supplies between them.
set lay::trunk_order {CMP PDH VDD VSS IBN VREF TAP}
lassign [lay::assemble $ports none $probes] x1 y1 x2 y2

# REFERENCE
# Each port of the reference goes up to metal3 just outside its right edge
# and runs across the other trunks to its own. VBG and RT, which only the
# trim takes, rise on their own columns between the reference and the trunks.
set columns [dict create VBG [expr {$x1 - 0.7}] RT [expr {$x1 - 1.5}]]
lassign [lay::bounds [lay::rects bandgap]] bx1 by1 bx2 by2
set bandgap_right [expr {$x1 - 3.0}]
set bandgap_x [expr {$bandgap_right - $bx2}]
set bandgap_y [expr {-$by1}]
getcell bandgap child 0 0 parent [lay::um $bandgap_x] [lay::um $bandgap_y]
foreach entry [lay::labels bandgap] {
    lassign $entry port layer lx1 ly1 lx2 ly2
    if {![dict exists [dict get $joins bandgap] $port]} continue
    if {$layer ne "metal2"} { error "bandgap port $port is on $layer, not metal2" }
    set net [dict get [dict get $joins bandgap] $port]
    set y [expr {$bandgap_y + ($ly1 + $ly2) / 2.0}]
    set vx [expr {$bandgap_right + 0.3}]
    if {[dict exists $columns $net]} {
        set tx [dict get $columns $net]
        dict set lay::trunks $net $tx
        dict set lay::trunk_spans $net [list $y $y]
    }
    set tx [dict get $lay::trunks $net]
    lay::rect metal2 [expr {$bandgap_right - 0.5}] [expr {$y - 0.24}] [expr {$vx + 0.24}] [expr {$y + 0.24}]
    lay::rect metal3 $vx [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
    lassign [dict get $lay::trunk_spans $net] ty1 ty2
    if {$y > $ty2 || $y < $ty1} {
        set ty1 [expr {min($y, $ty1)}]
        set ty2 [expr {max($y, $ty2)}]
        lay::rect metal2 [expr {$tx - 0.15}] $ty1 [expr {$tx + 0.15}] $ty2
        dict set lay::trunk_spans $net [list $ty1 $ty2]
    }
    if {$net eq "VDD"} { set vdd_rail_y $y }
    lay::via2 $vx $y
    lay::via2 $tx $y
}
set x1 [expr {$bandgap_x + $bx1}]
set y1 [expr {min($y1, $bandgap_y + $by1)}]
set y2 [expr {max($y2, $bandgap_y + $by2)}]

# TRIM
# The trim stands on top of the reference, left-aligned with it, its ports
# on its lower edge. VDD, VSS, VBG, RT and VREF drop to tracks of their own
# above the reference and run right to their columns, which rise to meet
# them. The trim inputs are ports of the core where they are.
set channel {VDD VSS VBG RT VREF}
lassign [lay::bounds [lay::rects trim]] tx1 ty1 tx2 ty2
set track_y0 [expr {$y2 + 1.5}]
set trim_x [expr {$x1 - $tx1}]
set trim_y [expr {$track_y0 + [llength $channel] * 0.8 + 1.0 - $ty1}]
getcell trim child 0 0 parent [lay::um $trim_x] [lay::um $trim_y]
foreach entry [lay::labels trim] {
    lassign $entry port layer lx1 ly1 lx2 ly2
    set net [dict get [dict get $joins trim] $port]
    set x [expr {$trim_x + ($lx1 + $lx2) / 2.0}]
    set y [expr {$trim_y + ($ly1 + $ly2) / 2.0}]
    if {$net in $trim_ports} {
        lay::rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        label $net c metal2
        port make
        continue
    }
    set ty [expr {$track_y0 + [lsearch $channel $net] * 0.8}]
    set cx [dict get $lay::trunks $net]
    lay::rect metal2 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
    lay::rect metal3 [expr {min($x, $cx) - 0.15}] [expr {$ty - 0.15}] [expr {max($x, $cx) + 0.15}] [expr {$ty + 0.15}]
    lassign [dict get $lay::trunk_spans $net] cy1 cy2
    lay::rect metal2 [expr {$cx - 0.15}] $cy2 [expr {$cx + 0.15}] $ty
    lay::via2 $x $ty
    lay::via2 $cx $ty
}
set y2 [expr {$trim_y + $ty2}]

# GUARD RINGS
# A substrate tap around the whole core, and an n-well ring to VDD around
# that. The tap is tied to VSS where the VSS trunk crosses its lower side,
# the well to the reference's VDD rail across its upper side.
proc ring {x1 y1 x2 y2 width layers} {
    set half [expr {$width / 2.0}]
    foreach {layer size} $layers {
        set w [expr {$size / 2.0}]
        lay::rect $layer [expr {$x1 + $half - $w}] [expr {$y1 + $half - $w}] [expr {$x2 - $half + $w}] [expr {$y1 + $half + $w}]
        lay::rect $layer [expr {$x1 + $half - $w}] [expr {$y2 - $half - $w}] [expr {$x2 - $half + $w}] [expr {$y2 - $half + $w}]
        lay::rect $layer [expr {$x1 + $half - $w}] [expr {$y1 + $half - $w}] [expr {$x1 + $half + $w}] [expr {$y2 - $half + $w}]
        lay::rect $layer [expr {$x2 - $half - $w}] [expr {$y1 + $half - $w}] [expr {$x2 - $half + $w}] [expr {$y2 - $half + $w}]
    }
}

set x1 [expr {$x1 - $ring_gap - $ring_width}]
set y1 [expr {$y1 - $ring_gap - $ring_width}]
set x2 [expr {$x2 + $ring_gap + $ring_width}]
set y2 [expr {$y2 + $ring_gap + $ring_width}]
ring $x1 $y1 $x2 $y2 $ring_width \
    [list psubdiff $ring_width locali 0.5 metal1 0.5 psubdiffcont 0.17 viali 0.17]
set vx [dict get $lay::trunks VSS]
set vy [expr {$y1 + $ring_width / 2.0}]
lay::rect metal2 [expr {$vx - 0.15}] $vy [expr {$vx + 0.15}] [lindex [dict get $lay::trunk_spans VSS] 0]
lay::via1 $vx $vy

set x1 [expr {$x1 - $well_gap - $well_width}]
set y1 [expr {$y1 - $well_gap - $well_width}]
set x2 [expr {$x2 + $well_gap + $well_width}]
set y2 [expr {$y2 + $well_gap + $well_width}]
ring $x1 $y1 $x2 $y2 $well_width \
    [list nwell $well_width nsubdiff 0.6 locali 0.5 metal1 0.5 nsubdiffcont 0.17 viali 0.17]
set wx [expr {$bandgap_right - 3.0}]
set wy [expr {$y2 - $well_width / 2.0}]
lay::rect metal2 [expr {$wx - 0.15}] $vdd_rail_y [expr {$wx + 0.15}] $wy
lay::via1 $wx $wy

lay::write core
puts "core size: [format %.1f [expr {$x2 - $x1}]] x [format %.1f [expr {$y2 - $y1}]] um"
quit -noprompt
