v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Current ratio of test_mos_mirror: 100 uA into the diode, the output drain held at the diode's voltage; ratio_error_pct = 100 (Iout / (4 Iref) - 1)} -300 -300 0 0 0.3 0.3 {}
C {test_mos_mirror.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 -40 0 0 {name=lIREF sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 100 -40 0 1 {name=lIOUT sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 0 90 0 0 {name=lVSS sig_type=std_logic lab=0}
C {devices/isource.sym} -260 200 0 0 {name=IBIAS value=100u}
C {devices/gnd.sym} -260 170 2 0 {name=lIBIASp lab=0}
C {devices/lab_pin.sym} -260 230 0 0 {name=lIBIASm sig_type=std_logic lab=nref}
C {devices/vsource.sym} -140 200 0 0 {name=VREF value=0 savecurrent=false}
C {devices/lab_pin.sym} -140 170 0 0 {name=lVREFp sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} -140 230 0 0 {name=lVREFm sig_type=std_logic lab=IREF}
C {devices/vcvs.sym} -20 200 0 0 {name=EOUT value=1}
C {devices/lab_pin.sym} -20 170 0 0 {name=lEOUTp sig_type=std_logic lab=nout}
C {devices/gnd.sym} -20 230 0 0 {name=lEOUTm lab=0}
C {devices/lab_pin.sym} -60 180 0 0 {name=lEOUTcp sig_type=std_logic lab=IREF}
C {devices/gnd.sym} -60 220 0 0 {name=lEOUTcm lab=0}
C {devices/vsource.sym} 100 200 0 0 {name=VOUT value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 170 0 0 {name=lVOUTp sig_type=std_logic lab=nout}
C {devices/lab_pin.sym} 100 230 0 0 {name=lVOUTm sig_type=std_logic lab=IOUT}
C {devices/code_shown.sym} 250 -200 0 0 {name=measure only_toplevel=false value=".control
op
let ref_current = i(VREF)
let out_current = i(VOUT)
let diode_voltage = v(IREF)
let iref_ua = ref_current * 1e6
let iout_ua = out_current * 1e6
let ratio_error_pct = 100 * (out_current / (4 * ref_current) - 1)
echo iref_ua = $&iref_ua
echo iout_ua = $&iout_ua
echo vdiode_v = $&diode_voltage
echo ratio_error_pct = $&ratio_error_pct
.endc"}
