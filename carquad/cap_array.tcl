# Matched cap_cmim units on a common-centroid grid, inside a ring of dummy units

namespace eval carquad::cap {
    # SG13G2 layout rules and the generator's size range
    variable smin 0.6      ;# MIM.b, min. MIM space 0.60
    variable sizemin 2.0   ;# generator wmin and lmin, above MIM.a 1.14 and MIM.f 1.30 um2
    variable sizemax 30.0  ;# generator wmax and lmax, below MIM.g 5625 um2
    variable defaults {-size 4.9 -grid {{A B} {B A}} -space 0.6 -ring 1 -origin {0 0} -prefix c}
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
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "cap_array: drawing failed: $message"
    }
    box values {*}$saved
    return [dict create units $units tie [list layer metal5 box $tie] \
        bbox [list $origin_x $origin_y $x_end $y_end] pitch $pitch]
}
