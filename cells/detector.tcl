# detector: I and Q amplitude detectors with their preamps (IHP SG13G2)
#
# Each channel is a degenerated npn13G2 pair whose collectors are AC coupled to two clamp and
# follower pairs: the clamp holds a node's valleys at VBD less a VBE and the follower reads its
# peaks, so the hold node follows the collectors' peak-to-peak swing. Every terminal of a
# primitive reaches a Metal4 track in the channel next to it on a Metal3 stub, and the channels
# are joined by Metal3 trunks at the left edge and between the two upper quads. From the bottom:
# the tail mirrors, the degeneration strips, the preamp quad, the loads and coupling caps, the
# clamp and follower quads side by side, and the sinks. Run by cells/make_cell.tcl.

namespace eval detector {
    variable x0 8.0
    variable gap 1.6
    variable track 0.6
    variable cc_size 12.0
    variable ce_size 4.5
    variable ch_size 20.0
    variable cbd_size 14.0
    variable cc_gap 6.8
}

proc detector::via {level x y} {
    carquad::vias $level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc detector::vline {layer x y1 y2} {
    carquad::wire $layer 0.3 $x $y1 $x $y2
}

proc detector::hline {layer y x1 x2} {
    carquad::wire $layer 0.3 $x1 $y $x2 $y
}

# Metal3 stub from (x, y) to the Metal4 track at track_y
proc detector::drop {x y track_y} {
    vline metal3 $x $y $track_y
    via 3 $x $track_y
}

# Via2 onto a resistor head pad, and a Metal3 stub from it to a Metal4 track
proc detector::head {pad track_y} {
    lassign [carquad::centre $pad] x y
    via 2 $x $y
    drop $x $y $track_y
    return $x
}

proc detector::spine {device terminal} {
    lassign [dict get $device $terminal] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] $y1 $y2]
}

# Track heights of a channel whose lowest track sits at y, in the order given
proc detector::channel {y nets} {
    variable track
    set tracks [dict create]
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y + $track}]
    }
    return $tracks
}

# Label for a probe or the shared bias, on existing paint
proc detector::name {net layer x y} {
    box values [carquad::um $x] [carquad::um $y] [carquad::um $x] [carquad::um $y]
    label $net c $layer
}

# A cap_cmim of the given side with its plate's lower-left corner at (x, y); returns the plate box
proc detector::cap {name x y size} {
    carquad::place sg13g2::cap_cmim $name $x $y [list w $size l $size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
    return [list $x $y [expr {$x + $size + 1.2}] [expr {$y + $size + 1.2}]]
}

# Metal5 tab on a plate's top or bottom edge with a Via4 array 0.81 um off the MIM, at x1..x2;
# returns the height of the tab's outer edge
proc detector::tab {plate side x1 x2} {
    lassign $plate - py1 - py2
    if {$side eq "up"} {
        carquad::rect metal5 $x1 $py2 $x2 [expr {$py2 + 1.33}]
        carquad::vias 4 $x1 [expr {$py2 + 0.21}] $x2 [expr {$py2 + 1.33}]
        return [expr {$py2 + 1.33}]
    }
    carquad::rect metal5 $x1 [expr {$py1 - 1.33}] $x2 $py1
    carquad::vias 4 $x1 [expr {$py1 - 1.33}] $x2 [expr {$py1 - 0.21}]
    return [expr {$py1 - 1.33}]
}

# Top plate down to a Metal4 track: a TopMetal1 wire from the plate's centre to (x, track_y),
# where a TopVia1 pad and a Via4 land on the track
proc detector::top {plate x track_y {via_y ""}} {
    lassign [carquad::centre $plate] cx cy
    if {$via_y eq ""} {
        set via_y $track_y
    }
    carquad::wire metal6 1.64 $cx $cy $cx $via_y
    carquad::wire metal6 1.64 $cx $via_y $x $via_y
    carquad::vias 5 [expr {$x - 0.82}] [expr {$via_y - 0.82}] [expr {$x + 0.82}] [expr {$via_y + 0.82}]
    if {abs($via_y - $track_y) > 1e-6} {
        carquad::rect metal5 [expr {$x - 0.15}] [expr {min($via_y, $track_y) - 0.15}] \
            [expr {$x + 0.15}] [expr {max($via_y, $track_y) + 0.15}]
    }
    via 4 $x $track_y
}

set x0 $detector::x0
set gap $detector::gap
set pitch $detector::track

# Tail mirrors, I at the bottom and Q above, 2:9 from IREFI and IREFQ
set mirror_i [carquad::mos_mirror -type nmos -w 20 -l 1 -nf 2 -ratio {2 9} -dummies 1 -origin [list $x0 0] -prefix mi]
lassign [dict get $mirror_i bbox] - - mirror_right mirror_i_top
set mirror_q [carquad::mos_mirror -type nmos -w 20 -l 1 -nf 2 -ratio {2 9} -dummies 1 -origin [list $x0 [expr {$mirror_i_top + $gap}]] -prefix mq]
lassign [dict get $mirror_q bbox] - - - mirror_top
foreach mirror [list $mirror_i $mirror_q] {
    lassign [dict get $mirror source box] sx1 sy1 sx2 sy2
    lassign [dict get $mirror bulk box] - - - by2
    carquad::rect metal1 $sx1 $by2 $sx2 $sy1
}

# Degeneration strips, two in parallel from each emitter to its tail: A = EIP, B = EIN, C = EQP, D = EQN
set tail_tracks [detector::channel [expr {$mirror_top + 1.0}] {TI TQ}]
set re_x [expr {$x0 + 9.0}]
set re_y [carquad::snap [expr {[dict get $tail_tracks TQ] + 1.0}]]
set re [carquad::res_array -w 2 -l 10.53 -order {A B C D D C B A} -dummies 1 -origin [list $re_x $re_y] -prefix re]
lassign [dict get $re bbox] - - re_right re_top
set emitter_net {A EIP B EIN C EQP D EQN}
set tail_net {A TI B TI C TQ D TQ}

# Lower channel: emitters nearest the strips, then the inputs
set lower [detector::channel [carquad::snap [expr {$re_top + 1.0}]] {EIP EQP EIN EQN IP QP IN QN}]
foreach strip [dict get $re strips] {
    set label [dict get $strip label]
    set x [detector::head [dict get $strip top] [dict get $lower [dict get $emitter_net $label]]]
    lappend emitter_x([dict get $emitter_net $label]) $x
    set x [detector::head [dict get $strip bottom] [dict get $tail_tracks [dict get $tail_net $label]]]
    lappend tail_x([dict get $tail_net $label]) $x
}

# Tails down to the mirrors' output rails, at the left of the strips; TI crosses the Q mirror on Metal3
foreach {net mirror x} [list TI $mirror_i [expr {$x0 + 1.0}] TQ $mirror_q [expr {$x0 + 2.0}]] {
    lassign [dict get $mirror output box] - oy1 - oy2
    set y [dict get $tail_tracks $net]
    detector::via 2 $x [expr {($oy1 + $oy2) / 2.0}]
    detector::drop $x [expr {($oy1 + $oy2) / 2.0}] $y
    detector::hline metal4 $y $x [tcl::mathfunc::max {*}$tail_x($net)]
}

# References in from the left edge, and up the left edge as trunks to the sinks
set trunk_x {IREFI 1.0 IREFQ 2.0}
foreach {name mirror} [list IREFI $mirror_i IREFQ $mirror_q] {
    lassign [dict get $mirror reference box] rx1 ry1 rx2 ry2
    carquad::rect metal2 0 $ry1 $rx1 $ry2
    carquad::pin $name metal2 0 $ry1 0.5 $ry2
    set ref_y($name) [expr {($ry1 + $ry2) / 2.0}]
    detector::via 2 [dict get $trunk_x $name] $ref_y($name)
}

# Preamp quad: A = IP, B = IN, C = QP, D = QN
set pre_y [carquad::snap [expr {[dict get $lower QN] + 1.0}]]
set pre [carquad::hbt_pair -grid {{A B C D} {D C B A}} -nx 1 -dummies 1 -origin [list $x0 $pre_y] -prefix qp]
lassign [dict get $pre bbox] - - quad_right pre_top
set quad_net {A IP B IN C QP D QN}
foreach {label net} $quad_net {
    set device [dict get [dict get $pre devices] $label]
    lassign [detector::spine $device B] bx by1
    detector::drop $bx $by1 [dict get $lower $net]
    lappend input_x($net) $bx
    lassign [detector::spine $device E] ex ey1
    detector::drop $ex $ey1 [dict get $lower E$net]
    lappend emitter_x(E$net) $ex
    lassign [detector::spine $device C] cx - cy2
    set collector_x(C$net) $cx
    set collector_top(C$net) $cy2
}

# Peaking caps across the emitters, right of the strips: top plate on the P emitter, bottom on N
set ce_plate [expr {$detector::ce_size + 1.2}]
set ce_y [carquad::snap [expr {[dict get $lower EIP] - 3.2 - $ce_plate}]]
foreach {channel x} [list I [expr {$re_right + 3.0}] Q [expr {$re_right + 3.0 + $ce_plate + 4.0}]] {
    set ce_box [detector::cap CE$channel $x $ce_y $detector::ce_size]
    lassign $ce_box px1 - px2 py2
    set mid [expr {($px1 + $px2) / 2.0}]
    set top_x [expr {$px2 + 1.4}]
    detector::top $ce_box $top_x [dict get $lower E${channel}P] [expr {$py2 + 2.0}]
    lappend emitter_x(E${channel}P) $top_x
    detector::tab $ce_box down [expr {$mid - 1.0}] [expr {$mid + 1.0}]
    set drop_y [expr {[lindex $ce_box 1] - 0.9}]
    detector::via 3 $mid $drop_y
    detector::drop $mid $drop_y [dict get $lower E${channel}N]
    lappend emitter_x(E${channel}N) $mid
}

foreach net {EIP EIN EQP EQN} {
    detector::hline metal4 [dict get $lower $net] [tcl::mathfunc::min {*}$emitter_x($net)] [tcl::mathfunc::max {*}$emitter_x($net)]
}
foreach net {IP IN QP QN} {
    set y [dict get $lower $net]
    detector::hline metal4 $y 0 [lindex $input_x($net) 0]
    carquad::pin $net metal4 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}

# Upper channel: the collectors between two VDD shields, all four tracks of one length
set upper [detector::channel [carquad::snap [expr {$pre_top + 1.0}]] {VDDL CIP CQP CIN CQN VDDH}]
foreach net {CIP CIN CQP CQN} {
    detector::drop $collector_x($net) $collector_top($net) [dict get $upper $net]
}

# Loads above the channel, two strips in parallel to VDD: A = CIP, B = CIN, C = CQP, D = CQN
set row_y [carquad::snap [expr {[dict get $upper VDDH] + 2.2}]]
set rl_x [expr {$x0 + 8.0}]
set rl [carquad::res_array -w 1 -l 17.53 -order {A B C D D C B A} -dummies 1 -origin [list $rl_x $row_y] -prefix rl]
lassign [dict get $rl bbox] - - rl_right rl_top
set load_net {A CIP B CIN C CQP D CQN}
set first [lindex [dict get $rl strips] 0]
set last [lindex [dict get $rl strips] end]
foreach strip [dict get $rl strips] {
    detector::head [dict get $strip bottom] [dict get $upper [dict get $load_net [dict get $strip label]]]
}
lassign [dict get $first top] vx1 vy1 - vy2
lassign [dict get $last top] - - vx2 -
carquad::rect metal2 [expr {$vx1 + 0.07}] [expr {$vy1 - 0.04}] [expr {$vx2 - 0.07}] [expr {$vy2 + 0.04}]

# Coupling caps, two rows of two about the gap between the clamp and follower quads: P below,
# N above, I left, Q right. The N tops come down the middle column between the P caps.
set cc_plate [expr {$detector::cc_size + 1.2}]
set upper_quad_gap 5.0
set centre [expr {$x0 + 40.2 + $upper_quad_gap / 2.0}]
set cc_left [expr {$centre - $detector::cc_gap / 2.0 - $cc_plate}]
set cc_right [expr {$centre + $detector::cc_gap / 2.0}]
set cc_row2 [expr {$row_y + $cc_plate + 2.4}]
set plate(IP) [detector::cap CCIP $cc_left $row_y $detector::cc_size]
set plate(QP) [detector::cap CCQP $cc_right $row_y $detector::cc_size]
set plate(IN) [detector::cap CCIN $cc_left $cc_row2 $detector::cc_size]
set plate(QN) [detector::cap CCQN $cc_right $cc_row2 $detector::cc_size]
set via_y [expr {[dict get $upper VDDH] + 0.3}]
foreach {net x} [list IP [lindex [carquad::centre $plate(IP)] 0] QP [lindex [carquad::centre $plate(QP)] 0] \
                     IN [expr {$centre - 1.64}] QN [expr {$centre + 1.64}]] {
    if {$net in {IN QN}} {
        # Across to the middle column at the cap's centre, then down it
        lassign [carquad::centre $plate($net)] cx cy
        carquad::wire metal6 1.64 $cx $cy $x $cy
        carquad::wire metal6 1.64 $x $cy $x $via_y
        carquad::vias 5 [expr {$x - 0.82}] [expr {$via_y - 0.82}] [expr {$x + 0.82}] [expr {$via_y + 0.82}]
        carquad::rect metal5 [expr {$x - 0.15}] [expr {[dict get $upper C$net] - 0.15}] [expr {$x + 0.15}] $via_y
        detector::via 4 $x [dict get $upper C$net]
    } else {
        detector::top $plate($net) $x [dict get $upper C$net] $via_y
    }
    set stack_x(C$net) $x
}
set collector_end [expr {max($stack_x(CQP), $stack_x(CQN)) + 0.5}]
set collector_start [expr {$x0 + 0.2}]
foreach net {CIP CIN CQP CQN} {
    detector::hline metal4 [dict get $upper $net] $collector_start $collector_end
}

# Bottom plates up the middle column on Metal3 to the sink channel; each tab sits at the cap's
# inner top corner
set d_x {IP -2.1 IN -1.5 QP 1.5 QN 2.1}
foreach net {IP IN QP QN} {
    set x [expr {$centre + [dict get $d_x $net]}]
    lassign $plate($net) px1 - px2 py2
    if {$net in {IP IN}} {
        set tx2 $px2
        set tx1 [expr {$px2 - 1.2}]
    } else {
        set tx1 $px1
        set tx2 [expr {$px1 + 1.2}]
    }
    set tab_top [detector::tab $plate($net) up $tx1 $tx2]
    set y [expr {$tab_top - 0.6}]
    carquad::rect metal4 [expr {min($x, $tx1) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $tx2) + 0.15}] [expr {$y + 0.15}]
    detector::via 3 $x $y
    set d_start(D$net) [list $x $y]
}

# Channel under the upper quads: VDD, VBD and the hold nodes
set mid_y [carquad::snap [expr {max($rl_top, [lindex $plate(QN) 3] + 1.33) + 1.0}]]
set middle [detector::channel $mid_y {VSS VDD VBD DETI DETQ}]
set quad_y [carquad::snap [expr {[dict get $middle DETQ] + 1.0}]]
lassign [carquad::centre [dict get $first top]] vdd_x vdd_y
detector::via 2 $vdd_x $vdd_y
detector::drop $vdd_x $vdd_y [dict get $middle VDD]
set vdd_x_list [list $vdd_x]

# Clamp quad: bases on VBD, collectors on VDD, emitters up to the D tracks.
# Follower quad: bases down from the D tracks, collectors on VDD, emitters on DETI (A, B) and DETQ (C, D).
set clamp [carquad::hbt_pair -grid {{A B C D} {D C B A}} -nx 1 -dummies 1 -origin [list $x0 $quad_y] -prefix qk]
set follower_x [expr {$x0 + 40.2 + $upper_quad_gap}]
set follower [carquad::hbt_pair -grid {{A B C D} {D C B A}} -nx 1 -dummies 1 -origin [list $follower_x $quad_y] -prefix qf]
lassign [dict get $follower bbox] - - follower_right quad_top
set d_channel [detector::channel [carquad::snap [expr {$quad_top + 1.0}]] {DIP DQP DIN DQN}]
set node_net {A IP B IN C QP D QN}
foreach {label net} $node_net {
    set device [dict get [dict get $clamp devices] $label]
    lassign [detector::spine $device B] x y1
    detector::drop $x $y1 [dict get $middle VBD]
    lappend vbd_x $x
    lassign [detector::spine $device C] x y1
    detector::drop $x $y1 [dict get $middle VDD]
    lappend vdd_x_list $x
    lassign [detector::spine $device E] x - y2
    detector::drop $x $y2 [dict get $d_channel D$net]
    lappend node_x(D$net) $x

    set device [dict get [dict get $follower devices] $label]
    lassign [detector::spine $device B] x - y2
    detector::drop $x $y2 [dict get $d_channel D$net]
    lappend node_x(D$net) $x
    lassign [detector::spine $device C] x y1
    detector::drop $x $y1 [dict get $middle VDD]
    lappend vdd_x_list $x
    lassign [detector::spine $device E] x y1
    set hold [expr {$label in {A B} ? "DETI" : "DETQ"}]
    detector::drop $x $y1 [dict get $middle $hold]
    lappend hold_x($hold) $x
}
foreach net {DIP DIN DQP DQN} {
    lassign $d_start($net) x y
    detector::vline metal3 $x $y [dict get $d_channel $net]
    detector::via 3 $x [dict get $d_channel $net]
    lappend node_x($net) $x
}

# Hold strips and bias divider right of the coupling caps, every terminal on a top head:
# hold strips A = DETI and B = DETQ, two 10 kohm strips in series each; divider, one strip from
# VDD to VBD and eight from VBD to VSS
set rh_x [carquad::snap [expr {[lindex $plate(QP) 2] + 2.0}]]
set rh [carquad::res_array -w 0.5 -l 19.19 -order {A B B A} -dummies 1 -origin [list $rh_x $row_y] -prefix rh]
lassign [dict get $rh bbox] - - rh_right rh_top
set rbd [carquad::res_array -w 0.5 -l 19.19 -order {A A A A A A A A A A} -dummies 1 -origin [list [expr {$rh_right + 1.5}] $row_y] -prefix rb]
lassign [dict get $rbd bbox] - - rbd_right rbd_top
foreach strip [dict get $rh strips] {
    set rs([dict get $strip index]) $strip
}
foreach strip [dict get $rbd strips] {
    set bs([dict get $strip index]) $strip
}

# Metal2 link between the pads of two neighbouring strips
proc detector::link {left right} {
    lassign $left x1 y1
    lassign $right - - x2 y2
    carquad::rect metal2 [expr {$x1 + 0.07}] [expr {$y1 - 0.04}] [expr {$x2 - 0.07}] [expr {$y2 + 0.04}]
}

# Metal3 link between two bottom pads, drawn depth um under them
proc detector::under {left right depth} {
    lassign [carquad::centre $left] xa ya
    lassign [carquad::centre $right] xb
    set y [expr {$ya - $depth}]
    foreach x [list $xa $xb] {
        via 2 $x $ya
        vline metal3 $x $ya $y
    }
    hline metal3 $y $xa $xb
}

detector::under [dict get $rs(0) bottom] [dict get $rs(3) bottom] 0.8
detector::link [dict get $rs(1) bottom] [dict get $rs(2) bottom]
detector::link [dict get $bs(0) bottom] [dict get $bs(1) bottom]
detector::link [dict get $bs(1) top] [dict get $bs(2) top]
foreach {a b end} {2 3 bottom 3 4 top 4 5 bottom 5 6 top 6 7 bottom 7 8 top 8 9 bottom} {
    detector::link [dict get $bs($a) $end] [dict get $bs($b) $end]
}


# Hold and divider terminals up to the channel under the upper quads
foreach {index net} {0 DETI 1 DETQ 2 VSS 3 VSS} {
    set x [detector::head [dict get $rs($index) top] [dict get $middle $net]]
    lappend track_x($net) $x
}
foreach {index net} {0 VDD 1 VBD 9 VSS} {
    set x [detector::head [dict get $bs($index) top] [dict get $middle $net]]
    lappend track_x($net) $x
}

# Sinks above the D channel, gates on the reference trunks, sources on a tapped VSS rail under them
set sink_rail_y [carquad::snap [expr {[dict get $d_channel DQN] + 0.8}]]
set sink_y [expr {$sink_rail_y + 1.5}]
set top_channel [detector::channel [carquad::snap [expr {$sink_y + 4.74 + 1.0}]] {IREFI IREFQ}]
carquad::rect metal1 $x0 $sink_rail_y [expr {$x0 + 41.0}] [expr {$sink_rail_y + 0.5}]
carquad::rect psd [expr {$x0 + 0.1}] [expr {$sink_rail_y + 0.05}] [expr {$x0 + 40.9}] [expr {$sink_rail_y + 0.45}]
carquad::rect psc [expr {$x0 + 0.2}] [expr {$sink_rail_y + 0.15}] [expr {$x0 + 40.8}] [expr {$sink_rail_y + 0.35}]
set k 0
foreach {net gate} {DIP IREFI DIN IREFI DQP IREFQ DQN IREFQ} {
    set x [expr {$x0 + 1.0 + $k * 10.0}]
    carquad::place sg13g2::sg13_hv_nmos MS$net $x $sink_y \
        {w 4 l 8 nf 1 m 1 guard 0 topc 1 botc 1 conn_gates 0 doports 0 viasrc 100 viadrn 100 viagate 100 full_metal 1}
    # Source column out to the left and down to the rail on Metal1, clear of the gate contact
    carquad::rect metal1 [expr {$x - 1.0}] [expr {$sink_y + 0.6}] [expr {$x + 0.3}] [expr {$sink_y + 1.1}]
    carquad::rect metal1 [expr {$x - 1.0}] $sink_rail_y [expr {$x - 0.7}] [expr {$sink_y + 1.1}]
    # Drain column down to its D track
    set dx [expr {$x + 8.53}]
    carquad::rect metal2 [expr {$dx - 0.15}] [expr {$sink_y + 2.22}] [expr {$dx + 0.15}] [expr {$sink_y + 2.52}]
    detector::via 2 $dx [expr {$sink_y + 2.37}]
    detector::drop $dx [expr {$sink_y + 2.37}] [dict get $d_channel $net]
    lappend node_x($net) $dx
    # Gate bar up to its reference track
    set gx [expr {$x + 4.34}]
    detector::via 2 $gx [expr {$sink_y + 4.59}]
    detector::drop $gx [expr {$sink_y + 4.59}] [dict get $top_channel $gate]
    lappend gate_x($gate) $gx
    incr k
}
foreach net {DIP DIN DQP DQN} {
    detector::hline metal4 [dict get $d_channel $net] [tcl::mathfunc::min {*}$node_x($net)] [tcl::mathfunc::max {*}$node_x($net)]
}

# Reference trunks up the left edge to the gate tracks
foreach net {IREFI IREFQ} {
    set x [dict get $trunk_x $net]
    set y [dict get $top_channel $net]
    detector::vline metal3 $x $ref_y($net) $y
    detector::via 3 $x $y
    detector::hline metal4 $y $x [tcl::mathfunc::max {*}$gate_x($net)]
}

# Hold caps below the channel under the upper quads and the bias cap above it, in a column right
# of the follower quad. Each top plate reaches its track on TopMetal1, the lower cap on the column
# farther from the caps so that no two wires cross.
set column_x [carquad::snap [expr {$follower_right + 10.0}]]
set ch_plate [expr {$detector::ch_size + 1.2}]
set cbd_plate [expr {$detector::cbd_size + 1.2}]
set chq_y [carquad::snap [expr {[dict get $middle VSS] - 2.5 - $ch_plate}]]
set hold_plate(DETQ) [detector::cap CHQ $column_x $chq_y $detector::ch_size]
set hold_plate(DETI) [detector::cap CHI $column_x [expr {$chq_y - 2.0 - $ch_plate}] $detector::ch_size]
set hold_plate(VBD) [detector::cap CBD $column_x [carquad::snap [expr {[dict get $middle DETQ] + 2.5}]] $detector::cbd_size]
foreach {net x} [list VBD [expr {$follower_right + 1.5}] DETI [expr {$follower_right + 4.8}] DETQ [expr {$follower_right + 8.1}]] {
    lassign [carquad::centre $hold_plate($net)] cx cy
    set y [dict get $middle $net]
    carquad::wire metal6 1.64 $cx $cy $x $cy
    carquad::wire metal6 1.64 $x $cy $x $y
    carquad::vias 5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    detector::via 4 $x $y
    lappend track_x($net) $x
}

# Cell edge, supply straps and the hold outputs
set edge [carquad::snap [expr {$column_x + $ch_plate + 4.0}]]
set vdd_x [expr {$edge - 2.5}]
set vss_x [expr {$edge - 1.0}]
set bottom_y 0.0
set top_y [carquad::snap [expr {max([dict get $top_channel IREFQ] + 0.5, [lindex $hold_plate(VBD) 3] + 0.5)}]]
foreach {net plate_net} {DETI DETI DETQ DETQ VBD VBD} {
    lassign $hold_plate($plate_net) px1 py1 px2 py2
    set mid [expr {($py1 + $py2) / 2.0}]
    # Metal5 from the plate to the strap, so that nothing on Metal4 crosses the VDD strap here
    carquad::rect metal5 $px2 [expr {$mid - 0.5}] [expr {$vss_x + 0.3}] [expr {$mid + 0.5}]
    carquad::stack 3 5 [expr {$vss_x - 0.3}] [expr {$mid - 0.5}] [expr {$vss_x + 0.3}] [expr {$mid + 0.5}]
}
foreach net {DETI DETQ VBD VDD VSS} {
    set y [dict get $middle $net]
    set x1 [tcl::mathfunc::min {*}[concat $track_x($net) [expr {$net eq "VDD" ? [tcl::mathfunc::min {*}$vdd_x_list] : 1e9}]]]
    if {$net eq "VBD"} {
        set x1 [tcl::mathfunc::min $x1 {*}$vbd_x]
    }
    if {$net in {DETI DETQ}} {
        set x1 [tcl::mathfunc::min $x1 {*}$hold_x($net)]
    }
    set x2 [tcl::mathfunc::max {*}$track_x($net)]
    if {$net in {DETI DETQ VDD VSS}} {
        set x2 $edge
    }
    detector::hline metal4 $y $x1 $x2
}
detector::via 3 $vdd_x [dict get $middle VDD]
detector::via 3 $vss_x [dict get $middle VSS]
foreach net {DETI DETQ} {
    set y [dict get $middle $net]
    carquad::pin $net metal4 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
detector::name VBD metal4 [lindex $vbd_x 0] [dict get $middle VBD]

# Collector shields on VDD
foreach net {VDDL VDDH} {
    set y [dict get $upper $net]
    detector::hline metal4 $y $collector_start $vdd_x
    detector::via 3 $vdd_x $y
}

# VSS: every tie rail out to the strap on Metal1
set ties [list [dict get $mirror_i bulk box] [dict get $mirror_q bulk box] [dict get $re tie] [dict get $pre tie] \
              [dict get $rl tie] [dict get $rh tie] [dict get $rbd tie] [dict get $follower tie] \
              [list $x0 $sink_rail_y [expr {$x0 + 41.0}] [expr {$sink_rail_y + 0.5}]]]
foreach tie $ties {
    lassign $tie x1 y1 x2 y2
    carquad::rect metal1 $x2 $y1 [expr {$vss_x + 0.3}] $y2
    carquad::stack 1 3 [expr {$vss_x - 0.3}] $y1 [expr {$vss_x + 0.3}] $y2
}
lassign [dict get $clamp tie] - cy1 cx2 cy2
lassign [dict get $follower tie] fx1
carquad::rect metal1 $cx2 $cy1 $fx1 $cy2
foreach {x net} [list $vdd_x VDD $vss_x VSS] {
    carquad::rect metal3 [expr {$x - 0.3}] $bottom_y [expr {$x + 0.3}] $top_y
}
carquad::pin VDD metal3 [expr {$vdd_x - 0.3}] [expr {$top_y - 0.5}] [expr {$vdd_x + 0.3}] $top_y
carquad::pin VSS metal3 [expr {$vss_x - 0.3}] $bottom_y [expr {$vss_x + 0.3}] [expr {$bottom_y + 0.5}]
