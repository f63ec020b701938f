# test_cap_array: capacitors A and B, each two 8 x 8 um cap_cmim units in parallel on the
# common-centroid grid {{A B} {B A}}, in one ring of dummy units tied to VSS.
# Ports: A1 A2 (top and bottom plate of A), B1 B2 (of B), VSS (the dummies' tie).
# Routing: tops on TopMetal1 (metal6) and bottoms on Metal5, in the 3.4 um channels between
# units (a TopMetal1 wire needs 3.32: TM1.b 1.64 each side of a 1.64 wire, less the 0.8 that
# the top plates sit in from the plate edge). Sized for cap_ratio_sigma: 1 %/sqrt(64) per unit
# in the kit's mismatch model gives about 0.125 % for the ratio of two pairs.
# Run by cells/make_cell.tcl in Magic, with the cell loaded for editing.

set size 8
set space 3.4
set c [carquad::cap_array -size $size -grid {{A B} {B A}} -space $space -ring 1 -origin {0 0} -prefix c]
set pitch [dict get $c pitch]
foreach unit [dict get $c units] {
    set u([dict get $unit row],[dict get $unit col]) $unit
}
proc centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}
# A wire of the given width from point to point (horizontal or vertical), square ends
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    carquad::paint_box $layer [list [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]]
}
proc port_label {name layer x y} {
    box values [carquad::um $x] [carquad::um $y] [carquad::um $x] [carquad::um $y]
    label $name c $layer
    port make
}

set tm1 1.64
set m5 1.0
lassign [dict get $u(0,0) bottom] a00x1 a00y1 a00x2 a00y2
lassign [dict get $u(1,1) bottom] a11x1 a11y1 a11x2 a11y2
lassign [centre [dict get $u(0,0) bottom]] a00x a00y
lassign [centre [dict get $u(1,1) bottom]] a11x a11y
lassign [centre [dict get $u(0,1) bottom]] b01x b01y
lassign [centre [dict get $u(1,0) bottom]] b10x b10y
# Channel centres: above row 0, right of column 1, between the columns, between the rows,
# left of column 0, below row 1
set top_y [expr {$a00y2 + $space / 2.0}]
set right_x [expr {$a11x2 + $space / 2.0}]
set mid_x [expr {$a00x2 + $space / 2.0}]
set mid_y [expr {$a00y1 - $space / 2.0}]
set left_x [expr {$a00x1 - $space / 2.0}]
set bottom_y [expr {$a11y1 - $space / 2.0}]

# A1: tops of A(0,0) and A(1,1), around the top and right
wire metal6 $tm1 $a00x $a00y $a00x $top_y
wire metal6 $tm1 $a00x $top_y $right_x $top_y
wire metal6 $tm1 $right_x $top_y $right_x $a11y
wire metal6 $tm1 $right_x $a11y $a11x $a11y
# B1: tops of B(0,1) and B(1,0), down the middle
wire metal6 $tm1 $b01x $b01y $mid_x $b01y
wire metal6 $tm1 $mid_x $b01y $mid_x $b10y
wire metal6 $tm1 $mid_x $b10y $b10x $b10y
# A2: bottoms of A(0,0) and A(1,1), around the left and bottom
wire metal5 $m5 $a00x $a00y $left_x $a00y
wire metal5 $m5 $left_x $a00y $left_x $bottom_y
wire metal5 $m5 $left_x $bottom_y $a11x $bottom_y
wire metal5 $m5 $a11x $bottom_y $a11x $a11y
# B2: bottoms of B(0,1) and B(1,0), across the middle
wire metal5 $m5 $b01x $b01y $b01x $mid_y
wire metal5 $m5 $b01x $mid_y $b10x $mid_y
wire metal5 $m5 $b10x $mid_y $b10x $b10y

port_label A1 metal6 [expr {($a00x + $right_x) / 2.0}] $top_y
port_label A2 metal5 [expr {($left_x + $a11x) / 2.0}] $bottom_y
port_label B1 metal6 $mid_x [expr {($b01y + $b10y) / 2.0}]
port_label B2 metal5 [expr {($b01x + $b10x) / 2.0}] $mid_y
lassign [dict get $c tie box] tx1 ty1 tx2 ty2
port_label VSS metal5 [expr {($tx1 + $tx2) / 2.0}] [expr {($ty1 + $ty2) / 2.0}]
