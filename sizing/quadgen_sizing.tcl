# Hand sizing of quadgen, block by block: the RC-CR network (rccr.tcl) on the device models of
# kit.tcl. Its predictions are compared with the figures of a sign-off report, by default that of
# the last quadgen sign-off run, and a simulated figure more than a factor of 2 from its prediction
# fails. Sourcing the file defines the procedures only.

package require Tcl 8.6

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

apply {{folder} {
    foreach part {kit report rccr} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]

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
