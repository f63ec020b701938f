# loop: comparator, integrator and control pair of the quadrature amplitude loop (IHP SG13G2)
#
# The integrator array fills the left side, with the degeneration strips and the vref ladder in a
# column beside it. The right side is four rows: the PD sources and IPTAT sinks, the followers with
# the replica, precharge switch and canceller, the npn13G2 arrays with the control loads, and the
# load mirror in two rows. Every terminal reaches a Metal4 track in the channel next to its row on
# a Metal3 stub; nets that span channels climb on Metal5 trunks over the degeneration strips. A net
# that the rows on both sides of a channel reach has a lower and an upper track, joined by a
# jumper, so that stubs from the two rows never meet. Run by cells/make_cell.tcl.

namespace eval loop {
    variable gap 3.0
    # Metal3 stubs drawn so far, {net x y1 y2}, to catch a crossing before DRC does
    variable stubs {}
    # Channel tracks: channel -> net -> y, and the x of everything that lands on each track
    variable tracks [dict create]
    variable reach [dict create]
    # Track widths other than 0.3 um; ISINK carries the common-mode strip's 0.1 mA across the cell
    variable widths {VDD 0.6 VSS 0.6 ISINK 1.0}
}

# Channel whose lowest track's lower edge sits at y, tracks 0.3 um apart; returns the upper edge
# of its highest track
proc loop::channel {name y nets} {
    variable tracks
    foreach net $nets {
        set half [expr {[loop::width $net] / 2.0}]
        set y [expr {$y + $half}]
        dict set tracks $name $net $y
        set y [expr {$y + $half + 0.3}]
    }
    return [expr {$y - 0.3}]
}

proc loop::width {net} {
    variable widths
    set net [string trimright $net ^]
    return [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.3}]
}

proc loop::track {channel net} {
    variable tracks
    return [dict get $tracks $channel $net]
}

# The upper twin of a track that both rows of a channel reach, or the track itself
proc loop::upper {channel net} {
    variable tracks
    return [expr {[dict exists $tracks $channel $net^] ? "$net^" : $net}]
}

# Metal3 jumper at x from a net's lower track to its upper twin
proc loop::jumper {net x channel} {
    set y [loop::track $channel $net]
    carquad::via 3 $x $y
    loop::land $channel $net $x
    loop::drop $net $x $y $channel $net^
}

# Mark x as reached on a track
proc loop::land {channel net x} {
    variable reach
    dict lappend reach $channel,$net $x
}

# Metal3 stub from (x, y) to a track, with a Via3 there
proc loop::drop {net x y channel {track_net ""}} {
    variable stubs
    if {$track_net eq ""} {
        set track_net $net
    }
    set ty [loop::track $channel $track_net]
    set y1 [expr {min($y, $ty)}]
    set y2 [expr {max($y, $ty)}]
    foreach stub $stubs {
        lassign $stub other ox oy1 oy2
        if {$other ne $net && abs($ox - $x) < 0.51 && $oy1 < $y2 + 0.51 && $y1 < $oy2 + 0.51} {
            error "loop: the $net stub at $x ($y1 to $y2) meets the $other stub at $ox ($oy1 to $oy2)"
        }
    }
    lappend stubs [list $net $x $y1 $y2]
    carquad::vline metal3 $x $y1 $y2
    carquad::via 3 $x $ty
    loop::land $channel $track_net $x
}

# Metal5 trunk at x over the tracks of one net in several channels
proc loop::trunk {net x channels} {
    set ys {}
    foreach channel $channels {
        set y [loop::track $channel $net]
        carquad::via 4 $x $y
        loop::land $channel $net $x
        lappend ys $y
    }
    carquad::wire metal5 0.4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# Every track from its leftmost to its rightmost landing
proc loop::draw_tracks {} {
    variable tracks
    variable reach
    dict for {channel nets} $tracks {
        dict for {net y} $nets {
            if {![dict exists $reach $channel,$net]} continue
            set xs [dict get $reach $channel,$net]
            carquad::wire metal4 [loop::width $net] [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        }
    }
}

# A kit MOSFET with its guard ring, lower-left ring corner at (x, y); w is the whole width as in
# the schematic. Returns the points that the terminal procedures below use.
proc loop::mos {type name x y w l nf} {
    set finger [carquad::snap [expr {double($w) / $nf}]]
    carquad::place sg13g2::sg13_hv_$type $name $x $y \
        [list w $finger l $l nf $nf m 1 guard 1 topc 1 botc 1 conn_gates 0 doports 0 full_metal 1]
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.51 + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + 0.51 + ($k + 0.5) * $pitch}]
    }
    set right [expr {$x + $nf * $pitch + 1.02}]
    set top [expr {$y + $finger + 1.18}]
    set margin [expr {$type eq "pmos" ? 0.77 : 0.46}]
    return [dict create columns $columns gates $gates mid [expr {$y + 0.59 + $finger / 2.0}] \
                strip [expr {$y + $finger + 0.81}] ring [list $x $y $right $top] \
                bbox [list [expr {$x - $margin}] [expr {$y - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]]
}

# Diffusion columns k (S even, D odd) to a track through a Via2 at their middle
proc loop::columns {device ks net channel} {
    foreach k $ks {
        set x [lindex [dict get $device columns] $k]
        set y [dict get $device mid]
        carquad::via 2 $x $y
        loop::drop $net $x $y $channel
    }
}

# An end column (k 0 or the last) out sideways on Metal2 past the ring, for short fingers
proc loop::side {device k net channel} {
    lassign [dict get $device ring] x1 - x2
    set x [lindex [dict get $device columns] $k]
    set out [expr {$k == 0 ? $x1 - 0.8 : $x2 + 0.8}]
    set y [dict get $device mid]
    carquad::wire metal2 0.3 $x $y $out $y
    carquad::via 2 $out $y
    loop::drop $net $out $y $channel
}

# Every gate up through a Metal2 stub from the top gate strip over the ring
proc loop::gates {device net channel} {
    lassign [dict get $device ring] - - - top
    set y [expr {$top + 0.6}]
    foreach x [dict get $device gates] {
        carquad::vline metal2 $x [dict get $device strip] $y
        carquad::via 2 $x $y
        loop::drop $net $x $y $channel
    }
}

# The ring (bulk) through a pad outside it: at x on its bottom or top side, or with x on the
# left side near its foot
proc loop::ring {device x side net channel} {
    lassign [dict get $device ring] - y1 - y2
    if {$side eq "bottom"} {
        set box [list [expr {$x - 0.2}] [expr {$y1 - 0.62}] [expr {$x + 0.2}] [expr {$y1 - 0.02}]]
    } elseif {$side eq "left"} {
        set box [list [expr {$x - 0.62}] [expr {$y1 + 0.3}] [expr {$x - 0.02}] [expr {$y1 + 0.7}]]
    } else {
        set box [list [expr {$x - 0.2}] [expr {$y2 + 0.02}] [expr {$x + 0.2}] [expr {$y2 + 0.62}]]
    }
    carquad::stack 1 3 {*}$box
    lassign [carquad::centre $box] - y
    loop::drop $net $x $y $channel
}

proc loop::even {count} {
    set result {}
    for {set k 0} {$k <= $count} {incr k 2} {
        lappend result $k
    }
    return $result
}

proc loop::odd {count} {
    set result {}
    for {set k 1} {$k <= $count} {incr k 2} {
        lappend result $k
    }
    return $result
}

# A spine of an hbt_pair device out to a track
proc loop::spine {device terminal net channel} {
    lassign [carquad::spine [dict get $device $terminal]] x y1 y2
    if {[loop::track $channel $net] > $y2} {
        loop::drop $net $x $y2 $channel
    } else {
        loop::drop $net $x $y1 $channel [loop::upper $channel $net]
    }
}

# A primitive's Metal1 tie rail out to the right and down or up to a VSS track
proc loop::tie {tie channel} {
    lassign $tie x1 y1 x2 y2
    carquad::rect metal1 $x2 $y1 [expr {$x2 + 1.5}] $y2
    carquad::stack 1 3 [expr {$x2 + 0.9}] $y1 [expr {$x2 + 1.5}] $y2
    loop::drop VSS [expr {$x2 + 1.2}] [expr {($y1 + $y2) / 2.0}] $channel
}

# Head pad of a strip to a track, or to its upper twin from above
proc loop::head {pad net channel {from below}} {
    lassign [carquad::centre $pad] x y
    carquad::via 2 $x $y
    set track [expr {$from eq "above" ? [loop::upper $channel $net] : $net}]
    loop::drop $net $x $y $channel $track
}

set gap $loop::gap

# Integrator: nine 25 um units, tops joined on TopMetal1 and bottoms bridged on Metal5 to the
# dummy ring, which the VSS track under its tie reaches
set integrator [carquad::cap_array -size 25 -grid {{A A A} {A A A} {A A A}} -space 0.6 -ring 1 -origin {0 0} -prefix ci]
lassign [dict get $integrator bbox] - - int_right int_top
set unit_pitch [dict get $integrator pitch]
foreach unit [dict get $integrator units] {
    set unit_at([dict get $unit row],[dict get $unit col]) $unit
}
# Bridges 4 um wide, so that no Metal5 or TopMetal1 grows past the 30 um that needs slits (Slt.c)
foreach unit [dict get $integrator units] {
    lassign [dict get $unit bottom] px1 py1 px2 py2
    lassign [carquad::centre [dict get $unit bottom]] cx cy
    set space [expr {$unit_pitch - ($px2 - $px1)}]
    carquad::rect metal5 [expr {$px2 - 0.1}] [expr {$cy - 2.0}] [expr {$px2 + $space + 0.1}] [expr {$cy + 2.0}]
    carquad::rect metal5 [expr {$px1 - $space - 0.1}] [expr {$cy - 2.0}] [expr {$px1 + 0.1}] [expr {$cy + 2.0}]
    carquad::rect metal5 [expr {$cx - 2.0}] [expr {$py2 - 0.1}] [expr {$cx + 2.0}] [expr {$py2 + $space + 0.1}]
    carquad::rect metal5 [expr {$cx - 2.0}] [expr {$py1 - $space - 0.1}] [expr {$cx + 2.0}] [expr {$py1 + 0.1}]
    set row [dict get $unit row]
    set col [dict get $unit col]
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    if {[info exists unit_at($row,[expr {$col + 1}])]} {
        lassign [dict get $unit_at($row,[expr {$col + 1}]) top] nx1
        carquad::rect metal6 [expr {$tx2 - 0.1}] [expr {$cy - 2.0}] [expr {$nx1 + 0.1}] [expr {$cy + 2.0}]
    }
    if {[info exists unit_at([expr {$row + 1}],$col)]} {
        lassign [dict get $unit_at([expr {$row + 1}],$col) top] - - - ny2
        carquad::rect metal6 [expr {$cx - 2.0}] [expr {$ny2 - 0.1}] [expr {$cx + 2.0}] [expr {$ty1 + 0.1}]
    }
}

# Column beside the integrator: the degeneration strips and the vref ladder, with the trunks
# and jumpers over them
set rdeg_x [expr {$int_right + 3.0}]
set column_y 1.2
set rk_x [expr {$rdeg_x + 10 * 1.48 - 0.48 + 3.0}]
set right_x [carquad::snap [expr {$rk_x + 4 * 1.48 - 0.48 + 3.5}]]

# Bottom row: the PMOS sources from PD and the bias sinks from IPTAT
set vss_y 0.2
set nmos_y 3.0
set x $right_x
set row_top 0
foreach {name type w l nf} {MSI pmos 8 8 2 MSQ pmos 8 8 2 MP pmos 8 8 2 MB nmos 10 4 2 MT1 nmos 4 4 2 MT2 nmos 20 4 2
                            MT3 nmos 10 4 2 MT4 nmos 6 4 2 MT5 nmos 4 4 2 MT6 nmos 10 4 2} {
    set margin [expr {$type eq "pmos" ? 0.77 : 0.46}]
    set dev($name) [loop::mos $type X$name [expr {$x + $margin}] $nmos_y $w $l $nf]
    lassign [dict get $dev($name) bbox] - - x2 -
    lassign [dict get $dev($name) ring] - - - top
    set row_top [expr {max($row_top, $top + 0.75)}]
    set x [expr {$x2 + $gap}]
}
set bottom_right $x
loop::channel chv $vss_y {VSS}
set ch0_top [loop::channel ch0 [expr {$row_top + 0.6}] {IPTAT TAIL CE VLO NH PD BI BQ VDD CX VSS}]

# PMOS row: the followers, the vref replica, the clamp source, the precharge switch and the
# base-current canceller
set pmos_y [expr {$ch0_top + 1.0}]
set x $right_x
set row_top 0
foreach {name w l nf} {MFI 96 4 6 MFQ 96 4 6 MR 170 4 10 MSC 0.5 12 1 MPC 2 0.5 1} {
    set dev($name) [loop::mos pmos X$name [expr {$x + 0.77}] $pmos_y $w $l $nf]
    lassign [dict get $dev($name) bbox] - - x2 -
    lassign [dict get $dev($name) ring] - - - top
    set row_top [expr {max($row_top, $top + 0.75)}]
    set x [expr {$x2 + $gap}]
}
set canceller [carquad::hbt_pair -grid {{A A}} -nx 1 -dummies 1 -origin [list $x $pmos_y] -prefix qx]
set middle_right [expr {[lindex [dict get $canceller bbox] 2] + $gap}]
set ch1_top [loop::channel ch1 [expr {$row_top + 0.6}] \
    {DETI ready DETQ PD vint VHI vref VLB BI BQ CA ISINK BI^ BQ^ VHI^ vref^ VLB^ ISINK^ EA EB NH VLO CE VSS}]

# npn13G2 arrays: the comparator pair (A = QA, B = QB), the clamps (A = QHF, B = QHD, C = QLD,
# D = QL) and the control pair (A = QCA, B = QCB), then the control loads
set hbt_y [expr {$ch1_top + 0.8}]
set x $right_x
set comparator [carquad::hbt_pair -grid {{A B A B A B A B A B A B} {B A B A B A B A B A B A}} -nx 1 -dummies 1 -origin [list $x $hbt_y] -prefix qc]
set x [expr {[lindex [dict get $comparator bbox] 2] + $gap}]
set clamps [carquad::hbt_pair -grid {{A B C D} {D C B A}} -nx 1 -dummies 1 -origin [list $x $hbt_y] -prefix qk]
set x [expr {[lindex [dict get $clamps bbox] 2] + $gap}]
set control [carquad::hbt_pair -grid {{A B} {B A}} -nx 1 -dummies 1 -origin [list $x $hbt_y] -prefix qd]
set x [expr {[lindex [dict get $control bbox] 2] + $gap}]
set rl [carquad::res_array -w 1 -l 11.0 -order {A A} -dummies 1 -origin [list $x $hbt_y] -prefix rl]
lassign [dict get $rl bbox] - - rl_right rl_top
set hbt_top [expr {max([lindex [dict get $comparator bbox] 3], $rl_top)}]
set ch2_top [loop::channel ch2 [expr {$hbt_top + 0.8}] {vint_c vctl_p vctl_n CA vint VDD CA^ vint^ VDD^}]

# Load mirror, two rows of two A and two B units
set mirror_y [expr {$ch2_top + 0.8}]
set mirror(1) [carquad::mos_mirror -type pmos -w 34 -l 16 -nf 2 -order {B A A B} -dummies 1 -origin [list $right_x $mirror_y] -prefix ml]
set mirror2_y [expr {[lindex [dict get $mirror(1) bbox] 3] + 1.5}]
set mirror(2) [carquad::mos_mirror -type pmos -w 34 -l 16 -nf 2 -order {A B B A} -dummies 1 -origin [list $right_x $mirror2_y] -prefix mu]
lassign [dict get $mirror(2) bbox] - - mirror_right mirror_top

# Bottom row: NMOS sources and rings to VSS under the row, everything else up
foreach {name net} {MB IPTAT MT1 TAIL MT2 CE MT3 VLO MT4 NH MT5 PD MT6 CX} {
    set device $dev($name)
    loop::columns $device {0 2} VSS chv
    loop::ring $device [lindex [dict get $device columns] 1] bottom VSS chv
    loop::columns $device {1} $net ch0
    loop::gates $device IPTAT ch0
}
foreach {name drain} {MSI BI MSQ BQ MP PD} {
    set device $dev($name)
    loop::columns $device {0 2} VDD ch0
    loop::ring $device [lindex [dict get $device columns] 0] top VDD ch0
    loop::columns $device {1} $drain ch0
    loop::gates $device PD ch0
}

# PMOS row. Each follower sits in the n-well of its own generator ring, and the ring joins its
# source (BI or BQ) through a pad over the top side.
foreach {name bulk gate} {MFI BI DETI MFQ BQ DETQ} {
    set device $dev($name)
    loop::columns $device {0 2 4 6} $bulk ch1
    loop::ring $device [lindex [dict get $device columns] 0] top $bulk ch1
    loop::columns $device {1 3 5} VSS ch0
    loop::gates $device $gate ch1
}
set device $dev(MR)
loop::columns $device [loop::even 10] VDD ch0
loop::ring $device [lindex [dict get $device columns] 1] bottom VDD ch0
loop::columns $device [loop::odd 10] VHI ch1
loop::gates $device vref ch1
set device $dev(MSC)
loop::side $device 0 VDD ch0
loop::ring $device [lindex [dict get $device columns] 0] bottom VDD ch0
loop::side $device 1 VLB ch1
loop::gates $device PD ch1
set device $dev(MPC)
loop::side $device 0 vref ch1
loop::side $device 1 vint ch1
loop::ring $device [lindex [dict get $device ring] 0] left VDD ch0
loop::gates $device ready ch1
# The generator's Metal2 on a 0.5 um gate's bottom contact is under the least area (M2.d)
lassign [dict get $device ring] - ring_y
set gx [lindex [dict get $device gates] 0]
carquad::rect metal2 [expr {$gx - 0.14}] [expr {$ring_y - 0.3}] [expr {$gx + 0.14}] [expr {$ring_y + 0.515}]

# Base-current canceller
set qx [dict get [dict get $canceller devices] A]
loop::spine $qx C ISINK ch1
loop::spine $qx B CA ch1
loop::spine $qx E CX ch0
loop::tie [dict get $canceller tie] ch0

# Comparator
set qa [dict get [dict get $comparator devices] A]
set qb [dict get [dict get $comparator devices] B]
loop::spine $qa C CA ch2
loop::spine $qa E EA ch1
loop::spine $qa B BI ch1
loop::spine $qb C vint ch2
loop::spine $qb E EB ch1
loop::spine $qb B BQ ch1
loop::tie [dict get $comparator tie] ch1

# Clamps
foreach label {A B C D} {
    set clamp($label) [dict get [dict get $clamps devices] $label]
}
loop::spine $clamp(A) C VDD ch2
loop::spine $clamp(A) B VHI ch1
loop::spine $clamp(A) E NH ch1
loop::spine $clamp(B) C vint ch2
loop::spine $clamp(B) B vint ch2
loop::spine $clamp(B) E NH ch1
loop::spine $clamp(C) C VLB ch1
loop::spine $clamp(C) B VLB ch1
loop::spine $clamp(C) E VLO ch1
loop::spine $clamp(D) C VDD ch2
loop::spine $clamp(D) B VLB ch1
loop::spine $clamp(D) E vint ch2
loop::tie [dict get $clamps tie] ch1

# Control pair; QCA's base spine stops at the vint_c track, where the separate vint piece lands
set qca [dict get [dict get $control devices] A]
set qcb [dict get [dict get $control devices] B]
loop::spine $qca C vctl_p ch2
loop::spine $qca E CE ch1
loop::spine $qcb B vref ch1
loop::spine $qcb E CE ch1
loop::spine $qcb C vctl_n ch2
loop::tie [dict get $control tie] ch1
lassign [carquad::spine [dict get $qca B]] vc_x - vc_spine_top
set vc_y [loop::track ch2 vint_c]
carquad::vline metal3 $vc_x $vc_spine_top $vc_y

# Control loads: RLP and RLN from ISINK up to vctl_p and vctl_n
lassign [dict get $rl strips] rlp rln
carquad::head_link [dict get $rlp bottom] [dict get $rln bottom]
loop::head [dict get $rlp bottom] ISINK ch1 above
loop::head [dict get $rlp top] vctl_p ch2
loop::head [dict get $rln top] vctl_n ch2
loop::tie [dict get $rl tie] ch1

# Mirror rows: CA, vint and VDD down to the channel, each row at its own places
foreach row {1 2} offset {6.0 18.0} {
    lassign [dict get $mirror($row) source box] sx1 sy1 sx2 sy2
    lassign [dict get $mirror($row) bulk box] - - - by2
    carquad::rect metal1 $sx1 $by2 $sx2 $sy1
    set x [expr {$right_x + $offset}]
    lassign [carquad::centre [dict get $mirror($row) reference box]] - ry
    carquad::via 2 $x $ry
    loop::drop CA $x $ry ch2 CA^
    set x [expr {$x + 2.0}]
    lassign [carquad::centre [dict get $mirror($row) output box]] - oy
    carquad::via 2 $x $oy
    loop::drop vint $x $oy ch2 vint^
    set x [expr {$x + 2.0}]
    carquad::stack 1 3 [expr {$x - 0.2}] $sy1 [expr {$x + 0.2}] $sy2
    loop::drop VDD $x [expr {($sy1 + $sy2) / 2.0}] ch2 VDD^
}

# Degeneration strips, four in series a side, order A B B A A B B A. A runs 0-3-4-7 and B
# 1-2-5-6; EA, EB and the tail leave from bottom heads, up across the bottom channel.
set rdeg [carquad::res_array -w 1 -l 106.7 -order {A B B A A B B A} -dummies 1 -origin [list $rdeg_x $column_y] -prefix rd]
foreach strip [dict get $rdeg strips] {
    set deg([dict get $strip index]) $strip
}
carquad::head_bridge [dict get $deg(0) top] [dict get $deg(3) top] 1.0
carquad::head_bridge [dict get $deg(4) top] [dict get $deg(7) top] 1.0
carquad::head_link [dict get $deg(1) top] [dict get $deg(2) top]
carquad::head_link [dict get $deg(5) top] [dict get $deg(6) top]
carquad::head_link [dict get $deg(3) bottom] [dict get $deg(4) bottom]
carquad::head_bridge [dict get $deg(2) bottom] [dict get $deg(5) bottom] -1.2
carquad::head_link [dict get $deg(6) bottom] [dict get $deg(7) bottom]
loop::head [dict get $deg(0) bottom] EA ch1
loop::head [dict get $deg(1) bottom] EB ch1
loop::head [dict get $deg(7) bottom] TAIL ch0
loop::tie [dict get $rdeg tie] chv

# vref ladder: RK1 from VHI to vref, RK2 from vref to VLO
set rk [carquad::res_array -w 1 -l 87.3 -order {A A} -dummies 1 -origin [list $rk_x $column_y] -prefix rk]
lassign [dict get $rk strips] rk1 rk2
carquad::head_link [dict get $rk1 top] [dict get $rk2 top]
loop::head [dict get $rk1 bottom] VHI ch1
loop::head [dict get $rk2 bottom] VLO ch0
loop::head [dict get $rk2 top] vref ch1 above
loop::tie [dict get $rk tie] chv
lassign [dict get $rk bbox] - - rk_right rk_top
if {[lindex [dict get $rk tie] 2] + 1.5 > $right_x - 1.0} {
    error "loop: the vref ladder reaches the rows"
}

# Common-mode strip over the ladder: ISINK down its bottom head, VDD over to the supply trunk
set rcm [carquad::res_array -w 1 -l 23.5 -order {A} -dummies 1 -origin [list $rk_x [expr {$rk_top + 1.5}]] -prefix rm]
set rcm_strip [lindex [dict get $rcm strips] 0]
loop::head [dict get $rcm_strip bottom] ISINK ch1 above
loop::tie [dict get $rcm tie] ch1

# Cell edge and supply trunks
set edge [expr {max($mirror_right, $rl_right + 1.5, $middle_right, $bottom_right) + 3.0}]
set vdd_x [expr {$edge - 3.0}]
set vss_x [expr {$edge - 1.0}]
lassign [carquad::centre [dict get $rcm_strip top]] hx hy
set pad_y [expr {$hy + 2.0}]
set cell_top [expr {max($mirror_top, $int_top, [lindex [dict get $rdeg bbox] 3], $pad_y + 1.0) + 1.0}]
loop::trunk VSS $vss_x {chv ch0 ch1}
carquad::wire metal5 0.8 $vss_x 0 $vss_x $cell_top
loop::trunk VDD $vdd_x {ch0 ch2}
carquad::wire metal5 0.8 $vdd_x 0 $vdd_x $cell_top

# The common-mode strip's top to the VDD trunk on a 2 um strap, which carries its 0.1 mA
carquad::vias 2 [expr {$hx - 0.43}] [expr {$hy - 0.25}] [expr {$hx + 0.43}] [expr {$hy + 0.25}]
carquad::rect metal3 [expr {$hx - 0.43}] $hy [expr {$hx + 0.43}] [expr {$hy + 1.0}]
carquad::stack 3 5 [expr {$hx - 1.0}] [expr {$pad_y - 1.0}] [expr {$hx + 1.0}] [expr {$pad_y + 1.0}]
carquad::wire metal5 2.0 $hx $pad_y $vdd_x $pad_y

# The integrator's tie on the VSS track under it
loop::land chv VSS 0
carquad::vias 4 0.2 0 [expr {$int_right - 0.2}] 1.0

# Trunks and jumpers over the degeneration strips
set vint_x [expr {$rdeg_x + 1.5}]
loop::trunk vint $vint_x {ch1 ch2}
set x [expr {$rdeg_x + 4.2}]
foreach {net channels} {PD {ch0 ch1} NH {ch0 ch1} VLO {ch0 ch1} CE {ch0 ch1} BI {ch0 ch1} BQ {ch0 ch1} CA {ch1 ch2}} {
    loop::trunk $net $x $channels
    set x [expr {$x + 1.2}]
}
set x [expr {$rdeg_x + 4.8}]
foreach net {BI BQ VHI vref VLB ISINK} {
    loop::jumper $net $x ch1
    set x [expr {$x + 0.8}]
}
set x [expr {$rdeg_x + 4.8}]
foreach net {CA vint VDD} {
    loop::jumper $net $x ch2
    set x [expr {$x + 0.8}]
}

# Integrator top out over the dummy ring on TopMetal2, down to the vint trunk
lassign [dict get $unit_at(1,2) top] - ty1 tx2 ty2
set exit_y [expr {($ty1 + $ty2) / 2.0}]
carquad::vias 6 [expr {$tx2 - 3.0}] [expr {$exit_y - 1.2}] [expr {$tx2 - 0.6}] [expr {$exit_y + 1.2}]
carquad::wire metal7 2.4 [expr {$tx2 - 1.8}] $exit_y $vint_x $exit_y
carquad::vias 6 [expr {$vint_x - 1.2}] [expr {$exit_y - 1.2}] [expr {$vint_x + 1.2}] [expr {$exit_y + 1.2}]
carquad::vias 5 [expr {$vint_x - 1.2}] [expr {$exit_y - 1.2}] [expr {$vint_x + 1.2}] [expr {$exit_y + 1.2}]
set vint_ys [list $exit_y [loop::track ch1 vint] [loop::track ch2 vint]]
carquad::wire metal5 0.4 $vint_x [tcl::mathfunc::min {*}$vint_ys] $vint_x [tcl::mathfunc::max {*}$vint_ys]
carquad::pin vint metal5 [expr {$vint_x - 0.2}] [expr {$exit_y + 1.2}] [expr {$vint_x + 0.2}] [expr {$exit_y + 1.7}]

# vint to the control pair's base, one piece from the trunk (the open_control_lvs fault removes it)
carquad::via 4 $vint_x $vc_y
carquad::hline metal4 $vc_y $vint_x $vc_x
carquad::via 3 $vc_x $vc_y

# Pins on the right edge
foreach {channel net} {ch0 IPTAT ch1 DETI ch1 DETQ ch1 ready ch1 vref ch1 ISINK ch2 vctl_p ch2 vctl_n} {
    loop::land $channel $net $edge
    set y [loop::track $channel $net]
    carquad::pin $net metal4 [expr {$edge - 0.5}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}
loop::draw_tracks
carquad::pin VDD metal5 [expr {$vdd_x - 0.4}] [expr {$cell_top - 0.5}] [expr {$vdd_x + 0.4}] $cell_top
carquad::pin VSS metal5 [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] 0.5
