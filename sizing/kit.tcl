# Models of the kit's devices for the hand sizing, from the kit's model files and trial runs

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
    # Substrate capacitance of each head: half the strip and head area, and its edge
    variable rppd_area_ff 0.09
    variable rppd_edge_ff 0.025
    variable head_length 0.86

    # cap_cmim, from cornerCAP.lib and capacitors_mod.lib
    variable area_cap {typ 1.5 bcs 1.35 wcs 1.65}
    variable fringe_cap 0.04
    variable cap_tc1 3.6e-6
    variable cap_tc2 2e-9

    # npn13G2, Nx = 1: least-squares fit of VBE against emitter current and temperature over the 27
    # points of sizing/vga_devices.sp (hbt_typ, VCB = 0.2 V), within 0.75 mV of every point
    #   VBE = v0 T/T0 + gap (1 - T/T0) + n VT ln(I/0.1 mA) - m VT ln(T/T0) + r I
    variable npn_fit {v0 0.787433 gap 0.991590 n 1.040574 m 3.506740 r 26.3026}
    variable npn_reference_ma 0.1
    # A signal above the thermal pole sees no self-heating: 9.8 ohm more per instance (9.4 at 125 C
    # to 10.2 at -40 C), from the run's copy with selft = 1e-6
    variable npn_thermal_ohm 9.8
    # Factors of the hbt corners on is and re, from cornerHBT.lib
    variable hbt_corners {
        typ {is 1.0 re 1.0 cjc 1.0 cjcp 1.0}
        bcs {is 1.26 re 0.73 cjc 0.87 cjcp 0.89}
        wcs {is 0.74 re 1.27 cjc 1.13 cjcp 1.11}
    }
    # Collector capacitances of one instance from the model card (fF), zero bias
    variable npn_collector {cbco 0.59 cjc 0.3825 cjep 0.89 pc 0.558 mc 0.12 cjcp 1.5045 ps 0.46 ms 0.23}
    # Trial points of the same run: temperature, emitter current (mA), VBE
    variable trial_vbe {
        {-40 0.02 0.818302} {-40 0.1 0.853276} {-40 0.5 0.897458}
        {27 0.02 0.745123} {27 0.1 0.789950} {27 0.5 0.843756}
        {125 0.02 0.629506} {125 0.1 0.689266} {125 0.5 0.758140}
    }

    # sg13_hv_nmos sink unit (20/1 um, 2 fingers) against its diode-connected reference unit at
    # 0.18 mA, mos_tt: output over reference current against drain voltage, from sizing/vga_devices.sp
    variable sink_ratio {
        -40 {0.3 0.906677 0.35 0.926949 0.4 0.940283 0.45 0.949796 0.5 0.957116
             0.55 0.963112 0.6 0.968262 0.7 0.977019 0.8 0.984542 1.0 0.997599}
        27 {0.3 0.889621 0.35 0.916197 0.4 0.933766 0.45 0.946047 0.5 0.955158
            0.55 0.962304 0.6 0.968182 0.7 0.977640 0.8 0.985312 1.0 0.997955}
        125 {0.3 0.853612 0.35 0.891038 0.4 0.916682 0.45 0.934691 0.5 0.947770
             0.55 0.957637 0.6 0.965371 0.7 0.976921 0.8 0.985466 1.0 0.998244}
    }
}

# Thermal voltage (V)
proc sizing::thermal_v {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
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

# Strip length for a resistance at typical and 27 C, on the grid
proc sizing::rppd_length {ohm width} {
    variable sheet
    variable widening
    variable head_spec
    variable grid
    set body [expr {$ohm - 2.0 * $head_spec / $width}]
    if {$body <= 0.0} {
        fail "a $width um rppd strip can't be as low as $ohm ohm"
    }
    set length [expr {$body * ($width + $widening) / [dict get $sheet typ]}]
    return [format %.3f [expr {round($length / $grid) * $grid}]]
}

proc sizing::rppd_head_ff {width length} {
    variable rppd_area_ff
    variable rppd_edge_ff
    variable head_length
    set area [expr {0.5 * ($length + $head_length) * $width}]
    return [expr {$rppd_area_ff * $area + $rppd_edge_ff * ($length + $head_length + $width)}]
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

# npn13G2, one Nx = 1 instance

proc sizing::vbe {current_ma temp {hbt typ}} {
    variable npn_fit
    variable npn_reference_ma
    variable hbt_corners
    variable nominal_temp
    if {!($current_ma > 0.0)} {
        fail "no VBE for an emitter current of $current_ma mA"
    }
    set corner [dict get $hbt_corners $hbt]
    set scale [expr {($temp + 273.15) / ($nominal_temp + 273.15)}]
    set vt [thermal_v $temp]
    dict with npn_fit {
        set value [expr {$v0 * $scale + $gap * (1.0 - $scale)
                         + $n * $vt * log($current_ma / $npn_reference_ma / [dict get $corner is])
                         - $m * $vt * log($scale)
                         + $r * [dict get $corner re] * $current_ma * 1e-3}]
    }
    return $value
}

# Small-signal emitter resistance at RF, dVBE/dI without self-heating (ohm)
proc sizing::emitter_ohm {current_ma temp {hbt typ}} {
    variable npn_fit
    variable npn_thermal_ohm
    variable hbt_corners
    set re [dict get $hbt_corners $hbt re]
    return [expr {[dict get $npn_fit n] * [thermal_v $temp] / ($current_ma * 1e-3)
                  + [dict get $npn_fit r] * $re + $npn_thermal_ohm}]
}

# Capacitance at the collector (fF), reverse biased by vcb to the base and vcs to the substrate
proc sizing::collector_ff {vcb vcs {hbt typ}} {
    variable npn_collector
    variable hbt_corners
    set corner [dict get $hbt_corners $hbt]
    dict with npn_collector {
        set junction [expr {($cjc + $cjep) * [dict get $corner cjc] * pow(1.0 + max($vcb, 0.0) / $pc, -$mc)}]
        set substrate [expr {$cjcp * [dict get $corner cjcp] * pow(1.0 + max($vcs, 0.0) / $ps, -$ms)}]
    }
    return [expr {[dict get $npn_collector cbco] + $junction + $substrate}]
}

# sg13_hv_nmos sink

proc sizing::sink_ratio {vds temp} {
    variable sink_ratio
    set temps [lsort -real [dict keys $sink_ratio]]
    set temp [expr {min(max($temp, [lindex $temps 0]), [lindex $temps end])}]
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] {
        if {$temp <= $high} break
    }
    set weight [expr {($temp - $low) / double($high - $low)}]
    return [expr {(1.0 - $weight) * [interpolate [dict get $sink_ratio $low] $vds]
                  + $weight * [interpolate [dict get $sink_ratio $high] $vds]}]
}

# Linear interpolation in a flat list of x y pairs, held at the ends
proc sizing::interpolate {pairs x} {
    set previous {}
    foreach {px py} $pairs {
        if {$x <= $px} {
            if {$previous eq ""} {
                return $py
            }
            lassign $previous qx qy
            return [expr {$qy + ($py - $qy) * ($x - $qx) / ($px - $qx)}]
        }
        set previous [list $px $py]
    }
    return [lindex $pairs end]
}
