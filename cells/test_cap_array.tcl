# Test cell with two matched cap_cmim capacitors, each two units in parallel

# Unit size for cap_ratio_sigma; space for the matched wiring's TopVia2 pads
set size 8
set space 3.6
set capacitors [carquad::cap_array -size $size -grid {{A B} {B A}} -space $space -ring 1 -origin {0 0} -prefix c -route cross]

# Ports on the terminals
foreach label {A B} {
    foreach {plate port} {top 1 bottom 2} {
        set terminal [dict get $capacitors terminals $label $plate]
        lassign [carquad::centre [dict get $terminal box]] x y
        carquad::port_at $label$port [dict get $terminal layer] $x $y
    }
}
lassign [dict get $capacitors tie box] tx1 ty1 tx2 ty2
carquad::port_at VSS metal5 [expr {($tx1 + $tx2) / 2.0}] [expr {($ty1 + $ty2) / 2.0}]
