# detector: I and Q amplitude detectors with their preamps (IHP SG13G2)
#
# Each channel is a degenerated npn13G2 pair whose collectors are AC coupled to two clamp and
# follower pairs: the clamp holds a node's valleys at VBD less a VBE and the follower reads its
# peaks, so the hold node follows the collectors' peak-to-peak swing. Each of the four sides (IP,
# IN, QP, QN) is one column of its own arrays and the others are copies of it moved right, so that
# every collector and detector node sees the same wiring; arrays of one label keep the nodes off
# each other's buses. Every terminal reaches a Metal4 track in the channel next to it on a Metal3
# stub. Run by cells/make_cell.tcl.

namespace eval detector {
    namespace path ::carquad
    variable side 33.0
    variable half 66.0
    variable cc_size 12.0
    variable ce_size 5.0
    variable re_l 12.075
    variable ch_size 20.0
    variable cbd_size 14.0
    variable pitch 1.0
}

# Metal3 stub from (x, y) to the Metal4 track at track_y
proc detector::drop {x y track_y} {
    vline metal3 $x $y $track_y
    via 3 $x $track_y
}

# Via2 onto a resistor head pad and a Metal3 stub from it to a Metal4 track; returns the stub's x
proc detector::head {pad track_y} {
    lassign [carquad::centre $pad] x y
    via 2 $x $y
    drop $x $y $track_y
    return $x
}

proc detector::spine {device terminal} {
    return [carquad::spine [dict get $device $terminal]]
}

# Track heights of a channel whose lowest track sits at y, in the order given
proc detector::channel {y nets} {
    variable pitch
    set tracks [dict create]
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $pitch}]
    }
    return $tracks
}

# A cap_cmim of the given side with its plate's lower-left corner at (x, y); returns the plate box
proc detector::cap {name x y size} {
    carquad::place sg13g2::cap_cmim $name $x $y [list w $size l $size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
    return [list $x $y [expr {$x + $size + 1.2}] [expr {$y + $size + 1.2}]]
}

# Top plate to a Metal4 track: TopMetal1 from the plate's centre to (x, y), a TopVia1 pad there
# and a Via4 onto the track
proc detector::top {plate x y} {
    lassign [carquad::centre $plate] cx cy
    carquad::wire metal6 1.64 $cx $cy $cx $y
    carquad::wire metal6 1.64 $cx $y $x $y
    carquad::vias 5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    via 4 $x $y
}

# Metal5 tab on a plate's right or bottom edge with a Via4 array kept 0.81 um off the MIM (MIM.i),
# and a Via3 under it; returns the point of the Via3
proc detector::tab {plate edge} {
    lassign $plate px1 py1 px2 py2
    if {$edge eq "right"} {
        set mid [expr {($py1 + $py2) / 2.0}]
        carquad::rect metal5 $px2 [expr {$mid - 0.5}] [expr {$px2 + 1.33}] [expr {$mid + 0.5}]
        carquad::vias 4 [expr {$px2 + 0.21}] [expr {$mid - 0.5}] [expr {$px2 + 1.33}] [expr {$mid + 0.5}]
        set point [list [expr {$px2 + 0.77}] $mid]
    } else {
        set mid [expr {($px1 + $px2) / 2.0}]
        carquad::rect metal5 [expr {$mid - 0.5}] [expr {$py1 - 1.33}] [expr {$mid + 0.5}] $py1
        carquad::vias 4 [expr {$mid - 0.5}] [expr {$py1 - 1.33}] [expr {$mid + 0.5}] [expr {$py1 - 0.21}]
        set point [list $mid [expr {$py1 - 0.77}]]
    }
    via 3 {*}$point
    return $point
}

# One side at x: preamp transistor, load strips, coupling cap with the clamp sink over it, clamp
# and follower. Returns the points that the channels join.
proc detector::side {name x heights} {
    variable cc_size
    dict with heights {}
    set result [dict create]
    set ties {}
    foreach {role y} [list pre $pre_y clamp $clamp_y follower $follower_y] {
        set pair [carquad::hbt_pair -grid {{A A}} -nx 1 -dummies 1 -origin [list [expr {$x + 1.5}] $y] -prefix q$role$name]
        set device($role) [dict get [dict get $pair devices] A]
        lappend ties [dict get $pair tie]
    }

    # Preamp: base and emitter handed down, collector up to its track
    lassign [spine $device(pre) B] bx by1
    dict set result base [list $bx $by1]
    lassign [spine $device(pre) E] ex ey1
    dict set result emitter [list $ex $ey1]
    lassign [spine $device(pre) C] cx - cy2
    drop $cx $cy2 $collector_y

    # Loads beside the spine column: two strips in parallel from the collector track up to VDD
    set rl [carquad::res_array -w 1 -l 17.53 -order {A A} -dummies 1 -origin [list [expr {$x + 1.6}] $row_y] -prefix rl$name]
    set xs [list $cx]
    foreach strip [dict get $rl strips] {
        lappend xs [head [dict get $strip bottom] $collector_y]
        lappend vdd_x [head [dict get $strip top] [dict get $lk VDD]]
    }
    lappend ties [dict get $rl tie]

    # Coupling cap right of the loads, top plate on the collector from its left end; the bottom
    # plate reaches the node trunk in the left lane from a tab on its left edge, over the loads
    set cap_x [expr {$x + 8.5}]
    set plate [cap CC$name $cap_x $row_y $cc_size]
    lassign $plate - py1 px2 py2
    set stack_x [expr {$cap_x + 1.7}]
    carquad::wire metal6 1.64 $stack_x [expr {($py1 + $py2) / 2.0}] $stack_x $collector_y
    carquad::vias 5 [expr {$stack_x - 0.82}] [expr {$collector_y - 0.82}] [expr {$stack_x + 0.82}] [expr {$collector_y + 0.82}]
    via 4 $stack_x $collector_y
    lappend xs $stack_x
    hline metal4 $collector_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    set trunk_x [expr {$x + 1.3}]
    set tab_y [expr {$py2 - 1.5}]
    carquad::rect metal5 [expr {$cap_x - 1.33}] [expr {$tab_y - 0.5}] $cap_x [expr {$tab_y + 0.5}]
    carquad::vias 4 [expr {$cap_x - 1.33}] [expr {$tab_y - 0.5}] [expr {$cap_x - 0.21}] [expr {$tab_y + 0.5}]
    carquad::rect metal4 [expr {$trunk_x - 0.15}] [expr {$tab_y - 0.15}] [expr {$cap_x - 1.33}] [expr {$tab_y + 0.15}]
    via 3 $trunk_x $tab_y

    # Sink over the cap: drain (left column) across to the trunk on Metal2, gate up to the
    # reference track, source down to a VSS rail of its own
    set sx [expr {$cap_x + 1.0}]
    set sy [expr {$py2 + 1.0}]
    carquad::place sg13g2::sg13_hv_nmos MS$name $sx $sy \
        {w 4 l 8 nf 1 m 1 guard 0 topc 1 botc 1 conn_gates 0 doports 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}
    carquad::rect metal2 [expr {$trunk_x - 0.15}] [expr {$sy + 2.22}] [expr {$sx + 0.3}] [expr {$sy + 2.52}]
    via 2 $trunk_x [expr {$sy + 2.37}]
    set gate_x [expr {$sx + 4.34}]
    via 2 $gate_x [expr {$sy + 4.59}]
    drop $gate_x [expr {$sy + 4.59}] $gate_y
    set rail_x [expr {$sx + 9.1}]
    carquad::rect metal1 $rail_x $row_y [expr {$rail_x + 0.3}] [expr {$sy + 1.1}]
    carquad::rect metal1 [expr {$sx + 8.38}] [expr {$sy + 0.6}] [expr {$rail_x + 0.3}] [expr {$sy + 1.1}]
    lappend ties [list $rail_x $row_y [expr {$rail_x + 0.3}] [expr {$row_y + 0.5}]]

    # Clamp: collector on VDD, base on VBD, emitter up to the node track; follower: base down
    # to the node track, collector on VDD, emitter up to the hold track
    lassign [spine $device(clamp) C] x1 y1
    drop $x1 $y1 [dict get $lk VDD]
    lappend vdd_x $x1
    lassign [spine $device(clamp) B] x1 y1
    drop $x1 $y1 [dict get $lk VBD]
    dict set result vbd $x1
    lassign [spine $device(clamp) E] x1 - y2
    drop $x1 $y2 $node_y
    lassign [spine $device(follower) B] x2 y1
    drop $x2 $y1 $node_y
    vline metal3 $trunk_x $tab_y $node_y
    via 3 $trunk_x $node_y
    hline metal4 $node_y $trunk_x $x2
    lassign [spine $device(follower) C] x1 - y2
    drop $x1 $y2 [dict get $ft VDD]
    dict set result top_vdd $x1
    lassign [spine $device(follower) E] x1 - y2
    drop $x1 $y2 [dict get $ft DET]
    dict set result hold $x1

    dict set result ties $ties
    dict set result gate $gate_x
    dict set result vdd $vdd_x
    return $result
}

# One channel at x: its tail mirror, degeneration strips and peaking cap, its two sides, and its
# hold strips and cap
proc detector::half {channel x heights} {
    variable side
    variable ce_size
    variable ch_size
    variable re_l
    dict with heights {}
    set result [dict create]

    # Tail mirror, 2:9 from the reference
    set mirror [carquad::mos_mirror -type nmos -w 20 -l 1 -nf 2 -ratio {2 9} -dummies 1 -origin [list [expr {$x + 1.5}] 0] -prefix m$channel]
    lassign [dict get $mirror source box] sx1 sy1 sx2 sy2
    lassign [dict get $mirror bulk box] - - - by2
    carquad::rect metal1 $sx1 $by2 $sx2 $sy1
    dict set result ties [list [dict get $mirror bulk box] [dict get $mirror source box]]

    # Reference: pin at the bottom edge and a trunk up to the gate track
    lassign [dict get $mirror reference box] rx1 ry1 - ry2
    set trunk_x [expr {$x + 0.6}]
    carquad::rect metal2 [expr {$trunk_x - 0.15}] $ry1 $rx1 $ry2
    via 2 $trunk_x [expr {($ry1 + $ry2) / 2.0}]
    vline metal3 $trunk_x 0 $gate_y
    via 3 $trunk_x $gate_y
    carquad::pin IREF$channel metal3 [expr {$trunk_x - 0.15}] 0 [expr {$trunk_x + 0.15}] 0.5
    set gate_x [list $trunk_x]

    # Degeneration strips, two in parallel a side: A = P, B = N; all bottoms on the tail
    set re [carquad::res_array -w 2 -l $re_l -order {A B B A} -dummies 1 -origin [list [expr {$x + 8.0}] $re_y] -prefix re$channel]
    foreach strip [dict get $re strips] {
        set s([dict get $strip index]) $strip
    }
    lassign [dict get $s(0) bottom] bx1 by1 - by2
    lassign [dict get $s(3) bottom] - - bx2 -
    carquad::rect metal2 [expr {$bx1 + 0.07}] [expr {$by1 - 0.04}] [expr {$bx2 - 0.07}] [expr {$by2 + 0.04}]
    lassign [dict get $mirror output box] - oy1 - oy2
    set tail_x [expr {($bx1 + $bx2) / 2.0}]
    set tail_y [expr {($by1 + $by2) / 2.0}]
    via 2 $tail_x $tail_y
    vline metal3 $tail_x [expr {($oy1 + $oy2) / 2.0}] $tail_y
    via 2 $tail_x [expr {($oy1 + $oy2) / 2.0}]
    foreach index {0 1 2 3} net {P N N P} {
        lappend emitter_x($net) [head [dict get $s($index) top] [dict get $lower_y $net]]
    }
    dict lappend result ties [dict get $re tie]

    # Peaking cap across the emitters: top plate on P, bottom plate on N
    set plate [cap CE$channel [expr {$x + 24.5}] [expr {$re_y + 3.0}] $ce_size]
    set top_x [expr {[lindex $plate 2] + 1.6}]
    top $plate $top_x [dict get $lower_y P]
    lappend emitter_x(P) $top_x
    lassign [tab $plate bottom] tx ty
    drop $tx $ty [dict get $lower_y N]
    lappend emitter_x(N) $tx

    # The two sides; each base runs straight down to its pin at the bottom edge
    set vdd_x {}
    set hold_x {}
    foreach net {P N} offset [list 0 $side] {
        set one [side $channel$net [expr {$x + $offset}] [dict merge $heights [list node_y [dict get $node_y $net]]]]
        lassign [dict get $one base] bx by
        vline metal3 $bx 0 $by
        carquad::pin $channel$net metal3 [expr {$bx - 0.15}] 0 [expr {$bx + 0.15}] 0.5
        lassign [dict get $one emitter] ex ey
        drop $ex $ey [dict get $lower_y $net]
        lappend emitter_x($net) $ex
        lappend gate_x [dict get $one gate]
        lappend vdd_x {*}[dict get $one vdd]
        lappend hold_x [dict get $one hold]
        dict lappend result ties {*}[dict get $one ties]
        dict lappend result vbd [dict get $one vbd]
        dict lappend result top_vdd [dict get $one top_vdd]
    }
    foreach net {P N} {
        hline metal4 [dict get $lower_y $net] [tcl::mathfunc::min {*}$emitter_x($net)] [tcl::mathfunc::max {*}$emitter_x($net)]
    }
    hline metal4 $gate_y [tcl::mathfunc::min {*}$gate_x] [tcl::mathfunc::max {*}$gate_x]
    dict set result vdd $vdd_x

    # Hold: two 10 kohm strips in series from the hold node to VSS, both ends on bottom heads,
    # and the hold cap beside them
    set rh [carquad::res_array -w 0.5 -l 19.19 -order {A A} -dummies 1 -origin [list [expr {$x + 9.0}] $top_y] -prefix rh$channel]
    set strips [dict get $rh strips]
    carquad::head_link [dict get [lindex $strips 0] top] [dict get [lindex $strips 1] top]
    lappend hold_x [head [dict get [lindex $strips 0] bottom] [dict get $ft DET]]
    dict lappend result vss [head [dict get [lindex $strips 1] bottom] [dict get $ft VSS]]
    dict lappend result ties [dict get $rh tie]
    set plate [cap CH$channel [expr {$x + 14.0}] $top_y $ch_size]
    lassign [carquad::centre $plate] cx
    top $plate $cx [dict get $ft DET]
    lappend hold_x $cx
    lassign [tab $plate right] tx ty
    drop $tx $ty [dict get $ft VSS]
    dict lappend result vss $tx
    dict set result hold $hold_x
    return $result
}

# Heights, from the bottom: mirrors, degeneration strips, emitter tracks, preamps, collector
# track, loads and coupling caps with the sinks over them, the clamp channel, clamps, node track,
# followers, the hold channel and the hold and bias row
set re_y 15.5
set re_top [expr {$re_y + 1.615 + $detector::re_l + 0.95}]
set lower_y [detector::channel [expr {$re_top + 1.0}] {P N}]
set pre_y [expr {[dict get $lower_y N] + 1.0}]
set collector_y [expr {$pre_y + 7.11 + 1.0}]
set row_y [expr {$collector_y + 1.5}]
set lk [detector::channel [expr {$row_y + 20.3}] {VDD VBD IREFI IREFQ}]
set clamp_y [expr {[dict get $lk IREFQ] + 1.0}]
set node_track [expr {$clamp_y + 7.11 + 1.0}]
set follower_y [expr {$node_track + 1.0}]
set ft [detector::channel [expr {$follower_y + 7.11 + 1.0}] {VSS VDD VBD DET}]
set top_y [expr {[dict get $ft DET] + 1.5}]
set heights [dict create re_y $re_y lower_y $lower_y pre_y $pre_y collector_y $collector_y row_y $row_y \
                 lk $lk clamp_y $clamp_y follower_y $follower_y ft $ft top_y $top_y \
                 node_y [list P $node_track N $node_track]]

foreach channel {I Q} x [list 0.0 $detector::half] {
    set h($channel) [detector::half $channel $x [dict merge $heights [list gate_y [dict get $lk IREF$channel]]]]
}

# Cell edge and supply straps
set edge [expr {2 * $detector::half + 6.0}]
set vdd_x [expr {$edge - 2.5}]
set vss_x [expr {$edge - 1.0}]

# Divider, two strips from VDD to VBD and eight from VBD to VSS with every terminal on a bottom
# head, and the bias cap, in the Q half's top row. VBD comes down to the clamp channel between
# the halves.
set rbd [carquad::res_array -w 0.5 -l 19.19 -order {A A A A A A A A A A} -dummies 1 -origin [list [expr {$detector::half + 40.0}] $top_y] -prefix rb]
foreach strip [dict get $rbd strips] {
    set bs([dict get $strip index]) $strip
}
foreach {a b end} {0 1 top 1 2 bottom 2 3 top 3 4 bottom 4 5 top 5 6 bottom 6 7 top 7 8 bottom 8 9 top} {
    carquad::head_link [dict get $bs($a) $end] [dict get $bs($b) $end]
}
set top_vdd [list [detector::head [dict get $bs(0) bottom] [dict get $ft VDD]]]
set vbd_x [list [detector::head [dict get $bs(1) bottom] [dict get $ft VBD]]]
set top_vss [list [detector::head [dict get $bs(9) bottom] [dict get $ft VSS]]]
lassign [dict get $rbd bbox] - - rbd_right rbd_top
set plate [detector::cap CBD [expr {$rbd_right + 1.5}] $top_y $detector::cbd_size]
lassign [carquad::centre $plate] cx
detector::top $plate $cx [dict get $ft VBD]
lappend vbd_x $cx
lassign [detector::tab $plate right] tx ty
detector::drop $tx $ty [dict get $ft VSS]
lappend top_vss $tx
set vbd_trunk [expr {$detector::half - 1.5}]
carquad::via 3 $vbd_trunk [dict get $ft VBD]
carquad::vline metal3 $vbd_trunk [dict get $lk VBD] [dict get $ft VBD]
carquad::via 3 $vbd_trunk [dict get $lk VBD]
lappend vbd_x $vbd_trunk
carquad::hline metal4 [dict get $ft VBD] [tcl::mathfunc::min {*}$vbd_x] [tcl::mathfunc::max {*}$vbd_x]
set lk_vbd [concat [dict get $h(I) vbd] [dict get $h(Q) vbd] $vbd_trunk]
carquad::hline metal4 [dict get $lk VBD] [tcl::mathfunc::min {*}$lk_vbd] [tcl::mathfunc::max {*}$lk_vbd]
carquad::name VBD metal4 $vbd_trunk [dict get $lk VBD]

# Supplies and hold outputs: DETI leaves at the left edge, DETQ at the right
set lk_vdd [concat [dict get $h(I) vdd] [dict get $h(Q) vdd]]
carquad::hline metal4 [dict get $lk VDD] [tcl::mathfunc::min {*}$lk_vdd] $edge
carquad::via 3 $vdd_x [dict get $lk VDD]
set ft_vdd [concat [dict get $h(I) top_vdd] [dict get $h(Q) top_vdd] $top_vdd]
carquad::hline metal4 [dict get $ft VDD] [tcl::mathfunc::min {*}$ft_vdd] $edge
carquad::via 3 $vdd_x [dict get $ft VDD]
set ft_vss [concat [dict get $h(I) vss] [dict get $h(Q) vss] $top_vss]
carquad::hline metal4 [dict get $ft VSS] [tcl::mathfunc::min {*}$ft_vss] $edge
carquad::via 3 $vss_x [dict get $ft VSS]
set y [dict get $ft DET]
carquad::hline metal4 $y 0 [tcl::mathfunc::max {*}[dict get $h(I) hold]]
carquad::pin DETI metal4 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
carquad::hline metal4 $y [tcl::mathfunc::min {*}[dict get $h(Q) hold]] $edge
carquad::pin DETQ metal4 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]

# VSS: every tie rail out to the strap on Metal1
set ties [concat [dict get $h(I) ties] [dict get $h(Q) ties] [list [dict get $rbd tie]]]
foreach tie $ties {
    lassign $tie x1 y1 x2 y2
    carquad::rect metal1 $x2 $y1 [expr {$vss_x + 0.3}] $y2
    carquad::stack 1 3 [expr {$vss_x - 0.3}] $y1 [expr {$vss_x + 0.3}] $y2
}
set cell_top [expr {max([lindex $plate 3], $rbd_top) + 0.5}]
foreach x [list $vdd_x $vss_x] {
    carquad::rect metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $cell_top
}
carquad::pin VDD metal3 [expr {$vdd_x - 0.3}] [expr {$cell_top - 0.5}] [expr {$vdd_x + 0.3}] $cell_top
carquad::pin VSS metal3 [expr {$vss_x - 0.3}] 0 [expr {$vss_x + 0.3}] 0.5
