v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Capacitor matching of test_cap_array: 1 V AC at 1 MHz on A1 and B1, current out of A2 and B2 (plate to plate only); ratio_error_pct = 100 (CA/CB - 1)} -300 -300 0 0 0.3 0.3 {}
C {test_cap_array.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=lA1_-100_-40 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -100 -20 0 0 {name=lA2_-100_-20 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 100 -40 0 1 {name=lB1_100_-40 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 100 -20 0 1 {name=lB2_100_-20 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 0 90 0 0 {name=l0_0_90 sig_type=std_logic lab=0}
C {devices/vsource.sym} -260 200 0 0 {name=VA value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -260 170 0 0 {name=lVAp sig_type=std_logic lab=A1}
C {devices/gnd.sym} -260 230 0 0 {name=lVAm lab=0}
C {devices/vsource.sym} -140 200 0 0 {name=VB value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -140 170 0 0 {name=lVBp sig_type=std_logic lab=B1}
C {devices/gnd.sym} -140 230 0 0 {name=lVBm lab=0}
C {devices/vsource.sym} -20 200 0 0 {name=VA2 value=0 savecurrent=false}
C {devices/lab_pin.sym} -20 170 0 0 {name=lVA2p sig_type=std_logic lab=A2}
C {devices/gnd.sym} -20 230 0 0 {name=lVA2m lab=0}
C {devices/vsource.sym} 100 200 0 0 {name=VB2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 170 0 0 {name=lVB2p sig_type=std_logic lab=B2}
C {devices/gnd.sym} 100 230 0 0 {name=lVB2m lab=0}
C {devices/code_shown.sym} 250 -200 0 0 {name=measure only_toplevel=false value=".control
ac lin 1 1e6 1e6
let ca = abs(i(VA2)) / (2 * pi * 1e6)
let cb = abs(i(VB2)) / (2 * pi * 1e6)
let ca_pf = ca * 1e12
let cb_pf = cb * 1e12
let ratio_error_pct = 100 * (ca / cb - 1)
echo ca_pf = $&ca_pf
echo cb_pf = $&cb_pf
echo ratio_error_pct = $&ratio_error_pct
.endc"}
