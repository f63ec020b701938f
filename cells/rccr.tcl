# rccr: LO input coupling and the RC-CR quadrature network (IHP SG13G2)
#
# The arm caps are the nodes of the network: each shunt cap's bottom plate is an I output and
# its top plate VB, each series cap's top plate is X and its bottom plate a Q output. The strips
# land on the plates through via arrays, so wiring and vias only add to R, equally for both arms,
# while the caps see almost none. From the bottom: the coupling caps, the Q trunks, the series
# caps (HP), the strips, the shunt caps (LP) and the I trunks. Run by cells/make_cell.tcl.

namespace eval rccr {
    # Strips: A = XP-IP, B = QP-VB, C = XN-IN, D = QN-VB; two 4 x 8 um strips in parallel for each
    variable order {A B C D D C B A}
    # Units, two 9.8 um in parallel for each arm: E = VB-IP and G = VB-IN (top first), F = XP-QP and H = XN-QN
    variable lp_row {E G G E}
    variable hp_row {F H H F}
    variable unit 9.8
    variable cap_space 1.6
    variable cc_size 25.8
    variable cc_space 0.8
    variable rb_l 9.5
}

# Metal5 tab on a plate edge (up or down) with a Via4 array kept 0.81 um off the MIM (MIM.i)
proc rccr::tab {plate side x1 x2} {
    lassign $plate - py1 - py2
    if {$side eq "up"} {
        carquad::rect metal5 $x1 $py2 $x2 [expr {$py2 + 1.33}]
        carquad::vias 4 $x1 [expr {$py2 + 0.21}] $x2 [expr {$py2 + 1.33}]
        return [expr {$py2 + 1.33}]
    }
    carquad::rect metal5 $x1 [expr {$py1 - 1.33}] $x2 $py1
    carquad::vias 4 $x1 [expr {$py1 - 1.33}] $x2 [expr {$py1 - 0.21}]
    return [expr {$py1 - 1.33}]
}

# Plan
set width 112.0
set xc [expr {$width / 2.0}]
set cap_pitch [expr {$rccr::unit + 1.2 + $rccr::cap_space}]
set cap_x [expr {$xc - (0.95 + 6 * $cap_pitch - $rccr::cap_space + 0.95) / 2.0}]
set res_pitch [expr {$cap_pitch / 2.0}]
set res_x [expr {$xc - 4.5 * $res_pitch - 2.0}]
set hp_y 37.0
set res_y 80.0
set qtrunk {QP 34.7 QN 32.7}
set q_shields {35.7 33.7 31.7}

# Coupling caps: P on the left, N on the right, bottom plates on LOP and LON
set plate [expr {$rccr::cc_size + 1.2}]
set cc_x [expr {$xc - 2 * $plate - 1.5 * $rccr::cc_space}]
foreach k {0 1 2 3} name {CCP1 CCP2 CCN1 CCN2} {
    set x [expr {$cc_x + $k * ($plate + $rccr::cc_space)}]
    carquad::place sg13g2::cap_cmim $name $x 0 \
        [list w $rccr::cc_size l $rccr::cc_size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
    set cc($k) [list $x 0 [expr {$x + $plate}] $plate]
}
set cc_mid [expr {$plate / 2.0}]
carquad::pin LOP metal5 [lindex $cc(0) 0] 0 [lindex $cc(1) 2] 0.5
carquad::pin LON metal5 [lindex $cc(2) 0] 0 [lindex $cc(3) 2] 0.5

# Series caps (HP), strips, shunt caps (LP)
set hp [carquad::cap_array -size $rccr::unit -grid [list $rccr::hp_row] -space $rccr::cap_space -ring 1 -origin [list $cap_x $hp_y] -prefix ch]
set r [carquad::res_array -w 4 -l 8 -order $rccr::order -dummies 1 -space [expr {$res_pitch - 4}] -origin [list $res_x $res_y] -prefix r]
foreach strip [dict get $r strips] {
    set rs([dict get $strip index]) $strip
}
# The shunt caps sit as far above the strip centre as the series caps sit below it
lassign [dict get $rs(0) top] - - - top_pad
lassign [dict get $rs(0) bottom] - bottom_pad
foreach unit [dict get $hp units] {
    set hu([dict get $unit col]) $unit
}
lassign [dict get $hu(0) bottom] - hp_y1 - hp_y2
set lp_y [expr {$top_pad + ($bottom_pad - $hp_y2) - ($hp_y1 - $hp_y)}]
set lp_y [carquad::snap $lp_y]
set lp [carquad::cap_array -size $rccr::unit -grid [list $rccr::lp_row] -space $rccr::cap_space -ring 1 -origin [list $cap_x $lp_y] -prefix cl]
foreach unit [dict get $lp units] {
    set lu([dict get $unit col]) $unit
}
lassign [dict get $lu(0) bottom] - lp_y1 - lp_y2

# Top plates: TopVia2 arrays under TopMetal2 pads
proc rccr::top_pad {unit} {
    lassign [dict get $unit top] x1 y1 x2 y2
    set box [list [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]]
    carquad::vias 6 {*}$box
    return $box
}
foreach c {0 1 2 3} {
    set hpad($c) [rccr::top_pad $hu($c)]
    set lpad($c) [rccr::top_pad $lu($c)]
}
# VB: one TopMetal2 band over all shunt caps; XN: one over the two inner series caps
lassign $lpad(0) vb_x1 vb_y1
lassign $lpad(3) - - vb_x2 vb_y2
carquad::rect metal7 $vb_x1 $vb_y1 $vb_x2 $vb_y2
lassign $hpad(1) xn_x1 xn_y1
lassign $hpad(2) - - xn_x2 xn_y2
carquad::rect metal7 $xn_x1 $xn_y1 $xn_x2 $xn_y2

# Strips: the head facing a cap row goes to a plate. One end of every strip climbs to a
# bottom plate on Metal4 (A and C up to the shunt caps, B and D down to the series caps),
# the other to a top plate on TopMetal2, so A and B (C and D) see the same path.
set stack_h 2.1
foreach i [lsort -integer [array names rs]] {
    set label [dict get $rs($i) label]
    set col [expr {$i / 2}]
    lassign [dict get $rs($i) top] sx1 - sx2 -
    set top_y1 [expr {$top_pad - 0.33}]
    set top_y2 [expr {$top_y1 + $stack_h}]
    set bot_y2 [expr {$bottom_pad + 0.33}]
    set bot_y1 [expr {$bot_y2 - $stack_h}]
    if {$label in {A C}} {
        # Up to the shunt cap's bottom plate, down to the series cap's top plate
        carquad::stack 2 4 $sx1 $top_y1 $sx2 $top_y2
        set reach [rccr::tab [dict get $lu($col) bottom] down $sx1 $sx2]
        carquad::rect metal4 $sx1 $top_y2 $sx2 [expr {$reach + 0.4}]
        carquad::stack 2 7 $sx1 $bot_y1 $sx2 $bot_y2
        carquad::rect metal7 $sx1 [lindex $hpad($col) 3] $sx2 $bot_y1
    } else {
        # Up to the shunt cap's top plate (VB), down to the series cap's bottom plate
        carquad::stack 2 7 $sx1 $top_y1 $sx2 $top_y2
        carquad::rect metal7 $sx1 $top_y2 $sx2 [lindex $lpad($col) 1]
        carquad::stack 2 4 $sx1 $bot_y1 $sx2 $bot_y2
        set reach [rccr::tab [dict get $hu($col) bottom] up $sx1 $sx2]
        carquad::rect metal4 $sx1 [expr {$reach - 0.4}] $sx2 $bot_y1
    }
}

# Output trunks: I above the shunt caps (pins left), Q below the series caps (pins right),
# each Metal3 trunk between VSS shields and fed on Metal4 from a tab on every plate's far edge
set depth [expr {$hp_y1 - [dict get $qtrunk QP]}]
set itrunk [dict create IP [expr {$lp_y2 + $depth}] IN [expr {$lp_y2 + $depth + 2.0}]]
set i_shields {}
foreach s $q_shields {
    lappend i_shields [expr {$lp_y2 + ($hp_y1 - $s)}]
}
# I trunks run from the left edge past the last tap, Q trunks from the first tap to the right edge
set reach_x [expr {1.5 * $cap_pitch + 2.0}]
set i_end [expr {$xc + $reach_x}]
set q_start [expr {$xc - $reach_x}]
foreach s $i_shields {
    carquad::rect metal3 1.5 [expr {$s - 0.2}] $i_end [expr {$s + 0.2}]
}
foreach s $q_shields {
    carquad::rect metal3 $q_start [expr {$s - 0.2}] [expr {$width - 1.5}] [expr {$s + 0.2}]
}
foreach {net y} $itrunk {
    carquad::rect metal3 0 [expr {$y - 0.3}] $i_end [expr {$y + 0.3}]
}
foreach {net y} $qtrunk {
    carquad::rect metal3 $q_start [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}
set out_of {E IP G IN F QP H QN}
foreach c {0 1 2 3} {
    lassign [carquad::centre [dict get $lu($c) bottom]] x
    set net [dict get $out_of [dict get $lu($c) label]]
    set y [dict get $itrunk $net]
    set reach [rccr::tab [dict get $lu($c) bottom] up [expr {$x - 0.6}] [expr {$x + 0.6}]]
    carquad::rect metal4 [expr {$x - 0.6}] [expr {$reach - 0.4}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    carquad::vias 3 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]

    lassign [carquad::centre [dict get $hu($c) bottom]] x
    set net [dict get $out_of [dict get $hu($c) label]]
    set y [dict get $qtrunk $net]
    set reach [rccr::tab [dict get $hu($c) bottom] down [expr {$x - 0.6}] [expr {$x + 0.6}]]
    carquad::rect metal4 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$reach + 0.4}]
    carquad::vias 3 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
}

# X feeds: coupling cap tops on TopMetal2, XP split on a TopMetal1 bar under the Q trunks
set xp_left [lindex [carquad::centre $hpad(0)] 0]
set xp_right [lindex [carquad::centre $hpad(3)] 0]
set xn_lead [expr {$xc + 2.5}]
set rbx_left [expr {$xc - 45.0}]
set rbv_left [expr {$xc - 49.5}]
set rbx_right [expr {$xc + 45.0}]
set rbv_right [expr {$xc + 49.5}]
set bar_y 29.5
lassign [carquad::centre $cc(0)] p1x
lassign [carquad::centre $cc(3)] n2x
foreach x [list $p1x $xp_left $xn_lead $n2x] {
    carquad::post 6 7 $x $cc_mid 2.0
}
carquad::wire metal7 2.0 $p1x $cc_mid $xp_left $cc_mid
carquad::wire metal7 2.0 $xn_lead $cc_mid $rbx_right $cc_mid
carquad::wire metal6 2.0 $rbx_left $bar_y $xp_right $bar_y
foreach x [list $rbx_left $xp_left $xp_right] {
    carquad::post 6 7 $x $bar_y 2.0
}
carquad::wire metal7 2.0 $xp_left $cc_mid $xp_left [lindex $hpad(0) 1]
carquad::wire metal7 2.0 $xp_right $bar_y $xp_right [lindex $hpad(3) 1]
carquad::wire metal7 2.0 $xn_lead $cc_mid $xn_lead $xn_y1

# Bias resistors, two 1 x 9.5 um strips in series beside each end of the strip array
set rb_width [expr {4 * 1.48 - 0.48}]
set rbp [carquad::res_array -w 1 -l $rccr::rb_l -order {P P} -dummies 1 -space 0.48 -origin [list [expr {$res_x - 3.0 - $rb_width}] $res_y] -prefix rbp]
set rbn [carquad::res_array -w 1 -l $rccr::rb_l -order {N N} -dummies 1 -space 0.48 -origin [list [expr {$res_x + 10 * $res_pitch - ($res_pitch - 4) + 3.0}] $res_y] -prefix rbn]
set low_y [expr {$res_y - 0.8}]
foreach {array outer inner x_far v_far} [list $rbp 0 1 $rbx_left $rbv_left $rbn 1 0 $rbx_right $rbv_right] {
    set strips [dict get $array strips]
    lassign [carquad::centre [dict get [lindex $strips 0] top]] ax ay
    lassign [carquad::centre [dict get [lindex $strips 1] top]] bx
    carquad::wire metal2 0.37 $ax $ay $bx $ay
    # X end at the pad, VB end dropped below the rail and taken out under the X end
    lassign [carquad::centre [dict get [lindex $strips $outer] bottom]] x y
    carquad::post 2 3 $x $y 0.4
    carquad::wire metal3 0.4 $x $y $x_far $y
    carquad::post 3 7 $x_far $y 2.0
    lassign [carquad::centre [dict get [lindex $strips $inner] bottom]] x y
    carquad::wire metal2 0.4 $x $y $x $low_y
    carquad::post 2 3 $x $low_y 0.4
    carquad::wire metal3 0.4 $x $low_y $v_far $low_y
    carquad::post 3 7 $v_far $low_y 2.0
}
set vb_mid [expr {($vb_y1 + $vb_y2) / 2.0}]
carquad::wire metal7 2.0 $rbx_left [expr {$res_y + 0.95}] $rbx_left $bar_y
carquad::wire metal7 2.0 $rbx_right [expr {$res_y + 0.95}] $rbx_right $cc_mid
foreach x [list $rbv_left $rbv_right] {
    carquad::wire metal7 2.0 $x $low_y $x $vb_mid
}
carquad::wire metal7 2.4 $rbv_left $vb_mid $vb_x1 $vb_mid
carquad::wire metal7 2.4 $vb_x2 $vb_mid $rbv_right $vb_mid

# VSS: resistor rails with a substrate tap, both cap rails and all shields, joined at each side
lassign [dict get $rbp tie] tx1 ty1 - ty2
lassign [dict get $rbn tie] - - tx2 -
set rail_y [expr {($ty1 + $ty2) / 2.0}]
carquad::rect metal1 $tx1 $ty1 $tx2 $ty2
carquad::rect psd [expr {$tx1 + 0.1}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.05}]
carquad::rect psc [expr {$tx1 + 0.2}] [expr {$ty1 + 0.15}] [expr {$tx2 - 0.2}] [expr {$ty2 - 0.15}]
set top_shield [tcl::mathfunc::max {*}$i_shields]
set low_shield [tcl::mathfunc::min {*}$q_shields]
set hp_tie [expr {([lindex [dict get $hp tie box] 1] + [lindex [dict get $hp tie box] 3]) / 2.0}]
set lp_tie [expr {([lindex [dict get $lp tie box] 1] + [lindex [dict get $lp tie box] 3]) / 2.0}]
foreach x [list 2.0 [expr {$width - 2.0}]] shields [list $i_shields $q_shields] ends [list [list $hp_tie $top_shield] [list $low_shield $lp_tie]] {
    carquad::wire metal2 0.4 $x [lindex $ends 0] $x [lindex $ends 1]
    foreach s $shields {
        carquad::post 2 3 $x $s 0.4
    }
    foreach y [list $hp_tie $lp_tie] {
        carquad::post 2 5 $x $y 0.6
    }
    carquad::post 1 2 $x $rail_y 0.4
}
carquad::wire metal1 0.5 2.0 $rail_y $tx1 $rail_y
carquad::wire metal1 0.5 $tx2 $rail_y [expr {$width - 2.0}] $rail_y
foreach array [list $hp $lp] {
    lassign [dict get $array tie box] x1 y1 x2 y2
    carquad::rect metal5 2.0 $y1 $x1 $y2
    carquad::rect metal5 $x2 $y1 [expr {$width - 2.0}] $y2
}

# Pins
carquad::pin VB metal7 [expr {$vb_x1 + 0.5}] [expr {$vb_y2 - 2.0}] [expr {$vb_x1 + 2.5}] $vb_y2
foreach {net y} $itrunk {
    carquad::pin $net metal3 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
}
foreach {net y} $qtrunk {
    carquad::pin $net metal3 [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
}
carquad::pin VSS metal1 [expr {$tx1 + 0.2}] $ty1 [expr {$tx1 + 1.2}] $ty2
