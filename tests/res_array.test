# Tests of carquad::res_array in tclsh and in Magic
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root carquad]
package require carquad
source [file join $root tests cases magic_run.tcl]

# Status, message and errorcode of a call
proc call {args} {
    set status [catch {carquad::res_array {*}$args} message options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    return [list $status $message $code]
}

# Just past each limit
test res-w-below-min {width 5 nm under Rppd.a fails} -body {
    call -w 0.495
} -match glob -result {1 {carquad: res_array -w = 0.495 is below 0.5 (Rppd.a*} {CARQUAD PARAMETER}}
test res-w-at-min {the minimum width passes the checks} -body {
    carquad::res::check {-w 0.5 -l 0.5}
    list ok
} -result ok
test res-l-below-min {length 5 nm under Rppd.e fails} -body {
    call -l 0.495
} -match glob -result {1 {carquad: res_array -l = 0.495 is below 0.5 (Rppd.e*} {CARQUAD PARAMETER}}
test res-w-off-grid {a width off the 5 nm grid fails} -body {
    call -w 4.002
} -match glob -result {1 {carquad: res_array -w = 4.002 is off the 0.005 um grid} *}
test res-space-below-min {spacing 5 nm under EXTB.b fails} -body {
    call -space 0.305
} -match glob -result {1 {carquad: res_array -space = 0.305 is below 0.31 (EXTB.b*} *}
test res-space-at-min {spacing at EXTB.b passes the checks; the default is 0.48} -body {
    dict get [carquad::res::check {-space 0.31}] -space
    dict get [carquad::res::check {}] -space
} -result 0.48
test res-dummies-zero {no dummies fails} -body {
    call -dummies 0
} -match glob -result {1 {carquad: res_array -dummies = 0 is below 1 *} *}
test res-dummies-fraction {a fractional dummy count fails} -body {
    call -dummies 1.5
} -result {1 {carquad: res_array -dummies must be a whole number, not '1.5'} {CARQUAD PARAMETER}}
test res-order-not-centred {an order that is not common-centroid fails} -body {
    call -order {A B A B}
} -match glob -result {1 {carquad: res_array -order {A B A B} is not common-centroid*} *}
test res-order-empty {an empty order fails} -body {
    call -order {}
} -match glob -result {1 {carquad: res_array -order must be a non-empty list*} *}
test res-order-centred-ok {common-centroid orders pass the checks} -body {
    foreach order {{A B B A} {A B A} {A B B A B A A B} {A}} {
        carquad::res::check [list -order $order]
    }
    list ok
} -result ok
test res-negative-width {a negative width fails} -body {
    call -w -4
} -match glob -result {1 {carquad: res_array -w = -4 is below 0.5*} *}

# Garbled values
test res-w-garbled {'4x' as width fails} -body {
    call -w 4x
} -result {1 {carquad: res_array -w must be a number, not '4x'} {CARQUAD PARAMETER}}
test res-l-empty {'' as length fails} -body {
    call -l {}
} -result {1 {carquad: res_array -l must be a number, not ''} {CARQUAD PARAMETER}}
test res-space-garbled {'0.5um' as space fails} -body {
    call -space 0.5um
} -result {1 {carquad: res_array -space must be a number, not '0.5um'} {CARQUAD PARAMETER}}
test res-dummies-garbled {'' as dummies fails} -body {
    call -dummies {}
} -result {1 {carquad: res_array -dummies must be a whole number, not ''} {CARQUAD PARAMETER}}
test res-order-garbled {an unbalanced list as order fails} -body {
    lassign [call -order "A \{B"] status message
    list $status [string match {carquad: res_array -order must be a non-empty list*} $message]
} -result {1 1}
test res-label-garbled {a label that is not a name fails} -body {
    call -order {A B-1 B-1 A}
} -match glob -result {1 {carquad: res_array -order label must be a name*} *}
test res-label-dummy {the label dummy is kept for the dummies} -body {
    call -order {dummy B B dummy}
} -result {1 {carquad: res_array -order label 'dummy' is kept for the dummies} {CARQUAD PARAMETER}}
test res-origin-garbled {a one-number origin fails} -body {
    call -origin 5
} -result {1 {carquad: res_array -origin must be a point {x y}, not '5'} {CARQUAD PARAMETER}}
test res-unknown-option {an unknown option fails} -body {
    call -width 4
} -match glob -result {1 {carquad: res_array: unknown option '-width'*} *}
test res-odd-arguments {an option without a value fails} -body {
    call -w
} -match glob -result {1 {carquad: res_array: options come in pairs*} *}

# Drawing in Magic
test res-magic-draws {a valid call draws 4 strips and 2 dummies, with metal1 at every box returned} -body {
    set out [magic_run::run {
        set drawn [carquad::res_array -w 4 -l 20 -order {A B B A} -dummies 1 -origin {10 20}]
        report strips [llength [dict get $drawn strips]]
        report labels [lmap strip [dict get $drawn strips] {dict get $strip label}]
        report bbox [dict get $drawn bbox]
        select top cell
        report cellbox [box values]
        save_cell
        # Metal1 under every returned box
        flatten tflat
        load tflat
        set missing {}
        set boxes [list tie [dict get $drawn tie]]
        foreach strip [dict get $drawn strips] {
            lappend boxes [dict get $strip instance]/top [dict get $strip top] [dict get $strip instance]/bottom [dict get $strip bottom]
        }
        foreach {where area} $boxes {
            lassign $area x1 y1 x2 y2
            select clear
            box values ${x1}um ${y1}um ${x2}um ${y2}um
            select area metal1
            if {[lsearch [lindex [what -list] 0] metal1] < 0} {lappend missing $where}
        }
        report missing $missing
    }]
    list [dict get $out strips] [dict get $out labels] [magic_run::uses [dict get $out dir]] \
        [dict get $out missing] [lrange [dict get $out bbox] 0 1]
} -result {4 {A B B A} 6 {} {10 20}}

test res-magic-bbox {the returned bbox is the cell's bounding box} -body {
    set out [magic_run::run {
        set drawn [carquad::res_array -w 2 -l 10 -order {A B A} -dummies 2 -origin {0 0}]
        select top cell
        report bbox [dict get $drawn bbox]
        report cellbox [box values]
        save_cell
    }]
    set same 1
    foreach returned [dict get $out bbox] measured [dict get $out cellbox] {
        if {abs($returned - $measured) > 0.003} {set same 0}
    }
    list $same [magic_run::uses [dict get $out dir]]
} -result {1 7}

test res-magic-fail-draws-nothing {a failing call leaves the cell empty} -body {
    set out [magic_run::run {
        foreach bad {{-w 0.495} {-order {A B A B}} {-dummies 0} {-l 4x}} {
            catch {carquad::res_array {*}$bad}
        }
        save_cell
    }]
    set dir [dict get $out dir]
    list [magic_run::uses $dir] [magic_run::layers $dir]
} -result {0 {}}

test res-magic-name-clash {a second call with the same prefix fails and adds nothing} -body {
    set out [magic_run::run {
        carquad::res_array -origin {0 0}
        save_cell
        set before [exec cat t.mag]
        report status [catch {carquad::res_array -origin {0 50}} message]
        report message $message
        save_cell
        report same [expr {[exec cat t.mag] eq $before}]
    }]
    list [dict get $out status] [dict get $out message] [dict get $out same] [magic_run::uses [dict get $out dir]]
} -result {1 {carquad: res_array: an instance rdummy0 is already in the cell (choose another -prefix)} 1 6}

magic_run::cleanup
cleanupTests
