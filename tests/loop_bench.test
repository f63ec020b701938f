# Tests of the loop bench's measurements, on ideal bias, loop and VGA stand-ins
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
set deck [file join [file dirname $here] build benches loop_tb.spice]
set names {offset_mv offset_signed_mv vctl_cm_v ratio_high_db ratio_low_db range_db clamp_low_mv clamp_high_mv slew_v_us}

set bias "II1 VDD IVGAI 180u\nII2 VDD IVGAQ 180u\nII3 VDD IBUFIP 175u\nII4 VDD IBUFIN 175u
II5 VDD IBUFQP 175u\nII6 VDD IBUFQN 175u\nII7 VDD IDETI 100u\nII8 VDD IDETQ 100u\nII9 VDD IPTAT 10u
II10 ISINK VSS 40u\nVVB VB VSS 1.4\nER ready VSS VDD VSS 1"

# Loop: an integrator of largest current imax into cint, offset vos at its input, hard clamps at
# vref + vkh and vref - vkl, and a control pair of full swing vcmax whose output falls as vint rises
proc loop {args} {
    set o [dict merge {vos 1.5m imax 4u cint 5p vkh 0.15 vkl 0.15 vcmax 0.07 sense 1} $args]
    dict with o {}
    return [join [list \
        "RP IPTAT VSS 70k" "RS VDD ISINK 50k" "VREF vref VSS 1.6" \
        "BINT VSS vint I = $imax * tanh((V(DETI) - V(DETQ) - $vos) / 0.02)" \
        "CINT vint VSS $cint" \
        "BCLAMP vint VSS I = 1m * (max(V(vint) - V(vref) - $vkh, 0) - max(V(vref) - $vkl - V(vint), 0))" \
        "BP vctl_p VSS V = V(VDD) - 0.45 - $sense * 0.5 * $vcmax * tanh((V(vint) - V(vref)) / 0.052)" \
        "BN vctl_n VSS V = V(VDD) - 0.45 + $sense * 0.5 * $vcmax * tanh((V(vint) - V(vref)) / 0.052)"] \n]
}

# VGA of gain 3 exp(10 Vd), with Vd = V(VCTLP) - V(VCTLN), and an output pole at pole Hz
proc vga {{pole 1e15}} {
    set c [expr {1.0 / (2 * acos(-1) * 1e3 * $pole)}]
    return "RR IREF VSS 5k\nBO o VSS V = 3 * exp(10 * V(VCTLP, VCTLN)) * V(INP, INN)
RO o p 1k\nCO p VSS $c\nEOP OUTP cm p VSS 0.5\nEON OUTN cm p VSS -0.5\nVCM cm VSS 2.3"
}

proc run_bench {name args} {
    set o [dict merge [list loop [loop] vga [vga] vga_q [vga] params ""] $args]
    set text [bench::deck $::deck {bias loop vga} ".param vdd=2.5\n[dict get $o params]" [join [list \
        ".subckt bias IVGAI IVGAQ IBUFIP IBUFIN IBUFQP IBUFQN IDETI IDETQ IPTAT ISINK VB ready VDD VSS\n$::bias\n.ends" \
        ".subckt loop DETI DETQ ready IPTAT ISINK vctl_p vctl_n vint vref VDD VSS\n[dict get $o loop]\n.ends" \
        ".subckt vga INP INN VCTLP VCTLN IREF OUTP OUTN VDD VSS\n[dict get $o vga]\n.ends" \
        ".subckt vga_q INP INN VCTLP VCTLN IREF OUTP OUTN VDD VSS\n[dict get $o vga_q]\n.ends"] \n]]
    if {![regsub -line {^(xvq\s.*\s)vga\s*$} $text {\1vga_q} text]} {
        error "the bench deck has no instance xvq of vga"
    }
    return [bench::run loop-$name $text]
}

# Ratio in dB with vint at a clamp x volts from vref (the clamp conductance adds imax / 1 mS)
proc ratio {x {vcmax 0.07}} {
    set vd [expr {$vcmax * tanh($x / 0.052)}]
    return [expr {20 / log(10) * 20 * $vd}]
}

set plain [run_bench plain]

test loop-bench-offset {the offset is DETI - DETQ where the integrator stands still} -body {
    list [bench::near [bench::figure $plain offset_signed_mv] 1.5 1e-3] \
        [bench::near [bench::figure $plain offset_mv] 1.5 1e-3] \
        [bench::near [bench::figure $plain vctl_cm_v] 0.45 1e-4]
} -result {1 1 1}

test loop-bench-offset-negative {a negative offset reads as its magnitude} -body {
    set output [run_bench negative loop [loop vos -2.0m]]
    list [bench::near [bench::figure $output offset_signed_mv] -2.0 1e-3] [bench::near [bench::figure $output offset_mv] 2.0 1e-3]
} -result {1 1}

test loop-bench-offset-limit {offsets either side of 3.5 mV read on their side} -body {
    list [expr {[bench::figure [run_bench under loop [loop vos 3.45m]] offset_mv] < 3.5}] \
        [expr {[bench::figure [run_bench over loop [loop vos 3.55m]] offset_mv] > 3.5}]
} -result {1 1}

test loop-bench-range {the range is the ratio reached at the clamps, 12.09 dB here} -body {
    set x [expr {0.15 + 4e-6 / 1e-3}]
    list [bench::near [bench::figure $plain range_db] [ratio $x] 0.01] \
        [bench::near [bench::figure $plain ratio_high_db] [expr {-[ratio $x]}] 0.01] \
        [bench::near [bench::figure $plain clamp_high_mv] [expr {1e3 * $x}] 0.5] \
        [bench::near [bench::figure $plain clamp_low_mv] [expr {-1e3 * $x}] 0.5]
} -result {1 1 1 1}

test loop-bench-range-smaller-clamp {the smaller of the two clamps' ratios counts, in both orders} -body {
    set high [run_bench low-clamp-small loop [loop vkh 0.15 vkl 0.05]]
    set low [run_bench high-clamp-small loop [loop vkh 0.05 vkl 0.15]]
    set small [ratio [expr {0.05 + 4e-6 / 1e-3}]]
    list [bench::near [bench::figure $high range_db] $small 0.01] [bench::near [bench::figure $low range_db] $small 0.01]
} -result {1 1}

test loop-bench-range-frequency {the worst of 1, 2 and 3 GHz counts, whichever arm has the pole} -body {
    set x [expr {0.15 + 4e-6 / 1e-3}]
    set drop [expr {10 * log10(1 + 1.5 * 1.5)}]
    set i [run_bench pole-i vga [vga 2e9]]
    set q [run_bench pole-q vga_q [vga 2e9]]
    list [bench::near [bench::figure $i range_db] [expr {[ratio $x] - $drop}] 0.02] \
        [bench::near [bench::figure $q range_db] [expr {[ratio $x] - $drop}] 0.02] \
        [bench::near [bench::figure $i ratio_high_db] [expr {-[ratio $x] - 10 * log10(1 + 0.25)}] 0.02]
} -result {1 1 1}

test loop-bench-range-limit {ranges either side of 12 dB read on their side} -body {
    list [expr {[bench::figure [run_bench range-under loop [loop vcmax 0.0692]] range_db] < 12}] \
        [expr {[bench::figure [run_bench range-over loop [loop vcmax 0.0696]] range_db] > 12}]
} -result {1 1}

test loop-bench-range-sense {a loop that steers the wrong way reads a negative range} -body {
    expr {[bench::figure [run_bench swapped loop [loop sense -1]] range_db] < -11}
} -result 1

test loop-bench-slew {the slew is the integrator's largest current over its capacitor} -body {
    list [bench::near [bench::figure $plain slew_v_us] 0.8 0.01] \
        [bench::near [bench::figure [run_bench fast loop [loop imax 10u cint 2p]] slew_v_us] 5.0 0.1]
} -result {1 1}

test loop-bench-mc-only {with full = 0 only the offset runs} -body {
    set output [run_bench mc params ".param full=0"]
    list [bench::near [bench::figure $output offset_mv] 1.5 1e-3] [bench::accepted $output {range_db slew_v_us}]
} -result {1 {}}

test loop-bench-stuck {an integrator that never leaves its clamp in the step prints no slew} -body {
    bench::accepted [run_bench stuck loop [string map {"tanh((V(DETI)" "(time < 1n) * tanh((V(DETI)"} [loop]]] {slew_v_us clamp_low_mv}
} -result {clamp_low_mv}

test loop-bench-no-cell {a deck without the loop cell fails} -body {
    set text [bench::deck $deck {bias loop vga} ".param vdd=2.5" \
        ".subckt bias IVGAI IVGAQ IBUFIP IBUFIN IBUFQP IBUFQN IDETI IDETQ IPTAT ISINK VB ready VDD VSS\n$bias\n.ends\n.subckt vga INP INN VCTLP VCTLN IREF OUTP OUTN VDD VSS\n[vga]\n.ends"]
    bench::accepted [bench::run loop-no-cell $text] $names
} -result {}

bench::cleanup
cleanupTests
