* Trial runs of the VGA's devices: npn13G2 VBE and the tail sink's mirror ratio, for sizing/kit.tcl
* Run beside the kit's .spiceinit
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt

* One npn13G2 (Nx = 1) fed at its emitter, VCB = 0.2 V
VC c 0 1.2
VB b 0 1.0
XQ c b e 0 npn13G2 Nx=1
IE e 0 dc 100u

* The same without self-heating, as a signal above the thermal pole sees it. With selft = 0 the
* model's thermal node floats and this VBE moves by mV with the other devices in the deck, so the
* thermal resistance is scaled down a millionfold instead.
VC2 c2 0 1.2
VB2 b2 0 1.0
XQ2 c2 b2 e2 0 npn13G2 Nx=1 selft=1e-6
IE2 e2 0 dc 100u

* From a cold start the current sources pull the emitters to 0 V, and the self-heated op can fail
.nodeset v(e)=0.2 v(e2)=0.2 v(g)=1.0

* One sink unit against its reference unit, both sg13_hv_nmos 40/2 um in 8 fingers
IR 0 g 180u
XMR g g 0 0 sg13_hv_nmos w=40u l=2u ng=8
VD d 0 0.5
XMS d g 0 0 sg13_hv_nmos w=40u l=2u ng=8

.control
set num_threads=1
foreach celsius -40 27 125
  option temp = $celsius
  foreach current 20e-6 30e-6 45e-6 70e-6 100e-6 150e-6 220e-6 330e-6 500e-6
    alter ie dc = $current
    alter ie2 dc = $current
    op
    let vbe = v(b) - v(e)
    let isothermal = v(b2) - v(e2)
    let alpha = -i(vc) / $current
    echo "npn $celsius $current $&vbe $&isothermal $&alpha"
  end
  alter ie dc = 100e-6
  alter ie2 dc = 100e-6
  foreach drain 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.7 0.8 1.0
    alter vd dc = $drain
    op
    let ratio = -i(vd) / 180e-6
    echo "sink $celsius $drain $&ratio"
  end
end
.endc
.end
