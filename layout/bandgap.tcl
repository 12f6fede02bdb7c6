# DEVICE TABLE
# Sizes in um. A MOS row is: name type w l nf parts drain gate source.
# w is per finger and parts is the number of separate instances in parallel.
set mos_table {
    MP1  pfet 60   3.6 6 2 D1   A    TAIL
    MP2  pfet 60   3.6 6 2 X    B    TAIL
    MN3  nfet 5    10  1 2 D1   D1   S3
    MN4  nfet 5    10  1 2 X    D1   S4
    MN6  nfet 2    2   1 1 GA   X    S6
    MP7  pfet 2    2   1 1 GA   GA   VDD
    MP5  pfet 2    2   1 2 TAIL GA   VDD
    MP8  pfet 2    2   1 15 VBG GA  VDD
    MP9  pfet 2    2   1 4 IBS  GA   VDD
    MP10 pfet 2    1   1 1 IBR  S    IBS
    MP26 pfet 2    1   1 1 IBN  ROKB IBR
    MP27 pfet 2    1   1 1 ROK  RT  VDD
    MN28 nfet 0.42 20  1 1 ROK  RT  VSS
    MP29 pfet 0.42 1   1 1 ROKB ROK  VDD
    MN29 nfet 0.42 1   1 1 ROKB ROK  VSS
    MN30 nfet 0.42 1   1 1 IBN  ROKB VSS
    MN31 nfet 0.42 1   1 1 IBN  S    VSS
    MP11 pfet 0.42 10  1 1 U1   PDH  VDD
    MP12 pfet 0.42 10  1 1 U2   VBG U1
    MP13 pfet 0.42 10  1 1 S    VBG U2
    MN14 nfet 1    4   1 1 S    VBG VSS
    MP25 pfet 0.42 1   1 1 SB   S    VDD
    MN25 nfet 0.42 1   1 1 SB   S    VSS
    MP15 pfet 0.42 4   1 1 X    SB   VDD
    MN24 nfet 0.42 10  1 1 VDD  S    D1
    MP20 pfet 0.42 1   1 1 PDB  PDH  VDD
    MN21 nfet 0.42 1   1 1 PDB  PDH  VSS
    MP17 pfet 1    1   1 1 GA   PDB  VDD
    MN16 nfet 0.42 1   1 1 S    PDH  VSS
    MN18 nfet 0.42 1   1 1 X    PDH  VSS
    MN19 nfet 0.42 1   1 1 D1   PDH  VSS
}

# A resistor row is: name w l segments start end. The chain starts at the
# bottom of its first segment.
set res_table {
    RA 1.41 1113.2 44 A  RT
    RB 1.41 1214.4 48 B  VBG
    RC 1.41 177.1  7  E2 B
    R3 0.69 955   12 VSS S3
    R4 0.69 955   12 VSS S4
    R6 0.69 1910  24 VSS S6
}

set cap_table {XCC 23.35 23.35 2 X VSS}      ;# name w l units top bottom
# The kit draws a MIM plate at most 30 um on a side, so CC (1089 um2) is two
# plates of 23.35 um side by side, each with its own riser and VSS tab.
set emitter_nets {A E2}              ;# Q1, Q2

# ROWS
# A resistor block is a list of groups, and the chains of a group are
# interleaved segment by segment.
set res_blocks {{{R3 R4} R6} STACK}   ;# STACK holds RA, RB and RC
set pair_row   {MP1 MP2}
set pair_order {MP1 0 MP2 0 MP2 1 MP1 1}   ;# common centroid
set mirror_row {MP7 MP5 MP8 MP9}
set small_pmos_row {MP27 MP29 MP25 MP15 MP20 MP17 MP11 MP12 MP13 MP10 MP26}
set nmos_row {MN3 MN4 MN24 MN6 MN14 MN28 MN29 MN30 MN31 MN25 MN21 MN16 MN18 MN19}
set ports {VDD VSS PDH VBG RT IBN}

# SETUP
set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir
cd $out_dir
# Remove the cell of an earlier run first, because load would read it and
# the script would paint over it.
file delete -force bandgap.mag
drc off
snap internal
load bandgap -silent
box values 0 0 0 0

foreach {name type w l nf parts d g s} $mos_table {
    set mos($name) [list $type $w $l $nf $parts $d $g $s]
}
foreach {name w l segments start end} $res_table {
    set res($name) [list $w $l $segments $start $end]
}

proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 44
    square metal2 $x $y 44
    square via1 $x $y 26
}

proc via2 {x y} {
    square metal2 $x $y 48
    square metal3 $x $y 48
    square via2 $x $y 28
}

proc via3 {x y} {
    square metal3 $x $y 60
    square metal4 $x $y 60
    square via3 $x $y 32
}

proc mcon {x y} {
    square viali $x $y 17
}

# A p+ substrate ring on locali, its outer edge on the given box
proc tap_ring {x1 y1 x2 y2} {
    set w 58
    set c [expr {$w / 2}]
    rect mvpsubdiff $x1 $y1 $x2 [expr {$y1 + $w}]
    rect mvpsubdiff $x1 [expr {$y2 - $w}] $x2 $y2
    rect mvpsubdiff $x1 $y1 [expr {$x1 + $w}] $y2
    rect mvpsubdiff [expr {$x2 - $w}] $y1 $x2 $y2
    rect locali [expr {$x1 + $c - 17}] [expr {$y1 + $c - 17}] [expr {$x2 - $c + 17}] [expr {$y1 + $c + 17}]
    rect locali [expr {$x1 + $c - 17}] [expr {$y2 - $c - 17}] [expr {$x2 - $c + 17}] [expr {$y2 - $c + 17}]
    rect locali [expr {$x1 + $c - 17}] [expr {$y1 + $c - 17}] [expr {$x1 + $c + 17}] [expr {$y2 - $c + 17}]
    rect locali [expr {$x2 - $c - 17}] [expr {$y1 + $c - 17}] [expr {$x2 - $c + 17}] [expr {$y2 - $c + 17}]
    set end 108
    rect mvpsubdiffcont [expr {$x1 + $end}] [expr {$y1 + $c - 17}] [expr {$x2 - $end}] [expr {$y1 + $c + 17}]
    rect mvpsubdiffcont [expr {$x1 + $end}] [expr {$y2 - $c - 17}] [expr {$x2 - $end}] [expr {$y2 - $c + 17}]
    rect mvpsubdiffcont [expr {$x1 + $c - 17}] [expr {$y1 + $end}] [expr {$x1 + $c + 17}] [expr {$y2 - $end}]
    rect mvpsubdiffcont [expr {$x2 - $c - 17}] [expr {$y1 + $end}] [expr {$x2 - $c + 17}] [expr {$y2 - $end}]
}

# DEVICE GENERATION
# Each generated cell is written at once and read back, so that the script
# wires to the shapes that the generator really drew.
proc generate {type params} {
    global generated geometry
    set key "$type $params"
    if {[info exists generated($key)]} {return $generated($key)}
    magic::gencell sky130::$type scratch {*}$params
    select cell scratch
    set def [lindex [instance list celldef] 0]
    delete
    writeall force $def
    set generated($key) $def
    set geometry($def) [read_geometry $def]
    return $def
}

proc read_geometry {def} {
    set file [open $def.mag]
    set text [read $file]
    close $file
    set scale 2
    if {[regexp {magscale 1 2} $text]} {set scale 1}
    set layer ""
    set shapes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend shapes $layer [list [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    set bbox {}
    dict for {layer list} $shapes {
        if {$layer eq "checkpaint"} continue
        foreach r $list {
            if {$bbox eq {}} {set bbox $r; continue}
            lassign $bbox a b c d
            lassign $r x1 y1 x2 y2
            set bbox [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    return [list bbox $bbox shapes $shapes]
}

# Centre lines of the shapes on the given layers, sorted left to right
proc columns {def layers} {
    global geometry
    set shapes [dict get $geometry($def) shapes]
    set list {}
    foreach layer $layers {
        if {![dict exists $shapes $layer]} continue
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            lappend list [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        }
    }
    return [lsort -integer -index 0 [lsort -integer -index 1 $list]]
}

proc bbox {def} {
    global geometry
    return [dict get $geometry($def) bbox]
}

# PLACEMENT
proc place {def x y name} {
    box values $x $y $x $y
    getcell $def child 0 0
    identify $name
}

# A pin is a stub on metal1 from a device terminal into the channel above
# (up) or below (down).
set pins {}
proc pin {net x y direction channel} {
    global pins
    lappend pins [list $net $x $y $direction $channel]
}

# Generate one MOS part and return its cell.
proc mos_cell {name {extra {}}} {
    global mos
    lassign $mos($name) type w l nf
    return [generate sky130_fd_pr__${type}_g5v0d10v5 [concat [list w $w l $l nf $nf botc 0] $extra]]
}

# Place a row of MOS parts with their lower edges at y and return the right
# edge. With tie set, the left well tap of the first part is joined on metal1
# to its left stripe, which must carry the well's net. Every NMOS gets metal1
# on its left substrate tap, tied down to VSS.
proc mos_row {parts x y below above {tie 0} {common_gate {}}} {
    global mos
    set first 1
    set gate_points {}
    foreach {name index} $parts {
        lassign $mos($name) type w l nf count drain gate source
        set extra {}
        if {$type eq "nfet"} {set extra {viagl 100}}
        set def [mos_cell $name $extra]
        lassign [bbox $def] bx1 by1 bx2 by2
        set ox [expr {$x - $bx1}]
        set oy [expr {$y - $by1}]
        place $def $ox $oy ${name}_$index
        set stripes [columns $def {mvpdiffc mvndiffc}]
        set k 0
        foreach stripe $stripes {
            lassign $stripe sx sy1 sy2
            if {$k % 2 == 0} {set net $source} else {set net $drain}
            pin $net [expr {$ox + $sx}] [expr {$oy + $sy1 + 60}] down $below
            incr k
        }
        set gates [columns $def polycont]
        lassign [lindex $gates 0] gx gy1 gy2
        set gy [expr {$oy + ($gy1 + $gy2) / 2}]
        lassign [lindex $gates end] hx
        if {[llength $gates] > 1} {
            rect metal1 [expr {$ox + $gx}] [expr {$gy - 23}] [expr {$ox + $hx}] [expr {$gy + 23}]
        }
        set middle [lindex $gates [expr {[llength $gates] / 2}]]
        if {$common_gate eq {}} {
            pin $gate [expr {$ox + [lindex $middle 0]}] $gy up $above
        } else {
            lappend gate_points [expr {$ox + [lindex $middle 0]}] $gy
        }
        if {$type eq "nfet"} {
            lassign [lindex [columns $def {mvpsubdiffcont}] 0] tx ty1
            pin VSS [expr {$ox + $tx}] [expr {$oy + $ty1 + 60}] down $below
        }
        if {$first && $tie} {
            set tx [expr {$ox + [lindex [columns $def {mvnsubdiffcont}] 0 0]}]
            lassign [lindex $stripes 0] sx sy1 sy2
            set ym [expr {$oy + ($sy1 + $sy2) / 2}]
            mcon $tx $ym
            rect metal1 [expr {$tx - 27}] [expr {$ym - 30}] [expr {$ox + $sx}] [expr {$ym + 30}]
        }
        set first 0
        set x [expr {$ox + $bx2}]
    }
    if {$common_gate ne {}} {
        lassign $common_gate net index
        set gy [lindex $gate_points 1]
        rect metal1 [lindex $gate_points 0] [expr {$gy - 23}] [lindex $gate_points end-1] [expr {$gy + 23}]
        pin $net [lindex $gate_points [expr {2 * $index}]] $gy up $above
    }
    return $x
}

proc row_height {parts} {
    global mos
    set height 0
    foreach {name index} $parts {
        set def [mos_cell $name]
        lassign [bbox $def] bx1 by1 bx2 by2
        set height [expr {max($height, $by2 - $by1)}]
    }
    return $height
}

proc parts_of {names} {
    global mos
    set parts {}
    foreach name $names {
        for {set i 0} {$i < [lindex $mos($name) 4]} {incr i} {lappend parts $name $i}
    }
    return $parts
}

# Spread the mirror units so that every output sees the same gradient.
# The first name sits in the middle, the rest fill by largest shortfall.
proc spread {names} {
    global mos
    set total 0
    foreach name $names {incr total [lindex $mos($name) 4]}
    set order {}
    foreach name [lrange $names 1 end] {set placed($name) 0}
    set centre [expr {$total / 2}]
    for {set i 0} {$i < $total} {incr i} {
        if {$i == $centre} {
            lappend order [lindex $names 0] 0
            continue
        }
        set best {}
        set score 1e9
        foreach name [lrange $names 1 end] {
            set count [lindex $mos($name) 4]
            if {$placed($name) >= $count} continue
            set s [expr {($placed($name) + 0.5) / double($count)}]
            if {$s < $score} {set score $s; set best $name}
        }
        lappend order $best $placed($best)
        incr placed($best)
    }
    return $order
}

# RESISTOR BLOCKS
# Segments are placed as one generator array, dummies at both ends.
# Consecutive segments of a chain are joined at the top after an even
# segment and at the bottom after an odd one. Neighbours are joined on
# metal1, interleaved ones on metal2 over the other chain's heads, one track
# for each chain so that the jumpers never cross.
proc res_cell {chains} {
    global res
    set order {DUMMY}
    set names {}
    foreach group $chains {
        set longest 0
        foreach name $group {set longest [expr {max($longest, [lindex $res($name) 2])}]}
        for {set i 0} {$i < $longest} {incr i} {
            foreach name $group {
                if {$i < [lindex $res($name) 2]} {lappend order $name}
            }
        }
        lappend names {*}$group
    }
    lappend order DUMMY
    set first [lindex $names 0]
    lassign $res($first) w l segments
    set length [expr {double($l) / $segments}]
    foreach name $names {
        lassign $res($name) w2 l2 n2
        if {abs($l2 / double($n2) - $length) > 1e-6 || $w2 != $w} {
            error "$name does not share the segment of $first"
        }
    }
    set width [string map {. p} [format %04.2f $w]]
    set def [generate sky130_fd_pr__res_high_po_$width [list w $w l [format %.4f $length] nx [llength $order] viagl 100]]
    return [list $def $order $names]
}

proc res_block {chains x y below above} {
    global res
    lassign [res_cell $chains] def order names
    lassign [bbox $def] bx1 by1 bx2 by2
    set ox [expr {$x - $bx1}]
    set oy [expr {$y - $by1}]
    place $def $ox $oy R_[join $names _]
    set heads [columns $def xpolycontact]
    set tops {}
    set bottoms {}
    foreach h $heads {
        lassign $h hx hy1 hy2
        if {$hy1 > 0} {lappend tops [list [expr {$ox + $hx}] [expr {$oy + $hy1}] [expr {$oy + $hy2}]]} \
        else {lappend bottoms [list [expr {$ox + $hx}] [expr {$oy + $hy1}] [expr {$oy + $hy2}]]}
    }
    set track 0
    foreach name $names {
        set positions [lsearch -all $order $name]
        lassign $res($name) w l segments start end
        set k 0
        foreach p $positions q [lrange $positions 1 end] {
            if {$q eq {}} break
            if {$k % 2 == 0} {set ends $tops} else {set ends $bottoms}
            lassign [lindex $ends $p] px py1 py2
            lassign [lindex $ends $q] qx
            if {$q - $p == 1} {
                rect metal1 $px [expr {$py1 + 10}] $qx [expr {$py2 - 10}]
            } else {
                set ty [expr {$track % 2 == 0 ? $py2 - 110 : $py1 + 110}]
                via1 $px $ty
                via1 $qx $ty
                rect metal2 $px [expr {$ty - 30}] $qx [expr {$ty + 30}]
            }
            incr k
        }
        lassign [lindex $bottoms [lindex $positions 0]] hx hy1
        pin $start $hx [expr {$hy1 + 20}] down $below
        set last [lindex $positions end]
        if {$segments % 2 == 0} {
            lassign [lindex $bottoms $last] hx hy1
            pin $end $hx [expr {$hy1 + 20}] down $below
        } else {
            lassign [lindex $tops $last] hx hy1 hy2
            pin $end $hx [expr {$hy2 - 20}] up $above
        }
        incr track
    }
    foreach p [list 0 [expr {[llength $order] - 1}]] {
        lassign [lindex $bottoms $p] hx hy1
        pin VSS $hx [expr {$hy1 + 20}] down $below
        lassign [lindex $tops $p] hx hy1 hy2
        pin VSS $hx [expr {$hy2 - 20}] up $above
    }

    # guard ring strapped to the first dummy's lower head
    set side [lindex [columns $def metal1] 0]
    lassign $side rx
    lassign [lindex $bottoms 0] hx hy1 hy2
    set ry [expr {($hy1 + $hy2) / 2}]
    rect metal1 [expr {$ox + $rx}] [expr {$ry - 30}] $hx [expr {$ry + 30}]
    return [expr {$ox + $bx2}]
}

proc res_height {chains} {
    lassign [res_cell $chains] def
    lassign [bbox $def] bx1 by1 bx2 by2
    return [expr {$by2 - $by1}]
}

# STACKED UNIT BLOCK
# RA, RB and RC are drawn from one unit in two arrays, one above the other.
# Each array is symmetric about the same centre line and holds half of RA
# and of RB, so the two share a centroid, with RC in between. The upper
# array has one unit more, so its heads fall half a pitch from the lower
# heads and the stubs of both meet in the gap without touching.
# A chain runs through half of its lower units, crosses to the upper array,
# runs through all of those, crosses back and runs through the rest. RC has
# an odd count, so its last upper unit ends in the gap, and that end leaves
# the block on its left side.
set stack_counts {RA {22 22} RB {24 24} RC {3 4}}   ;# lower upper

# One half of an array, centre outwards: RA and RB spread evenly, RC units
# at evenly spaced places.
proc stack_half {ra rb rc} {
    set half {}
    set total [expr {$ra + $rb}]
    for {set k 0} {$k < $total} {incr k} {
        set before [expr {int(floor($k * $rb / double($total) + 0.5))}]
        set after [expr {int(floor(($k + 1) * $rb / double($total) + 0.5))}]
        lappend half [expr {$after > $before ? "RB" : "RA"}]
    }
    set size [expr {$total + $rc}]
    for {set j 0} {$j < $rc} {incr j} {
        set at [expr {int(($j + 1) * $size / double($rc + 1))}]
        set half [linsert $half $at RC]
    }
    return $half
}

proc stack_pattern {which} {
    global stack_counts
    set index [expr {$which eq "lower" ? 0 : 1}]
    foreach name {RA RB RC} {set n($name) [lindex [dict get $stack_counts $name] $index]}
    set middle {}
    foreach name {RA RB RC} {
        if {$n($name) % 2} {lappend middle $name; incr n($name) -1}
    }
    set half [stack_half [expr {$n(RA) / 2}] [expr {$n(RB) / 2}] [expr {$n(RC) / 2}]]
    return [concat DUMMY [lreverse $half] $middle $half DUMMY]
}

# Positions of a chain's units in an array, left to right
proc stack_units {pattern name} {
    return [lsearch -all $pattern $name]
}

proc stack_cell {pattern} {
    global res
    lassign $res(RA) w l segments
    set length [expr {double($l) / $segments}]
    foreach name {RB RC} {
        lassign $res($name) w2 l2 n2
        if {abs($l2 / double($n2) - $length) > 1e-6 || $w2 != $w} {error "$name does not share the unit of RA"}
    }
    set width [string map {. p} [format %04.2f $w]]
    return [generate sky130_fd_pr__res_high_po_$width [list w $w l [format %.4f $length] nx [llength $pattern] viagl 100]]
}

# The walk of one chain: array and position of each unit in order
proc stack_walk {name} {
    set lower [stack_units [stack_pattern lower] $name]
    set upper [stack_units [stack_pattern upper] $name]
    set nl [llength $lower]
    if {$name eq "RC"} {
        set walk {}
        foreach p $lower {lappend walk [list lower $p]}
        foreach p [lreverse $upper] {lappend walk [list upper $p]}
        return $walk
    }
    set first [expr {$nl / 2 - ($nl / 2 + 1) % 2}]     ;# an odd count first
    set walk {}
    foreach p [lreverse [lrange $lower 0 [expr {$first - 1}]]] {lappend walk [list lower $p]}
    foreach p $upper {lappend walk [list upper $p]}
    foreach p [lreverse [lrange $lower $first end]] {lappend walk [list lower $p]}
    return $walk
}

proc stack_height {} {
    set def [stack_cell [stack_pattern lower]]
    lassign [bbox $def] bx1 by1 bx2 by2
    global stack_tracks
    return [expr {2 * ($by2 - $by1) + [um 1.0] * (3 + $stack_tracks(below) + $stack_tracks(gap) + $stack_tracks(above))}]
}

# Greedy tracks for spans {x1 x2 key}, returned as key -> track
proc stack_tracks {spans} {
    set ends {}
    set result [dict create]
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span x1 x2 key
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - [um 1.0]} {incr t}
        if {$t == [llength $ends]} {lappend ends $x2} else {lset ends $t $x2}
        dict set result $key $t
    }
    return $result
}

# Heads of both arrays, for a block whose left edge is x
proc stack_heads {x} {
    set lower_def [stack_cell [stack_pattern lower]]
    set upper_def [stack_cell [stack_pattern upper]]
    lassign [bbox $lower_def] lx1 ly1 lx2 ly2
    lassign [bbox $upper_def] ux1 uy1 ux2 uy2
    set centre [expr {$x + [um 1.5] - $ux1}]
    set result [dict create centre $centre lower $lower_def upper $upper_def]
    foreach which {lower upper} def [list $lower_def $upper_def] {
        set tops {}
        set bottoms {}
        foreach h [columns $def xpolycontact] {
            lassign $h hx hy1 hy2
            if {$hy1 > 0} {lappend tops [list [expr {$centre + $hx}] $hy1 $hy2]} \
            else {lappend bottoms [list [expr {$centre + $hx}] $hy1 $hy2]}
        }
        dict set result $which,top $tops
        dict set result $which,bottom $bottoms
    }
    return $result
}

# Links of every chain: {channel array_a pos_a end_a array_b pos_b end_b}
proc stack_links {} {
    set links {}
    foreach name {RA RB RC} {
        set walk [stack_walk $name]
        set entry bottom
        set previous {}
        foreach unit $walk {
            lassign $unit array p
            if {$previous ne {}} {
                lassign $previous parray pp pexit
                set entry [expr {$parray eq $array ? $pexit : ($array eq "upper" ? "bottom" : "top")}]
                lappend links [list $name $parray $pp $pexit $array $p $entry]
            }
            set exit [expr {$entry eq "bottom" ? "top" : "bottom"}]
            set previous [list $array $p $exit]
        }
        set last($name) $previous
    }
    return [list $links [array get last]]
}

proc stack_channel {array end} {
    if {$array eq "lower" && $end eq "bottom"} {return below}
    if {$array eq "upper" && $end eq "top"} {return above}
    return gap
}

# Count the tracks first, since the block's height depends on them.
proc stack_plan {} {
    global stack_tracks stack_assign
    set heads [stack_heads 0]
    lassign [stack_links] links lasts
    set spans [dict create below {} gap {} above {}]
    set k 0
    foreach link $links {
        lassign $link name a pa ea b pb eb
        set ch [stack_channel $a $ea]
        if {$a eq $b && abs($pa - $pb) == 1} {incr k; continue}
        set xa [lindex [lindex [dict get $heads $a,$ea] $pa] 0]
        set xb [lindex [lindex [dict get $heads $b,$eb] $pb] 0]
        dict lappend spans $ch [list [expr {min($xa, $xb)}] [expr {max($xa, $xb)}] $k]
        incr k
    }
    lassign [dict get $lasts RC] array p exit
    set xa [lindex [lindex [dict get $heads $array,$exit] $p] 0]
    dict lappend spans gap [list 0 $xa exit]
    foreach ch {below gap above} {
        set stack_assign($ch) [stack_tracks [dict get $spans $ch]]
        set n 0
        dict for {key t} $stack_assign($ch) {set n [expr {max($n, $t + 1)}]}
        set stack_tracks($ch) $n
    }
}

# A head's x and the y of its lower and upper edge
proc head {heads base array pos end} {
    lassign [lindex [dict get $heads $array,$end] $pos] hx hy1 hy2
    return [list $hx [expr {$base + $hy1}] [expr {$base + $hy2}]]
}

proc track_y {ch t} {
    global track_base
    set pitch [um 0.8]
    if {$ch eq "below"} {return [expr {$track_base(below) - $t * $pitch}]}
    return [expr {$track_base($ch) + $t * $pitch}]
}

proc res_stack {x y below above} {
    global stack_tracks stack_assign
    set heads [stack_heads $x]
    set centre [dict get $heads centre]
    set lower_def [dict get $heads lower]
    set upper_def [dict get $heads upper]
    lassign [bbox $lower_def] lx1 ly1 lx2 ly2
    lassign [bbox $upper_def] ux1 uy1 ux2 uy2
    set pitch [um 0.8]

    # arrays and channel bases
    set below_top [expr {$y + [um 1.0] + $stack_tracks(below) * $pitch}]
    set lower_y [expr {$below_top - $ly1}]
    set gap_base [expr {$lower_y + $ly2 + [um 0.6]}]
    set upper_y [expr {$gap_base + [um 0.4] + $stack_tracks(gap) * $pitch - $uy1}]
    set above_base [expr {$upper_y + $uy2 + [um 0.6]}]
    place $lower_def $centre $lower_y R_STACK_LOWER
    place $upper_def $centre $upper_y R_STACK_UPPER
    set base(lower) $lower_y
    set base(upper) $upper_y
    global track_base
    set track_base(below) [expr {$below_top - [um 0.4]}]
    set track_base(gap) $gap_base
    set track_base(above) $above_base

    lassign [stack_links] links lasts
    set k 0
    foreach link $links {
        lassign $link name a pa ea b pb eb
        set ch [stack_channel $a $ea]
        lassign [head $heads $base($a) $a $pa $ea] xa ya1 ya2
        lassign [head $heads $base($b) $b $pb $eb] xb yb1 yb2
        if {$a eq $b && abs($pa - $pb) == 1} {
            rect metal1 $xa [expr {$ya1 + 10}] $xb [expr {$ya2 - 10}]
        } else {
            set ty [track_y $ch [dict get $stack_assign($ch) $k]]
            foreach hx [list $xa $xb] hy1 [list $ya1 $yb1] hy2 [list $ya2 $yb2] {
                set hy [expr {$ty > $hy2 ? $hy2 - 20 : $hy1 + 20}]
                rect metal1 [expr {$hx - 26}] [expr {min($hy, $ty)}] [expr {$hx + 26}] [expr {max($hy, $ty)}]
                via1 $hx $ty
            }
            rect metal2 $xa [expr {$ty - 30}] $xb [expr {$ty + 30}]
        }
        incr k
    }

    # chain ends: the first on a lower bottom head, the last on a lower
    # bottom head or, for RC, in the gap and out on the left
    global res
    foreach name {RA RB RC} {
        lassign $res($name) w l segments start end
        set walk [stack_walk $name]
        lassign [lindex $walk 0] array p
        lassign [head $heads $base($array) $array $p bottom] hx hy1
        pin $start $hx [expr {$hy1 + 20}] down $below
        lassign [dict get $lasts $name] array p exit
        lassign [head $heads $base($array) $array $p $exit] hx hy1 hy2
        if {$array eq "lower" && $exit eq "bottom"} {
            pin $end $hx [expr {$hy1 + 20}] down $below
        } else {
            set ty [track_y gap [dict get $stack_assign(gap) exit]]
            set ex [expr {$x + [um 0.5]}]
            rect metal1 [expr {$hx - 26}] $ty [expr {$hx + 26}] [expr {$hy2 - 20}]
            via1 $hx $ty
            rect metal2 $ex [expr {$ty - 30}] $hx [expr {$ty + 30}]
            via1 $ex $ty
            pin $end $ex $ty down $below
        }
    }

    # dummies: both heads joined over the body, the lower ones to VSS below,
    # the upper ones above; each guard ring strapped to its first dummy
    foreach array {lower upper} def [list $lower_def $upper_def] {
        set n [llength [dict get $heads $array,bottom]]
        foreach p [list 0 [expr {$n - 1}]] {
            lassign [head $heads $base($array) $array $p bottom] hx by1 by2
            lassign [head $heads $base($array) $array $p top] hx ty1 ty2
            rect metal1 [expr {$hx - 26}] [expr {$by1 + 20}] [expr {$hx + 26}] [expr {$ty2 - 20}]
            if {$array eq "lower"} {
                pin VSS $hx [expr {$by1 + 20}] down $below
            } else {
                pin VSS $hx [expr {$ty2 - 20}] up $above
            }
        }
        lassign [lindex [columns $def metal1] 0] rx
        lassign [head $heads $base($array) $array 0 bottom] hx hy1 hy2
        set ry [expr {($hy1 + $hy2) / 2}]
        rect metal1 [expr {$centre + $rx}] [expr {$ry - 30}] $hx [expr {$ry + 30}]
    }
    return [expr {$centre + $ux2}]
}

# FLOORPLAN
# Rows from the bottom: pnp array and MIM, resistors, NMOS, input pair,
# mirror, small PMOS. Channel n lies above row n and holds metal2 tracks,
# with the tracks of pins from above in its upper half.
set gap [um 2.0]
set track_pitch [um 0.8]
set rail_width [um 1.2]
set pnp_pitch 1288
set pnp_size 1340
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

# channel contents, counted from the tables before anything is placed
proc channel_nets {} {
    global mos res pair_row mirror_row small_pmos_row nmos_row
    set c(0,down) {}; set c(0,up) {}
    foreach name [array names res] {
        lassign $res($name) w l segments start end
        lappend c(0,down) $start
        if {$segments % 2 == 0 || $name in {RA RB RC}} {lappend c(0,down) $end} else {lappend c(1,up) $end}
    }
    lappend c(0,down) VSS
    lappend c(1,up) VSS
    lappend c(1,down) VSS
    lappend c(2,down) VSS
    set rows [list 1 $nmos_row 2 $pair_row 3 $mirror_row 4 $small_pmos_row]
    foreach {below names} $rows {
        foreach name $names {
            lassign $mos($name) type w l nf parts d g s
            lappend c($below,down) $d $s
            lappend c([expr {$below + 1}],up) $g
        }
    }
    foreach key [array names c] {set result($key) [lsort -unique $c($key)]}
    return [array get result]
}
array set channel [channel_nets]
foreach ch {0 1 2 3 4 5} {
    foreach half {up down} {
        if {![info exists channel($ch,$half)]} {set channel($ch,$half) {}}
    }
    set tracks [expr {[llength $channel($ch,up)] + [llength $channel($ch,down)]}]
    set channel_height($ch) [expr {max([um 3.0], ($tracks + 1) * $track_pitch)}]
}

# ROW 0: MIM CAPACITOR AND PNP ARRAY
# 7 x 7 pnp units: Q1 in the middle, the 24 units of Q2 around it, and a
# ring of dummies with emitter, base and collector on VSS.
lassign $cap_table cap_name cap_w cap_l cap_units cap_top cap_bottom
set cap_def [generate sky130_fd_pr__cap_mim_m3_1 [list w $cap_w l $cap_l]]
lassign [bbox $cap_def] cx1 cy1 cx2 cy2
set cap_pitch [expr {$cx2 - $cx1 + [um 3.0]}]
set cap_y [expr {$rail_width + [um 3.0] - $cy1}]
set cap_xs {}
for {set k 0} {$k < $cap_units} {incr k} {
    set x [expr {$gap - $cx1 + $k * $cap_pitch}]
    place $cap_def $x $cap_y ${cap_name}_$k
    lappend cap_xs $x
}
set cap_x [lindex $cap_xs end]

magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 scratch
select cell scratch
delete
set array_x [expr {$cap_x + $cx2 + [um 6.0]}]
set array_y 0
for {set i 0} {$i < 7} {incr i} {
    for {set j 0} {$j < 7} {incr j} {
        set px [expr {$array_x + $i * $pnp_pitch}]
        set py [expr {$array_y + $j * $pnp_pitch}]
        place $pnp_cell $px $py Q_${i}_$j
        # base ring joined to the collector ring
        rect locali [expr {$px + 100}] [expr {$py + 600}] [expr {$px + 214}] [expr {$py + 740}]
    }
}
set array_end [expr {$array_x + 6 * $pnp_pitch + $pnp_size}]
set array_top [expr {$array_y + 6 * $pnp_pitch + $pnp_size}]

# VSS grid on the collector rings
set lines [list 75]
for {set k 0} {$k < 6} {incr k} {lappend lines [expr {$k * $pnp_pitch + 1314}]}
lappend lines [expr {6 * $pnp_pitch + 1264}]
foreach a $lines {
    rect metal1 [expr {$array_x + $a - 40}] [expr {$array_y + 35}] [expr {$array_x + $a + 40}] [expr {$array_top - 35}]
    rect metal1 [expr {$array_x + 35}] [expr {$array_y + $a - 40}] [expr {$array_end - 35}] [expr {$array_y + $a + 40}]
    foreach b $lines {mcon [expr {$array_x + $a}] [expr {$array_y + $b}]}
}
for {set i 0} {$i < 7} {incr i} {
    via1 [expr {$array_x + [lindex $lines $i]}] [expr {$array_y + 75}]
}

# emitters
proc emitter {i j} {
    global array_x array_y pnp_pitch
    return [list [expr {$array_x + $i * $pnp_pitch + 670}] [expr {$array_y + $j * $pnp_pitch + 670}]]
}
for {set i 0} {$i < 7} {incr i} {
    for {set j 0} {$j < 7} {incr j} {
        lassign [emitter $i $j] ex ey
        if {$i == 0 || $j == 0 || $i == 6 || $j == 6} {
            rect metal1 [expr {$ex + 230}] [expr {$ey - 70}] [expr {$ex + 620}] [expr {$ey + 70}]
        } elseif {$i != 3 || $j != 3} {
            via1 $ex $ey
        }
    }
}
for {set j 1} {$j < 6} {incr j} {
    lassign [emitter 1 $j] x1 y
    lassign [emitter 5 $j] x2
    if {$j == 3} {
        lassign [emitter 2 $j] xl
        lassign [emitter 4 $j] xr
        rect metal2 [expr {$x1 - 100}] [expr {$y - 100}] [expr {$xl + 100}] [expr {$y + 100}]
        rect metal2 [expr {$xr - 100}] [expr {$y - 100}] [expr {$x2 + 100}] [expr {$y + 100}]
    } else {
        rect metal2 [expr {$x1 - 100}] [expr {$y - 100}] [expr {$x2 + 100}] [expr {$y + 100}]
    }
}
foreach i {1 5} {
    lassign [emitter $i 1] x y1
    lassign [emitter $i 5] x y2
    rect metal2 [expr {$x - 100}] [expr {$y1 - 100}] [expr {$x + 100}] [expr {$y2 + 100}]
}
lassign [emitter 3 3] qx qy
via1 [expr {$qx - 150}] $qy
via2 [expr {$qx + 150}] $qy
rect metal2 [expr {$qx - 194}] [expr {$qy - 48}] [expr {$qx + 198}] [expr {$qy + 48}]

# ROW 1: RESISTORS
set row_y(1) [expr {$array_top + $channel_height(0)}]
set row_h(1) 0
stack_plan
foreach block $res_blocks {
    set height [expr {$block eq "STACK" ? [stack_height] : [res_height $block]}]
    set row_h(1) [expr {max($row_h(1), $height)}]
}
set row_y(2) [expr {$row_y(1) + $row_h(1) + $channel_height(1)}]
# The load's halves stand about a common centre, above R3 and R4.
set nmos_order [concat {MN3 0 MN4 0 MN4 1 MN3 1} [parts_of [lrange $nmos_row 2 end]]]
set row_h(2) [row_height $nmos_order]
set row_y(3) [expr {$row_y(2) + $row_h(2) + $channel_height(2)}]
set ring_margin [um 1.5]
set row_h(3) [expr {[row_height [parts_of $pair_row]] + 2 * $ring_margin}]
set row_y(4) [expr {$row_y(3) + $row_h(3) + $channel_height(3)}]
set row_h(4) [row_height [parts_of $mirror_row]]
set row_y(5) [expr {$row_y(4) + $row_h(4) + $channel_height(4)}]
set row_h(5) [row_height [parts_of $small_pmos_row]]
set top_y [expr {$row_y(5) + $row_h(5) + $channel_height(5) + $rail_width}]
set row_h(0) $array_top
set row_y(0) 0

set x 0
foreach block $res_blocks {
    if {$block eq "STACK"} {
        set x [res_stack [expr {$x + $gap}] $row_y(1) 0 1]
    } else {
        set x [res_block $block [expr {$x + $gap}] $row_y(1) 0 1]
    }
}
set right $x

# ROWS 2 TO 5: MOS
set x [mos_row $nmos_order $gap $row_y(2) 1 2]
set right [expr {max($right, $x)}]
set x [mos_row $pair_order [expr {$gap + $ring_margin}] [expr {$row_y(3) + $ring_margin}] 2 3 1]
set x [expr {$x + $ring_margin}]
tap_ring $gap $row_y(3) $x [expr {$row_y(3) + $row_h(3)}]
set tie_x [expr {$gap + 29}]
set tie_y [expr {$row_y(3) + [um 1.0]}]
mcon $tie_x $tie_y
square metal1 $tie_x $tie_y 30
pin VSS $tie_x $tie_y down 2
set right [expr {max($right, $x)}]
set mirror_parts [spread $mirror_row]
set x [mos_row $mirror_parts $gap $row_y(4) 3 4 1 [list GA [expr {[lsearch $mirror_parts MP7] / 2}]]]
set right [expr {max($right, $x)}]
set x [mos_row [parts_of $small_pmos_row] $gap $row_y(5) 4 5 1]
set right [expr {max($right, $x)}]
set right [expr {max($right, $array_end)}]

# CHANNELS
# Track y for every net in every channel half.
foreach ch {0 1 2 3 4 5} {
    set base [expr {$row_y($ch) + $row_h($ch)}]
    set ceiling [expr {$base + $channel_height($ch)}]
    set k 1
    foreach net $channel($ch,up) {
        set track_y($ch,up,$net) [expr {$base + $k * $track_pitch}]
        incr k
    }
    set k 1
    foreach net $channel($ch,down) {
        set track_y($ch,down,$net) [expr {$ceiling - $k * $track_pitch}]
        incr k
    }
}

# Nets on more than one track, or leaving the cell, get a metal3 trunk.
lassign $emitter_nets q1_net q2_net
set row0_nets [list $q1_net $q2_net $cap_top]
set groups {}
foreach p $pins {
    lassign $p net x y direction ch
    dict lappend groups $net "$ch,$direction"
    dict lappend span "$ch,$direction,$net" $x
}
set trunk_nets {}
dict for {net list} $groups {
    if {[llength [lsort -unique $list]] > 1 || $net in $ports || $net in $row0_nets} {
        lappend trunk_nets $net
    }
}
foreach net [concat $ports $row0_nets] {
    if {$net ni $trunk_nets} {lappend trunk_nets $net}
}
set trunk_nets [lsort $trunk_nets]
set trunk_x0 [expr {$right + [um 3.0]}]
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$trunk_x0 + $k * [um 1.0]}]
    set trunk_ys($net) {}
    incr k
}
set cell_right [expr {$trunk_x0 + $k * [um 1.0] + [um 1.0]}]

# stubs
foreach p $pins {
    lassign $p net x y direction ch
    set ty $track_y($ch,$direction,$net)
    rect metal1 [expr {$x - 26}] $y [expr {$x + 26}] $ty
    via1 $x $ty
}

# tracks
dict for {key xs} $span {
    lassign [split $key ,] ch direction net
    set ty $track_y($key)
    set xs [lsort -integer $xs]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {[info exists trunk_x($net)]} {
        set x2 $trunk_x($net)
        via2 $x2 $ty
        lappend trunk_ys($net) $ty
    }
    rect metal2 [expr {$x1 - 30}] [expr {$ty - 30}] [expr {$x2 + 30}] [expr {$ty + 30}]
}

# pnp and MIM connections
lassign [emitter 5 1] ex ey
rect metal2 [expr {$ex - 100}] [expr {$ey - 100}] $trunk_x($q2_net) [expr {$ey + 100}]
via2 $trunk_x($q2_net) $ey
lappend trunk_ys($q2_net) $ey

set ax [expr {$array_end + [um 1.0]}]
rect metal3 [expr {$qx + 100}] [expr {$qy - 60}] $ax [expr {$qy + 60}]
via2 $ax $qy
rect metal2 $ax [expr {$qy - 30}] $trunk_x($q1_net) [expr {$qy + 30}]
via2 $trunk_x($q1_net) $qy
lappend trunk_ys($q1_net) $qy

if {$cap_bottom ne "VSS"} {error "$cap_name: bottom plate must be on VSS"}
set plate [lindex [columns $cap_def mimcapcontact] 0]
lassign $plate plate_x py1 py2
set riser_y [expr {$cap_y + $cy2 + [um 2.0]}]
foreach x $cap_xs {
    set px [expr {$x + $plate_x}]
    rect metal4 [expr {$px - 100}] [expr {$cap_y + $py2 - 200}] [expr {$px + 100}] [expr {$riser_y + 100}]
    rect metal4 [expr {$px - 100}] [expr {$riser_y - 100}] $trunk_x($cap_top) [expr {$riser_y + 100}]
    # The bottom plate goes straight down to the VSS rail.
    set tab_x [expr {$x + ($cx1 + $cx2) / 2}]
    rect metal3 [expr {$tab_x - 200}] [expr {$rail_width / 2}] [expr {$tab_x + 200}] [expr {$cap_y + $cy1 + 100}]
    via2 $tab_x [expr {$rail_width / 2}]
}
via3 $trunk_x($cap_top) $riser_y
lappend trunk_ys($cap_top) $riser_y

# rails
rect metal2 0 0 $cell_right $rail_width
via2 $trunk_x(VSS) [expr {$rail_width / 2}]
lappend trunk_ys(VSS) [expr {$rail_width / 2}]
rect metal2 0 [expr {$top_y - $rail_width}] $cell_right $top_y
via2 $trunk_x(VDD) [expr {$top_y - $rail_width / 2}]
lappend trunk_ys(VDD) [expr {$top_y - $rail_width / 2}]

# port stubs at the right edge
# They leave low in the pair row, just above the core's channel beside the
# reference, so that VBG and RT reach the trim on short wires.
set k 0
foreach net {PDH VBG RT IBN} {
    set y [expr {$row_y(3) + [um 6.0] + $k * [um 4.0]}]
    via2 $trunk_x($net) $y
    rect metal2 $trunk_x($net) [expr {$y - 100}] $cell_right [expr {$y + 100}]
    lappend trunk_ys($net) $y
    set port_y($net) $y
    incr k
}

# trunks
foreach net $trunk_nets {
    set ys [lsort -integer $trunk_ys($net)]
    if {[llength $ys] == 0} continue
    rect metal3 [expr {$trunk_x($net) - 40}] [expr {[lindex $ys 0] - 48}] \
        [expr {$trunk_x($net) + 40}] [expr {[lindex $ys end] + 48}]
}

# LABELS
set port_box(VSS) [list [expr {$cell_right - 200}] 0 $cell_right $rail_width]
set port_box(VDD) [list [expr {$cell_right - 200}] [expr {$top_y - $rail_width}] $cell_right $top_y]
foreach net {PDH VBG RT IBN} {
    set port_box($net) [list [expr {$cell_right - 200}] [expr {$port_y($net) - 100}] $cell_right [expr {$port_y($net) + 100}]]
}
set index 1
foreach net $ports {
    box values {*}$port_box($net)
    label $net c metal2
    port make $index
    incr index
}
foreach net $trunk_nets {
    if {$net in $ports} continue
    set ys [lsort -integer $trunk_ys($net)]
    set y [lindex $ys 0]
    box values [expr {$trunk_x($net) - 40}] $y [expr {$trunk_x($net) + 40}] [expr {$y + 80}]
    label $net c metal3
}

# SAVE
select top cell
puts "bandgap size: [expr {$cell_right / 200.0}] x [expr {$top_y / 200.0}] um"
set cells {}
foreach key [array names generated] {lappend cells $generated($key)}
writeall force bandgap {*}$cells
quit -noprompt
