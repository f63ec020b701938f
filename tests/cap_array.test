# Tests of carquad::cap_array in tclsh and in Magic
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root carquad]
package require carquad
source [file join $root tests cases magic_run.tcl]

# Status, message and errorcode of a call
proc call {args} {
    set status [catch {carquad::cap_array {*}$args} message options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    return [list $status $message $code]
}
# Failure against a message pattern
proc fails_with {pattern args} {
    lassign [call {*}$args] status message code
    list $status [string match $pattern $message] $code
}

# Just past each limit
test cap-size-below-min {a side 5 nm under the generator's minimum fails} -body {
    fails_with {carquad: cap_array -size = 1.995 is below 2.0 *} -size 1.995
} -result {1 1 {CARQUAD PARAMETER}}
test cap-size-above-max {a side 5 nm over the generator's maximum fails} -body {
    fails_with {carquad: cap_array -size = 30.005 is above 30.0 *} -size 30.005
} -result {1 1 {CARQUAD PARAMETER}}
test cap-size-negative {a negative side fails} -body {
    fails_with {carquad: cap_array -size = -4.9 is below 2.0 *} -size -4.9
} -result {1 1 {CARQUAD PARAMETER}}
test cap-size-off-grid {a side off the 5 nm grid fails} -body {
    fails_with {carquad: cap_array -size = 4.901 is off the 0.005 um grid} -size 4.901
} -result {1 1 {CARQUAD PARAMETER}}
test cap-space-below-mimb {a spacing 5 nm under MIM.b fails} -body {
    fails_with {carquad: cap_array -space = 0.595 is below 0.6 (MIM.b*} -space 0.595
} -result {1 1 {CARQUAD PARAMETER}}
test cap-limits-pass {the limits themselves pass the checks} -body {
    carquad::cap::check {-size 2.0 -space 0.6 -ring 1}
    carquad::cap::check {-size 30 -space 0.6 -ring 3}
    list ok
} -result ok
test cap-ring-zero {no dummy ring fails} -body {
    fails_with {carquad: cap_array -ring = 0 is below 1 *} -ring 0
} -result {1 1 {CARQUAD PARAMETER}}
test cap-grid-not-rectangular {a grid with a short row fails} -body {
    fails_with {carquad: cap_array -grid {{A B} {B}} is not rectangular*} -grid {{A B} {B}}
} -result {1 1 {CARQUAD PARAMETER}}
test cap-grid-not-centred-rows {a grid centred in x but not in y fails} -body {
    fails_with {carquad: cap_array -grid * is not common-centroid: label A is off centre} -grid {{A A} {B B}}
} -result {1 1 {CARQUAD PARAMETER}}
test cap-grid-not-centred {side by side columns fail} -body {
    fails_with {carquad: cap_array -grid * is not common-centroid*} -grid {{A B} {A B}}
} -result {1 1 {CARQUAD PARAMETER}}
test cap-grid-centred-ok {common-centroid grids pass} -body {
    foreach grid {{{A B} {B A}} {{A B B A}} {{A B B A} {B A A B}} {{A B A} {B A B} {A B A}}} {
        carquad::cap::check [list -grid $grid]
    }
    list ok
} -result ok
test cap-grid-empty {an empty grid fails} -body {
    fails_with {carquad: cap_array -grid must be a non-empty list of rows*} -grid {}
} -result {1 1 {CARQUAD PARAMETER}}

# Matched wiring, just past each limit
test cap-route-space-below-min {a space 5 nm under the wiring's 3.58 fails} -body {
    fails_with {carquad: cap_array -space = 3.575 is below 3.58 (-route cross: TM1.b *} -route cross -size 8 -space 3.575
} -result {1 1 {CARQUAD PARAMETER}}
test cap-route-size-below-min {a side 5 nm under the wiring's minimum at the least space fails} -body {
    fails_with {carquad: cap_array -size = 2.035 is below 2.04 (-route cross with -space 3.58: TM1.b *} -route cross -size 2.035 -space 3.58
} -result {1 1 {CARQUAD PARAMETER}}
test cap-route-size-follows-space {a wider space lowers the least side} -body {
    fails_with {carquad: cap_array -size = 2.015 is below 2.02 *} -route cross -size 2.015 -space 3.6
} -result {1 1 {CARQUAD PARAMETER}}
test cap-route-space-odd {a space on the 5 nm grid but not on 10 nm puts the centre off the grid and fails} -body {
    fails_with {carquad: cap_array -space = 3.605 must be a multiple of 0.01 for -route cross*} -route cross -size 8 -space 3.605
} -result {1 1 {CARQUAD PARAMETER}}
test cap-route-limits-pass {the wiring's limits themselves pass the checks} -body {
    carquad::cap::check {-route cross -size 2.04 -space 3.58}
    carquad::cap::check {-route cross -size 2.02 -space 3.6 -ring 2}
    carquad::cap::check {-route cross -size 30 -space 3.58 -grid {{B A} {A B}}}
    list ok
} -result ok
test cap-route-default-none {without -route the array is drawn as before} -body {
    dict get [carquad::cap::check {}] -route
} -result none
test cap-route-grid-not-cross {grids other than a 2 x 2 cross of two labels cannot be routed} -body {
    set results {}
    foreach grid {{{A B B A}} {{A A} {A A}} {{A B A B} {B A B A}} {{A B} {B A} {A B} {B A}}} {
        lappend results [fails_with {carquad: cap_array -route cross needs a 2 x 2 grid with one label on each diagonal*} \
            -route cross -size 8 -space 3.6 -grid $grid]
    }
    lsort -unique $results
} -result {{1 1 {CARQUAD PARAMETER}}}

# Garbled values
test cap-size-garbled {'4.9x' as size fails} -body {
    call -size 4.9x
} -result {1 {carquad: cap_array -size must be a number, not '4.9x'} {CARQUAD PARAMETER}}
test cap-space-empty {'' as space fails} -body {
    call -space {}
} -result {1 {carquad: cap_array -space must be a number, not ''} {CARQUAD PARAMETER}}
test cap-ring-garbled {'1x' as ring fails} -body {
    call -ring 1x
} -result {1 {carquad: cap_array -ring must be a whole number, not '1x'} {CARQUAD PARAMETER}}
test cap-grid-garbled {an unbalanced grid fails} -body {
    fails_with {carquad: cap_array -grid*} -grid "{A B} \{B"
} -result {1 1 {CARQUAD PARAMETER}}
test cap-label-dummy {the label dummy is kept for the dummies} -body {
    fails_with {carquad: cap_array -grid label 'dummy' is kept for the dummies} -grid {{dummy B} {B dummy}}
} -result {1 1 {CARQUAD PARAMETER}}
test cap-prefix-garbled {a prefix that is no name fails} -body {
    fails_with {carquad: cap_array -prefix must be a name*} -prefix {1c}
} -result {1 1 {CARQUAD PARAMETER}}
test cap-route-garbled {an unknown routing fails} -body {
    list [call -route crosss] [call -route {}]
} -result {{1 {carquad: cap_array -route must be none or cross, not 'crosss'} {CARQUAD PARAMETER}} {1 {carquad: cap_array -route must be none or cross, not ''} {CARQUAD PARAMETER}}}
test cap-unknown-option {an unknown option fails} -body {
    fails_with {carquad: cap_array: unknown option '-rings'*} -rings 1
} -result {1 1 {CARQUAD PARAMETER}}

# Drawing in Magic
set check_boxes {
    # Paint under every returned box
    proc has {layer area} {
        lassign $area x1 y1 x2 y2
        select clear
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        select area
        set types [lindex [what -list] 0]
        # A unit's TopMetal1 is mimcapcontact
        set wanted [expr {$layer eq "metal6" ? {metal6 mimcapcontact} : {metal5}}]
        foreach type $wanted {
            if {$type in $types} {return 1}
        }
        return 0
    }
    flatten tflat
    load tflat
    set missing {}
    if {![has metal5 [dict get $drawn tie box]]} {lappend missing tie}
    foreach unit [dict get $drawn units] {
        if {![has metal6 [dict get $unit top]]} {lappend missing [dict get $unit instance]/top}
        if {![has metal5 [dict get $unit bottom]]} {lappend missing [dict get $unit instance]/bottom}
    }
    report missing $missing
}
test cap-magic-draws {a valid call draws 4 units in a ring of 12 dummies, with metal at every box returned and no terminals} -body {
    set out [magic_run::run [string cat {
        set drawn [carquad::cap_array -size 4.9 -grid {{A B} {B A}} -space 0.6 -ring 1 -origin {5 5}]
        report units [llength [dict get $drawn units]]
        report labels [lmap unit [dict get $drawn units] {dict get $unit label}]
        report bbox [dict get $drawn bbox]
        report tie [dict get $drawn tie layer]
        report terminals [dict exists $drawn terminals]
        save_cell
    } $check_boxes]]
    list [dict get $out units] [dict get $out labels] [magic_run::uses [dict get $out dir]] \
        [dict get $out missing] [dict get $out tie] [lrange [dict get $out bbox] 0 1] [dict get $out terminals]
} -result {4 {A B B A} 16 {} metal5 {5 5} 0}

test cap-magic-ring2 {two rings around a row of 4 draw 4 + 36 units and a bbox that is the cell's} -body {
    set out [magic_run::run [string cat {
        set drawn [carquad::cap_array -size 2 -grid {{A B B A}} -space 0.6 -ring 2 -origin {0 0}]
        report units [llength [dict get $drawn units]]
        report bbox [dict get $drawn bbox]
        select top cell
        report cellbox [box values]
        save_cell
    } $check_boxes]]
    set same 1
    foreach returned [dict get $out bbox] measured [dict get $out cellbox] {
        if {abs($returned - $measured) > 0.003} {set same 0}
    }
    list [dict get $out units] [magic_run::uses [dict get $out dir]] [dict get $out missing] $same
} -result {4 40 {} 1}

test cap-magic-fail-draws-nothing {a failing call leaves the cell empty} -body {
    set out [magic_run::run {
        foreach bad {{-size 1.995} {-space 0.595} {-ring 0} {-grid {{A B} {B}}} {-size 4.9x}} {
            catch {carquad::cap_array {*}$bad}
        }
        save_cell
    }]
    set dir [dict get $out dir]
    list [magic_run::uses $dir] [magic_run::layers $dir]
} -result {0 {}}

test cap-magic-name-clash {a second call with the same prefix fails and adds nothing} -body {
    set out [magic_run::run {
        carquad::cap_array -origin {0 0}
        save_cell
        set before [exec cat t.mag]
        report status [catch {carquad::cap_array -origin {0 100}} message]
        report message $message
        save_cell
        report same [expr {[exec cat t.mag] eq $before}]
    }]
    list [dict get $out status] [dict get $out message] [dict get $out same] [magic_run::uses [dict get $out dir]]
} -result {1 {carquad: cap_array: an instance cdummy_0_0 is already in the cell (choose another -prefix)} 1 16}

test cap-magic-route-fail-draws-nothing {a routed call that fails leaves the cell empty} -body {
    set out [magic_run::run {
        foreach bad {
            {-route cross -size 8 -space 3.6 -grid {{A B B A}}}
            {-route cross -size 8 -space 3.4}
            {-route cross -size 8 -space 3.605}
            {-route cross -size 2.035 -space 3.58}
            {-route cros -size 8 -space 3.6}
        } {
            catch {carquad::cap_array {*}$bad}
        }
        save_cell
    }]
    set dir [dict get $out dir]
    list [magic_run::uses $dir] [magic_run::layers $dir]
} -result {0 {}}

test cap-magic-route {a routed cross joins each label's tops and bottoms to its own terminals at the bbox edge} -body {
    set out [magic_run::run {
        set drawn [carquad::cap_array -size 8 -grid {{A B} {B A}} -space 3.6 -ring 1 -origin {5 5} -route cross]
        lassign [dict get $drawn bbox] bx1 by1 bx2 by2
        set inside {}
        foreach label {A B} {
            foreach {plate port} {top 1 bottom 2} {
                set terminal [dict get $drawn terminals $label $plate]
                lassign [dict get $terminal box] x1 y1 x2 y2
                lappend inside [expr {$x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2
                    && ($x1 == $bx1 || $y1 == $by1 || $x2 == $bx2 || $y2 == $by2)}]
                lassign [carquad::centre [list $x1 $y1 $x2 $y2]] x y
                carquad::port_at $label$port [dict get $terminal layer] $x $y
                lappend layers [dict get $terminal layer]
            }
        }
        report layers $layers
        report inside [lsort -unique $inside]
        lassign [carquad::centre [dict get $drawn tie box]] x y
        carquad::port_at VSS metal5 $x $y

        # Devices and coupling of the flattened routed array
        select top cell
        flatten tflat
        load tflat
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o tflat.spice
        set channel [open tflat.spice]
        set devices {}
        set caps [dict create]
        foreach line [split [read $channel] \n] {
            if {[regexp {^X\S+ (\S+) (\S+) cap_cmim} $line -> plus minus] && $plus ne "VSS"} {
                lappend devices "$plus $minus"
            }
            if {[regexp {^C\S+ (\S+) (\S+) (\S+)f} $line -> one two value]} {
                dict set caps [lsort [list $one $two]] $value
            }
        }
        close $channel
        report devices [lsort $devices]
        proc cap {one two} {
            upvar caps caps
            set key [lsort [list $one $two]]
            expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}
        }
        report imbalance [expr {[cap A1 A2] + [cap B1 A2] - [cap B1 B2] - [cap A1 B2]}]
    }]
    list [dict get $out layers] [dict get $out inside] [dict get $out devices] \
        [expr {abs([dict get $out imbalance]) < 0.005}]
} -result {{metal6 metal4 metal6 metal4} 1 {{A1 A2} {A1 A2} {B1 B2} {B1 B2}} 1}

magic_run::cleanup
cleanupTests
