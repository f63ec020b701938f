# Sizes quadgen's RC-CR network from the kit's device models and predicts its f0 at every corner.
# It then compares the predictions with the f0 of a sign-off report, by default that of the last
# quadgen sign-off run, and fails when one is off by more than a factor of 2. Sourcing the file
# defines the procedures without running them.

package require Tcl 8.6
package require json
package require csv

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # rppd, from cornerRES.lib and the rppd subcircuit and model in resistors_mod.lib
    variable sheet {typ 260.0 bcs 234.0 wcs 286.0}
    variable strip_width 4.0
    variable strip_length 8.0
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

    # RC-CR arms
    variable strips_in_parallel 2
    variable units_in_parallel 2
    variable target_ghz 2.0
    variable grid 0.005
    variable nominal_temp 27.0

    # Trial simulations at tt, 27 C
    variable trial_strip_ohm 536.0
    variable trial_unit {5.0 38.3}

    variable factor 2.0
    variable figure rccr_f0_ghz
    variable default_row rccr_f0
}

proc sizing::fail {message} {
    return -code error -errorcode {SIZING} $message
}

# Devices

proc sizing::strip_ohm {res temp} {
    variable sheet
    variable strip_width
    variable strip_length
    variable widening
    variable head_spec
    variable res_tc1
    variable res_tc2
    variable head_tc1
    variable nominal_temp
    set rise [expr {$temp - $nominal_temp}]
    set body [expr {[dict get $sheet $res] * $strip_length / ($strip_width + $widening)}]
    set body [expr {$body * (1.0 + $res_tc1 * $rise + $res_tc2 * $rise * $rise)}]
    set heads [expr {2.0 * $head_spec / $strip_width * (1.0 + $head_tc1 * $rise)}]
    return [expr {$body + $heads}]
}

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

# Corners of a limits file
proc sizing::read_corners {path} {
    if {[catch {open $path} channel]} {
        fail "can't read the corners: $channel"
    }
    set text [read $channel]
    close $channel

    set corners {}
    set current {}
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string index $line 0] eq "\["} {
            if {[dict size $current]} {
                lappend corners $current
            }
            set current [expr {$line eq "\[\[corner\]\]" ? {res typ cap typ} : {}}]
            continue
        }
        if {![dict size $current]} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path: can't read the line '$line'"
        }
        dict set current $key [string trim $value {"}]
    }
    if {[dict size $current]} {
        lappend corners $current
    }

    foreach corner $corners {
        if {![dict exists $corner name] || ![dict exists $corner temp]
                || ![string is double -strict [dict get $corner temp]]} {
            fail "$path: a corner lacks its name or temperature"
        }
        foreach part {res cap} {
            if {[dict get $corner $part] ni {typ bcs wcs}} {
                fail "$path: corner [dict get $corner name] has $part = [dict get $corner $part]"
            }
        }
    }
    if {![llength $corners]} {
        fail "$path holds no \[\[corner\]\]"
    }
    return $corners
}

# Spec row of a figure
proc sizing::row_for_figure {config quantity fallback} {
    if {[catch {open $config} channel]} {
        return $fallback
    }
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map [list "\[\[spec\]\]" \x01] $text] \x01] 1 end] {
        set block [lindex [split [string map [list "\n\[" \x01] $block] \x01] 0]
        if {[regexp -line {^\s*figure\s*=\s*"[^".]+\.([^"]+)"} $block -> found]
                && $found eq $quantity
                && ![regexp -line {^\s*samples\s*=} $block]
                && [regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
            return $name
        }
    }
    return $fallback
}

# Figure and corner of a row in a sign-off report
proc sizing::read_report {path row} {
    if {![file isfile $path]} {
        fail "no sign-off report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::many-json2dict $text} values] || [llength $values] != 1} {
        fail "$path is not a JSON report"
    }
    set report [lindex $values 0]
    if {[catch {dict exists $report figures} has] || !$has
            || [catch {dict size [dict get $report figures]}]} {
        fail "$path has no figures"
    }

    set figures [dict get $report figures]
    set schematic 0
    if {[dict exists $figures spec.$row]} {
        set value [dict get $figures spec.$row]
    } elseif {[dict exists $figures spec.$row.schematic]} {
        set value [dict get $figures spec.$row.schematic]
        set schematic 1
    } else {
        fail "$path has no figure spec.$row"
    }
    if {![string is double -strict $value] || !($value > 0.0)} {
        fail "$path: spec.$row is '$value', not a frequency"
    }

    # Corner from the row's text
    set texts {}
    catch {
        foreach note [dict get $report checks spec notes] {
            if {[regexp "^stretch row [regsub -all {\W} $row {\\&}], \[^:\]*: (.*)$" $note -> result]} {
                lappend texts $result
            }
        }
        foreach item [dict get $report checks spec items] {
            if {[dict get $item name] eq $row} {
                lappend texts [dict get $item text]
            }
        }
    }
    foreach result $texts {
        if {[regexp {^\S+(?: [^(]*)? \([^)]*\) at ([^;]+?)(?:; (\d+) values from (\S+) to (\S+?)(?:,.*)?)?$} \
                $result -> where count low high]} {
            if {($low ne "" && ![string is double -strict $low]) || ($high ne "" && ![string is double -strict $high])} {
                fail "$path: the range of spec.$row is '$low' to '$high'"
            }
            return [dict create value $value corner $where schematic $schematic \
                        count [expr {$count eq "" ? 1 : $count}] \
                        low [expr {$low eq "" ? $value : $low}] high [expr {$high eq "" ? $value : $high}]]
        }
    }
    fail "$path gives spec.$row but not the corner it was taken at"
}

# Corner values beside the report
proc sizing::read_values {path row} {
    set values {}
    if {![file isfile $path]} {
        return $values
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path is not a sign-off table of values"
    }
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] name where value
        if {$name ne $row || [llength $where] != 1} continue
        if {![string is double -strict $value]} {
            fail "$path: $row at $where is '$value'"
        }
        dict set values $where $value
    }
    return $values
}

proc sizing::within {simulated predicted} {
    variable factor
    set ratio [expr {double($simulated) / $predicted}]
    return [expr {$ratio <= $factor && $ratio >= 1.0 / $factor}]
}

# Predicted against simulated f0
proc sizing::compare {corners side found values} {
    set names [lmap corner $corners {dict get $corner name}]
    if {[dict get $found corner] ni $names} {
        fail "the report's figure was taken at [dict get $found corner], which is no corner of the limits"
    }
    dict set values [dict get $found corner] [dict get $found value]

    set pairs {}
    set predictions {}
    set held 1
    foreach corner $corners {
        dict with corner {
            set predicted [f0_ghz $side $res $cap $temp]
        }
        lappend predictions $predicted
        set name [dict get $corner name]
        set simulated [expr {[dict exists $values $name] ? [dict get $values $name] : ""}]
        if {$simulated ne "" && ![within $simulated $predicted]} {
            set held 0
        }
        lappend pairs [list $name $predicted $simulated]
    }

    # Ranges without every corner's value
    set low [lindex [lsort -real $predictions] 0]
    set high [lindex [lsort -real $predictions] end]
    if {[dict size $values] < [llength $corners] && [dict get $found count] == [llength $corners]} {
        lappend pairs [list lowest $low [dict get $found low]] [list highest $high [dict get $found high]]
        if {![within [dict get $found low] $low] || ![within [dict get $found high] $high]} {
            set held 0
        }
    }
    return [list $pairs $held]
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

proc sizing::main {argv} {
    variable root
    variable figure
    variable default_row
    variable factor

    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh sizing/quadgen_sizing.tcl ?report.json?"
        return 2
    }
    set report [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff quadgen report.json]}]
    set limits [file join $root signoff quadgen.limits.toml]
    set config [file join $root signoff quadgen.toml]

    if {[catch {
        set corners [read_corners $limits]
        set side [unit_side]
        print_sizing $side

        set row [row_for_figure $config $figure $default_row]
        set found [read_report $report $row]
        set values [read_values [file join [file dirname $report] spec values.csv] $row]
        lassign [compare $corners $side $found $values] pairs held
        print_pairs $corners $pairs $found $report
    } message options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "SIZING"} {
            return -options $options $message
        }
        puts "sizing: FAIL: $message"
        return 1
    }
    if {!$held} {
        puts "sizing: FAIL: a simulated f0 differs from its prediction by more than a factor of [format %g $factor]"
        return 1
    }
    puts "sizing: PASS: every simulated f0 is within a factor of [format %g $factor] of its prediction"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizing::main $argv]
}
