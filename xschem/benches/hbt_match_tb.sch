v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {HBT matching of test_hbt_pair: 0.3 mA into each collector, an ideal unity buffer copies each collector to its base (VCE = VBE, no base current taken from the collector); offset_mv = VBE(A) - VBE(B) in mV} -300 -300 0 0 0.3 0.3 {}
C {test_hbt_pair.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -60 0 0 {name=lCA sig_type=std_logic lab=CA}
C {devices/lab_pin.sym} -100 -40 0 0 {name=lBA sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} -100 -20 0 0 {name=lEA sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 100 -60 0 1 {name=lCB sig_type=std_logic lab=CB}
C {devices/lab_pin.sym} 100 -40 0 1 {name=lBB sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 100 -20 0 1 {name=lEB sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 0 110 0 0 {name=lVSS sig_type=std_logic lab=0}
C {devices/isource.sym} -260 200 2 0 {name=IA value=0.3m}
C {devices/lab_pin.sym} -260 170 0 0 {name=lIAm sig_type=std_logic lab=CA}
C {devices/gnd.sym} -260 230 0 0 {name=lIAp lab=0}
C {devices/isource.sym} -140 200 2 0 {name=IB value=0.3m}
C {devices/lab_pin.sym} -140 170 0 0 {name=lIBm sig_type=std_logic lab=CB}
C {devices/gnd.sym} -140 230 0 0 {name=lIBp lab=0}
C {devices/vcvs.sym} 140 200 0 0 {name=EA value=1}
C {devices/lab_pin.sym} 140 170 0 1 {name=lEAp sig_type=std_logic lab=BA}
C {devices/gnd.sym} 140 230 0 0 {name=lEAm lab=0}
C {devices/lab_pin.sym} 100 180 0 0 {name=lEAcp sig_type=std_logic lab=CA}
C {devices/gnd.sym} 100 220 0 0 {name=lEAcm lab=0}
C {devices/vcvs.sym} 300 200 0 0 {name=EB value=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=lEBp sig_type=std_logic lab=BB}
C {devices/gnd.sym} 300 230 0 0 {name=lEBm lab=0}
C {devices/lab_pin.sym} 260 180 0 0 {name=lEBcp sig_type=std_logic lab=CB}
C {devices/gnd.sym} 260 220 0 0 {name=lEBcm lab=0}
C {devices/code_shown.sym} 400 -200 0 0 {name=measure only_toplevel=false value=".control
op
let vbe_a_mv = 1000 * v(BA)
let offset_mv = 1000 * (v(BA) - v(BB))
echo vbe_a_mv = $&vbe_a_mv
echo offset_mv = $&offset_mv
.endc"}
