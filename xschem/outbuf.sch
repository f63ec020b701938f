v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Output followers: each side is two npn13G2 (Nx = 1) from IN to OUT, a 1:4 sg13_hv_nmos sink (12/0.45 um units in four fingers) fed at its diode by IREF, and RC (two 2 x 6 um rppd strips in parallel, 405 ohm) in its own collector, whose signal reaches the sink gates through CK (one 10.5 x 10.5 um cap_cmim, 0.17 pF). The diode drain and the sink gates are the IREF net itself.} -520 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 -520 0 0 {name=QP1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l1 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -420 -520 0 0 {name=l2 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -380 -490 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -520 0 0 {name=QP2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -550 0 1 {name=l5 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} -310 -520 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -270 -490 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -270 -520 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -160 -520 0 0 {name=RCP1
w=2e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -550 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -490 0 0 {name=l10 sig_type=std_logic lab=CP}
C {sg13g2_pr/rppd.sym} -80 -520 0 0 {name=RCP2
w=2e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -80 -550 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -490 0 0 {name=l12 sig_type=std_logic lab=CP}
C {sg13g2_pr/cap_cmim.sym} 0 -520 0 0 {name=CKP
model=cap_cmim
w=10.5e-6
l=10.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -550 0 0 {name=l13 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} 0 -490 0 0 {name=l14 sig_type=std_logic lab=CP}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -360 0 0 {name=MDP
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -390 0 1 {name=l17 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} -420 -360 0 0 {name=l18 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} -380 -330 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -360 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -290 -360 0 0 {name=MSP1
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -270 -390 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -310 -360 0 0 {name=l22 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} -270 -330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 -360 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -360 0 0 {name=MSP2
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 -390 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -200 -360 0 0 {name=l26 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} -160 -330 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 -360 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -70 -360 0 0 {name=MSP3
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 -390 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -90 -360 0 0 {name=l30 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} -50 -330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 -360 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -360 0 0 {name=MSP4
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -390 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l34 sig_type=std_logic lab=IREFP}
C {devices/lab_pin.sym} 60 -330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -360 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 -180 0 0 {name=QN1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -210 0 1 {name=l37 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l38 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -380 -180 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -180 0 0 {name=QN2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -210 0 1 {name=l41 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} -310 -180 0 0 {name=l42 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -270 -150 0 1 {name=l43 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -270 -180 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -160 -180 0 0 {name=RCN1
w=2e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -210 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -150 0 0 {name=l46 sig_type=std_logic lab=CN}
C {sg13g2_pr/rppd.sym} -80 -180 0 0 {name=RCN2
w=2e-6
l=6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -80 -210 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -150 0 0 {name=l48 sig_type=std_logic lab=CN}
C {sg13g2_pr/cap_cmim.sym} 0 -180 0 0 {name=CKN
model=cap_cmim
w=10.5e-6
l=10.5e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -210 0 0 {name=l49 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l50 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -20 0 0 {name=MDN
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -50 0 1 {name=l53 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} -420 -20 0 0 {name=l54 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} -380 10 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 -20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -290 -20 0 0 {name=MSN1
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -270 -50 0 1 {name=l57 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -310 -20 0 0 {name=l58 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} -270 10 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 -20 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -20 0 0 {name=MSN2
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -160 -50 0 1 {name=l61 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l62 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} -160 10 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 -20 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -70 -20 0 0 {name=MSN3
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -50 -50 0 1 {name=l65 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -90 -20 0 0 {name=l66 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} -50 10 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 -20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -20 0 0 {name=MSN4
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -50 0 1 {name=l69 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -20 0 0 {name=l70 sig_type=std_logic lab=IREFN}
C {devices/lab_pin.sym} 60 10 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 -20 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -650 -700 0 0 {name=pINP lab=INP}
C {devices/ipin.sym} -650 -670 0 0 {name=pINN lab=INN}
C {devices/ipin.sym} -650 -640 0 0 {name=pIREFP lab=IREFP}
C {devices/ipin.sym} -650 -610 0 0 {name=pIREFN lab=IREFN}
C {devices/opin.sym} -650 -580 0 0 {name=pOUTP lab=OUTP}
C {devices/opin.sym} -650 -550 0 0 {name=pOUTN lab=OUTN}
C {devices/iopin.sym} -650 -520 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -650 -490 0 0 {name=pVSS lab=VSS}
T {Row-end dummies of the npn13G2 arrays: C, B and the substrate on VSS, each emitter open on a net of its own} -420 150 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 260 0 0 {name=QDUM1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 230 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 260 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 290 0 1 {name=l75 sig_type=std_logic lab=dummy_e1}
C {devices/lab_pin.sym} -380 260 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 260 0 0 {name=QDUM2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 230 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -310 260 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 290 0 1 {name=l79 sig_type=std_logic lab=dummy_e2}
C {devices/lab_pin.sym} -270 260 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 260 0 0 {name=QDUM3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 230 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 260 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 290 0 1 {name=l83 sig_type=std_logic lab=dummy_e3}
C {devices/lab_pin.sym} -160 260 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 260 0 0 {name=QDUM4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 230 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -90 260 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 290 0 1 {name=l87 sig_type=std_logic lab=dummy_e4}
C {devices/lab_pin.sym} -50 260 0 1 {name=l88 sig_type=std_logic lab=VSS}
