# Tests of carquad::mos_mirror in tclsh and in Magic
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root carquad]
package require carquad
source [file join $root tests cases magic_run.tcl]

# Status, message and errorcode of a call
proc call {args} {
    set status [catch {carquad::mos_mirror {*}$args} message options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    return [list $status $message $code]
}

proc passes {args} {
    carquad::mirror::check $args
    return ok
}

# Just past each limit, and the limit itself
test mirror-l-below-min {nmos length 5 nm under Gat.a3 fails} -body {
    call -l 0.445
} -result {1 {carquad: mos_mirror -l = 0.445 is below 0.45 (Gat.a3, min. sg13_hv_nmos length)} {CARQUAD PARAMETER}}
test mirror-l-at-min {the least nmos length passes the checks} -body {
    passes -l 0.45
} -result ok
test mirror-pmos-l-below-min {pmos length 5 nm under Gat.a4 fails} -body {
    call -type pmos -l 0.395
} -result {1 {carquad: mos_mirror -l = 0.395 is below 0.4 (Gat.a4, min. sg13_hv_pmos length)} {CARQUAD PARAMETER}}
test mirror-pmos-l-at-min {the least pmos length passes the checks, and is too short for nmos} -body {
    list [passes -type pmos -l 0.4] [lindex [call -type nmos -l 0.4] 0]
} -result {ok 1}
test mirror-finger-below-min {fingers 5 nm under 0.3 fail} -body {
    call -w 0.59 -nf 2
} -match glob -result {1 {carquad: mos_mirror finger width (-w / -nf) = 0.295 is below 0.3 *} {CARQUAD PARAMETER}}
test mirror-finger-at-min {fingers of 0.3 pass the checks} -body {
    passes -w 0.6 -nf 2
} -result ok
test mirror-finger-above-max {fingers 5 nm over the latch-up limit fail} -body {
    call -w 34.51 -nf 2
} -match glob -result {1 {carquad: mos_mirror finger width (-w / -nf) = 17.255 is above 17.25 (LU.a and LU.b*} {CARQUAD PARAMETER}}
test mirror-finger-at-max {fingers of 17.25 pass the checks} -body {
    passes -w 34.5 -nf 2
} -result ok
test mirror-w-off-grid {a width off the 5 nm grid fails} -body {
    call -w 10.002
} -result {1 {carquad: mos_mirror -w = 10.002 is off the 0.005 um grid} {CARQUAD PARAMETER}}
test mirror-finger-off-grid {a width that splits into fingers off the grid fails} -body {
    call -w 10.01 -nf 4
} -result {1 {carquad: mos_mirror finger width (-w / -nf) = 2.5025 is off the 0.005 um grid} {CARQUAD PARAMETER}}
test mirror-l-off-grid {a length off the grid fails} -body {
    call -l 1.002
} -result {1 {carquad: mos_mirror -l = 1.002 is off the 0.005 um grid} {CARQUAD PARAMETER}}
test mirror-negative-width {a negative width fails} -body {
    call -w -10
} -match glob -result {1 {carquad: mos_mirror finger width (-w / -nf) = -5.0 is below 0.3*} *}

# Counts
test mirror-nf-odd {an odd finger count fails} -body {
    call -nf 3
} -result {1 {carquad: mos_mirror -nf = 3 must be even, so that a unit has a source at each end} {CARQUAD PARAMETER}}
test mirror-nf-one {one finger fails} -body {
    call -nf 1
} -match glob -result {1 {carquad: mos_mirror -nf = 1 is below 2 *} *}
test mirror-nf-zero {no fingers fails} -body {
    call -nf 0
} -match glob -result {1 {carquad: mos_mirror -nf = 0 is below 2 *} *}
test mirror-nf-even-ok {even finger counts pass the checks} -body {
    list [passes -nf 2] [passes -w 20 -nf 4] [passes -w 60 -nf 12]
} -result {ok ok ok}
test mirror-dummies-zero {no dummies fails} -body {
    call -dummies 0
} -result {1 {carquad: mos_mirror -dummies = 0 is below 1 (a dummy finger at each end)} {CARQUAD PARAMETER}}
test mirror-dummies-fraction {a fractional dummy count fails} -body {
    call -dummies 1.5
} -result {1 {carquad: mos_mirror -dummies must be a whole number, not '1.5'} {CARQUAD PARAMETER}}
test mirror-ratio-zero {a side of no units fails} -body {
    list [call -ratio {0 4}] [call -ratio {1 0}]
} -result {{1 {carquad: mos_mirror -ratio m = 0 is below 1 (one unit)} {CARQUAD PARAMETER}} {1 {carquad: mos_mirror -ratio n = 0 is below 1 (one unit)} {CARQUAD PARAMETER}}}
test mirror-ratio-both-odd {odd counts on both sides have no common-centroid row} -body {
    list [call -ratio {1 1}] [lindex [call -ratio {3 5}] 0]
} -result {{1 {carquad: mos_mirror -ratio {1 1} has an odd count on both sides, so no row of them is common-centroid (double both)} {CARQUAD PARAMETER}} 1}

# Orders
test mirror-order-not-centred {orders that are not common-centroid fail} -body {
    set results {}
    foreach order {{A B B B B} {B A B B B} {A B A B} {B B A A}} {
        lappend results [lindex [call -order $order] 1]
    }
    set results
} -result {{carquad: mos_mirror -order {A B B B B} is not common-centroid: each label's mean position must be the centre} {carquad: mos_mirror -order {B A B B B} is not common-centroid: each label's mean position must be the centre} {carquad: mos_mirror -order {A B A B} is not common-centroid: each label's mean position must be the centre} {carquad: mos_mirror -order {B B A A} is not common-centroid: each label's mean position must be the centre}}
test mirror-order-ratio-mismatch {an order that does not match the ratio fails} -body {
    call -ratio {1 4} -order {B A A B}
} -result {1 {carquad: mos_mirror -order {B A A B} has 2 A and 2 B, but -ratio {1 4} needs 1 and 4} {CARQUAD PARAMETER}}
test mirror-order-centred-ok {common-centroid orders pass, with the ratio taken from the order} -body {
    set ratios {}
    foreach order {{B B A B B} {B B B B A B B B B} {A B B A} {B A B} {A B A B A}} {
        lappend ratios [dict get [carquad::mirror::check [list -order $order]] -ratio]
    }
    set ratios
} -result {{1 4} {1 8} {2 2} {1 2} {3 2}}
test mirror-order-explicit-with-ratio {an explicit order with its matching ratio passes} -body {
    dict get [carquad::mirror::check {-ratio {1 4} -order {B B A B B}}] -order
} -result {B B A B B}
test mirror-order-generated {a ratio alone gives the expected rows} -body {
    lmap ratio {{1 4} {1 8} {2 2} {1 2} {3 2} {2 4}} {
        dict get [carquad::mirror::check [list -ratio $ratio]] -order
    }
} -result {{B B A B B} {B B B B A B B B B} {B A A B} {B A B} {A B A B A} {B A B B A B}}
test mirror-order-generated-all {every generated row up to 12:12 has the ratio's counts and a common centroid} -body {
    set bad {}
    for {set m 1} {$m <= 12} {incr m} {
        for {set n 1} {$n <= 12} {incr n} {
            if {$m % 2 && $n % 2} continue
            set order [carquad::mirror::centred_order $m $n]
            if {[llength [lsearch -all $order A]] != $m || [llength [lsearch -all $order B]] != $n
                    || [carquad::off_centre [list $order]] ne ""} {
                lappend bad $m:$n
            }
        }
    }
    set bad
} -result {}
test mirror-defaults {the defaults pass, as a 2:2 mirror} -body {
    set options [carquad::mirror::check {}]
    list [dict get $options -type] [dict get $options -ratio] [dict get $options -order]
} -result {nmos {2 2} {B A A B}}

# Garbled values
test mirror-w-garbled {'10x' as width fails} -body {
    call -w 10x
} -result {1 {carquad: mos_mirror -w must be a number, not '10x'} {CARQUAD PARAMETER}}
test mirror-l-empty {'' as length fails} -body {
    call -l {}
} -result {1 {carquad: mos_mirror -l must be a number, not ''} {CARQUAD PARAMETER}}
test mirror-nf-garbled {'two' as finger count fails} -body {
    call -nf two
} -result {1 {carquad: mos_mirror -nf must be a whole number, not 'two'} {CARQUAD PARAMETER}}
test mirror-ratio-garbled {'1:4' as ratio fails} -body {
    call -ratio 1:4
} -result {1 {carquad: mos_mirror -ratio must be two whole numbers {m n}, not '1:4'} {CARQUAD PARAMETER}}
test mirror-ratio-three {three numbers as ratio fail} -body {
    call -ratio {1 4 2}
} -result {1 {carquad: mos_mirror -ratio must be two whole numbers {m n}, not '1 4 2'} {CARQUAD PARAMETER}}
test mirror-ratio-fraction {a fractional side fails} -body {
    call -ratio {1 2.5}
} -result {1 {carquad: mos_mirror -ratio n must be a whole number, not '2.5'} {CARQUAD PARAMETER}}
test mirror-order-garbled {an unbalanced list as order fails} -body {
    lassign [call -order "B \{A B"] status message
    list $status [string match {carquad: mos_mirror -order must be a list of the labels A and B*} $message]
} -result {1 1}
test mirror-order-label {a label other than A and B fails} -body {
    call -order {B C B}
} -result {1 {carquad: mos_mirror -order label must be A (reference) or B (output), not 'C'} {CARQUAD PARAMETER}}
test mirror-dummies-garbled {'' as dummies fails} -body {
    call -dummies {}
} -result {1 {carquad: mos_mirror -dummies must be a whole number, not ''} {CARQUAD PARAMETER}}
test mirror-origin-garbled {a one-number origin fails} -body {
    call -origin 5
} -result {1 {carquad: mos_mirror -origin must be a point {x y}, not '5'} {CARQUAD PARAMETER}}
test mirror-prefix-garbled {a prefix that is not a name fails} -body {
    call -prefix 9m
} -match glob -result {1 {carquad: mos_mirror -prefix must be a name*} *}
test mirror-unknown-type {an unknown device type fails} -body {
    call -type nfet
} -result {1 {carquad: mos_mirror -type must be nmos or pmos, not 'nfet'} {CARQUAD PARAMETER}}
test mirror-unknown-option {an unknown option fails} -body {
    call -space 0.5
} -match glob -result {1 {carquad: mos_mirror: unknown option '-space'*} *}
test mirror-odd-arguments {an option without a value fails} -body {
    call -w
} -match glob -result {1 {carquad: mos_mirror: options come in pairs*} *}

# Drawing in Magic

# Body that checks for paint of the named layer under every returned box
set boxes_covered {
    flatten tflat
    load tflat
    set missing {}
    foreach key {gate source reference output bulk} {
        lassign [dict get $drawn $key box] x1 y1 x2 y2
        set layer [dict get $drawn $key layer]
        select clear
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        select area $layer
        if {[lsearch [lindex [what -list] 0] $layer] < 0} {lappend missing $key}
    }
    report missing $missing
}

test mirror-magic-nmos {a 1:4 nmos mirror draws 5 units and 2 dummies, with metal at every box returned} -body {
    set out [magic_run::run [string map [list @COVERED@ $boxes_covered] {
        set drawn [carquad::mos_mirror -type nmos -w 40 -l 1 -nf 4 -order {B B A B B} -origin {10 20}]
        report units [lmap unit [dict get $drawn units] {dict get $unit instance}]
        report bbox [dict get $drawn bbox]
        select top cell
        report cellbox [box values]
        save_cell
        @COVERED@
    }]]
    set same 1
    foreach returned [dict get $out bbox] measured [dict get $out cellbox] {
        if {abs($returned - $measured) > 0.003} {set same 0}
    }
    set dir [dict get $out dir]
    list [dict get $out units] [magic_run::uses $dir] [dict get $out missing] $same \
        [lrange [dict get $out bbox] 0 1] [expr {"nwell" in [magic_run::layers $dir]}]
} -result {{mB_0 mB_1 mA_2 mB_3 mB_4} 7 {} 1 {10.0 20.0} 0}

test mirror-magic-pmos {a 2:2 pmos mirror draws 4 units and 2 dummies in an n-well} -body {
    set out [magic_run::run [string map [list @COVERED@ $boxes_covered] {
        set drawn [carquad::mos_mirror -type pmos -w 8 -l 0.5 -nf 2 -ratio {2 2} -dummies 2 -prefix p]
        report units [lmap unit [dict get $drawn units] {dict get $unit instance}]
        report bbox [dict get $drawn bbox]
        select top cell
        report cellbox [box values]
        save_cell
        @COVERED@
    }]]
    set same 1
    foreach returned [dict get $out bbox] measured [dict get $out cellbox] {
        if {abs($returned - $measured) > 0.003} {set same 0}
    }
    set dir [dict get $out dir]
    list [dict get $out units] [magic_run::uses $dir] [dict get $out missing] $same \
        [expr {"nwell" in [magic_run::layers $dir]}]
} -result {{pB_0 pA_1 pA_2 pB_3} 6 {} 1 1}

# Magic's own extraction of a 1:2 mirror: every finger's terminals on the nets planned
test mirror-magic-wiring {the reference is a diode, the outputs share a drain and the dummies sit on the sources} -body {
    set out [magic_run::run {
        set drawn [carquad::mos_mirror -type nmos -w 4 -l 0.5 -nf 2 -ratio {1 2}]
        foreach {key name} {gate G output OUT source S bulk B} {
            carquad::port_at $name [dict get $drawn $key layer] {*}[carquad::centre [dict get $drawn $key box]]
        }
        save_cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o t.spice
        set channel [open t.spice]
        set devices {}
        foreach line [split [read $channel] \n] {
            if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sg13_hv_nmos} $line -> d g s b]} {
                lappend devices [list [lsort [list $d $s]] $g $b]
            }
        }
        close $channel
        report devices [lsort $devices]
    }]
    dict get $out devices
} -result {{{G S} G B} {{G S} G B} {{OUT S} G B} {{OUT S} G B} {{OUT S} G B} {{OUT S} G B} {{S S} S B} {{S S} S B}}

test mirror-magic-wiring-pmos {a pmos mirror is wired the same way, with the n-well on the tap} -body {
    set out [magic_run::run {
        set drawn [carquad::mos_mirror -type pmos -w 4 -l 0.4 -nf 2 -ratio {2 2} -dummies 2]
        foreach {key name} {gate G output OUT source S bulk B} {
            carquad::port_at $name [dict get $drawn $key layer] {*}[carquad::centre [dict get $drawn $key box]]
        }
        save_cell
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice -o t.spice
        set channel [open t.spice]
        set devices {}
        foreach line [split [read $channel] \n] {
            if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) sg13_hv_pmos} $line -> d g s b]} {
                lappend devices [list [lsort [list $d $s]] $g $b]
            }
        }
        close $channel
        report devices [lsort $devices]
    }]
    set counts {}
    foreach device [dict get $out devices] {
        dict incr counts $device
    }
    set counts
} -result {{{G S} G B} 4 {{OUT S} G B} 4 {{S S} S B} 4}

test mirror-magic-fail-draws-nothing {a failing call leaves the cell empty} -body {
    set out [magic_run::run {
        foreach bad {{-l 0.445} {-order {A B B B B}} {-nf 3} {-dummies 0} {-ratio {1 1}} {-type nfet} {-w 10x}} {
            catch {carquad::mos_mirror {*}$bad}
        }
        save_cell
    }]
    set dir [dict get $out dir]
    list [magic_run::uses $dir] [magic_run::layers $dir]
} -result {0 {}}

test mirror-magic-name-clash {a second call with the same prefix fails and adds nothing} -body {
    set out [magic_run::run {
        carquad::mos_mirror -origin {0 0}
        save_cell
        set before [exec cat t.mag]
        report status [catch {carquad::mos_mirror -origin {0 50}} message]
        report message $message
        save_cell
        report same [expr {[exec cat t.mag] eq $before}]
    }]
    list [dict get $out status] [dict get $out message] [dict get $out same] [magic_run::uses [dict get $out dir]]
} -result {1 {carquad: mos_mirror: an instance mdummy0 is already in the cell (choose another -prefix)} 1 6}

magic_run::cleanup
cleanupTests
