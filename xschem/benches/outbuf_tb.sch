v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Output buffer bench: LO 0.4 Vppd from 50 ohm per side into rccr, two vga cells with bench-set controls, two outbuf cells driving 0.5 pF plus 50 fF on each pin, and the detector's inputs at the pins} -700 -800 0 0 0.3 0.3 {}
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
C {outbuf.sym} 500 -400 0 0 {name=xbi}
C {devices/lab_pin.sym} 400 -440 0 1 {name=l27 sig_type=std_logic lab=IOP}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l28 sig_type=std_logic lab=ION}
C {devices/lab_pin.sym} 400 -380 0 1 {name=l29 sig_type=std_logic lab=ibip}
C {devices/lab_pin.sym} 400 -360 0 1 {name=l30 sig_type=std_logic lab=ibin}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l31 sig_type=std_logic lab=OIP}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l32 sig_type=std_logic lab=OIN}
C {devices/lab_pin.sym} 500 -490 0 0 {name=l33 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 500 -310 0 0 {name=l34 sig_type=std_logic lab=0}
C {outbuf.sym} 500 -100 0 0 {name=xbq}
C {devices/lab_pin.sym} 400 -140 0 1 {name=l35 sig_type=std_logic lab=QOP}
C {devices/lab_pin.sym} 400 -120 0 1 {name=l36 sig_type=std_logic lab=QON}
C {devices/lab_pin.sym} 400 -80 0 1 {name=l37 sig_type=std_logic lab=ibqp}
C {devices/lab_pin.sym} 400 -60 0 1 {name=l38 sig_type=std_logic lab=ibqn}
C {devices/lab_pin.sym} 600 -140 0 0 {name=l39 sig_type=std_logic lab=OQP}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l40 sig_type=std_logic lab=OQN}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l41 sig_type=std_logic lab=vddb}
C {devices/lab_pin.sym} 500 -10 0 0 {name=l42 sig_type=std_logic lab=0}
C {detector.sym} 900 -250 0 0 {name=xd}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l43 sig_type=std_logic lab=OIP}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l44 sig_type=std_logic lab=OIN}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l45 sig_type=std_logic lab=OQP}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l46 sig_type=std_logic lab=OQN}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l47 sig_type=std_logic lab=idi}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l48 sig_type=std_logic lab=idq}
C {devices/lab_pin.sym} 1000 -290 0 0 {name=l49 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l50 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l52 sig_type=std_logic lab=0}
C {devices/capa.sym} 1200 0 0 0 {name=CLOIP value=0.5p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l53 sig_type=std_logic lab=OIP}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l54 sig_type=std_logic lab=0}
C {devices/capa.sym} 1260 0 0 0 {name=CWOIP value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l55 sig_type=std_logic lab=OIP}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l56 sig_type=std_logic lab=0}
C {devices/capa.sym} 1350 0 0 0 {name=CLOIN value=0.5p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1350 -30 0 0 {name=l57 sig_type=std_logic lab=OIN}
C {devices/lab_pin.sym} 1350 30 0 0 {name=l58 sig_type=std_logic lab=0}
C {devices/capa.sym} 1410 0 0 0 {name=CWOIN value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1410 -30 0 0 {name=l59 sig_type=std_logic lab=OIN}
C {devices/lab_pin.sym} 1410 30 0 0 {name=l60 sig_type=std_logic lab=0}
C {devices/capa.sym} 1500 0 0 0 {name=CLOQP value=0.5p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l61 sig_type=std_logic lab=OQP}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l62 sig_type=std_logic lab=0}
C {devices/capa.sym} 1560 0 0 0 {name=CWOQP value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l63 sig_type=std_logic lab=OQP}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l64 sig_type=std_logic lab=0}
C {devices/capa.sym} 1650 0 0 0 {name=CLOQN value=0.5p footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1650 -30 0 0 {name=l65 sig_type=std_logic lab=OQN}
C {devices/lab_pin.sym} 1650 30 0 0 {name=l66 sig_type=std_logic lab=0}
C {devices/capa.sym} 1710 0 0 0 {name=CWOQN value=50f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 1710 -30 0 0 {name=l67 sig_type=std_logic lab=OQN}
C {devices/lab_pin.sym} 1710 30 0 0 {name=l68 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 200 0 0 {name=VDD value="dc \{vdd\} sin(\{vdd\} 0 10e6)"}
C {devices/lab_pin.sym} -700 170 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 230 0 0 {name=l70 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 350 0 0 {name=VIDB value=0}
C {devices/lab_pin.sym} -700 320 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 380 0 0 {name=l72 sig_type=std_logic lab=vddb}
C {devices/vsource.sym} -600 200 0 0 {name=VVB value="1.4"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l73 sig_type=std_logic lab=VB}
C {devices/lab_pin.sym} -600 230 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/res.sym} -500 100 0 0 {name=RSP value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -500 70 0 0 {name=l75 sig_type=std_logic lab=LOP}
C {devices/lab_pin.sym} -500 130 0 0 {name=l76 sig_type=std_logic lab=sp}
C {devices/vsource.sym} -500 200 0 0 {name=VLP value="dc 0 ac 0.1 0 sin(0 0.1 3e9)"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l77 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} -500 230 0 0 {name=l78 sig_type=std_logic lab=0}
C {devices/res.sym} -400 100 0 0 {name=RSN value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -400 70 0 0 {name=l79 sig_type=std_logic lab=LON}
C {devices/lab_pin.sym} -400 130 0 0 {name=l80 sig_type=std_logic lab=sn}
C {devices/vsource.sym} -400 200 0 0 {name=VLN value="dc 0 ac 0.1 180 sin(0 -0.1 3e9)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l81 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} -400 230 0 0 {name=l82 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=VCPI value="-0.45"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l83 sig_type=std_logic lab=vcpi}
C {devices/lab_pin.sym} -300 230 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} -200 200 0 0 {name=VCNI value="-0.45"}
C {devices/lab_pin.sym} -200 170 0 0 {name=l85 sig_type=std_logic lab=vcni}
C {devices/lab_pin.sym} -200 230 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} -100 200 0 0 {name=VCPQ value="-0.45"}
C {devices/lab_pin.sym} -100 170 0 0 {name=l87 sig_type=std_logic lab=vcpq}
C {devices/lab_pin.sym} -100 230 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/vsource.sym} 0 200 0 0 {name=VCNQ value="-0.45"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l89 sig_type=std_logic lab=vcnq}
C {devices/lab_pin.sym} 0 230 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/isource.sym} 100 200 0 0 {name=IRI value=0.18m}
C {devices/lab_pin.sym} 100 170 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 230 0 0 {name=l92 sig_type=std_logic lab=iref_i}
C {devices/isource.sym} 200 200 0 0 {name=IRQ value=0.18m}
C {devices/lab_pin.sym} 200 170 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 200 230 0 0 {name=l94 sig_type=std_logic lab=iref_q}
C {devices/isource.sym} 300 200 0 0 {name=IBIP value=\{ibuf\}}
C {devices/lab_pin.sym} 300 170 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 230 0 0 {name=l96 sig_type=std_logic lab=ibip}
C {devices/isource.sym} 400 200 0 0 {name=IBIN value=\{ibuf\}}
C {devices/lab_pin.sym} 400 170 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 230 0 0 {name=l98 sig_type=std_logic lab=ibin}
C {devices/isource.sym} 500 200 0 0 {name=IBQP value=\{ibuf\}}
C {devices/lab_pin.sym} 500 170 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 230 0 0 {name=l100 sig_type=std_logic lab=ibqp}
C {devices/isource.sym} 600 200 0 0 {name=IBQN value=\{ibuf\}}
C {devices/lab_pin.sym} 600 170 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 230 0 0 {name=l102 sig_type=std_logic lab=ibqn}
C {devices/isource.sym} 700 200 0 0 {name=IDI value=0.1m}
C {devices/lab_pin.sym} 700 170 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 230 0 0 {name=l104 sig_type=std_logic lab=idi}
C {devices/isource.sym} 800 200 0 0 {name=IDQ value=0.1m}
C {devices/lab_pin.sym} 800 170 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 230 0 0 {name=l106 sig_type=std_logic lab=idq}
C {devices/code_shown.sym} -700 400 0 0 {name=MEASURE only_toplevel=true
value="* Starting guesses near the operating point, so that no junction starts at VB or VDD forward biased
.nodeset v(ip)=1.4 v(in)=1.4 v(qp)=1.4 v(qn)=1.4
.nodeset v(iop)=2.25 v(ion)=2.25 v(qop)=2.25 v(qon)=2.25
.nodeset v(oip)=1.35 v(oin)=1.35 v(oqp)=1.35 v(oqn)=1.35
.nodeset v(xvi.ca)=1.2 v(xvi.cb)=1.2 v(xvq.ca)=1.2 v(xvq.cb)=1.2
.nodeset v(xvi.ea)=0.55 v(xvi.eb)=0.55 v(xvq.ea)=0.55 v(xvq.eb)=0.55
.nodeset v(xvi.tail)=0.5 v(xvq.tail)=0.5 v(iref_i)=1.0 v(iref_q)=1.0
* Without these on the detector's nodes the operating point fails at tt, rc_high_fast and rc_low_slow
.nodeset v(idi)=0.85 v(idq)=0.85 v(xd.ti)=0.4 v(xd.tq)=0.4 v(xd.vbd)=2.0 v(deti)=0.62 v(detq)=0.62
.nodeset v(xd.eip)=0.56 v(xd.ein)=0.56 v(xd.eqp)=0.56 v(xd.eqn)=0.56
.nodeset v(xd.cip)=2.01 v(xd.cin)=2.01 v(xd.cqp)=2.01 v(xd.cqn)=2.01
.nodeset v(xd.dip)=1.34 v(xd.din)=1.34 v(xd.dqp)=1.34 v(xd.dqn)=1.34
* Sink reference current of each follower
.param ibuf=0.175m
* Transients on (1) or AC and operating points only (0), for the Monte Carlo rows
.param large_signal=1
.csparam large_signal=\{large_signal\}
* Device currents for the followers' emitter current, read by the post script from the 3 GHz runs
.options savecurrents
.save all
.control
* Vectors made before the first analysis live in the const plot and stay visible in every later one
let worst = 0
let vce_max_v = 0
let swing_mvpp = 1e3
let swing_balanced_mvpp = 1e3
let swing_max_mvpp = 0
let swing_3ghz_mvpp = 0
let psrr_10mhz_db = 0
let idd_ma = 0
let reached = 1
let miss = 0
let steps = 0
let vc = 0
let vp = 0
let vn = 0
let used = 0
let gain = 0
let vdd_dc = 0
let settings = vector(8)
let chain0 = vector(3)
let pins0 = vector(3)
let chain_slope = 0 * vector(3)
let pin_slope = 0 * vector(3)
let k = 0
let freq = 0
let period = 0
let written = 0
let smaller = 0
let larger = 0
let target = 0
let index = 0
let tstep = 0
let tstop = 0
let ratio = 0
let ppi = 0
let ppq = 0
let largest = 0

* Centre: every follower VCE and the supply current
op
let vdd_dc = v(vdd)
let idd_ma = 1e3 * (abs(i(vidb)) + 4 * @ibip[dc])
let vce = 0 * vector(4)
let vce[0] = v(xbi.cp) - v(oip)
let vce[1] = v(xbi.cn) - v(oin)
let vce[2] = v(xbq.cp) - v(oqp)
let vce[3] = v(xbq.cn) - v(oqn)
let vce_max_v = vecmax(vce)
echo centre: follower VCE $&vce V

* Gain ratio of the whole chain and amplitude ratio at the pins, 1, 2 and 3 GHz, at the centre
* and +-1 mV of control; their slopes start the searches below. Phase at the pins at the centre.
alter vcpi dc = -0.45
alter vcni dc = -0.45
alter vcpq dc = -0.45
alter vcnq dc = -0.45
ac lin 3 1e9 3e9
let r = 20 * log10(mag((v(oip) - v(oin)) / (v(ip) - v(in))) / mag((v(oqp) - v(oqn)) / (v(qp) - v(qn))))
let p = 20 * log10(mag(v(oip) - v(oin)) / mag(v(oqp) - v(oqn)))
foreach point 0 1 2
  let chain0[$point] = r[$point]
  let pins0[$point] = p[$point]
end
let lead = 180 / pi * ph((v(oqp) - v(oqn)) / (v(oip) - v(oin)))
let error = abs(lead - 90)
let error = error - (error gt 180) * (2 * error - 360)
let worst = vecmax(error)
echo setting 0: I/Q lead at the pins $&lead deg at 1, 2, 3 GHz
foreach sign 1 -1
  let vc = 0.001 * $sign
  let vp = -0.45 + vc / 2
  let vn = -0.45 - vc / 2
  alter vcpi dc = $&vp
  alter vcni dc = $&vn
  alter vcpq dc = $&vn
  alter vcnq dc = $&vp
  ac lin 3 1e9 3e9
  let r = 20 * log10(mag((v(oip) - v(oin)) / (v(ip) - v(in))) / mag((v(oqp) - v(oqn)) / (v(qp) - v(qn))))
  let p = 20 * log10(mag(v(oip) - v(oin)) / mag(v(oqp) - v(oqn)))
  foreach point 0 1 2
    let chain_slope[$point] = chain_slope[$point] + $sign * (r[$point] - chain0[$point]) / 0.002
    let pin_slope[$point] = pin_slope[$point] + $sign * (p[$point] - pins0[$point]) / 0.002
  end
end
echo chain ratio slope $&chain_slope dB/V at 1, 2, 3 GHz

* Control settings, found by Newton steps from the centre's slope until within 0.01 dB:
* 0 centre; 1, 2 +-8 dB and 3, 4 +-12 dB of chain gain ratio at 2 GHz;
* 5, 6, 7 equal output amplitudes at 1, 2 and 3 GHz, where the loop would settle.
* The phase at the pins is read at 1, 2 and 3 GHz from the last step of settings 1 and 2.
* Small-signal runs need only the centre and +-8 dB.
let settings[0] = 0
foreach index 1 2 3 4 5 6 7
 if $index lt 3 | large_signal gt 0.5
  if $index lt 5
    let target = 8 * ($index eq 1) - 8 * ($index eq 2) + 12 * ($index eq 3) - 12 * ($index eq 4)
    let k = 1
    let gain = chain_slope[1]
    let vc = (target - chain0[1]) / gain
  else
    let target = 0
    let k = $index - 5
    let gain = pin_slope[k]
    let vc = (target - pins0[k]) / gain
  end
  let freq = 1e9 * (k + 1)
  let miss = 1
  let steps = 0
  while abs(miss) gt 0.01 & steps lt 20 & abs(vc) lt 0.3
    let vp = -0.45 + vc / 2
    let vn = -0.45 - vc / 2
    alter vcpi dc = $&vp
    alter vcni dc = $&vn
    alter vcpq dc = $&vn
    alter vcnq dc = $&vp
    ac lin 3 1e9 3e9
    if $index lt 5
      let r = 20 * log10(mag((v(oip) - v(oin)) / (v(ip) - v(in))) / mag((v(oqp) - v(oqn)) / (v(qp) - v(qn))))
    else
      let r = 20 * log10(mag(v(oip) - v(oin)) / mag(v(oqp) - v(oqn)))
    end
    let ratio = r[k]
    let used = vc
    let miss = target - ratio
    let vc = vc + miss / gain
    let steps = steps + 1
  end
  if abs(miss) gt 0.01
    let reached = 0
    echo setting $index not reached: ratio $&ratio dB, control $&used V
  end
  let settings[$index] = used
  echo setting $index: target $&target dB at $&freq Hz, control $&used V after $&steps steps
  if $index lt 3
    let lead = 180 / pi * ph((v(oqp) - v(oqn)) / (v(oip) - v(oin)))
    let error = abs(lead - 90)
    let error = error - (error gt 180) * (2 * error - 360)
    let here = vecmax(error)
    let worst = worst + (here - worst) * (here gt worst)
    echo setting $index: I/Q lead at the pins $&lead deg at 1, 2, 3 GHz
  end
 end
end

if large_signal gt 0.5
* Follower VCE at +-12 dB
  foreach index 3 4
    let vc = settings[$index]
    let vp = -0.45 + vc / 2
    let vn = -0.45 - vc / 2
    alter vcpi dc = $&vp
    alter vcni dc = $&vn
    alter vcpq dc = $&vn
    alter vcnq dc = $&vp
    op
    let vce = 0 * vector(4)
    let vce[0] = v(xbi.cp) - v(oip)
    let vce[1] = v(xbi.cn) - v(oin)
    let vce[2] = v(xbq.cp) - v(oqp)
    let vce[3] = v(xbq.cn) - v(oqn)
    let here = vecmax(vce)
    let vce_max_v = vce_max_v + (here - vce_max_v) * (here gt vce_max_v)
    echo setting $index: follower VCE $&vce V
  end

* Swing: smaller differential peak-to-peak of I and Q over two LO periods after 4 ns, at 1, 2 and
* 3 GHz, with the control at the centre, +-8 dB and the balance of that frequency; the largest swing
* is taken at 1 GHz with the control at +-12 dB. The 3 GHz runs give the largest swing there,
* which sets the followers' load current, and keep every device current for the post script.
  set filetype = ascii
  foreach run 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let freq = 1e9 * (1 + floor(($run - 1) / 4))
    let index = $run - 1 - 4 * floor(($run - 1) / 4)
    let index = index + (index eq 3) * (1 + freq / 1e9)
    if $run gt 12
      let freq = 1e9
      let index = $run - 10
    end
    let period = 1 / freq
    let vc = settings[index]
    let vp = -0.45 + vc / 2
    let vn = -0.45 - vc / 2
    alter vcpi dc = $&vp
    alter vcni dc = $&vn
    alter vcpq dc = $&vn
    alter vcnq dc = $&vp
    alter @vlp[sin] = [ 0 0.1 $&freq ]
    alter @vln[sin] = [ 0 -0.1 $&freq ]
    let tstep = period / 32
    let tstop = 4e-9 + 2 * period
    tran $&tstep $&tstop 4e-9 $&tstep
    let ppi = 1e3 * (vecmax(v(oip) - v(oin)) - vecmin(v(oip) - v(oin)))
    let ppq = 1e3 * (vecmax(v(oqp) - v(oqn)) - vecmin(v(oqp) - v(oqn)))
    let smaller = ppi + (ppq - ppi) * (ppq lt ppi)
    let larger = ppi + (ppq - ppi) * (ppq gt ppi)
    echo run $run: $&freq Hz, setting $&index, swing I $&ppi Q $&ppq mVpp
    if $run gt 12
      let swing_max_mvpp = swing_max_mvpp + (larger - swing_max_mvpp) * (larger gt swing_max_mvpp)
    else
      if index gt 4.5
        let swing_balanced_mvpp = swing_balanced_mvpp + (smaller - swing_balanced_mvpp) * (smaller lt swing_balanced_mvpp)
      else
        let swing_mvpp = swing_mvpp + (smaller - swing_mvpp) * (smaller lt swing_mvpp)
      end
    end
    if freq gt 2.5e9
      let swing_3ghz_mvpp = swing_3ghz_mvpp + (larger - swing_3ghz_mvpp) * (larger gt swing_3ghz_mvpp)
      write follower_$run
      let written = written + 1
    end
    destroy $curplot
  end
  echo follower currents written: $&written files

* PSRR: 10 mV at 10 MHz on VDD with a 3 GHz LO at its balance. Two runs, without the ripple
* and with it, linearised at 40 points per LO period over half a ripple period after 4 ns; their
* difference holds only what the ripple caused, so start-up and the slow drift of the envelope
* cancel. Baseband and both LO sidebands of each differential output, by correlation over the
* half period, in which 10 MHz sine and cosine are orthogonal and the sidebands 20 MHz apart are.
* The carrier is printed from the run without ripple.
  let vc = settings[7]
  let vp = -0.45 + vc / 2
  let vn = -0.45 - vc / 2
  alter vcpi dc = $&vp
  alter vcni dc = $&vn
  alter vcpq dc = $&vn
  alter vcnq dc = $&vp
  alter @vlp[sin] = [ 0 0.1 3e9 ]
  alter @vln[sin] = [ 0 -0.1 3e9 ]
  save v(oip) v(oin) v(oqp) v(oqn)
  let tstep = 1 / 3e9 / 40
  foreach ripple 0 0.01
    alter @vdd[sin] = [ $&vdd_dc $ripple 10e6 ]
    tran $&tstep 54n 4n $&tstep
    linearize v(oip) v(oin) v(oqp) v(oqn)
    if $ripple lt 0.005
      set quiet = $curplot
    end
  end
  let t = time - 4e-9
  let span = length(t) - 1
  let largest = 0
  foreach fr 10e6 2.99e9 3.01e9 3e9
    let di = v(oip) - v(oin) - (\{$quiet\}.v(oip) - \{$quiet\}.v(oin))
    let dq = v(oqp) - v(oqn) - (\{$quiet\}.v(oqp) - \{$quiet\}.v(oqn))
    if $fr eq 3e9
      let di = \{$quiet\}.v(oip) - \{$quiet\}.v(oin)
      let dq = \{$quiet\}.v(oqp) - \{$quiet\}.v(oqn)
    end
    let w = 2 * pi * $fr
    let ci = 2 * mean(di[0,span-1] * cos(w * t[0,span-1]))
    let si = 2 * mean(di[0,span-1] * sin(w * t[0,span-1]))
    let cq = 2 * mean(dq[0,span-1] * cos(w * t[0,span-1]))
    let sq = 2 * mean(dq[0,span-1] * sin(w * t[0,span-1]))
    let ai = sqrt(ci * ci + si * si)
    let aq = sqrt(cq * cq + sq * sq)
    echo psrr: at $fr Hz, I $&ai V, Q $&aq V
    if $fr lt 3e9
      let largest = largest + (ai - largest) * (ai gt largest)
      let largest = largest + (aq - largest) * (aq gt largest)
    end
  end
  let psrr_10mhz_db = 20 * log10(0.01 / largest)
  echo psrr_10mhz_db = $&psrr_10mhz_db
  echo swing_mvpp = $&swing_mvpp
  echo swing_balanced_mvpp = $&swing_balanced_mvpp
  echo swing_max_mvpp = $&swing_max_mvpp
  echo swing_3ghz_mvpp = $&swing_3ghz_mvpp
else
  echo follower currents written: 0 files
end

let phase_error_deg = worst
echo idd_ma = $&idd_ma
if reached
  echo phase_error_deg = $&phase_error_deg
  if large_signal gt 0.5
    echo vce_max_v = $&vce_max_v
  end
end
rusage all
.endc
"}
