v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {VGA bench: LO 0.4 Vppd from 50 ohm per side into rccr, two vga cells with opposite control, each output on the input of an npn13G2 follower driving 0.55 pF} -700 -700 0 0 0.3 0.3 {}
C {rccr.sym} -300 -300 0 0 {name=xr}
C {devices/lab_pin.sym} -400 -360 0 1 {name=l1 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} -400 -340 0 1 {name=l2 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} -400 -300 0 1 {name=l3 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -200 -360 0 0 {name=l4 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} -200 -340 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l6 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} -200 -260 0 0 {name=l7 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -300 -190 0 0 {name=l8 sig_type=std_logic lab=0}
C {vga.sym} 100 -400 0 0 {name=xvi}
C {devices/lab_pin.sym} 0 -440 0 1 {name=l9 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l10 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 0 -380 0 1 {name=l11 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} 0 -360 0 1 {name=l12 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l13 sig_type=std_logic lab=iref_i}
C {devices/lab_pin.sym} 200 -440 0 0 {name=l14 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 200 -420 0 0 {name=l15 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -290 0 0 {name=l17 sig_type=std_logic lab=0}
C {vga.sym} 100 -100 0 0 {name=xvq}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l18 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l19 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l20 sig_type=std_logic lab=vcpq}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l21 sig_type=std_logic lab=vcnq}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l22 sig_type=std_logic lab=iref_q}
C {devices/lab_pin.sym} 200 -140 0 0 {name=l23 sig_type=std_logic lab=QOP}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l24 sig_type=std_logic lab=QON}
C {devices/lab_pin.sym} 100 -210 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 10 0 0 {name=l26 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=XFIOP1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l28 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 420 30 0 1 {name=l29 sig_type=std_logic lab=fiop}
C {devices/lab_pin.sym} 420 0 0 1 {name=l30 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=XFIOP2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l32 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 500 30 0 1 {name=l33 sig_type=std_logic lab=fiop}
C {devices/lab_pin.sym} 500 0 0 1 {name=l34 sig_type=std_logic lab=0}
C {devices/res.sym} 560 100 0 0 {name=RFIOP value=2.1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 560 70 0 0 {name=l35 sig_type=std_logic lab=fiop}
C {devices/lab_pin.sym} 560 130 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/capa.sym} 620 100 0 0 {name=CFIOP value=0.55p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 sig_type=std_logic lab=fiop}
C {devices/lab_pin.sym} 620 130 0 0 {name=l38 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=XFION1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 0 0 0 {name=l40 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 720 30 0 1 {name=l41 sig_type=std_logic lab=fion}
C {devices/lab_pin.sym} 720 0 0 1 {name=l42 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=XFION2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l44 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 800 30 0 1 {name=l45 sig_type=std_logic lab=fion}
C {devices/lab_pin.sym} 800 0 0 1 {name=l46 sig_type=std_logic lab=0}
C {devices/res.sym} 860 100 0 0 {name=RFION value=2.1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 860 70 0 0 {name=l47 sig_type=std_logic lab=fion}
C {devices/lab_pin.sym} 860 130 0 0 {name=l48 sig_type=std_logic lab=0}
C {devices/capa.sym} 920 100 0 0 {name=CFION value=0.55p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 920 70 0 0 {name=l49 sig_type=std_logic lab=fion}
C {devices/lab_pin.sym} 920 130 0 0 {name=l50 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=XFQOP1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l52 sig_type=std_logic lab=QOP}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l53 sig_type=std_logic lab=fqop}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l54 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 1080 0 0 0 {name=XFQOP2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l56 sig_type=std_logic lab=QOP}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l57 sig_type=std_logic lab=fqop}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l58 sig_type=std_logic lab=0}
C {devices/res.sym} 1160 100 0 0 {name=RFQOP value=2.1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1160 70 0 0 {name=l59 sig_type=std_logic lab=fqop}
C {devices/lab_pin.sym} 1160 130 0 0 {name=l60 sig_type=std_logic lab=0}
C {devices/capa.sym} 1220 100 0 0 {name=CFQOP value=0.55p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l61 sig_type=std_logic lab=fqop}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l62 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=XFQON1
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l64 sig_type=std_logic lab=QON}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l65 sig_type=std_logic lab=fqon}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l66 sig_type=std_logic lab=0}
C {sg13g2_pr/npn13G2.sym} 1380 0 0 0 {name=XFQON2
model=npn13G2
spiceprefix=X
Nx=2
}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l68 sig_type=std_logic lab=QON}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l69 sig_type=std_logic lab=fqon}
C {devices/lab_pin.sym} 1400 0 0 1 {name=l70 sig_type=std_logic lab=0}
C {devices/res.sym} 1460 100 0 0 {name=RFQON value=2.1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1460 70 0 0 {name=l71 sig_type=std_logic lab=fqon}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l72 sig_type=std_logic lab=0}
C {devices/capa.sym} 1520 100 0 0 {name=CFQON value=0.55p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l73 sig_type=std_logic lab=fqon}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 200 0 0 {name=VDD value="dc \{vdd\}"}
C {devices/lab_pin.sym} -700 170 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 230 0 0 {name=l76 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=VVB value="1.4"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l77 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -600 230 0 0 {name=l78 sig_type=std_logic lab=0}
C {devices/res.sym} -500 100 0 0 {name=RSP value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -500 70 0 0 {name=l79 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} -500 130 0 0 {name=l80 sig_type=std_logic lab=sp}
C {devices/vsource.sym} -500 200 0 0 {name=VLP value="dc 0 ac 0.1 0"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l81 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -500 230 0 0 {name=l82 sig_type=std_logic lab=0}
C {devices/res.sym} -400 100 0 0 {name=RSN value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l83 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} -400 130 0 0 {name=l84 sig_type=std_logic lab=sn}
C {devices/vsource.sym} -400 200 0 0 {name=VLN value="dc 0 ac 0.1 180"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l85 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -400 230 0 0 {name=l86 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=VCPI value="-0.45"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l87 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} -300 230 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} -200 200 0 0 {name=VCNI value="-0.45"}
C {devices/lab_pin.sym} -200 170 0 0 {name=l89 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} -200 230 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} -100 200 0 0 {name=VCPQ value="-0.45"}
C {devices/lab_pin.sym} -100 170 0 0 {name=l91 sig_type=std_logic lab=vcpq}
C {devices/lab_pin.sym} -100 230 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 0 200 0 0 {name=VCNQ value="-0.45"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l93 sig_type=std_logic lab=vcnq}
C {devices/lab_pin.sym} 0 230 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/isource.sym} 100 200 0 0 {name=IRI value=0.18m}
C {devices/lab_pin.sym} 100 170 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 230 0 0 {name=l96 sig_type=std_logic lab=iref_i}
C {devices/isource.sym} 200 200 0 0 {name=IRQ value=0.18m}
C {devices/lab_pin.sym} 200 170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 230 0 0 {name=l98 sig_type=std_logic lab=iref_q}
C {devices/code_shown.sym} -700 400 0 0 {name=MEASURE only_toplevel=true
value="* Starting guesses near the operating point, so that no junction starts at VB or VDD forward biased
.nodeset v(ip)=1.4 v(in)=1.4 v(qp)=1.4 v(qn)=1.4
.nodeset v(iop)=2.3 v(ion)=2.3 v(qop)=2.3 v(qon)=2.3
.nodeset v(fiop)=1.45 v(fion)=1.45 v(fqop)=1.45 v(fqon)=1.45
.nodeset v(xvi.ca)=1.2 v(xvi.cb)=1.2 v(xvq.ca)=1.2 v(xvq.cb)=1.2
.nodeset v(xvi.ea)=0.55 v(xvi.eb)=0.55 v(xvq.ea)=0.55 v(xvq.eb)=0.55
.nodeset v(xvi.tail)=0.5 v(xvq.tail)=0.5 v(iref_i)=1.0 v(iref_q)=1.0
.control
* Vectors made before the first analysis live in the const plot and stay visible in every later one
let worst = 0
let vce_max_v = 0
let network_centre = 0
let input_shift_deg = 0
let reached = 1
let miss = 0
let steps = 0
let gain_db = 0
let vc = 0
let vp = 0
let vn = 0
let used = 0
let ratio_plus = 0
let ratio_minus = 0
let slope = 0

* Centre: phase at 1, 2 and 3 GHz, gain, network phase and every VCE
let vc = 0
let vp = -0.45 + vc / 2
let vn = -0.45 - vc / 2
alter vcpi dc = $&vp
alter vcni dc = $&vn
alter vcpq dc = $&vn
alter vcnq dc = $&vp
ac lin 3 1e9 3e9
let lead = 180 / pi * ph((v(qop) - v(qon)) / (v(iop) - v(ion)))
let error = abs(lead - 90)
let error = error - (error gt 180) * (2 * error - 360)
let here = vecmax(error)
let worst = worst + (here - worst) * (here gt worst)
let hi = (v(iop) - v(ion)) / (v(ip) - v(in))
let hq = (v(qop) - v(qon)) / (v(qp) - v(qn))
let gain_db = 10 * log10(mag(hi[2]) * mag(hq[2]))
let network = 180 / pi * ph((v(qp) - v(qn)) / (v(ip) - v(in)))
let network_centre = network[2]
echo centre: I/Q lead $&lead deg at 1, 2, 3 GHz
op
let vce = 0 * vector(12)
let vce[0] = v(xvi.ca) - v(xvi.ea)
let vce[1] = v(xvi.cb) - v(xvi.eb)
let vce[2] = v(ion) - v(xvi.ca)
let vce[3] = v(vdd) - v(xvi.ca)
let vce[4] = v(iop) - v(xvi.cb)
let vce[5] = v(vdd) - v(xvi.cb)
let vce[6] = v(xvq.ca) - v(xvq.ea)
let vce[7] = v(xvq.cb) - v(xvq.eb)
let vce[8] = v(qon) - v(xvq.ca)
let vce[9] = v(vdd) - v(xvq.ca)
let vce[10] = v(qop) - v(xvq.cb)
let vce[11] = v(vdd) - v(xvq.cb)
let here = vecmax(vce)
let vce_max_v = vce_max_v + (here - vce_max_v) * (here gt vce_max_v)
echo centre: VCE $&vce V

* Ratio slope from +-1 mV at 2 GHz
let vc = 0.001
let vp = -0.45 + vc / 2
let vn = -0.45 - vc / 2
alter vcpi dc = $&vp
alter vcni dc = $&vn
alter vcpq dc = $&vn
alter vcnq dc = $&vp
ac lin 1 2e9 2e9
let ratio_plus = 20 * log10(mag((v(iop) - v(ion)) / (v(ip) - v(in))) / mag((v(qop) - v(qon)) / (v(qp) - v(qn))))
let vc = -0.001
let vp = -0.45 + vc / 2
let vn = -0.45 - vc / 2
alter vcpi dc = $&vp
alter vcni dc = $&vn
alter vcpq dc = $&vn
alter vcnq dc = $&vp
ac lin 1 2e9 2e9
let ratio_minus = 20 * log10(mag((v(iop) - v(ion)) / (v(ip) - v(in))) / mag((v(qop) - v(qon)) / (v(qp) - v(qn))))
let slope = (ratio_plus - ratio_minus) / 0.002

* +-8 dB (phase) and +-12 dB (VCE, network phase), found by Newton steps on the centre slope
* until the ratio at 2 GHz is within 0.01 dB; a setting never reached voids the figures taken there
foreach target 8 -8 12 -12
  let vc = $target / slope
  let miss = 1
  let steps = 0
  while abs(miss) gt 0.01 & steps lt 20 & abs(vc) lt 0.2
    let vp = -0.45 + vc / 2
    let vn = -0.45 - vc / 2
    alter vcpi dc = $&vp
    alter vcni dc = $&vn
    alter vcpq dc = $&vn
    alter vcnq dc = $&vp
    ac lin 3 1e9 3e9
    let ratio = 20 * log10(mag((v(iop) - v(ion)) / (v(ip) - v(in))) / mag((v(qop) - v(qon)) / (v(qp) - v(qn))))
    let used = vc
    let miss = $target - ratio[1]
    let vc = vc + miss / slope
    let steps = steps + 1
  end
  if abs(miss) gt 0.01
    let reached = 0
    echo $target dB not reached: ratio $&ratio dB at 1, 2, 3 GHz, control $&used V
  end
  echo $target dB: ratio $&ratio dB at 1, 2, 3 GHz, control $&used V
  if abs($target) lt 10
    let lead = 180 / pi * ph((v(qop) - v(qon)) / (v(iop) - v(ion)))
    let error = abs(lead - 90)
    let error = error - (error gt 180) * (2 * error - 360)
    let here = vecmax(error)
    let worst = worst + (here - worst) * (here gt worst)
    echo $target dB: I/Q lead $&lead deg at 1, 2, 3 GHz
  else
    let network = 180 / pi * ph((v(qp) - v(qn)) / (v(ip) - v(in)))
    let shift = abs(network[2] - network_centre)
    let input_shift_deg = input_shift_deg + (shift - input_shift_deg) * (shift gt input_shift_deg)
    op
    let vce = 0 * vector(12)
    let vce[0] = v(xvi.ca) - v(xvi.ea)
    let vce[1] = v(xvi.cb) - v(xvi.eb)
    let vce[2] = v(ion) - v(xvi.ca)
    let vce[3] = v(vdd) - v(xvi.ca)
    let vce[4] = v(iop) - v(xvi.cb)
    let vce[5] = v(vdd) - v(xvi.cb)
    let vce[6] = v(xvq.ca) - v(xvq.ea)
    let vce[7] = v(xvq.cb) - v(xvq.eb)
    let vce[8] = v(qon) - v(xvq.ca)
    let vce[9] = v(vdd) - v(xvq.ca)
    let vce[10] = v(qop) - v(xvq.cb)
    let vce[11] = v(vdd) - v(xvq.cb)
    let here = vecmax(vce)
    let vce_max_v = vce_max_v + (here - vce_max_v) * (here gt vce_max_v)
    echo $target dB: VCE $&vce V
  end
end

let phase_error_deg = worst
let ratio_slope_db_mv = slope / 1000
echo gain_db = $&gain_db
echo ratio_slope_db_mv = $&ratio_slope_db_mv
if reached
  echo phase_error_deg = $&phase_error_deg
  echo vce_max_v = $&vce_max_v
  echo input_shift_deg = $&input_shift_deg
end
rusage all
.endc
"}
