v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Matched npn13G2 devices A (CA BA EA) and B (CB BB EB): twelve Nx=1 instances each in parallel, and QDUM1 to QDUM4 at the row ends} -200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QA1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=lQA1c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -20 -300 0 0 {name=lQA1b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 20 -270 0 1 {name=lQA1e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lQA1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 -300 0 0 {name=QA2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 140 -330 0 1 {name=lQA2c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 100 -300 0 0 {name=lQA2b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 140 -270 0 1 {name=lQA2e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 140 -300 0 1 {name=lQA2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 -300 0 0 {name=QA3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 260 -330 0 1 {name=lQA3c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 220 -300 0 0 {name=lQA3b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 260 -270 0 1 {name=lQA3e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 260 -300 0 1 {name=lQA3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 -300 0 0 {name=QA4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 380 -330 0 1 {name=lQA4c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 340 -300 0 0 {name=lQA4b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 380 -270 0 1 {name=lQA4e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 380 -300 0 1 {name=lQA4s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 -300 0 0 {name=QA5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 -330 0 1 {name=lQA5c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 460 -300 0 0 {name=lQA5b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 500 -270 0 1 {name=lQA5e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 500 -300 0 1 {name=lQA5s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=QA6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=lQA6c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lQA6b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 620 -270 0 1 {name=lQA6e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 620 -300 0 1 {name=lQA6s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 -300 0 0 {name=QA7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 740 -330 0 1 {name=lQA7c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 700 -300 0 0 {name=lQA7b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 740 -270 0 1 {name=lQA7e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 740 -300 0 1 {name=lQA7s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 -300 0 0 {name=QA8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 860 -330 0 1 {name=lQA8c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 820 -300 0 0 {name=lQA8b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 860 -270 0 1 {name=lQA8e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 860 -300 0 1 {name=lQA8s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 -300 0 0 {name=QA9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 980 -330 0 1 {name=lQA9c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 940 -300 0 0 {name=lQA9b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 980 -270 0 1 {name=lQA9e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 980 -300 0 1 {name=lQA9s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 -300 0 0 {name=QA10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=lQA10c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 1060 -300 0 0 {name=lQA10b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=lQA10e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=lQA10s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 -300 0 0 {name=QA11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=lQA11c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=lQA11b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=lQA11e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=lQA11s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 -300 0 0 {name=QA12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1340 -330 0 1 {name=lQA12c sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} 1300 -300 0 0 {name=lQA12b sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 1340 -270 0 1 {name=lQA12e sig_type=std_logic lab=EA}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=lQA12s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=QB1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=lQB1c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} -20 -100 0 0 {name=lQB1b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=lQB1e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 20 -100 0 1 {name=lQB1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 120 -100 0 0 {name=QB2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 140 -130 0 1 {name=lQB2c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 100 -100 0 0 {name=lQB2b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 140 -70 0 1 {name=lQB2e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 140 -100 0 1 {name=lQB2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 240 -100 0 0 {name=QB3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 260 -130 0 1 {name=lQB3c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 220 -100 0 0 {name=lQB3b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 260 -70 0 1 {name=lQB3e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 260 -100 0 1 {name=lQB3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 360 -100 0 0 {name=QB4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 380 -130 0 1 {name=lQB4c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 340 -100 0 0 {name=lQB4b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 380 -70 0 1 {name=lQB4e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 380 -100 0 1 {name=lQB4s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 480 -100 0 0 {name=QB5
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 500 -130 0 1 {name=lQB5c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 460 -100 0 0 {name=lQB5b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 500 -70 0 1 {name=lQB5e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 500 -100 0 1 {name=lQB5s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=QB6
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=lQB6c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 580 -100 0 0 {name=lQB6b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 620 -70 0 1 {name=lQB6e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=lQB6s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 720 -100 0 0 {name=QB7
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 740 -130 0 1 {name=lQB7c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 700 -100 0 0 {name=lQB7b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 740 -70 0 1 {name=lQB7e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 740 -100 0 1 {name=lQB7s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 840 -100 0 0 {name=QB8
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 860 -130 0 1 {name=lQB8c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lQB8b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 860 -70 0 1 {name=lQB8e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 860 -100 0 1 {name=lQB8s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 960 -100 0 0 {name=QB9
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 980 -130 0 1 {name=lQB9c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 940 -100 0 0 {name=lQB9b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 980 -70 0 1 {name=lQB9e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 980 -100 0 1 {name=lQB9s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1080 -100 0 0 {name=QB10
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=lQB10c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=lQB10b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=lQB10e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=lQB10s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 -100 0 0 {name=QB11
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=lQB11c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=lQB11b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=lQB11e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=lQB11s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 -100 0 0 {name=QB12
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 1340 -130 0 1 {name=lQB12c sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 1300 -100 0 0 {name=lQB12b sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 1340 -70 0 1 {name=lQB12e sig_type=std_logic lab=EB}
C {devices/lab_pin.sym} 1340 -100 0 1 {name=lQB12s sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -440 0 0 {name=p1 lab=CA}
C {devices/iopin.sym} -200 -410 0 0 {name=p2 lab=BA}
C {devices/iopin.sym} -200 -380 0 0 {name=p3 lab=EA}
C {devices/iopin.sym} -200 -350 0 0 {name=p4 lab=CB}
C {devices/iopin.sym} -200 -320 0 0 {name=p5 lab=BB}
C {devices/iopin.sym} -200 -290 0 0 {name=p6 lab=EB}
C {devices/iopin.sym} -200 -260 0 0 {name=p7 lab=VSS}
T {Row-end dummies of the npn13G2 arrays: C, B and the substrate on VSS, each emitter open on a net of its own} 30 70 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 50 180 0 0 {name=QDUM1
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 70 150 0 1 {name=lQDUM1c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 30 180 0 0 {name=lQDUM1b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 70 210 0 1 {name=lQDUM1e sig_type=std_logic lab=dummy_e1}
C {devices/lab_pin.sym} 70 180 0 1 {name=lQDUM1s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 160 180 0 0 {name=QDUM2
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 180 150 0 1 {name=lQDUM2c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 180 0 0 {name=lQDUM2b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 210 0 1 {name=lQDUM2e sig_type=std_logic lab=dummy_e2}
C {devices/lab_pin.sym} 180 180 0 1 {name=lQDUM2s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 270 180 0 0 {name=QDUM3
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 290 150 0 1 {name=lQDUM3c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 250 180 0 0 {name=lQDUM3b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 290 210 0 1 {name=lQDUM3e sig_type=std_logic lab=dummy_e3}
C {devices/lab_pin.sym} 290 180 0 1 {name=lQDUM3s sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 380 180 0 0 {name=QDUM4
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 400 150 0 1 {name=lQDUM4c sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 180 0 0 {name=lQDUM4b sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 210 0 1 {name=lQDUM4e sig_type=std_logic lab=dummy_e4}
C {devices/lab_pin.sym} 400 180 0 1 {name=lQDUM4s sig_type=std_logic lab=VSS}
