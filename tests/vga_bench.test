# Tests of the vga bench's measurements, on ideal stand-ins for the network and the two VGAs
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set deck [file join [file dirname $here] build benches vga_tb.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] vga-bench-test-[pid]]
file mkdir $scratch
set pi [expr {acos(-1)}]
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]

# Stand-in VGA law: differential gain 3 exp(10 Vd), with Vd = V(VCTLP) - V(VCTLN).
# The bench drives the two VGAs with opposite Vd, so the I/Q ratio is 2 * 10 * 20 / ln(10) dB/V.
set gain 3.0
set kappa 10.0
set db_per_volt [expr {2 * $kappa * 20 / log(10)}]
set vdd 2.5

# Control that gives a ratio of db decibels
proc control {db} {
    return [expr {$db / $::db_per_volt}]
}

proc degrees {radians} {
    return [expr {$radians * 180.0 / $::pi}]
}

proc radians {degrees} {
    return [expr {$degrees * $::pi / 180.0}]
}

proc omega {ghz} {
    return [expr {2 * $::pi * $ghz * 1e9}]
}

# Ideal network: RC-CR arms with f0 = 2 GHz, so Q leads I by exactly 90 degrees.
# A source resistance with a shunt capacitance lets the VGAs' input load move the network's phase.
proc network {args} {
    set options [dict merge {i i q q source {}} $args]
    set text "EX x 0 LOP LON 1\nR1 x i 1k\nC1 i 0 79.577f\nC2 x q 79.577f\nR2 q 0 1k"
    foreach {port sense arm} [list IP 0.5 [dict get $options i] IN -0.5 [dict get $options i] \
            QP 0.5 [dict get $options q] QN -0.5 [dict get $options q]] {
        if {[dict get $options source] eq ""} {
            append text "\nE$port $port VB $arm 0 $sense"
        } else {
            lassign [dict get $options source] resistance capacitance
            append text "\nE$port ${port}s VB $arm 0 $sense\nR$port ${port}s $port $resistance\nC$port $port VB $capacitance"
        }
    }
    return $text
}

# Ideal VGA: the gain law into node o, a shaping stage from o to out, outputs at 2.3 V common mode
# so that the bench's npn13G2 followers sit at their usual operating point.
# The steering and input nodes are held at fixed voltages, which may follow the control.
proc vga {args} {
    set options [dict merge [list \
        law "$::gain * exp($::kappa * V(VCTLP,VCTLN))" \
        shape "EF out VSS o VSS 1" \
        ca 1.2 cb 1.2 ea 0.55 eb 0.55 tail 0.5 \
        extra "" \
    ] $args]
    set lines [list \
        "BO o VSS V = [dict get $options law] * V(INP,INN)" \
        [dict get $options shape] \
        "VCM cm VSS 2.3" \
        "EOP OUTP cm out VSS 0.5" \
        "EON OUTN cm out VSS -0.5"]
    foreach node {ca cb ea eb tail} {
        lappend lines "B[string toupper $node] $node VSS V = [dict get $options $node]"
    }
    lappend lines "RREF IREF VSS 5.556k" [dict get $options extra]
    return [join $lines \n]
}

# Output stage whose phase is atan(w * 1 ns * scale), scale an expression of the control.
# The 1 pF capacitor into VD gives a current j w 1p V(o), which HD turns into a voltage.
proc lead_stage {scale} {
    return "EA a VSS o VSS 1\nCD a d 1p\nVD d VSS 0\nHD dd VSS VD 1k\nBF out VSS V = V(o) + ($scale) * V(dd)"
}

# The bench deck with the network and the VGAs replaced. The Q VGA gets its own subcircuit,
# vga_q, so that the two can differ. An empty stand-in leaves that subcircuit out.
proc run_bench {name args} {
    set options [dict merge [list network [network] vga [vga] vga_q [vga]] $args]

    set channel [open $::deck]
    set text [read $channel]
    close $channel
    regsub -all -line {^\s*\.lib .*$} $text "" text
    foreach cell {rccr vga} {
        if {![regsub "\n\\.subckt $cell .*?\n\\.ends\n" $text "\n" text]} {
            error "the bench deck holds no $cell subcircuit"
        }
    }
    if {![regsub -line {^(xvq\s.*\s)vga\s*$} $text {\1vga_q} text]} {
        error "the bench deck has no instance xvq of vga"
    }

    # The followers keep the kit's npn13G2, so only the HBT models are loaded
    set cells ".param vdd=$::vdd\n.lib [file join $::kit libs.tech ngspice models cornerHBT.lib] hbt_typ\n"
    append cells ".subckt rccr LOP LON VB IP IN QP QN VSS\n[dict get $options network]\n.ends\n"
    foreach {cell body} [list vga [dict get $options vga] vga_q [dict get $options vga_q]] {
        if {$body ne ""} {
            append cells ".subckt $cell INP INN VCTLP VCTLN IREF OUTP OUTN VDD VSS\n$body\n.ends\n"
        }
    }
    if {![regsub {\n\.end\s*$} $text "\n$cells.end\n" text]} {
        error "the bench deck has no .end"
    }

    set folder [file join $::scratch $name]
    file mkdir $folder
    set path [file join $folder bench.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel

    # Start-up settings as signoff writes them, numdgt above all, because alter reads $&vp as printed
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
    set ::env(SPICE_USERINIT_DIR) $folder
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel
    return [read_run $output]
}

# Figures, errors and the bench's own echo lines of one run. An error line voids a run under
# signoff, so errors holds the lines that signoff's scan of the log would take as errors.
proc read_run {output} {
    set run [dict create figures {} errors {} leads {} controls {} vce {}]
    foreach line [split $output \n] {
        if {[regexp {^(phase_error_deg|vce_max_v|gain_db|ratio_slope_db_mv|input_shift_deg)\s*=\s*(\S+)} $line -> key value]} {
            dict set run figures $key $value
        } elseif {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: (upper|lower) limit|^Warning : IC on non-existent node} $line]} {
            dict lappend run errors $line
        } elseif {[regexp {^(\S+?)( dB)?: I/Q lead (.*) deg} $line -> setting - values]} {
            dict set run leads $setting $values
        } elseif {[regexp {^(\S+) dB: ratio .* control (\S+) V} $line -> setting value]} {
            dict set run controls $setting $value
        } elseif {[regexp {^(\S+?)( dB)?: VCE (.*) V$} $line -> setting - values]} {
            dict set run vce $setting $values
        }
    }
    return $run
}

# A figure of a run that must have run cleanly
proc figure {run key} {
    if {[llength [dict get $run errors]]} {
        error "the run failed: [lindex [dict get $run errors] 0]"
    }
    if {![dict exists $run figures $key]} {
        error "the run printed no $key"
    }
    return [dict get $run figures $key]
}

# Figures that signoff would take from a run: none if the run failed, else every finite number
proc accepted {run} {
    if {[llength [dict get $run errors]]} {
        return {}
    }
    set found {}
    dict for {key value} [dict get $run figures] {
        if {[string is double -strict $value] && ![string match -nocase *nan* $value] && abs($value) < 1e30} {
            lappend found $key
        }
    }
    return $found
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test vga-bench-deck {the bench deck is built} -body {
    file exists $deck
} -result 1

test vga-bench-exact {exact VGAs read no phase error, the law's gain and slope, and the nodes' VCE} -body {
    set run [run_bench exact]
    list [near [figure $run phase_error_deg] 0 1e-4] \
        [near [figure $run gain_db] [expr {20 * log10($gain)}] 0.001] \
        [near [figure $run ratio_slope_db_mv] [expr {$db_per_volt / 1000}] 1e-4] \
        [near [figure $run vce_max_v] [expr {$vdd - 1.2}] 1e-4] \
        [near [figure $run input_shift_deg] 0 1e-4]
} -result {1 1 1 1 1}

test vga-bench-settings {the Newton steps land on the controls for +-8 and +-12 dB} -body {
    set run [run_bench exact]
    set found {}
    foreach target {8 -8 12 -12} {
        lappend found [near [dict get $run controls $target] [control $target] 1e-5]
    }
    set found
} -result {1 1 1 1}

test vga-bench-geometric-mean {a gain of 4 on I and 1 on Q reads their geometric mean, 6.02 dB} -body {
    set run [run_bench unequal \
        vga [vga law "4 * exp($kappa * V(VCTLP,VCTLN))"] \
        vga_q [vga law "exp($kappa * V(VCTLP,VCTLN))"]]
    list [near [figure $run gain_db] [expr {10 * log10(4.0)}] 0.001] \
        [near [figure $run ratio_slope_db_mv] [expr {$db_per_volt / 1000}] 1e-4] \
        [near [dict get $run controls 8] [control [expr {8 - 20 * log10(4.0)}]] 1e-5]
} -result {1 1 1}

test vga-bench-gain-at-3g {a pole at 3 GHz on the Q VGA takes 1.5 dB off the mean gain, read at 3 GHz} -body {
    # 3 dB down on Q alone is half of that on the geometric mean
    set tau [expr {1.0 / [omega 3]}]
    set run [run_bench pole vga_q [vga shape "RF o out 1k\nCF out VSS [expr {$tau / 1e3}]"]]
    near [figure $run gain_db] [expr {20 * log10($gain) - 10 * log10(2.0) / 2}] 0.001
} -result 1

test vga-bench-worst-at-3g {a lag on the Q VGA's output grows with frequency, and the worst is its 3 GHz value} -body {
    # atan(w tau) = 0.6 degrees at 3 GHz, 0.2 degrees at 1 GHz
    set tau [expr {tan([radians 0.6]) / [omega 3]}]
    set run [run_bench lag vga_q [vga shape "RF o out 1k\nCF out VSS [expr {$tau / 1e3}]"]]
    set centre [dict get $run leads centre]
    list [near [figure $run phase_error_deg] 0.6 0.002] \
        [near [lindex $centre 0] [expr {90 - [degrees [expr {atan([omega 1] * $tau)}]]}] 0.002]
} -result {1 1}

test vga-bench-worst-at-1g {a high-pass on the Q VGA's output shrinks with frequency, and the worst is its 1 GHz value} -body {
    # atan(1 / (w tau)) = 0.6 degrees at 1 GHz, 0.2 degrees at 3 GHz
    set tau [expr {1.0 / (tan([radians 0.6]) * [omega 1])}]
    set run [run_bench lead vga_q [vga shape "CF o out [expr {$tau / 1e3}]\nRF out VSS 1k"]]
    set centre [dict get $run leads centre]
    list [near [figure $run phase_error_deg] 0.6 0.002] \
        [near [lindex $centre 2] [expr {90 + [degrees [expr {atan(1.0 / ([omega 3] * $tau))}]]}] 0.002]
} -result {1 1}

# Phase that each VGA adds when its own Vd is positive: I at +8 dB, Q at -8 dB
proc steered_phase {i_degrees q_degrees} {
    set vd [control 8]
    set stages {}
    foreach degrees [list $i_degrees $q_degrees] {
        set scale [expr {tan([radians $degrees]) / ([omega 3] * 1e-9 * $vd)}]
        lappend stages [vga shape [lead_stage "$scale * max(V(VCTLP,VCTLN), 0)"]]
    }
    return $stages
}

test vga-bench-worst-at-plus-8 {a phase at +8 dB larger than the one at -8 dB, none at the centre, reads the +8 dB one} -body {
    lassign [steered_phase 1.0 0.5] vga_i vga_q
    set run [run_bench plus8 vga $vga_i vga_q $vga_q]
    list [near [figure $run phase_error_deg] 1.0 0.002] \
        [near [lindex [dict get $run leads centre] 2] 90 1e-6] \
        [near [lindex [dict get $run leads 8] 2] 89.0 0.002] \
        [near [lindex [dict get $run leads -8] 2] 90.5 0.002]
} -result {1 1 1 1}

test vga-bench-worst-at-minus-8 {a phase at -8 dB larger than the one at +8 dB reads the -8 dB one} -body {
    lassign [steered_phase 0.5 1.0] vga_i vga_q
    set run [run_bench minus8 vga $vga_i vga_q $vga_q]
    list [near [figure $run phase_error_deg] 1.0 0.002] \
        [near [lindex [dict get $run leads centre] 2] 90 1e-6] \
        [near [lindex [dict get $run leads 8] 2] 89.5 0.002] \
        [near [lindex [dict get $run leads -8] 2] 91.0 0.002]
} -result {1 1 1 1}

test vga-bench-compressive {a ratio whose slope halves beyond 4 dB still has its phase read at +8 dB} -body {
    # Past 4 dB the ratio grows at half the centre slope, so +8 dB lies at the control that gives
    # 12 dB on the centre slope. The I VGA's phase grows with its control to 1 degree there.
    set knee [control 4]
    set vd "V(VCTLP,VCTLN)"
    set law "$gain * exp($kappa * ($vd - 0.5 * (max($vd - $knee, 0) + min($vd + $knee, 0))))"
    set scale [expr {tan([radians 1.0]) / ([omega 3] * 1e-9 * [control 12])}]
    set run [run_bench compressive \
        vga [vga law $law shape [lead_stage "$scale * max($vd, 0)"]] vga_q [vga law $law]]
    near [figure $run phase_error_deg] 1.0 0.002
} -result 1

test vga-bench-swapped-sense {a VGA whose gain falls with Vd reads a negative slope of the same size} -body {
    set falling [vga law "$gain * exp(-$kappa * V(VCTLP,VCTLN))"]
    set run [run_bench sense vga $falling vga_q $falling]
    list [near [figure $run ratio_slope_db_mv] [expr {-$db_per_volt / 1000}] 1e-4] \
        [near [dict get $run controls 8] [expr {-[control 8]}] 1e-5] \
        [near [figure $run phase_error_deg] 0 1e-4]
} -result {1 1 1}

test vga-bench-swapped {I and Q swapped ahead of the VGAs read 180 degrees} -body {
    set run [run_bench swapped network [network i q q i]]
    near [figure $run phase_error_deg] 180 0.01
} -result 1

test vga-bench-flipped {the Q VGA's outputs crossed read 180 degrees} -body {
    set run [run_bench flipped vga_q [vga shape "EF out VSS o VSS -1"]]
    near [figure $run phase_error_deg] 180 0.01
} -result 1

# VCE of QD (VDD to ca) raised to volts at the control for +12 dB, through ca falling with Vd
proc steered_ca {volts} {
    set drop [expr {($volts - ($::vdd - 1.2)) / [control 12]}]
    return [vga ca "1.2 - $drop * max(V(VCTLP,VCTLN), 0)"]
}

test vga-bench-vce-under {QD of the I VGA at 1.49 V at +12 dB only is the maximum} -body {
    set run [run_bench vce-under vga [steered_ca 1.49]]
    list [near [figure $run vce_max_v] 1.49 1e-4] \
        [near [lindex [dict get $run vce 12] 3] 1.49 1e-4] \
        [near [lindex [dict get $run vce -12] 3] [expr {$vdd - 1.2}] 1e-4]
} -result {1 1 1}

test vga-bench-vce-over {QD of the I VGA at 1.51 V at +12 dB, with the Q VGA's 1.49 V at -12 dB later, reads 1.51 V} -body {
    set run [run_bench vce-over vga [steered_ca 1.51] vga_q [steered_ca 1.49]]
    near [figure $run vce_max_v] 1.51 1e-4
} -result 1

test vga-bench-vce-last {QD of the Q VGA at 1.51 V at -12 dB, after the I VGA's 1.49 V at +12 dB, reads 1.51 V} -body {
    set run [run_bench vce-last vga [steered_ca 1.49] vga_q [steered_ca 1.51]]
    list [near [figure $run vce_max_v] 1.51 1e-4] \
        [near [lindex [dict get $run vce -12] 9] 1.51 1e-4]
} -result {1 1}

# The network's outputs through 100 ohm with 0.2 pF, into a VGA load of g0 + g1 Vd between INP and INN.
# Each side then sees 2 g, so the phase of a side is -atan(w R C / (1 + 2 R g)).
set source {100 0.2p}
proc side_phase {conductance} {
    return [degrees [expr {-atan([omega 3] * 100 * 0.2e-12 / (1 + 2 * 100 * $conductance))}]]
}

proc loaded {g0 g1 vd} {
    return [vga extra "BL INP INN I = ($g0 + $g1 * $vd) * V(INP,INN)"]
}

test vga-bench-input-shift {an I VGA load that grows above the centre reads the network's phase change at +12 dB} -body {
    set g1 [expr {0.5e-3 / [control 12]}]
    set run [run_bench shift network [network source $source] \
        vga [loaded 1e-3 $g1 "max(V(VCTLP,VCTLN), 0)"] vga_q [loaded 1e-3 0 0]]
    set expected [expr {abs([side_phase 1e-3] - [side_phase 1.5e-3])}]
    list [near [figure $run input_shift_deg] $expected [expr {0.005 * $expected}]] \
        [expr {$expected > 1.0}]
} -result {1 1}

test vga-bench-input-shift-q {a Q VGA load that grows below the centre reads the network's phase change at -12 dB} -body {
    # The Q side lags less, so the network's phase rises where the I load case made it fall.
    # A fixed 2 mS on I sets the centre off 90 degrees by an amount that differs at each frequency.
    set g1 [expr {0.25e-3 / [control 12]}]
    set run [run_bench shift-q network [network source $source] \
        vga [loaded 2e-3 0 0] vga_q [loaded 1e-3 $g1 "max(V(VCTLP,VCTLN), 0)"]]
    set expected [expr {abs([side_phase 1.25e-3] - [side_phase 1e-3])}]
    list [near [figure $run input_shift_deg] $expected [expr {0.005 * $expected}]] \
        [expr {$expected > 0.5}]
} -result {1 1}

test vga-bench-input-shift-both-sides {loads that move oppositely read the largest change from the centre, not the span} -body {
    # At +12 dB the I load is 1.5 mS and the Q load 0.5 mS, at -12 dB the other way round
    set g1 [expr {0.5e-3 / [control 12]}]
    set load [loaded 1e-3 $g1 "V(VCTLP,VCTLN)"]
    set run [run_bench shift-both network [network source $source] vga $load vga_q $load]
    set expected [expr {abs([side_phase 0.5e-3] - [side_phase 1.5e-3])}]
    near [figure $run input_shift_deg] $expected [expr {0.005 * $expected}]
} -result 1

test vga-bench-no-vga {a netlist without the vga subcircuit gives no figure} -body {
    accepted [run_bench no-vga vga "" vga_q [vga]]
} -result {}

test vga-bench-no-node {a VGA without its node ca gives no figure} -body {
    accepted [run_bench no-ca vga [string map {"BCA ca " "BCA cx "} [vga]]]
} -result {}

test vga-bench-no-emitter-node {a VGA without its node ea, the first VCE read, gives no figure} -body {
    accepted [run_bench no-ea vga_q [string map {"BEA ea " "BEA ex " } [vga]]]
} -result {}

test vga-bench-no-control {VGAs that ignore the control give no figure} -body {
    accepted [run_bench no-control vga [vga law $gain] vga_q [vga law $gain]]
} -result {}

test vga-bench-dead-vga {a Q VGA with no gain gives no figure} -body {
    accepted [run_bench dead vga_q [vga law 0]]
} -result {}

test vga-bench-short-range {VGAs whose ratio stops at +-10 dB give no figure at +-12 dB} -body {
    # Ratio 10 tanh(vc / vs) dB with the usual centre slope, so the Newton steps never reach 12 dB
    set swing [expr {10.0 / $db_per_volt}]
    set short [vga law "$gain * exp([expr {10.0 / (2 * 20 / log(10))}] * tanh(V(VCTLP,VCTLN) / $swing))"]
    set run [run_bench short vga $short vga_q $short]
    set found [accepted $run]
    list [expr {"vce_max_v" in $found}] [expr {"input_shift_deg" in $found}]
} -result {0 0}

file delete -force $scratch
cleanupTests
