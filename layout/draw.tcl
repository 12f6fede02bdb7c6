namespace eval lay {
    variable out build/layout
    variable pitch 0.8         ;# metal3 track pitch
    variable trunk_pitch 0.9
    variable margin 1.2        ;# channel edge to row
    variable gap 2.5           ;# between devices in a row
    variable drop 0.75         ;# least distance of two metal2 drops of different nets
    variable trunk_order {}    ;# nets whose trunks come first, nearest the rows
}

proc lay::reset {} {
    variable items
    variable order {}
    variable rows {}
    variable pins {}
    variable extras {}
    variable leftx {}
    array unset items
    array set items {}
}

# Coordinates go to Magic in um on the 5 nm grid, since the internal unit
# changes with the scale of the cells that are loaded.
proc lay::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc lay::rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Start the cell afresh, so that a copy left from an earlier run is not read.
proc lay::begin {cell} {
    variable out
    file delete -force $out/$cell.mag
    load $cell
    box 0um 0um 0um 0um
}

proc lay::write {cell} {
    variable out
    cellname filepath $cell $out
    writeall force $cell
    gds write $out/$cell.gds
}

proc lay::square {layer x y size} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Contacts are painted with their own metal around them. Paint them after the
# wires, since a wire painted over a contact replaces it.
proc lay::via1 {x y} {
    square metal1 $x $y 0.42
    square metal2 $x $y 0.42
    square via1 $x $y 0.26
}
proc lay::via2 {x y} {
    square metal2 $x $y 0.48
    square metal3 $x $y 0.48
    square via2 $x $y 0.28
}
proc lay::via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# CELL FILES
proc lay::device {gen args} {
    variable out
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    variable written
    if {![info exists written($cell)]} {
        cellname filepath $cell $out
        writeall force $cell
        set written($cell) 1
    }
    return $cell
}

# Rectangles of a saved cell in um, every layer but the checkpaint by default
proc lay::rects {cell {layer ""}} {
    variable out
    set f [open $out/$cell.mag]
    set unit 0.01
    set current ""
    set found {}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> current]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {($layer eq "" && $current ne "checkpaint") || $current eq $layer} {
                lappend found [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                    [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
            }
        }
    }
    close $f
    return $found
}

# Labels of a saved cell
proc lay::labels {cell} {
    variable out
    set f [open $out/$cell.mag]
    set unit 0.01
    set found {}
    foreach line [split [read $f] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set unit [expr {0.01 * $a / $b}]
        } elseif {[regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]
                  || [regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            lappend found [list $name $layer [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $f
    return $found
}

proc lay::bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $boxes {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc lay::center {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Contact rows, lowest first
proc lay::contact_rows {cell} {
    set byrow [dict create]
    foreach r [rects $cell viali] {
        set key [format %.3f [lindex $r 1]]
        dict lappend byrow $key $r
    }
    set result {}
    foreach key [lsort -real [dict keys $byrow]] {
        lappend result [lsort -real -index 0 [dict get $byrow $key]]
    }
    return $result
}

# ITEMS
# Pins and extra paint stay in the cell's own frame until the item is placed.
proc lay::item {name cell row {orient 0}} {
    variable items
    variable order
    variable rows
    set items($name,cell) $cell
    set items($name,row) $row
    set items($name,orient) $orient
    set items($name,bbox) [bounds [rects $cell]]
    lappend order $name
    if {$row ni $rows} { lappend rows $row }
}

proc lay::grow {name x1 y1 x2 y2} {
    variable items
    lassign $items($name,bbox) a b c d
    set items($name,bbox) [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
        [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
}

# The side is lo or hi of the item's row, or a channel's own name. The kind is
# the layer the drop lands on (m1, m2 or m3).
proc lay::pin {name net side x y {kind m1}} {
    variable pins
    lappend pins [list $name $net $side $x $y $kind]
}

proc lay::extra {name layer x1 y1 x2 y2} {
    variable extras
    lappend extras [list $name $layer $x1 $y1 $x2 $y2]
}

proc lay::turn {orient x y} {
    switch -- $orient {
        0   { return [list $x $y] }
        90  { return [list $y [expr {-$x}]] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }
        270 { return [list [expr {-$y}] $x] }
    }
    error "orientation $orient"
}

proc lay::to_parent {name x y} {
    variable items
    lassign [turn $items($name,orient) $x $y] u v
    return [list [expr {$u + $items($name,x)}] [expr {$v + $items($name,y)}]]
}

proc lay::box_to_parent {name r} {
    lassign $r x1 y1 x2 y2
    lassign [to_parent $name $x1 $y1] a b
    lassign [to_parent $name $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

proc lay::turned_bbox {name} {
    variable items
    lassign $items($name,bbox) x1 y1 x2 y2
    lassign [turn $items($name,orient) $x1 $y1] a b
    lassign [turn $items($name,orient) $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# DEVICES
# MOSFETs are drawn with one gate contact row on top and metal1 on the bottom
# of the guard ring. Drains and sources alternate from the left.
proc lay::mos {name gen w l nf row d g s b} {
    set cell [device $gen w [expr {double($w) / $nf}] l $l nf $nf \
        topc 1 botc 0 viagb 100]
    item $name $cell $row
    set contacts [contact_rows $cell]
    set ring [lindex $contacts 0]
    set gates [lindex $contacts end]
    set strips [lindex $contacts 1]
    foreach r $gates {
        lassign [center $r] x
        pin $name $g hi $x [expr {[lindex $r 1] - 0.03 + 0.21}]
    }
    set k 0
    foreach r $strips {
        lassign [center $r] x y
        pin $name [expr {$k % 2 ? $s : $d}] lo $x $y
        incr k
    }
    lassign [bounds $ring] x1 y1 x2 y2
    set yc [expr {($y1 + $y2) / 2.0}]
    extra $name metal1 [expr {$x1 - 1.0}] [expr {$yc - 0.115}] [expr {$x1 + 0.1}] [expr {$yc + 0.115}]
    pin $name $b lo [expr {$x1 - 0.75}] $yc
    grow $name [expr {$x1 - 1.0}] $y1 $x2 $y2
}

# ASSEMBLY
# Rows stack bottom up in the order of first use, each between a lo and a hi
# channel of metal3 tracks. A pin drops to its track on metal2. Nets that
# reach two channels, and the ports, get a metal2 trunk left of the rows.
# The ports' trunks run to the bottom or top edge, or with edge none stop at
# their last track.
proc lay::place {} {
    variable items
    variable order
    variable rows
    variable gap
    variable leftx
    foreach row $rows {
        set cursor 0.0
        foreach name $order {
            if {$items($name,row) ne $row} continue
            if {[info exists items($name,fixx)]} { set cursor $items($name,fixx) }
            lassign [turned_bbox $name] x1 y1 x2 y2
            set items($name,x) [expr {$cursor - $x1}]
            set cursor [expr {$cursor + ($x2 - $x1) + $gap}]
        }
    }
}

proc lay::assemble {ports {edge bottom} {names {}}} {
    variable items
    variable order
    variable rows
    variable pins
    variable extras
    variable pitch
    variable trunk_pitch
    variable margin
    variable drop
    place

    # PIN X AND CHANNELS
    set channels {}
    set chnets [dict create]
    set xmin 1e9
    foreach name $order {
        lassign [turned_bbox $name] x1
        set xmin [expr {min($xmin, $items($name,x) + $x1)}]
    }
    set hooks {}
    foreach p $pins {
        lassign $p name net side x y kind
        set ch [expr {[string match *_* $side] ? $side : "${side}_$items($name,row)"}]
        lassign [turn $items($name,orient) $x $y] u
        set ux [expr {$u + $items($name,x)}]
        lappend hooks [list $ch $net $ux $name $x $y $kind]
        dict lappend chnets $ch $net
    }

    # TRUNKS
    set trunk [dict create]
    set count [dict create]
    dict for {ch nets} $chnets {
        foreach net [lsort -unique $nets] { dict incr count $net }
    }
    variable trunk_order
    set k 0
    foreach net [concat $trunk_order $ports $names [lsort [dict keys $count]]] {
        if {[dict exists $trunk $net]} continue
        if {$net in $ports || $net in $names || [dict get $count $net] > 1} {
            dict set trunk $net [expr {$xmin - 1.5 - $k * $trunk_pitch}]
            incr k
        }
    }

    # TRACKS, LEFT EDGE FIRST
    set span [dict create]
    foreach h $hooks {
        lassign $h ch net x
        set key [list $ch $net]
        if {![dict exists $span $key]} {
            set lo $x; set hi $x
            if {[dict exists $trunk $net]} {
                set lo [expr {min($lo, [dict get $trunk $net])}]
            }
        } else {
            lassign [dict get $span $key] lo hi
            set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}]
        }
        dict set span $key [list $lo $hi]
    }
    set track [dict create]
    set ntracks [dict create]
    foreach row $rows {
        foreach side {lo hi} {
            set ch ${side}_$row
            set segs {}
            dict for {key lohi} $span {
                if {[lindex $key 0] eq $ch} { lappend segs [list [lindex $key 1] {*}$lohi] }
            }
            set ends {}
            foreach seg [lsort -real -index 1 $segs] {
                lassign $seg net lo hi
                set t 0
                while {$t < [llength $ends] && [lindex $ends $t] > $lo - 1.2} { incr t }
                if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
                dict set track [list $ch $net] $t
            }
            dict set ntracks $ch [llength $ends]
        }
    }

    # ROWS AND CHANNELS, BOTTOM UP
    set y 0.0
    set chy [dict create]
    foreach row $rows {
        set n [dict get $ntracks lo_$row]
        if {$n > 0} {
            dict set chy lo_$row [expr {$y + $margin}]
            set y [expr {$y + 2 * $margin + ($n - 1) * $pitch}]
        }
        set height 0.0
        foreach name $order {
            if {$items($name,row) ne $row} continue
            lassign [turned_bbox $name] x1 y1 x2 y2
            set items($name,y) [expr {$y - $y1}]
            set height [expr {max($height, $y2 - $y1)}]
        }
        set y [expr {$y + $height}]
        set n [dict get $ntracks hi_$row]
        if {$n > 0} {
            dict set chy hi_$row [expr {$y + $margin}]
            set y [expr {$y + 2 * $margin + ($n - 1) * $pitch}]
        }
    }
    set ytop $y

    # CELLS AND EXTRA PAINT
    foreach name $order {
        getcell $items($name,cell) $items($name,orient) child 0 0 \
            parent [um $items($name,x)] [um $items($name,y)]
    }
    foreach e $extras {
        lassign $e name layer x1 y1 x2 y2
        rect $layer {*}[box_to_parent $name [list $x1 $y1 $x2 $y2]]
    }

    # DROPS
    set vias {}
    set verticals {}
    set ybottom -1.0
    foreach h $hooks {
        lassign $h ch net x name px py kind
        lassign [to_parent $name $px $py] x y
        set ty [expr {[dict get $chy $ch] + [dict get $track [list $ch $net]] * $pitch}]
        switch -- $kind {
            m1 { lappend vias [list via1 $x $y] }
            m3 { lappend vias [list via2 $x $y] }
        }
        rect metal2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
        lappend vias [list via2 $x $ty]
        lappend verticals [list $net $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    }

    # TRUNKS AND PORTS
    set spans [dict create]
    dict for {net x} $trunk {
        set ys {}
        dict for {key t} $track {
            lassign $key ch n
            if {$n ne $net} continue
            set ty [expr {[dict get $chy $ch] + $t * $pitch}]
            lappend ys $ty
            lappend vias [list via2 $x $ty]
        }
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        set leaves [expr {$net in $ports || $net in $names}]
        if {$leaves && $edge eq "bottom"} { set y1 $ybottom }
        if {$leaves && $edge eq "top"} { set y2 [expr {$ytop + 1.0}] }
        rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        lappend verticals [list $net $x $y1 $y2]
        dict set spans $net [list $y1 $y2]
    }

    # TRACKS
    dict for {key t} $track {
        lassign $key ch net
        lassign [dict get $span $key] lo hi
        set ty [expr {[dict get $chy $ch] + $t * $pitch}]
        rect metal3 [expr {$lo - 0.2}] [expr {$ty - 0.15}] [expr {$hi + 0.2}] [expr {$ty + 0.15}]
    }

    set vias [lsort -unique $vias]
    foreach v $vias { {*}$v }
    if {[info exists ::env(LAY_DEBUG)]} {
        set n [llength $vias]
        for {set a 0} {$a < $n} {incr a} {
            for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
                lassign [lindex $vias $a] ta xa ya
                lassign [lindex $vias $b] tb xb yb
                if {abs($xa - $xb) < 0.6 && abs($ya - $yb) < 0.6} { puts "NEAR $ta $xa $ya $tb $xb $yb" }
            }
        }
    }

    # CLASH CHECK
    set n [llength $verticals]
    for {set a 0} {$a < $n} {incr a} {
        lassign [lindex $verticals $a] na xa ya1 ya2
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            lassign [lindex $verticals $b] nb xb yb1 yb2
            if {$na ne $nb && abs($xa - $xb) < $drop && $ya1 < $yb2 + 0.5 && $yb1 < $ya2 + 0.5} {
                error "metal2 drops of $na and $nb clash at x = $xa, $xb"
            }
        }
    }

    # PORT LABELS ON THE TRUNK ENDS
    # With no edge, a label sits on the lower end of its trunk.
    set yport [expr {$edge eq "top" ? $ytop + 0.7 : $ybottom}]
    foreach net [concat $ports $names] {
        set x [dict get $trunk $net]
        if {$edge eq "none"} { set yport [lindex [dict get $spans $net] 0] }
        rect metal2 [expr {$x - 0.15}] $yport [expr {$x + 0.15}] [expr {$yport + 0.3}]
        label $net c metal2
        if {$net in $ports} { port make }
    }

    set xright -1e9
    foreach name $order {
        lassign [turned_bbox $name] x1 y1 x2 y2
        set xright [expr {max($xright, $items($name,x) + $x2)}]
    }
    set xleft [expr {min($xmin, [tcl::mathfunc::min {*}[dict values $trunk]] - 0.5)}]
    variable trunks $trunk
    variable trunk_spans $spans
    set ylow [expr {$edge eq "bottom" ? $ybottom : 0.0}]
    return [list $xleft $ylow $xright [expr {$edge eq "top" ? $ytop + 1.0 : $ytop}]]
}

# HAND PLACEMENT
# A part is a single-finger MOS placed with its origin at x y, turned by 0 or
# 180. Its two strips are named by side in the parent (left, right), since a
# single finger is symmetric. Points are kept in the parent's frame. Extra
# generator parameters follow the orientation.
proc lay::part {name gen w l x y {orient 0} {extra {}}} {
    variable part
    set cell [device $gen w $w l $l nf 1 topc 1 botc 0 viagb 100 {*}$extra]
    set contacts [contact_rows $cell]
    set ring [bounds [lindex $contacts 0]]
    set strips [lindex $contacts 1]
    set gates [lsort -real -index 0 [lindex $contacts end]]
    set gate [lindex $gates 0]
    if {[llength $gates] > 1} {
        lassign [lindex $gates end] - - gx2
        lset gate 2 $gx2
    }
    set part($name,cell) $cell
    set part($name,x) $x
    set part($name,y) $y
    set part($name,orient) $orient
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    set part($name,box) [part_box $name [bounds [rects $cell]]]

    # strips, lowest parent x first
    set found {}
    foreach r $strips {
        lassign [part_box $name $r] x1 y1 x2 y2
        lappend found [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
    }
    set part($name,strips) [lsort -real -index 0 $found]
    set part($name,left) [lindex $part($name,strips) 0]
    set part($name,right) [lindex $part($name,strips) end]

    # gate contact metal, spanning every finger's contact, and the point for
    # its via, which keeps clear of the strips
    lassign $gate gx1 gy1 gx2 gy2
    set part($name,gate) [part_box $name [list [expr {$gx1 - 0.06}] [expr {$gy1 - 0.03}] \
        [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]]]
    set part($name,gatevia) [part_point $name [expr {($gx1 + $gx2) / 2.0}] [expr {$gy1 - 0.03 + 0.21}]]

    # ring metal on the side that carries it
    lassign $ring rx1 ry1 rx2 ry2
    set part($name,ring) [part_box $name [list [expr {$rx1 - 0.06}] [expr {$ry1 - 0.03}] \
        [expr {$rx2 + 0.06}] [expr {$ry2 + 0.03}]]]
}

proc lay::part_point {name u v} {
    variable part
    if {$part($name,orient) == 180} { set u [expr {-$u}]; set v [expr {-$v}] }
    return [list [expr {$part($name,x) + $u}] [expr {$part($name,y) + $v}]]
}

proc lay::part_box {name r} {
    lassign $r x1 y1 x2 y2
    lassign [part_point $name $x1 $y1] a b
    lassign [part_point $name $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# Centre of a strip, or a point on it at height y
proc lay::strip {name side {y ""}} {
    variable part
    lassign $part($name,$side) x y1 y2
    if {$y eq ""} { set y [expr {($y1 + $y2) / 2.0}] }
    return [list $x $y]
}

proc lay::gatevia {name} {
    variable part
    return $part($name,gatevia)
}

# Centre of the ring metal for a via. The bar is widened to the via's metal
# along its length, so that no notch opens between the via and a tie.
proc lay::ringvia {name} {
    variable part
    lassign $part($name,ring) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal1 $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    return [list [expr {($x1 + $x2) / 2.0}] $y]
}

# Strip to its own guard ring on metal1, for a source on the body's net
proc lay::tie {name side} {
    variable part
    lassign $part($name,$side) x y1 y2
    lassign $part($name,ring) rx1 ry1 rx2 ry2
    if {$ry2 < $y1} {
        rect metal1 [expr {$x - 0.115}] [expr {($ry1 + $ry2) / 2.0}] [expr {$x + 0.115}] [expr {$y1 + 0.1}]
    } else {
        rect metal1 [expr {$x - 0.115}] [expr {$y2 - 0.1}] [expr {$x + 0.115}] [expr {($ry1 + $ry2) / 2.0}]
    }
}

# Metal1 across the gap between the facing strips of two neighbours,
# returning its middle
proc lay::jumper {a aside b bside} {
    variable part
    lassign $part($a,$aside) xa ya1 ya2
    lassign $part($b,$bside) xb yb1 yb2
    set y [expr {(max($ya1, $yb1) + min($ya2, $yb2)) / 2.0}]
    rect metal1 $xa [expr {$y - 0.115}] $xb [expr {$y + 0.115}]
    return [list [expr {($xa + $xb) / 2.0}] $y]
}

# Orthogonal wires through a list of points, ends squared off by half the width
proc lay::wire {layer points} {
    set half [dict get {metal1 0.115 metal2 0.15 metal3 0.15} $layer]
    set previous ""
    foreach point $points {
        if {$previous ne ""} {
            lassign $previous x1 y1
            lassign $point x2 y2
            rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        }
        set previous $point
    }
}

proc lay::via12 {point} { lassign $point x y; via1 $x $y; via2 $x $y }
