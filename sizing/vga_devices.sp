* Trial runs of the VGA's devices for sizing/kit.tcl and sizing/vga.tcl: npn13G2 VBE, the tail sink's
* mirror ratio and the input admittance of the vga bench's output follower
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

* The bench's follower on one VGA output, its base at the output's level at 2.5 V and the centre
VF cf 0 2.5
VFB fb 0 dc 2.29 ac 1
XF1 cf fb fe 0 npn13G2 Nx=2
XF2 cf fb fe 0 npn13G2 Nx=2
RF fe 0 2.1k
CF fe 0 0.55p

* From a cold start the current sources pull the emitters to 0 V, and the self-heated op can fail
.nodeset v(e)=0.2 v(e2)=0.2 v(g)=1.0

* One sink unit against its reference unit, both sg13_hv_nmos 20/1 um in 2 fingers
IR 0 g 180u
XMR g g 0 0 sg13_hv_nmos w=20u l=1u ng=2
VD d 0 0.5
XMS d g 0 0 sg13_hv_nmos w=20u l=1u ng=2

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
  ac lin 1 3e9 3e9
  let input_ff = imag(-i(vfb)) / (2 * pi * 3e9) * 1e15
  let input_us = real(-i(vfb)) * 1e6
  echo "follower $celsius $&input_ff $&input_us"
end
.endc
.end
