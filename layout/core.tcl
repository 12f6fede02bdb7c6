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
# The divider lies at the bottom with its ports on its top edge. The
# reference and the comparator sit above the shared channel, the
# comparator's ports on its bottom edge.
foreach {name row} {divider div bandgap top comparator top} {
    lay::item $name $name $row
}

# The reference's ports are on its right edge. Each leaves on metal2 to
# its own column in the gap to the comparator, the lowest port nearest.
set labels [lsort -real -index 3 [lay::labels bandgap]]
lassign $lay::items(bandgap,bbox) bx1 by1 bx2 by2
set k 0
foreach entry $labels {
    lassign $entry port layer x1 y1 x2 y2
    if {![dict exists [dict get $joins bandgap] $port]} continue
    if {$layer ne "metal2"} { error "bandgap port $port is on $layer, not metal2" }
    set net [dict get [dict get $joins bandgap] $port]
    set y [expr {($y1 + $y2) / 2.0}]
    set x [expr {$bx2 + 1.5 + $k * 0.9}]
    lay::extra bandgap metal2 $x1 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lay::pin bandgap $net hi_div $x $y m2
    lay::grow bandgap $bx1 $by1 [expr {$x + 0.5}] $by2
    incr k
}

foreach name {comparator divider} {
    foreach entry [lay::labels $name] {
        lassign $entry port layer x1 y1 x2 y2
        if {![dict exists [dict get $joins $name] $port]} continue
        lay::pin $name [dict get [dict get $joins $name] $port] hi_div \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] m2
    }
}

lassign [lay::assemble $ports bottom $probes] x1 y1 x2 y2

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
