# Matched npn13G2 devices on a common-centroid grid, each of several instances in parallel
#
# KLayout draws the kit's SG13_dev PCell into a GDS file that Magic reads as a read-only cell,
# because the GDS of Magic's own npn generator fails the kit's deck. Every matched instance
# carries the same Metal3 stubs for C, B and E, which cross one Metal4 bus per label over its
# row, and a Via3 picks the label's bus. Metal3 spines over the left dummies join the rows.

namespace eval carquad::hbt {
    # PCell and model range of Nx (npn13G2 RangeConstraint(1, 10), model "Valid numbers: NX = 1 - 10")
    variable nxmin 1
    variable nxmax 10
    # Neighbours' pSD rings merge at 0 or stand apart by pSD.b
    variable smin 0.31     ;# pSD.b, min. pSD space 0.31
    # Buses of four labels fill the height of a device
    variable labels_max 4
    variable defaults {-grid {{A B} {B A}} -nx 1 -dummies 1 -space 0 -origin {0 0} -prefix q}
    # Folder for the generated device GDS; empty means pcells/ under the working folder
    variable folder ""
}

proc carquad::hbt::check {arguments} {
    variable nxmin
    variable nxmax
    variable smin
    variable labels_max
    variable defaults
    set options [carquad::options hbt_pair $defaults $arguments]

    set nx [dict get $options -nx]
    carquad::count "hbt_pair -nx" $nx
    carquad::at_least "hbt_pair -nx" $nx $nxmin "npn13G2 PCell and model, Nx from 1"
    carquad::at_most "hbt_pair -nx" $nx $nxmax "npn13G2 PCell and model, Nx up to 10"
    set dummies [dict get $options -dummies]
    carquad::count "hbt_pair -dummies" $dummies
    carquad::at_least "hbt_pair -dummies" $dummies 1 "a dummy instance at each row end"
    set space [dict get $options -space]
    carquad::number "hbt_pair -space" $space
    carquad::at_least "hbt_pair -space" $space 0 "instances may abut but not overlap"
    carquad::on_grid "hbt_pair -space" $space
    if {$space > 1e-9 && $space < $smin - 1e-9} {
        carquad::fail "hbt_pair -space = $space is below $smin (pSD.b, min. pSD space), or give 0 to merge the neighbours' pSD"
    }

    # Grid shape, labels and counts
    set grid [dict get $options -grid]
    if {[catch {llength $grid} rows] || $rows == 0} {
        carquad::fail "hbt_pair -grid must be a non-empty list of rows, not '$grid'"
    }
    set columns -1
    set counts [dict create]
    foreach row $grid {
        if {[catch {llength $row} length] || $length == 0} {
            carquad::fail "hbt_pair -grid row '$row' must be a non-empty list of labels"
        }
        if {$columns >= 0 && $length != $columns} {
            carquad::fail "hbt_pair -grid {$grid} is not rectangular: rows of $columns and $length labels"
        }
        set columns $length
        foreach label $row {
            carquad::label_name "hbt_pair -grid label" $label
            dict incr counts $label
        }
    }
    if {[dict size $counts] > $labels_max} {
        carquad::fail "hbt_pair -grid has [dict size $counts] labels, at most $labels_max fit the buses over a row"
    }
    dict for {label count} $counts {
        if {$count % 2} {
            carquad::fail "hbt_pair -grid has an odd count of $label ($count): each label needs an even count of at least 2"
        }
    }
    set label [carquad::off_centre $grid]
    if {$label ne ""} {
        carquad::fail "hbt_pair -grid {$grid} is not common-centroid: label $label is off centre"
    }
    carquad::point "hbt_pair -origin" [dict get $options -origin]
    carquad::word "hbt_pair -prefix" [dict get $options -prefix]
    return $options
}

proc carquad::hbt_pair {args} {
    set options [carquad::hbt::check $args]
    return [carquad::hbt::draw $options]
}

# Device cell from the kit's PCell

namespace eval carquad::hbt {
    variable script {
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

layout = pya.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": "@NX@"})
cell = layout.create_cell("@CELL@")
cell.copy_tree(device)

# Pin boxes, named by the texts at their centres
texts = [shape.dtext for shape in cell.shapes(layout.find_layer(63, 0)).each() if shape.is_text()]
for layer in ((8, 2), (10, 2)):
    for shape in cell.shapes(layout.find_layer(*layer)).each():
        box = shape.dbbox()
        names = [text.string for text in texts if box.contains(pya.DPoint(text.x, text.y))]
        for name in names:
            if name in ("C", "B", "E"):
                print("PIN", name, box.left, box.bottom, box.right, box.top)
ring = max((shape.dbbox() for shape in cell.shapes(layout.find_layer(1, 0)).each()), key=lambda box: box.area())
print("RING", ring.left, ring.bottom, ring.right, ring.top)
box = cell.dbbox()
print("BBOX", box.left, box.bottom, box.right, box.top)

options = pya.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(cell.cell_index())
layout.write("@GDS@", options)
}
}

# Cell name and geometry of the device for Nx, made and read into Magic once per session
proc carquad::hbt::device {nx} {
    variable script
    variable folder
    variable made
    set cell carquad_npn13G2_nx$nx
    if {[info exists made($cell)] && [cellname list exists $cell] ne "0"} {
        return $made($cell)
    }

    set where [expr {$folder eq "" ? [file join [pwd] pcells] : $folder}]
    file mkdir $where
    set gds [file join $where $cell.gds]
    set path [file join $where $cell.py]
    set channel [open $path w]
    puts $channel [string map [list @NX@ $nx @CELL@ $cell @GDS@ $gds] $script]
    close $channel
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set output [exec env PDK_ROOT=$pdk KLAYOUT_PATH=[file join $pdk ihp-sg13g2 libs.tech klayout] \
        klayout -zz -r $path 2>@1]

    set geometry [dict create]
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "PIN"} {
            dict set geometry [lindex $line 1] [lmap value [lrange $line 2 5] {carquad::snap $value}]
        } elseif {[lindex $line 0] in {RING BBOX}} {
            dict set geometry [string tolower [lindex $line 0]] [lmap value [lrange $line 1 4] {carquad::snap $value}]
        }
    }
    foreach key {C B E ring bbox} {
        if {![dict exists $geometry $key]} {
            error "KLayout gave no $key for $cell: $output"
        }
    }
    if {![file exists $gds]} {
        error "KLayout wrote no $gds: $output"
    }

    # Read-only, so that Magic writes the PCell's own GDS; a cell left from an earlier
    # session is used as it is
    if {[cellname list exists $cell] eq "0"} {
        set readonly [gds readonly]
        gds readonly true
        set status [catch {gds read $gds} message]
        gds readonly $readonly
        if {$status} {
            error "reading $gds: $message"
        }
    }
    set made($cell) [dict create cell $cell {*}$geometry]
    return $made($cell)
}

proc carquad::hbt::place {cell name x y} {
    box values [carquad::um $x] [carquad::um $y] [carquad::um $x] [carquad::um $y]
    getcell $cell child 0 0 parent [carquad::um $x] [carquad::um $y]
    identify $name
    if {![carquad::instance_exists $name]} {
        error "could not place $name"
    }
}

namespace eval carquad::hbt {
    # Wiring, in um
    variable wire 0.3          ;# Metal3 stubs and spines, Metal4 buses; a Via3 box of 0.2 and 0.05 round it
    variable track 0.52        ;# bus pitch, M4.b 0.21 between 0.3 wires
    variable pad 0.4           ;# Via1 and Via2 pad, M2.d 0.144 um2
    variable c_offset 0.775    ;# C pad centre left of the C strip
    variable b_offset 0.725    ;# B pad centre right of the B strip
    variable c_lift 0.47       ;# first C bus above the C strip centre
    variable b_drop 0.46       ;# first B bus below the B strip centre
    variable ring_width 0.5    ;# the PCell's Activ ring
    variable contact 0.3       ;# psc strip, Cnt.a 0.16 and Cnt.c 0.07 each side
    variable bar 0.35          ;# half width of a dummy's Metal1 bar, the emitter's Metal1
    variable side 0.35         ;# a dummy's C-to-B side bars, 0.225 clear of the emitter's Metal1 (M1.b 0.18)
    variable margin 0.2        ;# buses in from the bbox
}

# Coordinates to the nm, without the float's tail
proc carquad::hbt::clean {values} {
    return [lmap value $values {expr {double([format %.3f $value])}}]
}

# Bus track of a label in a row. Odd rows reverse the label order, so that over two rows the
# labels share the tracks evenly.
proc carquad::hbt::track_index {order row label} {
    set index [lsearch -exact $order $label]
    return [expr {$row % 2 ? [llength $order] - 1 - $index : $index}]
}

proc carquad::hbt::draw {options} {
    variable wire
    variable track
    variable pad
    variable c_offset
    variable b_offset
    variable c_lift
    variable b_drop
    variable ring_width
    variable contact
    variable bar
    variable side
    variable margin
    set grid [dict get $options -grid]
    set nx [dict get $options -nx]
    set dummies [dict get $options -dummies]
    set space [dict get $options -space]
    set prefix [dict get $options -prefix]
    lassign [dict get $options -origin] origin_x origin_y

    # Labels in order of first appearance
    set order {}
    foreach row $grid {
        foreach label $row {
            if {$label ni $order} {
                lappend order $label
            }
        }
    }
    set labels [llength $order]
    set rows [llength $grid]
    set columns [expr {[llength [lindex $grid 0]] + 2 * $dummies}]

    # Instances, rows from the top: name, label ("" for a dummy), row, column in the grid
    set all {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set k 0} {$k < $dummies} {incr k} {
            lappend all [list ${prefix}dummy_${row}_$k "" $row -1 $k]
        }
        set column 0
        foreach label [lindex $grid $row] {
            lappend all [list ${prefix}${label}_${row}_$column $label $row $column [expr {$dummies + $column}]]
            incr column
        }
        for {set k $dummies} {$k < 2 * $dummies} {incr k} {
            lappend all [list ${prefix}dummy_${row}_$k "" $row -1 [expr {$columns - 2 * $dummies + $k}]]
        }
    }
    foreach item $all {
        set name [lindex $item 0]
        if {[carquad::instance_exists $name]} {
            carquad::fail "hbt_pair: an instance $name is already in the cell (choose another -prefix)"
        }
    }

    set placed {}
    set saved [box values]
    if {[catch {
        set device [device $nx]
        set cell [dict get $device cell]
        lassign [dict get $device bbox] dx1 dy1 dx2 dy2
        lassign [dict get $device ring] rx1 ry1 rx2 ry2
        lassign [dict get $device C] cx1 cy1 cx2 cy2
        lassign [dict get $device B] bx1 by1 bx2 by2
        lassign [dict get $device E] ex1 ey1 ex2 ey2
        set pitch_x [expr {$dx2 - $dx1 + $space}]
        set pitch_y [expr {$dy2 - $dy1 + $space}]
        set x_end [expr {$origin_x + $columns * $pitch_x - $space}]
        set y_end [expr {$origin_y + $rows * $pitch_y - $space}]

        # Pads, stubs and tracks of one instance, from its origin
        set c_x [carquad::snap [expr {$cx1 - $c_offset}]]
        set c_y [carquad::snap [expr {($cy1 + $cy2) / 2.0}]]
        set b_x [carquad::snap [expr {$bx2 + $b_offset}]]
        set b_y [carquad::snap [expr {($by1 + $by2) / 2.0}]]
        set e_x [carquad::snap [expr {($ex1 + $ex2) / 2.0}]]
        set e_y [carquad::snap [expr {($ey1 + $ey2) / 2.0}]]
        set half [expr {$wire / 2.0}]
        # Tracks by index: C upwards, E and B downwards, so that the buses next to each other
        # across the groups and across rows belong to one label
        for {set i 0} {$i < $labels} {incr i} {
            lappend tracks(C) [carquad::snap [expr {$c_y + $c_lift + $i * $track}]]
            lappend tracks(E) [carquad::snap [expr {$e_y + (($labels - 1) / 2.0 - $i) * $track}]]
            lappend tracks(B) [carquad::snap [expr {$b_y - $b_drop - ($labels - 1 - $i) * $track}]]
        }

        set c_top [expr {[tcl::mathfunc::max {*}$tracks(C)] + $half}]
        set b_bottom [expr {[tcl::mathfunc::min {*}$tracks(B)] - $half}]
        set e_low [expr {[tcl::mathfunc::min {*}$tracks(E)] - $half}]
        set e_high [expr {[tcl::mathfunc::max {*}$tracks(E)] + $half}]

        # Spines centred over the left dummies, label by label, C E B and B E C in turn, so
        # that neighbouring labels meet on like terminals
        set spine_x {}
        set first [expr {$origin_x + ($dummies * $pitch_x - $space - (3 * $labels - 1) * $track) / 2.0}]
        set j 0
        set turn 0
        foreach label $order {
            foreach terminal [expr {$turn % 2 ? {B E C} : {C E B}}] {
                dict set spine_x $terminal $label [carquad::snap [expr {$first + $j * $track}]]
                incr j
            }
            incr turn
        }

        foreach item $all {
            lassign $item name label row column slot
            set x [expr {$origin_x - $dx1 + $slot * $pitch_x}]
            set y [expr {$origin_y - $dy1 + ($rows - 1 - $row) * $pitch_y}]
            place $cell $name $x $y
            lappend placed $name

            # Substrate contacts along the ring's bottom side
            set ring_y [expr {$y + $ry1 + $ring_width / 2.0}]
            carquad::rect psc [expr {$x + $rx1 + $ring_width}] [expr {$ring_y - $contact / 2.0}] \
                [expr {$x + $rx2 - $ring_width}] [expr {$ring_y + $contact / 2.0}]

            if {$label eq ""} {
                # A dummy with every junction at 0 V gives the self-heating VBIC model a NaN
                # temperature and stalls the operating point, so the emitter is left unconnected.
                # C joins B over the strip ends on both sides, and B goes down to the ring.
                carquad::rect metal1 [expr {$x - $bar}] [expr {$y + $ry1}] [expr {$x + $bar}] [expr {$y + $by2}]
                carquad::rect metal1 [expr {$x + $cx1}] [expr {$y + $by1}] [expr {$x + $cx1 + $side}] [expr {$y + $cy2}]
                carquad::rect metal1 [expr {$x + $cx2 - $side}] [expr {$y + $by1}] [expr {$x + $cx2}] [expr {$y + $cy2}]
                continue
            }

            # C and B up to Metal3 beside their strips, E from its Metal2
            carquad::rect metal1 [expr {$x + $c_x}] [expr {$y + $cy1}] [expr {$x + $cx1}] [expr {$y + $cy2}]
            carquad::post 1 3 [expr {$x + $c_x}] [expr {$y + $c_y}] $pad
            carquad::rect metal1 [expr {$x + $bx2}] [expr {$y + $by1}] [expr {$x + $b_x}] [expr {$y + $by2}]
            carquad::post 1 3 [expr {$x + $b_x}] [expr {$y + $b_y}] $pad
            carquad::vias 2 [expr {$x + $ex1}] [expr {$y + $ey1}] [expr {$x + $ex2}] [expr {$y + $ey2}]

            # Stubs across every bus of their terminal, and a Via3 onto the label's own
            carquad::rect metal3 [expr {$x + $c_x - $half}] [expr {$y + $c_y - $pad / 2.0}] \
                [expr {$x + $c_x + $half}] [expr {$y + $c_top}]
            carquad::rect metal3 [expr {$x + $b_x - $half}] [expr {$y + $b_bottom}] \
                [expr {$x + $b_x + $half}] [expr {$y + $b_y + $pad / 2.0}]
            carquad::rect metal3 [expr {$x + $e_x - $half}] [expr {$y + $e_low}] \
                [expr {$x + $e_x + $half}] [expr {$y + $e_high}]
            set index [track_index $order $row $label]
            foreach terminal {C B E} stub_x [list $c_x $b_x $e_x] {
                set track_y [lindex $tracks($terminal) $index]
                carquad::post 3 4 [expr {$x + $stub_x}] [expr {$y + $track_y}] $wire
            }
        }

        # Each row: a Metal1 tie over the rings' bottom sides and the buses of every label
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$origin_y - $dy1 + ($rows - 1 - $row) * $pitch_y}]
            set rail($row) [list [expr {$origin_x - $dx1 + $rx1}] [expr {$y + $ry1}] \
                [expr {$x_end - $dx2 + $rx2}] [expr {$y + $ry1 + $ring_width}]]
            carquad::paint_box metal1 $rail($row)
            foreach terminal {C B E} {
                foreach label $order {
                    set track_y [expr {$y + [lindex $tracks($terminal) [track_index $order $row $label]]}]
                    carquad::rect metal4 [expr {$origin_x + $margin}] [expr {$track_y - $half}] \
                        [expr {$x_end - $margin}] [expr {$track_y + $half}]
                    carquad::post 3 4 [dict get $spine_x $terminal $label] $track_y $wire
                }
            }
        }

        # Rows tied over the last ring's right side, away from the spines
        lassign $rail([expr {$rows - 1}]) tx1 ty1 tx2 ty2
        carquad::rect metal1 [expr {$tx2 - $ring_width}] $ty1 $tx2 [lindex $rail(0) 3]

        # Spines from the bottom row's lowest bus to the top row's highest
        set low [expr {$origin_y - $dy1 + $b_bottom}]
        set high [expr {$origin_y - $dy1 + ($rows - 1) * $pitch_y + $c_top}]
        set devices [dict create]
        foreach label $order {
            set names {}
            foreach item $all {
                if {[lindex $item 1] eq $label} {
                    lappend names [lindex $item 0]
                }
            }
            dict set devices $label instances $names
            foreach terminal {C B E} {
                set sx [dict get $spine_x $terminal $label]
                set box [list [expr {$sx - $half}] $low [expr {$sx + $half}] $high]
                carquad::paint_box metal3 $box
                dict set devices $label $terminal [clean $box]
            }
        }
    } message]} {
        carquad::remove $placed
        box values {*}$saved
        error "hbt_pair: drawing failed: $message"
    }
    box values {*}$saved
    return [dict create devices $devices tie [clean $rail([expr {$rows - 1}])] \
        bbox [clean [list $origin_x $origin_y $x_end $y_end]] pitch [clean [list $pitch_x $pitch_y]]]
}
