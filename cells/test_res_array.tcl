# Test cell with two matched rppd resistors, each two strips in series

set resistors [carquad::res_array -w 4 -l 30 -order {A B B A} -dummies 1 -space 0.48 -origin {0 0} -prefix r]
lassign [dict get $resistors tie] tx1 ty1 tx2 ty2
lassign [dict get $resistors bbox] bx1 by1 bx2 by2

foreach item [dict get $resistors strips] {
    set strip([dict get $item index]) $item
}
proc pad {strip end} {
    return [dict get $strip $end]
}

# Substrate tap under the rail
carquad::paint_box psd [list [expr {$tx1 + 0.1}] [expr {$ty1 + 0.05}] [expr {$tx2 - 0.1}] [expr {$ty2 - 0.05}]]
carquad::paint_box psc [list [expr {$tx1 + 0.2}] [expr {$ty1 + 0.15}] [expr {$tx2 - 0.2}] [expr {$ty2 - 0.15}]]

# B in series
lassign [pad $strip(1) bottom] x1 y1
lassign [pad $strip(2) bottom] - - x2 y2
carquad::paint_box metal2 [list $x1 $y1 $x2 $y2]

# A in series, under the rail
set low1 [expr {$ty1 - 1.2}]
set low2 [expr {$ty1 - 0.6}]
foreach i {0 3} {
    lassign [pad $strip($i) bottom] x1 y1 x2 y2
    carquad::paint_box metal2 [list [expr {$x1 + 0.05}] $low1 [expr {$x1 + 1.05}] $y2]
}
set x1 [expr {[lindex [pad $strip(0) bottom] 0] + 0.05}]
set x2 [expr {[lindex [pad $strip(3) bottom] 0] + 1.05}]
carquad::paint_box metal2 [list $x1 $low1 $x2 $low2]

# Ports
foreach {i name} {0 A1 1 B1 2 B2 3 A2} {
    lassign [pad $strip($i) top] x1 y1 x2 y2
    carquad::pin $name metal2 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] [expr {$by2 + 1.0}]
}
carquad::pin VSS metal1 $tx1 $ty1 $tx2 $ty2
