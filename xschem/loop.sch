v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Loop: PMOS input followers, degenerated npn13G2 comparator (twelve instances a side, four 27.5 kohm strips in series a side) into a PMOS mirror, 8.4 pF integrator on vint with precharge and clamps at vref +- 9 VT, PTAT control pair with rppd loads to ISINK} -400 -1240 0 0 0.3 0.3 {}
T {Input followers, each bulk on its own source, and their sources} -400 -1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -1040 0 0 {name=MFI
l=4u
w=96u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -1070 0 1 {name=l1 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} -420 -1040 0 0 {name=l2 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -380 -1010 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -1040 0 1 {name=l4 sig_type=std_logic lab=BI}
C {sg13g2_pr/sg13_hv_pmos.sym} -290 -1040 0 0 {name=MFQ
l=4u
w=96u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -270 -1070 0 1 {name=l5 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} -310 -1040 0 0 {name=l6 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} -270 -1010 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 -1040 0 1 {name=l8 sig_type=std_logic lab=BQ}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -1040 0 0 {name=MSI
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 -1070 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -1040 0 0 {name=l10 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -160 -1010 0 1 {name=l11 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} -160 -1040 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -70 -1040 0 0 {name=MSQ
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 -1070 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -1040 0 0 {name=l14 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} -50 -1010 0 1 {name=l15 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} -50 -1040 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -1040 0 0 {name=MP
l=8u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -1070 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1040 0 0 {name=l18 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 60 -1010 0 1 {name=l19 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 60 -1040 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -1040 0 0 {name=MSC
l=12u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -1070 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 -1040 0 0 {name=l22 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 170 -1010 0 1 {name=l23 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 170 -1040 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {Comparator pair, A on the DETI follower, B on the DETQ follower} -400 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 -860 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -890 0 1 {name=l25 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -420 -860 0 0 {name=l26 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} -380 -830 0 1 {name=l27 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -380 -860 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 -760 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -790 0 1 {name=l29 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -420 -760 0 0 {name=l30 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l31 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -380 -760 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -860 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -890 0 1 {name=l33 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -310 -860 0 0 {name=l34 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} -270 -830 0 1 {name=l35 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -270 -860 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -760 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -790 0 1 {name=l37 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -310 -760 0 0 {name=l38 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} -270 -730 0 1 {name=l39 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -270 -760 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -860 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -890 0 1 {name=l41 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -200 -860 0 0 {name=l42 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} -160 -830 0 1 {name=l43 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -160 -860 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -760 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -790 0 1 {name=l45 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -200 -760 0 0 {name=l46 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} -160 -730 0 1 {name=l47 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -160 -760 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -860 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -890 0 1 {name=l49 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -90 -860 0 0 {name=l50 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} -50 -830 0 1 {name=l51 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -50 -860 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -760 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -790 0 1 {name=l53 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -90 -760 0 0 {name=l54 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} -50 -730 0 1 {name=l55 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -50 -760 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -860 0 0 {name=QA5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -890 0 1 {name=l57 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 20 -860 0 0 {name=l58 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 60 -830 0 1 {name=l59 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 60 -860 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -760 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -790 0 1 {name=l61 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 20 -760 0 0 {name=l62 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 60 -730 0 1 {name=l63 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 60 -760 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -860 0 0 {name=QA6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -890 0 1 {name=l65 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 130 -860 0 0 {name=l66 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 170 -830 0 1 {name=l67 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 170 -860 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -760 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -790 0 1 {name=l69 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 130 -760 0 0 {name=l70 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 170 -730 0 1 {name=l71 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 170 -760 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -860 0 0 {name=QA7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -890 0 1 {name=l73 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 240 -860 0 0 {name=l74 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 280 -830 0 1 {name=l75 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 280 -860 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -760 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -790 0 1 {name=l77 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 240 -760 0 0 {name=l78 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 280 -730 0 1 {name=l79 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 280 -760 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -860 0 0 {name=QA8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -890 0 1 {name=l81 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 350 -860 0 0 {name=l82 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 390 -830 0 1 {name=l83 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 390 -860 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -760 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -790 0 1 {name=l85 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 350 -760 0 0 {name=l86 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 390 -730 0 1 {name=l87 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 390 -760 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 -860 0 0 {name=QA9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 -890 0 1 {name=l89 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 460 -860 0 0 {name=l90 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 500 -830 0 1 {name=l91 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 500 -860 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 -760 0 0 {name=QB9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 -790 0 1 {name=l93 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 460 -760 0 0 {name=l94 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 500 -730 0 1 {name=l95 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 500 -760 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 590 -860 0 0 {name=QA10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 610 -890 0 1 {name=l97 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 570 -860 0 0 {name=l98 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 610 -830 0 1 {name=l99 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 610 -860 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 590 -760 0 0 {name=QB10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 610 -790 0 1 {name=l101 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 570 -760 0 0 {name=l102 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 610 -730 0 1 {name=l103 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 610 -760 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -860 0 0 {name=QA11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 -890 0 1 {name=l105 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 680 -860 0 0 {name=l106 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 720 -830 0 1 {name=l107 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 720 -860 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -760 0 0 {name=QB11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l109 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l110 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l111 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 720 -760 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 810 -860 0 0 {name=QA12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 830 -890 0 1 {name=l113 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 790 -860 0 0 {name=l114 sig_type=std_logic lab=BI}
C {devices/lab_pin.sym} 830 -830 0 1 {name=l115 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 830 -860 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 810 -760 0 0 {name=QB12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 830 -790 0 1 {name=l117 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 790 -760 0 0 {name=l118 sig_type=std_logic lab=BQ}
C {devices/lab_pin.sym} 830 -730 0 1 {name=l119 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 830 -760 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -660 0 0 {name=REA1
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -400 -690 0 0 {name=l121 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -400 -630 0 0 {name=l122 sig_type=std_logic lab=RA1}
C {sg13g2_pr/rppd.sym} -290 -660 0 0 {name=REA2
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -290 -690 0 0 {name=l123 sig_type=std_logic lab=RA1}
C {devices/lab_pin.sym} -290 -630 0 0 {name=l124 sig_type=std_logic lab=RA2}
C {sg13g2_pr/rppd.sym} -180 -660 0 0 {name=REA3
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -180 -690 0 0 {name=l125 sig_type=std_logic lab=RA2}
C {devices/lab_pin.sym} -180 -630 0 0 {name=l126 sig_type=std_logic lab=RA3}
C {sg13g2_pr/rppd.sym} -70 -660 0 0 {name=REA4
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -70 -690 0 0 {name=l127 sig_type=std_logic lab=RA3}
C {devices/lab_pin.sym} -70 -630 0 0 {name=l128 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} 40 -660 0 0 {name=REB1
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 -690 0 0 {name=l129 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 40 -630 0 0 {name=l130 sig_type=std_logic lab=RB1}
C {sg13g2_pr/rppd.sym} 150 -660 0 0 {name=REB2
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 150 -690 0 0 {name=l131 sig_type=std_logic lab=RB1}
C {devices/lab_pin.sym} 150 -630 0 0 {name=l132 sig_type=std_logic lab=RB2}
C {sg13g2_pr/rppd.sym} 260 -660 0 0 {name=REB3
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -690 0 0 {name=l133 sig_type=std_logic lab=RB2}
C {devices/lab_pin.sym} 260 -630 0 0 {name=l134 sig_type=std_logic lab=RB3}
C {sg13g2_pr/rppd.sym} 370 -660 0 0 {name=REB4
w=1e-6
l=106.7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 370 -690 0 0 {name=l135 sig_type=std_logic lab=RB3}
C {devices/lab_pin.sym} 370 -630 0 0 {name=l136 sig_type=std_logic lab=TAIL}
T {Mirror load, diode on CA and output on vint} -400 -590 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -500 0 0 {name=MLA1
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l138 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l139 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -500 0 0 {name=MLB1
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -530 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l142 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 60 -470 0 1 {name=l143 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 60 -500 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -290 -500 0 0 {name=MLA2
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -270 -530 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -310 -500 0 0 {name=l146 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -270 -470 0 1 {name=l147 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -270 -500 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -500 0 0 {name=MLB2
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -530 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 -500 0 0 {name=l150 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 170 -470 0 1 {name=l151 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 170 -500 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -500 0 0 {name=MLA3
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 -530 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -500 0 0 {name=l154 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -160 -470 0 1 {name=l155 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -160 -500 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -500 0 0 {name=MLB3
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -530 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -500 0 0 {name=l158 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 280 -470 0 1 {name=l159 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 280 -500 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -70 -500 0 0 {name=MLA4
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 -530 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -500 0 0 {name=l162 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -50 -470 0 1 {name=l163 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -50 -500 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 370 -500 0 0 {name=MLB4
l=16u
w=34u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -530 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 -500 0 0 {name=l166 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 390 -470 0 1 {name=l167 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 390 -500 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {Reference ladder: the replica takes its gate from vref, so vref is the mirror diode voltage and vhi and vlo are 9 VT either side} -400 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -320 0 0 {name=MR
l=4u
w=170u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -320 0 0 {name=l170 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -380 -290 0 1 {name=l171 sig_type=std_logic lab=VHI}
C {devices/lab_pin.sym} -380 -320 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} -290 -320 0 0 {name=RK1
w=1e-6
l=87.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -290 -350 0 0 {name=l173 sig_type=std_logic lab=VHI}
C {devices/lab_pin.sym} -290 -290 0 0 {name=l174 sig_type=std_logic lab=vref}
C {sg13g2_pr/rppd.sym} -180 -320 0 0 {name=RK2
w=1e-6
l=87.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -180 -350 0 0 {name=l175 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -180 -290 0 0 {name=l176 sig_type=std_logic lab=VLO}
C {sg13g2_pr/npn13G2.sym} -70 -320 0 0 {name=QHF1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -350 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -320 0 0 {name=l178 sig_type=std_logic lab=VHI}
C {devices/lab_pin.sym} -50 -290 0 1 {name=l179 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} -50 -320 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -320 0 0 {name=QHD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -350 0 1 {name=l181 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 130 -320 0 0 {name=l182 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 170 -290 0 1 {name=l183 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 170 -320 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -320 0 0 {name=QLD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -350 0 1 {name=l185 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 350 -320 0 0 {name=l186 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 390 -290 0 1 {name=l187 sig_type=std_logic lab=VLO}
C {devices/lab_pin.sym} 390 -320 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 590 -320 0 0 {name=QL1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 610 -350 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 570 -320 0 0 {name=l190 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 610 -290 0 1 {name=l191 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 610 -320 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -320 0 0 {name=QHF2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -350 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l194 sig_type=std_logic lab=VHI}
C {devices/lab_pin.sym} 60 -290 0 1 {name=l195 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 60 -320 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -320 0 0 {name=QHD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l197 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l198 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 280 -290 0 1 {name=l199 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 280 -320 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 -320 0 0 {name=QLD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l201 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l202 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 500 -290 0 1 {name=l203 sig_type=std_logic lab=VLO}
C {devices/lab_pin.sym} 500 -320 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 -320 0 0 {name=QL2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l206 sig_type=std_logic lab=VLB}
C {devices/lab_pin.sym} 720 -290 0 1 {name=l207 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 810 -320 0 0 {name=CI1
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 810 -350 0 0 {name=l209 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 810 -290 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 890 -320 0 0 {name=CI2
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 890 -350 0 0 {name=l211 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 890 -290 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 970 -320 0 0 {name=CI3
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 970 -350 0 0 {name=l213 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 970 -290 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1050 -320 0 0 {name=CI4
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1050 -350 0 0 {name=l215 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1050 -290 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1130 -320 0 0 {name=CI5
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1130 -350 0 0 {name=l217 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1130 -290 0 0 {name=l218 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1210 -320 0 0 {name=CI6
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1210 -350 0 0 {name=l219 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1210 -290 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1290 -320 0 0 {name=CI7
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1290 -350 0 0 {name=l221 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1290 -290 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1370 -320 0 0 {name=CI8
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -350 0 0 {name=l223 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1370 -290 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1450 -320 0 0 {name=CI9
model=cap_cmim
w=25e-6
l=25e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1450 -350 0 0 {name=l225 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1450 -290 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -320 0 0 {name=MPC
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -350 0 1 {name=l227 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1540 -320 0 0 {name=l228 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 1580 -290 0 1 {name=l229 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 1580 -320 0 1 {name=l230 sig_type=std_logic lab=VDD}
T {Control pair with rppd loads to ISINK, and QX, which draws the A side base current at balance from CA} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 -140 0 0 {name=QCA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l231 sig_type=std_logic lab=vctl_p}
C {devices/lab_pin.sym} -420 -140 0 0 {name=l232 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -380 -110 0 1 {name=l233 sig_type=std_logic lab=CE}
C {devices/lab_pin.sym} -380 -140 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -140 0 0 {name=QCB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -170 0 1 {name=l235 sig_type=std_logic lab=vctl_n}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l236 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -160 -110 0 1 {name=l237 sig_type=std_logic lab=CE}
C {devices/lab_pin.sym} -160 -140 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -140 0 0 {name=QX1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -170 0 1 {name=l239 sig_type=std_logic lab=ISINK}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l240 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 60 -110 0 1 {name=l241 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 60 -140 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -140 0 0 {name=QCA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -170 0 1 {name=l243 sig_type=std_logic lab=vctl_p}
C {devices/lab_pin.sym} -310 -140 0 0 {name=l244 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -270 -110 0 1 {name=l245 sig_type=std_logic lab=CE}
C {devices/lab_pin.sym} -270 -140 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -140 0 0 {name=QCB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -170 0 1 {name=l247 sig_type=std_logic lab=vctl_n}
C {devices/lab_pin.sym} -90 -140 0 0 {name=l248 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -50 -110 0 1 {name=l249 sig_type=std_logic lab=CE}
C {devices/lab_pin.sym} -50 -140 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -140 0 0 {name=QX2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -170 0 1 {name=l251 sig_type=std_logic lab=ISINK}
C {devices/lab_pin.sym} 130 -140 0 0 {name=l252 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 170 -110 0 1 {name=l253 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 170 -140 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 260 -140 0 0 {name=RLP
w=1e-6
l=11.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -170 0 0 {name=l255 sig_type=std_logic lab=vctl_p}
C {devices/lab_pin.sym} 260 -110 0 0 {name=l256 sig_type=std_logic lab=ISINK}
C {sg13g2_pr/rppd.sym} 370 -140 0 0 {name=RLN
w=1e-6
l=11.0e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 370 -170 0 0 {name=l257 sig_type=std_logic lab=vctl_n}
C {devices/lab_pin.sym} 370 -110 0 0 {name=l258 sig_type=std_logic lab=ISINK}
C {sg13g2_pr/rppd.sym} 480 -140 0 0 {name=RCM
w=1e-6
l=23.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 480 -170 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l260 sig_type=std_logic lab=ISINK}
T {Bias: IPTAT diode and sinks} -400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 40 0 0 {name=MB
l=4u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 10 0 1 {name=l261 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -420 40 0 0 {name=l262 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -380 70 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 40 0 1 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -290 40 0 0 {name=MT1
l=4u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -270 10 0 1 {name=l265 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -310 40 0 0 {name=l266 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -270 70 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 40 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 40 0 0 {name=MT2
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 10 0 1 {name=l269 sig_type=std_logic lab=CE}
C {devices/lab_pin.sym} -200 40 0 0 {name=l270 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -160 70 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 40 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -70 40 0 0 {name=MT3
l=4u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 10 0 1 {name=l273 sig_type=std_logic lab=VLO}
C {devices/lab_pin.sym} -90 40 0 0 {name=l274 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} -50 70 0 1 {name=l275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 40 0 1 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 40 0 0 {name=MT4
l=4u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 10 0 1 {name=l277 sig_type=std_logic lab=NH}
C {devices/lab_pin.sym} 20 40 0 0 {name=l278 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 60 70 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 40 0 1 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 40 0 0 {name=MT5
l=4u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 10 0 1 {name=l281 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 130 40 0 0 {name=l282 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 170 70 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 40 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 40 0 0 {name=MT6
l=4u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 10 0 1 {name=l285 sig_type=std_logic lab=CX}
C {devices/lab_pin.sym} 240 40 0 0 {name=l286 sig_type=std_logic lab=IPTAT}
C {devices/lab_pin.sym} 280 70 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 40 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -650 -1240 0 0 {name=pDETI lab=DETI}
C {devices/ipin.sym} -650 -1210 0 0 {name=pDETQ lab=DETQ}
C {devices/ipin.sym} -650 -1180 0 0 {name=pready lab=ready}
C {devices/ipin.sym} -650 -1150 0 0 {name=pIPTAT lab=IPTAT}
C {devices/ipin.sym} -650 -1120 0 0 {name=pISINK lab=ISINK}
C {devices/opin.sym} -650 -1090 0 0 {name=pvctl_p lab=vctl_p}
C {devices/opin.sym} -650 -1060 0 0 {name=pvctl_n lab=vctl_n}
C {devices/iopin.sym} -650 -1030 0 0 {name=pvint lab=vint}
C {devices/opin.sym} -650 -1000 0 0 {name=pvref lab=vref}
C {devices/iopin.sym} -650 -970 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -650 -940 0 0 {name=pVSS lab=VSS}
T {Row-end dummies of the npn13G2 arrays: C, B and the substrate on VSS, each emitter open on a net of its own} -400 140 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 240 0 0 {name=QDUM1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 210 0 1 {name=l289 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 240 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 270 0 1 {name=l291 sig_type=std_logic lab=dummy_e1}
C {devices/lab_pin.sym} -380 240 0 1 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 240 0 0 {name=QDUM2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 210 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -310 240 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 270 0 1 {name=l295 sig_type=std_logic lab=dummy_e2}
C {devices/lab_pin.sym} -270 240 0 1 {name=l296 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 240 0 0 {name=QDUM3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 210 0 1 {name=l297 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 240 0 0 {name=l298 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 270 0 1 {name=l299 sig_type=std_logic lab=dummy_e3}
C {devices/lab_pin.sym} -160 240 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 240 0 0 {name=QDUM4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 210 0 1 {name=l301 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -90 240 0 0 {name=l302 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 270 0 1 {name=l303 sig_type=std_logic lab=dummy_e4}
C {devices/lab_pin.sym} -50 240 0 1 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 240 0 0 {name=QDUM5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 210 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 240 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 270 0 1 {name=l307 sig_type=std_logic lab=dummy_e5}
C {devices/lab_pin.sym} 60 240 0 1 {name=l308 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 240 0 0 {name=QDUM6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 210 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 240 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 270 0 1 {name=l311 sig_type=std_logic lab=dummy_e6}
C {devices/lab_pin.sym} 170 240 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 240 0 0 {name=QDUM7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 210 0 1 {name=l313 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 240 0 0 {name=l314 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 270 0 1 {name=l315 sig_type=std_logic lab=dummy_e7}
C {devices/lab_pin.sym} 280 240 0 1 {name=l316 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 240 0 0 {name=QDUM8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 210 0 1 {name=l317 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 240 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 390 270 0 1 {name=l319 sig_type=std_logic lab=dummy_e8}
C {devices/lab_pin.sym} 390 240 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 240 0 0 {name=QDUM9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 210 0 1 {name=l321 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 240 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 270 0 1 {name=l323 sig_type=std_logic lab=dummy_e9}
C {devices/lab_pin.sym} 500 240 0 1 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 590 240 0 0 {name=QDUM10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 610 210 0 1 {name=l325 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 240 0 0 {name=l326 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 270 0 1 {name=l327 sig_type=std_logic lab=dummy_e10}
C {devices/lab_pin.sym} 610 240 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 240 0 0 {name=QDUM11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 210 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 240 0 0 {name=l330 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 270 0 1 {name=l331 sig_type=std_logic lab=dummy_e11}
C {devices/lab_pin.sym} 720 240 0 1 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 810 240 0 0 {name=QDUM12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 830 210 0 1 {name=l333 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 790 240 0 0 {name=l334 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 270 0 1 {name=l335 sig_type=std_logic lab=dummy_e12}
C {devices/lab_pin.sym} 830 240 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 920 240 0 0 {name=QDUM13
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 940 210 0 1 {name=l337 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 900 240 0 0 {name=l338 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 270 0 1 {name=l339 sig_type=std_logic lab=dummy_e13}
C {devices/lab_pin.sym} 940 240 0 1 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1030 240 0 0 {name=QDUM14
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1050 210 0 1 {name=l341 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 240 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1050 270 0 1 {name=l343 sig_type=std_logic lab=dummy_e14}
C {devices/lab_pin.sym} 1050 240 0 1 {name=l344 sig_type=std_logic lab=VSS}
