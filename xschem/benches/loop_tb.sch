v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Loop bench: bias, loop and two vga cells, the detector outputs stood in by bench sources; offset with DETQ following vint - vref, range and slew with vint at the clamps} -700 -800 0 0 0.3 0.3 {}
C {bias.sym} -400 -300 0 0 {name=xb}
C {devices/lab_pin.sym} -300 -420 0 0 {name=l1 sig_type=std_logic lab=iref_i}
C {devices/lab_pin.sym} -300 -400 0 0 {name=l2 sig_type=std_logic lab=iref_q}
C {devices/lab_pin.sym} -300 -380 0 0 {name=l3 sig_type=std_logic lab=lb1}
C {devices/lab_pin.sym} -300 -360 0 0 {name=l4 sig_type=std_logic lab=lb2}
C {devices/lab_pin.sym} -300 -340 0 0 {name=l5 sig_type=std_logic lab=lb3}
C {devices/lab_pin.sym} -300 -320 0 0 {name=l6 sig_type=std_logic lab=lb4}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l7 sig_type=std_logic lab=ld1}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l8 sig_type=std_logic lab=ld2}
C {devices/lab_pin.sym} -300 -260 0 0 {name=l9 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} -300 -240 0 0 {name=l10 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l11 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} -300 -200 0 0 {name=l12 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} -400 -460 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l14 sig_type=std_logic lab=0}
C {loop.sym} 0 -300 0 0 {name=xl}
C {devices/lab_pin.sym} -100 -340 0 1 {name=l15 sig_type=std_logic lab=deti}
C {devices/lab_pin.sym} -100 -320 0 1 {name=l16 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} -100 -280 0 1 {name=l17 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} -100 -260 0 1 {name=l18 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l19 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l20 sig_type=std_logic lab=vctlp}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l21 sig_type=std_logic lab=vctln}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l22 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} 100 -260 0 0 {name=l23 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 -410 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l25 sig_type=std_logic lab=0}
C {vga.sym} 400 -400 0 0 {name=xvi}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l26 sig_type=std_logic lab=ipi}
C {devices/lab_pin.sym} 300 -420 0 1 {name=l27 sig_type=std_logic lab=ini}
C {devices/lab_pin.sym} 300 -380 0 1 {name=l28 sig_type=std_logic lab=vctlp}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l29 sig_type=std_logic lab=vctln}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l30 sig_type=std_logic lab=iref_i}
C {devices/lab_pin.sym} 500 -440 0 0 {name=l31 sig_type=std_logic lab=iop}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l32 sig_type=std_logic lab=ion}
C {devices/lab_pin.sym} 400 -510 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l34 sig_type=std_logic lab=0}
C {vga.sym} 400 -100 0 0 {name=xvq}
C {devices/lab_pin.sym} 300 -140 0 1 {name=l35 sig_type=std_logic lab=ipq}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l36 sig_type=std_logic lab=inq}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l37 sig_type=std_logic lab=vctln}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l38 sig_type=std_logic lab=vctlp}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l39 sig_type=std_logic lab=iref_q}
C {devices/lab_pin.sym} 500 -140 0 0 {name=l40 sig_type=std_logic lab=qop}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l41 sig_type=std_logic lab=qon}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 10 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 200 0 0 {name=VDD value="dc \{vdd\}"}
C {devices/lab_pin.sym} -700 170 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 230 0 0 {name=l45 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=VIPI value="dc 0 ac 0.5 0"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l46 sig_type=std_logic lab=ipi}
C {devices/lab_pin.sym} -600 230 0 0 {name=l47 sig_type=std_logic lab=vb}
C {devices/vsource.sym} -500 200 0 0 {name=VINI value="dc 0 ac 0.5 180"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l48 sig_type=std_logic lab=ini}
C {devices/lab_pin.sym} -500 230 0 0 {name=l49 sig_type=std_logic lab=vb}
C {devices/vsource.sym} -400 200 0 0 {name=VIPQ value="dc 0 ac 0.5 0"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l50 sig_type=std_logic lab=ipq}
C {devices/lab_pin.sym} -400 230 0 0 {name=l51 sig_type=std_logic lab=vb}
C {devices/vsource.sym} -300 200 0 0 {name=VINQ value="dc 0 ac 0.5 180"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l52 sig_type=std_logic lab=inq}
C {devices/lab_pin.sym} -300 230 0 0 {name=l53 sig_type=std_logic lab=vb}
C {devices/vsource.sym} -200 200 0 0 {name=VDI value="dc \{det\} pulse(\{det\} \{det\} 20n 1n 1n 10u 20u)"}
C {devices/lab_pin.sym} -200 170 0 0 {name=l54 sig_type=std_logic lab=deti}
C {devices/lab_pin.sym} -200 230 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 200 0 0 {name=VDQ value="dc \{det\}"}
C {devices/lab_pin.sym} -100 170 0 0 {name=l56 sig_type=std_logic lab=detq}
C {devices/lab_pin.sym} -100 230 0 0 {name=l57 sig_type=std_logic lab=dq}
C {devices/capa.sym} 100 200 0 0 {name=CIOP value=50f}
C {devices/lab_pin.sym} 100 170 0 0 {name=l58 sig_type=std_logic lab=iop}
C {devices/lab_pin.sym} 100 230 0 0 {name=l59 sig_type=std_logic lab=0}
C {devices/capa.sym} 160 200 0 0 {name=CION value=50f}
C {devices/lab_pin.sym} 160 170 0 0 {name=l60 sig_type=std_logic lab=ion}
C {devices/lab_pin.sym} 160 230 0 0 {name=l61 sig_type=std_logic lab=0}
C {devices/capa.sym} 220 200 0 0 {name=CQOP value=50f}
C {devices/lab_pin.sym} 220 170 0 0 {name=l62 sig_type=std_logic lab=qop}
C {devices/lab_pin.sym} 220 230 0 0 {name=l63 sig_type=std_logic lab=0}
C {devices/capa.sym} 280 200 0 0 {name=CQON value=50f}
C {devices/lab_pin.sym} 280 170 0 0 {name=l64 sig_type=std_logic lab=qon}
C {devices/lab_pin.sym} 280 230 0 0 {name=l65 sig_type=std_logic lab=0}
C {devices/vsource.sym} 400 200 0 0 {name=VL1 value=0.85}
C {devices/lab_pin.sym} 400 170 0 0 {name=l66 sig_type=std_logic lab=lb1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l67 sig_type=std_logic lab=0}
C {devices/vsource.sym} 460 200 0 0 {name=VL2 value=0.85}
C {devices/lab_pin.sym} 460 170 0 0 {name=l68 sig_type=std_logic lab=lb2}
C {devices/lab_pin.sym} 460 230 0 0 {name=l69 sig_type=std_logic lab=0}
C {devices/vsource.sym} 520 200 0 0 {name=VL3 value=0.85}
C {devices/lab_pin.sym} 520 170 0 0 {name=l70 sig_type=std_logic lab=lb3}
C {devices/lab_pin.sym} 520 230 0 0 {name=l71 sig_type=std_logic lab=0}
C {devices/vsource.sym} 580 200 0 0 {name=VL4 value=0.85}
C {devices/lab_pin.sym} 580 170 0 0 {name=l72 sig_type=std_logic lab=lb4}
C {devices/lab_pin.sym} 580 230 0 0 {name=l73 sig_type=std_logic lab=0}
C {devices/vsource.sym} 640 200 0 0 {name=VL5 value=0.85}
C {devices/lab_pin.sym} 640 170 0 0 {name=l74 sig_type=std_logic lab=ld1}
C {devices/lab_pin.sym} 640 230 0 0 {name=l75 sig_type=std_logic lab=0}
C {devices/vsource.sym} 700 200 0 0 {name=VL6 value=0.85}
C {devices/lab_pin.sym} 700 170 0 0 {name=l76 sig_type=std_logic lab=ld2}
C {devices/lab_pin.sym} 700 230 0 0 {name=l77 sig_type=std_logic lab=0}
C {devices/vcvs.sym} 0 200 0 0 {name=EDQ value=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l78 sig_type=std_logic lab=dq}
C {devices/lab_pin.sym} 0 230 0 0 {name=l79 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -40 180 0 1 {name=l80 sig_type=std_logic lab=vint}
C {devices/lab_pin.sym} -40 220 0 1 {name=l81 sig_type=std_logic lab=vref}
C {devices/code_shown.sym} -700 400 0 0 {name=MEASURE only_toplevel=true
value="* vint is an integrator node behind about 110 kohm of comparator, and the sign-off's 1 Gohm shunt
* and gmin of 1e-10 on every node there would leak tens of nA into it (several mV of offset), so
* this bench runs with a 1 Tohm shunt and the default gmin
.option rshunt=1e12 gmin=1e-12
.param det=0.85
.param full=1
.csparam full=\{full\}
.csparam det=\{det\}
.control
* Vectors made before the first analysis live in the const plot and stay visible in every later one
let offset_signed_mv = 0
let offset_mv = 0
let vctl_cm_v = 0
let ratio_high_db = 0
let ratio_low_db = 0
let range_db = 0
let slew_v_us = 0
let clamp_high_mv = 0
let clamp_low_mv = 0
let low = det - 0.3
let high = det + 0.3
let last = 0
let x_start = 0
let x_end = 0

* Offset: DETQ follows vint - vref, which closes the loop through the comparator
op
let offset_signed_mv = 1e3 * (v(deti) - v(detq))
let offset_mv = abs(offset_signed_mv)
let vctl_cm_v = v(vdd) - (v(vctlp) + v(vctln)) / 2
print offset_signed_mv offset_mv vctl_cm_v

if full gt 0.5
  alter @edq[gain] = 0

* Range: DETI 0.3 V above DETQ drives vint to its high clamp, where I is turned down
  alter vdq dc = $&low
  ac lin 3 1e9 3e9
  let ratio = db((v(iop) - v(ion)) / (v(qop) - v(qon)))
  let ratio_high_db = vecmax(ratio)
  alter vdq dc = $&high
  ac lin 3 1e9 3e9
  let ratio = db((v(iop) - v(ion)) / (v(qop) - v(qon)))
  let ratio_low_db = vecmin(ratio)
  let range_db = ratio_low_db + (-ratio_high_db - ratio_low_db) * (-ratio_high_db lt ratio_low_db)
  print ratio_high_db ratio_low_db range_db

* Slew: DETI steps from 0.3 V under DETQ to 0.3 V over it, so vint runs from the low clamp to the high one
  alter vdq dc = $&det
  alter @vdi[pulse] = [ $&low $&high 20n 1n 1n 10u 20u ]
  tran 5n 4u 0 10n
  let x = v(vint) - v(vref)
  let last = length(x) - 1
  let x_start = x[0]
  let x_end = x[$&last]
  let clamp_low_mv = 1e3 * x_start
  let clamp_high_mv = 1e3 * x_end
  print clamp_low_mv clamp_high_mv

* The slew is only read on a run from below vref to above it, between a quarter and three quarters of the way
  if x_start lt 0 & x_end gt 0
    let quarter = x_start + 0.25 * (x_end - x_start)
    let three_quarters = x_start + 0.75 * (x_end - x_start)
    meas tran t_quarter when x = $&quarter rise=1
    meas tran t_three_quarters when x = $&three_quarters rise=1
    let slew_v_us = 0.5 * (x_end - x_start) / (t_three_quarters - t_quarter) / 1e6
    print slew_v_us
  else
    echo vint did not cross vref in the step
  end
end
.endc
"}
