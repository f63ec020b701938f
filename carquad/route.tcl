# Wires, via arrays and pins shared by the cell scripts

namespace eval carquad::route {
    # Per level: Magic cut box, cut space, lower and upper metal enclosure
    variable cuts {
        1 {0.2 0.21 0.05 0.05} 2 {0.2 0.21 0.05 0.05} 3 {0.2 0.21 0.05 0.05} 4 {0.2 0.21 0.05 0.05}
        5 {0.62 0.22 0.0 0.32} 6 {1.9 0.06 0.0 0.05}
    }
}

proc carquad::rect {layer x1 y1 x2 y2} {
    carquad::paint_box $layer [list $x1 $y1 $x2 $y2]
}

# Straight wire of the given width between two points on one axis, square ends
proc carquad::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    carquad::rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Vias of one level filling a box, with both metals over the whole box. At most three rows
# or three columns of Via1 to Via4, so the array needs no wider space (V*.b1).
proc carquad::vias {level x1 y1 x2 y2} {
    variable route::cuts
    if {![dict exists $cuts $level]} {
        error "carquad: no via level $level"
    }
    lassign [dict get $cuts $level] cut space low high
    set inset [expr {max($low, $high)}]
    set pitch [expr {$cut + $space}]
    set nx [expr {int(floor(($x2 - $x1 - 2 * $inset - $cut) / $pitch + 1e-6)) + 1}]
    set ny [expr {int(floor(($y2 - $y1 - 2 * $inset - $cut) / $pitch + 1e-6)) + 1}]
    if {$nx < 1 || $ny < 1} {
        error "carquad: no room for a via$level in {$x1 $y1 $x2 $y2}"
    }
    if {$level <= 4 && $nx > 3 && $ny > 3} {
        set ny 3
    }
    carquad::rect metal$level $x1 $y1 $x2 $y2
    carquad::rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    # Only the first cut is snapped, so every cut keeps the exact pitch wherever the box lies
    set x0 [carquad::snap [expr {($x1 + $x2 - ($nx - 1) * $pitch - $cut) / 2.0}]]
    set y0 [carquad::snap [expr {($y1 + $y2 - ($ny - 1) * $pitch - $cut) / 2.0}]]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set x [expr {$x0 + $i * $pitch}]
            set y [expr {$y0 + $j * $pitch}]
            carquad::rect via$level $x $y [expr {$x + $cut}] [expr {$y + $cut}]
        }
    }
}

# Via arrays of every level from metal(from) up to metal(to) on one box
proc carquad::stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        carquad::vias $level $x1 $y1 $x2 $y2
    }
}

# A square stack around a point
proc carquad::post {from to x y size} {
    set half [expr {$size / 2.0}]
    carquad::stack $from $to [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc carquad::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Labelled port on a painted box
proc carquad::pin {name layer x1 y1 x2 y2} {
    carquad::rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Labelled port at a point on existing paint
proc carquad::port_at {name layer x y} {
    box values [carquad::um $x] [carquad::um $y] [carquad::um $x] [carquad::um $y]
    label $name c $layer
    port make
}

# Via of one level on a 0.3 um spine or track
proc carquad::via {level x y} {
    carquad::vias $level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc carquad::vline {layer x y1 y2} {
    carquad::wire $layer 0.3 $x $y1 $x $y2
}

proc carquad::hline {layer y x1 x2} {
    carquad::wire $layer 0.3 $x1 $y $x2 $y
}

# Centre x of a box standing upright, and its lower and upper ends
proc carquad::spine {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

# Net name at a point on existing paint, without a port. A net that only npn13G2 terminals
# reach is best left unlabelled: the extraction joins those terminals where the net is named, and
# a label away from the transistors takes the wiring's resistance out of their path.
proc carquad::name {net layer x y} {
    box values [carquad::um $x] [carquad::um $y] [carquad::um $x] [carquad::um $y]
    label $net c $layer
}

# Metal2 link between the head pads of two neighbouring rppd strips
proc carquad::head_link {left right} {
    lassign $left x1 y1
    lassign $right - - x2 y2
    carquad::rect metal2 [expr {$x1 + 0.07}] [expr {$y1 - 0.04}] [expr {$x2 - 0.07}] [expr {$y2 + 0.04}]
}

# Metal3 link between two head pads, offset um above (below, when negative) them
proc carquad::head_bridge {left right offset} {
    lassign [carquad::centre $left] xa ya
    lassign [carquad::centre $right] xb
    set y [expr {$ya + $offset}]
    foreach x [list $xa $xb] {
        carquad::via 2 $x $ya
        carquad::vline metal3 $x $ya $y
    }
    carquad::hline metal3 $y $xa $xb
}
