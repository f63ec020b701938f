* One VGA at tt, 27 C, with the starting values of sizing/vga.tcl, against the hand model
* Schematic level with the kit's devices and ideal sources; run beside the kit's .spiceinit
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=2.5 vc=0 vb=1.4 drop=0.45

VDD vdd 0 {vdd}
VINP inp 0 dc {vb} ac 0.5
VINN inn 0 dc {vb} ac 0.5 180
VCP vctl_p 0 {vdd - drop + vc / 2}
VCN vctl_n 0 {vdd - drop - vc / 2}

* Input pair, two instances a side, and Re
XQ1 cl inp el 0 npn13G2 Nx=1
XQ2 cl inp el 0 npn13G2 Nx=1
XQ3 cr inn er 0 npn13G2 Nx=1
XQ4 cr inn er 0 npn13G2 Nx=1
XRE1 el tail 0 rppd w=2e-6 l=0.89e-6 b=0
XRE2 er tail 0 rppd w=2e-6 l=0.89e-6 b=0

* Tail sink, four units against one reference unit
IREF vdd nbias 0.18m
XMR nbias nbias 0 0 sg13_hv_nmos w=40u l=2u ng=8
VTAIL tail sink 0
XMT1 sink nbias 0 0 sg13_hv_nmos w=40u l=2u ng=8
XMT2 sink nbias 0 0 sg13_hv_nmos w=40u l=2u ng=8
XMT3 sink nbias 0 0 sg13_hv_nmos w=40u l=2u ng=8
XMT4 sink nbias 0 0 sg13_hv_nmos w=40u l=2u ng=8

* Steering quad: output devices on vctl_p, dump devices on vctl_n
XQ5 outp vctl_p cl 0 npn13G2 Nx=1
XQ6 outp vctl_p cl 0 npn13G2 Nx=1
XQ7 vdd vctl_n cl 0 npn13G2 Nx=1
XQ8 vdd vctl_n cl 0 npn13G2 Nx=1
XQ9 outn vctl_p cr 0 npn13G2 Nx=1
XQ10 outn vctl_p cr 0 npn13G2 Nx=1
XQ11 vdd vctl_n cr 0 npn13G2 Nx=1
XQ12 vdd vctl_n cr 0 npn13G2 Nx=1

* Loads, and the follower's base and wiring
XRL1 vdd outp 0 rppd w=2e-6 l=9.015e-6 b=0
XRL2 vdd outn 0 rppd w=2e-6 l=9.015e-6 b=0
CLP outp 0 20f
CLN outn 0 20f

.control
set num_threads=1

* Stack at each supply, at the centre and at the model's +-12 dB control for 27 C
foreach supply 2.375 2.5 2.625
  foreach control -43.8 0 43.8
    alterparam vdd = $supply
    alterparam vc = {$control * 1e-3}
    reset
    op
    let tail_ma = i(vtail) * 1e3
    let tail_v = v(tail)
    let vce_in = v(cl) - v(el)
    let vce_out = v(outp) - v(cl)
    let vce_dump = v(vdd) - v(cl)
    let drop = v(vdd) - v(outp)
    echo "op $supply $control tail_ma $&tail_ma tail_v $&tail_v vce_in $&vce_in vce_out $&vce_out vce_dump $&vce_dump drop $&drop"
  end
end

* Differential gain at 2.5 V: 10 MHz and 3 GHz
alterparam vdd = 2.5
foreach control -43.8 -0.5 0 0.5 43.8
  alterparam vc = {$control * 1e-3}
  reset
  ac lin 1 10e6 10e6
  let gain_lf_db = db(v(outp) - v(outn))
  set gain_lf = "$&gain_lf_db"
  ac lin 1 3e9 3e9
  let gain_db = db(v(outp) - v(outn))
  echo "ac $control gain_lf_db $gain_lf gain_db $&gain_db"
end
.endc
.end
