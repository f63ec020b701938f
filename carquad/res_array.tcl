# Matched rppd strips in a common-centroid row, with tied dummy strips

namespace eval carquad::res {
    # SG13G2 layout rules
    variable wmin 0.5      ;# Rppd.a, min. GatPoly width 0.50
    variable lmin 0.5      ;# Rppd.e, min. SalBlock length 0.50
    # Strip space, set by EXTBlock as SalBlock (Sal.b) and pSD (pSD.b) merge between strips
    variable smin 0.31     ;# EXTB.b, min. EXTBlock space or notch 0.31
    variable rule_space "EXTB.b, min. EXTBlock space"
    # Generator's finger spacing (res_spacing 0.48)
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
    set options [carquad::options res_array $defaults $arguments]
    if {[dict get $options -space] eq ""} {
        dict set options -space $sdefault
    }
    carquad::length "res_array -w" [dict get $options -w] $wmin "Rppd.a, min. rppd width"
    carquad::length "res_array -l" [dict get $options -l] $lmin "Rppd.e, min. rppd length"
    carquad::length "res_array -space" [dict get $options -space] $smin $rule_space
    set dummies [dict get $options -dummies]
    carquad::count "res_array -dummies" $dummies
    carquad::at_least "res_array -dummies" $dummies 1 "a dummy strip at each end"
    set order [dict get $options -order]
    if {[catch {llength $order} count] || $count == 0} {
        carquad::fail "res_array -order must be a non-empty list of labels, not '$order'"
    }
    foreach label $order {
        carquad::label_name "res_array -order label" $label
    }
    if {[carquad::off_centre [list $order]] ne ""} {
        carquad::fail "res_array -order {$order} is not common-centroid: each label's mean position must be the centre"
    }
    carquad::point "res_array -origin" [dict get $options -origin]
    carquad::word "res_array -prefix" [dict get $options -prefix]
    return $options
}

proc carquad::res_array {args} {
    set options [carquad::res::check $args]
    return [carquad::res::draw $options]
}

namespace eval carquad::res {
    # Output of the kit's rppd generator with bar 0, guard 0, vias 1
    variable head 0.43      ;# poly head past the body
    variable pad_in 0.095   ;# metal1 head pad, from the body end
    variable pad_out 0.385
    variable pad_side 0.02  ;# metal1 pad inset
    variable m2_side 0.07   ;# metal2 pad inset
    variable m2_over 0.04   ;# metal2 pad past the metal1 pad
    variable m2_area 0.144  ;# M2.d, min. Metal2 area
    # Metal1 tie rail for the dummies
    variable rail_width 0.5
    variable rail_gap 0.3   ;# above M1.e 0.22, wide metal1 space
}

proc carquad::res::draw {options} {
    variable head
    variable pad_in
    variable pad_out
    variable pad_side
    variable m2_side
    variable m2_over
    variable m2_area
    variable rail_width
    variable rail_gap
    set w [dict get $options -w]
    set l [dict get $options -l]
    set space [dict get $options -space]
    set order [dict get $options -order]
    set dummies [dict get $options -dummies]
    set prefix [dict get $options -prefix]
    lassign [dict get $options -origin] origin_x origin_y

    # Strips and dummies, left to right
    set all {}
    for {set dummy 0} {$dummy < $dummies} {incr dummy} {
        lappend all [list ${prefix}dummy$dummy "" -1]
    }
    set index 0
    foreach label $order {
        lappend all [list ${prefix}${label}_$index $label $index]
        incr index
    }
    for {set dummy $dummies} {$dummy < 2 * $dummies} {incr dummy} {
        lappend all [list ${prefix}dummy$dummy "" -1]
    }

    # Name clashes
    foreach item $all {
        set name [lindex $item 0]
        if {[carquad::instance_exists $name]} {
            carquad::fail "res_array: an instance $name is already in the cell (choose another -prefix)"
        }
    }

    # Frame from the origin up
    set pitch [expr {$w + $space}]
    set rail_y1 $origin_y
    set rail_y2 [expr {$origin_y + $rail_width}]
    set strip_y [expr {$rail_y2 + $rail_gap + $pad_out - $head}]   ;# bottom of the poly heads
    set body_y1 [expr {$strip_y + $head}]
    set body_y2 [expr {$body_y1 + $l}]
    set top_y [expr {$body_y2 + $head}]
    set x_end [expr {$origin_x + [llength $all] * $pitch - $space}]

    # Strips, pads and straps
    set placed {}
    set strips {}
    set saved [box values]
    if {[catch {
        set x $origin_x
        foreach item $all {
            lassign $item name label index
            carquad::place sg13g2::rppd $name $x $strip_y \
                [list w $w l $l nx 1 m 1 bar 0 guard 0 vias 1 dummy 0]
            lappend placed $name
            set pad_x1 [expr {$x + $pad_side}]
            set pad_x2 [expr {$x + $w - $pad_side}]
            set top [list $pad_x1 [expr {$body_y2 + $pad_in}] $pad_x2 [expr {$body_y2 + $pad_out}]]
            set bottom [list $pad_x1 [expr {$body_y1 - $pad_out}] $pad_x2 [expr {$body_y1 - $pad_in}]]
            if {($w - 2 * $m2_side) * ($pad_out - $pad_in + 2 * $m2_over) < $m2_area} {
                # Metal2 pads widened for M2.d
                set low [expr {$pad_in - $m2_over}]
                set high [expr {$pad_out + $m2_over}]
                carquad::paint_box metal2 [list $x [expr {$body_y2 + $low}] [expr {$x + $w}] [expr {$body_y2 + $high}]]
                carquad::paint_box metal2 [list $x [expr {$body_y1 - $high}] [expr {$x + $w}] [expr {$body_y1 - $low}]]
            }
            if {$index < 0} {
                # Dummy strap into the rail
                carquad::paint_box metal1 [list $pad_x1 $rail_y1 $pad_x2 [lindex $top 3]]
            } else {
                lappend strips [dict create label $label index $index instance $name top $top bottom $bottom]
            }
            set x [expr {$x + $pitch}]
        }
        # Tie rail
        carquad::paint_box metal1 [list $origin_x $rail_y1 $x_end $rail_y2]
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "res_array: drawing failed: $message"
    }
    box values {*}$saved
    return [dict create strips $strips tie [list $origin_x $rail_y1 $x_end $rail_y2] \
        bbox [list $origin_x $origin_y $x_end $top_y] pitch $pitch]
}
