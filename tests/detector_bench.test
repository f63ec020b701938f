# Tests of the detector bench's measurements, on ideal full-wave detectors
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
set deck [file join [file dirname $here] build benches detector_tb.spice]
set pi [expr {acos(-1)}]
set names {slope_mv_db offset_db ripple_mv idd_ma preamp_gain preamp_use_pct}

# Stand-in: each output is gain x |V(P,N)| through 1 kohm into 2.5 pF, so the held value is
# gain x 2/pi x the differential peak. Input is a filter on each input pair, from o_P to P.
# The preamp's collectors carry -+preamp/2 x V(IP,IN) below VDD - 0.5 V, so I x RL reads 1 V.
proc detector {args} {
    set options [dict merge {gi 1 gq 1 law "abs(V(%P,%N))" input "" body "" preamp 0.5 swap 0} $args]
    set preamp [dict get $options preamp]
    set lines [list "BCIP CIP VSS V = V(VDD) - 0.5 - $preamp / 2 * V(IP,IN)" "BCIN CIN VSS V = V(VDD) - 0.5 + $preamp / 2 * V(IP,IN)"]
    set inputs [expr {[dict get $options swap] ? {QP QN IP IN} : {IP IN QP QN}}]
    foreach {out p n gain} [list DETI {*}[lrange $inputs 0 1] [dict get $options gi] DETQ {*}[lrange $inputs 2 3] [dict get $options gq]] {
        set p_node $p
        set n_node $n
        if {[dict get $options input] ne ""} {
            foreach node [list $p $n] {
                lappend lines [string map [list %IN $node %OUT f$node] [dict get $options input]]
            }
            set p_node f$p
            set n_node f$n
        }
        set law [string map [list %P $p_node %N $n_node] [dict get $options law]]
        lappend lines "B$out r$out VSS V = $gain * $law" "R$out r$out $out 1k" "C$out $out VSS 2.5p"
    }
    lappend lines "RRI IREFI VSS 10k" "RRQ IREFQ VSS 10k" [dict get $options body]
    return [join $lines \n]
}

proc run_bench {name standin} {
    set header ".param vdd=2.5"
    set cell ".subckt detector IP IN QP QN IREFI IREFQ DETI DETQ VDD VSS\n$standin\n.ends"
    return [bench::run detector-$name [bench::deck $::deck detector $header $cell]]
}

# Slope of DETI - DETQ per dB for a linear stand-in of gain 1, at a level in Vpp
proc slope {level} {
    set up [expr {pow(10, 0.5 / 40)}]
    return [expr {1e3 * 2 / $::pi * $level / 2 * 2 * ($up - 1 / $up)}]
}

# Slope printed for each case, in the bench's order
proc case_slopes {output} {
    set found {}
    foreach {- value} [regexp -all -inline -line {^case \d: .* slope (\S+) mV/dB$} $output] {
        lappend found $value
    }
    return $found
}

test detector-bench-deck {the bench deck is built} -body {
    file exists $deck
} -result 1

test detector-bench-linear {a linear detector reads 0.115 x its held peak per dB at the smallest level, and no offset} -body {
    set output [run_bench linear [detector]]
    list [bench::near [bench::figure $output slope_mv_db] [slope 0.25] 0.01] \
        [bench::near [bench::figure $output offset_db] 0 1e-3] \
        [llength [case_slopes $output]] \
        [bench::near [lindex [case_slopes $output] 2] [slope 1.1] 0.05]
} -result {1 1 4 1}

test detector-bench-swapped {I and Q swapped inside the detector read negative slopes, the steepest at the largest level} -body {
    set output [run_bench swapped [detector swap 1]]
    list [bench::near [lindex [case_slopes $output] 0] [expr {-[slope 0.25]}] 0.01] \
        [bench::near [bench::figure $output slope_mv_db] [expr {-[slope 1.1]}] 0.05]
} -result {1 1}

test detector-bench-offset-i {an I detector 2 % above Q balances at -20 log10(1.02) dB, read as 0.172 dB} -body {
    set output [run_bench offset-i [detector gi 1.02]]
    bench::near [bench::figure $output offset_db] [expr {20 * log10(1.02)}] 0.002
} -result 1

test detector-bench-offset-q {a Q detector 2 % above I reads the same 0.172 dB} -body {
    set output [run_bench offset-q [detector gq 1.02]]
    bench::near [bench::figure $output offset_db] [expr {20 * log10(1.02)}] 0.002
} -result 1

test detector-bench-worst-at-3g {a 2 GHz low-pass ahead of both detectors makes the 3 GHz small-level case the worst} -body {
    set output [run_bench lowpass [detector input "R%IN %IN %OUT 1k\nC%IN %OUT VSS 79.577f"]]
    set expected [expr {[slope 0.25] / sqrt(1 + 1.5 ** 2)}]
    list [bench::near [bench::figure $output slope_mv_db] $expected 0.02] \
        [expr {[lindex [case_slopes $output] 1] > [lindex [case_slopes $output] 0]}]
} -result {1 1}

test detector-bench-worst-at-1g {a 2 GHz high-pass ahead of both detectors makes the 1 GHz small-level case the worst} -body {
    set output [run_bench highpass [detector input "C%IN %IN %OUT 79.577f\nR%IN %OUT %IN 1e12\nR2%IN %OUT VSS 1k"]]
    set expected [expr {[slope 0.25] / sqrt(1 + 2.0 ** 2)}]
    list [bench::near [bench::figure $output slope_mv_db] $expected 0.02] \
        [expr {[lindex [case_slopes $output] 0] > [lindex [case_slopes $output] 1]}]
} -result {1 1}

test detector-bench-clipped {a detector that clips at 0.2 V reads its flatter large-level slope as the worst} -body {
    set output [run_bench clipped [detector law "0.2 * tanh(abs(V(%P,%N)) / 0.2)"]]
    set slopes [case_slopes $output]
    set least [tcl::mathfunc::min {*}$slopes]
    list [bench::near [bench::figure $output slope_mv_db] $least 1e-6] [expr {[lsearch $slopes $least] >= 2}]
} -result {1 1}

test detector-bench-ripple {the 2 f ripple of DETI - DETQ matches the rectifier's Fourier term through the hold RC} -body {
    # |sin| and |cos| carry -+4/(3 pi) cos(2 wt), so the difference holds 4/(3 pi) (A_I + A_Q)
    set output [run_bench ripple [detector]]
    set up [expr {pow(10, 0.5 / 40)}]
    set amplitude [expr {4 / (3 * $pi) * 0.125 * ($up + 1 / $up)}]
    set attenuation [expr {1 / sqrt(1 + (2 * $pi * 6e9 * 2.52e-9) ** 2)}]
    # The 6 f term (1/35 of the rectifier's, a third as much through the RC) and the sampling of
    # the peaks at 16 points a ripple period leave a few percent
    set expected [expr {2e3 * $amplitude * $attenuation}]
    bench::near [bench::figure $output ripple_mv] $expected [expr {0.05 * $expected}]
} -result 1

test detector-bench-mc-only {with full = 0 only the 3 GHz small-level case runs} -body {
    set cell [detector gi 1.02]
    set text [bench::deck $deck detector ".param vdd=2.5\n.param full=0" \
        ".subckt detector IP IN QP QN IREFI IREFQ DETI DETQ VDD VSS\n$cell\n.ends"]
    set output [bench::run mc-only $text]
    list [llength [case_slopes $output]] [bench::near [bench::figure $output offset_db] [expr {20 * log10(1.02)}] 0.002]
} -result {1 1}

test detector-bench-preamp {a preamp of gain 0.5 reads its gain at 3 GHz and its share of I x RL at the largest level, 1 GHz} -body {
    set output [run_bench preamp [detector preamp 0.5]]
    set use [expr {100 * 0.5 * 1.1 * pow(10, 0.5 / 40) / 2 / 1.0}]
    list [bench::near [bench::figure $output preamp_gain] 0.5 0.005] \
        [bench::near [bench::figure $output preamp_use_pct] $use 0.3]
} -result {1 1}

test detector-bench-preamp-order {a larger preamp gain on the stand-in reads larger, so gain and share are not swapped} -body {
    set output [run_bench preamp-large [detector preamp 0.8]]
    set use [expr {100 * 0.8 * 1.1 * pow(10, 0.5 / 40) / 2 / 1.0}]
    list [bench::near [bench::figure $output preamp_gain] 0.8 0.008] \
        [bench::near [bench::figure $output preamp_use_pct] $use 0.5]
} -result {1 1}

test detector-bench-dead {a detector with no output gives no figure} -body {
    bench::accepted [run_bench dead [detector gi 0 gq 0]] $names
} -result {}

test detector-bench-no-detector {a netlist without the detector gives no figure} -body {
    bench::accepted [run_bench none ""] $names
} -result {}

bench::cleanup
cleanupTests
