# Tests of the quadgen sizing script
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] sizing quadgen_sizing.tcl]
source $script

set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sizing-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set limits [file join [file dirname $here] signoff quadgen.limits.toml]
set corners [sizing::read_corners $limits]
set side [sizing::unit_side]
set tt_ghz [sizing::f0_ghz $side typ typ 27]

proc case {name} {
    return [file join $::cases sizing_$name.json]
}

# Script run as a command
proc run_sizing {args} {
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
    }
    return [list $code $output]
}

proc near {value expected {tolerance 0.005}} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# Kit models and trial simulations

test sizing-1.1 {one strip matches the trial simulation} {
    near [sizing::strip_ohm typ 27] $::sizing::trial_strip_ohm
} 1

test sizing-1.2 {one 5 x 5 unit matches the trial simulation} {
    near [sizing::unit_ff 5.0 typ 27] 38.3
} 1

test sizing-1.3 {the unit is about 9.9 um and on the 5 nm grid} {
    list [expr {$side > 9.8 && $side < 10.0}] [expr {abs($side / 0.005 - round($side / 0.005)) < 1e-6}]
} {1 1}

test sizing-1.4 {f0 at typical lies within one grid step of 2 GHz} {
    set coarse [sizing::f0_ghz [expr {$side + 0.005}] typ typ 27]
    expr {abs($tt_ghz - 2.0) <= abs($coarse - $tt_ghz)}
} 1

test sizing-1.5 {heads and rims stay fixed over corners, so the spread is under 0.9 to 1.1 squared} {
    set low [sizing::f0_ghz $side wcs wcs 27]
    set high [sizing::f0_ghz $side bcs bcs 27]
    list [expr {$low > 2.0 / 1.21}] [expr {$high < 2.0 / 0.81}] [near $low 1.662] [near $high 2.456]
} {1 1 1 1}

test sizing-1.6 {resistance rises with temperature, so f0 falls} {
    expr {[sizing::f0_ghz $side typ typ -40] > $tt_ghz && $tt_ghz > [sizing::f0_ghz $side typ typ 125]}
} 1

test sizing-1.7 {the corners come from the limits file} {
    lmap corner $corners {dict get $corner name}
} {tt slow_hot fast_cold rc_high_fast fast_hot_low rc_low_slow}

test sizing-1.8 {slow_hot takes wcs passives at 125 C} {
    set known {}
    foreach corner $corners {
        dict set known [dict get $corner name] $corner
    }
    dict with known slow_hot {
        list $res $cap $temp
    }
} {wcs wcs 125}

test sizing-1.9 {the bare network needs about 8 dB of correction} {
    set all {}
    foreach res {bcs wcs} cap {bcs wcs} {
        foreach temp {-40 125} {
            lappend all [sizing::f0_ghz $side $res $cap $temp]
        }
    }
    expr {[sizing::network_imbalance_db $all] > 7.5 && [sizing::network_imbalance_db $all] < 8.2}
} 1

# The factor of 2

test sizing-2.1 {the factor of 2 holds on both sides} {
    lmap ratio {0.49 0.51 1.0 1.99 2.01} {sizing::within [expr {$ratio * 3.0}] 3.0}
} {0 1 1 1 0}

test sizing-2.2 {the edge cases straddle the factor of 2 at tt} {
    lmap name {past_high inside_high inside_low past_low} {
        set found [sizing::read_report [case $name] rccr_f0]
        format %.2f [expr {[dict get $found value] / $tt_ghz}]
    }
} {2.01 1.99 0.51 0.49}

# Reading the report

test sizing-3.1 {the figure and its corner are read from the report} {
    set found [sizing::read_report [case match] rccr_f0]
    list [dict get $found value] [dict get $found corner] [dict get $found schematic] \
        [dict get $found count] [dict get $found low] [dict get $found high]
} {1.93 tt 0 6 1.5796 2.3812}

test sizing-3.2 {a binding row names its worst corner in its item} {
    set found [sizing::read_report [case slow_hot] rccr_f0]
    list [dict get $found value] [dict get $found corner]
} {1.58 slow_hot}

test sizing-3.3 {a figure from the schematic is read and marked} {
    set found [sizing::read_report [case schematic] rccr_f0]
    list [dict get $found value] [dict get $found schematic]
} {1.99 1}

test sizing-3.4 {a missing report fails} -body {
    sizing::read_report [case absent] rccr_f0
} -returnCodes error -match glob -result {no sign-off report at *}

test sizing-3.5 {a garbled report fails} -body {
    sizing::read_report [case garbled] rccr_f0
} -returnCodes error -match glob -result {*is not a JSON report}

test sizing-3.6 {a report without the figure fails} -body {
    sizing::read_report [case no_figure] rccr_f0
} -returnCodes error -match glob -result {*has no figure spec.rccr_f0}

test sizing-3.7 {a figure whose corner is not given fails} -body {
    sizing::read_report [case no_corner] rccr_f0
} -returnCodes error -match glob -result {*not the corner it was taken at}

test sizing-3.8 {the row is found from its figure in a configuration} -setup {
    set config [makeFile {
[[bench]]
name = "rccr"

[[spec]]
name = "rccr_phase_error_mc"
figure = "rccr.rccr_phase_error_deg"
samples = 40

[[spec]]
name = "rccr_balance"
figure = "rccr.rccr_f0_ghz"
stretch = true
} sizing_config.toml]
} -body {
    list [sizing::row_for_figure $config rccr_f0_ghz rccr_f0] \
        [sizing::row_for_figure [file join $cases absent.toml] rccr_f0_ghz rccr_f0]
} -cleanup {
    removeFile sizing_config.toml
} -result {rccr_balance rccr_f0}

# Comparing

test sizing-4.1 {a figure at an unknown corner fails} -body {
    sizing::compare $corners $side {value 1.9 corner ss_cold count 1 low 1.9 high 1.9 schematic 0} {}
} -returnCodes error -match glob -result {*ss_cold, which is no corner*}

test sizing-4.2 {the report's range is held against the predicted range} {
    set low [sizing::f0_ghz $side wcs wcs 125]
    set high [sizing::f0_ghz $side bcs bcs -40]
    lmap pair [list [list 1.9 [expr {0.49 * $low}] $high] [list 1.9 $low [expr {2.01 * $high}]] [list 1.9 $low $high]] {
        lassign $pair value low_found high_found
        lindex [sizing::compare $corners $side [dict create value $value corner tt count 6 \
                    low $low_found high $high_found schematic 0] {}] 1
    }
} {0 0 1}

test sizing-4.3 {every corner of a table of values is compared} {
    set found {value 1.93 corner tt count 6 low 1.58 high 2.38 schematic 0}
    set values {}
    foreach corner $corners {
        dict with corner {
            dict set values $name [expr {0.97 * [sizing::f0_ghz $side $res $cap $temp]}]
        }
    }
    set good [sizing::compare $corners $side $found $values]
    dict set values fast_cold [expr {2.01 * [sizing::f0_ghz $side bcs bcs -40]}]
    set bad [sizing::compare $corners $side $found $values]
    list [llength [lindex $good 0]] [lindex $good 1] [lindex $bad 1]
} {6 1 0}

# The command

# The RC-CR cases predate the VGA rows, so they run against a configuration without them
set rccr_only [file join $cases sizing_rccr_only.toml]

test sizing-5.1 {a matching report passes} {
    lassign [run_sizing [case match] $rccr_only] code output
    list $code [regexp {sizing: PASS} $output] [regexp {\n  tt\s+typ\s+typ\s+27\s+2\.000\s+1\.930\s+0\.965} $output]
} {0 1 1}

test sizing-5.2 {just past the factor of 2 fails, just inside passes} {
    lmap name {past_high inside_high inside_low past_low} {
        lindex [run_sizing [case $name] $rccr_only] 0
    }
} {1 0 0 1}

test sizing-5.3 {a missing, garbled or figureless report fails} {
    lmap name {absent garbled no_figure no_corner} {
        lassign [run_sizing [case $name]] code output
        list $code [regexp {sizing: FAIL} $output]
    }
} {{1 1} {1 1} {1 1} {1 1}}

test sizing-5.4 {the table of values beside the report is used} -setup {
    set folder [makeDirectory sizing_run]
    file mkdir [file join $folder spec]
    file copy -force [case match] [file join $folder report.json]
    set table [file join $folder spec values.csv]
    proc write_table {path fast_cold} {
        set channel [open $path w]
        puts $channel "row,where,value,unit,netlist"
        foreach {where value} [list tt 1.93 slow_hot 1.58 fast_cold $fast_cold \
                                   rc_high_fast 1.61 fast_hot_low 2.33 rc_low_slow 2.37] {
            puts $channel "rccr_f0,$where,$value,GHz,layout"
        }
        puts $channel "rccr_phase_error,tt,0.12,deg,layout"
        close $channel
    }
} -body {
    write_table $table 2.38
    lassign [run_sizing [file join $folder report.json] $rccr_only] good output
    set shown [regexp {\n  fast_cold\s+bcs\s+bcs\s+-40\s+2\.476\s+2\.380} $output]
    write_table $table [expr {2.01 * [sizing::f0_ghz $side bcs bcs -40]}]
    lassign [run_sizing [file join $folder report.json] $rccr_only] bad
    list $good $shown $bad
} -cleanup {
    removeDirectory sizing_run
} -result {0 1 1}

# VGA: the in-process tests hold the drawn design, at which the fixtures were written
foreach {name value} {
    tail_ma 0.72 mirror_ratio 4 degeneration_width 4.0 degeneration_length 2.2 degeneration_strips 2
    load_width 2.0 load_length 4.5 load_strips 2 neutral_side 2.0 bias_v 1.4 control_drop 0.45
    pair_instances 2 quad_instances 2 wiring_ff 37.4 emitter_wiring_ohm 34.4 load_wiring_ohm 61.5
    input_peak_mv 122.0
} {
    set ::sizing::vga::$name $value
}
set predicted {}
foreach corner $corners {
    dict set predicted [dict get $corner name] [sizing::vga::predict $corner]
}
set vga_config [file join $cases sizing_vga.toml]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

# A deck of sizing/ run by ngspice beside the kit's .spiceinit, with text replaced by edits
proc run_deck {deck name {edits {}}} {
    set folder [file join $::scratch-decks $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join [file dirname $::here] sizing $deck]]
    set text [string map $edits [read $channel]]
    close $channel
    set channel [open [file join $folder $deck] w]
    puts -nonewline $channel $text
    close $channel
    # Notes on stderr can land inside a line of stdout, so they go to a file of their own
    set previous [pwd]
    cd $folder
    catch {exec ngspice -b $deck 2> ngspice.err} output
    cd $previous
    return $output
}

# Lines "WORD field ..." of a run with all their fields
proc lines_of {output word count} {
    set lines {}
    foreach line [regexp -all -inline -line "^$word \[^\\n\]*" $output] {
        if {[llength $line] == $count + 1} {
            lappend lines [lrange $line 1 end]
        }
    }
    return $lines
}

# A run folder holding a report and its table of values
proc run_folder {name report {table ""}} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder spec]
    file copy -force [file join $::cases $report] [file join $folder report.json]
    if {$table ne ""} {
        file copy -force [file join $::cases $table] [file join $folder spec values.csv]
    }
    return [file join $folder report.json]
}

# Follower lines of a device run, and how many differ from the table in vga.tcl
proc follower_lines {output hbt} {
    set stale 0
    foreach line [lines_of $output follower 3] {
        lassign $line temp input_ff input_us
        lassign [dict get $::sizing::vga::follower $hbt $temp] recorded_ff recorded_us
        if {abs($recorded_ff - $input_ff) > 1e-3 || abs($recorded_us - $input_us) > 1e-2} {
            incr stale
        }
    }
    return [list [llength [lines_of $output follower 3]] $stale]
}

proc last_line {output} {
    return [lindex [split [string trim $output] \n] end]
}

# Corners whose picked value holds, in the order of the limits
proc holds {figure pairs} {
    set scale [dict get $::sizing::vga::figures $figure scale]
    return [lmap pair [lrange $pairs 0 5] {
        lassign $pair name expected simulated
        sizing::held $simulated $expected $scale
    }]
}

set rccr_only [makeFile {
[[spec]]
name = "rccr_f0"
figure = "rccr.rccr_f0_ghz"
stretch = true
} sizing_rccr_only.toml]

# npn13G2, rppd and sink models of the VGA

test sizing-6.1 {the VBE fit meets every trial point within 1 mV} {
    lmap point $::sizing::trial_vbe {
        lassign $point temp current value
        expr {abs([sizing::vbe $current $temp] - $value) < 1e-3}
    }
} {1 1 1 1 1 1 1 1 1}

test sizing-6.2 {the kit's VBE falls about 1 mV per kelvin at 0.1 mA} {
    set slope [expr {([sizing::vbe 0.1 125] - [sizing::vbe 0.1 -40]) / 165.0 * 1e3}]
    expr {$slope > -1.1 && $slope < -0.9}
} 1

test sizing-6.3 {the hbt corners move VBE by their is and re factors} {
    set typical [sizing::vbe 0.1 27]
    list [format %.1f [expr {1e3 * ([sizing::vbe 0.1 27 bcs] - $typical)}]] \
        [format %.1f [expr {1e3 * ([sizing::vbe 0.1 27 wcs] - $typical)}]]
} {-6.9 8.8}

test sizing-6.4 {the sink ratio is read from its table and held at the ends} {
    list [sizing::sink_ratio 0.5 27] [sizing::sink_ratio 0.2 27] [sizing::sink_ratio 1.5 125] \
        [expr {abs([sizing::sink_ratio 0.4 76] - (0.933766 + 0.916682) / 2.0) < 1e-6}]
} {0.955158 0.889621 0.998244 1}

test sizing-6.5 {the drawn strips give Re and RL, and the strip values give back the drawn lengths} {
    set typical [sizing::vga::resistors typ 27]
    list [sizing::rppd_length 160.0 4.0] [sizing::rppd_length 616.5 2.0] \
        [near [dict get $typical re_strips] 80.0] [near [dict get $typical rl_strips] 1233.0] \
        [near [dict get $typical re] [expr {80.0 + 34.4}]] [near [dict get $typical rl] [expr {1233.0 + 61.5}]]
} {2.200 4.500 1 1 1 1}

# VGA model

test sizing-7.1 {exp(Vc/VT) gives 0.336 dB/mV at 27 C and 0.253 dB/mV at 125 C} {
    list [format %.3f [sizing::vga::ideal_slope 27]] [format %.3f [sizing::vga::ideal_slope 125]]
} {0.336 0.253}

test sizing-7.2 {the model's slope is positive and below exp(Vc/VT) at every corner} {
    lmap corner $corners {
        set slope [dict get $predicted [dict get $corner name] slope]
        expr {$slope > 0.0 && $slope < [sizing::vga::ideal_slope [dict get $corner temp]]}
    }
} {1 1 1 1 1 1}

test sizing-7.3 {the ratio is odd in the control and reaches 12 dB at the solved control} {
    set vc [sizing::vga::control 12.0 27]
    list [format %.3f [sizing::vga::ratio_db $vc 27]] [format %.3f [sizing::vga::ratio_db [expr {-$vc}] 27]] \
        [expr {$vc > 0.040 && $vc < 0.048}]
} {12.000 -12.000 1}

test sizing-7.4 {the dump VCE ignores VDD, and the input pair's VCE follows it volt for volt} {
    set low [sizing::vga::point 2.375 0.0 27]
    set high [sizing::vga::point 2.625 0.0 27]
    list [format %.4f [expr {[dict get $high vce_dump] - [dict get $low vce_dump]}]] \
        [format %.4f [expr {[dict get $high vce_in] - [dict get $low vce_in]}]]
} {0.0000 0.2500}

test sizing-7.5 {the low-frequency gain is the steered share of RL over re + Re} {
    set here [sizing::vga::point 2.5 0.0 27]
    set rl [dict get [sizing::vga::resistors typ 27] rl]
    list [format %.3f [dict get $here share]] \
        [near [dict get $here gain_lf_db] [expr {20.0 * log10(0.5 * $rl / [dict get $here re_total])}] 1e-6]
} {0.500 1}

test sizing-7.6 {the drawn design keeps every VCE under 1.5 V at every corner and supply} {
    set largest 0.0
    foreach corner $corners {
        set largest [expr {max($largest, [dict get $predicted [dict get $corner name] vce_max])}]
    }
    foreach vdd {2.375 2.625} {
        foreach temp {-40 27 125} {
            foreach {name vc} [sizing::vga::settings $temp] {
                set here [sizing::vga::point $vdd $vc $temp]
                set largest [expr {max($largest, [dict get $here vce_in], [dict get $here vce_out], [dict get $here vce_dump])}]
            }
        }
    }
    expr {$largest > 1.2 && $largest < 1.5}
} 1

# Study decks, against the model

test sizing-8.1 {the study deck prints nine operating points and five gains} -body {
    set study_output [run_deck vga_study.sp study]
    list [llength [lines_of $study_output op 14]] [llength [lines_of $study_output ac 5]]
} -result {9 5}

test sizing-8.2 {the study figures recorded in vga.tcl are those of the deck} -body {
    set found {}
    foreach line [lines_of $study_output op 14] {
        dict set found [lrange $line 0 1] [lrange $line 2 end]
    }
    set gains {}
    foreach line [lines_of $study_output ac 5] {
        dict set gains [lindex $line 0] [lrange $line 1 end]
    }
    dict set found {2.5 0} [dict merge [dict get $found {2.5 0}] [dict get $gains 0]]
    set stale {}
    foreach {setting figures} $::sizing::vga::study {
        foreach {key value} $figures {
            if {abs([dict get $found $setting $key] - $value) > 1e-5} {
                lappend stale "$setting $key"
            }
        }
    }
    set control $::sizing::vga::study_control_mv
    set slope [expr {([dict get $gains 0.5 gain_db] - [dict get $gains -0.5 gain_db]) / 0.5}]
    set range [expr {[dict get $gains $control gain_db] - [dict get $gains -$control gain_db]}]
    list $stale [expr {abs($slope - $::sizing::vga::study_slope) < 1e-4}] \
        [expr {abs($range - $::sizing::vga::study_range_db) < 1e-4}]
} -result {{} 1 1}

test sizing-8.3 {the model's operating point is within 5 mV of the deck's and its tail within 1 percent} -body {
    set misses {}
    foreach line [lines_of $study_output op 14] {
        lassign $line vdd control
        set here [sizing::vga::point $vdd [expr {$control * 1e-3}] 27]
        foreach {key value} [lrange $line 2 end] {
            set tolerance [expr {$key eq "tail_ma" ? 0.01 * $value : 0.005}]
            if {abs([dict get $here $key] - $value) > $tolerance} {
                lappend misses "$vdd $control $key"
            }
        }
    }
    set misses
} -result {}

test sizing-8.4 {the model's gain is within 0.5 dB of the deck's at 10 MHz and 3 GHz} -body {
    set here [sizing::vga::point 2.5 0.0 27]
    set deck [lrange [lindex [lsearch -inline -index 0 -all [lines_of $study_output ac 5] 0] 0] 1 end]
    list [expr {abs([dict get $here gain_lf_db] - [dict get $deck gain_lf_db]) < 0.5}] \
        [expr {abs([dict get $here gain_db] - [dict get $deck gain_db]) < 0.5}]
} -result {1 1}

test sizing-8.5 {raising vctl_p raises the deck's gain, and the model's slope is within 10 percent of it} -body {
    set gains {}
    foreach line [lines_of $study_output ac 5] {
        dict set gains [lindex $line 0] [dict get [lrange $line 1 end] gain_db]
    }
    set slope [expr {([dict get $gains 0.5] - [dict get $gains -0.5]) / 0.5}]
    set control $::sizing::vga::study_control_mv
    set range [expr {[dict get $gains $control] - [dict get $gains -$control]}]
    list [expr {$slope > 0.0}] [expr {abs([sizing::vga::slope 27] / $slope - 1.0) < 0.1}] \
        [expr {abs($range - [sizing::vga::ratio_db [expr {$control * 1e-3}] 27]) < 0.5}]
} -result {1 1 1}

test sizing-8.6 {the device deck gives the recorded fit, thermal term, sink table and follower input} -body {
    set output [run_deck vga_devices.sp devices]
    set worst 0.0
    set points {}
    foreach line [lines_of $output npn 5] {
        lassign $line temp current value isothermal
        set worst [expr {max($worst, abs([sizing::vbe [expr {$current * 1e3}] $temp] - $value))}]
        if {$temp == 27} {
            dict set points $current [expr {$isothermal - $value}]
        }
    }
    set thermal [expr {([dict get $points 220e-6] - [dict get $points 150e-6]) / 70e-6}]
    set stale 0
    foreach line [lines_of $output sink 3] {
        lassign $line temp drain ratio
        if {abs([sizing::interpolate [dict get $::sizing::sink_ratio $temp] $drain] - $ratio) > 1e-5} {
            incr stale
        }
    }
    list [llength [lines_of $output npn 5]] [expr {$worst < 1e-3}] \
        [expr {abs($thermal - $::sizing::npn_thermal_ohm) < 1.0}] [llength [lines_of $output sink 3]] $stale \
        {*}[follower_lines $output typ]
} -result {27 1 1 30 0 3 0}

test sizing-8.7 {the hbt corner factors reproduce the bcs and wcs runs within 1.5 mV, and their follower input is recorded} -body {
    lmap hbt {bcs wcs} {
        set output [run_deck vga_devices.sp devices_$hbt [list hbt_typ hbt_$hbt]]
        set worst 0.0
        foreach line [lines_of $output npn 5] {
            lassign $line temp current value
            set worst [expr {max($worst, abs([sizing::vbe [expr {$current * 1e3}] $temp $hbt] - $value))}]
        }
        list [llength [lines_of $output npn 5]] [expr {$worst < 1.5e-3}] {*}[follower_lines $output $hbt]
    }
} -result {{27 1 3 0} {27 1 3 0}}

test sizing-8.8 {the study deck lumps the same wiring as the model} {
    set channel [open [file join [file dirname $here] sizing vga_study.sp]]
    regexp -line {^\.param wiring=(\S+)f coupling=(\S+)f emitter_wiring=(\S+) load_wiring=(\S+)$} [read $channel] \
        -> wiring coupling emitter load
    close $channel
    list [expr {abs($wiring + $coupling - $::sizing::vga::wiring_ff) < 1e-9}] \
        [expr {$emitter == $::sizing::vga::emitter_wiring_ohm}] [expr {$load == $::sizing::vga::load_wiring_ohm}]
} {1 1 1}

# Reading and comparing the VGA figures

test sizing-9.1 {a VGA figure is read from its schematic item or from an extracted note} {
    set schematic [sizing::read_report [case vga_match] vga_vce_max]
    set extracted [sizing::read_report [case vga_edges] vga_gain]
    list [dict get $schematic corner] [dict get $schematic schematic] [dict get $schematic count] \
        [dict get $extracted corner] [dict get $extracted schematic] [dict get $extracted value]
} {fast_cold 1 6 tt 0 11.0228}

test sizing-9.2 {VGA rows are found by the whole figure, never by another bench's figure} -setup {
    set config [makeFile {
[[spec]]
name = "detector_gain"
figure = "detector.gain_db"
stretch = true

[[spec]]
name = "vga_gain_mc"
figure = "vga.gain_db"
samples = 40

[[spec]]
name = "vga_gain_3ghz"
figure = "vga.gain_db"
stretch = true
} sizing_vga_rows.toml]
} -body {
    list [sizing::row_for_figure $config vga.gain_db ""] [sizing::row_for_figure $config vga.vce_max_v ""] \
        [sizing::row_for_figure $config gain_db ""]
} -cleanup {
    removeFile sizing_vga_rows.toml
} -result {vga_gain_3ghz {} detector_gain}

test sizing-9.3 {every VGA figure holds just inside the factor of 2 and fails just past it} {
    lmap {figure row} {vga.gain_db vga_gain vga.ratio_slope_db_mv vga_ratio_slope vga.vce_max_v vga_vce_max} {
        set found [sizing::read_report [case vga_edges] $row]
        set values [sizing::read_values [file join $cases sizing_vga_edges.csv] $row]
        lassign [sizing::vga::compare $corners $figure $found $values] pairs held
        list [holds $figure $pairs] $held
    }
} {{{1 0 1 0 1 1} 0} {{1 0 1 0 1 1} 0} {{1 0 1 0 1 1} 0}}

test sizing-9.4 {the edge fixtures straddle the factor of 2} {
    lmap {key row} {gain_db vga_gain slope vga_ratio_slope vce_max vga_vce_max} {
        set values [sizing::read_values [file join $cases sizing_vga_edges.csv] $row]
        lmap name {tt slow_hot fast_cold rc_high_fast} {
            set simulated [dict get $values $name]
            set expected [dict get $predicted $name $key]
            format %.2f [expr {$key eq "gain_db" ? pow(10.0, ($simulated - $expected) / 20.0) : $simulated / $expected}]
        }
    }
} {{1.99 2.01 0.51 0.49} {1.99 2.01 0.51 0.49} {1.99 2.01 0.51 0.49}}

test sizing-9.5 {a slope of the wrong sign fails, whether in the figure or in the table} {
    set figure vga.ratio_slope_db_mv
    set found [sizing::read_report [case vga_wrong_sign] vga_ratio_slope]
    set alone [sizing::vga::compare $corners $figure $found {}]
    set found [sizing::read_report [case vga_match] vga_ratio_slope]
    set values [sizing::read_values [file join $cases sizing_vga_wrong_sign.csv] vga_ratio_slope]
    set table [sizing::vga::compare $corners $figure $found $values]
    set good [sizing::read_values [file join $cases sizing_vga_match.csv] vga_ratio_slope]
    list [dict get $found value] [lindex $alone 1] [holds $figure [lindex $table 0]] [lindex $table 1] \
        [lindex [sizing::vga::compare $corners $figure $found $good] 1]
} {0.26122 0 {1 1 0 1 1 1} 0 1}

test sizing-9.6 {two values at a corner decide the same in either order} {
    lmap {figure row} {vga.gain_db vga_gain vga.ratio_slope_db_mv vga_ratio_slope vga.vce_max_v vga_vce_max} {
        lmap order {ab ba} {
            set values [sizing::read_values [file join $cases sizing_vga_order_$order.csv] $row]
            set found [dict create value [lindex [dict get $values tt] 0] corner tt count 7 low 0 high 0 schematic 0]
            lassign [sizing::vga::compare $corners $figure $found $values] pairs held
            list [format %.4g [lindex $pairs 0 2]] $held
        }
    }
} {{{11.35 0} {11.35 0}} {{0.1199 0} {0.1199 0}} {{1.261 1} {1.261 1}}}

test sizing-9.7 {a garbled VGA figure or table value fails} -body {
    list [catch {sizing::read_report [case vga_garbled] vga_ratio_slope} first] $first \
        [catch {sizing::read_values [file join $cases sizing_vga_garbled.csv] vga_gain} second] $second
} -match glob -result {1 {*spec.vga_ratio_slope is '0.266551 dB/mV', not a number} 1 {*vga_gain at fast_cold is '6.9.3'}}

test sizing-9.8 {a VGA figure at an unknown corner fails} -body {
    sizing::vga::compare $corners vga.gain_db {value 6.4 corner ss_cold count 1 low 6.4 high 6.4 schematic 0} {}
} -returnCodes error -match glob -result {*ss_cold, which is no corner*}

# The command with VGA figures

test sizing-10.1 {a matching VGA report, with its rows in the configuration, leaves only the buffer, the detector and the loop open} -body {
    set report [run_folder sizing_vga_run sizing_vga_match.json sizing_vga_match.csv]
    lassign [run_sizing $report $vga_config] code output
    list $code [last_line $output] [regexp {\n  tt\s+2\.5\s+typ\s+typ\s+27\s+5\.\d+\s+4\.\d+\s+-0\.150} $output] \
        [regexp {row vga_vce_max \(schematic, not extracted\)} $output]
} -cleanup {
    removeDirectory sizing_vga_run
} -result {0 {sizing: OPEN: nothing failed, but the report has no Output buffer figures, so the Output buffer model is unchecked; the report has no Detector figures, so the Detector model is unchecked; the report has no Loop figures, so the Loop model is unchecked} 1 1}

test sizing-10.2 {a report without VGA figures or rows is open, never a pass} {
    lassign [run_sizing [case match] $rccr_only] code output
    list $code [last_line $output] [regexp {no VGA figures} $output] [regexp {every simulated figure} $output]
} {0 {sizing: OPEN: nothing failed, but the report has no VGA figures, so the VGA model is unchecked; the report has no Output buffer figures, so the Output buffer model is unchecked; the report has no Detector figures, so the Detector model is unchecked; the report has no Loop figures, so the Loop model is unchecked} 1 0}

test sizing-10.3 {once its row is in the configuration, a missing VGA figure fails} {
    lassign [run_sizing [case match] $vga_config] none none_output
    lassign [run_sizing [case vga_missing] $vga_config] one one_output
    lassign [run_sizing [case vga_missing] $rccr_only] open open_output
    list $none [regexp {has no figure spec\.vga_gain} $none_output] \
        $one [regexp {has no figure spec\.vga_vce_max} $one_output] \
        $open [last_line $open_output]
} {1 1 1 1 0 {sizing: OPEN: nothing failed, but the report has no vga.vce_max_v, so that part is unchecked; the report has no Output buffer figures, so the Output buffer model is unchecked; the report has no Detector figures, so the Detector model is unchecked; the report has no Loop figures, so the Loop model is unchecked}}

test sizing-10.4 {a slope of the wrong sign fails the command} -body {
    lassign [run_sizing [case vga_wrong_sign] $vga_config] alone alone_output
    set report [run_folder sizing_vga_sign sizing_vga_match.json sizing_vga_wrong_sign.csv]
    lassign [run_sizing $report $vga_config] table table_output
    list $alone [regexp {opposite sign} $alone_output] $table \
        [regexp {\n  fast_cold\s+2\.625\s+bcs\s+bcs\s+-40\s+0\.344\s+-0\.337\s+-0\.980  opposite sign} $table_output]
} -cleanup {
    removeDirectory sizing_vga_sign
} -result {1 1 1 1}

test sizing-10.5 {a garbled VGA figure or table value fails the command} -body {
    lassign [run_sizing [case vga_garbled] $vga_config] figure
    set report [run_folder sizing_vga_garbled sizing_vga_match.json sizing_vga_garbled.csv]
    lassign [run_sizing $report $vga_config] table table_output
    list $figure $table [regexp {sizing: FAIL: .*'6\.9\.3'} $table_output]
} -cleanup {
    removeDirectory sizing_vga_garbled
} -result {1 1 1}

test sizing-10.6 {the VGA stack is printed at 2.375 V and 2.625 V, with the study deck beside the model} {
    lassign [run_sizing [case match] $rccr_only] code output
    list [regexp {VGA stack voltages \(V\)[^\n]*\n\s+2\.375 V\s+2\.625 V} $output] \
        [regexp {\n  quad dump VCE, centre(\s+\d\.\d{3}){6}\n} $output] \
        [regexp {\n  gain at 3 GHz \(dB\)\s+2\.5\s+0\s+\d\.\d{3}\s+\d\.\d{3}} $output] \
        [regexp {\n  ratio slope \(dB/mV\)\s+2\.5\s+\+-0\.5} $output]
} {1 1 1 1}

test sizing-10.7 {a missing configuration fails, and three arguments are a usage error} {
    list [lindex [run_sizing [case match] [file join $cases absent.toml]] 0] \
        [lindex [run_sizing [case match] $rccr_only extra] 0]
} {1 2}

# Output buffer model

test sizing-11.1 {the loop gain is gm Rc alpha from the device table, the drawn strips and caps} {
    set here [sizing::outbuf::loop 27.0 typ typ]
    lassign [sizing::outbuf::sink_at 27.0] standing gm gate
    set gate [expr {$gate + $::sizing::outbuf::gate_wiring_ff}]
    set rc [expr {[sizing::rppd_ohm 2.0 6.0 typ 27.0] / 2.0}]
    set ck [sizing::unit_ff 10.5 typ 27.0]
    set corner [expr {$gm / 4e3 / (2 * acos(-1) * ($ck + $gate) * 1e-15)}]
    set expected [expr {$gm * 1e-3 * $rc * $ck / ($ck + $gate) / hypot(1.0, $corner / 3e9)}]
    list [near [dict get $here loop_gain] $expected 1e-9] [near [dict get $here corner_mhz] [expr {$corner / 1e6}] 1e-9]
} {1 1}

test sizing-11.2 {the follower carries C omega V over 1 + T, and its least current is the standing current less that} -setup {
    set saved $::sizing::outbuf::swings
    set ::sizing::outbuf::swings {tt 400.0}
} -body {
    set corner [lindex $corners 0]
    set here [sizing::outbuf::loop 27.0 typ typ]
    set load [expr {2 * acos(-1) * 3e9 * 589e-15 * 0.1 * 1e3}]
    set expected [expr {[dict get $here standing_ma] - $load / (1 + [dict get $here loop_gain])}]
    set predicted [sizing::outbuf::predict $corner]
    list [near [dict get $predicted min_current] $expected 1e-9] \
        [near [dict get $predicted carried] [expr {$load / (1 + [dict get $here loop_gain])}] 1e-9]
} -cleanup {
    set ::sizing::outbuf::swings $saved
} -result {1 1}

test sizing-11.3 {C omega V of 250 mVpp into 589 fF at 3 GHz is 0.694 mA} {
    format %.3f [sizing::outbuf::load_ma 250.0]
} 0.694

test sizing-11.4 {the supply current is four followers with their references} {
    set here [sizing::outbuf::loop 27.0 typ typ]
    near [dict get [sizing::outbuf::predict [lindex $corners 0]] idd] \
        [expr {4 * ([dict get $here standing_ma] + $::sizing::outbuf::reference_ma)}] 1e-9
} 1

test sizing-11.5 {a corner without a 3 GHz swing has no least-current prediction, which fails as a sizing error} -setup {
    set saved $::sizing::outbuf::swings
    set ::sizing::outbuf::swings {}
} -body {
    list [catch {sizing::predicted ::sizing::outbuf carried [lindex $corners 0]} message options] \
        [lindex [dict get $options -errorcode] 0]
} -cleanup {
    set ::sizing::outbuf::swings $saved
} -result {1 SIZING}

proc swing_folder {name lines} {
    set folder [makeDirectory $name]
    file mkdir [file join $folder spec]
    set channel [open [file join $folder spec values.csv] w]
    puts $channel "row,where,value,unit,netlist"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
    set channel [open [file join $folder report.json] w]
    puts $channel "{\"figures\": {\"spec.outbuf_swing_3ghz\": 300.0}, \"checks\": {\"spec\": {\"notes\": \[\"stretch row outbuf_swing_3ghz, measured: 300 mVpp (no limit) at tt; 2 values from 300 to 400\"\], \"items\": \[\]}}}"
    close $channel
    return $folder
}

test sizing-11.6 {the largest of a corner's swings is taken, in either order} -body {
    set found {}
    foreach {name first second} {swing_ab 300.0 400.0 swing_ba 400.0 300.0} {
        set folder [swing_folder $name [list "outbuf_swing_3ghz,tt,$first,mVpp,layout" "outbuf_swing_3ghz,tt,$second,mVpp,layout"]]
        sizing::outbuf::prepare [file join $folder none.toml] [file join $folder report.json] [file join $folder spec values.csv]
        lappend found [dict get $::sizing::outbuf::swings tt]
        removeDirectory $name
    }
    set found
} -cleanup {
    set ::sizing::outbuf::swings {}
} -result {400.0 400.0}

test sizing-11.7 {a garbled swing in the table fails} -body {
    set folder [swing_folder swing_garbled [list "outbuf_swing_3ghz,tt,abc,mVpp,layout"]]
    list [catch {sizing::outbuf::prepare [file join $folder none.toml] [file join $folder report.json] [file join $folder spec values.csv]} message] \
        [string match "*is 'abc'*" $message]
} -cleanup {
    removeDirectory swing_garbled
    set ::sizing::outbuf::swings {}
} -result {1 1}

# Detector model

test sizing-12.1 {at low frequency the preamp gain is RL over re + Re, from the drawn strips} {
    set here [sizing::detector::preamp 0.001 27.0 typ typ typ 2.5]
    set rl [expr {[sizing::rppd_ohm 1.0 17.53 typ 27.0] / 2}]
    set re [expr {[sizing::rppd_ohm 2.0 12.075 typ 27.0] / 2}]
    set pair [expr {[sizing::emitter_ohm [expr {0.45 / 4}] 27.0 typ] / 2}]
    list [near [dict get $here gain] [expr {$rl / ($re + $pair)}] 1e-4] [near [dict get $here full_scale] [expr {0.45e-3 * $rl}] 1e-9]
} {1 1}

test sizing-12.2 {the slope is 0.115 x half the preamp's differential swing through the coupling divider, the lower of 1 and 3 GHz} {
    set corner [lindex $corners 0]
    set low [dict get [sizing::detector::preamp 1.0 27.0 typ typ typ 2.5] gain]
    set high [dict get [sizing::detector::preamp 3.0 27.0 typ typ typ 2.5] gain]
    set coupling [sizing::unit_ff 12.0 typ 27.0]
    set expected [expr {1e3 * log(10) / 20 * min($low, $high) * 0.25 / 2 * $coupling / ($coupling + 28.5)}]
    list [near [dict get [sizing::detector::predict $corner] slope] $expected 1e-9] [expr {$high < $low}]
} {1 1}

test sizing-12.3 {CE across the emitters lifts the 3 GHz gain above that of the load pole alone} {
    set with [dict get [sizing::detector::preamp 3.0 27.0 typ typ typ 2.5] gain]
    set saved $::sizing::detector::peaking_side
    set ::sizing::detector::peaking_side 0.0
    set without [dict get [sizing::detector::preamp 3.0 27.0 typ typ typ 2.5] gain]
    set ::sizing::detector::peaking_side $saved
    expr {$with > $without}
} 1

test sizing-12.4 {the share of I x RL at the largest level is the 1 GHz differential peak over I x RL} {
    set low [sizing::detector::preamp 1.0 27.0 typ typ typ 2.5]
    set expected [expr {100 * [dict get $low gain] * 1.1 / 2 / [dict get $low full_scale]}]
    near [dict get [sizing::detector::predict [lindex $corners 0]] use] $expected 1e-9
} 1

# Loop model

test sizing-13.1 {the comparator's Gm is one over Re plus the pair's re, from the drawn strips} {
    set here [sizing::loop::comparator 27.0 typ typ]
    set tail [expr {0.4 * [sizing::loop::iptat 27.0] * 1e-6}]
    set re [expr {[sizing::emitter_ohm [expr {$tail * 1e3 / 2 / 12}] 27.0 typ] / 12}]
    set degeneration [expr {4 * [sizing::rppd_ohm 1.0 106.7 typ 27.0]}]
    list [near [dict get $here gm] [expr {1.0 / ($degeneration + $re)}] 1e-9] [near [dict get $here tail] $tail 1e-9]
} {1 1}

test sizing-13.0 {IPTAT is VT ln 4 over R2 through the copy, about 10 uA at tt, and proportional to T over R2} {
    set r2 [expr {2 * [sizing::rppd_ohm 1.0 6.5 typ 27.0]}]
    set hot [expr {2 * [sizing::rppd_ohm 1.0 6.5 typ 125.0]}]
    list [near [sizing::loop::iptat 27.0] [expr {1e6 * [sizing::thermal_v 27.0] * log(4) / $r2 * 4.12 / 4}] 1e-9] \
        [expr {abs([sizing::loop::iptat 27.0] - 10.0) < 1.0}] \
        [near [expr {[sizing::loop::iptat 125.0] / [sizing::loop::iptat 27.0]}] [expr {398.15 / 300.15 * $r2 / $hot}] 1e-9]
} {1 1 1}

test sizing-13.2 {tau is C over Gm, the detector slope, the control gain and the VGA slope} {
    set corner [lindex $corners 0]
    set here [sizing::loop::predict $corner]
    set gm [dict get [sizing::loop::comparator 27.0 typ typ] gm]
    set c [expr {9 * [sizing::unit_ff 25.0 typ 27.0] * 1e-15}]
    set detector [expr {[dict get [sizing::detector::predict $corner] slope] * 1e-3}]
    set swing [expr {2 * [sizing::loop::iptat 27.0] * 1e-6 * [sizing::rppd_ohm 1.0 11.0 typ 27.0]}]
    set gain [expr {$swing / (2 * [sizing::thermal_v 27.0])}]
    set vga [expr {[sizing::vga::slope 27.0] * 1e3}]
    near [dict get $here tau_ns] [expr {1e9 * $c / ($gm * $detector * $gain * $vga)}] 1e-9
} 1

test sizing-13.3 {the slew is the step's current inside the linear range and the tail past it} -setup {
    set saved $::sizing::loop::step_v
} -body {
    set corner [lindex $corners 0]
    set here [sizing::loop::comparator 27.0 typ typ]
    set c [sizing::loop::capacitance typ 27.0]
    set inside [dict get [sizing::loop::predict $corner] slew]
    set ::sizing::loop::step_v 2.0
    set past [dict get [sizing::loop::predict $corner] slew]
    list [near $inside [expr {0.3 * [dict get $here gm] / $c / 1e6}] 1e-9] [near $past [expr {[dict get $here tail] / $c / 1e6}] 1e-9]
} -cleanup {
    set ::sizing::loop::step_v $saved
} -result {1 1}

test sizing-13.4 {the PTAT control keeps the range above 12 dB at every corner, and it grows from 27 C to 125 C} {
    set tt [dict get [sizing::loop::predict [lindex $corners 0]] range]
    set hot [dict get [sizing::loop::predict [lindex $corners 1]] range]
    list [expr {[tcl::mathfunc::min {*}[lmap corner $corners {dict get [sizing::loop::predict $corner] range}]] > 12}] [expr {$hot > $tt}]
} {1 1}

test sizing-13.5 {a start past the linear range adds the slewing part at the tail current} -setup {
    set saved $::sizing::loop::start_db
} -body {
    set corner [lindex $corners 0]
    set here [sizing::loop::predict $corner]
    set linear [dict get $here linear_db]
    set ::sizing::loop::start_db [expr {$linear + 10.0}]
    set far [sizing::loop::predict $corner]
    set tau [expr {[dict get $here tau_ns] * 1e-9}]
    set rate [expr {[dict get $far linear_db] / $tau}]
    list [near [dict get $far slewing_ns] [expr {1e9 * 10.0 / $rate}] 1e-9] \
        [near [dict get $far settle_ns] [expr {[dict get $far slewing_ns] + 1e9 * $tau * log($linear / 0.2)}] 1e-9]
} -cleanup {
    set ::sizing::loop::start_db $saved
} -result {1 1}

test sizing-13.6 {a loop figure holds just inside the factor of 2 and fails just past it, in either order} {
    set corner [lindex $corners 0]
    set predicted [dict get [sizing::loop::predict $corner] slew]
    lmap values [list [list [expr {1.99 * $predicted}] $predicted] [list $predicted [expr {2.01 * $predicted}]] \
                     [list [expr {2.01 * $predicted}] $predicted] [list [expr {0.49 * $predicted}]]] {
        set found [dict create value [lindex $values 0] corner tt count 1 low 0 high 0 schematic 0]
        lindex [sizing::loop::compare [lrange $corners 0 0] loop.slew_v_us $found [dict create tt $values]] 1
    }
} {1 0 0 0}

test sizing-13.7 {a range of the wrong sign fails} {
    set found [dict create value -15.0 corner tt count 1 low 0 high 0 schematic 0]
    lindex [sizing::loop::compare [lrange $corners 0 0] loop.range_db $found {}] 1
} 0

removeFile sizing_rccr_only.toml

cleanupTests
file delete -force $scratch $scratch-decks
