# VGA: operating point, stack voltages, gain and control slope of the current-steering cell
#
# An npn13G2 input pair with rppd degeneration Re in each emitter is fed from a common tail by a
# sg13_hv_nmos sink, a 1:4 mirror of the reference. A steering quad on the pair's collectors sends
# part of each side's current to that side's rppd load RL and dumps the rest into VDD. The quad's
# bases sit at VDD - 0.45 V with the control Vc = vctl_p - vctl_n between them, and the two VGAs
# take Vc in opposite senses, so their gain ratio is about exp(Vc/VT). Each output drives the vga
# bench's follower, and a MIM cap from the other side's quad emitter cancels its wiring coupling.

namespace eval sizing::vga {
    namespace path ::sizing
    variable title VGA

    # Drawn design. Re is two rppd strips in parallel in each emitter, RL two in series a side, and
    # each neutralising cap a square cap_cmim.
    variable tail_ma 0.72
    variable mirror_ratio 4
    variable degeneration_width 4.0
    variable degeneration_length 2.2
    variable degeneration_strips 2
    variable load_width 2.0
    variable load_length 4.5
    variable load_strips 2
    variable neutral_side 2.0
    variable bias_v 1.4
    variable control_drop 0.45
    variable pair_instances 2
    variable quad_instances 2

    # Wiring of the sign-off extraction of vga (build/signoff/quadgen/netlists/vga.spice), which the
    # schematic can't give. The capacitance is the sum of the C elements on the pieces of OUTP
    # (36.5 fF) and OUTN (38.2 fF), all taken to ground: the 7.2 fF of it from each output to its own
    # quad emitter is what the neutralising cap cancels. The resistances are half the extracted EA to
    # EB and OUTP to OUTN resistances less the strips; the extraction gives them no temperature
    # coefficient, so neither does the model.
    variable wiring_ff 37.4
    variable emitter_wiring_ohm 34.4
    variable load_wiring_ohm 61.5

    # The vga bench's follower on each output (two npn13G2 Nx = 2 into 2.1 kohm and 0.55 pF): input
    # capacitance (fF) and conductance (uS) at 3 GHz, base at 2.29 V, by hbt corner and temperature,
    # from sizing/vga_devices.sp. The capacitive load makes the conductance negative.
    variable follower {
        typ {-40 {10.0452 -98.7555} 27 {11.2091 -109.156} 125 {12.8677 -117.356}}
        bcs {-40 {8.78257 -85.1951} 27 {9.69686 -95.2171} 125 {11.0111 -104.031}}
        wcs {-40 {11.4411 -111.375} 27 {12.9296 -121.137} 125 {15.0324 -127.031}}
    }
    # Largest differential drive at the bases: the I arm at 1 GHz, tt
    variable input_peak_mv 122.0

    variable range_db 12.0
    variable frequency_ghz 3.0
    variable supplies {2.375 2.625}
    variable temps {-40.0 27.0 125.0}
    variable nominal_vdd 2.5
    variable vce_limit 1.5
    variable forward_limit 0.1
    variable sink_vds_min 0.25

    # Figures of sizing/vga_study.sp at tt and 27 C: supply and control (mV), then op and gain
    variable study_control_mv 43.7
    variable study {
        {2.375 0} {tail_ma 0.693124 tail_v 0.552885 vce_in 0.546864 vce_out 1.01174 vce_dump 1.23559 drop 0.22385}
        {2.5 0} {tail_ma 0.693146 tail_v 0.553126 vce_in 0.67162 vce_out 1.01164 vce_dump 1.23559 drop 0.223957
                 gain_lf_db 9.6608 gain_db 4.98319}
        {2.5 43.7} {vce_in 0.678407 vce_out 0.860565 vce_dump 1.22879 drop 0.368229}
        {2.5 -43.7} {vce_in 0.678886 vce_out 1.14826 vce_dump 1.22831 drop 0.0800539}
        {2.625 0} {tail_ma 0.693168 tail_v 0.553366 vce_in 0.796378 vce_out 1.01153 vce_dump 1.23559 drop 0.224062}
    }
    # Ratio slope over +-0.5 mV, and the ratio at +-study_control_mv, both at 3 GHz
    variable study_slope 0.26758
    variable study_range_db 12.09992

    # Figures of the vga bench: how each is compared, and which value decides a corner
    variable figures {
        vga.gain_db {row vga_gain key gain_db label "gain at 3 GHz" unit dB scale db pick farthest}
        vga.ratio_slope_db_mv {row vga_ratio_slope key slope label "ratio slope" unit dB/mV scale ratio pick farthest}
        vga.vce_max_v {row vga_vce_max key vce_max label "largest VCE" unit V scale ratio pick largest}
    }
}

# Re and RL with their wiring, and the strips alone
proc sizing::vga::resistors {res temp} {
    variable degeneration_width
    variable degeneration_length
    variable degeneration_strips
    variable load_width
    variable load_length
    variable load_strips
    variable emitter_wiring_ohm
    variable load_wiring_ohm
    set re_strips [expr {[rppd_ohm $degeneration_width $degeneration_length $res $temp] / $degeneration_strips}]
    set rl_strips [expr {[rppd_ohm $load_width $load_length $res $temp] * $load_strips}]
    return [dict create re_strips $re_strips rl_strips $rl_strips \
                re [expr {$re_strips + $emitter_wiring_ohm}] rl [expr {$rl_strips + $load_wiring_ohm}]]
}

# Follower input capacitance (fF) and conductance (uS), linear in temperature between the runs
proc sizing::vga::follower_input {temp hbt} {
    variable follower
    set table [dict get $follower $hbt]
    set temps [lsort -real [dict keys $table]]
    set temp [expr {min(max($temp, [lindex $temps 0]), [lindex $temps end])}]
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] {
        if {$temp <= $high} break
    }
    set weight [expr {($temp - $low) / double($high - $low)}]
    return [lmap a [dict get $table $low] b [dict get $table $high] {
        expr {(1.0 - $weight) * $a + $weight * $b}
    }]
}

# Tail current and tail node. The sink's current falls with its drain voltage, which in turn
# follows the tail current through Re, so a few rounds settle both.
proc sizing::vga::tail {temp hbt res} {
    variable tail_ma
    variable bias_v
    variable pair_instances
    set re [dict get [resistors $res $temp] re]
    set current $tail_ma
    for {set round 0} {$round < 8} {incr round} {
        set side [expr {$current / 2.0}]
        set emitter [expr {$bias_v - [vbe [expr {$side / $pair_instances}] $temp $hbt]}]
        set node [expr {$emitter - $side * 1e-3 * $re}]
        set current [expr {$tail_ma * [sink_ratio $node $temp]}]
    }
    return [list $current $node $emitter]
}

# Output and dump currents of one side at control vc (V)
proc sizing::vga::steer {side vc temp hbt} {
    variable quad_instances
    set low 0.0
    set high $side
    for {set step 0} {$step < 40} {incr step} {
        set out [expr {($low + $high) / 2.0}]
        set difference [expr {[vbe [expr {$out / $quad_instances}] $temp $hbt]
                              - [vbe [expr {($side - $out) / $quad_instances}] $temp $hbt]}]
        if {$difference < $vc} {
            set low $out
        } else {
            set high $out
        }
    }
    return [list $out [expr {$side - $out}]]
}

# Share of a side's signal current that reaches the load
proc sizing::vga::fraction {side vc temp hbt} {
    variable quad_instances
    lassign [steer $side $vc $temp $hbt] out dump
    set out_ohm [emitter_ohm [expr {$out / $quad_instances}] $temp $hbt]
    set dump_ohm [emitter_ohm [expr {$dump / $quad_instances}] $temp $hbt]
    return [expr {$dump_ohm / ($out_ohm + $dump_ohm)}]
}

# I/Q gain ratio (dB) of two VGAs at +vc and -vc
proc sizing::vga::ratio_db {vc temp {hbt typ} {res typ}} {
    set side [expr {[lindex [tail $temp $hbt $res] 0] / 2.0}]
    return [expr {20.0 * log10([fraction $side $vc $temp $hbt] / [fraction $side [expr {-$vc}] $temp $hbt])}]
}

# Control (V) for a ratio of db
proc sizing::vga::control {db temp {hbt typ} {res typ}} {
    set low 0.0
    set high [expr {20.0 * [thermal_v $temp]}]
    for {set step 0} {$step < 32} {incr step} {
        set vc [expr {($low + $high) / 2.0}]
        if {[ratio_db $vc $temp $hbt $res] < $db} {
            set low $vc
        } else {
            set high $vc
        }
    }
    return $vc
}

# Slope of the ratio at the centre (dB/mV), over +-0.5 mV as the study deck takes it
proc sizing::vga::slope {temp {hbt typ} {res typ}} {
    return [expr {[ratio_db 0.5e-3 $temp $hbt $res] / 0.5}]
}

# exp(Vc/VT) alone
proc sizing::vga::ideal_slope {temp} {
    return [expr {20.0 / log(10.0) / ([thermal_v $temp] * 1e3)}]
}

# Everything at one supply, control and temperature
proc sizing::vga::point {vdd vc temp {hbt typ} {res typ} {cap typ}} {
    variable control_drop
    variable pair_instances
    variable quad_instances
    variable load_width
    variable load_length
    variable neutral_side
    variable wiring_ff
    variable frequency_ghz
    variable input_peak_mv

    set resistors [resistors $res $temp]
    set rl [dict get $resistors rl]
    lassign [tail $temp $hbt $res] current node emitter
    set side [expr {$current / 2.0}]
    lassign [steer $side $vc $temp $hbt] out dump

    set base [expr {$vdd - $control_drop + $vc / 2.0}]
    set collector [expr {$base - [vbe [expr {$out / $quad_instances}] $temp $hbt]}]
    set drop [expr {$out * 1e-3 * $rl}]
    set output [expr {$vdd - $drop}]

    # Gain: the side's current through re + Re, steered into the output node, where RL, the quad's
    # collectors, the load strip's head, the neutralising cap, the follower and the wiring meet
    set pair_ohm [expr {[emitter_ohm [expr {$side / $pair_instances}] $temp $hbt] / $pair_instances}]
    set emitter_side [expr {$pair_ohm + [dict get $resistors re]}]
    set share [fraction $side $vc $temp $hbt]
    set gain [expr {$share * $rl / $emitter_side}]
    lassign [follower_input $temp $hbt] follower_ff follower_us
    set output_ff [expr {$quad_instances * [collector_ff [expr {$output - $base}] $output $hbt]
                         + [rppd_head_ff $load_width $load_length] + [unit_ff $neutral_side $cap $temp]
                         + $follower_ff + $wiring_ff}]
    set conductance [expr {1.0 / $rl + $follower_us * 1e-6}]
    set pole_ghz [expr {$conductance / (2.0 * acos(-1) * $output_ff * 1e-15) * 1e-9}]
    set admittance [expr {hypot($conductance, 2.0 * acos(-1) * $frequency_ghz * 1e9 * $output_ff * 1e-15)}]
    set peak [expr {$gain * $input_peak_mv * 1e-3 / 2.0}]

    return [dict create tail_ma $current tail_v $node emitter_v $emitter collector_v $collector \
                out_ma $out dump_ma $dump output_v $output \
                vce_in [expr {$collector - $emitter}] vce_out [expr {$output - $collector}] \
                vce_dump [expr {$vdd - $collector}] drop $drop \
                forward [expr {$base - ($output - $peak)}] peak $peak \
                re $pair_ohm re_total $emitter_side share $share \
                gain_lf_db [expr {20.0 * log10($gain)}] output_ff $output_ff pole_ghz $pole_ghz \
                gain_db [expr {20.0 * log10($share / ($emitter_side * $admittance))}]]
}

# Centre and the two ends of the range
proc sizing::vga::settings {temp {hbt typ} {res typ}} {
    variable range_db
    set vc [control $range_db $temp $hbt $res]
    set range [format %g $range_db]
    return [list centre 0.0 +$range $vc -$range [expr {-$vc}]]
}

# Predicted figures at a corner of the limits. Each figure's comparison asks again for the same
# corner, so the answers are kept, keyed by the corner and every variable of the design.
proc sizing::vga::predict {corner} {
    variable nominal_vdd
    variable predictions
    set key [list $corner [lmap name [lsort [info vars [namespace current]::*]] {
        expr {[array exists $name] || $name eq "[namespace current]::predictions" ? "" : [set $name]}
    }]]
    if {[info exists predictions($key)]} {
        return $predictions($key)
    }
    set vdd [expr {[dict exists $corner vdd] ? [dict get $corner vdd] : $nominal_vdd}]
    set temp [dict get $corner temp]
    set hbt [dict get $corner hbt]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set largest 0.0
    foreach {name vc} [settings $temp $hbt $res] {
        set here [point $vdd $vc $temp $hbt $res $cap]
        set largest [expr {max($largest, [dict get $here vce_in], [dict get $here vce_out], [dict get $here vce_dump])}]
    }
    set centre [point $vdd 0.0 $temp $hbt $res $cap]
    set predictions($key) [dict create gain_db [dict get $centre gain_db] slope [slope $temp $hbt $res] vce_max $largest]
    return $predictions($key)
}

# Printing

proc sizing::vga::print_model {} {
    variable tail_ma
    variable mirror_ratio
    variable degeneration_width
    variable degeneration_length
    variable degeneration_strips
    variable load_width
    variable load_length
    variable load_strips
    variable neutral_side
    variable bias_v
    variable control_drop
    variable pair_instances
    variable quad_instances
    variable wiring_ff
    variable emitter_wiring_ohm
    variable load_wiring_ohm
    variable input_peak_mv
    variable range_db
    variable frequency_ghz
    variable supplies
    variable temps
    variable nominal_vdd
    variable vce_limit
    variable forward_limit
    variable sink_vds_min

    set typical [resistors typ 27.0]
    lassign [follower_input 27.0 typ] follower_ff follower_us
    puts "VGA, drawn design"
    puts [format "  tail %.3g mA (1:%d of %.3g mA), Re %.1f ohm (%d rppd %g x %g um in parallel), RL %.0f ohm (%d rppd %g x %g um in series)" \
              $tail_ma $mirror_ratio [expr {$tail_ma / $mirror_ratio}] \
              [dict get $typical re_strips] $degeneration_strips $degeneration_width $degeneration_length \
              [dict get $typical rl_strips] $load_strips $load_width $load_length]
    puts [format "  VB %g V, controls at VDD - %g V, %d npn13G2 (Nx = 1) per pair device and %d per quad device" \
              $bias_v $control_drop $pair_instances $quad_instances]
    puts [format "  cap_cmim %g x %g um (%.1f fF) from each output to the other side's quad emitter" \
              $neutral_side $neutral_side [unit_ff $neutral_side typ 27.0]]
    puts [format "  extracted wiring: %g fF on each output, %g ohm in each emitter, %g ohm in each load" \
              $wiring_ff $emitter_wiring_ohm $load_wiring_ohm]
    puts [format "  bench follower on each output: %.1f fF and %.0f uS at %g GHz, 27 C" \
              $follower_ff $follower_us $frequency_ghz]
    puts [format "  %g mV peak differential drive for the peaks below" $input_peak_mv]
    puts ""

    # Stack voltages
    set range [format %g $range_db]
    set columns {}
    foreach vdd $supplies {
        foreach temp $temps {
            set settings [settings $temp]
            set column [dict create control [dict get $settings +$range]]
            foreach {name vc} $settings {
                dict set column $name [point $vdd $vc $temp]
            }
            lappend columns $column
        }
    }
    puts "VGA stack voltages (V), typical devices and resistors"
    set header [format "  %-34s" ""]
    foreach vdd $supplies {
        append header [format " %-23s" "$vdd V"]
    }
    puts $header
    set header [format "  %-34s" ""]
    foreach vdd $supplies {
        foreach temp $temps {
            append header [format " %7s" "[format %g $temp] C"]
        }
    }
    puts $header
    set rows [list \
        "control for +$range dB (mV)" {} control 1e3 \
        "tail current (mA)" centre tail_ma 1 \
        "tail node, sink VDS" centre tail_v 1 \
        "input pair VCE, centre" centre vce_in 1 \
        "               +$range dB" +$range vce_in 1 \
        "               -$range dB" -$range vce_in 1 \
        "quad output VCE, centre" centre vce_out 1 \
        "                +$range dB" +$range vce_out 1 \
        "                -$range dB" -$range vce_out 1 \
        "quad dump VCE, centre" centre vce_dump 1 \
        "              +$range dB" +$range vce_dump 1 \
        "              -$range dB" -$range vce_dump 1 \
        "load drop, centre" centre drop 1 \
        "           +$range dB" +$range drop 1 \
        "           -$range dB" -$range drop 1 \
        "quad B-C forward at peak, centre" centre forward 1 \
        "                         +$range dB" +$range forward 1]
    set warnings {}
    foreach {label setting key scale} $rows {
        set line [format "  %-34s" $label]
        foreach column $columns {
            set value [expr {$setting eq "" ? [dict get $column $key] : [dict get $column $setting $key]}]
            append line [format " %7.3f" [expr {$value * $scale}]]
        }
        puts $line
    }
    set line [format "  %-34s" "largest VCE"]
    foreach column $columns {
        set largest 0.0
        foreach setting [list centre +$range -$range] {
            foreach key {vce_in vce_out vce_dump} {
                set largest [expr {max($largest, [dict get $column $setting $key])}]
            }
        }
        append line [format " %7.3f" $largest]
    }
    puts $line

    # Headroom limits
    set index 0
    foreach vdd $supplies {
        foreach temp $temps {
            set column [lindex $columns $index]
            incr index
            set where "$vdd V, [format %g $temp] C"
            foreach setting [list centre +$range -$range] {
                set here [dict get $column $setting]
                set at [expr {$setting eq "centre" ? "$where, centre" : "$where, $setting dB"}]
                foreach key {vce_in vce_out vce_dump} {
                    if {[dict get $here $key] > $vce_limit} {
                        lappend warnings [format "%s at %s: %.3f V, over %g V" $key $at [dict get $here $key] $vce_limit]
                    }
                }
                if {[dict get $here forward] > $forward_limit} {
                    lappend warnings [format "quad B-C forward bias at %s: %.3f V, over %g V" $at [dict get $here forward] $forward_limit]
                }
            }
            if {[dict get $column centre tail_v] < $sink_vds_min} {
                lappend warnings [format "sink VDS at %s: %.3f V, under %g V" $where [dict get $column centre tail_v] $sink_vds_min]
            }
        }
    }
    foreach warning $warnings {
        puts "  note: $warning"
    }
    puts "  The peak assumes the largest drive at every setting, which is pessimistic at +$range dB, where that VGA"
    puts "  takes the smaller arm."
    puts ""

    # Gain and control
    puts "VGA gain and control at the centre, $nominal_vdd V, typical devices and resistors"
    puts [format "  %-34s %8s %8s %8s" "" {*}[lmap temp $temps {format "%g C" $temp}]]
    set points [lmap temp $temps {point $nominal_vdd 0.0 $temp}]
    foreach {label key format} {
        "re of a pair device (ohm)" re %8.1f
        "re + Re + wiring (ohm)" re_total %8.1f
        "share steered to RL" share %8.3f
        "low-frequency gain (dB)" gain_lf_db %8.2f
        "output node (fF)" output_ff %8.1f
        "output pole (GHz)" pole_ghz %8.2f
    } {
        set line [format "  %-34s" $label]
        foreach here $points {
            append line [format " $format" [dict get $here $key]]
        }
        puts $line
    }
    set line [format "  %-34s" "gain at [format %g $frequency_ghz] GHz (dB)"]
    foreach here $points {
        append line [format " %8.2f" [dict get $here gain_db]]
    }
    puts $line
    foreach {label command} {
        "ratio slope (dB/mV)" slope
        "exp(Vc/VT) alone (dB/mV)" ideal_slope
    } {
        set line [format "  %-34s" $label]
        foreach temp $temps {
            append line [format " %8.3f" [$command $temp]]
        }
        puts $line
    }
    set line [format "  %-34s" "control for +-$range dB (mV)"]
    foreach temp $temps {
        append line [format " %8.1f" [expr {1e3 * [control $range_db $temp]}]]
    }
    puts $line
    puts "  The quad's emitter resistance flattens the slope below exp(Vc/VT)."
    puts ""
}

# The model against the study deck, tt, 27 C
proc sizing::vga::print_study {} {
    variable study
    variable study_control_mv
    variable study_slope
    variable study_range_db
    set labels {
        tail_ma "tail current (mA)" tail_v "tail node (V)" vce_in "input pair VCE" vce_out "quad output VCE"
        vce_dump "quad dump VCE" drop "load drop" gain_lf_db "gain at 10 MHz (dB)" gain_db "gain at 3 GHz (dB)"
    }
    set line "  %-22s %6s %8s %8s %8s %10s"
    puts "VGA model against the study deck sizing/vga_study.sp (tt, 27 C)"
    puts [format $line figure supply "Vc (mV)" model study difference]
    foreach {setting figures} $study {
        lassign $setting vdd control_mv
        set here [point $vdd [expr {$control_mv * 1e-3}] 27.0]
        foreach {key simulated} $figures {
            set predicted [dict get $here $key]
            puts [format $line [dict get $labels $key] $vdd $control_mv [format %.3f $predicted] \
                      [format %.3f $simulated] [format %+.3f [expr {$predicted - $simulated}]]]
        }
    }
    set predicted [slope 27.0]
    puts [format $line "ratio slope (dB/mV)" 2.5 +-0.5 [format %.3f $predicted] [format %.3f $study_slope] \
              [format %+.3f [expr {$predicted - $study_slope}]]]
    set predicted [ratio_db [expr {$study_control_mv * 1e-3}] 27.0]
    puts [format $line "I/Q ratio (dB)" 2.5 +-$study_control_mv [format %.3f $predicted] \
              [format %.3f $study_range_db] [format %+.3f [expr {$predicted - $study_range_db}]]]
    puts ""
}

proc sizing::vga::print_predictions {corners} {
    puts "VGA predictions at the corners of the limits"
    puts [format "  %-13s %5s %4s %4s %5s %9s %11s %9s" corner vdd hbt res temp "gain dB" "slope dB/mV" "VCE max"]
    foreach corner $corners {
        set predicted [predict $corner]
        dict with corner {
            puts [format "  %-13s %5s %4s %4s %5s %9.2f %11.3f %9.3f" $name $vdd $hbt $res $temp \
                      [dict get $predicted gain_db] [dict get $predicted slope] [dict get $predicted vce_max]]
        }
    }
    puts ""
}

proc sizing::vga::print {corners} {
    print_model
    print_study
    print_predictions $corners
}

# Predicted against simulated for one figure of the vga bench
proc sizing::vga::compare {corners figure found values} {
    return [::sizing::compare_figure [namespace current] $corners $figure $found $values]
}

proc sizing::vga::print_pairs {corners figure pairs found row} {
    ::sizing::print_figure_pairs [namespace current] $corners $figure $pairs $found $row
}
