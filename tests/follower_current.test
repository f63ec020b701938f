# Tests of benches/follower_current.tcl on hand-made run folders
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] benches follower_current.tcl]
set cases [file join $here cases follower_current]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] follower-current-test-[pid]]
set devices {xqp1 xqp2 xqn1 xqn2 xqx}

# ASCII raw file of one transient: currents maps instance.device to a list of follower currents
# in A (the emitter current ie is written with the kit's sign, negative out of the emitter)
proc raw {path currents {points ""}} {
    set names [dict keys $currents]
    set count [llength [lindex [dict values $currents] 0]]
    if {$points eq ""} {
        set points $count
    }
    set text "Title: follower currents\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: $points\nVariables:\n\t0\ttime\ttime\n"
    set index 1
    foreach name $names {
        append text "\t$index\ti(@q.$name.qnpn13g2\[ie\])\tcurrent\n"
        incr index
    }
    append text "Values:\n"
    for {set point 0} {$point < $count} {incr point} {
        append text " $point\t[expr {$point * 1e-11}]\n"
        foreach name $names {
            append text "\t[expr {-[lindex [dict get $currents $name] $point]}]\n"
        }
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Currents of both buffers: each follower's two devices share its current in the ratio 0.7 to 0.3,
# with their minima at different points, and the device that is no follower carries -5 mA
proc buffers {minima} {
    set currents [dict create]
    foreach instance {xbi xbq} {
        foreach {side first second} {p xqp1 xqp2 n xqn1 xqn2} {
            set least [dict get $minima $instance.$side]
            dict set currents $instance.$first [list 7e-4 [expr {0.7 * $least}] 7e-4 7e-4]
            dict set currents $instance.$second [list 3e-4 3e-4 [expr {0.3 * $least}] 3e-4]
        }
        dict set currents $instance.xqx {-5e-3 -5e-3 -5e-3 -5e-3}
    }
    return $currents
}

proc minima {xbi_p xbi_n xbq_p xbq_n} {
    return [dict create xbi.p $xbi_p xbi.n $xbi_n xbq.p $xbq_p xbq.n $xbq_n]
}

# A run folder from the case files, with the given log and raw files
proc folder {name log raws} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    file copy [file join $::cases run.sp] [file join $::cases cells.spice] $path
    file copy [file join $::cases $log] [file join $path run.log]
    set index 1
    foreach currents $raws {
        raw [file join $path follower_$index] $currents
        incr index
    }
    return $path
}

proc run {path} {
    set status [catch {exec tclsh $::script $path 2>@1} output]
    return [list $status $output]
}

proc figure {result} {
    lassign $result status output
    if {$status || ![regexp -line {^min_current_ma = (\S+)$} $output -> value]} {
        error "no figure: $output"
    }
    return $value
}

test follower-current-one {the smallest sum of a follower's devices over the cycle, the other npn13G2 left out} -body {
    # Sums at the minima: 0.7 x 0.25 + 0.3 = 0.475 mA and 0.7 + 0.3 x 0.25 = 0.775 mA
    set path [folder one run_2.log [list [buffers [minima 1e-3 0.25e-3 1e-3 1e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    figure [run $path]
} -result 0.475

test follower-current-q-lower {a lower follower in the Q buffer is the one read} -body {
    set path [folder q-lower run_2.log [list [buffers [minima 0.5e-3 0.5e-3 0.4e-3 0.5e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    figure [run $path]
} -result 0.58

test follower-current-i-lower {a lower follower in the I buffer is the one read} -body {
    set path [folder i-lower run_2.log [list [buffers [minima 0.5e-3 0.4e-3 0.5e-3 0.5e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    figure [run $path]
} -result 0.58

test follower-current-second-file {the lower minimum in the second file is read} -body {
    set path [folder second run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]] [buffers [minima 1e-3 1e-3 1e-3 0.2e-3]]]]
    figure [run $path]
} -result 0.44

test follower-current-first-file {the lower minimum in the first file is read} -body {
    set path [folder first run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 0.2e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    figure [run $path]
} -result 0.44

test follower-current-cut-off {a follower that reverses prints a negative current} -body {
    set path [folder cut-off run_2.log [list [buffers [minima 1e-3 -0.5e-3 1e-3 1e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    figure [run $path]
} -result -0.05

proc swing {result} {
    lassign $result status output
    if {$status || ![regexp -line {^follower_swing_ma = (\S+)$} $output -> value]} {
        error "no figure: $output"
    }
    return $value
}

# Sums 1, 0.475, 0.775, 1 mA at equal steps have a trapezoid mean of 0.75 mA, 0.275 mA above
# the least; sums 1, 0.65, 0.85, 1 mA a mean of 0.8333 mA, 0.1833 mA above theirs
test follower-current-swing-i {the largest fall below the mean is read when it is the I buffer's} -body {
    set path [folder swing-i run_2.log [list [buffers [minima 0.25e-3 1e-3 1e-3 0.5e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    swing [run $path]
} -result 0.275

test follower-current-swing-q {the largest fall below the mean is read when it is the Q buffer's} -body {
    set path [folder swing-q run_2.log [list [buffers [minima 0.5e-3 1e-3 1e-3 0.25e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    swing [run $path]
} -result 0.275

test follower-current-none {a run without transients says so and prints no figure} -body {
    lassign [run [folder none run_0.log {}]] status output
    list $status [regexp {min_current_ma} $output]
} -result {0 0}

test follower-current-missing-file {a log that counts two files with one in the folder fails} -body {
    lindex [run [folder missing run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]] 0
} -result 1

test follower-current-no-count {a log without the count fails} -body {
    lindex [run [folder no-count run_none.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]] 0
} -result 1

test follower-current-garbled {a value that is no number fails} -body {
    set path [folder garbled run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    set channel [open [file join $path follower_2]]
    set text [read $channel]
    close $channel
    set channel [open [file join $path follower_2] w]
    puts -nonewline $channel [string map {-0.0007 abc} $text]
    close $channel
    lindex [run $path] 0
} -result 1

test follower-current-short {a file that holds fewer points than it says fails} -body {
    set path [folder short run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    raw [file join $path follower_2] [buffers [minima 1e-3 1e-3 1e-3 1e-3]] 5
    lindex [run $path] 0
} -result 1

test follower-current-no-device {a file without one follower's device current fails} -body {
    set path [folder no-device run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    raw [file join $path follower_2] [dict remove [buffers [minima 1e-3 1e-3 1e-3 1e-3]] xbq.xqn2]
    lindex [run $path] 0
} -result 1

test follower-current-no-follower {a buffer with no npn13G2 on OUTN fails} -body {
    set path [folder no-follower run_2.log [list [buffers [minima 1e-3 1e-3 1e-3 1e-3]] [buffers [minima 1e-3 1e-3 1e-3 1e-3]]]]
    set channel [open [file join $path cells.spice]]
    set text [read $channel]
    close $channel
    set channel [open [file join $path cells.spice] w]
    puts -nonewline $channel [string map {"INN OUTN__1 " "INN GN " "INN OUTN " "INN GN "} $text]
    close $channel
    lindex [run $path] 0
} -result 1

file delete -force $scratch
cleanupTests
