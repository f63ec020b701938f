# Test cell with two matched cap_cmim capacitors, each two units in parallel

# Unit size for cap_ratio_sigma
set size 8
# Channels for one TopMetal1 wire, TM1.a and TM1.b
set space 3.4
set capacitors [carquad::cap_array -size $size -grid {{A B} {B A}} -space $space -ring 1 -origin {0 0} -prefix c]
foreach item [dict get $capacitors units] {
    set unit([dict get $item row],[dict get $item col]) $item
}

# Unit plates and centres
set tm1_width 1.64
set m5_width 1.0
lassign [dict get $unit(0,0) bottom] a00x1 a00y1 a00x2 a00y2
lassign [dict get $unit(1,1) bottom] a11x1 a11y1 a11x2 a11y2
lassign [carquad::centre [dict get $unit(0,0) bottom]] a00x a00y
lassign [carquad::centre [dict get $unit(1,1) bottom]] a11x a11y
lassign [carquad::centre [dict get $unit(0,1) bottom]] b01x b01y
lassign [carquad::centre [dict get $unit(1,0) bottom]] b10x b10y

# Channel centres
set top_y [expr {$a00y2 + $space / 2.0}]
set right_x [expr {$a11x2 + $space / 2.0}]
set mid_x [expr {$a00x2 + $space / 2.0}]
set mid_y [expr {$a00y1 - $space / 2.0}]
set left_x [expr {$a00x1 - $space / 2.0}]
set bottom_y [expr {$a11y1 - $space / 2.0}]

# A1 around the top and right
carquad::wire metal6 $tm1_width $a00x $a00y $a00x $top_y
carquad::wire metal6 $tm1_width $a00x $top_y $right_x $top_y
carquad::wire metal6 $tm1_width $right_x $top_y $right_x $a11y
carquad::wire metal6 $tm1_width $right_x $a11y $a11x $a11y
# B1 down the middle
carquad::wire metal6 $tm1_width $b01x $b01y $mid_x $b01y
carquad::wire metal6 $tm1_width $mid_x $b01y $mid_x $b10y
carquad::wire metal6 $tm1_width $mid_x $b10y $b10x $b10y
# A2 around the left and bottom
carquad::wire metal5 $m5_width $a00x $a00y $left_x $a00y
carquad::wire metal5 $m5_width $left_x $a00y $left_x $bottom_y
carquad::wire metal5 $m5_width $left_x $bottom_y $a11x $bottom_y
carquad::wire metal5 $m5_width $a11x $bottom_y $a11x $a11y
# B2 across the middle
carquad::wire metal5 $m5_width $b01x $b01y $b01x $mid_y
carquad::wire metal5 $m5_width $b01x $mid_y $b10x $mid_y
carquad::wire metal5 $m5_width $b10x $mid_y $b10x $b10y

# Ports
carquad::port_at A1 metal6 [expr {($a00x + $right_x) / 2.0}] $top_y
carquad::port_at A2 metal5 [expr {($left_x + $a11x) / 2.0}] $bottom_y
carquad::port_at B1 metal6 $mid_x [expr {($b01y + $b10y) / 2.0}]
carquad::port_at B2 metal5 [expr {($b01x + $b10x) / 2.0}] $mid_y
lassign [dict get $capacitors tie box] tx1 ty1 tx2 ty2
carquad::port_at VSS metal5 [expr {($tx1 + $tx2) / 2.0}] [expr {($ty1 + $ty2) / 2.0}]
