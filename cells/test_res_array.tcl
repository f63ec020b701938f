# Test cell with two matched rppd resistors, each two strips in series

set resistors [carquad::res_array -w 4 -l 30 -order {A B B A} -dummies 1 -space 0.48 -origin {0 0} -prefix r]
lassign [dict get $resistors tie] tx1 ty1 tx2 ty2
lassign [dict get $resistors bbox] bx1 by1 bx2 by2
set pitch [dict get $resistors pitch]

foreach item [dict get $resistors strips] {
    set strip([dict get $item index]) $item
}
proc pad {strip end} {
    return [dict get $strip $end]
}
proc middle {strip} {
    lassign [pad $strip bottom] x1 - x2 -
    return [expr {($x1 + $x2) / 2.0}]
}

# Substrate tap under the rail
carquad::paint_box psd [list [expr {$tx1 + 0.1}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.05}]]
carquad::paint_box psc [list [expr {$tx1 + 0.2}] [expr {$ty1 + 0.15}] [expr {$tx2 - 0.2}] [expr {$ty2 - 0.15}]]

# Series links below the rail, U-shaped on 1.2 um Metal2. B's bar runs one pitch deeper than
# A's, which makes up for its strips being two pitches closer, so both links have the same
# length and corners. Each link crosses the other once on a Metal3 bridge of the same shape.
set width 1.2
set gap 0.3
set half [expr {$width / 2.0}]
set reach [expr {1.5 * $width + $gap}]

# Metal2 head pads, 0.04 past the metal1 pads
set head_y1 [expr {[lindex [pad $strip(0) bottom] 1] - 0.04}]
set head_y2 [expr {[lindex [pad $strip(0) bottom] 3] + 0.04}]
set bar_a [expr {$head_y1 - $width - $reach}]
set bar_b [expr {$bar_a - $pitch}]

proc bridge {axis x y} {
    global width half reach
    if {$axis eq "x"} {
        set box [list [expr {$x - $reach}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]]
        set first [list [expr {$x - $reach}] [expr {$y - $half}] [expr {$x - $reach + $width}] [expr {$y + $half}]]
        set last [list [expr {$x + $reach - $width}] [expr {$y - $half}] [expr {$x + $reach}] [expr {$y + $half}]]
    } else {
        set box [list [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]]
        set first [list [expr {$x - $half}] [expr {$y + $reach - $width}] [expr {$x + $half}] [expr {$y + $reach}]]
        set last [list [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y - $reach + $width}]]
    }
    carquad::vias 2 {*}$first
    carquad::vias 2 {*}$last
    carquad::rect metal3 {*}$box
}

# A: drops from strips 0 and 3, bar at bar_a, bridge over B's right drop
set a_left [middle $strip(0)]
set a_right [middle $strip(3)]
set b_left [middle $strip(1)]
set b_right [middle $strip(2)]
foreach x [list $a_left $a_right] {
    carquad::rect metal2 [expr {$x - $half}] [expr {$bar_a - $half}] [expr {$x + $half}] $head_y2
}
carquad::rect metal2 [expr {$a_left - $half}] [expr {$bar_a - $half}] [expr {$b_right - $reach}] [expr {$bar_a + $half}]
carquad::rect metal2 [expr {$b_right + $reach}] [expr {$bar_a - $half}] [expr {$a_right + $half}] [expr {$bar_a + $half}]
bridge x $b_right $bar_a

# B: drops from strips 1 and 2, bar at bar_b, bridge over A's bar on the left drop
carquad::rect metal2 [expr {$b_left - $half}] [expr {$bar_a + $reach}] [expr {$b_left + $half}] $head_y2
carquad::rect metal2 [expr {$b_left - $half}] [expr {$bar_b - $half}] [expr {$b_left + $half}] [expr {$bar_a - $reach}]
carquad::rect metal2 [expr {$b_right - $half}] [expr {$bar_b - $half}] [expr {$b_right + $half}] $head_y2
carquad::rect metal2 [expr {$b_left - $half}] [expr {$bar_b - $half}] [expr {$b_right + $half}] [expr {$bar_b + $half}]
bridge y $b_left $bar_a

# Ports
foreach {i name} {0 A1 1 B1 2 B2 3 A2} {
    lassign [pad $strip($i) top] x1 y1 x2 y2
    carquad::pin $name metal2 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] [expr {$by2 + 1.0}]
}
carquad::pin VSS metal1 $tx1 $ty1 $tx2 $ty2
