v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {rccr.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l1 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} -100 -40 0 1 {name=l2 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} -100 0 0 1 {name=l3 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l4 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 20 0 0 {name=l6 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 100 40 0 0 {name=l7 sig_type=std_logic lab=QN}
C {devices/gnd.sym} 0 110 0 0 {name=l8 lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=VLP value="dc 0 ac 0.1 0"}
C {devices/gnd.sym} -500 230 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} -500 170 0 0 {name=l11 sig_type=std_logic lab=SP}
C {devices/res.sym} -500 100 0 0 {name=RSP value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -500 70 0 0 {name=l13 sig_type=std_logic lab=LOP}
N -500 130 -500 170 {}
C {devices/vsource.sym} -340 200 0 0 {name=VLN value="dc 0 ac 0.1 180"}
C {devices/gnd.sym} -340 230 0 0 {name=l16 lab=0}
C {devices/lab_pin.sym} -340 170 0 0 {name=l17 sig_type=std_logic lab=SN}
C {devices/res.sym} -340 100 0 0 {name=RSN value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -340 70 0 0 {name=l19 sig_type=std_logic lab=LON}
N -340 130 -340 170 {}
C {devices/vsource.sym} -180 200 0 0 {name=VVB value=1.0}
C {devices/lab_pin.sym} -180 170 0 0 {name=l22 sig_type=std_logic lab=VB}
C {devices/gnd.sym} -180 230 0 0 {name=l23 lab=0}
C {devices/capa.sym} 200 200 0 0 {name=CLIP value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l25 sig_type=std_logic lab=IP}
C {devices/gnd.sym} 200 230 0 0 {name=l26 lab=0}
C {devices/capa.sym} 320 200 0 0 {name=CLIN value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l28 sig_type=std_logic lab=IN}
C {devices/gnd.sym} 320 230 0 0 {name=l29 lab=0}
C {devices/capa.sym} 440 200 0 0 {name=CLQP value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 440 170 0 0 {name=l31 sig_type=std_logic lab=QP}
C {devices/gnd.sym} 440 230 0 0 {name=l32 lab=0}
C {devices/capa.sym} 560 200 0 0 {name=CLQN value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l34 sig_type=std_logic lab=QN}
C {devices/gnd.sym} 560 230 0 0 {name=l35 lab=0}
C {devices/code_shown.sym} -560 -260 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.lib $::MODELS_NGSPICE/cornerCAP.lib cap_typ
"}
C {devices/code_shown.sym} 250 -300 0 0 {name=MEASURE only_toplevel=true
value=".control
ac lin 3 1e9 3e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let lead = 180 / pi * ph(vq / vi)
let error = abs(lead - 90)
let error = error - (error gt 180) * (2 * error - 360)
let rccr_phase_error_deg = vecmax(error)
print lead
print rccr_phase_error_deg

ac dec 400 0.2e9 20e9
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let balance = mag(vq) / mag(vi)
if vecmin(balance) < 1 and vecmax(balance) > 1
  meas ac fbal when balance = 1
  let rccr_f0_ghz = fbal / 1e9
  print rccr_f0_ghz
else
  echo no balance between 0.2 GHz and 20 GHz
end
rusage all
.endc
"}
T {RC-CR network bench: 0.4 Vppd from 50 ohm per side, 50 fF VGA input on every output} -560 -340 0 0 0.3 0.3 {}
