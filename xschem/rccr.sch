v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Positive phase} -20 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CCP1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l2 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l3 sig_type=std_logic lab=LOP}
C {sg13g2_pr/cap_cmim.sym} 70 -400 0 0 {name=CCP2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 70 -430 0 0 {name=l5 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 70 -370 0 0 {name=l6 sig_type=std_logic lab=LOP}
C {sg13g2_pr/rppd.sym} 170 -400 0 0 {name=RBP1
w=1e-6
l=9.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l8 sig_type=std_logic lab=XP}
N 170 -370 170 -350 {}
C {sg13g2_pr/rppd.sym} 170 -320 0 0 {name=RBP2
w=1e-6
l=9.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 170 -290 0 0 {name=l11 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 290 -400 0 0 {name=RIP1
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 290 -430 0 0 {name=l13 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 290 -370 0 0 {name=l14 sig_type=std_logic lab=IP}
C {sg13g2_pr/rppd.sym} 370 -400 0 0 {name=RIP2
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 370 -430 0 0 {name=l16 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 370 -370 0 0 {name=l17 sig_type=std_logic lab=IP}
C {sg13g2_pr/cap_cmim.sym} 470 -400 0 0 {name=CIP1
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 470 -430 0 0 {name=l19 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 470 -370 0 0 {name=l20 sig_type=std_logic lab=IP}
C {sg13g2_pr/cap_cmim.sym} 550 -400 0 0 {name=CIP2
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 550 -430 0 0 {name=l22 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 550 -370 0 0 {name=l23 sig_type=std_logic lab=IP}
C {sg13g2_pr/cap_cmim.sym} 670 -400 0 0 {name=CQP1
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 670 -430 0 0 {name=l25 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 670 -370 0 0 {name=l26 sig_type=std_logic lab=QP}
C {sg13g2_pr/cap_cmim.sym} 750 -400 0 0 {name=CQP2
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 750 -430 0 0 {name=l28 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 750 -370 0 0 {name=l29 sig_type=std_logic lab=QP}
C {sg13g2_pr/rppd.sym} 850 -400 0 0 {name=RQP1
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 850 -430 0 0 {name=l31 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 850 -370 0 0 {name=l32 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 930 -400 0 0 {name=RQP2
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 930 -430 0 0 {name=l34 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 930 -370 0 0 {name=l35 sig_type=std_logic lab=VB}
T {Negative phase} 980 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -400 0 0 {name=CCN1
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l38 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l39 sig_type=std_logic lab=LON}
C {sg13g2_pr/cap_cmim.sym} 1070 -400 0 0 {name=CCN2
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1070 -430 0 0 {name=l41 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1070 -370 0 0 {name=l42 sig_type=std_logic lab=LON}
C {sg13g2_pr/rppd.sym} 1170 -400 0 0 {name=RBN1
w=1e-6
l=9.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1170 -430 0 0 {name=l44 sig_type=std_logic lab=XN}
N 1170 -370 1170 -350 {}
C {sg13g2_pr/rppd.sym} 1170 -320 0 0 {name=RBN2
w=1e-6
l=9.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1170 -290 0 0 {name=l47 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 1290 -400 0 0 {name=RIN1
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1290 -430 0 0 {name=l49 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1290 -370 0 0 {name=l50 sig_type=std_logic lab=IN}
C {sg13g2_pr/rppd.sym} 1370 -400 0 0 {name=RIN2
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1370 -430 0 0 {name=l52 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1370 -370 0 0 {name=l53 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1470 -400 0 0 {name=CIN1
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1470 -430 0 0 {name=l55 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1470 -370 0 0 {name=l56 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1550 -400 0 0 {name=CIN2
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1550 -430 0 0 {name=l58 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 1550 -370 0 0 {name=l59 sig_type=std_logic lab=IN}
C {sg13g2_pr/cap_cmim.sym} 1670 -400 0 0 {name=CQN1
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1670 -430 0 0 {name=l61 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1670 -370 0 0 {name=l62 sig_type=std_logic lab=QN}
C {sg13g2_pr/cap_cmim.sym} 1750 -400 0 0 {name=CQN2
model=cap_cmim
w=9.8e-6
l=9.8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1750 -430 0 0 {name=l64 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1750 -370 0 0 {name=l65 sig_type=std_logic lab=QN}
C {sg13g2_pr/rppd.sym} 1850 -400 0 0 {name=RQN1
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1850 -430 0 0 {name=l67 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1850 -370 0 0 {name=l68 sig_type=std_logic lab=VB}
C {sg13g2_pr/rppd.sym} 1930 -400 0 0 {name=RQN2
w=4e-6
l=8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1930 -430 0 0 {name=l70 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 1930 -370 0 0 {name=l71 sig_type=std_logic lab=VB}
C {devices/ipin.sym} -300 -500 0 0 {name=pLOP lab=LOP}
C {devices/ipin.sym} -300 -470 0 0 {name=pLON lab=LON}
C {devices/ipin.sym} -300 -440 0 0 {name=pVB lab=VB}
C {devices/opin.sym} -200 -500 0 0 {name=pIP lab=IP}
C {devices/opin.sym} -200 -470 0 0 {name=pIN lab=IN}
C {devices/opin.sym} -200 -440 0 0 {name=pQP lab=QP}
C {devices/opin.sym} -200 -410 0 0 {name=pQN lab=QN}
C {devices/iopin.sym} -300 -410 0 0 {name=pVSS lab=VSS}
T {RC-CR quadrature network: Q = I x j omega R C, f0 = 1/(2 pi R C) = 2.0 GHz} -320 -640 0 0 0.3 0.3 {}
T {R = 2 rppd strips 4 x 8 um in parallel (268 Ohm), C = 2 cap_cmim 9.8 x 9.8 um in parallel (291 fF)} -320 -610 0 0 0.25 0.25 {}
