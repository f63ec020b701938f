# Tests of the rccr bench's measurements, on ideal stand-ins for the network
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set deck [file join [file dirname $here] build benches rccr_tb.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] rccr-bench-test-[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]

# Ideal arms: 1 kOhm and 79.577 fF, so f0 is 2.000 GHz
set arms {
EX x 0 LOP LON 1
R1 x i 1k
C1 i 0 79.577f
C2 x q 79.577f
R2 q 0 1k
}

# The bench deck with the kit's network replaced by an ideal one
proc run_bench {name outputs} {
    set channel [open $::deck]
    set text [read $channel]
    close $channel
    regsub -all -line {^\s*\.lib .*$} $text "" text
    if {![regsub {\n\.subckt rccr .*?\n\.ends\n} $text "\n" text]} {
        error "the bench deck holds no rccr subcircuit"
    }
    set stand_in ".subckt rccr LOP LON VB IP IN QP QN VSS\n$::arms\n$outputs\n.ends\n"
    regsub {\n\.end\s*$} $text "\n$stand_in.end\n" text

    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder bench.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(rccr_\w+)\s*=\s*(\S+)} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc outputs {i q} {
    return "EIP IP 0 $i 0 0.5\nEIN IN 0 $i 0 -0.5\nEQP QP 0 $q 0 0.5\nEQN QN 0 $q 0 -0.5"
}

proc degrees {radians} {
    return [expr {$radians * 180.0 / $::pi}]
}

test rccr-bench-deck {the bench deck is built} -body {
    file exists $deck
} -result 1

test rccr-bench-balanced {an exact network reads no phase error and f0 = 1/(2 pi R C)} -body {
    set figures [run_bench balanced [outputs i q]]
    list [expr {[dict get $figures rccr_phase_error_deg] < 1e-3}] \
        [expr {abs([dict get $figures rccr_f0_ghz] - 2.0) < 0.002}]
} -result {1 1}

test rccr-bench-worst-at-3g {a lag on Q grows with frequency, and the worst is taken at 3 GHz} -body {
    # atan(w tau) = 0.6 degrees at 3 GHz, 0.2 degrees at 1 GHz
    set tau [expr {tan(0.6 * $pi / 180) / (2 * $pi * 3e9)}]
    set arms_q "$arms\nEQ qb 0 q 0 1\nRQ qb qd 1k\nCQ qd 0 [expr {$tau / 1e3}]"
    set saved $arms
    set arms $arms_q
    set figures [run_bench lag [outputs i qd]]
    set arms $saved
    expr {abs([dict get $figures rccr_phase_error_deg] - 0.6) < 0.002}
} -result 1

test rccr-bench-worst-at-1g {an extra high-pass on I shrinks with frequency, and the worst is taken at 1 GHz} -body {
    # atan(1 / (w tau)) = 0.6 degrees at 1 GHz, 0.2 degrees at 3 GHz
    set tau [expr {1.0 / (tan(0.6 * $pi / 180) * 2 * $pi * 1e9)}]
    set saved $arms
    set arms "$arms\nEI ib 0 i 0 1\nCI ib id [expr {$tau / 1e3}]\nRI id 0 1k"
    set figures [run_bench lead [outputs id q]]
    set arms $saved
    expr {abs([dict get $figures rccr_phase_error_deg] - 0.6) < 0.002}
} -result 1

test rccr-bench-swapped {I and Q swapped reads 180 degrees} -body {
    set figures [run_bench swapped [outputs q i]]
    expr {abs([dict get $figures rccr_phase_error_deg] - 180.0) < 0.01}
} -result 1

test rccr-bench-flipped {one output pair inverted reads 180 degrees} -body {
    set figures [run_bench flipped "EIP IP 0 i 0 0.5\nEIN IN 0 i 0 -0.5\nEQP QP 0 q 0 -0.5\nEQN QN 0 q 0 0.5"]
    expr {abs([dict get $figures rccr_phase_error_deg] - 180.0) < 0.01}
} -result 1

test rccr-bench-no-quadrature {Q equal to I reads 90 degrees, and no f0 is printed} -body {
    set figures [run_bench same [outputs i i]]
    list [expr {abs([dict get $figures rccr_phase_error_deg] - 90.0) < 0.01}] \
        [expr {[dict exists $figures rccr_f0_ghz] && [string is double -strict [dict get $figures rccr_f0_ghz]]}]
} -result {1 0}

test rccr-bench-f0-high {I four times larger: the balance moves to 4 times f0, 8 GHz} -body {
    set figures [run_bench quarter "EIP IP 0 i 0 2\nEIN IN 0 i 0 -2\nEQP QP 0 q 0 0.5\nEQN QN 0 q 0 -0.5"]
    expr {abs([dict get $figures rccr_f0_ghz] - 8.0) < 0.01}
} -result 1

test rccr-bench-no-network {a stand-in with no outputs driven prints no figure} -body {
    set figures [run_bench open "RIP IP 0 1k\nRIN IN 0 1k\nRQP QP 0 1k\nRQN QN 0 1k"]
    set finite 0
    foreach key {rccr_phase_error_deg rccr_f0_ghz} {
        if {[dict exists $figures $key] && [string is double -strict [dict get $figures $key]]
                && [dict get $figures $key] < 1e30} {
            incr finite
        }
    }
    set finite
} -result 0

file delete -force $scratch
cleanupTests
