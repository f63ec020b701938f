# outbuf: a pair of npn13G2 output followers with active pull-down (IHP SG13G2)
#
# Each follower's collector current runs through its own rppd strips RC, and the signal there
# reaches its sink's gates through the MIM cap CK, so the sink pulls harder as the follower's
# current falls. Each cap sits under its own sink row, the followers above the sinks and the
# collector strips on top. Run by cells/make_cell.tcl.

namespace eval outbuf {
    namespace path ::carquad
    variable gap 1.0
    variable track 0.6
    # Left channel for CP on Metal3, and the width of both collector channels
    variable cp_x 0.9
    variable collector_width 0.6
    # Sink units, coupling caps and collector strips
    variable sink_w 12
    variable sink_nf 4
    variable cap_size 10.5
    variable rc_l 6.0
    # Follower arrays; the right channel (CN, then the VSS strap) starts past them
    variable pair_x 21.0
}

proc outbuf::spine {device terminal} {
    return [carquad::spine [dict get $device $terminal]]
}

# Gate rail up to TopMetal1: single vias to Metal5, then one TopVia1 in a 1.64 um pad
proc outbuf::gate_stack {x y} {
    carquad::post 1 5 $x $y 0.5
    carquad::vias 5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
}

set gap $outbuf::gap
set pitch $outbuf::track
set cp_x $outbuf::cp_x
set pair_x $outbuf::pair_x
set cn_x [expr {$pair_x + 26.8 + 0.7}]
set vss_x1 [expr {$cn_x + 0.7}]
set vss_x2 [expr {$vss_x1 + 2.0}]
set edge [expr {$vss_x2 + 0.5}]

# Sinks, 1:4, over the caps. N's output rail starts under N's emitter spine; P's row, drawn the
# same, ends just short of P's emitter spine.
set cap_y 2.0
set plate [expr {$outbuf::cap_size + 1.2}]
set mirror_y [expr {$cap_y + $plate + 3.0}]
set sink_options [list -type nmos -w $outbuf::sink_w -l 0.45 -nf $outbuf::sink_nf -ratio {1 4} -dummies 1]
set sink(N) [carquad::mos_mirror {*}$sink_options -origin [list [expr {$pair_x + 3.2}] $mirror_y] -prefix mn]
lassign [dict get $sink(N) bbox] nx1 - nx2 -
set sink(P) [carquad::mos_mirror {*}$sink_options \
    -origin [list [carquad::snap [expr {$pair_x + 0.26 - ($nx2 - $nx1)}]] $mirror_y] -prefix mp]
lassign [dict get $sink(P) bbox] px1 - px2 mirror_top
foreach side {P N} {
    lassign [dict get $sink($side) source box] sx1 sy1 sx2 sy2
    lassign [dict get $sink($side) bulk box] - by1 - by2
    carquad::rect metal1 $sx1 $by2 $sx2 $sy1
}
lassign [dict get $sink(P) bulk box] - bulk_y1 - bulk_y2
lassign [dict get $sink(P) source box] - source_y1 - source_y2
carquad::rect metal1 $px2 $bulk_y1 $nx1 $source_y2

# Coupling caps: one bare cap_cmim per side, centred under its sink row. They need no matching,
# and the bottom-plate lanes of a matched array put some 35 fF more on each collector, where RC
# makes every fF count.
foreach side {P N} {
    lassign [dict get $sink($side) bbox] x1 - x2 -
    set ck_x($side) [carquad::snap [expr {($x1 + $x2) / 2.0}]]
    carquad::place sg13g2::cap_cmim CK$side [expr {$ck_x($side) - $plate / 2.0}] $cap_y \
        [list w $outbuf::cap_size l $outbuf::cap_size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
}
set ck_y [expr {$cap_y + $plate / 2.0}]

# Followers, one single-label array each, N below and P above. Two labels in one array would put
# their base buses side by side along both rows, about 19 fF from INP to INN. P sits four tracks
# to the left, so that its emitter and base spines pass down over N's left dummy, one track clear
# of N's collector spine on its way up.
set pair_y [carquad::snap [expr {$mirror_top + 5 * $pitch + 1.05}]]
set follower(N) [carquad::hbt_pair -grid {{A A}} -nx 1 -dummies 1 -origin [list $pair_x $pair_y] -prefix qn]
lassign [dict get $follower(N) bbox] - - - n_top
set follower(P) [carquad::hbt_pair -grid {{A A}} -nx 1 -dummies 1 \
    -origin [list [expr {$pair_x - 4 * 0.52}] [expr {$n_top + $gap}]] -prefix qp]
foreach side {P N} {
    set q($side) [dict get [dict get $follower($side) devices] A]
}
lassign [dict get $follower(P) bbox] - - - pair_top

# Collector strips RC, two 2 um wide strips in parallel per side: P outer, N inner
set cn_y [expr {$pair_top + $pitch}]
set cp_y [expr {$pair_top + 2 * $pitch}]
set rc_y [carquad::snap [expr {$cp_y + $pitch}]]
set rc [carquad::res_array -w 2 -l $outbuf::rc_l -order {P N N P} -dummies 1 -origin [list [expr {$pair_x - 4.0}] $rc_y] -prefix rc]
foreach strip [dict get $rc strips] {
    set rcstrip([dict get $strip index]) $strip
}
lassign [dict get $rc bbox] - - - rc_top

# Inputs: bases down to Metal2 tracks under the followers and out to the right edge. INP and
# INN run side by side to the edge, so they sit three tracks apart; the output tracks, which
# leave to the left, take the rows between them.
set inp_y [expr {$pair_y - $pitch}]
set inn_y [expr {$pair_y - 4 * $pitch}]
foreach side {P N} y [list $inp_y $inn_y] {
    lassign [outbuf::spine $q($side) B] bx base_y
    carquad::vline metal3 $bx $y $base_y
    carquad::via 2 $bx $y
    carquad::hline metal2 $y $bx [expr {$edge - 0.15}]
    carquad::pin IN$side metal2 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}

# Outputs: emitters down to their sink's output rail, and on Metal4 tracks out to the left edge
set outp_y [expr {$pair_y - 2 * $pitch}]
set outn_y [expr {$pair_y - 3 * $pitch}]
foreach side {P N} y [list $outp_y $outn_y] {
    lassign [outbuf::spine $q($side) E] ex emitter_y
    lassign [dict get $sink($side) output box] ox1 oy1 ox2 oy2
    set rail_y [expr {($oy1 + $oy2) / 2.0}]
    carquad::rect metal2 [expr {min($ox1, $ex - 0.15)}] $oy1 [expr {max($ox2, $ex + 0.15)}] $oy2
    carquad::vline metal3 $ex $rail_y $emitter_y
    carquad::via 2 $ex $rail_y
    carquad::via 3 $ex $y
    carquad::hline metal4 $y 0.15 $ex
    carquad::pin OUT$side metal4 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}

# References: each diode's drain rail out to its own edge
lassign [dict get $sink(P) reference box] - ry1 - ry2
carquad::rect metal2 0 $ry1 $px1 $ry2
carquad::pin IREFP metal2 0 $ry1 0.5 $ry2
lassign [dict get $sink(N) reference box] - ry1 - ry2
carquad::rect metal2 $nx2 $ry1 $edge $ry2
carquad::pin IREFN metal2 [expr {$edge - 0.5}] $ry1 $edge $ry2

# Gates: each cap's top climbs on TopMetal1 over its row to the gate rail
foreach side {P N} {
    lassign [dict get $sink($side) gate box] - gy1 - gy2
    set gate_y [expr {($gy1 + $gy2) / 2.0}]
    carquad::wire metal6 1.64 $ck_x($side) $ck_y $ck_x($side) $gate_y
    outbuf::gate_stack $ck_x($side) $gate_y
}

# Collectors: N's inner strips joined on Metal2 over their bottom heads, P's outer strips on
# Metal4 down to the CP track. CP runs out to the left channel, CN to the right one.
lassign [dict get $rcstrip(1) bottom] b1x1 bottom_y1 - bottom_y2
lassign [dict get $rcstrip(2) bottom] - - b2x2 -
set head_y [expr {($bottom_y1 + $bottom_y2) / 2.0}]
carquad::rect metal2 [expr {$b1x1 + 0.07}] [expr {$bottom_y1 - 0.04}] [expr {$b2x2 - 0.07}] [expr {$bottom_y2 + 0.04}]
set xs {}
foreach index {0 3} {
    lassign [carquad::centre [dict get $rcstrip($index) bottom]] hx
    carquad::post 2 4 $hx $head_y 0.4
    carquad::vline metal4 $hx $cp_y $head_y
    lappend xs $hx
}
lassign [outbuf::spine $q(P) C] cpx - cp_top
carquad::vline metal3 $cpx $cp_top $cp_y
carquad::via 3 $cpx $cp_y
carquad::hline metal4 $cp_y $cp_x [tcl::mathfunc::max {*}$xs]
carquad::name CP metal4 [expr {$cpx - 1.0}] $cp_y

lassign [outbuf::spine $q(N) C] cnx - cn_top
carquad::vline metal3 $cnx $cn_top $head_y
carquad::via 2 $cnx $head_y
carquad::via 3 $cnx $cn_y
carquad::hline metal4 $cn_y $cnx $cn_x
carquad::name CN metal4 [expr {$cnx + 1.0}] $cn_y

# Bottom plates: a Metal5 tab from each plate out to its collector channel, where the channel
# comes down on Metal3
set half [expr {$outbuf::collector_width / 2.0}]
foreach side {P N} x [list $cp_x $cn_x] top_y [list $cp_y $cn_y] {
    set plate_x [expr {$side eq "P" ? $ck_x(P) - $plate / 2.0 : $ck_x(N) + $plate / 2.0}]
    carquad::rect metal5 [expr {min($plate_x, $x - $half)}] [expr {$ck_y - 0.5}] \
        [expr {max($plate_x, $x + $half)}] [expr {$ck_y + 0.5}]
    carquad::stack 3 5 [expr {$x - $half}] [expr {$ck_y - 0.5}] [expr {$x + $half}] [expr {$ck_y + 0.5}]
    carquad::wire metal3 $outbuf::collector_width $x $ck_y $x $top_y
    carquad::via 3 $x $top_y
}

# Supply: all four top heads on one Metal2 bar, up to the top edge on Metal3
lassign [dict get $rcstrip(0) top] t0x1 top_y1 - top_y2
lassign [dict get $rcstrip(3) top] - - t3x2 -
carquad::rect metal2 [expr {$t0x1 + 0.07}] [expr {$top_y1 - 0.04}] [expr {$t3x2 - 0.07}] [expr {$top_y2 + 0.04}]
set vdd_x [expr {($t0x1 + $t3x2) / 2.0}]
set vdd_y [expr {($top_y1 + $top_y2) / 2.0}]
set cell_top [expr {$rc_top + 1.5}]
carquad::via 2 $vdd_x $vdd_y
carquad::vline metal3 $vdd_x $vdd_y $cell_top
carquad::pin VDD metal3 [expr {$vdd_x - 0.3}] [expr {$cell_top - 0.5}] [expr {$vdd_x + 0.3}] $cell_top

# VSS: the sink current leaves on a wide Metal1 and Metal2 bus under both sinks and a 2 um
# Metal3 and Metal4 strap down the right channel to the bottom edge. The strip and follower ties
# join the same strap.
set bus_y1 [expr {$mirror_y - 2.0}]
carquad::rect metal1 $px1 $bus_y1 $vss_x2 $mirror_y
carquad::vias 1 $px1 $bus_y1 $vss_x2 [expr {$mirror_y - 0.2}]
carquad::stack 2 4 $vss_x1 $bus_y1 $vss_x2 [expr {$mirror_y - 0.2}]
foreach tie [list [dict get $rc tie] [dict get $follower(P) tie] [dict get $follower(N) tie]] {
    lassign $tie x1 y1 x2 y2
    carquad::rect metal1 $x2 $y1 $vss_x2 $y2
    carquad::stack 1 3 $vss_x1 $y1 $vss_x2 $y2
}
carquad::rect metal3 $vss_x1 0 $vss_x2 [lindex [dict get $rc tie] 3]
carquad::rect metal4 $vss_x1 0 $vss_x2 $mirror_y
carquad::pin VSS metal3 $vss_x1 0 $vss_x2 0.5
