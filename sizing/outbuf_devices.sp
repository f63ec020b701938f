* Trial runs of the output buffer's sink for sizing/outbuf.tcl: transconductance of the 1:4 mirror's
* sinks and the capacitance at the gate net, one side of the drawn cell
* Run beside the kit's .spiceinit
.lib cornerMOShv.lib mos_tt

* Diode and four sinks, sg13_hv_nmos 12/0.45 um in 4 fingers; the sinks' drains at the outputs' level.
* VG carries the gate net's AC drive and the +-1 mV steps, which lower the sinks' gates.
IR 0 g 175u
XMD g g 0 0 sg13_hv_nmos w=12u l=0.45u ng=4
VG g gs dc 0 ac 1
VD d 0 1.4
XMS1 d gs 0 0 sg13_hv_nmos w=12u l=0.45u ng=4
XMS2 d gs 0 0 sg13_hv_nmos w=12u l=0.45u ng=4
XMS3 d gs 0 0 sg13_hv_nmos w=12u l=0.45u ng=4
XMS4 d gs 0 0 sg13_hv_nmos w=12u l=0.45u ng=4

.control
set num_threads=1
* Made before the first analysis, so that every later plot sees them
let standing = 0
let up = 0
let down = 0
let gm_ms = 0
let gate_ff = 0
foreach celsius -40 27 125
  option temp = $celsius
  op
  let standing = -i(vd)
  alter vg dc = 1e-3
  op
  let up = -i(vd)
  alter vg dc = -1e-3
  op
  let down = -i(vd)
  alter vg dc = 0
  let gm_ms = (down - up) / 2e-3 * 1e3
  ac lin 1 3e9 3e9
  let gate_ff = abs(imag(i(vg))) / (2 * pi * 3e9) * 1e15
  let standing = standing * 1e3
  echo "sink $celsius $&standing $&gm_ms $&gate_ff"
end
.endc
.end
