# Matched cap_cmim units on a common-centroid grid, inside a ring of dummy units

namespace eval carquad::cap {
    # SG13G2 layout rules, and the size range of the kit's cap_cmim generator
    variable smin 0.6      ;# MIM.b  Min. MIM space = 0.60
    variable sizemin 2.0   ;# cap_cmim wmin/lmin of the kit's generator (above MIM.a 1.14 and MIM.f 1.30 um2)
    variable sizemax 30.0  ;# cap_cmim wmax/lmax of the kit's generator (below MIM.g 5625 um2)
    variable defaults {-size 4.9 -grid {{A B} {B A}} -space 0.6 -ring 1 -origin {0 0} -prefix c}
}

proc carquad::cap::check {arguments} {
    variable smin
    variable sizemin
    variable sizemax
    variable defaults
    set o [carquad::options cap_array $defaults $arguments]
    set size [dict get $o -size]
    carquad::length "cap_array -size" $size $sizemin "cap_cmim minimum side of the kit's generator, wmin = lmin = 2.0"
    carquad::at_most "cap_array -size" $size $sizemax "cap_cmim maximum side of the kit's generator, wmax = lmax = 30"
    carquad::length "cap_array -space" [dict get $o -space] $smin "MIM.b, min. MIM space 0.60"
    set ring [dict get $o -ring]
    carquad::count "cap_array -ring" $ring
    carquad::at_least "cap_array -ring" $ring 1 "a ring of dummy units"
    set grid [dict get $o -grid]
    if {[catch {llength $grid} rows] || $rows == 0} {
        carquad::fail "cap_array -grid must be a non-empty list of rows, not '$grid'"
    }
    set columns -1
    foreach row $grid {
        if {[catch {llength $row} n] || $n == 0} {
            carquad::fail "cap_array -grid row '$row' must be a non-empty list of labels"
        }
        if {$columns >= 0 && $n != $columns} {
            carquad::fail "cap_array -grid {$grid} is not rectangular: rows of $columns and $n labels"
        }
        set columns $n
        foreach label $row {
            carquad::word "cap_array -grid label" $label
        }
    }
    # Common centroid in both axes: every label's mean row and mean column are the centre
    set flat {}
    foreach row $grid {
        lappend flat {*}$row
    }
    foreach label [lsort -unique $flat] {
        set rsum 0.0
        set csum 0.0
        set count 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $grid $r $c] eq $label} {
                    set rsum [expr {$rsum + $r}]
                    set csum [expr {$csum + $c}]
                    incr count
                }
            }
        }
        if {abs($rsum / $count - ($rows - 1) / 2.0) > 1e-9 || abs($csum / $count - ($columns - 1) / 2.0) > 1e-9} {
            carquad::fail "cap_array -grid {$grid} is not common-centroid: label $label is off centre"
        }
    }
    carquad::point "cap_array -origin" [dict get $o -origin]
    carquad::word "cap_array -prefix" [dict get $o -prefix]
    return $o
}

proc carquad::cap_array {args} {
    set o [carquad::cap::check $args]
    return [carquad::cap::draw $o]
}

namespace eval carquad::cap {
    # Geometry of the kit's cap_cmim generator, measured from its output: the Metal5 bottom
    # plate surrounds the MIM by 0.6 (MIM.c); TopMetal1 covers the MIM 0.2 in from its edges.
    variable plate_margin 0.6
    variable top_inset 0.2
    variable top_min 1.64   ;# TM1.a: for a 2 um MIM the generator draws 1.64, 0.18 in
    # Dummy links: a 0.62 via5 box (TopVia1 0.42 + 0.1 Metal5, TV1.a/TV1.c) under TopMetal1
    # 1.64 wide (TM1.a) that encloses it by 0.32 more (TV1.d)
    variable via 0.62
    variable link_width 1.64
    variable tab 0.95       ;# Metal5 tab and TopMetal1 stub past an outer dummy's plate
    variable rail 1.0       ;# height of the Metal5 tie rail
}

proc carquad::cap::draw {o} {
    variable plate_margin
    variable top_inset
    variable top_min
    variable via
    variable link_width
    variable tab
    variable rail
    set size [dict get $o -size]
    set grid [dict get $o -grid]
    set space [dict get $o -space]
    set ring [dict get $o -ring]
    set prefix [dict get $o -prefix]
    lassign [dict get $o -origin] ox oy

    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set nr [expr {$rows + 2 * $ring}]
    set nc [expr {$columns + 2 * $ring}]
    set plate [expr {$size + 2 * $plate_margin}]
    set pitch [expr {$plate + $space}]
    set x0 [expr {$ox + $tab}]
    set y0 [expr {$oy + $rail + $tab}]

    # Every position: label ("" for a dummy), instance name
    set names {}
    for {set i 0} {$i < $nr} {incr i} {
        for {set j 0} {$j < $nc} {incr j} {
            set r [expr {$i - $ring}]
            set c [expr {$j - $ring}]
            if {$r >= 0 && $r < $rows && $c >= 0 && $c < $columns} {
                set label($i,$j) [lindex $grid $r $c]
                set name($i,$j) $prefix$label($i,$j)_${r}_$c
            } else {
                set label($i,$j) ""
                set name($i,$j) ${prefix}dummy_${i}_$j
            }
            if {[carquad::instance_exists $name($i,$j)]} {
                carquad::fail "cap_array: an instance $name($i,$j) is already in the cell (choose another -prefix)"
            }
            # Plate box
            set px1 [expr {$x0 + $j * $pitch}]
            set py1 [expr {$y0 + ($nr - 1 - $i) * $pitch}]
            set box($i,$j) [list $px1 $py1 [expr {$px1 + $plate}] [expr {$py1 + $plate}]]
        }
    }
    set x_end [expr {$x0 + $nc * $pitch - $space + $tab}]
    set y_end [expr {$y0 + $nr * $pitch - $space + $tab}]
    set tie [list $ox $oy $x_end [expr {$oy + $rail}]]

    set placed {}
    set units {}
    set saved [box values]
    if {[catch {
        for {set i 0} {$i < $nr} {incr i} {
            for {set j 0} {$j < $nc} {incr j} {
                lassign $box($i,$j) px1 py1 px2 py2
                carquad::place sg13g2::cap_cmim $name($i,$j) $px1 $py1 \
                    [list w $size l $size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
                lappend placed $name($i,$j)
                if {$label($i,$j) ne ""} {
                    # TopMetal1 0.2 in from the MIM's edges, but at least TM1.a (1.64) wide
                    set t [expr {$plate / 2.0 - max($size / 2.0 - $top_inset, $top_min / 2.0)}]
                    lappend units [dict create label $label($i,$j) \
                        row [expr {$i - $ring}] col [expr {$j - $ring}] instance $name($i,$j) \
                        top [list [expr {$px1 + $t}] [expr {$py1 + $t}] [expr {$px2 - $t}] [expr {$py2 - $t}]] \
                        bottom $box($i,$j)]
                }
            }
        }
        # Dummies: Metal5 bridges to neighbouring dummies, then each one's TopMetal1 joined to its
        # plate through a TopVia1 on its outward side
        set half [expr {$link_width / 2.0}]
        set v [expr {$via / 2.0}]
        for {set i 0} {$i < $nr} {incr i} {
            for {set j 0} {$j < $nc} {incr j} {
                if {$label($i,$j) ne ""} continue
                lassign $box($i,$j) px1 py1 px2 py2
                if {$j + 1 < $nc && $label($i,[expr {$j + 1}]) eq ""} {
                    carquad::paint_box metal5 [list $px2 $py1 [expr {$px2 + $space}] $py2]
                }
                if {$i + 1 < $nr && $label([expr {$i + 1}],$j) eq ""} {
                    carquad::paint_box metal5 [list $px1 [expr {$py1 - $space}] $px2 $py1]
                }
                set xc [expr {($px1 + $px2) / 2.0}]
                set yc [expr {($py1 + $py2) / 2.0}]
                if {$i < $ring} {
                    set direction N
                } elseif {$nr - 1 - $i < $ring} {
                    set direction S
                } elseif {$j < $ring} {
                    set direction W
                } else {
                    set direction E
                }
                # outer: the link leaves the array; inner: it crosses the gap to the next dummy out
                switch $direction {
                    N {set outer [expr {$i == 0}]}
                    S {set outer [expr {$i == $nr - 1}]}
                    W {set outer [expr {$j == 0}]}
                    E {set outer [expr {$j == $nc - 1}]}
                }
                set reach [expr {$outer ? $tab : $space + $plate / 2.0}]
                set vmid [expr {$outer ? $v : $space / 2.0}]
                switch $direction {
                    N {
                        set stub [list [expr {$xc - $half}] $yc [expr {$xc + $half}] [expr {$py2 + $reach}]]
                        set tabbox [list [expr {$xc - $half}] $py2 [expr {$xc + $half}] [expr {$py2 + $tab}]]
                        set cut [list [expr {$xc - $v}] [expr {$py2 + $vmid - $v}] [expr {$xc + $v}] [expr {$py2 + $vmid + $v}]]
                    }
                    S {
                        set stub [list [expr {$xc - $half}] [expr {$py1 - $reach}] [expr {$xc + $half}] $yc]
                        set tabbox [list [expr {$xc - $half}] [expr {$py1 - $tab}] [expr {$xc + $half}] $py1]
                        set cut [list [expr {$xc - $v}] [expr {$py1 - $vmid - $v}] [expr {$xc + $v}] [expr {$py1 - $vmid + $v}]]
                    }
                    W {
                        set stub [list [expr {$px1 - $reach}] [expr {$yc - $half}] $xc [expr {$yc + $half}]]
                        set tabbox [list [expr {$px1 - $tab}] [expr {$yc - $half}] $px1 [expr {$yc + $half}]]
                        set cut [list [expr {$px1 - $vmid - $v}] [expr {$yc - $v}] [expr {$px1 - $vmid + $v}] [expr {$yc + $v}]]
                    }
                    E {
                        set stub [list $xc [expr {$yc - $half}] [expr {$px2 + $reach}] [expr {$yc + $half}]]
                        set tabbox [list $px2 [expr {$yc - $half}] [expr {$px2 + $tab}] [expr {$yc + $half}]]
                        set cut [list [expr {$px2 + $vmid - $v}] [expr {$yc - $v}] [expr {$px2 + $vmid + $v}] [expr {$yc + $v}]]
                    }
                }
                if {$outer} {
                    carquad::paint_box metal5 $tabbox
                }
                carquad::paint_box metal6 $stub
                carquad::paint_box via5 $cut
            }
        }
        carquad::paint_box metal5 $tie
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "cap_array: drawing failed: $message"
    }
    box values {*}$saved
    return [dict create units $units tie [list layer metal5 box $tie] \
        bbox [list $ox $oy $x_end $y_end] pitch $pitch]
}
