# Sourced by comparator.tcl, which places this cell as one item and routes
# the nets in gain_pins to it.

# PLACEMENT
# The input pair M1A M2A M2B M1B and the mirror M3A M4A M4B M3B stand in two
# columns of four about one centre, each mirror half above its pair half, so
# O1 sits in the middle and PG at both ends. The third row is turned over so
# that its gates face the mirror and its rings lie on top.
set pitch 15.1
set y_pair 0.0
set y_mirror 10.445
set y_third 18.335
set x_o1 [expr {1.5 * $pitch}]

lay::reset
lay::begin comparator_gain

lay::part MT  nfet_g5v0d10v5 12 4  -11.78 [expr {$y_pair + 1.0}]
# The pair's stripes are contacted over their middle fifth only, which takes
# about 1.5 fF of stripe metal off each of O1, PG and TAIL.
foreach {name k} {M1A 0 M2A 1 M2B 2 M1B 3} {
    lay::part $name nfet_g5v0d10v5 10 10 [expr {$k * $pitch}] $y_pair 0 {diffcov 20 viasrc 20 viadrn 20}
}
# The mirror's and M5's gates are contacted over their middle fifth, since the
# rest of a long gate's contact head lies over its well and loads PG and O1.
set short_gate {polycov 20 viagate 20}
foreach {name k} {M3A 0 M4A 1 M4B 2 M3B 3} {
    lay::part $name pfet_g5v0d10v5 1 10 [expr {$k * $pitch}] $y_mirror 0 $short_gate
}

# Third row from M5, which stands over the O1 column, outwards
set third_left {
    MK  nfet 1    0.5
    MS4 nfet 2    10
    MS3 nfet 2    10
}
set third_right {
    MC  pfet 0.42 0.5
    MC2 pfet 0.42 0.5
    MN2 nfet 3.2  4
    M8  nfet 0.42 0.5
    M7  pfet 1    0.5
}
lay::part M5 pfet_g5v0d10v5 0.42 3.3 $x_o1 $y_third 180 $short_gate
set half_width [dict create nfet {2 6.14 1 1.39 0.42 1.39 3.2 3.14} pfet {0.42 1.54 1 1.54}]
set edge [expr {$x_o1 - 2.94}]
foreach {name type w l} $third_left {
    set half [dict get [dict get $half_width $type] $w]
    set x [expr {$edge - 2.5 - $half}]
    lay::part $name ${type}_g5v0d10v5 $w $l $x $y_third 180
    set edge [expr {$x - $half}]
}
set edge [expr {$x_o1 + 2.94}]
foreach {name type w l} $third_right {
    set half [dict get [dict get $half_width $type] $w]
    set x [expr {$edge + 2.5 + $half}]
    lay::part $name ${type}_g5v0d10v5 $w $l $x $y_third 180
    set edge [expr {$x + $half}]
}
set third_right_edge $edge

set vias {}

# SOURCES ON THEIR RINGS
foreach {name side} {MT left MS3 left MS4 left MN2 right M8 left
                     M3A right M4A left M4B right M3B left M5 left MC right MC2 left M7 right} {
    lay::tie $name $side
}

# VSS AND VDD RAILS
# The pair's rings and the mirror's rings are each joined on metal1 along
# their row. The third row's rings reach a metal2 VSS rail and a metal3 VDD
# rail above it.
set x_pins -16.0
set pin_pitch 0.8
proc pin_x {k} { return [expr {$::x_pins - $k * $::pin_pitch}] }

lassign $lay::part(MT,ring) - y1 - y2
lay::rect metal1 [pin_x 2] $y1 [lindex $lay::part(M1B,ring) 2] $y2
set y_vss_pair [expr {($y1 + $y2) / 2.0}]
lassign $lay::part(M3A,ring) - y1 - y2
lay::rect metal1 [pin_x 3] $y1 [lindex $lay::part(M3B,ring) 2] $y2
set y_vdd_mirror [expr {($y1 + $y2) / 2.0}]

set y_vss_third [expr {$y_third + 3.2}]
set y_vdd_third [expr {$y_third + 4.0}]
foreach name {MS3 MK MS4 MN2 M8} {
    set point [lay::ringvia $name]
    lay::wire metal2 [list $point [list [lindex $point 0] $y_vss_third]]
    lappend vias [list lay::via1 {*}$point]
}
lay::wire metal2 [list [list [pin_x 7] $y_vss_third] [list $lay::part(M8,x) $y_vss_third]]
foreach name {M5 MC MC2 M7} {
    set point [lay::ringvia $name]
    lay::wire metal3 [list $point [list [lindex $point 0] $y_vdd_third]]
    lappend vias [list lay::via1 {*}$point] [list lay::via2 {*}$point]
}
set point [lay::strip MK right]
lay::wire metal3 [list $point [list [lindex $point 0] $y_vdd_third]]
lappend vias [list lay::via1 {*}$point] [list lay::via2 {*}$point]
lay::wire metal3 [list [list [pin_x 8] $y_vdd_third] [list $lay::part(M7,x) $y_vdd_third]]

# TAIL
# The pair's sources face each other across two gaps, and one metal2 line low
# across the pair joins them to MT.
lay::jumper M1A right M2A left
lay::jumper M2B right M1B left
set y_tail [expr {$y_pair - 0.8}]
set tail_points {}
foreach {name side} {MT right M1A right M1B left} {
    lappend tail_points [lay::strip $name $side $y_tail]
}
lay::wire metal2 [list [lindex $tail_points 0] [lindex $tail_points end]]
foreach point $tail_points { lappend vias [list lay::via1 {*}$point] }

# O1
# M2A and M2B drain into the middle gap, as do M4A and M4B above them, and
# one metal2 column joins both to the gate of M5. MK and MS4 meet it through
# a short metal1 run under the third row.
set low [lay::jumper M2A right M2B left]
set high [lay::jumper M4A right M4B left]
set gate [lay::gatevia M5]
lay::wire metal2 [list $low $gate]
lappend vias [list lay::via1 {*}$low] [list lay::via1 {*}$high] [list lay::via1 {*}$gate]
set y_o1 13.2
set side [lay::jumper MS4 right MK left]
lay::wire metal2 [list $side [list [lindex $side 0] $y_o1]]
lay::wire metal1 [list [list [lindex $side 0] $y_o1] [list $x_o1 $y_o1]]
lappend vias [list lay::via1 {*}$side] [list lay::via1 [lindex $side 0] $y_o1] [list lay::via1 $x_o1 $y_o1]

# PG
# The mirror's gates are joined along the top of its row, and each diode
# half rises into that line at its end. M1A and M1B rise to the diode halves.
lassign $lay::part(M3A,gate) - gy1 - gy2
lay::rect metal1 [expr {[lindex $lay::part(M3A,left) 0] - 0.115}] $gy1 [expr {[lindex $lay::part(M3B,right) 0] + 0.115}] $gy2
set y_pg [expr {($gy1 + $gy2) / 2.0}]
foreach {name side} {M3A left M3B right} {
    lassign $lay::part($name,$side) x - sy2
    lay::rect metal1 [expr {$x - 0.115}] [expr {$sy2 - 0.1}] [expr {$x + 0.115}] $gy2
}
foreach {pair mirror side} {M1A M3A left M1B M3B right} {
    lassign $lay::part($pair,$side) x - sy2
    set bottom [list $x [expr {$sy2 - 0.25}]]
    set top [lay::strip $mirror $side]
    lay::wire metal2 [list $bottom $top]
    lappend vias [list lay::via1 {*}$bottom] [list lay::via1 {*}$top]
}
set point [lay::strip MS3 right]
lay::wire metal2 [list $point [list [lindex $point 0] $y_pg]]
lappend vias [list lay::via1 {*}$point] [list lay::via1 [lindex $point 0] $y_pg]
set point [lay::gatevia MK]
lay::wire metal2 [list $point [list [lindex $point 0] $y_pg]]
lappend vias [list lay::via1 {*}$point] [list lay::via1 [lindex $point 0] $y_pg]

# O2
# M5, MC, MC2 and MN2 drain into two gaps, joined on metal2 along the third
# row to the gates of M8 and M7, which share one metal1 bridge.
set first [lay::jumper M5 right MC left]
set second [lay::jumper MC2 right MN2 left]
set gate [lay::gatevia M8]
lay::wire metal2 [list $first [list [lindex $gate 0] [lindex $first 1]] $gate]
lappend vias [list lay::via1 {*}$first] [list lay::via1 {*}$second] [list lay::via1 {*}$gate]
lassign $lay::part(M7,gate) - by1 bx2 by2
lassign $lay::part(M8,gate) ax1 ay1 ax2 ay2
lay::rect metal1 $ax1 $by1 $bx2 $by2
lay::rect metal1 $ax1 $by1 $ax2 $ay2

# CMP
set x_cmp [expr {$third_right_edge + 1.0}]
set output [lay::jumper M8 right M7 left]
lay::wire metal3 [list $output [list $x_cmp [lindex $output 1]]]
lappend vias [list lay::via1 {*}$output] [list lay::via2 {*}$output]

# INPUTS
# INP joins the outer gates on metal3 over the pair. INN bridges the inner
# gates on metal1 and leaves on metal3 just above INP.
set inp_a [lay::gatevia M1A]
set inp_b [lay::gatevia M1B]
set y_inp [lindex $inp_a 1]
lay::wire metal3 [list [list [pin_x 0] $y_inp] $inp_b]
lappend vias [list lay::via1 {*}$inp_a] [list lay::via2 {*}$inp_a] [list lay::via1 {*}$inp_b] [list lay::via2 {*}$inp_b]
lassign $lay::part(M2A,gate) x1 y1 - y2
lay::rect metal1 $x1 $y1 [lindex $lay::part(M2B,gate) 2] $y2
set inn [lay::gatevia M2A]
set y_inn [expr {$y_inp + 0.9}]
lay::wire metal2 [list $inn [list [lindex $inn 0] $y_inn]]
lay::wire metal3 [list [list [pin_x 1] $y_inn] [list [lindex $inn 0] $y_inn]]
lappend vias [list lay::via1 {*}$inn] [list lay::via2 [lindex $inn 0] $y_inn]

# BIAS AND CLAMP GATES
# IBN, BOK and RV run on metal3 tracks between the mirror and the third row,
# each gate dropping to its own track on metal2.
set tracks [dict create IBN {13.0 4} BOK {13.8 5} RV {14.6 6}]
set gates {MS3 IBN MS4 IBN MN2 IBN MC BOK MC2 RV}
foreach {name net} $gates {
    lassign [dict get $tracks $net] y
    set point [lay::gatevia $name]
    lay::wire metal2 [list $point [list [lindex $point 0] $y]]
    lappend vias [list lay::via1 {*}$point] [list lay::via2 [lindex $point 0] $y]
}
set point [lay::gatevia MT]
lassign [dict get $tracks IBN] y
lay::wire metal2 [list $point [list [lindex $point 0] $y]]
lappend vias [list lay::via1 {*}$point] [list lay::via2 [lindex $point 0] $y]
dict for {net track} $tracks {
    lassign $track y k
    set right -1e9
    foreach {name gnet} [concat $gates MT IBN] {
        if {$gnet eq $net} { set right [expr {max($right, [lindex [lay::gatevia $name] 0])}] }
    }
    lay::wire metal3 [list [list [pin_x $k] $y] [list $right $y]]
}

foreach via [lsort -unique $vias] { {*}$via }
lay::write comparator_gain

# PINS FOR THE ROUTER
# Every net leaves on the left edge and drops to the channel below, but CMP,
# which drops on the right.
set gain_pins [list \
    [list INP lo [pin_x 0] $y_inp m3] \
    [list INN lo [pin_x 1] $y_inn m3] \
    [list VSS lo [pin_x 2] $y_vss_pair m1] \
    [list VDD lo [pin_x 3] $y_vdd_mirror m1] \
    [list IBN lo [pin_x 4] 13.0 m3] \
    [list BOK lo [pin_x 5] 13.8 m3] \
    [list RV  lo [pin_x 6] 14.6 m3] \
    [list VSS lo [pin_x 7] $y_vss_third m2] \
    [list VDD lo [pin_x 8] $y_vdd_third m3] \
    [list CMP lo $x_cmp [lindex $output 1] m3]]
set boxes {}
foreach key [array names lay::part *,box] { lappend boxes $lay::part($key) }
lassign [lay::bounds $boxes] bx1 by1 bx2 by2
set gain_box [list [expr {[pin_x 8] - 0.5}] $by1 [expr {$x_cmp + 0.5}] [expr {$y_vdd_third + 0.5}]]
