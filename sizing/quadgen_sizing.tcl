# Hand sizing of quadgen, block by block (rccr.tcl, vga.tcl, outbuf.tcl, detector.tcl, loop.tcl), on
# the device models of kit.tcl. Each block's predictions are compared with the figures of a
# sign-off report, by default that of the last quadgen sign-off run, and a simulated figure more
# than a factor of 2 from its prediction fails. Sourcing the file defines the procedures only.

package require Tcl 8.6

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable blocks {::sizing::vga ::sizing::outbuf ::sizing::detector ::sizing::loop}
}

apply {{folder} {
    foreach part {kit report rccr vga outbuf detector loop} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]

# Catches the sizing's own errors as a message, and lets any other error through
proc sizing::attempt {script message_name} {
    upvar 1 $message_name message
    set code [catch {uplevel 1 $script} message options]
    if {$code == 1 && [lindex [dict get $options -errorcode] 0] ne "SIZING"} {
        return -options $options $message
    }
    return [expr {$code == 1}]
}

# Compares each figure of a block with its prediction; returns the failures and the absent figures
proc sizing::check_block {block config report table corners} {
    variable factor
    set failures {}
    set absent {}
    foreach {quantity how} [set ${block}::figures] {
        set row [row_for_figure $config $quantity ""]
        set required [expr {$row ne ""}]
        if {!$required} {
            set row [dict get $how row]
        }
        set code [catch {
            set found [read_report $report $row]
            set values [read_values $table $row]
            lassign [${block}::compare $corners $quantity $found $values] pairs held
            ${block}::print_pairs $corners $quantity $pairs $found $row
        } message options]
        if {$code == 1 && [dict get $options -errorcode] eq {SIZING MISSING} && !$required} {
            lappend absent $quantity
            continue
        }
        if {$code == 1 && [lindex [dict get $options -errorcode] 0] ne "SIZING"} {
            return -options $options $message
        }
        if {$code == 1} {
            lappend failures $message
            puts "sizing: FAIL: $message"
        } elseif {!$held} {
            lappend failures "a simulated [dict get $how label] differs from its prediction by more than a factor of [format %g $factor]"
            puts "sizing: FAIL: [lindex $failures end]"
        }
    }
    return [list $failures $absent]
}

proc sizing::main {argv} {
    variable root
    variable figure
    variable default_row
    variable factor
    variable blocks

    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh sizing/quadgen_sizing.tcl ?report.json? ?quadgen.toml?"
        return 2
    }
    set report [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff quadgen report.json]}]
    set config [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root signoff quadgen.toml]}]
    set limits [file join $root signoff quadgen.limits.toml]
    set table [file join [file dirname $report] spec values.csv]
    set bound [format %g $factor]

    if {![file isfile $config]} {
        puts "sizing: FAIL: no configuration at $config"
        return 1
    }
    if {[attempt {set corners [read_corners $limits]} message]} {
        puts "sizing: FAIL: $message"
        return 1
    }
    set failures {}
    set absent {}

    # RC-CR network
    if {[attempt {
        set side [unit_side]
        print_sizing $side
        set row [row_for_figure $config $figure $default_row]
        set found [read_report $report $row]
        set values [read_values $table $row]
        lassign [compare $corners $side $found $values] pairs held
        print_pairs $corners $pairs $found $report
    } message]} {
        lappend failures $message
        puts "sizing: FAIL: $message"
    } elseif {!$held} {
        lappend failures "a simulated f0 differs from its prediction by more than a factor of $bound"
        puts "sizing: FAIL: [lindex $failures end]"
    } else {
        puts "sizing: PASS: every simulated f0 is within a factor of $bound of its prediction"
    }
    puts ""

    # Blocks. A figure whose row the configuration lacks is absent, not failed, until the circuit
    # designer adds the row; from then on a missing figure fails.
    set unchecked {}
    foreach block $blocks {
        if {[info commands ${block}::prepare] ne "" && [attempt {${block}::prepare $config $report $table} message]} {
            lappend failures $message
            puts "sizing: FAIL: $message"
        }
        if {[attempt {${block}::print $corners} message]} {
            lappend failures $message
            puts "sizing: FAIL: $message"
        }
        lassign [check_block $block $config $report $table $corners] failed absent
        lappend failures {*}$failed
        set title [set ${block}::title]
        if {[llength $absent] == [dict size [set ${block}::figures]]} {
            puts "The report has no $title figures and $config has no row for them yet,"
            puts "so the $title model above is not checked against any simulation."
            lappend unchecked "the report has no $title figures, so the $title model is unchecked"
        } elseif {[llength $absent]} {
            puts "The report has no [join $absent {, }] and $config has no row for it yet,"
            puts "so that part of the $title model is not checked."
            lappend unchecked "the report has no [join $absent {, }], so that part is unchecked"
        }
        puts ""
    }
    set row [row_for_figure $config vga.phase_error_deg vga_phase_error]
    if {![catch {read_report $report $row} found]} {
        puts [format "VGA phase error, row %s: %g deg at %s (the hand model gives no prediction)" \
                  $row [dict get $found value] [dict get $found corner]]
        puts ""
    }

    if {[llength $failures]} {
        puts "sizing: FAIL: [llength $failures] of the comparisons failed, first: [lindex $failures 0]"
        return 1
    }
    if {[llength $unchecked]} {
        puts "sizing: OPEN: nothing failed, but [join $unchecked {; }]"
        return 0
    }
    puts "sizing: PASS: every simulated figure is within a factor of $bound of its prediction"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [sizing::main $argv]
}
