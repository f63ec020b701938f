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

test sizing-5.1 {a matching report passes} {
    lassign [run_sizing [case match]] code output
    list $code [regexp {sizing: PASS} $output] [regexp {\n  tt\s+typ\s+typ\s+27\s+2\.000\s+1\.930\s+0\.965} $output]
} {0 1 1}

test sizing-5.2 {just past the factor of 2 fails, just inside passes} {
    lmap name {past_high inside_high inside_low past_low} {
        lindex [run_sizing [case $name]] 0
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
    lassign [run_sizing [file join $folder report.json]] good output
    set shown [regexp {\n  fast_cold\s+bcs\s+bcs\s+-40\s+2\.476\s+2\.380} $output]
    write_table $table [expr {2.01 * [sizing::f0_ghz $side bcs bcs -40]}]
    lassign [run_sizing [file join $folder report.json]] bad
    list $good $shown $bad
} -cleanup {
    removeDirectory sizing_run
} -result {0 1 1}

cleanupTests
file delete -force $scratch
