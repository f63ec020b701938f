# Current mirror of sg13_hv_nmos or sg13_hv_pmos units in one row of shared diffusion
#
# Each unit is one instance of the kit's generator with an even number of fingers, so both of its
# ends are sources and the units abut on a shared source contact. Dummy fingers close the row at
# both ends. Drains run down to two Metal2 rails under the row, sources to a Metal1 rail under
# those, and a tap rail lies at the bottom; the gate rail runs along the top.

namespace eval carquad::mirror {
    # SG13G2 layout rules
    variable lmin {nmos 0.45 pmos 0.4}   ;# Gat.a3, Gat.a4, min. 3.3 V gate length
    variable rule_l {nmos "Gat.a3, min. sg13_hv_nmos length" pmos "Gat.a4, min. sg13_hv_pmos length"}
    # Under 0.3 the generator draws dogbone contacts on a wider pitch, and at 0.15 its gate strip breaks M1.b
    variable fmin 0.3
    variable latchup 20.0   ;# LU.a, LU.b, max. distance from the device diffusion to a tie
    variable defaults {-type nmos -w 10 -l 1 -nf 2 -ratio {} -order {} -dummies 1 -origin {0 0} -prefix m}
}

# Common-centroid row for m reference and n output units: the label with fewer units is spread
# evenly and mirrored about the centre, where it sits when its count is odd
proc carquad::mirror::centred_order {m n} {
    set total [expr {$m + $n}]
    lassign [expr {$m <= $n ? {A B} : {B A}}] few many
    set count [expr {min($m, $n)}]
    set order [lrepeat $total $many]
    for {set i 0} {$i < $count / 2} {incr i} {
        set place [expr {int(floor(($i + 0.5) * $total / double($count)))}]
        lset order $place $few
        lset order [expr {$total - 1 - $place}] $few
    }
    if {$count % 2} {
        lset order [expr {$total / 2}] $few
    }
    return $order
}

proc carquad::mirror::check {arguments} {
    variable lmin
    variable rule_l
    variable fmin
    variable defaults
    set options [carquad::options mos_mirror $defaults $arguments]

    set type [dict get $options -type]
    if {$type ni {nmos pmos}} {
        carquad::fail "mos_mirror -type must be nmos or pmos, not '$type'"
    }
    carquad::length "mos_mirror -l" [dict get $options -l] [dict get $lmin $type] [dict get $rule_l $type]

    # Fingers
    set nf [dict get $options -nf]
    carquad::count "mos_mirror -nf" $nf
    carquad::at_least "mos_mirror -nf" $nf 2 "two fingers, so that a unit has a source at each end"
    if {$nf % 2} {
        carquad::fail "mos_mirror -nf = $nf must be even, so that a unit has a source at each end"
    }
    set w [dict get $options -w]
    carquad::number "mos_mirror -w" $w
    carquad::on_grid "mos_mirror -w" $w
    set finger [expr {$w / double($nf)}]
    set name "mos_mirror finger width (-w / -nf)"
    carquad::at_least $name $finger $fmin "the least finger that the kit's generator contacts without a dogbone"
    carquad::at_most $name $finger [carquad::mirror::finger_max] "LU.a and LU.b, 20 um from the diffusion to the tie under the row"
    carquad::on_grid $name $finger

    # Ratio and order; the ratio defaults to the order's counts, or to 2:2
    set order [dict get $options -order]
    if {[catch {llength $order} labels]} {
        carquad::fail "mos_mirror -order must be a list of the labels A and B, not '$order'"
    }
    foreach label $order {
        if {$label ni {A B}} {
            carquad::fail "mos_mirror -order label must be A (reference) or B (output), not '$label'"
        }
    }
    set ratio [dict get $options -ratio]
    if {$ratio eq ""} {
        set ratio [expr {$labels ? [list [llength [lsearch -all -exact $order A]] [llength [lsearch -all -exact $order B]]] : {2 2}}]
        dict set options -ratio $ratio
    }
    if {[catch {llength $ratio} sides] || $sides != 2} {
        carquad::fail "mos_mirror -ratio must be two whole numbers {m n}, not '$ratio'"
    }
    lassign $ratio m n
    foreach side {m n} {
        carquad::count "mos_mirror -ratio $side" [set $side]
        carquad::at_least "mos_mirror -ratio $side" [set $side] 1 "one unit"
    }
    if {$labels == 0} {
        if {$m % 2 && $n % 2} {
            carquad::fail "mos_mirror -ratio {$m $n} has an odd count on both sides, so no row of them is common-centroid (double both)"
        }
        dict set options -order [carquad::mirror::centred_order $m $n]
    } else {
        set as [llength [lsearch -all -exact $order A]]
        set bs [llength [lsearch -all -exact $order B]]
        if {$as != $m || $bs != $n} {
            carquad::fail "mos_mirror -order {$order} has $as A and $bs B, but -ratio {$m $n} needs $m and $n"
        }
        if {[carquad::off_centre [list $order]] ne ""} {
            carquad::fail "mos_mirror -order {$order} is not common-centroid: each label's mean position must be the centre"
        }
    }

    set dummies [dict get $options -dummies]
    carquad::count "mos_mirror -dummies" $dummies
    carquad::at_least "mos_mirror -dummies" $dummies 1 "a dummy finger at each end"
    carquad::point "mos_mirror -origin" [dict get $options -origin]
    carquad::word "mos_mirror -prefix" [dict get $options -prefix]
    return $options
}

proc carquad::mos_mirror {args} {
    set options [carquad::mirror::check $args]
    return [carquad::mirror::draw $options]
}

namespace eval carquad::mirror {
    # Output of the kit's MOS generator with guard 0, no vias, fingers of at least 0.3
    variable contact_gap 0.19   ;# gate edge to contact centre (gate_to_diffcont)
    variable contact_end 0.15   ;# diffusion end to contact centre
    variable column 0.13        ;# half width of the Metal1 over a contact
    variable column_inset 0.07  ;# Metal1 ends inside the diffusion
    variable strip_gap 0.14     ;# diffusion top to the gate strip (gate_to_polycont less half a contact)
    variable poly_end 0.18      ;# Gat.c end cap of a unit, which is contacted at the top only
    variable dummy_end 0.37     ;# poly past the diffusion at a dummy's bottom gate contact
    variable unit_top 0.37      ;# poly past the diffusion at a unit's top gate contact
    variable well 0.62          ;# NWell around the pmos diffusion (NW.c1) and the tap (NW.e1)

    # Rails under the row, from the diffusion down: reference drains and output drains on
    # Metal2, sources and the tap on Metal1
    variable rail 0.5
    variable first_gap 0.3
    variable rail_gap 0.3       ;# above M1.e 0.22 and M2.e 0.24 for wide lines
    variable gate_height 0.5
    variable via_half 0.15      ;# a Via1 box of carquad::vias
    variable overlap 0.2        ;# new Metal1 up into the generator's columns
    # Tap diffusion and contact, inset from the bulk rail's ends and long sides
    variable tap {0.1 0.05}
    variable tap_contact {0.2 0.15}
}

# Top of each rail below the diffusion, in the order reference, output, source, bulk
proc carquad::mirror::rail_tops {} {
    variable rail
    variable first_gap
    variable rail_gap
    set tops {}
    set top [expr {-$first_gap}]
    foreach name {reference output source bulk} {
        lappend tops $name $top
        set top [expr {$top - $rail - $rail_gap}]
    }
    return $tops
}

# Widest finger whose far end lies within the latch-up distance of the tap
proc carquad::mirror::finger_max {} {
    variable latchup
    variable tap
    set tie [expr {-[dict get [carquad::mirror::rail_tops] bulk] + [lindex $tap 1]}]
    return [carquad::snap [expr {$latchup - $tie}]]
}

proc carquad::mirror::draw {options} {
    variable contact_gap
    variable contact_end
    variable column
    variable column_inset
    variable strip_gap
    variable poly_end
    variable dummy_end
    variable unit_top
    variable well
    variable rail
    variable gate_height
    variable via_half
    variable overlap
    variable tap
    variable tap_contact
    set type [dict get $options -type]
    set l [dict get $options -l]
    set nf [dict get $options -nf]
    set finger [carquad::snap [expr {[dict get $options -w] / double($nf)}]]
    set order [dict get $options -order]
    set dummies [dict get $options -dummies]
    set prefix [dict get $options -prefix]
    lassign [dict get $options -origin] origin_x origin_y
    set device sg13g2::sg13_hv_$type

    # Instances left to right: name, label, index, fingers
    set all [list [list ${prefix}dummy0 "" -1 $dummies]]
    set index 0
    foreach label $order {
        lappend all [list ${prefix}${label}_$index $label $index $nf]
        incr index
    }
    lappend all [list ${prefix}dummy1 "" -1 $dummies]
    foreach item $all {
        set name [lindex $item 0]
        if {[carquad::instance_exists $name]} {
            carquad::fail "mos_mirror: an instance $name is already in the cell (choose another -prefix)"
        }
    }

    # Frame: y0 is the bottom of the diffusion, contact j sits at x_left + contact_end + j * pitch
    set margin [expr {$type eq "pmos" ? $well : 0.0}]
    set pitch [expr {$l + 2 * $contact_gap}]
    set fingers [expr {2 * $dummies + [llength $order] * $nf}]
    set tops [carquad::mirror::rail_tops]
    set bulk_bottom [expr {[dict get $tops bulk] - $rail}]
    set bottom [expr {$type eq "pmos" ? $bulk_bottom + [lindex $tap 1] - $well : $bulk_bottom}]
    set y0 [expr {$origin_y - $bottom}]
    set x_left [expr {$origin_x + $margin}]
    set x_right [expr {$x_left + $fingers * $pitch + 2 * $contact_end}]
    set gate_y1 [expr {$y0 + $finger + $strip_gap}]
    set gate_y2 [expr {$gate_y1 + $gate_height}]
    foreach name {reference output source bulk} {
        set y2($name) [expr {$y0 + [dict get $tops $name]}]
        set y1($name) [expr {$y2($name) - $rail}]
    }
    set column_top [expr {$y0 + min($column_inset + $overlap, $finger - $column_inset)}]
    set first [expr {$dummies}]
    set last [expr {$fingers - $dummies}]
    set gate [list [expr {$x_left + $contact_end + $first * $pitch}] $gate_y1 \
        [expr {$x_left + $contact_end + $last * $pitch}] $gate_y2]

    set placed {}
    set units {}
    set saved [box values]
    if {[catch {
        # Units and dummies; a dummy has its gate contact at the bottom, clear of the gate rail
        set start 0
        foreach item $all {
            lassign $item name label index count
            set x [expr {$x_left + $start * $pitch - $margin}]
            if {$index < 0} {
                set contacts {topc 0 botc 1}
                set below [expr {$type eq "pmos" ? $well : $dummy_end}]
                set above [expr {$type eq "pmos" ? $well : $poly_end}]
            } else {
                set contacts {topc 1 botc 0}
                set below [expr {$type eq "pmos" ? $well : $poly_end}]
                set above [expr {$type eq "pmos" ? $well : $unit_top}]
            }
            carquad::place $device $name $x [expr {$y0 - $below}] [list w $finger l $l nf $count m 1 \
                guard 0 {*}$contacts conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0 \
                diffcov 100 polycov 100 full_metal 1]
            lappend placed $name
            carquad::mirror::expect $name [list $x [expr {$y0 - $below}] \
                [expr {$x + $count * $pitch + 2 * ($contact_end + $margin)}] [expr {$y0 + $finger + $above}]]
            if {$index >= 0} {
                lappend units [dict create label $label index $index instance $name]
                for {set j $start} {$j <= $start + $count} {incr j} {
                    set role($j) [expr {($j - $start) % 2 ? $label : "S"}]
                }
                set centre($index) [expr {$x_left + $contact_end + ($start + $count / 2.0) * $pitch}]
            }
            incr start $count
        }

        # Gate rail along the generator's gate strips
        carquad::paint_box metal1 $gate

        # Rails
        foreach name {reference output} {
            carquad::paint_box metal2 [list $x_left $y1($name) $x_right $y2($name)]
        }
        carquad::paint_box metal1 [list $x_left $y1(source) $x_right $y2(source)]

        # Drains down to their rails, sources down to theirs
        for {set j $first} {$j <= $last} {incr j} {
            set x [expr {$x_left + $contact_end + $j * $pitch}]
            switch -- $role($j) {
                S {set end $y1(source)}
                A {set end $y1(reference)}
                B {set end $y1(output)}
            }
            carquad::paint_box metal1 [list [expr {$x - $column}] $end [expr {$x + $column}] $column_top]
            if {$role($j) ne "S"} {
                carquad::vias 1 [expr {$x - $via_half}] $end [expr {$x + $via_half}] [expr {$end + $rail}]
            }
        }

        # Dummies: gate, drains and sources joined into the source rail
        foreach {from to} [list 0 $first $last $fingers] {
            set x1 [expr {$x_left + $contact_end + $from * $pitch - $column}]
            set x2 [expr {$x_left + $contact_end + $to * $pitch + $column}]
            carquad::paint_box metal1 [list $x1 $y1(source) $x2 $column_top]
        }

        # Diode: a Metal2 strap from the reference rail up over each reference unit to the gate rail
        foreach unit $units {
            if {[dict get $unit label] ne "A"} continue
            set x $centre([dict get $unit index])
            carquad::paint_box metal2 [list [expr {$x - $via_half}] $y1(reference) [expr {$x + $via_half}] $gate_y2]
            carquad::vias 1 [expr {$x - $via_half}] $gate_y1 [expr {$x + $via_half}] $gate_y2
        }

        # Tap under the bulk rail, inside the NWell for pmos
        carquad::paint_box metal1 [list $x_left $y1(bulk) $x_right $y2(bulk)]
        set kind [expr {$type eq "pmos" ? "n" : "p"}]
        foreach layer [list hv${kind}sd hv${kind}sc] inset [list $tap $tap_contact] {
            lassign $inset along across
            carquad::paint_box $layer [list [expr {$x_left + $along}] [expr {$y1(bulk) + $across}] \
                [expr {$x_right - $along}] [expr {$y2(bulk) - $across}]]
        }
        if {$type eq "pmos"} {
            carquad::paint_box nwell [list $origin_x $origin_y [expr {$x_right + $well}] [expr {$y0 + $finger + $well}]]
        }
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "mos_mirror: drawing failed: $message"
    }
    box values {*}$saved

    set boxes [dict create \
        gate [list metal1 {*}$gate] \
        source [list metal1 $x_left $y1(source) $x_right $y2(source)] \
        reference [list metal2 $x_left $y1(reference) $x_right $y2(reference)] \
        output [list metal2 $x_left $y1(output) $x_right $y2(output)] \
        bulk [list metal1 $x_left $y1(bulk) $x_right $y2(bulk)]]
    set result [dict create units $units]
    dict for {key value} $boxes {
        dict set result $key [list layer [lindex $value 0] box [carquad::mirror::tidy [lrange $value 1 end]]]
    }
    dict set result bbox [carquad::mirror::tidy [list $origin_x $origin_y [expr {$x_right + $margin}] $gate_y2]]
    dict set result pitch [carquad::mirror::tidy $pitch]
    dict set result order $order
    return $result
}

# Coordinates without float noise
proc carquad::mirror::tidy {values} {
    return [lmap value $values {expr {double([format %.3f $value])}}]
}

# The generator's instance must have the size the drawing was planned for
proc carquad::mirror::expect {name box} {
    select cell $name
    set found [box values]
    select clear
    foreach want $box have $found {
        if {abs($want - $have) > 0.003} {
            error "the generator drew $name over {$found}, not {$box}"
        }
    }
}
