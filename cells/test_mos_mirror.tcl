# Test cell with a 1:4 sg13_hv_nmos mirror of 20/4 um units, sources and tap on VSS

set mirror [carquad::mos_mirror -type nmos -w 20 -l 4 -nf 2 -ratio {1 4} -dummies 1 -origin {0 0} -prefix m]

# Sources joined to the tap
lassign [dict get $mirror source box] sx1 sy1 sx2 sy2
lassign [dict get $mirror bulk box] bx1 by1 bx2 by2
carquad::paint_box metal1 [list $sx1 $by2 $sx2 $sy1]

# Ports
carquad::port_at IREF metal1 {*}[carquad::centre [dict get $mirror gate box]]
carquad::port_at IOUT metal2 {*}[carquad::centre [dict get $mirror output box]]
carquad::port_at VSS metal1 {*}[carquad::centre [dict get $mirror bulk box]]
