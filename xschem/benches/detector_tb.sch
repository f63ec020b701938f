v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
T {Detector bench: the detector cell fed at the pin level with I and Q tones in quadrature, whose amplitude ratio the bench sets, at the smallest and largest output level, with 20 fF of comparator input on each output} -700 -600 0 0 0.3 0.3 {}
C {detector.sym} 900 -250 0 0 {name=xd}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l1 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l3 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l4 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 800 -210 0 1 {name=l5 sig_type=std_logic lab=idi}
C {devices/lab_pin.sym} 800 -190 0 1 {name=l6 sig_type=std_logic lab=idq}
C {devices/lab_pin.sym} 1000 -290 0 0 {name=l7 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 1000 -270 0 0 {name=l8 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -140 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} -700 200 0 0 {name=VDD value="dc \{vdd\}"}
C {devices/lab_pin.sym} -700 170 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 230 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -600 200 0 0 {name=VIP value="dc \{vcm\} sin(\{vcm\} 0.0625 3e9 83.333p 0 0)"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l13 sig_type=std_logic lab=IP}
C {devices/lab_pin.sym} -600 230 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=VIN value="dc \{vcm\} sin(\{vcm\} -0.0625 3e9 83.333p 0 0)"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l15 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -500 230 0 0 {name=l16 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=VQP value="dc \{vcm\} sin(\{vcm\} 0.0625 3e9 0 0 0)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l17 sig_type=std_logic lab=QP}
C {devices/lab_pin.sym} -400 230 0 0 {name=l18 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=VQN value="dc \{vcm\} sin(\{vcm\} -0.0625 3e9 0 0 0)"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l19 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} -300 230 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/isource.sym} -200 200 0 0 {name=IDI value=0.1m}
C {devices/lab_pin.sym} -200 170 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -200 230 0 0 {name=l22 sig_type=std_logic lab=idi}
C {devices/isource.sym} -100 200 0 0 {name=IDQ value=0.1m}
C {devices/lab_pin.sym} -100 170 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 230 0 0 {name=l24 sig_type=std_logic lab=idq}
C {devices/capa.sym} 0 200 0 0 {name=CDI value=20f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 sig_type=std_logic lab=DETI}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 sig_type=std_logic lab=0}
C {devices/capa.sym} 100 200 0 0 {name=CDQ value=20f footprint=1206 device=capacitor m=1}
C {devices/lab_pin.sym} 100 170 0 0 {name=l27 sig_type=std_logic lab=DETQ}
C {devices/lab_pin.sym} 100 230 0 0 {name=l28 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -700 400 0 0 {name=MEASURE only_toplevel=true
value="* Without these the operating point needs gmin or source stepping, 10 to 20 times slower
.nodeset v(idi)=0.85 v(idq)=0.85 v(xd.ti)=0.4 v(xd.tq)=0.4 v(xd.vbd)=2.0 v(deti)=0.62 v(detq)=0.62
.nodeset v(xd.eip)=0.56 v(xd.ein)=0.56 v(xd.eqp)=0.56 v(xd.eqn)=0.56
.nodeset v(xd.cip)=2.01 v(xd.cin)=2.01 v(xd.cqp)=2.01 v(xd.cqn)=2.01
.nodeset v(xd.dip)=1.34 v(xd.din)=1.34 v(xd.dqp)=1.34 v(xd.dqn)=1.34
* Pin level: the followers' emitters sit about 1.02 V below VDD
.param vcm=\{vdd - 1.02\}
* Smallest and largest differential output levels, Vpp: the outbuf bench's largest swing is
* 1.04 Vpp (fast_cold), and 1.1 Vpp keeps a margin
.param small=0.25
.param large=1.1
* Every level and frequency (1), or the 3 GHz small-level pair only, for the Monte Carlo row (0)
.param full=1
.csparam full=\{full\}
.csparam small=\{small\}
.csparam large=\{large\}
.csparam vcm=\{vcm\}
.control
* Vectors made before the first analysis stay visible in every later one
let slope_mv_db = 1e6
let offset_db = 0
let ripple_mv = 0
let idd_ma = 0
let level = 0
let freq = 0
let ratio = 0
let ai = 0
let aq = 0
let tstep = 0
let delay = 0
let plus = 0
let minus = 0
let here = 0
let cases = 0
let full_scale = 0
let preamp_gain = 0
let preamp_use_pct = 0

* I x RL of the preamp: the two loads' drops at the operating point
op
let idd_ma = -1e3 * i(vdd)
let full_scale = 2 * v(vdd) - v(xd.cip) - v(xd.cin)

* DETI - DETQ at I/Q ratios of +-0.5 dB around balance, averaged over the last 4 ns of a 20 ns run;
* case 1 is 3 GHz at the smallest level, then 1 GHz small, 3 GHz large, 1 GHz large.
* Q leads by 90 degrees with both tones starting at a zero crossing (I a quarter period later):
* a tone that starts at its peak kicks its clamp node, which takes over 40 ns to recover.
foreach case 1 2 3 4
  if $case eq 1 | full gt 0.5
    let level = small + (large - small) * ($case gt 2)
    let freq = 3e9 - 2e9 * ($case eq 2 | $case eq 4)
    let tstep = 1 / freq / 32
    foreach sign 1 -1
      let ratio = 0.5 * $sign
      let ai = level / 4 * 10 ^ (ratio / 40)
      let aq = level / 4 * 10 ^ (-ratio / 40)
      let delay = 0.25 / freq
      alter @vip[sin] = [ $&vcm $&ai $&freq $&delay 0 0 ]
      alter @vin[sin] = [ $&vcm -$&ai $&freq $&delay 0 0 ]
      alter @vqp[sin] = [ $&vcm $&aq $&freq 0 0 0 ]
      alter @vqn[sin] = [ $&vcm -$&aq $&freq 0 0 0 ]
      tran $&tstep 20n 0 $&tstep
      let difference = v(deti) - v(detq)
      meas tran average avg difference from=16n to=20n
      if $sign gt 0
        let plus = average
        let collector = v(xd.cip) - v(xd.cin)
        meas tran collector_pp pp collector from=16n to=20n
        if $case eq 1
          meas tran swing pp difference from=16n to=20n
          let ripple_mv = 1e3 * swing
          let preamp_gain = collector_pp / (level * 10 ^ (0.5 / 40))
        end
        if $case eq 4
          let preamp_use_pct = 100 * collector_pp / 2 / full_scale
        end
      else
        let minus = average
      end
      destroy $curplot
    end
    let here = 1e3 * (plus - minus)
    echo case $case: $&level Vpp at $&freq Hz, DETI - DETQ $&plus V at +0.5 dB, $&minus V at -0.5 dB, slope $&here mV/dB
    let slope_mv_db = slope_mv_db + (here - slope_mv_db) * (here lt slope_mv_db)
    if $case eq 1
      let offset_db = abs(-0.5 - minus / (plus - minus))
    end
    let cases = cases + 1
  end
end

echo cases run: $&cases
echo slope_mv_db = $&slope_mv_db
echo offset_db = $&offset_db
echo ripple_mv = $&ripple_mv
echo idd_ma = $&idd_ma
echo preamp_gain = $&preamp_gain
if full gt 0.5
  echo preamp_use_pct = $&preamp_use_pct
end
rusage all
.endc"}
