# Tests of the outbuf bench's measurements, on ideal network, VGA, buffer and detector stand-ins
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
set deck [file join [file dirname $here] build benches outbuf_tb.spice]
set pi [expr {acos(-1)}]
set vdd 2.5
set names {phase_error_deg vce_max_v swing_mvpp swing_balanced_mvpp swing_max_mvpp swing_3ghz_mvpp psrr_10mhz_db idd_ma}

# Ideal network, f0 = 2 GHz, and VGAs of gain 3 exp(10 Vd): the bench gives I +Vd and Q -Vd, so
# a ratio of r dB at 2 GHz scales I by 10^(r/40) and Q by 10^(-r/40)
set network "EX x 0 LOP LON 1\nR1 x i 1k\nC1 i 0 79.577f\nC2 x q 79.577f\nR2 q 0 1k
EIP IP VB i 0 0.5\nEIN IN VB i 0 -0.5\nEQP QP VB q 0 0.5\nEQN QN VB q 0 -0.5"
set vga "BO o VSS V = 3 * exp(10 * V(VCTLP,VCTLN)) * V(INP,INN)\nVCM cm VSS 2.3
EOP OUTP cm o VSS 0.5\nEON OUTN cm o VSS -0.5\nRREF IREF VSS 5.556k
BCA ca VSS V = 1.2\nBCB cb VSS V = 1.2\nBEA ea VSS V = 0.55\nBEB eb VSS V = 0.55\nBTAIL tail VSS V = 0.5"

# Buffer: each output is its input less 0.85 V, drawing 1 mA from VDD; its collector nodes sit
# at 2.4 V, so VCE is 0.95 V at the 2.3 V input level. The outputs may drive other nodes (p, n)
# that extra elements take on to OUTP and OUTN.
proc outbuf {args} {
    set options [dict merge {outp "V(INP) - 0.85" outn "V(INN) - 0.85" p OUTP n OUTN cp 2.4 cn 2.4 extra ""} $args]
    return [join [list \
        "BP [dict get $options p] VSS V = [dict get $options outp]" \
        "BN [dict get $options n] VSS V = [dict get $options outn]" \
        "BCP CP VSS V = [dict get $options cp]" \
        "BCN CN VSS V = [dict get $options cn]" \
        "IDD VDD VSS 1m" "RRP IREFP VSS 10k" "RRN IREFN VSS 10k" \
        [dict get $options extra]] \n]
}

proc run_bench {name args} {
    set options [dict merge [list outbuf [outbuf] outbuf_q [outbuf] params ""] $args]
    set text [bench::deck $::deck {rccr vga outbuf detector} \
        ".param vdd=$::vdd\n[dict get $options params]" \
        [join [list \
            ".subckt rccr LOP LON VB IP IN QP QN VSS\n$::network\n.ends" \
            ".subckt vga INP INN VCTLP VCTLN IREF OUTP OUTN VDD VSS\n$::vga\n.ends" \
            ".subckt outbuf INP INN IREFP IREFN OUTP OUTN VDD VSS\n[dict get $options outbuf]\n.ends" \
            ".subckt outbuf_q INP INN IREFP IREFN OUTP OUTN VDD VSS\n[dict get $options outbuf_q]\n.ends" \
            ".subckt detector IP IN QP QN IREFI IREFQ DETI DETQ VDD VSS\nRI IREFI VSS 10k\nRQ IREFQ VSS 10k\nRDI DETI VSS 1k\nRDQ DETQ VSS 1k\n.ends"] \n]]
    if {![regsub -line {^(xbq\s.*\s)outbuf\s*$} $text {\1outbuf_q} text]} {
        error "the bench deck has no instance xbq of outbuf"
    }
    return [bench::run outbuf-$name $text]
}

# Differential output amplitude, Vpp, of arm i or q at f GHz with r dB of control ratio
proc amplitude {arm ghz ratio} {
    set x [expr {$ghz / 2.0}]
    set network [expr {$arm eq "i" ? 1 / sqrt(1 + $x * $x) : $x / sqrt(1 + $x * $x)}]
    set steer [expr {pow(10, ($arm eq "i" ? $ratio : -$ratio) / 40.0)}]
    return [expr {1e3 * 0.4 * 3 * $network * $steer}]
}

proc smaller {ghz ratio} {
    return [expr {min([amplitude i $ghz $ratio], [amplitude q $ghz $ratio])}]
}

test outbuf-bench-deck {the bench deck is built} -body {
    file exists $deck
} -result 1

test outbuf-bench-exact {exact stand-ins read no phase error, the hand swings, the VCE and the supply current} -body {
    set output [run_bench exact]
    set least 1e9
    foreach ghz {1 2 3} {
        foreach ratio {0 8 -8} {
            set least [expr {min($least, [smaller $ghz $ratio])}]
        }
    }
    # Balance at 1 GHz: gains in the ratio of the arms, 3 / sqrt(2) on I
    set balanced [expr {1e3 * 0.4 * 3 * sqrt(0.5) / sqrt(1.25)}]
    set max [amplitude i 1 12]
    set largest_3g [amplitude q 3 -8]
    list [bench::near [bench::figure $output phase_error_deg] 0 1e-3] \
        [bench::near [bench::figure $output swing_mvpp] $least [expr {0.003 * $least}]] \
        [bench::near [bench::figure $output swing_balanced_mvpp] $balanced [expr {0.003 * $balanced}]] \
        [bench::near [bench::figure $output swing_max_mvpp] $max [expr {0.003 * $max}]] \
        [bench::near [bench::figure $output swing_3ghz_mvpp] $largest_3g [expr {0.003 * $largest_3g}]] \
        [bench::near [bench::figure $output vce_max_v] 0.95 1e-6] \
        [bench::near [bench::figure $output idd_ma] [expr {2 + 4 * 0.175}] 1e-6]
} -result {1 1 1 1 1 1 1}

test outbuf-bench-written {the 3 GHz transients leave four device-current files and say so} -body {
    set output [run_bench written]
    list [regexp {follower currents written: 4 files} $output] \
        [llength [glob -nocomplain -directory [bench::folder outbuf-written] follower_*]]
} -result {1 4}

test outbuf-bench-small-signal {with large_signal = 0 no transient runs, and no swing, PSRR or VCE is printed} -body {
    set output [run_bench small params ".param large_signal=0"]
    list [regexp {follower currents written: 0 files} $output] \
        [lsort [bench::accepted $output $names]]
} -result {1 {idd_ma phase_error_deg}}

test outbuf-bench-lag {a 0.6 degree lag at 3 GHz on the Q buffer's outputs is the worst phase error} -body {
    set tau [expr {tan(0.6 * $pi / 180) / (2 * $pi * 3e9)}]
    set lag "RLP op lp 1k\nCLP lp VSS [expr {$tau / 1e3}]\nELP OUTP VSS lp VSS 1
RLN on ln 1k\nCLN ln VSS [expr {$tau / 1e3}]\nELN OUTN VSS ln VSS 1"
    set output [run_bench lag outbuf_q [outbuf p op n on extra $lag]]
    bench::near [bench::figure $output phase_error_deg] 0.6 0.002
} -result 1

# VCE raised on one buffer's N follower by its collector node, the other buffer lower
test outbuf-bench-vce-i {1.49 V on the I buffer and 1.2 V on Q reads 1.49 V} -body {
    set output [run_bench vce-i outbuf [outbuf cn 2.94] outbuf_q [outbuf cn 2.65]]
    bench::near [bench::figure $output vce_max_v] 1.49 1e-6
} -result 1

test outbuf-bench-vce-q {1.2 V on the I buffer and 1.51 V on Q reads 1.51 V} -body {
    set output [run_bench vce-q outbuf [outbuf cn 2.65] outbuf_q [outbuf cn 2.96]]
    bench::near [bench::figure $output vce_max_v] 1.51 1e-6
} -result 1

# Supply ripple: 2 % of VDD's change on the I buffer's OUTP (baseband), or 3 % amplitude
# modulation of the Q buffer's OUTP (two sidebands of 1.5 % of its swing)
test outbuf-bench-psrr-baseband {2 % of the ripple on one I output reads 20 log10(1 / 0.02)} -body {
    set output [run_bench psrr-i outbuf [outbuf outp "V(INP) - 0.85 + 0.02 * (V(VDD) - $vdd)"]]
    bench::near [bench::figure $output psrr_10mhz_db] [expr {-20 * log10(0.02)}] 0.05
} -result 1

# A drift of 4 mV per 100 ns on the output, as slow nodes give in the real chain, is the same in
# the runs with and without ripple
test outbuf-bench-psrr-drift {a slow drift of one I output leaves the baseband reading of 2 % ripple} -body {
    set output [run_bench psrr-drift outbuf [outbuf outp "V(INP) - 0.85 + 0.02 * (V(VDD) - $vdd) + 4e4 * time"]]
    bench::near [bench::figure $output psrr_10mhz_db] [expr {-20 * log10(0.02)}] 0.05
} -result 1

test outbuf-bench-psrr-sideband {amplitude modulation on Q is read from its sidebands at 3 GHz +- 10 MHz} -body {
    set modulated "V(INP) - 0.85 + 3 * (V(VDD) - $vdd) * (V(INP) - 2.3)"
    set output [run_bench psrr-q outbuf_q [outbuf outp $modulated]]
    # OUTP's AC part is half the Q swing at 3 GHz, balance; each sideband is 3 x 0.01 / 2 of it
    regexp -line {psrr: at 3e9 Hz I \S+ V Q (\S+) V} $output -> carrier
    set sideband [expr {$carrier / 2 * 3 * 0.01 / 2}]
    bench::near [bench::figure $output psrr_10mhz_db] [expr {20 * log10(0.01 / $sideband)}] 0.1
} -result 1

test outbuf-bench-no-outbuf {a netlist without the buffer gives no figure} -body {
    bench::accepted [run_bench none outbuf ""] $names
} -result {}

test outbuf-bench-no-collector {a buffer without its collector node cp gives no figure} -body {
    bench::accepted [run_bench no-cp outbuf [string map {"BCP CP " "BCP CX "} [outbuf]]] $names
} -result {}

bench::cleanup
cleanupTests
