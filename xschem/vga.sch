v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Current-steering VGA: fixed-current input pair with rppd degeneration (2 strips in parallel, 80 ohm), steering quad, rppd loads (2 strips in series, 1.23 kohm), 1:4 tail mirror, CN1 and CN2 cancel each output's collector-to-emitter wiring coupling} -400 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -620 0 0 {name=RLP1
w=2e-6
l=4.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -650 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -590 0 0 {name=l2 sig_type=std_logic lab=LP}
C {sg13g2_pr/rppd.sym} 300 -540 0 0 {name=RLP2
w=2e-6
l=4.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l3 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 300 -510 0 0 {name=l4 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 420 -620 0 0 {name=RLN1
w=2e-6
l=4.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -650 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -590 0 0 {name=l6 sig_type=std_logic lab=LN}
C {sg13g2_pr/rppd.sym} 420 -540 0 0 {name=RLN2
w=2e-6
l=4.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l7 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/npn13G2.sym} -400 -400 0 0 {name=QC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -430 0 1 {name=l9 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l10 sig_type=std_logic lab=VCTLP}
C {devices/lab_pin.sym} -380 -370 0 1 {name=l11 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -380 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -400 0 0 {name=QC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -430 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -310 -400 0 0 {name=l14 sig_type=std_logic lab=VCTLP}
C {devices/lab_pin.sym} -270 -370 0 1 {name=l15 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -270 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -400 0 0 {name=QD1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -430 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -200 -400 0 0 {name=l18 sig_type=std_logic lab=VCTLN}
C {devices/lab_pin.sym} -160 -370 0 1 {name=l19 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -160 -400 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -400 0 0 {name=QD2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -430 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -90 -400 0 0 {name=l22 sig_type=std_logic lab=VCTLN}
C {devices/lab_pin.sym} -50 -370 0 1 {name=l23 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -50 -400 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -400 0 0 {name=QE1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 -430 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l26 sig_type=std_logic lab=VCTLP}
C {devices/lab_pin.sym} 60 -370 0 1 {name=l27 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 60 -400 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 -400 0 0 {name=QE2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 -430 0 1 {name=l29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 130 -400 0 0 {name=l30 sig_type=std_logic lab=VCTLP}
C {devices/lab_pin.sym} 170 -370 0 1 {name=l31 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 170 -400 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -400 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -400 0 0 {name=l34 sig_type=std_logic lab=VCTLN}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l35 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 280 -400 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 -400 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 -430 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l38 sig_type=std_logic lab=VCTLN}
C {devices/lab_pin.sym} 390 -370 0 1 {name=l39 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 390 -400 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -400 -220 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l41 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -420 -220 0 0 {name=l42 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -380 -190 0 1 {name=l43 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -380 -220 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 -220 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 -250 0 1 {name=l45 sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -310 -220 0 0 {name=l46 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -270 -190 0 1 {name=l47 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} -270 -220 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 -220 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 -250 0 1 {name=l49 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l50 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -160 -190 0 1 {name=l51 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -160 -220 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 -220 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 -250 0 1 {name=l53 sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -90 -220 0 0 {name=l54 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -50 -190 0 1 {name=l55 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} -50 -220 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 100 -100 0 0 {name=REA1
w=4e-6
l=2.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 100 -130 0 0 {name=l57 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 100 -70 0 0 {name=l58 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} 180 -100 0 0 {name=REA2
w=4e-6
l=2.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l59 sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 180 -70 0 0 {name=l60 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} 260 -100 0 0 {name=REB1
w=4e-6
l=2.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 260 -130 0 0 {name=l61 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 260 -70 0 0 {name=l62 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/rppd.sym} 340 -100 0 0 {name=REB2
w=4e-6
l=2.2e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l63 sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l64 sig_type=std_logic lab=TAIL}
C {sg13g2_pr/cap_cmim.sym} 500 -400 0 0 {name=CN1
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 -430 0 0 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l66 sig_type=std_logic lab=CA}
C {sg13g2_pr/cap_cmim.sym} 580 -400 0 0 {name=CN2
model=cap_cmim
w=2.0e-6
l=2.0e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l67 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l68 sig_type=std_logic lab=CB}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 40 0 0 {name=MREF
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -380 10 0 1 {name=l69 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -420 40 0 0 {name=l70 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -380 70 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 40 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 40 0 0 {name=MT1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -260 10 0 1 {name=l73 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -300 40 0 0 {name=l74 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -260 70 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -260 40 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -170 40 0 0 {name=MT2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -150 10 0 1 {name=l77 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -190 40 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -150 70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -150 40 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 40 0 0 {name=MT3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 10 0 1 {name=l81 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -80 40 0 0 {name=l82 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -40 70 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 40 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 40 0 0 {name=MT4
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 70 10 0 1 {name=l85 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 30 40 0 0 {name=l86 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 70 70 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 40 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -650 -700 0 0 {name=pINP lab=INP}
C {devices/ipin.sym} -650 -670 0 0 {name=pINN lab=INN}
C {devices/ipin.sym} -650 -640 0 0 {name=pVCTLP lab=VCTLP}
C {devices/ipin.sym} -650 -610 0 0 {name=pVCTLN lab=VCTLN}
C {devices/ipin.sym} -650 -580 0 0 {name=pIREF lab=IREF}
C {devices/opin.sym} -650 -550 0 0 {name=pOUTP lab=OUTP}
C {devices/opin.sym} -650 -520 0 0 {name=pOUTN lab=OUTN}
C {devices/iopin.sym} -650 -490 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -650 -460 0 0 {name=pVSS lab=VSS}
T {Row-end dummies of the npn13G2 arrays: C, B and the substrate on VSS, each emitter open on a net of its own} -420 210 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -400 320 0 0 {name=QDUM1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -380 290 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -420 320 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 350 0 1 {name=l91 sig_type=std_logic lab=dummy_e1}
C {devices/lab_pin.sym} -380 320 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -290 320 0 0 {name=QDUM2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -270 290 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -310 320 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -270 350 0 1 {name=l95 sig_type=std_logic lab=dummy_e2}
C {devices/lab_pin.sym} -270 320 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -180 320 0 0 {name=QDUM3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -160 290 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -200 320 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 350 0 1 {name=l99 sig_type=std_logic lab=dummy_e3}
C {devices/lab_pin.sym} -160 320 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} -70 320 0 0 {name=QDUM4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} -50 290 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -90 320 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 350 0 1 {name=l103 sig_type=std_logic lab=dummy_e4}
C {devices/lab_pin.sym} -50 320 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 320 0 0 {name=QDUM5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 60 290 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 350 0 1 {name=l107 sig_type=std_logic lab=dummy_e5}
C {devices/lab_pin.sym} 60 320 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 150 320 0 0 {name=QDUM6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 170 290 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 130 320 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 350 0 1 {name=l111 sig_type=std_logic lab=dummy_e6}
C {devices/lab_pin.sym} 170 320 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 320 0 0 {name=QDUM7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 280 290 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 320 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 350 0 1 {name=l115 sig_type=std_logic lab=dummy_e7}
C {devices/lab_pin.sym} 280 320 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 370 320 0 0 {name=QDUM8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 390 290 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 320 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 390 350 0 1 {name=l119 sig_type=std_logic lab=dummy_e8}
C {devices/lab_pin.sym} 390 320 0 1 {name=l120 sig_type=std_logic lab=VSS}
