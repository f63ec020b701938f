# Runs script bodies in Magic for the carquad tests. Each body runs in a temp folder of its own,
# with carquad loaded and an empty cell t open, and the values it reports come back as a dict.

namespace eval magic_run {
    variable count 0
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

proc magic_run::run {body} {
    variable root
    variable rc
    variable base
    if {![info exists base]} {
        set temp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set base [file join $temp carquad-tests-[pid]]
        file mkdir $base
    }

    # Script
    set dir [file join $base run[incr ::magic_run::count]]
    file mkdir $dir
    set script [file join $dir run.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ [list [file join $root carquad]] @BODY@ $body] {
        lappend auto_path @ROOT@
        package require carquad
        proc report {name value} {puts stdout [list OUT $name $value]}
        proc save_cell {} {select top cell; save t}
        load t -silent
        if {[catch {
            @BODY@
        } message]} {
            report script_error $message
        }
        quit -noprompt
    }]
    close $channel

    # Magic run and reported values
    set here [pwd]
    cd $dir
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]
    cd $here
    set result [dict create]
    if {$status} {
        dict set result magic_error $output
    }
    foreach line [split $output \n] {
        if {[string match "OUT *" $line] && [llength $line] == 3} {
            dict set result [lindex $line 1] [lindex $line 2]
        }
    }
    dict set result dir $dir
    return $result
}

# Temp folders cleanup
proc magic_run::cleanup {} {
    variable base
    if {[info exists base]} {
        file delete -force $base
        unset base
    }
}

# Instances in the saved t.mag
proc magic_run::uses {dir} {
    set channel [open [file join $dir t.mag]]
    set text [read $channel]
    close $channel
    return [regexp -all -line {^use } $text]
}

# Paint layers in the saved t.mag
proc magic_run::layers {dir} {
    set channel [open [file join $dir t.mag]]
    set text [read $channel]
    close $channel
    set found {}
    foreach {- layer} [regexp -all -inline -line {^<< (\S+) >>$} $text] {
        if {$layer ni {end checkpaint labels properties}} {
            lappend found $layer
        }
    }
    return $found
}
