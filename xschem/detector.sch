v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Amplitude detectors for I and Q. Each preamp is an npn13G2 pair with rppd degeneration to a common tail (two strips in parallel a side, 800 ohm), a cap_cmim across the emitters for peaking, rppd loads (two strips in parallel, 2.3 kohm) and a 2:9 tail mirror. Each collector is AC coupled to a node whose valleys an npn13G2 clamp holds at VBD less a VBE, so the follower on that node reads the collector peak to peak. The two followers of a channel share its hold node (cap_cmim and two rppd strips in series to VSS).} -400 -1000 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 -700 0 0 {name=QPIP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -730 0 1 {name=l1 sig_type=std_logic lab=CIP}
C {devices/lab_pin.sym} -420 -700 0 0 {name=l2 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} -380 -670 0 1 {name=l3 sig_type=std_logic lab=EIP}
C {devices/lab_pin.sym} -380 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -700 0 0 {name=QPIP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -730 0 1 {name=l5 sig_type=std_logic lab=CIP}
C {devices/lab_pin.sym} -310 -700 0 0 {name=l6 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} -270 -670 0 1 {name=l7 sig_type=std_logic lab=EIP}
C {devices/lab_pin.sym} -270 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -700 0 0 {name=QPIN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -730 0 1 {name=l9 sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} -200 -700 0 0 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -160 -670 0 1 {name=l11 sig_type=std_logic lab=EIN}
C {devices/lab_pin.sym} -160 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -700 0 0 {name=QPIN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -730 0 1 {name=l13 sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} -90 -700 0 0 {name=l14 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -50 -670 0 1 {name=l15 sig_type=std_logic lab=EIN}
C {devices/lab_pin.sym} -50 -700 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -700 0 0 {name=QPQP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -730 0 1 {name=l17 sig_type=std_logic lab=CQP}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l18 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 60 -670 0 1 {name=l19 sig_type=std_logic lab=EQP}
C {devices/lab_pin.sym} 60 -700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -700 0 0 {name=QPQP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -730 0 1 {name=l21 sig_type=std_logic lab=CQP}
C {devices/lab_pin.sym} 130 -700 0 0 {name=l22 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 170 -670 0 1 {name=l23 sig_type=std_logic lab=EQP}
C {devices/lab_pin.sym} 170 -700 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -700 0 0 {name=QPQN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -730 0 1 {name=l25 sig_type=std_logic lab=CQN}
C {devices/lab_pin.sym} 240 -700 0 0 {name=l26 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 280 -670 0 1 {name=l27 sig_type=std_logic lab=EQN}
C {devices/lab_pin.sym} 280 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -700 0 0 {name=QPQN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -730 0 1 {name=l29 sig_type=std_logic lab=CQN}
C {devices/lab_pin.sym} 350 -700 0 0 {name=l30 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 390 -670 0 1 {name=l31 sig_type=std_logic lab=EQN}
C {devices/lab_pin.sym} 390 -700 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 -520 0 0 {name=QKIP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l34 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -380 -490 0 1 {name=l35 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 -340 0 0 {name=QFIP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -420 -340 0 0 {name=l38 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} -380 -310 0 1 {name=l39 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -380 -340 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -520 0 0 {name=QKIP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -550 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -310 -520 0 0 {name=l42 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -270 -490 0 1 {name=l43 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} -270 -520 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -340 0 0 {name=QFIP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -370 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -310 -340 0 0 {name=l46 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} -270 -310 0 1 {name=l47 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -270 -340 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -520 0 0 {name=QKIN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -550 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -520 0 0 {name=l50 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -160 -490 0 1 {name=l51 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} -160 -520 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -340 0 0 {name=QFIN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -370 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -340 0 0 {name=l54 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} -160 -310 0 1 {name=l55 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -160 -340 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -520 0 0 {name=QKIN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -550 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -520 0 0 {name=l58 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -50 -490 0 1 {name=l59 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} -50 -520 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -340 0 0 {name=QFIN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -370 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -340 0 0 {name=l62 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} -50 -310 0 1 {name=l63 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -50 -340 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -520 0 0 {name=QKQP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -550 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l66 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 60 -490 0 1 {name=l67 sig_type=std_logic lab=DQP}
C {devices/lab_pin.sym} 60 -520 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -340 0 0 {name=QFQP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l70 sig_type=std_logic lab=DQP}
C {devices/lab_pin.sym} 60 -310 0 1 {name=l71 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 60 -340 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -520 0 0 {name=QKQP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -550 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 -520 0 0 {name=l74 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 170 -490 0 1 {name=l75 sig_type=std_logic lab=DQP}
C {devices/lab_pin.sym} 170 -520 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -340 0 0 {name=QFQP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -370 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 -340 0 0 {name=l78 sig_type=std_logic lab=DQP}
C {devices/lab_pin.sym} 170 -310 0 1 {name=l79 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 170 -340 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -520 0 0 {name=QKQN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -550 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -520 0 0 {name=l82 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 280 -490 0 1 {name=l83 sig_type=std_logic lab=DQN}
C {devices/lab_pin.sym} 280 -520 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -340 0 0 {name=QFQN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -340 0 0 {name=l86 sig_type=std_logic lab=DQN}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l87 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 280 -340 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -520 0 0 {name=QKQN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -550 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 -520 0 0 {name=l90 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 390 -490 0 1 {name=l91 sig_type=std_logic lab=DQN}
C {devices/lab_pin.sym} 390 -520 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -340 0 0 {name=QFQN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -370 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 -340 0 0 {name=l94 sig_type=std_logic lab=DQN}
C {devices/lab_pin.sym} 390 -310 0 1 {name=l95 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 390 -340 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 -160 0 0 {name=RLIP1
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -400 -190 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -130 0 0 {name=l98 sig_type=std_logic lab=CIP}
C {sg13g2_pr/rppd.sym} -320 -160 0 0 {name=RLIP2
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -320 -190 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -320 -130 0 0 {name=l100 sig_type=std_logic lab=CIP}
C {sg13g2_pr/rppd.sym} -240 -160 0 0 {name=RLIN1
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -240 -190 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -240 -130 0 0 {name=l102 sig_type=std_logic lab=CIN}
C {sg13g2_pr/rppd.sym} -160 -160 0 0 {name=RLIN2
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -190 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -130 0 0 {name=l104 sig_type=std_logic lab=CIN}
C {sg13g2_pr/rppd.sym} -80 -160 0 0 {name=RLQP1
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -80 -190 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l106 sig_type=std_logic lab=CQP}
C {sg13g2_pr/rppd.sym} 0 -160 0 0 {name=RLQP2
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l108 sig_type=std_logic lab=CQP}
C {sg13g2_pr/rppd.sym} 80 -160 0 0 {name=RLQN1
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l110 sig_type=std_logic lab=CQN}
C {sg13g2_pr/rppd.sym} 160 -160 0 0 {name=RLQN2
w=1e-6
l=17.530e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 160 -190 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -130 0 0 {name=l112 sig_type=std_logic lab=CQN}
C {sg13g2_pr/rppd.sym} -400 -40 0 0 {name=REIP1
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -400 -70 0 0 {name=l113 sig_type=std_logic lab=EIP}
C {devices/lab_pin.sym} -400 -10 0 0 {name=l114 sig_type=std_logic lab=TI}
C {sg13g2_pr/rppd.sym} -320 -40 0 0 {name=REIP2
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -320 -70 0 0 {name=l115 sig_type=std_logic lab=EIP}
C {devices/lab_pin.sym} -320 -10 0 0 {name=l116 sig_type=std_logic lab=TI}
C {sg13g2_pr/rppd.sym} -240 -40 0 0 {name=REIN1
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -240 -70 0 0 {name=l117 sig_type=std_logic lab=EIN}
C {devices/lab_pin.sym} -240 -10 0 0 {name=l118 sig_type=std_logic lab=TI}
C {sg13g2_pr/rppd.sym} -160 -40 0 0 {name=REIN2
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -70 0 0 {name=l119 sig_type=std_logic lab=EIN}
C {devices/lab_pin.sym} -160 -10 0 0 {name=l120 sig_type=std_logic lab=TI}
C {sg13g2_pr/cap_cmim.sym} -80 -40 0 0 {name=CEI
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l121 sig_type=std_logic lab=EIP}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l122 sig_type=std_logic lab=EIN}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=CCIP
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l123 sig_type=std_logic lab=CIP}
C {devices/lab_pin.sym} 0 -10 0 0 {name=l124 sig_type=std_logic lab=DIP}
C {sg13g2_pr/cap_cmim.sym} 80 -40 0 0 {name=CCIN
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 80 -70 0 0 {name=l125 sig_type=std_logic lab=CIN}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l126 sig_type=std_logic lab=DIN}
C {sg13g2_pr/rppd.sym} 160 -40 0 0 {name=REQP1
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 160 -70 0 0 {name=l127 sig_type=std_logic lab=EQP}
C {devices/lab_pin.sym} 160 -10 0 0 {name=l128 sig_type=std_logic lab=TQ}
C {sg13g2_pr/rppd.sym} 240 -40 0 0 {name=REQP2
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -70 0 0 {name=l129 sig_type=std_logic lab=EQP}
C {devices/lab_pin.sym} 240 -10 0 0 {name=l130 sig_type=std_logic lab=TQ}
C {sg13g2_pr/rppd.sym} 320 -40 0 0 {name=REQN1
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l131 sig_type=std_logic lab=EQN}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l132 sig_type=std_logic lab=TQ}
C {sg13g2_pr/rppd.sym} 400 -40 0 0 {name=REQN2
w=2e-6
l=12.075e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l133 sig_type=std_logic lab=EQN}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l134 sig_type=std_logic lab=TQ}
C {sg13g2_pr/cap_cmim.sym} 480 -40 0 0 {name=CEQ
model=cap_cmim
w=5.0e-6
l=5.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 480 -70 0 0 {name=l135 sig_type=std_logic lab=EQP}
C {devices/lab_pin.sym} 480 -10 0 0 {name=l136 sig_type=std_logic lab=EQN}
C {sg13g2_pr/cap_cmim.sym} 560 -40 0 0 {name=CCQP
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 560 -70 0 0 {name=l137 sig_type=std_logic lab=CQP}
C {devices/lab_pin.sym} 560 -10 0 0 {name=l138 sig_type=std_logic lab=DQP}
C {sg13g2_pr/cap_cmim.sym} 640 -40 0 0 {name=CCQN
model=cap_cmim
w=12.0e-6
l=12.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 640 -70 0 0 {name=l139 sig_type=std_logic lab=CQN}
C {devices/lab_pin.sym} 640 -10 0 0 {name=l140 sig_type=std_logic lab=DQN}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MRI1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 70 0 1 {name=l141 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} -420 100 0 0 {name=l142 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} -380 130 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -290 100 0 0 {name=MRI2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -270 70 0 1 {name=l145 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} -310 100 0 0 {name=l146 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} -270 130 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 100 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 100 0 0 {name=MTI1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 70 0 1 {name=l149 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} -200 100 0 0 {name=l150 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} -160 130 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 100 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -70 100 0 0 {name=MTI2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 70 0 1 {name=l153 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} -90 100 0 0 {name=l154 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} -50 130 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 100 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 100 0 0 {name=MTI3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 70 0 1 {name=l157 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 20 100 0 0 {name=l158 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 60 130 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 100 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 100 0 0 {name=MTI4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 70 0 1 {name=l161 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 130 100 0 0 {name=l162 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 170 130 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 100 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 100 0 0 {name=MTI5
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 70 0 1 {name=l165 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 240 100 0 0 {name=l166 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 280 130 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 100 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 370 100 0 0 {name=MTI6
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 70 0 1 {name=l169 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 350 100 0 0 {name=l170 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 390 130 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 390 100 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 480 100 0 0 {name=MTI7
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 70 0 1 {name=l173 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 460 100 0 0 {name=l174 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 500 130 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 100 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 590 100 0 0 {name=MTI8
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 610 70 0 1 {name=l177 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 570 100 0 0 {name=l178 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 610 130 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 100 0 1 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MTI9
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 70 0 1 {name=l181 sig_type=std_logic lab=TI}
C {devices/lab_pin.sym} 680 100 0 0 {name=l182 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 720 130 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 810 100 0 0 {name=MSIP
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 830 70 0 1 {name=l185 sig_type=std_logic lab=DIP}
C {devices/lab_pin.sym} 790 100 0 0 {name=l186 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 830 130 0 1 {name=l187 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 100 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 100 0 0 {name=MSIN
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 70 0 1 {name=l189 sig_type=std_logic lab=DIN}
C {devices/lab_pin.sym} 900 100 0 0 {name=l190 sig_type=std_logic lab=IREFI}
C {devices/lab_pin.sym} 940 130 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 100 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 100 0 0 {name=MRQ1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1050 70 0 1 {name=l193 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1010 100 0 0 {name=l194 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1050 130 0 1 {name=l195 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1050 100 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 100 0 0 {name=MRQ2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 70 0 1 {name=l197 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l198 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1160 130 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 100 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1250 100 0 0 {name=MTQ1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1270 70 0 1 {name=l201 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l202 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1270 130 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1270 100 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 100 0 0 {name=MTQ2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l205 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l206 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1380 130 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1470 100 0 0 {name=MTQ3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1490 70 0 1 {name=l209 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1450 100 0 0 {name=l210 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1490 130 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1490 100 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1580 100 0 0 {name=MTQ4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 70 0 1 {name=l213 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l214 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1600 130 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1600 100 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1690 100 0 0 {name=MTQ5
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1710 70 0 1 {name=l217 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1670 100 0 0 {name=l218 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1710 130 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1710 100 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MTQ6
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l221 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l222 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1910 100 0 0 {name=MTQ7
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1930 70 0 1 {name=l225 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 1890 100 0 0 {name=l226 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 1930 130 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1930 100 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 100 0 0 {name=MTQ8
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 70 0 1 {name=l229 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l230 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 2040 130 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2040 100 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2130 100 0 0 {name=MTQ9
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 70 0 1 {name=l233 sig_type=std_logic lab=TQ}
C {devices/lab_pin.sym} 2110 100 0 0 {name=l234 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 2150 130 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2150 100 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 100 0 0 {name=MSQP
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l237 sig_type=std_logic lab=DQP}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l238 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 2260 130 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2260 100 0 1 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2350 100 0 0 {name=MSQN
l=8u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2370 70 0 1 {name=l241 sig_type=std_logic lab=DQN}
C {devices/lab_pin.sym} 2330 100 0 0 {name=l242 sig_type=std_logic lab=IREFQ}
C {devices/lab_pin.sym} 2370 130 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2370 100 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 260 0 0 {name=CHI
model=cap_cmim
w=20.0e-6
l=20.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -400 230 0 0 {name=l245 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -400 290 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -320 260 0 0 {name=RHI1
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -320 230 0 0 {name=l247 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} -320 290 0 0 {name=l248 sig_type=std_logic lab=HI}
C {sg13g2_pr/rppd.sym} -240 260 0 0 {name=RHI2
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -240 230 0 0 {name=l249 sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} -240 290 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -160 260 0 0 {name=CHQ
model=cap_cmim
w=20.0e-6
l=20.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} -160 230 0 0 {name=l251 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} -160 290 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -80 260 0 0 {name=RHQ1
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -80 230 0 0 {name=l253 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} -80 290 0 0 {name=l254 sig_type=std_logic lab=HQ}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RHQ2
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 230 0 0 {name=l255 sig_type=std_logic lab=HQ}
C {devices/lab_pin.sym} 0 290 0 0 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 420 0 0 {name=RBD1
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -400 390 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 450 0 0 {name=l258 sig_type=std_logic lab=BD1}
C {sg13g2_pr/rppd.sym} -320 420 0 0 {name=RBD2
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -320 390 0 0 {name=l259 sig_type=std_logic lab=BD1}
C {devices/lab_pin.sym} -320 450 0 0 {name=l260 sig_type=std_logic lab=VBD}
C {sg13g2_pr/rppd.sym} -240 420 0 0 {name=RBD3
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -240 390 0 0 {name=l261 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} -240 450 0 0 {name=l262 sig_type=std_logic lab=BD2}
C {sg13g2_pr/rppd.sym} -160 420 0 0 {name=RBD4
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 390 0 0 {name=l263 sig_type=std_logic lab=BD2}
C {devices/lab_pin.sym} -160 450 0 0 {name=l264 sig_type=std_logic lab=BD3}
C {sg13g2_pr/rppd.sym} -80 420 0 0 {name=RBD5
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -80 390 0 0 {name=l265 sig_type=std_logic lab=BD3}
C {devices/lab_pin.sym} -80 450 0 0 {name=l266 sig_type=std_logic lab=BD4}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RBD6
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 390 0 0 {name=l267 sig_type=std_logic lab=BD4}
C {devices/lab_pin.sym} 0 450 0 0 {name=l268 sig_type=std_logic lab=BD5}
C {sg13g2_pr/rppd.sym} 80 420 0 0 {name=RBD7
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 390 0 0 {name=l269 sig_type=std_logic lab=BD5}
C {devices/lab_pin.sym} 80 450 0 0 {name=l270 sig_type=std_logic lab=BD6}
C {sg13g2_pr/rppd.sym} 160 420 0 0 {name=RBD8
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 160 390 0 0 {name=l271 sig_type=std_logic lab=BD6}
C {devices/lab_pin.sym} 160 450 0 0 {name=l272 sig_type=std_logic lab=BD7}
C {sg13g2_pr/rppd.sym} 240 420 0 0 {name=RBD9
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 390 0 0 {name=l273 sig_type=std_logic lab=BD7}
C {devices/lab_pin.sym} 240 450 0 0 {name=l274 sig_type=std_logic lab=BD8}
C {sg13g2_pr/rppd.sym} 320 420 0 0 {name=RBD10
w=0.5e-6
l=19.190e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 390 0 0 {name=l275 sig_type=std_logic lab=BD8}
C {devices/lab_pin.sym} 320 450 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 420 0 0 {name=CBD
model=cap_cmim
w=14.0e-6
l=14.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 390 0 0 {name=l277 sig_type=std_logic lab=VBD}
C {devices/lab_pin.sym} 400 450 0 0 {name=l278 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -650 -950 0 0 {name=pIP lab=IP}
C {devices/ipin.sym} -650 -920 0 0 {name=pIN lab=IN}
C {devices/ipin.sym} -650 -890 0 0 {name=pQP lab=QP}
C {devices/ipin.sym} -650 -860 0 0 {name=pQN lab=QN}
C {devices/ipin.sym} -650 -830 0 0 {name=pIREFI lab=IREFI}
C {devices/ipin.sym} -650 -800 0 0 {name=pIREFQ lab=IREFQ}
C {devices/opin.sym} -650 -770 0 0 {name=pDETI lab=DETI}
C {devices/opin.sym} -650 -740 0 0 {name=pDETQ lab=DETQ}
C {devices/iopin.sym} -650 -710 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -650 -680 0 0 {name=pVSS lab=VSS}
T {Row-end dummies of the npn13G2 arrays: C, B and the substrate on VSS, each emitter open on a net of its own} -420 590 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 700 0 0 {name=QDUM1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 670 0 1 {name=l279 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 700 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 730 0 1 {name=l281 sig_type=std_logic lab=dummy_e1}
C {devices/lab_pin.sym} -380 700 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 700 0 0 {name=QDUM2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 670 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -310 700 0 0 {name=l284 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 730 0 1 {name=l285 sig_type=std_logic lab=dummy_e2}
C {devices/lab_pin.sym} -270 700 0 1 {name=l286 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 700 0 0 {name=QDUM3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 670 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 700 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 730 0 1 {name=l289 sig_type=std_logic lab=dummy_e3}
C {devices/lab_pin.sym} -160 700 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 700 0 0 {name=QDUM4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 670 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -90 700 0 0 {name=l292 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 730 0 1 {name=l293 sig_type=std_logic lab=dummy_e4}
C {devices/lab_pin.sym} -50 700 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 700 0 0 {name=QDUM5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 670 0 1 {name=l295 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 700 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 730 0 1 {name=l297 sig_type=std_logic lab=dummy_e5}
C {devices/lab_pin.sym} 60 700 0 1 {name=l298 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 700 0 0 {name=QDUM6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 670 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 700 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 730 0 1 {name=l301 sig_type=std_logic lab=dummy_e6}
C {devices/lab_pin.sym} 170 700 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 700 0 0 {name=QDUM7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 670 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 700 0 0 {name=l304 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 730 0 1 {name=l305 sig_type=std_logic lab=dummy_e7}
C {devices/lab_pin.sym} 280 700 0 1 {name=l306 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 700 0 0 {name=QDUM8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 670 0 1 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 700 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 390 730 0 1 {name=l309 sig_type=std_logic lab=dummy_e8}
C {devices/lab_pin.sym} 390 700 0 1 {name=l310 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 700 0 0 {name=QDUM9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 670 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 700 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 730 0 1 {name=l313 sig_type=std_logic lab=dummy_e9}
C {devices/lab_pin.sym} 500 700 0 1 {name=l314 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 590 700 0 0 {name=QDUM10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 610 670 0 1 {name=l315 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 700 0 0 {name=l316 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 730 0 1 {name=l317 sig_type=std_logic lab=dummy_e10}
C {devices/lab_pin.sym} 610 700 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 700 0 0 {name=QDUM11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 670 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 700 0 0 {name=l320 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 730 0 1 {name=l321 sig_type=std_logic lab=dummy_e11}
C {devices/lab_pin.sym} 720 700 0 1 {name=l322 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 810 700 0 0 {name=QDUM12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 830 670 0 1 {name=l323 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 790 700 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 730 0 1 {name=l325 sig_type=std_logic lab=dummy_e12}
C {devices/lab_pin.sym} 830 700 0 1 {name=l326 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 900 0 0 {name=QDUM13
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 870 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 900 0 0 {name=l328 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 930 0 1 {name=l329 sig_type=std_logic lab=dummy_e13}
C {devices/lab_pin.sym} -380 900 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 900 0 0 {name=QDUM14
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 870 0 1 {name=l331 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -310 900 0 0 {name=l332 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 930 0 1 {name=l333 sig_type=std_logic lab=dummy_e14}
C {devices/lab_pin.sym} -270 900 0 1 {name=l334 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 900 0 0 {name=QDUM15
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 870 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 900 0 0 {name=l336 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 930 0 1 {name=l337 sig_type=std_logic lab=dummy_e15}
C {devices/lab_pin.sym} -160 900 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 900 0 0 {name=QDUM16
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 870 0 1 {name=l339 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -90 900 0 0 {name=l340 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 930 0 1 {name=l341 sig_type=std_logic lab=dummy_e16}
C {devices/lab_pin.sym} -50 900 0 1 {name=l342 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 900 0 0 {name=QDUM17
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 870 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l344 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 930 0 1 {name=l345 sig_type=std_logic lab=dummy_e17}
C {devices/lab_pin.sym} 60 900 0 1 {name=l346 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 900 0 0 {name=QDUM18
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 870 0 1 {name=l347 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 900 0 0 {name=l348 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 930 0 1 {name=l349 sig_type=std_logic lab=dummy_e18}
C {devices/lab_pin.sym} 170 900 0 1 {name=l350 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 900 0 0 {name=QDUM19
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 870 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 900 0 0 {name=l352 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 930 0 1 {name=l353 sig_type=std_logic lab=dummy_e19}
C {devices/lab_pin.sym} 280 900 0 1 {name=l354 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 900 0 0 {name=QDUM20
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 870 0 1 {name=l355 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 900 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 390 930 0 1 {name=l357 sig_type=std_logic lab=dummy_e20}
C {devices/lab_pin.sym} 390 900 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 900 0 0 {name=QDUM21
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 870 0 1 {name=l359 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 900 0 0 {name=l360 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 930 0 1 {name=l361 sig_type=std_logic lab=dummy_e21}
C {devices/lab_pin.sym} 500 900 0 1 {name=l362 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 590 900 0 0 {name=QDUM22
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 610 870 0 1 {name=l363 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 570 900 0 0 {name=l364 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 610 930 0 1 {name=l365 sig_type=std_logic lab=dummy_e22}
C {devices/lab_pin.sym} 610 900 0 1 {name=l366 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 700 900 0 0 {name=QDUM23
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 720 870 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 900 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 930 0 1 {name=l369 sig_type=std_logic lab=dummy_e23}
C {devices/lab_pin.sym} 720 900 0 1 {name=l370 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 810 900 0 0 {name=QDUM24
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 830 870 0 1 {name=l371 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 790 900 0 0 {name=l372 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 830 930 0 1 {name=l373 sig_type=std_logic lab=dummy_e24}
C {devices/lab_pin.sym} 830 900 0 1 {name=l374 sig_type=std_logic lab=VSS}
