v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Bias bench: VDD from 0 V in 1 us and in 1 ms from the zero-current state, the block references into sg13_hv_nmos diodes} -700 -800 0 0 0.3 0.3 {}
C {bias.sym} 0 -300 0 0 {name=xb}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l1 sig_type=std_logic lab=ivgai}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l2 sig_type=std_logic lab=ivgaq}
C {devices/lab_pin.sym} 100 -380 0 0 {name=l3 sig_type=std_logic lab=ibip}
C {devices/lab_pin.sym} 100 -360 0 0 {name=l4 sig_type=std_logic lab=ibin}
C {devices/lab_pin.sym} 100 -340 0 0 {name=l5 sig_type=std_logic lab=ibqp}
C {devices/lab_pin.sym} 100 -320 0 0 {name=l6 sig_type=std_logic lab=ibqn}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l7 sig_type=std_logic lab=idi}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l8 sig_type=std_logic lab=idq}
C {devices/lab_pin.sym} 100 -260 0 0 {name=l9 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l10 sig_type=std_logic lab=isink}
C {devices/lab_pin.sym} 100 -220 0 0 {name=l11 sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 100 -200 0 0 {name=l12 sig_type=std_logic lab=ready}
C {devices/lab_pin.sym} 0 -460 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 100 0 0 {name=VM1 value=0}
C {devices/lab_pin.sym} -600 70 0 0 {name=l15 sig_type=std_logic lab=ivgai}
C {devices/lab_pin.sym} -600 130 0 0 {name=l16 sig_type=std_logic lab=ivgai_d}
C {sg13g2_pr/sg13_hv_nmos.sym} -620 200 0 0 {name=MD1
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -600 170 0 0 {name=l17 sig_type=std_logic lab=ivgai_d}
C {devices/lab_pin.sym} -640 200 0 1 {name=l18 sig_type=std_logic lab=ivgai_d}
C {devices/lab_pin.sym} -600 230 0 0 {name=l19 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -600 200 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/vsource.sym} -470 100 0 0 {name=VM2 value=0}
C {devices/lab_pin.sym} -470 70 0 0 {name=l21 sig_type=std_logic lab=ivgaq}
C {devices/lab_pin.sym} -470 130 0 0 {name=l22 sig_type=std_logic lab=ivgaq_d}
C {sg13g2_pr/sg13_hv_nmos.sym} -490 200 0 0 {name=MD2
l=1u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -470 170 0 0 {name=l23 sig_type=std_logic lab=ivgaq_d}
C {devices/lab_pin.sym} -510 200 0 1 {name=l24 sig_type=std_logic lab=ivgaq_d}
C {devices/lab_pin.sym} -470 230 0 0 {name=l25 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -470 200 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/vsource.sym} -340 100 0 0 {name=VM3 value=0}
C {devices/lab_pin.sym} -340 70 0 0 {name=l27 sig_type=std_logic lab=ibip}
C {devices/lab_pin.sym} -340 130 0 0 {name=l28 sig_type=std_logic lab=ibip_d}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 200 0 0 {name=MD3
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -340 170 0 0 {name=l29 sig_type=std_logic lab=ibip_d}
C {devices/lab_pin.sym} -380 200 0 1 {name=l30 sig_type=std_logic lab=ibip_d}
C {devices/lab_pin.sym} -340 230 0 0 {name=l31 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -340 200 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/vsource.sym} -210 100 0 0 {name=VM4 value=0}
C {devices/lab_pin.sym} -210 70 0 0 {name=l33 sig_type=std_logic lab=ibin}
C {devices/lab_pin.sym} -210 130 0 0 {name=l34 sig_type=std_logic lab=ibin_d}
C {sg13g2_pr/sg13_hv_nmos.sym} -230 200 0 0 {name=MD4
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -210 170 0 0 {name=l35 sig_type=std_logic lab=ibin_d}
C {devices/lab_pin.sym} -250 200 0 1 {name=l36 sig_type=std_logic lab=ibin_d}
C {devices/lab_pin.sym} -210 230 0 0 {name=l37 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -210 200 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/vsource.sym} -80 100 0 0 {name=VM5 value=0}
C {devices/lab_pin.sym} -80 70 0 0 {name=l39 sig_type=std_logic lab=ibqp}
C {devices/lab_pin.sym} -80 130 0 0 {name=l40 sig_type=std_logic lab=ibqp_d}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 200 0 0 {name=MD5
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -80 170 0 0 {name=l41 sig_type=std_logic lab=ibqp_d}
C {devices/lab_pin.sym} -120 200 0 1 {name=l42 sig_type=std_logic lab=ibqp_d}
C {devices/lab_pin.sym} -80 230 0 0 {name=l43 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} -80 200 0 0 {name=l44 sig_type=std_logic lab=0}
C {devices/vsource.sym} 50 100 0 0 {name=VM6 value=0}
C {devices/lab_pin.sym} 50 70 0 0 {name=l45 sig_type=std_logic lab=ibqn}
C {devices/lab_pin.sym} 50 130 0 0 {name=l46 sig_type=std_logic lab=ibqn_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 30 200 0 0 {name=MD6
l=0.45u
w=12u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 50 170 0 0 {name=l47 sig_type=std_logic lab=ibqn_d}
C {devices/lab_pin.sym} 10 200 0 1 {name=l48 sig_type=std_logic lab=ibqn_d}
C {devices/lab_pin.sym} 50 230 0 0 {name=l49 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 50 200 0 0 {name=l50 sig_type=std_logic lab=0}
C {devices/vsource.sym} 180 100 0 0 {name=VM7 value=0}
C {devices/lab_pin.sym} 180 70 0 0 {name=l51 sig_type=std_logic lab=idi}
C {devices/lab_pin.sym} 180 130 0 0 {name=l52 sig_type=std_logic lab=idi_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 200 0 0 {name=MD7
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 170 0 0 {name=l53 sig_type=std_logic lab=idi_d}
C {devices/lab_pin.sym} 140 200 0 1 {name=l54 sig_type=std_logic lab=idi_d}
C {devices/lab_pin.sym} 180 230 0 0 {name=l55 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l56 sig_type=std_logic lab=0}
C {devices/vsource.sym} 310 100 0 0 {name=VM8 value=0}
C {devices/lab_pin.sym} 310 70 0 0 {name=l57 sig_type=std_logic lab=idq}
C {devices/lab_pin.sym} 310 130 0 0 {name=l58 sig_type=std_logic lab=idq_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 290 200 0 0 {name=MD8
l=1u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 310 170 0 0 {name=l59 sig_type=std_logic lab=idq_d}
C {devices/lab_pin.sym} 270 200 0 1 {name=l60 sig_type=std_logic lab=idq_d}
C {devices/lab_pin.sym} 310 230 0 0 {name=l61 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 310 200 0 0 {name=l62 sig_type=std_logic lab=0}
C {devices/vsource.sym} 440 100 0 0 {name=VM9 value=0}
C {devices/lab_pin.sym} 440 70 0 0 {name=l63 sig_type=std_logic lab=iptat}
C {devices/lab_pin.sym} 440 130 0 0 {name=l64 sig_type=std_logic lab=iptat_d}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 200 0 0 {name=MD9
l=2u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 170 0 0 {name=l65 sig_type=std_logic lab=iptat_d}
C {devices/lab_pin.sym} 400 200 0 1 {name=l66 sig_type=std_logic lab=iptat_d}
C {devices/lab_pin.sym} 440 230 0 0 {name=l67 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 440 200 0 0 {name=l68 sig_type=std_logic lab=0}
C {devices/res.sym} 600 100 0 0 {name=RSINK value=11.25k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 130 0 0 {name=l70 sig_type=std_logic lab=isink}
C {devices/vsource.sym} 700 100 0 0 {name=VDD value="dc \{vdd\} pwl(0 0 1u \{vdd\} 1 \{vdd\})"}
C {devices/lab_pin.sym} 700 70 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 130 0 0 {name=l72 sig_type=std_logic lab=0}
C {devices/vsource.sym} 800 100 0 0 {name=VTICK value="pulse(0 1 1u 5n 5n 5n 20n)"}
C {devices/lab_pin.sym} 800 70 0 0 {name=l73 sig_type=std_logic lab=tick}
C {devices/lab_pin.sym} 800 130 0 0 {name=l74 sig_type=std_logic lab=0}
C {devices/res.sym} 900 100 0 0 {name=RTICK value=1k footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 900 70 0 0 {name=l75 sig_type=std_logic lab=tick}
C {devices/lab_pin.sym} 900 130 0 0 {name=l76 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -700 400 0 0 {name=MEASURE only_toplevel=true
value="* The slow ramp tests the zero-current state. The configuration's 1 Gohm shunt on every extracted
* node pulls about 2.5 nA from each, some tens of nA from the core's gate in all, which starts
* the core within a 1 ms ramp even without its start-up branch, so this bench runs with a
* 1 Tohm shunt and the default gmin
.option rshunt=1e12 gmin=1e-12
.control
* Vectors made before the first analysis live in the const plot and stay visible in every later one
let iref_ua = 0
let vb_v = 0
let idd_ma = 0
let iref = 0
let ramp = 0
let worst = 0
let started = 1
let here = 0
let last = 0
let settle = 0
let rise = 0
let vdd_final = 0
let tstop = 0
let tmax = 0
let here_us = 0

* Final state
op
let iref = i(vm1)
let iref_ua = 1e6 * iref
let vb_v = v(vb)
let idd_ma = -1e3 * i(vdd)
let vdd_final = v(vdd)
print iref_ua vb_v idd_ma
let started = started * (iref gt 1e-6) * (v(ready) gt 0.5 * v(vdd))

* Power-up from 0 V with every node at zero. VTICK's edges hold the step to 5 ns after the ramp,
* where the start-up time is read.
foreach ramp_s 1e-6 1e-3
  let ramp = $ramp_s
  alter @vdd[pwl] = [ 0 0 $&ramp $&vdd_final 1 $&vdd_final ]
  alter @vtick[pulse] = [ 0 1 $&ramp 5n 5n 5n 20n ]
  let tstop = ramp + 4e-6
  let tmax = ramp / (1000 + 1000 * (ramp gt 1e-4))
  tran 1n $&tstop 0 $&tmax uic
  let outside = abs(i(vm1) - iref) gt 0.05 * iref
  let low = v(ready) lt 0.5 * v(vdd)
  let last = length(outside) - 1
  let started = started * (1 - outside[$&last]) * (1 - low[$&last])
  let settle = vecmax(time * outside)
  let rise = vecmax(time * low)
  let here = settle + (rise - settle) * (rise gt settle) - ramp
  let here = here * (here gt 0)
  let worst = worst + (here - worst) * (here gt worst)
  let here_us = 1e6 * here
  echo ramp $&ramp s: settled $&settle s, ready $&rise s, $&here_us us after the ramp
end

* A run in which the reference never starts prints no figure
let startup_us = 1e6 * worst
if started gt 0.5
  print startup_us
else
  echo the reference did not start
end
.endc
"}
