# bias: reference, start-up, ready, block currents and VB buffer (IHP SG13G2)
#
# Six rows from the bottom: the two rows of block mirrors, the core, CTAT and sum mirrors, the
# single transistors, the core HBTs with R2 and the start-up HBT, and the other HBTs with the long
# strips and the caps.
# Every terminal rises on Metal3 into a channel of Metal4 tracks above its row, one track a net, and
# a net that reaches more than one channel also gets a Metal3 trunk left of the rows.

namespace eval bias {
    variable gap 2.0
    variable pitch 0.6
    variable power_width 4.0
    variable riser 1.2
    variable requests {}
    variable channel_nets {}
    variable row 0
}

proc bias::via {level x y} {
    carquad::vias $level [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Terminal of net at (x, y) on metal(level), lifted to Metal3 and taken up into this row's channel.
# A Metal2 landing of its own is stretched along shape (v or h) to meet M2.d.
proc bias::up {net x y {level 3} {shape v} {wide 0}} {
    variable requests
    variable row
    variable riser
    if {$wide} {
        # Supply stacks are a rail's height and a riser wide, with a row of cuts at each level
        set box [list [expr {$x - $riser / 2.0}] [expr {$y - 0.25}] [expr {$x + $riser / 2.0}] [expr {$y + 0.25}]]
        for {set l $level} {$l < 3} {incr l} {
            carquad::vias $l {*}$box
        }
    } else {
        if {$level == 1} {
            bias::via 1 $x $y
            lassign [expr {$shape eq "v" ? {0.15 0.25} : {0.25 0.15}}] dx dy
            carquad::rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
        if {$level <= 2} {
            bias::via 2 $x $y
        }
    }
    lappend requests [list $row $net $x $y [expr {$wide ? "wide" : "m3"}]]
}

# Cap plate terminal that rises on Metal5 (bottom plate) or TopMetal1 (top plate)
proc bias::plate {net x y layer} {
    variable requests
    variable row
    lappend requests [list $row $net $x $y $layer]
}

proc bias::width {net} {
    variable power_width
    return [expr {$net in {VDD VSS} ? $power_width : 0.3}]
}

# Single transistor from the kit's generator with its own tap rail underneath. Returns the bbox.
proc bias::single {type name x y w l nf drain gate source} {
    set finger [carquad::snap [expr {$w / double($nf)}]]
    carquad::place sg13g2::sg13_hv_$type $name $x $y [list w $finger l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 conn_gates 1 doports 0 viasrc 0 viadrn 0 viagate 0 full_metal 1]
    set pitch [expr {$l + 0.38}]
    set margin [expr {$type eq "pmos" ? 0.77 : 0.15}]
    set centre [expr {$x + $nf * $pitch / 2.0 + $margin}]
    set diffusion [expr {$y + ($type eq "pmos" ? 0.62 : 0.18)}]
    set right [expr {$centre + $nf * $pitch / 2.0 + $margin}]

    # Columns alternate source and drain from the left; the gate pad sits between the first two
    set column_y [expr {$diffusion + $finger / 2.0}]
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$centre + ($j - $nf / 2.0) * $pitch}]
        bias::up [expr {$j % 2 ? $drain : $source}] $cx $column_y 1
    }
    set gate_x [expr {$centre + (0.5 - $nf / 2.0) * $pitch}]
    bias::up $gate $gate_x [expr {$diffusion + $finger + 0.22}] 1 h

    # Tap rail 1 um under the diffusion, out past the device to its stack
    set kind [expr {$type eq "pmos" ? "n" : "p"}]
    set bulk [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    set inner [expr {$type eq "pmos" ? 0.62 : 0.0}]
    set y2 [expr {$diffusion - 1.0}]
    set y1 [expr {$y2 - 0.5}]
    set tx1 [expr {$x + $inner}]
    set tx2 [expr {$right - $inner}]
    carquad::rect metal1 $tx1 $y1 [expr {$right + 1.8}] $y2
    carquad::rect hv${kind}sd [expr {$tx1 + 0.1}] [expr {$y1 + 0.05}] [expr {$tx2 - 0.1}] [expr {$y2 - 0.05}]
    carquad::rect hv${kind}sc [expr {$tx1 + 0.2}] [expr {$y1 + 0.15}] [expr {$tx2 - 0.2}] [expr {$y2 - 0.15}]
    if {$type eq "pmos"} {
        carquad::rect nwell $x [expr {$y1 + 0.05 - 0.62}] $right [expr {$diffusion + $finger + 0.62}]
    }
    bias::up $bulk [expr {$right + 1.2}] [expr {($y1 + $y2) / 2.0}] 1 v 1
    return [list $x [expr {$y1 + 0.05 - 0.62}] [expr {$right + 1.8}] [expr {$diffusion + $finger + 0.8}]]
}

# pmos or nmos mirror: reference, output and the joined source and tap rails
proc bias::mirror {type prefix x y w l ratio reference output} {
    set m [carquad::mos_mirror -type $type -w $w -l $l -nf 2 -ratio $ratio -dummies 1 -origin [list $x $y] -prefix $prefix]
    lassign [dict get $m source box] sx1 sy1 sx2 sy2
    lassign [dict get $m bulk box] - - - by2
    carquad::rect metal1 $sx1 $by2 $sx2 $sy1
    lassign [dict get $m reference box] rx1 ry1 - ry2
    bias::up $reference [expr {$rx1 + 0.5}] [expr {($ry1 + $ry2) / 2.0}] 2
    lassign [dict get $m output box] - oy1 - oy2
    bias::up $output [expr {$rx1 + 1.2}] [expr {($oy1 + $oy2) / 2.0}] 2
    set supply [expr {$type eq "pmos" ? "VDD" : "VSS"}]
    bias::up $supply [expr {$sx1 + 2.6}] [expr {($sy1 + $sy2) / 2.0}] 1 v 1
    bias::up $supply [expr {$sx2 - 0.6}] [expr {($sy1 + $sy2) / 2.0}] 1 v 1
    return [dict get $m bbox]
}

# HBT array: each label's spines up, the substrate rail out to the right and up
proc bias::hbts {prefix x y grid nets} {
    set pair [carquad::hbt_pair -grid $grid -nx 1 -dummies 1 -origin [list $x $y] -prefix $prefix]
    dict for {label terminals} $nets {
        set device [dict get [dict get $pair devices] $label]
        foreach terminal {C B E} net $terminals {
            lassign [dict get $device $terminal] x1 - x2 y2
            bias::up $net [expr {($x1 + $x2) / 2.0}] $y2
        }
    }
    lassign [dict get $pair tie] - ty1 tx2 ty2
    carquad::rect metal1 $tx2 $ty1 [expr {$tx2 + 1.8}] $ty2
    bias::up VSS [expr {$tx2 + 1.2}] [expr {($ty1 + $ty2) / 2.0}] 1 v 1
    lassign [dict get $pair bbox] bx1 by1 bx2 by2
    return [list $bx1 $by1 [expr {$tx2 + 1.8}] $by2]
}

# Resistor array: top heads rise at the strip centre, bottom heads 0.68 to the right of it
proc bias::resistors {prefix x y w l order heads} {
    set array [carquad::res_array -w $w -l $l -order $order -dummies 1 -space 0.86 -origin [list $x $y] -prefix $prefix]
    foreach strip [dict get $array strips] {
        lassign [dict get $heads [dict get $strip index]] top bottom
        lassign [carquad::centre [dict get $strip top]] cx cy
        bias::up $top $cx $cy 2
        lassign [dict get $strip bottom] - by1 - by2
        set offset [expr {$cx + 0.68}]
        carquad::rect metal2 $cx [expr {($by1 + $by2) / 2.0 - 0.15}] [expr {$offset + 0.15}] [expr {($by1 + $by2) / 2.0 + 0.15}]
        bias::up $bottom $offset [expr {($by1 + $by2) / 2.0}] 2
    }
    lassign [dict get $array tie] - ty1 tx2 ty2
    carquad::rect metal1 $tx2 $ty1 [expr {$tx2 + 1.8}] $ty2
    bias::up VSS [expr {$tx2 + 1.2}] [expr {($ty1 + $ty2) / 2.0}] 1 v 1
    lassign [dict get $array bbox] bx1 by1 bx2 by2
    return [list $bx1 $by1 [expr {$tx2 + 1.8}] [expr {$by2 + 0.2}]]
}

# MIM cap: bottom plate up on a Metal5 tab from its top edge, top plate up on TopMetal1
proc bias::cap {name x y size top bottom} {
    carquad::place sg13g2::cap_cmim $name $x $y [list w $size l $size nx 1 ny 1 m 1 dummy 0 square 0 guard 0]
    set plate [expr {$size + 1.2}]
    bias::plate $bottom [expr {$x + 1.0}] [expr {$y + $plate}] metal5
    bias::plate $top [expr {$x + $plate / 2.0}] [expr {$y + $plate / 2.0}] metal6
    return [list $x $y [expr {$x + $plate}] [expr {$y + $plate}]]
}

# Tracks of the channel above the current row, from y; returns the channel's top
proc bias::channel {y} {
    variable requests
    variable row
    variable pitch
    variable channel_nets
    set nets {}
    foreach request $requests {
        lassign $request r net
        if {$r == $row && $net ni $nets} {
            lappend nets $net
        }
    }
    set top [expr {$y + 1.5}]
    foreach net $nets {
        set width [bias::width $net]
        set track($net) [expr {$top + $width / 2.0}]
        set top [expr {$top + $width + $pitch - 0.3 + ($width > 0.3 ? 0.3 : 0.0)}]
    }
    dict set channel_nets $row [array get track]
    incr row
    return [expr {$top + 1.0}]
}

# Rows

set gap $bias::gap
set x0 0.0
set y 0.0

# Block mirrors, I then Q, 1:8 each
foreach side {I Q} {
    set x $x0
    set top $y
    foreach {port w} [list IVGA$side 20 IBUF${side}P 19.4 IBUF${side}N 19.4 IDET$side 11.1] {
        set b [bias::mirror pmos m$port $x $y $w 1 {1 8} PB $port]
        set x [expr {[lindex $b 2] + $gap}]
        set top [expr {max($top, [lindex $b 3])}]
    }
    set y [bias::channel $top]
}

# Core, CTAT and sum mirrors
set x $x0
set top $y
foreach {type prefix w l ratio reference output} {
    pmos mpc 2 4 {2 2} PG QB
    pmos mcc 4 2 {2 2} CG SUM
    nmos mns 10 2 {1 8} SUM PB
} {
    set b [bias::mirror $type $prefix $x $y $w $l $ratio $reference $output]
    set x [expr {[lindex $b 2] + $gap}]
    set top [expr {max($top, [lindex $b 3])}]
}
set y [bias::channel $top]

# Single transistors, the start-up pair last
set x $x0
set top $y
set base [expr {$y + 0.62 + 1.5}]
foreach {type name w l nf drain gate source} {
    pmos MPI 4.12 4 2 IPTAT PG VDD
    pmos MPQ 2 4 2 CC PG VDD
    pmos MPS 2.78 4 2 SUM PG VDD
    pmos MPV 14.88 1 2 VBP PB VDD
    pmos MPR 21 1 2 RN PB VDD
    pmos MRP 2 1 1 ready RC VDD
    nmos MRN 1 1 1 ready RC VSS
    nmos MN 20 1 2 CG CC BE3
    nmos MNI 20 2 2 ISINK SUM VSS
    nmos MNV 25 2 2 VB SUM VSS
    pmos MSU 0.5 30 1 SU VSS VDD
    nmos MS 1 1 1 PG SU VSS
} {
    set b [bias::single $type $name $x $base $w $l $nf $drain $gate $source]
    set x [expr {[lindex $b 2] + $gap}]
    set top [expr {max($top, [lindex $b 3])}]
}
set y [bias::channel $top]

# Core HBTs (A = Q1, B = Q2) with R2 beside them, so that its risers stay short, and the
# start-up HBT
set b [bias::hbts qc $x0 $y {{B B B B A A B B B B}} {A {QB QB VSS} B {PG QB E2}}]
set top [lindex $b 3]
set b [bias::resistors re [expr {[lindex $b 2] + $gap}] $y 1 6.5 {A A} {0 {E2 E2M} 1 {E2M VSS}}]
set top [expr {max($top, [lindex $b 3])}]
set b [bias::hbts qs [expr {[lindex $b 2] + $gap}] $y {{A A}} {A {SU QB VSS}}]
set y [bias::channel [expr {max($top, [lindex $b 3])}]]

# Q3, QD, QF and QR, then the long strips
set b [bias::hbts qq $x0 $y {{A B C D D C B A}} {A {C3 BE3 VSS} B {VBD VBD VSS} C {VDD VBP VB} D {RC RN VSS}}]
set top [lindex $b 3]
set heads [dict create]
set chains {
    P {VDD RP_1 RP_2 RP_3 RP_4 RP_5 RP_6 RP_7 RC}
    A {BE3 R1_1 VSS}
    C {CC RCC_1 C3}
    R {RN RR_1 VSS}
    V {VBP RV_1 RV_2 VBD}
}
set order {P P P P A C R V V V R C A P P P P}
foreach {label nodes} $chains {
    set k 0
    foreach index [lsearch -all $order $label] {
        dict set heads $index [list [lindex $nodes $k] [lindex $nodes [expr {$k + 1}]]]
        incr k
    }
}
set b [bias::resistors rr [expr {[lindex $b 2] + $gap}] $y 0.5 56 $order $heads]
set top [expr {max($top, [lindex $b 3])}]

# Caps beside the strips: VB to VSS twice, PG to VDD
set x [expr {[lindex $b 2] + 3.0}]
foreach {name top_net bottom_net} {CV1 VB VSS CV2 VB VSS CPG PG VDD} {
    set b [bias::cap $name $x $y 30 $top_net $bottom_net]
    set x [expr {[lindex $b 2] + 3.0}]
    set top [expr {max($top, [lindex $b 3])}]
}
set cell_top [bias::channel $top]

# Wiring: tracks, terminal risers and trunks

set trunk_nets {}
set spans [dict create]
dict for {r tracks} $bias::channel_nets {
    foreach {net ty} $tracks {
        dict lappend spans $net $ty
    }
}
dict for {net ys} $spans {
    if {[llength $ys] > 1 || $net in {VDD VSS}} {
        lappend trunk_nets $net
    }
}
set trunk_x [dict create]
set tx -2.0
foreach net $trunk_nets {
    set half [expr {[bias::width $net] / 2.0}]
    set tx [expr {$tx - $half}]
    dict set trunk_x $net $tx
    set tx [expr {$tx - $half - 0.4}]
}

dict for {r tracks} $bias::channel_nets {
    array unset track
    array set track $tracks
    foreach {net ty} $tracks {
        set xs {}
        foreach request $bias::requests {
            lassign $request rr rnet rx ry layer
            if {$rr != $r || $rnet ne $net} continue
            lappend xs $rx
            switch -- $layer {
                m3 - wide {
                    set w [expr {$layer eq "wide" ? $bias::riser : 0.3}]
                    carquad::wire metal3 $w $rx $ry $rx $ty
                    set h [expr {[bias::width $net] / 2.0 - 0.1 * ($w > 0.3)}]
                    carquad::vias 3 [expr {$rx - $w / 2.0}] [expr {$ty - $h}] [expr {$rx + $w / 2.0}] [expr {$ty + $h}]
                }
                metal5 {
                    carquad::rect metal5 [expr {$rx - 0.5}] [expr {$ry - 0.5}] [expr {$rx + 0.5}] [expr {$ty + 0.5}]
                    bias::via 4 $rx $ty
                }
                metal6 {
                    carquad::wire metal6 1.64 $rx $ry $rx $ty
                    carquad::vias 5 [expr {$rx - 0.82}] [expr {$ty - 0.82}] [expr {$rx + 0.82}] [expr {$ty + 0.82}]
                    bias::via 4 $rx $ty
                }
            }
        }
        if {[dict exists $trunk_x $net]} {
            set x [dict get $trunk_x $net]
            lappend xs $x
            set h [expr {[bias::width $net] / 2.0}]
            carquad::vias 3 [expr {$x - $h}] [expr {$ty - $h}] [expr {$x + $h}] [expr {$ty + $h}]
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 1.0)}]
        carquad::wire metal4 [bias::width $net] $x1 $ty $x2 $ty
    }
}
foreach net $trunk_nets {
    set ys [dict get $spans $net]
    set x [dict get $trunk_x $net]
    if {$net in {VDD VSS}} {
        set ys [concat $ys 0.0 $cell_top]
    }
    carquad::wire metal3 [bias::width $net] $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
}

# Ports on their trunks or tracks
foreach net {IVGAI IVGAQ IBUFIP IBUFIN IBUFQP IBUFQN IDETI IDETQ IPTAT ISINK VB ready VDD VSS} {
    if {[dict exists $trunk_x $net]} {
        carquad::port_at $net metal3 [dict get $trunk_x $net] [lindex [dict get $spans $net] 0]
    } else {
        set ty [lindex [dict get $spans $net] 0]
        foreach request $bias::requests {
            lassign $request rr rnet rx
            if {$rnet eq $net} break
        }
        carquad::port_at $net metal4 $rx $ty
    }
}
