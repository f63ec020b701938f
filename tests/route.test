# Tests of the via arrays and wires in carquad/route.tcl, with painting recorded instead of drawn
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root carquad]
package require carquad

# Painting recorded as {layer x1 y1 x2 y2}
proc carquad::paint_box {layer box} {
    lappend ::painted [list $layer {*}$box]
}
proc paint {script} {
    set ::painted {}
    uplevel 1 $script
    return $::painted
}
proc cuts {painted layer} {
    lmap item $painted {
        if {[lindex $item 0] ne $layer} continue
        lrange $item 1 end
    }
}
# Distinct gaps between neighbouring cuts along x, rounded to 1 nm
proc gaps {boxes} {
    set xs [lsort -real -unique [lmap box $boxes {lindex $box 0}]]
    set found {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        lappend found [format %.3f [expr {$b - $a}]]
    }
    return [lsort -unique $found]
}

test route-pitch-exact {cuts keep the exact pitch wherever the box lies} -body {
    set result {}
    foreach {x0 width} {0 1.5 23.455 1.5 20.0 1.235 20.0 1.645} {
        set painted [paint {carquad::vias 2 $x0 10.0 [expr {$x0 + $width}] 10.3}]
        lappend result [gaps [cuts $painted via2]]
    }
    set result
} -result {0.410 0.410 0.410 0.410}

test route-cuts-on-grid {every cut corner lies on the 5 nm grid} -body {
    set painted [paint {carquad::vias 2 23.4575 10.0 25.0 10.3}]
    set off 0
    foreach box [cuts $painted via2] {
        foreach value $box {
            if {abs($value / 0.005 - round($value / 0.005)) > 1e-6} {incr off}
        }
    }
    list [llength [cuts $painted via2]] $off
} -result {4 0}

test route-three-rows {a wide Via1 to Via4 box gets at most three rows} -body {
    set painted [paint {carquad::vias 3 0 0 2 2}]
    llength [lsort -unique [lmap box [cuts $painted via3] {lindex $box 1}]]
} -result 3

test route-metals {a via level paints both its metals over the whole box} -body {
    set painted [paint {carquad::vias 4 0 0 0.3 0.3}]
    list [cuts $painted metal4] [cuts $painted metal5] [llength [cuts $painted via4]]
} -result {{{0 0 0.3 0.3}} {{0 0 0.3 0.3}} 1}

test route-no-room {a box too small for one cut fails} -body {
    paint {carquad::vias 2 0 0 0.25 0.25}
} -returnCodes error -match glob -result {carquad: no room for a via2 *}

test route-unknown-level {a level without vias fails} -body {
    paint {carquad::vias 7 0 0 2 2}
} -returnCodes error -result {carquad: no via level 7}

test route-garbled-box {a garbled coordinate fails} -body {
    paint {carquad::vias 2 0 0 1x 1}
} -returnCodes error -match glob -result *

test route-wire {a wire is a box of its width around its two points} -body {
    paint {carquad::wire metal3 0.3 1.0 2.0 1.0 5.0}
} -result {{metal3 0.85 1.85 1.15 5.15}}

test route-via {a via is one cut in a 0.3 um square of both metals} -body {
    set painted [paint {carquad::via 3 1.0 2.0}]
    list [cuts $painted metal3] [cuts $painted metal4] [llength [cuts $painted via3]]
} -result {{{0.85 1.85 1.15 2.15}} {{0.85 1.85 1.15 2.15}} 1}

test route-lines {vline and hline are 0.3 um wires} -body {
    paint {
        carquad::vline metal3 1.0 2.0 5.0
        carquad::hline metal4 2.0 1.0 3.0
    }
} -result {{metal3 0.85 1.85 1.15 5.15} {metal4 0.85 1.85 3.15 2.15}}

test route-spine {a spine gives its centre x and its ends} -body {
    carquad::spine {1.9 1.06 2.2 12.71}
} -result {2.05 1.06 12.71}

proc rounded {shapes} {
    lmap shape $shapes {
        list [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {format %.3f $value}]
    }
}

test route-head-link {a head link is Metal2 from the left pad to the right one, inset as the pads' Metal2} -body {
    rounded [paint {carquad::head_link {0 0 1 0.29} {2 0 3 0.29}}]
} -result {{metal2 0.070 -0.040 2.930 0.330}}

test route-head-bridge {a head bridge climbs from both pad centres and crosses on Metal3, above or below} -body {
    set up [paint {carquad::head_bridge {0 0 1 0.3} {3 0 4 0.3} 1.0}]
    set down [paint {carquad::head_bridge {0 0 1 0.3} {3 0 4 0.3} -1.0}]
    list [lindex [rounded [lsearch -all -inline -index 0 $up metal3]] end] [llength [cuts $up via2]] \
        [lindex [rounded [lsearch -all -inline -index 0 $down metal3]] end]
} -result {{metal3 0.350 1.000 3.650 1.300} 2 {metal3 0.350 -1.000 3.650 -0.700}}

cleanupTests
