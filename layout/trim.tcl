source [file join [file dirname [info script]] draw.tcl]

# SIZES
set segments 31
set segment_l 2.19        ;# 1.41 wide, the reference's unit width
set levels 5
set pitch 3.8             ;# tree column, one PMOS and its ring with room for the taps
set track 0.8

# The tree stands in 32 columns, column q centred at (q + 0.5) pitch. Tap t
# drops on metal2 at t pitch, between columns t - 1 and t, into the level-1
# gates of column t.
proc column {q} { return [expr {($q + 0.5) * $::pitch}] }
proc tap {t} {
    if {$t == 0} { return RT }
    if {$t == $::segments} { return VBG }
    return TAP$t
}
proc sel {level k} {
    if {$level == $::levels} { return VREF }
    return SEL${level}_$k
}

file mkdir $lay::out
addpath $lay::out
lay::reset
lay::begin trim
set vias {}
proc via {kind point} { lappend ::vias [list lay::$kind {*}$point] }
proc stack {point} { via via1 $point; via via2 $point }

# ROWS, TOP DOWN
set y_string 0.0
set y_p1 -9.91
set y_n1 -17.235
set y_n2 -27.705
set y_p2 -36.65
set y_inverters -49.01
proc bus_y {row k} {
    set top [dict get {p1 -4.9 n1 -14.0 n2 -19.67 channel -30.14 p2 -40.76} $row]
    return [expr {$top - $k * $::track}]
}
set p1_bus {T0 T0B}
set n1_bus {T0B T0}
set lower_bus {T1 T1B T2 T2B T3 T3B T4 T4B T0 T0B}
set channel {SEL2 SEL3 SEL4 VREF}

# STRING
# Segment j runs from tap j to tap j + 1 as a serpentine from RT at the
# bottom of segment 0, so odd taps are joined at the top and even taps at
# the bottom. A dummy on VSS stands at each end.
set unit [lay::device res_high_po_1p41 l $segment_l nx 1 viagb 100]
lassign [lay::contact_rows $unit] ring_row bottom_row top_row
lassign [lay::bounds $ring_row] - ry1 - ry2
set ring_y [expr {$y_string + ($ry1 + $ry2) / 2.0}]
lassign [lindex $bottom_row 0] - by1 - by2
lassign [lindex $top_row 0] - ty1 - ty2
set head(bottom) [expr {$y_string + ($by1 + $by2) / 2.0}]
set head(top) [expr {$y_string + ($ty1 + $ty2) / 2.0}]
for {set j -1} {$j <= $segments} {incr j} {
    getcell $unit child 0 0 parent [lay::um [column $j]] [lay::um $y_string]
}
lay::rect metal1 [column -1] [expr {$ring_y - 0.115}] [column $segments] [expr {$ring_y + 0.115}]
foreach j [list -1 $segments] {
    set x [column $j]
    lay::rect metal1 [expr {$x - 0.3}] $ring_y [expr {$x + 0.3}] $head(top)
}
for {set t 1} {$t < $segments} {incr t} {
    set end [expr {$t % 2 ? "top" : "bottom"}]
    lay::rect metal1 [column [expr {$t - 1}]] [expr {$head($end) - 0.3}] [column $t] [expr {$head($end) + 0.3}]
    set tap_top($t) [list [expr {$t * $pitch}] $head($end)]
}
set tap_top(0) [list 0.0 $head(bottom)]
lay::rect metal1 0.0 [expr {$head(bottom) - 0.3}] [column 0] [expr {$head(bottom) + 0.3}]
set tap_top($segments) [list [expr {$segments * $pitch}] $head(top)]
lay::rect metal1 [column [expr {$segments - 1}]] [expr {$head(top) - 0.3}] [expr {$segments * $pitch}] [expr {$head(top) + 0.3}]

# LEVEL 1
# Column q holds the 2:1 gates of tap q, PMOS above NMOS, each taking its
# tap on the left stripe and giving SEL1 on the right, which the pair of a
# mux shares on metal3.
for {set q 0} {$q < 32} {incr q} {
    set odd [expr {$q % 2}]
    lay::part P1_$q pfet_g5v0d10v5 4 0.5 [column $q] $y_p1
    lay::part N1_$q nfet_g5v0d10v5 1 0.5 [column $q] $y_n1
    set p_gate [expr {$odd ? "T0B" : "T0"}]
    set n_gate [expr {$odd ? "T0" : "T0B"}]
    set point [lay::gatevia P1_$q]
    set y [bus_y p1 [lsearch $p1_bus $p_gate]]
    lay::wire metal2 [list $point [list [lindex $point 0] $y]]
    via via1 $point; via via2 [list [lindex $point 0] $y]
    set point [lay::gatevia N1_$q]
    set y [bus_y n1 [lsearch $n1_bus $n_gate]]
    lay::wire metal2 [list $point [list [lindex $point 0] $y]]
    via via1 $point; via via2 [list [lindex $point 0] $y]

    # tap
    set x [expr {$q * $pitch}]
    lassign [lay::strip N1_$q left] nx ny
    set low [list $x $ny]
    lay::wire metal2 [list $tap_top($q) $low]
    via via1 $tap_top($q)
    lay::wire metal1 [list $low [list $nx $ny]]
    via via1 $low
    lassign $lay::part(P1_$q,left) px py1 py2
    set y_tap [expr {($py1 + $py2) / 2.0 + 0.8}]
    lay::wire metal2 [list [list $x $y_tap] [list $px $y_tap]]
    via via1 [list $px $y_tap]
}
set y_sel1 [expr {($py1 + $py2) / 2.0 - 0.8}]
for {set k 0} {$k < 16} {incr k} {
    set even P1_[expr {2 * $k}]
    set odd P1_[expr {2 * $k + 1}]
    set left [lindex $lay::part($even,right) 0]
    set right [lindex $lay::part($odd,right) 0]

    # SEL1 runs down to level 2 clear of the NMOS gate wire
    set x_sel1($k) [expr {[column [expr {2 * $k}]] + 0.79}]
    lay::rect metal1 [expr {$left - 0.115}] [expr {$y_sel1 - 0.21}] $x_sel1($k) [expr {$y_sel1 + 0.21}]
    lay::wire metal3 [list [list $x_sel1($k) $y_sel1] [list $right $y_sel1]]
    stack [list $x_sel1($k) $y_sel1]; stack [list $right $y_sel1]
    lassign [lay::strip N1_[expr {2 * $k}] right] ax ay
    lassign [lay::strip N1_[expr {2 * $k + 1}] right] bx by
    lay::wire metal2 [list [list $ax $ay] [list $x_sel1($k) $ay]]
    via via1 [list $ax $ay]
    lay::wire metal3 [list [list $x_sel1($k) $by] [list $bx $by]]
    via via2 [list $x_sel1($k) $by]
    stack [list $bx $by]
}

# LEVELS 2 TO 5
# The 2:1 gates of level n stand in column 2^(n-1) m + 2^(n-2) - 1 for input m,
# so each output meets the next level's input on a short track in the
# channel between the NMOS and the PMOS row. Both devices of a gate share an
# input column on metal2 at the right and an output column at the centre.
set tgs {}
for {set level 2} {$level <= $levels} {incr level} {
    set step [expr {1 << ($level - 1)}]
    for {set m 0} {$m < (32 >> ($level - 1))} {incr m} {
        lappend tgs [list $level $m [expr {$step * $m + $step / 2 - 1}]]
    }
}
foreach tg $tgs {
    lassign $tg level m q
    set bit [expr {$level - 1}]
    set odd [expr {$m % 2}]
    set x [column $q]
    lay::part N2_$q nfet_g5v0d10v5 1 0.5 [expr {$x + 0.4}] $y_n2
    lay::part P2_$q pfet_g5v0d10v5 4 0.5 [expr {$x + 0.4}] $y_p2 180
    set in [expr {$level == 2 ? "SEL1_$m" : "[sel [expr {$level - 1}] $m]"}]
    set out [sel $level [expr {$m / 2}]]
    set x_in [expr {$x + 0.79}]
    if {$level == 2} { set x_in $x_sel1($m) }

    # gates, each brought out on metal1 to the right of its input column; the
    # last level passes its even input on T4 high, since the code is two's
    # complement
    set high [expr {$level == $levels ? !$odd : $odd}]
    set n_gate [expr {$high ? "T$bit" : "T${bit}B"}]
    set p_gate [expr {$high ? "T${bit}B" : "T$bit"}]
    set x_gate [expr {$x + 1.5}]
    lassign $lay::part(N2_$q,gate) gx1 gy1 gx2 gy2
    lay::rect metal1 $gx1 $gy1 $x_gate $gy2
    set point [list $x_gate [expr {($gy1 + $gy2) / 2.0}]]
    set y [bus_y n2 [lsearch $lower_bus $n_gate]]
    lay::wire metal2 [list $point [list $x_gate $y]]
    via via1 $point; via via2 [list $x_gate $y]
    lassign $lay::part(P2_$q,gate) gx1 gy1 gx2 gy2
    lay::rect metal1 $gx1 $gy1 $x_gate $gy2
    set point [list $x_gate [expr {($gy1 + $gy2) / 2.0}]]
    set y [bus_y p2 [lsearch $lower_bus $p_gate]]
    lay::wire metal2 [list $point [list $x_gate $y]]
    via via1 $point; via via2 [list $x_gate $y]

    # input column on the right stripes, output column on the left ones
    lassign [lay::strip N2_$q right] nx ny
    lassign $lay::part(P2_$q,left) px py1 py2
    set y_in [expr {($py1 + $py2) / 2.0 - 0.8}]
    set y_out [expr {($py1 + $py2) / 2.0 + 0.8}]
    set top [expr {$level == 2 ? $y_sel1 : $ny}]
    lay::wire metal2 [list [list $x_in $top] [list $x_in $y_in]]
    via via1 [list $nx $ny]; via via1 [list [lindex $lay::part(P2_$q,right) 0] $y_in]
    if {$level > 2} {
        set y [bus_y channel [lsearch $channel [regsub {_\d+$} $in ""]]]
        via via2 [list $x_in $y]
        lappend spans($in) $x_in
    }

    lassign [lay::strip N2_$q left] ox oy
    lay::wire metal2 [list [list $ox $oy] [list $ox $y_out]]
    via via1 [list $ox $oy]; via via1 [list $px $y_out]
    set y [bus_y channel [lsearch $channel [regsub {_\d+$} $out ""]]]
    via via2 [list $ox $y]
    lappend spans($out) $ox
}
foreach net [array names spans] {
    set y [bus_y channel [lsearch $channel [regsub {_\d+$} $net ""]]]
    set xs [lsort -real $spans($net)]
    set spans($net) [list [lindex $xs 0] [lindex $xs end] $y]
}

# WELLS
# Each PMOS row sits in one n-well on VBG, joined across the gaps, since the
# wells of neighbours stand closer than two well spacings.
foreach prefix {P1_ P2_} {
    set boxes {}
    foreach key [array names lay::part $prefix*,box] { lappend boxes $lay::part($key) }
    lay::rect nwell {*}[lay::bounds $boxes]
}

# COMPLEMENTS
# Five inverters on the rail below the tree, NMOS then PMOS, each gate and
# drain rising to its line under the PMOS row. They stand 3.9 um into a
# column, where their rising wires miss the tree's gate wires, and the PMOS
# two columns apart, since their wells sit on the rail.
for {set bit 0} {$bit < $levels} {incr bit} {
    lay::part NI$bit nfet_g5v0d10v5 0.42 0.5 [expr {[column $bit] + 3.9}] $y_inverters
    lay::part PI$bit pfet_g5v0d10v5 1 0.5 [expr {[column [expr {6 + 2 * $bit}]] + 3.9}] $y_inverters
}
for {set bit 0} {$bit < $levels} {incr bit} {
    foreach name [list NI$bit PI$bit] {
        lay::tie $name right
        set point [lay::gatevia $name]
        set y [bus_y p2 [lsearch $lower_bus T$bit]]
        lay::wire metal2 [list $point [list [lindex $point 0] $y]]
        via via1 $point; via via2 [list [lindex $point 0] $y]
        lassign [lay::strip $name left] sx sy
        set dx [expr {$sx - 0.6}]
        set y [bus_y p2 [lsearch $lower_bus T${bit}B]]
        lay::wire metal2 [list [list $sx $sy] [list $dx $sy] [list $dx $y]]
        via via1 [list $sx $sy]; via via2 [list $dx $y]
        lappend bus_right(T$bit) [lindex $point 0]
        lappend bus_right(T${bit}B) $dx
    }
}
foreach {row name} {p1 P1_31 n1 N1_31} {
    foreach net {T0 T0B} { lappend bus_right($net) [lindex $lay::part($name,x)] }
}
foreach tg $tgs {
    lassign $tg level m q
    set bit [expr {$level - 1}]
    foreach net [list T$bit T${bit}B] { lappend bus_right($net) [expr {[column $q] + 1.5}] }
}

# RAILS AND TRUNKS
# Every net that leaves the tree, and every gate line, has a metal2 trunk
# left of the string, the ports running down to the bottom edge. RT is the
# string's own foot, straight down at the left edge, and VREF leaves on the
# right, towards the comparator.
set trunks {VSS VBG T0 T0B T1 T1B T2 T2B T3 T3B T4 T4B}
set ports {VDD VSS VBG RT T4 T3 T2 T1 T0 VREF}
set k 0
foreach net $trunks {
    set trunk($net) [expr {-5.0 - $k * $track}]
    set reach($net) {}
    incr k
}
set y_bottom [expr {$y_inverters - 2.8}]

proc rail {net y x2} {
    global trunk reach
    lay::rect metal1 $trunk($net) [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    via via1 [list $trunk($net) $y]
    lappend reach($net) $y
}
lassign [lay::ringvia P1_0] - y
rail VBG $y [lindex $lay::part(P1_31,ring) 2]
lassign [lay::ringvia P2_30] - y
rail VBG $y [lindex $lay::part(P2_30,ring) 2]
lassign [lay::ringvia N1_0] - y
rail VSS $y [lindex $lay::part(N1_31,ring) 2]
lassign [lay::ringvia N2_30] - y
rail VSS $y [lindex $lay::part(N2_30,ring) 2]
rail VSS $ring_y [column -1]
lassign [lay::ringvia NI0] - y
rail VSS $y [lindex $lay::part(NI4,ring) 2]

# tap 31 is VBG, joined to the level-1 well rail where it crosses it
lassign [lay::ringvia P1_0] - y
via via1 [list [expr {$segments * $pitch}] $y]

# gate lines
foreach {row nets} [list p1 $p1_bus n1 $n1_bus p2 $lower_bus n2 [lrange $lower_bus 0 7]] {
    set k 0
    foreach net $nets {
        set y [bus_y $row $k]
        set right [tcl::mathfunc::max {*}$bus_right($net)]
        lay::wire metal3 [list [list $trunk($net) $y] [list $right $y]]
        via via2 [list $trunk($net) $y]
        lappend reach($net) $y
        incr k
    }
}

# FILTER
# CF stands right of the tree, its bottom plate strapped to tap 31 (VBG) on
# metal3 and its top plate brought down on metal4 to the VREF track.
set trunk(VREF) [expr {[column 31] + 2.9}]
set cap [lay::device cap_mim_m3_1 w 30 l 30]
lassign [lay::bounds [lay::rects $cap]] cx1 cy1 cx2 cy2
set cap_x [expr {$trunk(VREF) + 1.0 - $cx1}]
set cap_y [expr {$head(top) + 1.0 - $cy2}]
getcell $cap child 0 0 parent [lay::um $cap_x] [lay::um $cap_y]
set x_vbg [expr {$segments * $pitch}]
set y_strap -8.3
lay::wire metal3 [list [list $x_vbg $y_strap] [list [expr {$cap_x + $cx1 + 0.5}] $y_strap]]
via via2 [list $x_vbg $y_strap]
lassign [lay::bounds [lay::rects $cap mimcapcontact]] mx1 my1 mx2 my2
set tab_x [expr {$cap_x + $mx1 + 1.0}]
set y_vref [bus_y channel [lsearch $channel VREF]]
lay::rect metal4 [expr {$tab_x - 0.4}] [expr {$y_vref - 0.4}] [expr {$tab_x + 0.4}] [expr {$cap_y + $my1 + 1.0}]
via via3 [list $tab_x $y_vref]

# channel tracks, VREF out on the right
foreach net [array names spans] {
    lassign $spans($net) x1 x2 y
    if {$net eq "VREF"} {
        set x2 $tab_x
        via via2 [list $trunk(VREF) $y]
        lay::wire metal2 [list [list $trunk(VREF) $y] [list $trunk(VREF) $y_bottom]]
    }
    lay::wire metal3 [list [list $x1 $y] [list $x2 $y]]
}

# trunks
foreach net $trunks {
    set ys [lsort -real $reach($net)]
    set low [expr {$net in $ports ? $y_bottom : [lindex $ys 0]}]
    lay::wire metal2 [list [list $trunk($net) $low] [list $trunk($net) [lindex $ys end]]]
}
lay::wire metal2 [list [lindex $tap_top(0)] [list 0.0 $y_bottom]]
set trunk(RT) 0.0

# VDD on the inverters' PMOS rail, down on the right
lassign [lay::ringvia PI0] - y
set x_vdd [expr {[lindex $lay::part(PI4,ring) 2] + 1.0}]
lay::rect metal1 [lindex $lay::part(PI0,ring) 0] [expr {$y - 0.115}] $x_vdd [expr {$y + 0.115}]
via via1 [list $x_vdd $y]
lay::wire metal2 [list [list $x_vdd $y] [list $x_vdd $y_bottom]]
set trunk(VDD) $x_vdd

foreach v [lsort -unique $vias] { {*}$v }

# PORT LABELS ON THE BOTTOM EDGE
foreach net $ports {
    set x $trunk($net)
    lay::rect metal2 [expr {$x - 0.15}] $y_bottom [expr {$x + 0.15}] [expr {$y_bottom + 0.3}]
    label $net c metal2
    port make
}
lay::write trim
quit -noprompt
