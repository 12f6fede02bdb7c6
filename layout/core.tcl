source [file join [file dirname [info script]] draw.tcl]

# Leaf ports and the core nets they join, as in the core's netlist
set joins {
    bandgap    {VDD VDD VSS VSS PDH PDH VREF VREF IBN IBN}
    comparator {VDD VDD VSS VSS INP TAP INN VREF IBN IBN PDH PDH CMP CMP}
    divider    {VDD VDD VSS VSS CMP CMP PDH PDH TAP TAP}
}
set ports  {VDD VSS PDH CMP}
set probes {VREF TAP IBN}
set ring_gap 3.0     ;# guard ring to the nearest shape
set ring_width 0.8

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
# and runs across the other trunks to its own.
lassign [lay::bounds [lay::rects bandgap]] bx1 by1 bx2 by2
set bandgap_right [expr {$x1 - 1.5}]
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
    set tx [dict get $lay::trunks $net]
    lay::rect metal2 [expr {$bandgap_right - 0.5}] [expr {$y - 0.24}] [expr {$vx + 0.24}] [expr {$y + 0.24}]
    lay::rect metal3 $vx [expr {$y - 0.15}] $tx [expr {$y + 0.15}]
    lassign [dict get $lay::trunk_spans $net] ty1 ty2
    if {$y > $ty2 || $y < $ty1} {
        lay::rect metal2 [expr {$tx - 0.15}] [expr {min($y, $ty1)}] [expr {$tx + 0.15}] [expr {max($y, $ty2)}]
    }
    lay::via2 $vx $y
    lay::via2 $tx $y
}
set x1 [expr {$bandgap_x + $bx1}]
set y1 [expr {min($y1, $bandgap_y + $by1)}]
set y2 [expr {max($y2, $bandgap_y + $by2)}]

# GUARD RING
# A substrate tap around the whole core, tied to VSS where the VSS trunk
# crosses its lower side.
set x1 [expr {$x1 - $ring_gap - $ring_width}]
set y1 [expr {$y1 - $ring_gap - $ring_width}]
set x2 [expr {$x2 + $ring_gap + $ring_width}]
set y2 [expr {$y2 + $ring_gap + $ring_width}]
set half [expr {$ring_width / 2.0}]
foreach {layer width} [list psubdiff $ring_width locali 0.5 metal1 0.5 psubdiffcont 0.17 viali 0.17] {
    set w [expr {$width / 2.0}]
    foreach side {bottom top left right} {
        switch $side {
            bottom { set r [list $x1 $y1 $x2 [expr {$y1 + $ring_width}]] }
            top    { set r [list $x1 [expr {$y2 - $ring_width}] $x2 $y2] }
            left   { set r [list $x1 $y1 [expr {$x1 + $ring_width}] $y2] }
            right  { set r [list [expr {$x2 - $ring_width}] $y1 $x2 $y2] }
        }
        lassign $r a b c d
        if {$side in {bottom top}} {
            set m [expr {($b + $d) / 2.0}]
            lay::rect $layer [expr {$a + $half - $w}] [expr {$m - $w}] [expr {$c - $half + $w}] [expr {$m + $w}]
        } else {
            set m [expr {($a + $c) / 2.0}]
            lay::rect $layer [expr {$m - $w}] [expr {$b + $half - $w}] [expr {$m + $w}] [expr {$d - $half + $w}]
        }
    }
}
set vx [dict get $lay::trunks VSS]
set vy [expr {$y1 + $half}]
lay::rect metal2 [expr {$vx - 0.15}] $vy [expr {$vx + 0.15}] [expr {$y1 + $ring_gap + $ring_width}]
lay::via1 $vx $vy

lay::write core
puts "core size: [format %.1f [expr {$x2 - $x1}]] x [format %.1f [expr {$y2 - $y1}]] um"
quit -noprompt
