# Matched rppd strips in a common-centroid row, with tied dummy strips

namespace eval carquad::res {
    # SG13G2 layout rules
    variable wmin 0.5      ;# Rppd.a  Min. GatPoly width = 0.50
    variable lmin 0.5      ;# Rppd.e  Min. SalBlock length = 0.50
    # Strip to strip space: EXTBlock, which covers each strip's body, must keep EXTB.b; SalBlock
    # (Sal.b) and pSD (pSD.b) of neighbouring strips merge in Magic's GDS. Checked by the kit's
    # KLayout deck at 0.31 (clean) and 0.18 (EXTB.b errors).
    variable smin 0.31     ;# EXTB.b  Min. EXTBlock space or notch = 0.31
    variable rule_space "EXTB.b, min. EXTBlock space"
    # Default space: the kit's rppd generator's own finger spacing (res_spacing 0.48)
    variable sdefault 0.48
    variable defaults {-w 4 -l 20 -order {A B B A} -dummies 1 -space "" -origin {0 0} -prefix r}
}

proc carquad::res::check {arguments} {
    variable wmin
    variable lmin
    variable smin
    variable sdefault
    variable rule_space
    variable defaults
    set o [carquad::options res_array $defaults $arguments]
    if {[dict get $o -space] eq ""} {
        dict set o -space $sdefault
    }
    carquad::length "res_array -w" [dict get $o -w] $wmin "Rppd.a, min. rppd width"
    carquad::length "res_array -l" [dict get $o -l] $lmin "Rppd.e, min. rppd length"
    carquad::length "res_array -space" [dict get $o -space] $smin $rule_space
    set dummies [dict get $o -dummies]
    carquad::count "res_array -dummies" $dummies
    carquad::at_least "res_array -dummies" $dummies 1 "a dummy strip at each end"
    set order [dict get $o -order]
    if {[catch {llength $order} n] || $n == 0} {
        carquad::fail "res_array -order must be a non-empty list of labels, not '$order'"
    }
    foreach label $order {
        carquad::word "res_array -order label" $label
    }
    if {![carquad::centred $order]} {
        carquad::fail "res_array -order {$order} is not common-centroid: each label's mean position must be the centre"
    }
    carquad::point "res_array -origin" [dict get $o -origin]
    carquad::word "res_array -prefix" [dict get $o -prefix]
    return $o
}

proc carquad::res_array {args} {
    set o [carquad::res::check $args]
    return [carquad::res::draw $o]
}

namespace eval carquad::res {
    # Geometry of the kit's rppd generator (bar 0, guard 0, vias 1), measured from its output:
    # poly heads reach 0.43 past the body; the metal1 head pad spans 0.095 to 0.385 past it,
    # 0.02 in from each side, under a via1 row and a metal2 pad (0.055 to 0.425, 0.07 in).
    variable head 0.43
    variable pad_in 0.095
    variable pad_out 0.385
    variable pad_side 0.02
    variable m2_side 0.07   ;# metal2 pad: 0.07 in from the sides
    variable m2_over 0.04   ;# and 0.04 past the metal1 pad at both ends
    variable m2_area 0.144  ;# M2.d  Min. Metal2 area
    # Dummy tie rail: metal1, below the bottom head pads
    variable rail_width 0.5
    variable rail_gap 0.3    ;# >= M1.e 0.22 (wide metal1 space)
}

proc carquad::res::draw {o} {
    variable head
    variable pad_in
    variable pad_out
    variable pad_side
    variable m2_side
    variable m2_over
    variable m2_area
    variable rail_width
    variable rail_gap
    set w [dict get $o -w]
    set l [dict get $o -l]
    set space [dict get $o -space]
    set order [dict get $o -order]
    set dummies [dict get $o -dummies]
    set prefix [dict get $o -prefix]
    lassign [dict get $o -origin] ox oy

    # Every strip, left to right: {name label index}
    set all {}
    for {set k 0} {$k < $dummies} {incr k} {
        lappend all [list ${prefix}dummy$k "" -1]
    }
    set index 0
    foreach label $order {
        lappend all [list $prefix$label$index $label $index]
        incr index
    }
    for {set k $dummies} {$k < 2 * $dummies} {incr k} {
        lappend all [list ${prefix}dummy$k "" -1]
    }
    foreach item $all {
        set name [lindex $item 0]
        if {[carquad::instance_exists $name]} {
            carquad::fail "res_array: an instance $name is already in the cell (choose another -prefix)"
        }
    }

    # Vertical frame, from the origin: rail, gap, bottom pad zone, strip
    set pitch [expr {$w + $space}]
    set rail_y1 $oy
    set rail_y2 [expr {$oy + $rail_width}]
    set strip_y [expr {$rail_y2 + $rail_gap + $pad_out - $head}]   ;# lower edge of the poly heads
    set body_y1 [expr {$strip_y + $head}]
    set body_y2 [expr {$body_y1 + $l}]
    set top_y [expr {$body_y2 + $head}]
    set x_end [expr {$ox + [llength $all] * $pitch - $space}]

    set placed {}
    set strips {}
    set saved [box values]
    if {[catch {
        set x $ox
        foreach item $all {
            lassign $item name label index
            carquad::place sg13g2::rppd $name $x $strip_y \
                [list w $w l $l nx 1 m 1 bar 0 guard 0 vias 1 dummy 0]
            lappend placed $name
            set px1 [expr {$x + $pad_side}]
            set px2 [expr {$x + $w - $pad_side}]
            set top [list $px1 [expr {$body_y2 + $pad_in}] $px2 [expr {$body_y2 + $pad_out}]]
            set bottom [list $px1 [expr {$body_y1 - $pad_out}] $px2 [expr {$body_y1 - $pad_in}]]
            if {($w - 2 * $m2_side) * ($pad_out - $pad_in + 2 * $m2_over) < $m2_area} {
                # A narrow strip's metal2 head pad is under M2.d: widen it to the strip
                set lo [expr {$pad_in - $m2_over}]
                set hi [expr {$pad_out + $m2_over}]
                carquad::paint_box metal2 [list $x [expr {$body_y2 + $lo}] [expr {$x + $w}] [expr {$body_y2 + $hi}]]
                carquad::paint_box metal2 [list $x [expr {$body_y1 - $hi}] [expr {$x + $w}] [expr {$body_y1 - $lo}]]
            }
            if {$index < 0} {
                # Dummy: strap over the strip from the top pad down into the rail
                carquad::paint_box metal1 [list $px1 $rail_y1 $px2 [lindex $top 3]]
            } else {
                lappend strips [dict create label $label index $index instance $name top $top bottom $bottom]
            }
            set x [expr {$x + $pitch}]
        }
        carquad::paint_box metal1 [list $ox $rail_y1 $x_end $rail_y2]
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "res_array: drawing failed: $message"
    }
    box values {*}$saved
    return [dict create strips $strips tie [list $ox $rail_y1 $x_end $rail_y2] \
        bbox [list $ox $oy $x_end $top_y] pitch $pitch]
}
