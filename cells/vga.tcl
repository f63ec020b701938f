# vga: current-steering VGA (IHP SG13G2)
#
# From the bottom: the 1:4 tail mirror, the degeneration strips, the input pair, the steering quad,
# the two neutralising MIM caps and the load strips. Every device pair comes from a primitive with
# its own matched wiring, and the primitives' Metal3 spines are joined here on Metal2 and Metal4
# tracks between the blocks. Inputs enter on the right edge, outputs and controls leave on the
# left. Run by cells/make_cell.tcl.

namespace eval vga {
    namespace path ::carquad
    variable x0 6.0
    variable gap 1.6
    variable track 0.6
}

proc vga::spine {device terminal} {
    return [carquad::spine [dict get $device $terminal]]
}

set x0 $vga::x0
set gap $vga::gap
set pitch $vga::track

# Tail mirror
set mirror [carquad::mos_mirror -type nmos -w 20 -l 1 -nf 2 -order {B B A B B} -dummies 1 -origin [list $x0 0] -prefix m]
lassign [dict get $mirror bbox] - - - mirror_top
lassign [dict get $mirror source box] sx1 sy1 sx2 sy2
set bulk [dict get $mirror bulk box]
lassign $bulk - bulk_y1 - bulk_y2
lassign [dict get $mirror output box] ox1 oy1 ox2 oy2
lassign [dict get $mirror reference box] rx1 ry1 rx2 ry2
carquad::rect metal1 $sx1 $bulk_y2 $sx2 $sy1

# Degeneration strips, A = EA and B = EB, two of each in parallel
set re_x [expr {$x0 - 5.4}]
set re_y [carquad::snap [expr {$mirror_top + $gap}]]
set re [carquad::res_array -w 4 -l 2.2 -order {A B B A} -dummies 1 -origin [list $re_x $re_y] -prefix re]
foreach strip [dict get $re strips] {
    set restrip([dict get $strip index]) $strip
}
lassign [dict get $re bbox] - - - re_top

# Input pair, A = INP and B = INN
set pair_y [carquad::snap [expr {$re_top + 2 * $gap + 2 * $pitch}]]
set pair [carquad::hbt_pair -grid {{A B} {B A}} -nx 1 -dummies 1 -origin [list $x0 $pair_y] -prefix qp]
set pa [dict get [dict get $pair devices] A]
set pb [dict get [dict get $pair devices] B]
lassign [dict get $pair bbox] - - - pair_top

# Steering quad: A and D send the signal to OUTN and OUTP, B and C dump it to VDD
set quad_y [carquad::snap [expr {$pair_top + $gap}]]
set quad [carquad::hbt_pair -grid {{A B C D} {D C B A}} -nx 1 -dummies 1 -origin [list $x0 $quad_y] -prefix qq]
foreach label {A B C D} {
    set q($label) [dict get [dict get $quad devices] $label]
}
lassign [dict get $quad bbox] - - quad_right quad_top
set vga::edge [carquad::snap [expr {$quad_right + 2.0}]]

# Load strips: the outer pair is OUTN (strip 0) to VDD (strip 3), the inner pair OUTP (strip 2) to VDD (strip 1)
set tracks_y [expr {$quad_top + $pitch}]
set ca_y [expr {$tracks_y + 5 * $pitch}]
set cb_y [expr {$tracks_y + 6 * $pitch}]
set cap_y [carquad::snap [expr {$cb_y + 1.0}]]
set outn_y [expr {$cap_y + 4.4}]
set outp_y [expr {$outn_y + 3.4}]
set rl_y [carquad::snap [expr {$outp_y + 0.82 + $gap}]]
# Strip pitch 2.86 puts strips 0 and 2 under the quad's two signal collector spines
set rl [carquad::res_array -w 2 -l 4.5 -order {P N N P} -dummies 1 -space 0.86 -origin [list [expr {$x0 - 3.37}] $rl_y] -prefix rl]
foreach strip [dict get $rl strips] {
    set rlstrip([dict get $strip index]) $strip
}
lassign [dict get $rl bbox] - - - rl_top

# Pair collectors to the quad emitters, in the gap between them
set link_y [expr {$pair_top + $gap / 2.0}]
foreach {collector emitters} [list [dict get $pa C] [list $q(A) $q(B)] [dict get $pb C] [list $q(C) $q(D)]] {
    lassign [carquad::centre $collector] cx
    lassign $collector - - - cy2
    carquad::vline metal3 $cx $cy2 $link_y
    carquad::via 2 $cx $link_y
    set xs [list $cx]
    foreach device $emitters {
        lassign [vga::spine $device E] ex ey1
        carquad::vline metal3 $ex $link_y $ey1
        carquad::via 2 $ex $link_y
        lappend xs $ex
    }
    carquad::hline metal2 $link_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Input bases out to the right edge
set inp_y [expr {$pair_y - $pitch}]
set inn_y [expr {$pair_y - 2 * $pitch}]
foreach {device y name} [list $pa $inp_y INP $pb $inn_y INN] {
    lassign [vga::spine $device B] bx base_y
    carquad::vline metal3 $bx $y $base_y
    carquad::via 2 $bx $y
    carquad::hline metal2 $y $bx $vga::edge
    carquad::pin $name metal2 [expr {$vga::edge - 0.5}] [expr {$y - 0.15}] $vga::edge [expr {$y + 0.15}]
}

# Pair emitters to the degeneration strips: EB on Metal2 over the inner heads, EA on Metal3 across
# the bodies. Below the input tracks each emitter spine widens to 1 um and lands on a raised head
# through a via array, so no single via sits in series with the degeneration.
lassign [dict get $restrip(1) top] b1x1 top_y1 - top_y2
lassign [dict get $restrip(2) top] - - b2x2 -
set head_y [expr {($top_y1 + $top_y2) / 2.0}]
set raised_y [expr {$top_y2 + 1.2}]
set wide_y [expr {$inn_y - 0.5}]
carquad::rect metal2 [expr {$b1x1 + 0.07}] [expr {$top_y1 - 0.04}] [expr {$b2x2 - 0.07}] [expr {$top_y2 + 0.04}]
lassign [dict get $restrip(1) bottom] - bottom_y1 - bottom_y2
set body_y [expr {($head_y + $bottom_y2) / 2.0 + 0.2}]
lassign [vga::spine $pa E] eax eay1
lassign [vga::spine $pb E] ebx eby1
lassign [carquad::centre [dict get $restrip(3) top]] a3x
foreach {y1 y2 x1 x2} [list $body_y $wide_y [expr {$eax - 0.85}] [expr {$eax + 0.15}] \
                           $top_y1 $wide_y [expr {$ebx - 0.15}] [expr {$ebx + 0.85}] \
                           $body_y $raised_y [expr {$a3x - 0.5}] [expr {$a3x + 0.5}]] {
    carquad::rect metal3 $x1 $y1 $x2 $y2
    carquad::vias 2 $x1 $top_y1 $x2 $raised_y
}
foreach x [list $eax $ebx] y1 [list $eay1 $eby1] {
    carquad::vline metal3 $x $wide_y $y1
}
carquad::wire metal3 0.8 $eax $body_y $a3x $body_y

# Tail: every bottom head, down to the mirror's output rail
lassign [dict get $restrip(0) bottom] t0x1
lassign [dict get $restrip(3) bottom] - - t3x2
carquad::rect metal2 [expr {$t0x1 + 0.07}] [expr {$bottom_y1 - 0.04}] [expr {$t3x2 - 0.07}] [expr {$bottom_y2 + 0.04}]
set tail_x [expr {($t0x1 + $t3x2) / 2.0}]
set tail_low [expr {($oy1 + $oy2) / 2.0}]
set tail_high [expr {($bottom_y1 + $bottom_y2) / 2.0}]
carquad::vline metal3 $tail_x $tail_low $tail_high
carquad::via 2 $tail_x $tail_low
carquad::via 2 $tail_x $tail_high
carquad::name TAIL metal3 $tail_x [expr {($tail_low + $tail_high) / 2.0}]

# Reference in from the left edge
carquad::rect metal2 0 $ry1 $rx1 $ry2
carquad::pin IREF metal2 0 $ry1 0.5 $ry2

# Controls out to the left edge: VCTLN on the lower track, VCTLP on the upper
foreach {name y bases} [list VCTLN $tracks_y [list $q(B) $q(C)] VCTLP [expr {$tracks_y + $pitch}] [list $q(A) $q(D)]] {
    set xs {}
    foreach device $bases {
        lassign [vga::spine $device B] bx - base_y
        carquad::vline metal3 $bx $base_y $y
        carquad::via 3 $bx $y
        lappend xs $bx
    }
    carquad::hline metal4 $y 0 [tcl::mathfunc::max {*}$xs]
    carquad::pin $name metal4 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}

# Loads: links over the top heads, the inner pair on Metal2, the outer pair on Metal3
lassign [dict get $rlstrip(1) top] l1x1 ltop_y1 - ltop_y2
lassign [dict get $rlstrip(2) top] - - l2x2 -
set lhead_y [expr {($ltop_y1 + $ltop_y2) / 2.0}]
carquad::rect metal2 [expr {$l1x1 + 0.07}] [expr {$ltop_y1 - 0.04}] [expr {$l2x2 - 0.07}] [expr {$ltop_y2 + 0.04}]
set outer_y [expr {$rl_top + 0.8}]
foreach index {0 3} {
    lassign [carquad::centre [dict get $rlstrip($index) top]] lx
    carquad::via 2 $lx $lhead_y
    carquad::vline metal3 $lx $lhead_y $outer_y
}
lassign [carquad::centre [dict get $rlstrip(0) top]] l0x
lassign [carquad::centre [dict get $rlstrip(3) top]] l3x
carquad::hline metal3 $outer_y $l0x $l3x

# Supply: the dump collectors and both VDD heads on one Metal4 track out to the right edge
set vdd_y [expr {$tracks_y + 2 * $pitch}]
lassign [dict get $rlstrip(1) bottom] - lbottom_y1 - lbottom_y2
set lbottom_y [expr {($lbottom_y1 + $lbottom_y2) / 2.0}]
foreach device [list $q(B) $q(C)] {
    lassign [vga::spine $device C] cx - cy2
    carquad::vline metal3 $cx $cy2 $lbottom_y
    carquad::via 3 $cx $vdd_y
    carquad::via 2 $cx $lbottom_y
}
lassign [carquad::centre [dict get $rlstrip(3) bottom]] v3x
carquad::vline metal3 $v3x $vdd_y $lbottom_y
carquad::via 3 $v3x $vdd_y
carquad::via 2 $v3x $lbottom_y
carquad::hline metal4 $vdd_y [lindex [vga::spine $q(B) C] 0] $vga::edge
carquad::pin VDD metal4 [expr {$vga::edge - 0.5}] [expr {$vdd_y - 0.15}] $vga::edge [expr {$vdd_y + 0.15}]

# Outputs: each signal collector up to its load head, and on a Metal4 track out to the left edge
foreach {name device index y} [list OUTN $q(A) 0 [expr {$tracks_y + 3 * $pitch}] OUTP $q(D) 2 [expr {$tracks_y + 4 * $pitch}]] {
    lassign [vga::spine $device C] cx - cy2
    lassign [carquad::centre [dict get $rlstrip($index) bottom]] hx
    if {abs($hx - $cx) > 0.01} {
        error "vga: the $name spine at $cx misses its load head at $hx"
    }
    carquad::vline metal3 $cx $cy2 $lbottom_y
    carquad::via 2 $cx $lbottom_y
    carquad::via 3 $cx $y
    carquad::hline metal4 $y 0 $cx
    carquad::pin $name metal4 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
}

# Neutralisation: each quad emitter node drives the opposite output through a 2 x 2 um MIM cap,
# which cancels the coupling between each output's collector bus and its own emitter bus. The
# emitter nodes come up on a spine of each side and reach the bottom plates on Metal4; the
# outputs climb to TopMetal1 beside their spines and reach the top plates there.
set cap_size 2.0
set plate [expr {$cap_size + 1.2}]
foreach {name emitter_device emitter_y output_device output_y cap_x} [list \
        CN1 $q(B) $ca_y $q(D) $outp_y [expr {$x0 + 15.0}] \
        CN2 $q(C) $cb_y $q(A) $outn_y [expr {$x0 + 11.0}]] {
    carquad::place sg13g2::cap_cmim $name $cap_x $cap_y \
        [list w $cap_size l $cap_size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
    set centre_x [expr {$cap_x + $plate / 2.0}]

    # Bottom plate: Metal5 tab down to the emitter node's Metal4 line, Via4 1.1 um off the MIM
    lassign [vga::spine $emitter_device E] ex - ey2
    carquad::vline metal3 $ex $ey2 $emitter_y
    carquad::via 3 $ex $emitter_y
    carquad::hline metal4 $emitter_y $ex $centre_x
    carquad::rect metal5 [expr {$centre_x - 0.5}] [expr {$emitter_y - 0.15}] [expr {$centre_x + 0.5}] $cap_y
    carquad::via 4 $centre_x $emitter_y

    # Top plate: the output climbs to TopMetal1 on its spine
    lassign [vga::spine $output_device C] ox
    carquad::via 3 $ox $output_y
    carquad::rect metal4 [expr {$ox - 0.2}] [expr {$output_y - 0.2}] [expr {$ox + 0.2}] [expr {$output_y + 0.2}]
    carquad::via 4 $ox $output_y
    carquad::vias 5 [expr {$ox - 0.82}] [expr {$output_y - 0.82}] [expr {$ox + 0.82}] [expr {$output_y + 0.82}]
    carquad::wire metal6 1.64 $ox $output_y $centre_x $output_y
    carquad::wire metal6 1.64 $centre_x [expr {$cap_y + $plate / 2.0}] $centre_x $output_y
}

# VSS: every tie rail out to one Metal3 strap at the right edge, which the inputs cross on Metal2
set strap_x [expr {$vga::edge - 1.0}]
set ties [list $bulk [dict get $re tie] [dict get $pair tie] [dict get $quad tie] [dict get $rl tie]]
foreach tie $ties {
    lassign $tie x1 y1 x2 y2
    carquad::rect metal1 $x2 $y1 [expr {$strap_x + 0.3}] $y2
    carquad::stack 1 3 [expr {$strap_x - 0.3}] $y1 [expr {$strap_x + 0.3}] $y2
}
carquad::rect metal3 [expr {$strap_x - 0.3}] $bulk_y1 [expr {$strap_x + 0.3}] [lindex [dict get $rl tie] 3]
carquad::pin VSS metal3 [expr {$strap_x - 0.3}] $bulk_y1 [expr {$strap_x + 0.3}] [expr {$bulk_y1 + 0.5}]
