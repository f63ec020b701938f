# Matched cap_cmim units on a common-centroid grid, inside a ring of dummy units

namespace eval carquad::cap {
    # SG13G2 layout rules and the generator's size range
    variable smin 0.6      ;# MIM.b, min. MIM space 0.60
    variable sizemin 2.0   ;# generator wmin and lmin, above MIM.a 1.14 and MIM.f 1.30 um2
    variable sizemax 30.0  ;# generator wmax and lmax, below MIM.g 5625 um2
    variable defaults {-size 4.9 -grid {{A B} {B A}} -space 0.6 -ring 1 -origin {0 0} -prefix c -route none}
}

proc carquad::cap::check {arguments} {
    variable smin
    variable sizemin
    variable sizemax
    variable defaults
    set options [carquad::options cap_array $defaults $arguments]
    set size [dict get $options -size]
    carquad::length "cap_array -size" $size $sizemin "cap_cmim minimum side of the kit's generator, wmin = lmin = 2.0"
    carquad::at_most "cap_array -size" $size $sizemax "cap_cmim maximum side of the kit's generator, wmax = lmax = 30"
    carquad::length "cap_array -space" [dict get $options -space] $smin "MIM.b, min. MIM space 0.60"
    set ring [dict get $options -ring]
    carquad::count "cap_array -ring" $ring
    carquad::at_least "cap_array -ring" $ring 1 "a ring of dummy units"

    # Grid shape and labels
    set grid [dict get $options -grid]
    if {[catch {llength $grid} rows] || $rows == 0} {
        carquad::fail "cap_array -grid must be a non-empty list of rows, not '$grid'"
    }
    set columns -1
    foreach row $grid {
        if {[catch {llength $row} length] || $length == 0} {
            carquad::fail "cap_array -grid row '$row' must be a non-empty list of labels"
        }
        if {$columns >= 0 && $length != $columns} {
            carquad::fail "cap_array -grid {$grid} is not rectangular: rows of $columns and $length labels"
        }
        set columns $length
        foreach label $row {
            carquad::label_name "cap_array -grid label" $label
        }
    }

    set label [carquad::off_centre $grid]
    if {$label ne ""} {
        carquad::fail "cap_array -grid {$grid} is not common-centroid: label $label is off centre"
    }
    carquad::point "cap_array -origin" [dict get $options -origin]
    carquad::word "cap_array -prefix" [dict get $options -prefix]

    # Matched wiring
    set route [dict get $options -route]
    if {$route ni {none cross}} {
        carquad::fail "cap_array -route must be none or cross, not '$route'"
    }
    if {$route eq "cross"} {
        carquad::cap::check_cross $options
    }
    return $options
}

proc carquad::cap_array {args} {
    set options [carquad::cap::check $args]
    return [carquad::cap::draw $options]
}

namespace eval carquad::cap {
    # Output of the kit's cap_cmim generator
    variable plate_margin 0.6  ;# Metal5 plate around the MIM, MIM.c
    variable top_inset 0.2     ;# TopMetal1 inset from the MIM edges
    variable top_min 1.64      ;# TM1.a, drawn 0.18 in on a 2 um MIM
    # Dummy links
    variable via 0.62          ;# via5 box, TopVia1 0.42 and 0.1 of Metal5 (TV1.a, TV1.c)
    variable link_width 1.64   ;# TopMetal1 stub, TM1.a, 0.32 more around the box (TV1.d)
    variable tab 0.95          ;# Metal5 tab and stub past an outer dummy's plate
    variable rail 1.0          ;# Metal5 tie rail height
}

proc carquad::cap::draw {options} {
    variable plate_margin
    variable top_inset
    variable top_min
    variable via
    variable link_width
    variable tab
    variable rail
    set size [dict get $options -size]
    set grid [dict get $options -grid]
    set space [dict get $options -space]
    set ring [dict get $options -ring]
    set prefix [dict get $options -prefix]
    lassign [dict get $options -origin] origin_x origin_y

    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set total_rows [expr {$rows + 2 * $ring}]
    set total_columns [expr {$columns + 2 * $ring}]
    set plate [expr {$size + 2 * $plate_margin}]
    set pitch [expr {$plate + $space}]
    set x0 [expr {$origin_x + $tab}]
    set y0 [expr {$origin_y + $rail + $tab}]

    # Labels, names and plate boxes
    for {set i 0} {$i < $total_rows} {incr i} {
        for {set j 0} {$j < $total_columns} {incr j} {
            set row [expr {$i - $ring}]
            set column [expr {$j - $ring}]
            if {$row >= 0 && $row < $rows && $column >= 0 && $column < $columns} {
                set label($i,$j) [lindex $grid $row $column]
                set name($i,$j) $prefix$label($i,$j)_${row}_$column
            } else {
                set label($i,$j) ""
                set name($i,$j) ${prefix}dummy_${i}_$j
            }
            if {[carquad::instance_exists $name($i,$j)]} {
                carquad::fail "cap_array: an instance $name($i,$j) is already in the cell (choose another -prefix)"
            }
            set plate_x1 [expr {$x0 + $j * $pitch}]
            set plate_y1 [expr {$y0 + ($total_rows - 1 - $i) * $pitch}]
            set box($i,$j) [list $plate_x1 $plate_y1 [expr {$plate_x1 + $plate}] [expr {$plate_y1 + $plate}]]
        }
    }
    set x_end [expr {$x0 + $total_columns * $pitch - $space + $tab}]
    set y_end [expr {$y0 + $total_rows * $pitch - $space + $tab}]
    set tie [list $origin_x $origin_y $x_end [expr {$origin_y + $rail}]]

    # Units
    set placed {}
    set units {}
    set saved [box values]
    if {[catch {
        for {set i 0} {$i < $total_rows} {incr i} {
            for {set j 0} {$j < $total_columns} {incr j} {
                lassign $box($i,$j) plate_x1 plate_y1 plate_x2 plate_y2
                carquad::place sg13g2::cap_cmim $name($i,$j) $plate_x1 $plate_y1 \
                    [list w $size l $size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
                lappend placed $name($i,$j)
                if {$label($i,$j) ne ""} {
                    # TopMetal1, at least TM1.a 1.64 wide
                    set inset [expr {$plate / 2.0 - max($size / 2.0 - $top_inset, $top_min / 2.0)}]
                    lappend units [dict create label $label($i,$j) \
                        row [expr {$i - $ring}] col [expr {$j - $ring}] instance $name($i,$j) \
                        top [list [expr {$plate_x1 + $inset}] [expr {$plate_y1 + $inset}] [expr {$plate_x2 - $inset}] [expr {$plate_y2 - $inset}]] \
                        bottom $box($i,$j)]
                }
            }
        }

        # Dummy bridges and links
        set half_link [expr {$link_width / 2.0}]
        set half_via [expr {$via / 2.0}]
        for {set i 0} {$i < $total_rows} {incr i} {
            for {set j 0} {$j < $total_columns} {incr j} {
                if {$label($i,$j) ne ""} continue
                lassign $box($i,$j) plate_x1 plate_y1 plate_x2 plate_y2
                # Metal5 bridges
                if {$j + 1 < $total_columns && $label($i,[expr {$j + 1}]) eq ""} {
                    carquad::paint_box metal5 [list $plate_x2 $plate_y1 [expr {$plate_x2 + $space}] $plate_y2]
                }
                if {$i + 1 < $total_rows && $label([expr {$i + 1}],$j) eq ""} {
                    carquad::paint_box metal5 [list $plate_x1 [expr {$plate_y1 - $space}] $plate_x2 $plate_y1]
                }

                # Outward side
                set centre_x [expr {($plate_x1 + $plate_x2) / 2.0}]
                set centre_y [expr {($plate_y1 + $plate_y2) / 2.0}]
                if {$i < $ring} {
                    set direction N
                } elseif {$total_rows - 1 - $i < $ring} {
                    set direction S
                } elseif {$j < $ring} {
                    set direction W
                } else {
                    set direction E
                }

                # Outer ring or inner ring
                switch $direction {
                    N {set outer [expr {$i == 0}]}
                    S {set outer [expr {$i == $total_rows - 1}]}
                    W {set outer [expr {$j == 0}]}
                    E {set outer [expr {$j == $total_columns - 1}]}
                }
                set reach [expr {$outer ? $tab : $space + $plate / 2.0}]
                set via_offset [expr {$outer ? $half_via : $space / 2.0}]

                # Stub, tab and via
                switch $direction {
                    N {
                        set stub [list [expr {$centre_x - $half_link}] $centre_y [expr {$centre_x + $half_link}] [expr {$plate_y2 + $reach}]]
                        set tab_box [list [expr {$centre_x - $half_link}] $plate_y2 [expr {$centre_x + $half_link}] [expr {$plate_y2 + $tab}]]
                        set cut [list [expr {$centre_x - $half_via}] [expr {$plate_y2 + $via_offset - $half_via}] [expr {$centre_x + $half_via}] [expr {$plate_y2 + $via_offset + $half_via}]]
                    }
                    S {
                        set stub [list [expr {$centre_x - $half_link}] [expr {$plate_y1 - $reach}] [expr {$centre_x + $half_link}] $centre_y]
                        set tab_box [list [expr {$centre_x - $half_link}] [expr {$plate_y1 - $tab}] [expr {$centre_x + $half_link}] $plate_y1]
                        set cut [list [expr {$centre_x - $half_via}] [expr {$plate_y1 - $via_offset - $half_via}] [expr {$centre_x + $half_via}] [expr {$plate_y1 - $via_offset + $half_via}]]
                    }
                    W {
                        set stub [list [expr {$plate_x1 - $reach}] [expr {$centre_y - $half_link}] $centre_x [expr {$centre_y + $half_link}]]
                        set tab_box [list [expr {$plate_x1 - $tab}] [expr {$centre_y - $half_link}] $plate_x1 [expr {$centre_y + $half_link}]]
                        set cut [list [expr {$plate_x1 - $via_offset - $half_via}] [expr {$centre_y - $half_via}] [expr {$plate_x1 - $via_offset + $half_via}] [expr {$centre_y + $half_via}]]
                    }
                    E {
                        set stub [list $centre_x [expr {$centre_y - $half_link}] [expr {$plate_x2 + $reach}] [expr {$centre_y + $half_link}]]
                        set tab_box [list $plate_x2 [expr {$centre_y - $half_link}] [expr {$plate_x2 + $tab}] [expr {$centre_y + $half_link}]]
                        set cut [list [expr {$plate_x2 + $via_offset - $half_via}] [expr {$centre_y - $half_via}] [expr {$plate_x2 + $via_offset + $half_via}] [expr {$centre_y + $half_via}]]
                    }
                }
                if {$outer} {
                    carquad::paint_box metal5 $tab_box
                }
                carquad::paint_box metal6 $stub
                carquad::paint_box via5 $cut
            }
        }

        # Tie rail
        carquad::paint_box metal5 $tie

        if {[dict get $options -route] eq "cross"} {
            # Centre of the matched units
            lassign $box($ring,$ring) left - - top
            lassign $box([expr {$ring + 1}],[expr {$ring + 1}]) - bottom right
            set centre [list [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]]
            set terminals [carquad::cap::route_cross $options $centre \
                [list $origin_x $origin_y $x_end $y_end]]
        }
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "cap_array: drawing failed: $message"
    }
    box values {*}$saved
    set result [dict create units $units tie [list layer metal5 box $tie] \
        bbox [list $origin_x $origin_y $x_end $y_end] pitch $pitch]
    if {[info exists terminals]} {
        dict set result terminals $terminals
    }
    return $result
}

# Matched wiring of a 2 x 2 cross (-route cross)
#
# The wiring of the label at the top left (A) turned by 90 degrees about the array's centre is
# that of the other label (B). A's tops join through a TopMetal1 strip down the middle column
# channel, B's through a strip along the middle row channel that hops over A's on a TopMetal2
# bridge, and each strip runs on out of the array for its terminal. The bottom plates drop
# through Metal5 tabs and Via4 on their outer sides to Metal4 lanes under the innermost dummy
# ring, where the dummies' Metal5 shields them from the tops, and leave at the bottom corners.

namespace eval carquad::cap {
    variable pad 1.9          ;# Magic's via6: TopVia2 0.9 (TV2.a) in 0.5 of TopMetal1 (TV2.c)
    variable strip 1.9        ;# TopMetal1 strips as wide as the pads, so B's has no notch
    variable wire 1.64        ;# TopMetal1 stubs, TM1.a
    variable wire_space 1.64  ;# TM1.b
    variable bridge 2.0       ;# TopMetal2 over the pads, TM2.a
    variable top_gap 0.8      ;# unit top inside its plate from a side of 2.04 up
    variable drop 1.0         ;# Metal5 tab and Metal4 under it
    variable drop_via {0.16 1.16}  ;# Via4 box past the plate edge, 0.81 or more from the MIM as in rccr
    # Depths into the innermost ring from its inner edge
    variable hop {0.1 0.7}    ;# Via3 where a stub goes down to Metal3
    variable lane1 {1.0 1.6}  ;# inner Metal4 lane
    variable lane2 {0.9 0.3}  ;# outer Metal4 lane, measured back from the ring's outer edge
}

proc carquad::cap::check_cross {options} {
    variable strip
    variable wire
    variable wire_space
    variable top_gap
    set grid [dict get $options -grid]
    lassign [lindex $grid 0] first second
    if {[llength $grid] != 2 || [llength [lindex $grid 0]] != 2 || $first eq $second
            || [lindex $grid 1 0] ne $second || [lindex $grid 1 1] ne $first} {
        carquad::fail "cap_array -route cross needs a 2 x 2 grid with one label on each diagonal, such as {{A B} {B A}}, not {$grid}"
    }

    # Strips in the middle channels beside the unit tops
    set space [dict get $options -space]
    set space_min [carquad::snap [expr {2 * ($strip / 2.0 + $wire_space - $top_gap)}]]
    carquad::at_least "cap_array -space" $space $space_min \
        "-route cross: TM1.b 1.64 from the 1.9 um TopMetal1 strips in the middle channels to the unit tops"
    if {abs($space / 0.01 - round($space / 0.01)) > 1e-6} {
        carquad::fail "cap_array -space = $space must be a multiple of 0.01 for -route cross, so that the wiring is drawn symmetric about the array's centre on the 0.005 um grid"
    }

    # Unit stubs beside the strips
    set size [dict get $options -size]
    set size_min [carquad::snap [expr {2 * ($wire / 2.0 + $strip / 2.0 + $wire_space) - 1.2 - $space}]]
    carquad::at_least "cap_array -size" $size $size_min \
        "-route cross with -space $space: TM1.b 1.64 from the strips to the unit stubs"
}

# Box turned about the array's centre: id, r90 (clockwise), r180, r270, or mx (mirrored in x)
proc carquad::cap::turn {box how} {
    lassign $box x1 y1 x2 y2
    set xs {}
    set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2] {
        switch $how {
            id {set point [list $x $y]}
            r90 {set point [list $y [expr {-$x}]]}
            r180 {set point [list [expr {-$x}] [expr {-$y}]]}
            r270 {set point [list [expr {-$y}] $x]}
            mx {set point [list [expr {-$x}] $y]}
        }
        lappend xs [lindex $point 0]
        lappend ys [lindex $point 1]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Box from centre-relative to cell coordinates
proc carquad::cap::place_box {centre box} {
    lassign $centre centre_x centre_y
    lassign $box x1 y1 x2 y2
    return [list [carquad::snap [expr {$centre_x + $x1}]] [carquad::snap [expr {$centre_y + $y1}]] \
        [carquad::snap [expr {$centre_x + $x2}]] [carquad::snap [expr {$centre_y + $y2}]]]
}

proc carquad::cap::route_cross {options centre bbox} {
    variable plate_margin
    variable tab
    variable rail
    variable strip
    variable wire
    variable wire_space
    variable pad
    variable bridge
    variable drop
    variable drop_via
    variable hop
    variable lane1
    variable lane2
    set space [dict get $options -space]
    set plate [expr {[dict get $options -size] + 2 * $plate_margin}]
    lassign [lindex [dict get $options -grid] 0] first second
    lassign $centre centre_x centre_y
    lassign $bbox left bottom right top

    # Offsets from the centre
    set half [expr {$strip / 2.0}]
    set stub_half [expr {$wire / 2.0}]
    set unit [carquad::snap [expr {($space + $plate) / 2.0}]]
    set outer_edge [expr {$space / 2.0 + $plate}]
    set ring [expr {$outer_edge + $space}]
    set gap [expr {$half + $wire_space}]
    set top_end [expr {$top - $centre_y}]
    set right_end [expr {$right - $centre_x}]
    set bottom_end [expr {$bottom - $centre_y}]
    set left_end [expr {$left - $centre_x}]
    lassign $lane1 l1 h1
    lassign $lane2 l2 h2
    set l1 [expr {$ring + $l1}]
    set h1 [expr {$ring + $h1}]
    set l2 [expr {$ring + $plate - $l2}]
    set h2 [expr {$ring + $plate - $h2}]

    # Tops: A down the middle column channel and out at the top, B along the middle row and out
    # at the right; the stubs of B are those of A turned by 90 degrees
    set stub [list [expr {-$unit}] [expr {$unit - $stub_half}] [expr {-$half}] [expr {$unit + $stub_half}]]
    foreach how {id r180} {
        carquad::paint_box metal6 [place_box $centre [turn $stub $how]]
    }
    carquad::paint_box metal6 [place_box $centre [list [expr {-$half}] [expr {-$unit - $stub_half}] $half $top_end]]
    foreach how {r90 r270} {
        carquad::paint_box metal6 [place_box $centre [turn $stub $how]]
    }
    carquad::paint_box metal6 [place_box $centre [list [expr {-$unit - $stub_half}] [expr {-$half}] [expr {-$gap}] $half]]
    carquad::paint_box metal6 [place_box $centre [list $gap [expr {-$half}] $right_end $half]]

    # B's bridge over A's strip
    set via [list $gap [expr {-$pad / 2.0}] [expr {$gap + $pad}] [expr {$pad / 2.0}]]
    foreach how {id mx} {
        carquad::paint_box via6 [place_box $centre [turn $via $how]]
    }
    set reach [expr {$gap + $pad + ($bridge - $pad) / 2.0}]
    carquad::paint_box metal7 [place_box $centre [list [expr {-$reach}] [expr {-$bridge / 2.0}] $reach [expr {$bridge / 2.0}]]]

    # Bottoms, one side of the ring drawn for A and B and turned three times by 90 degrees, which
    # swaps A and B each time. The stub from the left unit's tab joins the inner lane; the one
    # from the right unit's tab passes under it on Metal3 to the outer lane.
    lassign $drop_via via_from via_to
    lassign $hop hop_from hop_to
    set drop_half [expr {$drop / 2.0}]
    set inner [list [expr {-$unit - $drop_half}] $l1 $h2 $h1]
    set outer [list [expr {-$h1}] $l2 [expr {$unit + $drop_half}] $h2]
    foreach how {id r90 r180 r270} {
        foreach side {-1 1} {
            set x1 [expr {$side * $unit - $drop_half}]
            set x2 [expr {$side * $unit + $drop_half}]
            carquad::paint_box metal5 [place_box $centre [turn [list $x1 $outer_edge $x2 [expr {$outer_edge + $via_to}]] $how]]
            carquad::vias 4 {*}[place_box $centre [turn [list $x1 [expr {$outer_edge + $via_from}] $x2 [expr {$outer_edge + $via_to}]] $how]]
            if {$side < 0} {
                carquad::paint_box metal4 [place_box $centre [turn [list $x1 [expr {$outer_edge + $via_from}] $x2 $h1] $how]]
            } else {
                carquad::paint_box metal4 [place_box $centre [turn [list $x1 [expr {$outer_edge + $via_from}] $x2 [expr {$ring + $hop_to}]] $how]]
                carquad::vias 3 {*}[place_box $centre [turn [list $x1 [expr {$ring + $hop_from}] $x2 [expr {$ring + $hop_to}]] $how]]
                carquad::paint_box metal3 [place_box $centre [turn [list $x1 [expr {$ring + $hop_from}] $x2 $h2] $how]]
                carquad::vias 3 {*}[place_box $centre [turn [list $x1 $l2 $x2 $h2] $how]]
            }
        }
        carquad::paint_box metal4 [place_box $centre [turn $inner $how]]
        carquad::paint_box metal4 [place_box $centre [turn $outer $how]]
    }

    # Ways out from the bottom corners where each label's inner and outer lanes meet, A to the
    # left and B down, so that both are about as long
    set a_exit [list $left_end [expr {-$h1}] [expr {-$h2}] [expr {-$l1}]]
    set b_exit [list $l1 $bottom_end $h1 [expr {-$h2}]]
    carquad::paint_box metal4 [place_box $centre $a_exit]
    carquad::paint_box metal4 [place_box $centre $b_exit]

    # Terminals at the edges of the bbox
    set top_terminal [list [expr {-$half}] [expr {$top_end - $tab}] $half $top_end]
    set right_terminal [list [expr {$right_end - $tab}] [expr {-$half}] $right_end $half]
    set a_terminal [list $left_end [expr {-$h1}] [expr {$left_end + $tab}] [expr {-$l1}]]
    set b_terminal [list $l1 $bottom_end $h1 [expr {$bottom_end + $rail + $tab}]]
    return [dict create \
        $first [dict create \
            top [list layer metal6 box [place_box $centre $top_terminal]] \
            bottom [list layer metal4 box [place_box $centre $a_terminal]]] \
        $second [dict create \
            top [list layer metal6 box [place_box $centre $right_terminal]] \
            bottom [list layer metal4 box [place_box $centre $b_terminal]]]]
}
