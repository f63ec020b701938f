# RC-CR network: arm values for the target f0, and f0 at every corner

namespace eval sizing {
    # RC-CR arms
    variable strip_width 4.0
    variable strip_length 8.0
    variable strips_in_parallel 2
    variable units_in_parallel 2
    variable target_ghz 2.0

    # Trial simulations at tt, 27 C
    variable trial_strip_ohm 536.0
    variable trial_unit {5.0 38.3}

    variable figure rccr_f0_ghz
    variable default_row rccr_f0
}

proc sizing::strip_ohm {res temp} {
    variable strip_width
    variable strip_length
    return [rppd_ohm $strip_width $strip_length $res $temp]
}

proc sizing::arm_ohm {res temp} {
    variable strips_in_parallel
    return [expr {[strip_ohm $res $temp] / $strips_in_parallel}]
}

proc sizing::arm_ff {side cap temp} {
    variable units_in_parallel
    return [expr {$units_in_parallel * [unit_ff $side $cap $temp]}]
}

proc sizing::f0_ghz {side res cap temp} {
    set tau [expr {[arm_ohm $res $temp] * [arm_ff $side $cap $temp] * 1e-15}]
    return [expr {1.0 / (2.0 * acos(-1) * $tau) / 1e9}]
}

# Unit side for the target f0
proc sizing::unit_side {} {
    variable target_ghz
    variable units_in_parallel
    variable area_cap
    variable fringe_cap
    variable grid
    variable nominal_temp
    set arm_cap [expr {1e15 / (2.0 * acos(-1) * $target_ghz * 1e9 * [arm_ohm typ $nominal_temp])}]
    set unit [expr {$arm_cap / $units_in_parallel}]
    set area [dict get $area_cap typ]
    set perimeter [expr {4.0 * $fringe_cap}]
    set side [expr {(-$perimeter + sqrt($perimeter * $perimeter + 4.0 * $area * $unit)) / (2.0 * $area)}]
    return [format %.3f [expr {round($side / $grid) * $grid}]]
}

# Bare network imbalance in dB
proc sizing::network_imbalance_db {f0_list {band {1.0 3.0}}} {
    set worst 0.0
    foreach f0 $f0_list {
        foreach frequency $band {
            set worst [expr {max($worst, abs(20.0 * log10($frequency / $f0)))}]
        }
    }
    return $worst
}

# Predicted against simulated f0
proc sizing::compare {corners side found values} {
    return [compare_corners $corners $found $values [list ::sizing::corner_f0 $side]]
}

proc sizing::corner_f0 {side corner} {
    dict with corner {
        return [f0_ghz $side $res $cap $temp]
    }
}

# Printing

proc sizing::print_sizing {side} {
    variable nominal_temp
    variable target_ghz
    variable strip_width
    variable strip_length
    variable strips_in_parallel
    variable units_in_parallel
    variable trial_strip_ohm
    variable trial_unit

    set nominal [format %g $nominal_temp]
    puts "RC-CR network for f0 = $target_ghz GHz at typical, $nominal C"
    puts [format "  rppd strip %g x %g um        %8.1f ohm" $strip_width $strip_length [strip_ohm typ $nominal]]
    puts [format "  arm R, %d strips in parallel  %8.1f ohm" $strips_in_parallel [arm_ohm typ $nominal]]
    puts [format "  cap_cmim unit %.3f x %.3f um %6.2f fF" $side $side [unit_ff $side typ $nominal]]
    puts [format "  arm C, %d units in parallel   %8.2f fF" $units_in_parallel [arm_ff $side typ $nominal]]
    puts [format "  f0                           %8.4f GHz" [f0_ghz $side typ typ $nominal]]
    lassign $trial_unit trial_side trial_ff
    set strip [strip_ohm typ $nominal]
    set unit [unit_ff $trial_side typ $nominal]
    puts [format "  trial strip: %.1f ohm simulated, %.1f ohm here (%+.2f%%)" \
              $trial_strip_ohm $strip [expr {100.0 * ($strip / $trial_strip_ohm - 1.0)}]]
    puts [format "  trial %g x %g unit: %.1f fF simulated, %.2f fF here (%+.2f%%)" \
              $trial_side $trial_side $trial_ff $unit [expr {100.0 * ($unit / $trial_ff - 1.0)}]]
    puts ""

    puts "f0 over res and cap corners (GHz)"
    puts [format "  %-4s %-4s %8s %8s %8s" res cap "-40 C" "$nominal C" "125 C"]
    set all {}
    foreach res {typ bcs wcs} {
        foreach cap {typ bcs wcs} {
            set row {}
            foreach temp [list -40.0 $nominal 125.0] {
                lappend row [f0_ghz $side $res $cap $temp]
            }
            lappend all {*}$row
            puts [format "  %-4s %-4s %8.3f %8.3f %8.3f" $res $cap {*}$row]
        }
    }
    set sorted [lsort -real $all]
    puts [format "  spread %.3f to %.3f GHz, so the bare network is off by up to %.1f dB over 1 to 3 GHz" \
              [lindex $sorted 0] [lindex $sorted end] [network_imbalance_db $all]]
    puts ""
}

proc sizing::print_pairs {corners pairs found source} {
    variable factor
    set where [expr {[dict get $found schematic] ? "schematic, not extracted" : "extracted"}]
    puts "f0 predicted against simulated ($where, $source)"
    puts [format "  %-13s %-4s %-4s %5s %10s %10s %7s" corner res cap temp predicted simulated ratio]
    set known {}
    foreach corner $corners {
        dict set known [dict get $corner name] $corner
    }
    foreach pair $pairs {
        lassign $pair name predicted simulated
        set corner [expr {[dict exists $known $name] ? [dict get $known $name] : {res "" cap "" temp ""}}]
        if {$simulated eq ""} {
            puts [format "  %-13s %-4s %-4s %5s %10.3f %10s %7s" $name \
                      [dict get $corner res] [dict get $corner cap] [dict get $corner temp] $predicted - -]
            continue
        }
        set mark [expr {[within $simulated $predicted] ? "" : "  outside the factor of [format %g $factor]"}]
        puts [format "  %-13s %-4s %-4s %5s %10.3f %10.3f %7.3f%s" $name \
                  [dict get $corner res] [dict get $corner cap] [dict get $corner temp] \
                  $predicted $simulated [expr {$simulated / $predicted}] $mark]
    }
    puts "  Extraction adds wiring capacitance, so a simulated f0 a few percent low is expected."
}
