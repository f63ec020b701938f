# Output buffer: standing current, pull-down loop gain and the followers' smallest current
#
# Each output is an npn13G2 follower whose sink is an sg13_hv_nmos mirror fed at its diode by IREF.
# The follower's collector current flows through Rc, and Ck couples that node onto the sink gates,
# so a rise of the follower current turns the sink down. The loop gain T = gm_sink Rc alpha divides
# the load's C omega V current that the follower must carry, and the smallest follower current over
# a cycle is the standing current less that share. The share is compared with the bench, the least
# current only printed: as a small difference of two larger currents it can't hold a factor of 2.

namespace eval sizing::outbuf {
    namespace path ::sizing
    variable title "Output buffer"

    # Drawn design, per follower
    variable reference_ma 0.175
    variable ratio 4
    variable follower_instances 2
    variable collector_width 2.0
    variable collector_length 6.0
    variable collector_strips 2
    variable coupling_side 10.5
    variable coupling_units 1

    # Pin load: the bench's 0.5 pF and 50 fF, the wiring of OUTP and OUTN in the sign-off extraction
    # of outbuf (24.7 and 23.0 fF, every C on their pieces) and the detector's input
    variable load_ff 550.0
    variable wiring_ff 24.0
    variable detector_ff 15.0
    # Wiring of the gate nets IREFP and IREFN in the same extraction (17.4 and 18.1 fF)
    variable gate_wiring_ff 17.8
    variable frequency_ghz 3.0
    variable target_mvpp 250.0
    variable margin 1.5

    # The four sinks of one side (sg13_hv_nmos 12/0.45 um in 4 fingers) from sizing/outbuf_devices.sp,
    # mos_tt: standing current (mA), transconductance (mS) and their gate capacitance at 3 GHz (fF)
    variable sink {
        -40 {0.772328 5.62086 37.3788}
        27 {0.75905 4.63961 31.7859}
        125 {0.747793 3.64502 26.0671}
    }

    # Largest differential swing at 3 GHz by corner (mVpp), from the report's outbuf_swing_3ghz row
    variable swings {}

    variable figures {
        outbuf.follower_swing_ma {row outbuf_follower_swing key carried label "follower's share of the load current" unit mA scale ratio pick farthest}
        outbuf.idd_ma {row outbuf_idd key idd label "supply current" unit mA scale ratio pick farthest}
        outbuf.vce_max_v {row outbuf_vce_max key vce_max label "largest follower VCE" unit V scale ratio pick largest}
    }
}

# Sink figures at a temperature, linear between the runs and held at the ends
proc sizing::outbuf::sink_at {temp} {
    variable sink
    set temps [lsort -real [dict keys $sink]]
    set temp [expr {min(max($temp, [lindex $temps 0]), [lindex $temps end])}]
    foreach low [lrange $temps 0 end-1] high [lrange $temps 1 end] {
        if {$temp <= $high} break
    }
    set weight [expr {($temp - $low) / double($high - $low)}]
    return [lmap a [dict get $sink $low] b [dict get $sink $high] {
        expr {(1.0 - $weight) * $a + $weight * $b}
    }]
}

# Operating point and loop of one follower
proc sizing::outbuf::loop {temp res cap} {
    variable reference_ma
    variable ratio
    variable collector_width
    variable collector_length
    variable collector_strips
    variable coupling_side
    variable coupling_units
    variable frequency_ghz
    variable gate_wiring_ff
    set pi [expr {acos(-1)}]
    lassign [sink_at $temp] standing gm_ms gate_ff
    set gate_ff [expr {$gate_ff + $gate_wiring_ff}]
    set rc [expr {[rppd_ohm $collector_width $collector_length $res $temp] / $collector_strips}]
    set ck [expr {$coupling_units * [unit_ff $coupling_side $cap $temp]}]
    set alpha [expr {$ck / ($ck + $gate_ff)}]
    set diode_ms [expr {$gm_ms / $ratio}]
    set corner_mhz [expr {$diode_ms * 1e-3 / (2.0 * $pi * ($ck + $gate_ff) * 1e-15) * 1e-6}]
    set high_pass [expr {1.0 / hypot(1.0, $corner_mhz / ($frequency_ghz * 1e3))}]
    set gain [expr {$gm_ms * 1e-3 * $rc * $alpha * $high_pass}]
    return [dict create standing_ma $standing rc $rc ck_ff $ck alpha $alpha corner_mhz $corner_mhz loop_gain $gain \
                supply_ma [expr {$standing + $reference_ma}]]
}

# Peak load current (mA) at a differential swing in mVpp
proc sizing::outbuf::load_ma {swing_mvpp} {
    variable load_ff
    variable wiring_ff
    variable detector_ff
    variable frequency_ghz
    set farads [expr {($load_ff + $wiring_ff + $detector_ff) * 1e-15}]
    return [expr {2.0 * acos(-1) * $frequency_ghz * 1e9 * $farads * $swing_mvpp / 4.0}]
}

proc sizing::outbuf::predict {corner} {
    variable swings
    variable follower_instances
    set name [dict get $corner name]
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    set hbt [dict get $corner hbt]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set here [loop $temp $res $cap]
    set standing [dict get $here standing_ma]

    # Follower VCE: the VGA's load drop plus VBE, less the drop across Rc
    set largest 0.0
    foreach {setting vc} [vga::settings $temp $hbt $res] {
        set drop [dict get [vga::point $vdd $vc $temp $hbt $res $cap] drop]
        set vce [expr {$drop + [vbe [expr {$standing / $follower_instances}] $temp $hbt] - $standing * 1e-3 * [dict get $here rc]}]
        set largest [expr {max($largest, $vce)}]
    }

    set carried ""
    set least ""
    if {[dict exists $swings $name]} {
        set carried [expr {[load_ma [dict get $swings $name]] / (1.0 + [dict get $here loop_gain])}]
        set least [expr {$standing - $carried}]
    }
    return [dict create carried $carried min_current $least idd [expr {4.0 * [dict get $here supply_ma]}] vce_max $largest]
}

# Largest 3 GHz swings of the report, which set the load current at each corner
proc sizing::outbuf::prepare {config report table} {
    variable swings
    set swings {}
    set row [row_for_figure $config outbuf.swing_3ghz_mvpp outbuf_swing_3ghz]
    if {[catch {read_report $report $row} found]} {
        return
    }
    dict for {where values} [corner_values $found [read_values $table $row]] {
        dict set swings $where [tcl::mathfunc::max {*}$values]
    }
}

proc sizing::outbuf::print {corners} {
    variable reference_ma
    variable ratio
    variable follower_instances
    variable coupling_side
    variable coupling_units
    variable load_ff
    variable wiring_ff
    variable detector_ff
    variable target_mvpp
    variable margin
    variable swings

    set typical [loop 27.0 typ typ]
    puts "Output buffer, drawn design"
    puts [format "  %d npn13G2 (Nx = 1) per follower, Rc %.0f ohm, Ck %.0f fF (%d cap_cmim %g x %g um), sink 1:%d from %g mA" \
              $follower_instances [dict get $typical rc] [dict get $typical ck_ff] $coupling_units $coupling_side $coupling_side \
              $ratio $reference_ma]
    puts [format "  pin load %g fF: bench %g, wiring %g, detector input %g" \
              [expr {$load_ff + $wiring_ff + $detector_ff}] $load_ff $wiring_ff $detector_ff]
    puts [format "  %-13s %10s %8s %10s %6s %10s %10s %10s %10s" corner standing "gm Rc" "gate MHz" T \
              "CwV mA" "needed mA" "swing" "least mA"]
    foreach corner $corners {
        set here [loop [dict get $corner temp] [dict get $corner res] [dict get $corner cap]]
        set gain [dict get $here loop_gain]
        set design [load_ma $target_mvpp]
        set needed [expr {$margin * $design / (1.0 + $gain)}]
        set name [dict get $corner name]
        set swing -
        set least -
        if {[dict exists $swings $name]} {
            set swing [format %.0f [dict get $swings $name]]
            set least [format %.3f [dict get [predict $corner] min_current]]
        }
        puts [format "  %-13s %10.3f %8.2f %10.0f %6.2f %10.3f %10.3f %10s %10s" $name \
                  [dict get $here standing_ma] [expr {[dict get $here loop_gain] / [dict get $here alpha]}] \
                  [dict get $here corner_mhz] $gain $design $needed $swing $least]
    }
    puts [format "  C omega V is the peak load current at %g mVpp and 3 GHz; the follower must carry %g times" \
              $target_mvpp $margin]
    puts "  its share 1 / (1 + T) within its standing current. The least current is at the bench's largest 3 GHz swing."
    puts ""
}

proc sizing::outbuf::compare {corners figure found values} {
    return [::sizing::compare_figure [namespace current] $corners $figure $found $values]
}

proc sizing::outbuf::print_pairs {corners figure pairs found row} {
    ::sizing::print_figure_pairs [namespace current] $corners $figure $pairs $found $row
}
