# Tests of the bias bench's measurements, on an ideal reference that settles exponentially
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
set deck [file join [file dirname $here] build benches bias_tb.spice]
set names {startup_us iref_ua vb_v idd_ma}

# Reference: a state s that moves towards 1 with time constant tau once VDD is above 2 V, 0 for
# a cell that never starts. tau is an expression, so that it can differ after 100 us (the slow
# ramp only). ready is VDD once s is above the level given.
proc bias {args} {
    set o [dict merge {tau 0.5u target "u(V(VDD) - 2.0)" ready 0.8 extra ""} $args]
    dict with o {}
    set lines [list "BS s VSS I = -(($target) - V(s)) / ($tau)" "CS s VSS 1"]
    foreach {port value} {IVGAI 180u IVGAQ 180u IBUFIP 175u IBUFIN 175u IBUFQP 175u IBUFQN 175u IDETI 100u IDETQ 100u IPTAT 10u} {
        lappend lines "B$port VDD $port I = $value * V(s)"
    }
    lappend lines "BISINK ISINK VSS I = 40u * V(s)" "BVB VB VSS V = 1.4 * V(s)" \
        "BREADY ready VSS V = V(VDD) * u(V(s) - $ready)" $extra
    return [join $lines \n]
}

# The bench's diode loads, as resistors
set load ".subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1\nR1 d s 5k\n.ends"

proc run_bench {name args} {
    set text [bench::deck $::deck bias ".param vdd=2.5\n$::load" \
        ".subckt bias IVGAI IVGAQ IBUFIP IBUFIN IBUFQP IBUFQN IDETI IDETQ IPTAT ISINK VB ready VDD VSS\n[bias {*}$args]\n.ends"]
    return [bench::run bias-$name $text]
}

# Within 5 % at ln(20) tau after VDD passes 2.0 V, which is 0.8 of the way up the ramp
proc settle {tau ramp} {
    return [expr {1e6 * max(log(20) * $tau - 0.2 * $ramp, 0)}]
}

test bias-bench-fast {the 1 us ramp settles 3 tau after VDD passes 2 V} -body {
    set output [run_bench fast]
    list [bench::near [bench::figure $output startup_us] [settle 0.5e-6 1e-6] 0.01] \
        [bench::near [bench::figure $output iref_ua] 180 1e-3] [bench::near [bench::figure $output vb_v] 1.4 1e-4]
} -result {1 1 1}

test bias-bench-slow-worse {the slow ramp counts when it is the later one} -body {
    set output [run_bench slow-worse tau "0.5u + 0.3u * u(time - 100e-6)" \
        target "u(V(VDD) - 2.0) * (u(100e-6 - time) + u(time - 1.0001e-3))"]
    bench::near [bench::figure $output startup_us] [expr {1e6 * (log(20) * 0.8e-6 + 0.1e-6)}] 0.01
} -result 1

test bias-bench-fast-worse {the fast ramp counts when it is the later one} -body {
    set output [run_bench fast-worse tau "0.6u * (1 - 0.9 * u(time - 100e-6))"]
    bench::near [bench::figure $output startup_us] [settle 0.6e-6 1e-6] 0.01
} -result 1

test bias-bench-limit {start-up times either side of 1 us read on their side} -body {
    list [expr {[bench::figure [run_bench under tau 0.396u] startup_us] < 1}] \
        [expr {[bench::figure [run_bench over tau 0.404u] startup_us] > 1}]
} -result {1 1}

test bias-bench-ready-late {ready rising after the current counts} -body {
    set output [run_bench ready-late ready 0.99]
    bench::near [bench::figure $output startup_us] [expr {1e6 * (0.5e-6 * log(100) - 0.2e-6)}] 0.01
} -result 1

test bias-bench-never {a reference that never starts prints no start-up time} -body {
    bench::accepted [run_bench never target "u(V(VDD) - 2.0) * u(1u - time) * 0"] {startup_us}
} -result {}

test bias-bench-slow-never {a reference that starts only on the fast ramp prints no start-up time} -body {
    bench::accepted [run_bench slow-never target "u(V(VDD) - 2.0) * (1 - u(time - 100e-6))" tau "0.5u * (1 + 1e6 * u(time - 100e-6))"] {startup_us}
} -result {}

test bias-bench-no-ready {a reference whose ready never rises prints no start-up time} -body {
    bench::accepted [run_bench no-ready ready 2] {startup_us}
} -result {}

test bias-bench-no-cell {a deck without the bias cell fails} -body {
    set text [bench::deck $deck bias ".param vdd=2.5" ""]
    bench::accepted [bench::run bias-no-cell $text] $names
} -result {}

bench::cleanup
cleanupTests
