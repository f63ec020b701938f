# Loop: comparator, integrator and control stage, and the amplitude loop they close
#
# The loop is the thesis's Equation 5.2 in the A/(1+AT) form, taken in dB of I/Q imbalance: the
# detectors turn an imbalance of e dB into S_d e volts, the degenerated comparator into a current
# Gm S_d e on the integrating capacitor, the control pair into Vc = Ac (vint - vref), and the VGAs
# into S_v Vc dB of correction. T is the integrator's 1/s times that chain, so the loop has one
# pole at the origin and its time constant is tau = C / (Gm S_d Ac S_v). Beyond the comparator's
# linear range (its tail through Re + re) the integrator slews at I_tail / C.

namespace eval sizing::loop {
    namespace path ::sizing
    variable title Loop

    # Drawn design. IPTAT is a copy of the bias core's VT ln(4) / R2, and every loop current is a
    # mirror ratio of it.
    variable core_area 4.0
    variable core_r2_length 6.5
    variable core_r2_strips 2
    variable iptat_copy [expr {4.12 / 4.0}]
    variable tail_ratio 0.4
    variable control_ratio 2.0
    variable pair_instances 12
    variable degeneration_width 1.0
    variable degeneration_length 106.7
    variable degeneration_strips 4
    variable load_width 1.0
    variable load_length 11.0
    variable integrator_side 25.0
    variable integrator_units 9
    # Clamps, in VT from vref
    variable clamp_vt 8.0
    # The bench's step of DETI - DETQ, either side of balance (V)
    variable step_v 0.3

    variable start_db 10.0
    variable band_db 0.2

    variable figures {
        loop.range_db {row loop_range key range label "range at the clamps" unit dB scale ratio pick farthest}
        loop.slew_v_us {row loop_slew key slew label "slew of vint" unit V/us scale ratio pick farthest}
    }
}

# IPTAT (uA) from the bias core: VT ln(area ratio) over R2, through the copy's width ratio
proc sizing::loop::iptat {temp {res typ}} {
    variable core_area
    variable core_r2_length
    variable core_r2_strips
    variable iptat_copy
    set r2 [expr {$core_r2_strips * [rppd_ohm 1.0 $core_r2_length $res $temp]}]
    return [expr {1e6 * [thermal_v $temp] * log($core_area) / $r2 * $iptat_copy}]
}

# Comparator: Re + re of one side (ohm), its transconductance (S) and its tail (A)
proc sizing::loop::comparator {temp hbt res} {
    variable tail_ratio
    variable pair_instances
    variable degeneration_width
    variable degeneration_length
    variable degeneration_strips
    set tail [expr {$tail_ratio * [iptat $temp $res] * 1e-6}]
    set side_ma [expr {$tail / 2.0 * 1e3}]
    set re [expr {[emitter_ohm [expr {$side_ma / $pair_instances}] $temp $hbt] / $pair_instances}]
    set degeneration [expr {$degeneration_strips * [rppd_ohm $degeneration_width $degeneration_length $res $temp]}]
    return [dict create resistance [expr {$degeneration + $re}] gm [expr {1.0 / ($degeneration + $re)}] tail $tail]
}

proc sizing::loop::capacitance {cap temp} {
    variable integrator_side
    variable integrator_units
    return [expr {$integrator_units * [unit_ff $integrator_side $cap $temp] * 1e-15}]
}

# Control pair: full differential swing (V) and small-signal gain from vint - vref to Vc
proc sizing::loop::control {temp res} {
    variable control_ratio
    variable load_width
    variable load_length
    set swing [expr {$control_ratio * [iptat $temp $res] * 1e-6 * [rppd_ohm $load_width $load_length $res $temp]}]
    return [dict create swing $swing gain [expr {$swing / (2.0 * [thermal_v $temp])}]]
}

proc sizing::loop::predict {corner} {
    variable clamp_vt
    variable step_v
    variable start_db
    variable band_db
    set temp [dict get $corner temp]
    set hbt [dict get $corner hbt]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set comparator [comparator $temp $hbt $res]
    set control [control $temp $res]
    set c [capacitance $cap $temp]

    # Range: the control pair at a clamp, through the VGA model
    set vc [expr {[dict get $control swing] * tanh($clamp_vt / 2.0)}]
    set range [::sizing::vga::ratio_db $vc $temp $hbt $res]

    # The bench's step stays inside the comparator's linear range unless the tail runs out first
    set current [expr {min($step_v * [dict get $comparator gm], [dict get $comparator tail])}]
    set slew [expr {$current / $c / 1e6}]

    # Loop: detector slope of the detector model (V/dB), VGA slope (dB/V)
    set detector [expr {[dict get [::sizing::detector::predict $corner] slope] * 1e-3}]
    set vga [expr {[::sizing::vga::slope $temp $hbt $res] * 1e3}]
    set tau [expr {$c / ([dict get $comparator gm] * $detector * [dict get $control gain] * $vga)}]
    set linear [expr {[dict get $comparator tail] * [dict get $comparator resistance] / $detector}]
    set slewing [expr {$start_db > $linear ? ($start_db - $linear) * $c / ([dict get $comparator tail] * [dict get $control gain] * $vga) : 0.0}]
    set settle [expr {$slewing + $tau * log(min($start_db, $linear) / $band_db)}]
    return [dict create range $range slew $slew tau_ns [expr {$tau * 1e9}] linear_db $linear \
                slewing_ns [expr {$slewing * 1e9}] settle_ns [expr {$settle * 1e9}] vc_mv [expr {$vc * 1e3}] \
                gm_us [expr {[dict get $comparator gm] * 1e6}] c_pf [expr {$c * 1e12}] detector_mv_db [expr {$detector * 1e3}]]
}

proc sizing::loop::print {corners} {
    variable start_db
    variable band_db
    variable step_v
    puts "Loop, drawn design"
    puts [format "  %-13s %6s %8s %8s %10s %9s %8s %8s %10s %10s %9s" corner "T C" "Gm uS" "C pF" "det mV/dB" \
              "Vc mV" "range dB" "tau ns" "linear dB" "slewing ns" "settle ns"]
    foreach corner $corners {
        set here [predict $corner]
        puts [format "  %-13s %6.0f %8.2f %8.2f %10.1f %9.1f %8.1f %8.0f %10.1f %10.0f %9.0f" [dict get $corner name] \
                  [dict get $corner temp] [dict get $here gm_us] [dict get $here c_pf] [dict get $here detector_mv_db] \
                  [dict get $here vc_mv] [dict get $here range] [dict get $here tau_ns] [dict get $here linear_db] \
                  [dict get $here slewing_ns] [dict get $here settle_ns]]
    }
    puts [format "  Settling runs from a %g dB error after precharge to %g dB; the integrator slews at the\n  tail over C only past the linear range. The bench's slew is a step of +-%g V at the comparator." \
              $start_db $band_db $step_v]
    puts "  No bench measures tau or the settling time yet (the lo bench is not built), so those are printed only."
    puts ""
}

proc sizing::loop::compare {corners figure found values} {
    return [::sizing::compare_figure [namespace current] $corners $figure $found $values]
}

proc sizing::loop::print_pairs {corners figure pairs found row} {
    ::sizing::print_figure_pairs [namespace current] $corners $figure $pairs $found $row
}
