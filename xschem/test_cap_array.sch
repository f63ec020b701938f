v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Capacitors A (top A1, bottom A2) and B (top B1, bottom B2): two 8 x 8 um cap_cmim units each; the dummy ring is shorted to VSS in the layout} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CA1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=lCA1p sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 0 -170 0 0 {name=lCA1m sig_type=std_logic lab=A2}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=CA2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 100 -230 0 0 {name=lCA2p sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 100 -170 0 0 {name=lCA2m sig_type=std_logic lab=A2}
C {sg13g2_pr/cap_cmim.sym} 250 -200 0 0 {name=CB1
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 250 -230 0 0 {name=lCB1p sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 250 -170 0 0 {name=lCB1m sig_type=std_logic lab=B2}
C {sg13g2_pr/cap_cmim.sym} 350 -200 0 0 {name=CB2
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 350 -230 0 0 {name=lCB2p sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 350 -170 0 0 {name=lCB2m sig_type=std_logic lab=B2}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} -200 -210 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -200 -180 0 0 {name=p5 lab=VSS}
