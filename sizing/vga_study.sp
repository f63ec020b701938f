* One VGA as drawn, at tt and 27 C, in the vga bench's output load, against the hand model
* Schematic level with the kit's devices and ideal sources; run beside the kit's .spiceinit
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.temp 27
.param vdd=2.5 vc=0 vb=1.4 drop=0.45
* Wiring of the extracted vga, lumped as sizing/vga.tcl takes it: 37.4 fF on each output, of which
* 7.2 fF couples the output to its own side's quad emitter, and series resistance in each emitter
* and each load
.param wiring=30.2f coupling=7.2f emitter_wiring=34.4 load_wiring=61.5

VDD vdd 0 {vdd}
VINP inp 0 dc {vb} ac 0.5
VINN inn 0 dc {vb} ac 0.5 180
VCP vctl_p 0 {vdd - drop + vc / 2}
VCN vctl_n 0 {vdd - drop - vc / 2}

* Input pair, two instances a side, and Re of two strips in parallel
XQA1 ca inp ea 0 npn13G2 Nx=1
XQA2 ca inp ea 0 npn13G2 Nx=1
XQB1 cb inn eb 0 npn13G2 Nx=1
XQB2 cb inn eb 0 npn13G2 Nx=1
RWEA ea rea {emitter_wiring}
RWEB eb reb {emitter_wiring}
XREA1 rea tail 0 rppd w=4e-6 l=2.2e-6 b=0
XREA2 rea tail 0 rppd w=4e-6 l=2.2e-6 b=0
XREB1 reb tail 0 rppd w=4e-6 l=2.2e-6 b=0
XREB2 reb tail 0 rppd w=4e-6 l=2.2e-6 b=0

* Tail sink, four units against one reference unit
IREF vdd nbias 0.18m
XMR nbias nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
VTAIL tail sink 0
XMT1 sink nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
XMT2 sink nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
XMT3 sink nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2
XMT4 sink nbias 0 0 sg13_hv_nmos w=20u l=1u ng=2

* Steering quad: output devices on vctl_p, dump devices on vctl_n; the A side feeds outn
XQC1 outn vctl_p ca 0 npn13G2 Nx=1
XQC2 outn vctl_p ca 0 npn13G2 Nx=1
XQD1 vdd vctl_n ca 0 npn13G2 Nx=1
XQD2 vdd vctl_n ca 0 npn13G2 Nx=1
XQE1 outp vctl_p cb 0 npn13G2 Nx=1
XQE2 outp vctl_p cb 0 npn13G2 Nx=1
XQF1 vdd vctl_n cb 0 npn13G2 Nx=1
XQF2 vdd vctl_n cb 0 npn13G2 Nx=1

* Neutralising caps, and the wiring coupling they cancel
XCN1 outp ca cap_cmim w=2e-6 l=2e-6
XCN2 outn cb cap_cmim w=2e-6 l=2e-6
CCP outp cb {coupling}
CCN outn ca {coupling}

* Loads, two strips in series
XRLP1 vdd lp 0 rppd w=2e-6 l=4.5e-6 b=0
XRLP2 lp rlp 0 rppd w=2e-6 l=4.5e-6 b=0
XRLN1 vdd ln 0 rppd w=2e-6 l=4.5e-6 b=0
XRLN2 ln rln 0 rppd w=2e-6 l=4.5e-6 b=0
RWP rlp outp {load_wiring}
RWN rln outn {load_wiring}
CWP outp 0 {wiring}
CWN outn 0 {wiring}

* The bench's follower on each output
XFP1 vdd outp fp 0 npn13G2 Nx=2
XFP2 vdd outp fp 0 npn13G2 Nx=2
RFP fp 0 2.1k
CFP fp 0 0.55p
XFN1 vdd outn fn 0 npn13G2 Nx=2
XFN2 vdd outn fn 0 npn13G2 Nx=2
RFN fn 0 2.1k
CFN fn 0 0.55p

* Without starting guesses the op with the followers fails at 2.625 V and +12 dB
.nodeset v(outp)=2.3 v(outn)=2.3 v(fp)=1.45 v(fn)=1.45 v(ca)=1.2 v(cb)=1.2
.nodeset v(ea)=0.6 v(eb)=0.6 v(tail)=0.55 v(nbias)=1.0

.control
set num_threads=1

* Stack at each supply, at the centre and at the model's +-12 dB control for 27 C
foreach supply 2.375 2.5 2.625
  foreach control -43.7 0 43.7
    alterparam vdd = $supply
    alterparam vc = {$control * 1e-3}
    reset
    op
    let tail_ma = i(vtail) * 1e3
    let tail_v = v(tail)
    let vce_in = v(ca) - v(ea)
    let vce_out = v(outn) - v(ca)
    let vce_dump = v(vdd) - v(ca)
    let drop = v(vdd) - v(outn)
    echo "op $supply $control tail_ma $&tail_ma tail_v $&tail_v vce_in $&vce_in vce_out $&vce_out vce_dump $&vce_dump drop $&drop"
  end
end

* Differential gain at 2.5 V: 10 MHz and 3 GHz
alterparam vdd = 2.5
foreach control -43.7 -0.5 0 0.5 43.7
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
