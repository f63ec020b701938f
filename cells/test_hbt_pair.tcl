# Test cell with two matched npn13G2 devices, each twelve instances in parallel

# Twelve instances each for hbt_offset_sigma; each row is common-centroid by itself
set grid {
    {A B A B A B B A B A B A}
    {B A B A B A A B A B A B}
}
set pair [carquad::hbt_pair -grid $grid -nx 1 -dummies 1 -space 0 -origin {0 0} -prefix q]
lassign [dict get $pair bbox] bx1 by1 bx2 by2

# Spines up out of the array to the ports
set reach 1.0
dict for {label device} [dict get $pair devices] {
    foreach terminal {C B E} {
        lassign [dict get $device $terminal] x1 y1 x2 y2
        carquad::rect metal3 $x1 $y2 $x2 [expr {$by2 + $reach}]
        carquad::pin ${terminal}$label metal3 $x1 [expr {$by2 + $reach - 0.5}] $x2 [expr {$by2 + $reach}]
    }
}
carquad::pin VSS metal1 {*}[dict get $pair tie]
