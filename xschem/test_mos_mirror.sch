v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {1:4 mirror of sg13_hv_nmos units, each 20/4 um in two fingers: MA is the diode on IREF, MB1 to MB4 drive IOUT; the dummy fingers are shorted to VSS in the layout} -200 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MA
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=lMAd sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 -200 0 0 {name=lMAg sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -170 0 1 {name=lMAs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=lMAb sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -200 0 0 {name=MB1
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -230 0 1 {name=lMB1d sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 130 -200 0 0 {name=lMB1g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 170 -170 0 1 {name=lMB1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 170 -200 0 1 {name=lMB1b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MB2
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 1 {name=lMB2d sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 280 -200 0 0 {name=lMB2g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 -170 0 1 {name=lMB2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=lMB2b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -200 0 0 {name=MB3
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -230 0 1 {name=lMB3d sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 430 -200 0 0 {name=lMB3g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 470 -170 0 1 {name=lMB3s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 470 -200 0 1 {name=lMB3b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MB4
l=4u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=lMB4d sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lMB4g sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 620 -170 0 1 {name=lMB4s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=lMB4b sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -200 -270 0 0 {name=p2 lab=IOUT}
C {devices/iopin.sym} -200 -240 0 0 {name=p3 lab=VSS}
