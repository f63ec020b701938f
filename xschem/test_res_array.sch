v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Resistors A (A1-A2) and B (B1-B2): two 4 x 30 um rppd strips each, in series; dummies are shorted to VSS in the layout} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RA1
w=4e-6
l=30e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -230 0 0 {name=lRA1p sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=lRA1m sig_type=std_logic lab=na}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RA2
w=4e-6
l=30e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -130 0 0 {name=lRA2p sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 0 -70 0 0 {name=lRA2m sig_type=std_logic lab=A2}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RB1
w=4e-6
l=30e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=lRB1p sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 200 -170 0 0 {name=lRB1m sig_type=std_logic lab=nb}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RB2
w=4e-6
l=30e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -130 0 0 {name=lRB2p sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 200 -70 0 0 {name=lRB2m sig_type=std_logic lab=B2}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
