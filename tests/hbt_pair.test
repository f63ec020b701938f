# Tests of carquad::hbt_pair in tclsh and in Magic
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root carquad]
package require carquad
source [file join $root tests cases magic_run.tcl]

# Status, message and errorcode of a call
proc call {args} {
    set status [catch {carquad::hbt_pair {*}$args} message options]
    set code [expr {$status ? [dict get $options -errorcode] : {}}]
    return [list $status $message $code]
}

# Just past each limit, and the limits themselves
test hbt-nx-below-min {Nx of 0 fails} -body {
    call -nx 0
} -match glob -result {1 {carquad: hbt_pair -nx = 0 is below 1 (npn13G2 PCell and model*} {CARQUAD PARAMETER}}
test hbt-nx-above-max {Nx of 11 fails, past the PCell's and the model's 10} -body {
    call -nx 11
} -match glob -result {1 {carquad: hbt_pair -nx = 11 is above 10 (npn13G2 PCell and model*} {CARQUAD PARAMETER}}
test hbt-nx-at-limits {Nx of 1 and 10 pass the checks} -body {
    list [dict get [carquad::hbt::check {-nx 1}] -nx] [dict get [carquad::hbt::check {-nx 10}] -nx]
} -result {1 10}
test hbt-nx-fraction {a fractional Nx fails} -body {
    call -nx 1.5
} -result {1 {carquad: hbt_pair -nx must be a whole number, not '1.5'} {CARQUAD PARAMETER}}
test hbt-space-negative {a space 5 nm under 0 fails} -body {
    call -space -0.005
} -match glob -result {1 {carquad: hbt_pair -space = -0.005 is below 0 *} {CARQUAD PARAMETER}}
test hbt-space-below-min {a space 5 nm under pSD.b fails} -body {
    call -space 0.305
} -match glob -result {1 {carquad: hbt_pair -space = 0.305 is below 0.31 (pSD.b*} {CARQUAD PARAMETER}}
test hbt-space-just-apart {a space 5 nm past abutment fails on pSD.b} -body {
    call -space 0.005
} -match glob -result {1 {carquad: hbt_pair -space = 0.005 is below 0.31 (pSD.b*} {CARQUAD PARAMETER}}
test hbt-space-at-limits {abutment and a space at pSD.b pass the checks; the default abuts} -body {
    list [dict get [carquad::hbt::check {-space 0}] -space] [dict get [carquad::hbt::check {-space 0.31}] -space] \
        [dict get [carquad::hbt::check {}] -space]
} -result {0 0.31 0}
test hbt-space-off-grid {a space off the 5 nm grid fails} -body {
    call -space 0.312
} -match glob -result {1 {carquad: hbt_pair -space = 0.312 is off the 0.005 um grid} *}
test hbt-dummies-zero {no dummies fails} -body {
    call -dummies 0
} -match glob -result {1 {carquad: hbt_pair -dummies = 0 is below 1 *} {CARQUAD PARAMETER}}
test hbt-dummies-at-min {one dummy at each row end passes the checks} -body {
    dict get [carquad::hbt::check {-dummies 1}] -dummies
} -result 1
test hbt-dummies-fraction {a fractional dummy count fails} -body {
    call -dummies 1.5
} -result {1 {carquad: hbt_pair -dummies must be a whole number, not '1.5'} {CARQUAD PARAMETER}}

# Grids
test hbt-grid-not-centred {a grid that is not common-centroid fails} -body {
    call -grid {{A B} {A B}}
} -match glob -result {1 {carquad: hbt_pair -grid {{A B} {A B}} is not common-centroid: label A is off centre} *}
test hbt-row-not-centred {a row that is not common-centroid fails} -body {
    call -grid {{A A B B}}
} -match glob -result {1 {carquad: hbt_pair -grid {{A A B B}} is not common-centroid*} *}
test hbt-grid-odd-count {a label of one instance fails, though its row is centred} -body {
    call -grid {{A B A}}
} -result {1 {carquad: hbt_pair -grid has an odd count of B (1): each label needs an even count of at least 2} {CARQUAD PARAMETER}}
test hbt-grid-odd-count-three {a label of three instances fails} -body {
    call -grid {{A B A} {A B A} {A B A}}
} -match glob -result {1 {carquad: hbt_pair -grid has an odd count of B (3)*} *}
test hbt-grid-empty {a grid of no instance fails} -body {
    call -grid {}
} -match glob -result {1 {carquad: hbt_pair -grid must be a non-empty list of rows*} {CARQUAD PARAMETER}}
test hbt-grid-empty-row {a grid with an empty row fails} -body {
    call -grid {{A B} {}}
} -match glob -result {1 {carquad: hbt_pair -grid row '' must be a non-empty list of labels} *}
test hbt-grid-ragged {a grid that is not rectangular fails} -body {
    call -grid {{A B B A} {B A}}
} -match glob -result {1 {carquad: hbt_pair -grid {{A B B A} {B A}} is not rectangular*} *}
test hbt-grid-five-labels {five labels fail, four fill the row} -body {
    call -grid {{A B C D E E D C B A}}
} -match glob -result {1 {carquad: hbt_pair -grid has 5 labels, at most 4 fit*} *}
test hbt-grid-centred-ok {pairs, the steering quad and the test cell's grid pass the checks} -body {
    foreach grid {
        {{A B} {B A}} {{A B B A}} {{A B C D} {D C B A}} {{A B C D D C B A}} {{A A} {B B} {B B} {A A}}
        {{A B A B A B B A B A B A} {B A B A B A A B A B A B}}
    } {
        carquad::hbt::check [list -grid $grid]
    }
    list ok
} -result ok

# Garbled values
test hbt-nx-garbled {'1x' as Nx fails} -body {
    call -nx 1x
} -result {1 {carquad: hbt_pair -nx must be a whole number, not '1x'} {CARQUAD PARAMETER}}
test hbt-space-garbled {'0.31um' as space fails} -body {
    call -space 0.31um
} -result {1 {carquad: hbt_pair -space must be a number, not '0.31um'} {CARQUAD PARAMETER}}
test hbt-dummies-garbled {'' as dummies fails} -body {
    call -dummies {}
} -result {1 {carquad: hbt_pair -dummies must be a whole number, not ''} {CARQUAD PARAMETER}}
test hbt-grid-garbled {an unbalanced list as grid fails} -body {
    lassign [call -grid "\{A B\} \{B"] status message
    list $status [string match {carquad: hbt_pair -grid must be a non-empty list of rows*} $message]
} -result {1 1}
test hbt-label-garbled {a label that is not a name fails} -body {
    call -grid {{A B-1} {B-1 A}}
} -match glob -result {1 {carquad: hbt_pair -grid label must be a name*} *}
test hbt-label-dummy {the label dummy is kept for the dummies} -body {
    call -grid {{dummy B} {B dummy}}
} -result {1 {carquad: hbt_pair -grid label 'dummy' is kept for the dummies} {CARQUAD PARAMETER}}
test hbt-origin-garbled {a one-number origin fails} -body {
    call -origin 5
} -result {1 {carquad: hbt_pair -origin must be a point {x y}, not '5'} {CARQUAD PARAMETER}}
test hbt-prefix-garbled {a prefix that is not a name fails} -body {
    call -prefix 1q
} -match glob -result {1 {carquad: hbt_pair -prefix must be a name*} *}
test hbt-unknown-option {an unknown option fails} -body {
    call -ny 2
} -match glob -result {1 {carquad: hbt_pair: unknown option '-ny'*} {CARQUAD PARAMETER}}
test hbt-odd-arguments {an option without a value fails} -body {
    call -nx
} -match glob -result {1 {carquad: hbt_pair: options come in pairs*} *}

# Drawing in Magic
# Magic lines that report the boxes of $drawn with no paint of their layer under them
set paint_under {
        save_cell
        flatten tflat
        load tflat
        set missing {}
        set boxes [list metal1 tie [dict get $drawn tie]]
        dict for {label device} [dict get $drawn devices] {
            foreach terminal {C B E} {
                lappend boxes metal3 $label/$terminal [dict get $device $terminal]
            }
        }
        foreach {layer where area} $boxes {
            lassign $area x1 y1 x2 y2
            select clear
            box values ${x1}um ${y1}um ${x2}um ${y2}um
            select area $layer
            if {[lsearch [lindex [what -list] 0] $layer] < 0} {lappend missing $where}
        }
        report missing $missing
}

test hbt-magic-pair {the pair draws 4 matched instances and 4 dummies, with metal under every box returned} -body {
    set out [magic_run::run [string map [list @CHECK@ $paint_under] {
        set drawn [carquad::hbt_pair -grid {{A B} {B A}} -origin {10 20}]
        report labels [dict keys [dict get $drawn devices]]
        report counts [lmap label {A B} {llength [dict get $drawn devices $label instances]}]
        report bbox [dict get $drawn bbox]
        report pitch [dict get $drawn pitch]
        @CHECK@
    }]]
    list [dict get $out labels] [dict get $out counts] [magic_run::uses [dict get $out dir]] \
        [dict get $out missing] [lrange [dict get $out bbox] 0 1] [dict get $out pitch] [dict exists $out script_error]
} -result {{A B} {2 2} 8 {} {10.0 20.0} {6.7 7.11} 0}

# Nets traced in the flattened pair from a point on the tie, on the bottom left dummy's emitter
# Metal2, C contact and B contact, and on the next matched instance's emitter Metal2
test hbt-magic-dummy-nets {a dummy's C and B are on the tie and its emitter is a net of its own} -body {
    set out [magic_run::run {
        carquad::hbt_pair -grid {{A B} {B A}} -origin {10 20}
        save_cell
        flatten tflat
        load tflat
        foreach {where x y type} {
            tie 30 20.45 metal1 E 13.95 23.33 metal2 C 13.35 24.46 ndiffc B 13.35 22.19 pbasec AE 20.65 23.33 metal2
        } {
            select clear
            box values ${x}um ${y}um ${x}um ${y}um
            select net $type
            report $where [select bbox]
        }
    }]
    set tie [dict get $out tie]
    list [expr {[dict get $out C] eq $tie}] [expr {[dict get $out B] eq $tie}] [dict get $out E] \
        [expr {[dict get $out AE] eq $tie}]
} -result {1 1 {12.425 22.545 14.275 24.1} 0}

test hbt-magic-quad {the steering quad draws 8 matched instances and 4 dummies} -body {
    set out [magic_run::run [string map [list @CHECK@ $paint_under] {
        set drawn [carquad::hbt_pair -grid {{A B C D} {D C B A}} -dummies 1]
        report labels [dict keys [dict get $drawn devices]]
        report counts [lmap label {A B C D} {llength [dict get $drawn devices $label instances]}]
        report bbox [dict get $drawn bbox]
        @CHECK@
    }]]
    list [dict get $out labels] [dict get $out counts] [magic_run::uses [dict get $out dir]] \
        [dict get $out missing] [dict get $out bbox]
} -result {{A B C D} {2 2 2 2} 12 {} {0.0 0.0 40.2 14.22}}

test hbt-magic-bbox {the returned bbox holds the cell's paint, within the pSD margin Magic leaves out} -body {
    set out [magic_run::run {
        set drawn [carquad::hbt_pair -grid {{A B B A}} -nx 2 -dummies 2 -space 0.31 -origin {-5 3}]
        select top cell
        report bbox [dict get $drawn bbox]
        report cellbox [box values]
        save_cell
    }]
    set inside 1
    foreach returned [dict get $out bbox] measured [dict get $out cellbox] sign {-1 -1 1 1} {
        set gap [expr {$sign * ($returned - $measured)}]
        if {$gap < -0.003 || $gap > 0.1} {set inside 0}
    }
    list $inside [magic_run::uses [dict get $out dir]]
} -result {1 8}

test hbt-magic-gds {the GDS that Magic writes holds the kit's PCell, read-only} -body {
    set out [magic_run::run {
        carquad::hbt_pair -grid {{A B} {B A}}
        report readonly [gds readonly]
        save_cell
        gds write t.gds
    }]
    set channel [open [file join [dict get $out dir] t.gds] rb]
    set data [read $channel]
    close $channel
    list [dict get $out readonly] [expr {[string first carquad_npn13G2_nx1 $data] >= 0}] \
        [expr {[string first npn13G2 $data] >= 0}]
} -result {0 1 1}

test hbt-magic-fail-draws-nothing {failing calls leave the cell empty} -body {
    set out [magic_run::run {
        foreach bad {{-nx 11} {-grid {{A B A}}} {-grid {{A B} {A B}}} {-dummies 0} {-space 0.2} {-space 1x} {-ny 1}} {
            catch {carquad::hbt_pair {*}$bad}
        }
        save_cell
    }]
    set dir [dict get $out dir]
    list [magic_run::uses $dir] [magic_run::layers $dir]
} -result {0 {}}

test hbt-magic-no-klayout {a call that cannot run KLayout fails and leaves the cell empty} -body {
    set out [magic_run::run {
        set path $env(PATH)
        set env(PATH) /nonexistent
        report status [catch {carquad::hbt_pair} message]
        report message $message
        set env(PATH) $path
        save_cell
    }]
    set dir [dict get $out dir]
    list [dict get $out status] [string match {hbt_pair: drawing failed:*} [dict get $out message]] \
        [magic_run::uses $dir] [magic_run::layers $dir]
} -result {1 1 0 {}}

test hbt-magic-name-clash {a second call with the same prefix fails and adds nothing} -body {
    set out [magic_run::run {
        carquad::hbt_pair -origin {0 0}
        save_cell
        set before [exec cat t.mag]
        report status [catch {carquad::hbt_pair -origin {0 50}} message]
        report message $message
        save_cell
        report same [expr {[exec cat t.mag] eq $before}]
    }]
    list [dict get $out status] [dict get $out message] [dict get $out same] [magic_run::uses [dict get $out dir]]
} -result {1 {carquad: hbt_pair: an instance qdummy_0_0 is already in the cell (choose another -prefix)} 1 8}

test hbt-magic-two-arrays {a second array with its own prefix reuses the device cell} -body {
    set out [magic_run::run {
        carquad::hbt_pair -origin {0 0}
        carquad::hbt_pair -grid {{C D D C}} -origin {0 30} -prefix p
        report cells [lsort [lsearch -all -inline [cellname list allcells] carquad_npn13G2*]]
        save_cell
    }]
    list [dict get $out cells] [magic_run::uses [dict get $out dir]]
} -result {carquad_npn13G2_nx1 14}

magic_run::cleanup
cleanupTests
