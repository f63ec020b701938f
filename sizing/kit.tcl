# Models of the kit's devices for the hand sizing, from the kit's model files

namespace eval sizing {
    variable nominal_temp 27.0
    variable grid 0.005

    # rppd, from cornerRES.lib and the rppd subcircuit and model in resistors_mod.lib
    variable sheet {typ 260.0 bcs 234.0 wcs 286.0}
    # Width added by the subcircuit and the r3_cmc xw, 6 nm each
    variable widening 0.012
    variable head_spec 35.0
    variable res_tc1 170e-6
    variable res_tc2 0.4e-6
    variable head_tc1 -950e-6

    # cap_cmim, from cornerCAP.lib and capacitors_mod.lib
    variable area_cap {typ 1.5 bcs 1.35 wcs 1.65}
    variable fringe_cap 0.04
    variable cap_tc1 3.6e-6
    variable cap_tc2 2e-9
}

# rppd

proc sizing::rppd_ohm {width length res temp} {
    variable sheet
    variable widening
    variable head_spec
    variable res_tc1
    variable res_tc2
    variable head_tc1
    variable nominal_temp
    set rise [expr {$temp - $nominal_temp}]
    set body [expr {[dict get $sheet $res] * $length / ($width + $widening)}]
    set body [expr {$body * (1.0 + $res_tc1 * $rise + $res_tc2 * $rise * $rise)}]
    set heads [expr {2.0 * $head_spec / $width * (1.0 + $head_tc1 * $rise)}]
    return [expr {$body + $heads}]
}

# cap_cmim

proc sizing::unit_ff {side cap temp} {
    variable area_cap
    variable fringe_cap
    variable cap_tc1
    variable cap_tc2
    variable nominal_temp
    set rise [expr {$temp - $nominal_temp}]
    set plate [expr {[dict get $area_cap $cap] * $side * $side + $fringe_cap * 4.0 * $side}]
    return [expr {$plate * (1.0 + $cap_tc1 * $rise + $cap_tc2 * $rise * $rise)}]
}
