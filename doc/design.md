# quadgen design

`quadgen` turns a differential LO anywhere from 1 GHz to 3 GHz into I and Q outputs 90 degrees apart, from a 2.5 V supply and about 7 mA (see `supply_current` in `signoff/pending`). The LO is AC coupled onto an RC-CR network, whose two arms are in quadrature at every frequency but equal in amplitude only at f0, which we centre at 2 GHz. Over the band, and with the rppd and cap_cmim corners and temperature moving f0 by roughly 20 percent either way, the bare network can be up to about 8 dB out of balance. Each arm therefore drives a current-steering VGA, and an amplitude loop (matched detectors, a comparator and an integrator) steers the two gains in opposite directions until I and Q are equal. The loop corrects amplitude only, so the phase accuracy rests on the network and on keeping everything after it identical in the I and Q paths, from the VGA input load to the mirrored layout. Emitter followers drive the 0.5 pF pin loads, and every figure is signed off after extraction over six corners and a 40-sample Monte Carlo.

## RC-CR network (`rccr`)

The `rccr` cell contains the LO input coupling and the RC-CR network for both polarities. Each LO pin drives a node X through a coupling capacitor Cc, and a bias resistor Rb holds X at VB. From X a low-pass arm (series R to the I output, shunt C to VB) and a high-pass arm (series C to the Q output, shunt R to VB) give I and Q. When both outputs see the same load, the two arms share one denominator, so Q/I = j omega R C and Q leads I by exactly 90 degrees at every frequency. Phase error comes only from mismatch and from layout asymmetry.

### Values

The hand sizing (`sizing/quadgen_sizing.tcl`) computes the values from the rppd sheet and head resistance and the cap_cmim area and edge capacitance. For f0 = 2.0 GHz it asks for a 9.895 um unit. We draw 9.8 um, because extraction adds about 2 percent of wiring capacitance to the arm caps.

| Element | Drawn as | Value at tt |
|---|---|---|
| Arm R (four arms) | two rppd strips, 4 x 8 um, in parallel | 268 ohm |
| Arm C (four arms) | two cap_cmim units, 9.8 x 9.8 um, in parallel | 291 fF |
| Cc (each side) | two cap_cmim units, 25.8 x 25.8 um, in parallel, bottom plates on LOP/LON | 2.0 pF |
| Rb (each side) | two rppd strips, 1 x 9.5 um, in series | 5.05 kOhm |

The first sizing had two strips in series for each arm R. The kit's rppd model lumps a strip's substrate capacitance at its two heads, so two strips in series have a node in the middle with about 4 fF to ground. On the schematic this made Q lead by an extra 0.38 degrees per GHz, which is 1.14 degrees at 3 GHz and more than twice the 0.5 degree row. With the strips in parallel there is no inner node, and the schematic error falls to 0.03 degrees. We kept the 4 x 8 um strip for its matching, so the arm R is 268 ohm and the arm C four times larger. The lower impedance has a second benefit: a given parasitic asymmetry now costs four times less phase.

Cc and Rb only have to stay out of the way. The network's input impedance per side is about 300 ohm at 1 GHz, and 2 pF adds 80 ohm of reactance there. A larger Cc would gain about 0.8 dB at 1 GHz for twice the area. Rb is 17 times the network impedance, and Rb with Cc puts the high-pass corner at 16 MHz. Neither of them changes the phase, because the ratio Q/I does not depend on how X is driven.

### Layout

The arm caps are the nodes of the network. Each shunt cap's bottom plate is an I output and its top plate is VB. Each series cap's top plate is X and its bottom plate is a Q output. Every strip lands directly on the plates through via arrays. The vias and wires then only add to the arm R, by the same amount for the series and shunt strips, while the cap currents see almost no resistance. This matters because 1 ohm in series with an arm cap costs 0.3 degrees at 3 GHz, and Magic's extraction rules count up to 20 ohm for each Via1 to Via4 cut. An earlier layout that fed the plates through single vias gave 0.06 degrees with capacitance-only extraction, but 2.1 to 3.5 degrees with `parasitics = "rc"`. The cell is therefore signed off with `parasitics = "rc"`.

From the bottom, the cell contains the coupling caps, the Q trunks, the series caps (row F H H F with a dummy ring), the strips (A B C D D C B A with one dummy at each end), the shunt caps (row E G G E with a dummy ring) and the I trunks. The I side is drawn as the mirror image of the Q side about the strips' centre line, apart from the arrays' tie rails. Each output has one Metal3 trunk between VSS shields, the same tap, the same length and the same crossings. I pins are on the left edge and Q pins on the right edge. The strips are common-centroid, and each cap row is centred on the same axis. The shunt and series rows are 56 um apart (centre to centre), so they are not common-centroid with each other. The substrate tap runs along the resistor tie rails.

### Ports

| Pin | Layer | Position (um) | Description |
|---|---|---|---|
| LOP, LON | Metal5 | bottom edge, x = 28.2 and 83.8 | LO input (Cc bottom plates) |
| VB | TopMetal2 | x = 34, y = 116.9 | Bias of X and of the VGA inputs, and the network's AC ground |
| IP, IN | Metal3 | left edge, y = 135.67 and 137.67 | In-phase outputs |
| QP, QN | Metal3 | right edge, y = 34.7 and 32.7 | Quadrature outputs, Q leads I |
| VSS | Metal1 | x = 17.9, y = 80.25 | Substrate, dummies and shields |

The cell is 112 x 138.9 um (15,553 um2). The coupling caps take about a third of that area.

### Bench

`xschem/benches/rccr_tb.sch` drives LOP and LON with 0.4 Vppd from 50 ohm on each side. It holds VB at 1.0 V with an ideal source and loads every output with 50 fF, which stands for the VGA input pair's base capacitance plus its wiring. Equal loads do not change the phase, only the loss. An AC sweep prints `rccr_f0_ghz`, where |IP - IN| equals |QP - QN|. At 1, 2 and 3 GHz the bench takes the phase of (QP - QN)/(IP - IN), wraps its distance from +90 degrees into 0 to 180 degrees, and prints the worst value as `rccr_phase_error_deg`. Swapping I and Q or one output pair reads 180 degrees, and a missing 90 degrees reads 90 degrees. One run costs about 0.25 s of ngspice CPU time.

### Results

All results are from `signoff run signoff/quadgen.toml` on the extracted netlist (RC). The run took 13.5 s of wall time.

| Corner | f0 (GHz) | Phase error (deg) |
|---|---|---|
| tt | 2.003 | 0.049 |
| slow_hot | 1.636 | 0.054 |
| fast_cold | 2.474 | 0.045 |
| rc_high_fast | 1.664 | 0.052 |
| fast_hot_low | 2.415 | 0.048 |
| rc_low_slow | 2.456 | 0.046 |

| Row | Limit | Result |
|---|---|---|
| rccr_phase_error | 0.5 deg | 0.054 deg (slow_hot), met |
| rccr_phase_error_mc | 0.5 deg, 40 samples | 0.134 deg worst (mean 0.068, sd 0.034), met |
| rccr_f0 | stretch | 1.64 to 2.47 GHz |
| drc, lvs, pex | | pass (24 devices, 8 ports; 391 fF and 248 resistors of wiring) |
| faults cmim_spacing, halved_rc_resistor | | caught by drc (MIM.b) and by rccr_phase_error (10.6 deg) |

The differential output at tt is 4.3 dB (I) and 10.4 dB (Q) below the 0.2 V open-circuit drive at 1 GHz. It is 7.2 dB below at 2 GHz for both, and 9.7 dB (I) and 6.2 dB (Q) below at 3 GHz. About 46 fF of wiring on each output node adds to the 50 fF load.

Two effects are not visible to these checks. The kit's model lumps each strip's substrate capacitance at its heads. Along a real strip the capacitance is distributed, which makes the arm resistor look like R (1 + j omega R c / 6), with c its total capacitance to the substrate. Both arm resistors get the same factor, so Q leads by omega R c / 6 more than the extracted netlist shows. With two 4 x 8 um strips per arm (268 ohm, c about 7.6 fF) that is 0.37 degrees at 3 GHz. The study deck `sizing/strip_distributed.sp` compares a 20-segment ladder with the lumped heads and prints 0.122, 0.244 and 0.366 degrees at 1, 2 and 3 GHz, the same as the formula. Added to the extracted 0.054 degrees it leaves the network inside its 0.5 degree budget, but with little margin. Narrower, shorter strips of the same resistance would shrink c at the cost of matching. In addition, the equal parasitics hold only up to the pins. The I pins are about 100 um above the Q pins, so the block must route from them to the two VGAs with equal lengths and layers.

The hand sizing prints its predicted f0 next to the extracted one for every corner. On the sign-off run above they agree within 0.3 percent (tt 2.000 against 2.003 GHz, slow_hot 1.631 against 1.636 GHz, fast_cold 2.476 against 2.474 GHz).

## VGA (`vga`)

Each arm of the network drives a current-steering VGA. An npn13G2 input pair runs at a fixed tail current with rppd degeneration in each emitter, and a steering quad on its collectors sends a fraction x of each side's signal current into an rppd load and dumps the rest into VDD. The quad's bases take `VCTLP` and `VCTLN` near VDD - 0.45 V. The two VGAs get the control with opposite signs, so their gain ratio is x(Vc)/x(-Vc), about exp(Vc/VT). Because the input pair's current never changes, its input impedance, and so the load on the RC-CR network, does not depend on the gain setting. That keeps the network's two arms equally loaded at every correction.

### Values

| Part | Drawn as | Value at tt |
|---|---|---|
| Input pair | `hbt_pair` `{{A B} {B A}}`, two npn13G2 (Nx = 1) per device | 0.36 mA per device, bases at VB = 1.4 V |
| Degeneration Re | `res_array` `{A B B A}`, two 4 x 2.2 um strips in parallel per emitter | 80 ohm |
| Tail | `mos_mirror` nmos 1:4, 20/1 um units in two fingers, order B B A B B | 0.72 mA from a 0.18 mA reference at `IREF` |
| Steering quad | `hbt_pair` `{{A B C D} {D C B A}}`, two npn13G2 per device | A and D steer to `OUTN` and `OUTP`, B and C dump to VDD |
| Loads RL | `res_array` `{P N N P}`, two 2 x 4.5 um strips in series per side | 1.23 kohm |
| Neutralisation | CN1 (CA to `OUTP`) and CN2 (CB to `OUTN`), cap_cmim 2 x 2 um | 6.3 fF each |

The supply current is 0.9 mA per VGA with its reference. The degeneration started at 150 ohm and was lowered to 80 ohm after extraction, because the output node's wiring cost 5 dB of gain at 3 GHz. The strips are 2.2 um long and not shorter, because the kit's rppd model clamps a short strip's area to zero with `postsim = 1`.

The neutralisation caps came out of the first extracted run. In the quad each output device's collector bus runs next to its own emitter bus for the whole row, which puts about 7 fF from `OUTN` to CA (and from `OUTP` to CB). The emitter node carries a small copy of the signal current that does not depend on the steering, so this path adds a fixed phasor to an output that scales with x, and the I/Q phase then moved by 0.9 degrees at 3 GHz between +8 dB and -8 dB. CN1 and CN2 feed the same current in opposite phase from the other side's emitter node. We tried them as 7 fF capacitors added to the extracted netlist of the first layout at tt, and then drew them. In the extracted netlist of the drawn cell, at tt and still with 122 ohm of degeneration, deleting the two caps raised the phase error from 0.38 to 1.07 degrees and the gain at 3 GHz by 1.1 dB.

### Layout

From the bottom, the cell contains the tail mirror, the degeneration strips, the input pair, the quad, the two neutralisation caps and the load strips. The primitives bring out each device's terminals on Metal3 spines over their left dummies, and the cell joins the spines on Metal2 and Metal4 tracks between the blocks: the pair's collectors to the quad's emitters in the gap above the pair, the pair's emitters down onto the degeneration heads, and the quad's signal collectors straight up into the load heads, whose strip pitch of 2.86 um puts them under the spines. Each VSS tie runs on Metal1 to a Metal3 strap at the right edge. The two VGAs of the block are placed as mirror images about its centre line, so inputs face the network and outputs face the followers, and the I and Q paths see the same parasitics. Inside the cell the P and N halves are not mirror images, because every spine of a primitive sits on its left side. After extraction OUTP carries 36.5 fF of wiring and OUTN 38.2 fF, a common-mode difference that is the same in both VGAs.

| Pin | Layer | Position (um) | Description |
|---|---|---|---|
| INP, INN | Metal2 | right edge, y = 23.05 and 22.45 | inputs from the network, DC at VB |
| OUTP, OUTN | Metal4 | left edge, y = 56.7 and 56.09 | outputs to the followers |
| VCTLP, VCTLN | Metal4 | left edge, y = 54.9 and 54.3 | steering control |
| IREF | Metal2 | left edge, y = 2.65 | 0.18 mA into the mirror's diode |
| VDD | Metal4 | right edge, y = 55.49 | supply |
| VSS | Metal3 | right edge, x = 47.2 | substrate, ties and dummies |

The cell is 48.5 x 76.4 um (3,705 um2).

### Bench

`xschem/benches/vga_tb.sch` drives `rccr` with the specification's LO (0.4 Vppd from 50 ohm per side) and feeds its I and Q outputs into two `vga` cells. VB is an ideal 1.4 V source and each `IREF` an ideal 0.18 mA source, both standing in for the bias cell. The controls are ideal sources from VDD, at -0.45 V +- Vc/2, with the Q VGA's swapped. Each output carries only the input of an output follower made of the kit's devices planned for the buffer: two npn13G2 (Nx = 2) with 2.1 kohm and 0.55 pF on the emitter. The control script runs AC analyses. It measures the ratio slope from +-1 mV, finds the settings for +-8 dB and +-12 dB of gain ratio at 2 GHz by Newton steps on that slope, and prints:

| Figure | What it is |
|---|---|
| `phase_error_deg` | worst departure from 90 degrees of the I/Q phase at the VGA outputs, Q leading, at 1, 2 and 3 GHz, at the centre and at +-8 dB |
| `vce_max_v` | largest VCE of every npn13G2 in both VGAs, read from the cells' nets, at the centre and at +-12 dB |
| `gain_db` | geometric mean of the two VGAs' differential gains at 3 GHz at the centre |
| `ratio_slope_db_mv` | dB of I/Q gain ratio per mV of control at the centre, positive when `VCTLP` above `VCTLN` raises I |
| `input_shift_deg` | change of the network's I/Q phase at 3 GHz between the centre and +-12 dB |

The last figure is the point of the cell: the network's phase moves by a few thousandths of a degree over the whole control range. The kit's npn13G2 finds no operating point from a cold start at 125 C without gmin stepping (one device alone shows it, with "The temperature limiting function received NaN"), so the bench sets `.nodeset` guesses on the main nets, and the configuration gives `rshunt=1e9` and `gmin=1e-10` (at most 2.5 nA a node) for the extracted nets that only capacitors or a dummy's open emitter reach. With `rshunt=1e12` single Monte Carlo samples of the outbuf bench found no operating point on some extractions, with the trouble at a VGA dummy's open emitter (CI runs at 4cd98a8 and b1d4875; Magic numbers the wire pieces differently from run to run), and both failing decks converge with the new options (scratch copies). A run takes 1 to 4 s at 27 C and below and 25 to 41 s at 125 C and in the 27 C crossings, where every analysis still steps gmin.

### Results

All results are from `signoff run signoff/quadgen.toml` at 78141aa on the extracted netlists (RC). The run took 2 min 15 s of wall time with `-j 4` and 8 min 3 s of CPU.

| Corner | Phase error (deg) | Largest VCE (V) | Gain at 3 GHz (dB) | Ratio slope (dB/mV) | Control for 12 dB (mV) |
|---|---|---|---|---|---|
| tt | 0.380 | 1.236 | 4.70 | 0.267 | 43.4 |
| slow_hot | 0.340 | 1.145 | 2.62 | 0.200 | 58.1 |
| fast_cold | 0.309 | 1.294 | 6.20 | 0.351 | 33.1 |
| rc_high_fast | 0.258 | 1.229 | 4.88 | 0.279 | 41.9 |
| fast_hot_low | 0.411 | 1.125 | 3.85 | 0.215 | 54.8 |
| rc_low_slow | 0.493 | 1.244 | 4.44 | 0.256 | 44.9 |

| Row | Limit | Result |
|---|---|---|
| vga_phase_error | 1.5 deg | 0.493 deg (rc_low_slow), met |
| vga_phase_error_mc | 1.5 deg, 40 samples | 1.417 deg worst (mean 0.713, sd 0.279), met with little margin |
| vga_vce_max | 1.5 V | 1.294 V (fast_cold), met |
| vga_gain | stretch | 2.62 to 6.20 dB |
| vga_ratio_slope | stretch | 0.200 to 0.351 dB/mV |
| vga_input_shift | stretch | 0.0001 to 0.0016 deg |
| drc, lvs, pex | | pass (27 devices and 9 ports match; 329 fF and 384 resistors of wiring) |

The VGA's own phase change over +-8 dB, at 3 GHz and against the centre, is at most 0.45 degrees (rc_low_slow), and the I/Q lead differs by at most 0.90 degrees between the +8 dB and -8 dB settings, inside the 1.0 degree budget line. The Monte Carlo figure is mostly capacitance mismatch on the VGA nodes. With RL and the output node's 80 fF putting the pole near 3 GHz, 1 fF of difference between two outputs moves the phase by about 0.6 degrees there, and the quad's collector junctions and the followers' bases each carry about 1 fF of sigma. Sample 7 already leads by 1.05 degrees at the centre. The ratio slope is about 20 percent below exp(Vc/VT) at every corner, so the loop's clamp needs 58 mV at slow_hot for +-12 dB, not the 47 mV of the exp law.

The gain is low for the outputs' 250 mVppd target, and the buffer must be designed with it in mind. At tt the network gives 65 mV (I) and 98 mV (Q) peak differential at 3 GHz, which the loop equalises at about 78 mV times the centre gain, so about 135 mV peak at each VGA output (270 mVppd) before the followers, and less at slow_hot.

The gain also depends on how the extraction places the wiring's resistance. Magic extracts no wire resistance up to an npn13G2's terminals, and joins each terminal to its net where the net is named. With labels on the emitter nets next to the degeneration the extracted emitter path shrank to about 1 ohm and the gain at tt read 5.82 dB. Without them it includes 26 ohm from one transistor's pad to the strips, and reads 4.70 dB. Counted from the layout, each of a device's two instances reaches the strips through a single Via3, a 0.3 um Metal4 bus of up to 27 um and the spine, about 25 ohm each and 13 ohm for the two in parallel, so the true figure lies between. We sign off the lower figure, and the npn13G2 nets carry no labels.

## VGA hand model

`sizing/vga.tcl` models the drawn VGA, and `tclsh sizing/quadgen_sizing.tcl` prints it against the sign-off report. VBE comes from a fit to the kit's npn13G2 over 20 uA to 0.5 mA and -40 C to 125 C (`sizing/vga_devices.sp`), within 0.75 mV of every simulated point:

    VBE = v0 T/T0 + gap (1 - T/T0) + n VT ln(I / 0.1 mA) - m VT ln(T/T0) + r I

with v0 = 0.7874 V, gap = 0.9916 V, n = 1.0406, m = 3.507 and r = 26.3 ohm per instance. The hbt corners shift it by their `is` and `re` factors, and a signal above the thermal pole sees about 11 ohm more emitter resistance per instance than this self-heated curve. Note that the kit's VBE falls only about 1.0 mV/K at these currents.

From the top down, the model solves the tail node (VB - VBE - Re It/2), the sink's current at that VDS from a table of the 20/1 um unit, the quad's split of each side's current so that VBE(out) - VBE(dump) = Vc, and then every node. The gain is the current steered to RL into the output node's admittance: RL, the neutralising cap, the bench follower's input (11.2 fF at 3 GHz, 27 C) and the extracted wiring. The wiring enters as three named constants taken from the sign-off extraction of `vga` (37.4 fF on each output, 34.4 ohm in each emitter and 61.5 ohm in each load), because a hand model cannot know them. The I/Q ratio is the ratio of the steered share at +Vc and -Vc.

| At 2.375 V and 2.625 V, typical devices | -40 C | 27 C | 125 C |
|---|---|---|---|
| Tail current (mA) | 0.688 | 0.693 | 0.699 |
| Tail node, sink VDS (V) | 0.494 | 0.554 | 0.648 |
| Input pair VCE at 2.375 V / 2.625 V (V) | 0.542 / 0.792 | 0.546 / 0.796 | 0.552 / 0.802 |
| Quad output VCE, centre (V) | 1.078 | 1.012 | 0.905 |
| Quad dump VCE, centre (V) | 1.300 | 1.236 | 1.134 |
| Load drop, -12 dB to +12 dB (V) | 0.078 to 0.366 | 0.081 to 0.368 | 0.085 to 0.374 |
| Gain at 3 GHz, centre, 2.5 V (dB) | 5.86 | 5.05 | 3.95 |
| Ratio slope (dB/mV) | 0.326 | 0.267 | 0.210 |

The largest VCE is the dump device's, 0.45 V plus its own VBE, so it does not follow VDD. Only the input pair's VCE moves with the supply. The ratio slope is about 20 percent below exp(Vc/VT) (0.336 dB/mV at 27 C), because the quad's emitter resistance is comparable with its re. With the largest drive at the bases (122 mV peak, the I arm at 1 GHz) and the control at +12 dB, the quad's base-collector junction would be forward biased by up to 0.26 V at the output peak, against the 0.1 V we allow. That pairing is pessimistic, because the VGA at +12 dB takes the smaller arm, but the loop's bench must check it.

The study deck `sizing/vga_study.sp` simulates one VGA at tt with the kit's devices, the bench's follower and the same wiring lumps. Its operating point agrees with the model within 1 mV at every supply and at the centre and +-43.7 mV, its gain within 0.11 dB and its ratio slope within 0.001 dB/mV. Against the sign-off run at 78141aa the model reads 0.08 to 0.78 dB above the extracted gain at 3 GHz (the coupling between CA and CB and between EA and EB is not in it), the ratio slope within 2 percent and the largest VCE within 0.1 percent at every corner.

## Output buffer (`outbuf`)

Each VGA output drives its pin through an npn13G2 emitter follower, and one `outbuf` cell holds the two followers of a differential pair, so the block uses two cells, one for I and one for Q. A follower can pull its pin down only with its sink current, and at 3 GHz the 0.55 pF of pin load needs about 0.7 mA of peak current at 250 mVppd, as much as the standing current. The sink is therefore pulled by the follower's own collector current: a small rppd resistor Rc sits in each follower's collector, and a cap_cmim Ck couples that node onto the gates of the follower's sink mirror. When the follower charges the pin its collector current rises, the collector node falls, and the sink turns down; when the pin must be discharged, the sink turns up. The follower's AC current is the load current divided by 1 + T, with the loop gain T = gm Rc alpha (alpha is the share of the collector signal that reaches the gates). The sink gates are the reference net IREFP (or IREFN) itself, so the gate's AC impedance is 1/gm of the diode, and Ck with the gate capacitance sets a high-pass corner that must stay at 300 MHz or more, because the collector node carries the supply ripple (T3). Driving the sink from the opposite output instead peaks a quarter cycle late and makes the follower cut off sooner (S1).

### Values

| Part | Drawn as | Value at tt |
|---|---|---|
| Followers | one single-label `hbt_pair` `{{A A}}` per side, two npn13G2 (Nx = 1) | 0.76 mA standing |
| Rc | `res_array` `{P N N P}`, two 2 x 6 um strips in parallel per side | 405 ohm |
| Ck | one cap_cmim 10.5 x 10.5 um per side, top plate on the gates | 0.17 pF |
| Sink | `mos_mirror` nmos 1:4 per side, 12/0.45 um units in four fingers | 4 x 175 uA into IREFP and IREFN |

The cell draws 1.8 mA with its two references. The followers are built from Nx = 1 instances, against the plan's call for larger ones (T2). In a study of one cell at tt driven through 600 ohm into 0.55 pF, 40 samples of HBT mismatch gave a phase sigma at 3 GHz of 0.09 deg with two Nx = 1 instances a side, 0.36 deg with two Nx = 2, 0.30 deg with four Nx = 1 and 1.22 deg with two Nx = 4: the kit scales the junction capacitances with the area as well as the resistances, and from a 600 ohm source the capacitances dominate. In the same study the sinks' ratio mismatch gave most of the cell's phase sigma (0.26 of 0.28 deg on the schematic). The two sides are separate arrays, because with one `{{A B} {B A}}` array the two labels' buses ran side by side and put 19 fF between INP and INN, which moved the cell's 3 GHz phase (output against source) from -37 to -61 degrees at tt.

The first drawn cell had a 250 ohm Rc, two 8 x 8 um caps and 6/0.45 um sinks (T about 0.7), and its smallest follower current in the bench was 0.052 mA at fast_cold (`signoff run` at 3012279). The redrawn cell has a loop gain near 1.4 at the same standing current (see the hand model below).

### Layout

| Pin | Layer | Edge | Description |
|---|---|---|---|
| INP, INN | Metal2 | right | from the VGA outputs |
| OUTP, OUTN | Metal4 | left | to the pins |
| IREFP | Metal2 | left | reference of the P sink, also its gate net |
| IREFN | Metal2 | right | reference of the N sink |
| VDD | Metal3 | top | supply |
| VSS | Metal3 | bottom | substrate, ties and dummies |

CP and CN, the collector nodes, are labelled for the benches. The cell is 2,785 um2.

### Bench

`xschem/benches/outbuf_tb.sch` is the signal path without the loop: `rccr` driven by the specification's LO (0.4 Vppd from 50 ohm per side), two `vga` cells whose controls are ideal sources from VDD as in the VGA bench, the two `outbuf` cells and the `detector`, whose inputs sit on the pins. Each pin carries 0.5 pF and 50 fF. VB and every reference current are ideal sources standing in for the bias cell (0.18 mA into each VGA, `ibuf` into each buffer reference, 0.1 mA into each detector reference), and the buffers take VDD through a 0 V source so that their current can be read. VDD carries a 10 MHz sine whose amplitude is zero until the PSRR run.

The control script first takes the gain ratio of the whole chain and the amplitude ratio at the pins at 1, 2 and 3 GHz (one AC analysis) at the centre and at +-1 mV of control. From those slopes it finds, by Newton steps until within 0.01 dB, the settings for +-8 dB and +-12 dB of chain gain ratio at 2 GHz and, at each of 1, 2 and 3 GHz, the balance where I and Q are equal at the pins (what the loop would set). Every step is one AC analysis at 1, 2 and 3 GHz, and the phase at +-8 dB is read from the last step of those searches. A search takes one to three steps. It then prints:

| Figure | What it is |
|---|---|
| `phase_error_deg` | worst departure from 90 degrees of the I/Q phase at the pins, Q leading, at 1, 2 and 3 GHz, at the centre and at +-8 dB (AC) |
| `vce_max_v` | largest follower VCE (collector node less pin) at the centre and at +-12 dB (operating points) |
| `idd_ma` | current of the two buffers with their four references, at the centre |
| `swing_mvpp` | smaller differential peak-to-peak of I and Q, over two LO periods after 4 ns at 32 points per period, worst of 1, 2 and 3 GHz at the centre and +-8 dB |
| `swing_balanced_mvpp` | the same at each frequency's balance |
| `swing_max_mvpp` | larger of I and Q at 1 GHz and +-12 dB, the detector bench's largest level |
| `swing_3ghz_mvpp` | largest swing of either output at 3 GHz, which sets the followers' load current |
| `min_current_ma` | smallest emitter current of any follower over the 3 GHz runs (centre, +-8 dB, balance), by `benches/follower_current.tcl` from the device currents that those runs write |
| `psrr_10mhz_db` | 10 mV at 10 MHz on VDD with a 3 GHz LO at its balance, against the largest of the baseband and the two LO sidebands of either differential output, from the difference of a run with the ripple and one without, over half a ripple period after 4 ns at 40 points per LO period |

The post script finds the follower devices in the run's own netlists (every npn13G2 of `outbuf` whose emitter is on OUTP or OUTN, or a piece of them), so the same script serves the schematic and the extracted cell. With `large_signal = 0` the bench runs only the centre and the +-8 dB searches, which is what the 40-sample phase row needs, and prints no VCE.

Every setting's swing is a transient of its own, from its own operating point. A single run that stepped the control through the settings at 1 GHz read the smaller arm 1 to 3 percent high, even with 10 ns after each step, because some slow nodes remember the previous setting, while one 3 GHz setting held for 60 ns moved its swing by only 0.03 percent after the first 4 ns (scratch runs at tt). That slow drift is what the PSRR figure must not see: the sidebands of 10 mV of ripple are about 60 uV, the same as the drift of the 3 GHz swing over 30 ns. The PSRR therefore subtracts a run without ripple from the run with it, which cancels the start-up and the drift, and correlates over half a ripple period, where the 10 MHz sine and cosine and the two sidebands 20 MHz apart are orthogonal. On an exact stand-in whose output drifts by 4 mV per 100 ns, the earlier single run over one period after 30 ns read 17.4 dB for 34.0 dB, and the difference reads it within 0.05 dB (a case in `tests/outbuf_bench.test`). On the real chain at tt the single run read 44.2 dB with 30 ns before its window (`signoff sim` with the bench of 4104c8c) and 30.0 dB with 4 ns (an uncommitted trial of the same bench).

### Results

All from `signoff run signoff/quadgen.toml` at f912c4f on the extracted cells, the detector's included, with the first drawn cell's run (at 3012279, an empty detector cell on the pins) for comparison. The CI run at 6f97e07, with the present `rshunt` and `gmin`, gives the same figures to the digits shown, except 0.0997 mA for the least current at fast_cold.

| Figure | Redrawn cell, 6 corners (f912c4f) | First cell (3012279) | Limit |
|---|---|---|---|
| `swing_mvpp` | 80.8 (slow_hot) to 159.6 mVpp, 120.6 at tt | 75 to 156 mVpp | at least 250 |
| `swing_balanced_mvpp` | 176.6 to 301.7 mVpp | 163 to 294 mVpp | stretch |
| `swing_3ghz_mvpp` | 343 to 475 mVpp | 316 to 450 mVpp | stretch |
| `swing_max_mvpp` | 848 to 1,028 mVpp | 851 to 1,038 mVpp | stretch |
| `min_current_ma` | 0.0856 (rc_high_fast) and 0.0998 (fast_cold) to 0.172 mA, 0.104 at tt | 0.052 to 0.151 mA | at least 0.1 |
| `follower_swing_ma` | 0.571 to 0.681 mA | | stretch |
| `vce_max_v` | 0.907 V (fast_cold) | 1.023 V | at most 1.5 |
| `phase_error_deg` | 0.66 deg (rc_low_slow) | 0.60 deg | at most 2.0 |
| `phase_error_deg`, 40 samples | 1.72 deg worst, mean 1.07 | 1.75 deg | at most 2.0 |
| `psrr_10mhz_db` | 44.0 (rc_low_slow) to 44.9 dB | 42.0 to 45.7 dB (single run) | at least 36 |
| `idd_ma` | 3.63 to 3.91 mA | 3.54 to 3.75 mA | stretch |

The least follower current is always the Q buffer's OUTP follower at 3 GHz and -8 dB, where the Q pins swing 475 mVpp at rc_high_fast. The redrawn sinks lift it by 60 percent at fast_cold, but two corners stay just under the row.

A corner of the bench costs 8 to 21 CPU minutes (tt 496 s, fast_cold 695 s, rc_low_slow 961 s, rc_high_fast 1,045 s, fast_hot_low 1,186 s, slow_hot 1,256 s, six runs in parallel on eight cores) and a Monte Carlo sample 13 to 46 s. The transients are the larger part at tt, the operating points at the other corners, where each of the bench's 37 operating points steps gmin (see the VGA bench) for 18 to 28 s. A 3 GHz transient of the bench on the extracted cells of f912c4f at tt, at 40 points per LO period on one thread, costs 2,370 CPU seconds per simulated microsecond (10 ns in 23.7 s, 1,208 time points in a scratch copy of the tt deck); the same at 64 points per period with the dummies tied and the earlier cells cost 7,150.

The swing rows fail because the VGA has too little gain at 3 GHz after extraction (2.6 dB at slow_hot): at -8 dB the weak I arm of the network (0.55 of the LO at 3 GHz) is turned down further. Three attempts were recorded on the extracted cells, with the first drawn buffer and a capacitive stand-in for the detector, at slow_hot (scratch runs of the bench deck at 3012279):

| Attempt | `swing_mvpp` | `swing_balanced_mvpp` | Phase error | Smallest follower current |
|---|---|---|---|---|
| 1, as drawn | 74.2 mVpp | 161 mVpp | 0.32 deg | 0.136 mA |
| 2, a common offset of 38 mV between the quads' bases, so that 75 percent of the signal reaches the loads at the centre | 95.1 mVpp | 214 mVpp | 1.42 deg | 0.057 mA |
| 3, attempt 2 with the VGA tails at 0.96 mA | 107.4 mVpp | 242 mVpp | 1.93 deg | 0.028 mA |

The balanced swing, which is what the loop will set, is also below the block's 200 mVppd `output_swing` row at the worst corner, 176.6 mVpp for the redrawn cell (f912c4f) and 163 mVpp as first drawn (3012279), and attempt 2 shows that the loop's control stage can recover about 3 dB with such an offset, at the cost of twice the control range and more VGA phase change. Larger swings load the followers harder, so the two rows pull against each other.

For `outbuf_min_current` the worst case is always the buffer whose arm is turned up at 3 GHz and -8 dB (the Q pins at up to 478 mVpp). With the first drawn cell, raising the reference from 175 uA to 200 uA gave 0.087 mA at fast_cold, and 225 uA gave 0.144 mA but 1 mA more supply current, which the block's 8 mA can't carry. The redrawn cell instead nearly doubles the loop gain at the same current (from about 0.7 to about 1.4 in the hand model), with a 405 ohm Rc, 12/0.45 um sinks and a 0.17 pF Ck.

## Detector (`detector`)

The loop compares the I and Q output amplitudes, so the detector takes its inputs at the pins (the followers' gain mismatch is then inside the loop) and gives one DC level per channel, DETI and DETQ. Each channel is an npn13G2 preamp and a peak detector. The preamp is a pair with rppd degeneration, a cap_cmim across the two emitters that lifts the gain near 3 GHz, and rppd loads. Each collector is AC coupled to a node whose valleys an npn13G2 clamp holds at VBD less a VBE, so the node swings upward from a fixed floor by the collector's whole peak-to-peak, and an npn13G2 follower on that node charges the channel's hold node to its peak. The two followers of a channel (one on each collector) share the hold node, a cap_cmim with an rppd discharge to VSS. All four clamps take their bases from one VBD, an rppd divider at 0.8 VDD with its own cap, so the preamps' DC levels never reach the detectors. DETI - DETQ changes by 0.115 of the detected swing per dB of I/Q ratio.

The clamp is the third of the recorded attempts below. A plain full-wave follower detector reads only half the preamp's differential peak, so the plan's gain of 2 gives about 14 mV/dB at 250 mVpp, not 30 mV/dB as the plan counted. The clamp reads the collector's peak-to-peak instead, twice as much.

### Values

| Part | Drawn as | Value at tt |
|---|---|---|
| Preamp pair | single-label `hbt_pair` arrays, two npn13G2 (Nx = 1) a side | common tail of 0.45 mA per channel |
| Degeneration | two rppd strips in parallel a side, cap_cmim 5 x 5 um across the emitters | 800 ohm |
| Loads | two rppd strips in parallel a side | 2.3 kohm, I x RL about 1.0 V |
| Tail | `mos_mirror` nmos 2:9 from IREFI (IREFQ), 20/1 um units | 0.45 mA from 0.1 mA |
| Coupling | cap_cmim 12 x 12 um per collector | |
| Clamp and follower | two npn13G2 each per node, node sink sg13_hv_nmos 4/8 um | about 2.7 uA per node |
| Hold | cap_cmim 20 x 20 um, two rppd strips in series to VSS | 20 kohm |
| VBD | rppd divider (100 kohm), cap_cmim 14 x 14 um | 0.8 VDD |

Every device of one side (IP, IN, QP or QN) is one column of single-label arrays, and the other three columns are moved copies of it. The first layout used the 4-label quads of `hbt_pair` for the preamps and the detectors, but the extraction put 20 to 45 fF between neighbouring labels' Metal4 buses (31 fF from the I collector CIN to the Q collector CQP), and on the resistive collectors that coupling read as an I/Q error of 0.4 to 0.9 dB. With moved copies the I/Q match rests on identical layout, and a gradient is not cancelled (Monte Carlo does not see gradients).

### Attempts at the slope

From the sizing study on kit devices with ideal tones at 1.35 V, in mV/dB (tt / slow_hot), the last row with the extracted wiring lumped in:

| Attempt | 1 GHz, 250 mVpp | 3 GHz, 250 mVpp | 1 GHz, 1.1 Vpp | 3 GHz, 1.1 Vpp |
|---|---|---|---|---|
| 1a, the plan: follower detector, 0.4 mA, RL 2 kohm, Re 4.3 kohm (gain 0.87, 68 percent of the tail at the largest level) | 3.4 / 2.6 | 3.4 / 2.5 | 22.0 / 20.4 | 20.7 / 19.0 |
| 1b, the same at a gain of 2 (Re 1.74 kohm, 105 percent) | 9.3 / 8.0 | 7.4 / 5.7 | 7.0 / 16.5 | 10.4 / 16.4 |
| 2, follower detector, 0.5 mA, RL 2.3 kohm, best Re (1.25 kohm) | 15.1 / 13.3 | 9.7 / 7.2 | 7.7 / 18.7 | 13.5 / 18.7 |
| 3, clamp, 0.45 mA, emitter peaking (drawn) | 22.0 / 19.3 | 16.7 / 14.0 | 27.3 / 41.1 | 14.6 / 14.7 |

No attempt reaches 25 mV/dB at both levels. The preamp's largest output at 3 GHz is its tail current times the load impedance there, and at the smallest level a 25 mV/dB slope needs about 220 mV of detected swing, a gain above 1.7 at 3 GHz, which at 1.1 Vpp asks for more than the tail can give. The 60 percent rule of the plan (T1) and the slope row cannot both hold with a linear preamp, and the drawn design uses all of its tail at the largest level.

### Bench

`xschem/benches/detector_tb.sch` feeds the detector at the pin level (VDD - 1.02 V) with I and Q tones in quadrature whose amplitude ratio it sets, and loads each output with 20 fF for the comparator. At 3 GHz and 1 GHz, at the smallest level (250 mVpp) and at the largest (1.1 Vpp, above the outbuf bench's largest swing), it runs 20 ns at +0.5 dB and at -0.5 dB and averages DETI - DETQ over the last 4 ns. Q leads I by 90 degrees, and both tones start at a zero crossing (I a quarter period after Q). A tone that starts at its peak kicks its clamp node, which then takes more than 40 ns to recover: the first bench started Q at its peak and read DETI - DETQ still drifting at 40 ns, with the tt offset 0.23 dB at 16 ns and 0.034 dB at 32 to 40 ns, where the smooth start reads 0.028 dB at 16 ns and 0.029 dB at 40 ns (scratch runs at tt and slow_hot on the cells of b6bdafd; the slope moves by 0.3 percent at tt and 1.3 percent at slow_hot between 16 and 40 ns). It prints:

| Figure | What it is |
|---|---|
| `slope_mv_db` | change of DETI - DETQ per dB of I/Q ratio, signed, the least of the four cases |
| `offset_db` | ratio at which DETI equals DETQ, interpolated between the two runs at 3 GHz and the smallest level |
| `ripple_mv` | peak-to-peak of DETI - DETQ over the last 4 ns at 3 GHz and the smallest level |
| `preamp_gain` | differential gain from the inputs to the preamp collectors at 3 GHz, smallest level |
| `preamp_use_pct` | differential peak at the preamp collectors at 1 GHz and the largest level, over I x RL (the two loads' drops at the operating point) |
| `idd_ma` | the cell's current with its references |

With `full = 0` only the 3 GHz smallest-level pair runs, for the 40-sample offset row.

### Results

From `signoff run signoff/quadgen.toml` at f912c4f: the slope is 15.6 mV/dB at tt and 13.9 at slow_hot (the least of the four cases, every corner between 13.9 and 16.0), so `detector_slope` is not met. The offset is 0.028 dB at tt and 0.027 to 0.033 dB over the corners, and in 40 Monte Carlo samples its magnitude has a mean of 0.070 dB and a worst of 0.167 dB, so two samples are over the 0.15 dB of `detector_offset_mc`. The ripple is 7.4 to 12.6 mVpp, the preamp gain at 3 GHz 1.57 to 1.91, its share of I x RL at 1.1 Vpp and 1 GHz 82 to 93 percent, and the cell's current 1.13 to 1.19 mA. A corner of the bench costs about 90 s of CPU and a sample about 30 s.

The followers' collectors are on VDD and their emitters on the hold node, which sits between 0.58 V and 1.6 V over corners and levels, so they see 1.58 V to 2.06 V from collector to emitter, over the plan's 1.5 V rule, and at fast_cold the preamp reaches 1.75 V with a 1.3 V input level. No row measures it yet (it is listed in `signoff/pending`). The detector's 24 npn13G2 dummies have their emitters open (see the primitives). Both benches still need `.nodeset` guesses on the detector's nodes: without them the outbuf bench finds no operating point at tt, rc_high_fast and rc_low_slow, and the detector bench needs gmin or source stepping. The hold node settles with a time constant of 1.6 ns to 3.6 ns.

## Buffer and detector hand models

`sizing/outbuf.tcl` takes the sinks' transconductance and gate capacitance from `sizing/outbuf_devices.sp` (one side's diode and four sinks, 27 C: 4.64 mS and 31.8 fF at 0.76 mA), Rc and Ck from the drawn strips and cap, and the extracted wiring on the outputs (24 fF) and on the gate nets (18 fF). It gives the gate's high-pass corner gm_diode / (2 pi (Ck + Cgate)), the loop gain T = gm_sink Rc Ck / (Ck + Cgate) at 3 GHz, and C omega V, the peak load current at 250 mVppd into 0.59 pF, which is 0.69 mA. With T near 1.4 at tt the follower carries about 0.29 mA of it, and 1.5 times that share (0.44 mA) fits in the 0.76 mA standing current. The smallest follower current is predicted as the standing current less C omega V at the bench's largest 3 GHz swing over 1 + T, and compared with `outbuf_min_current`, together with the supply current and the largest VCE (the VGA's load drop plus VBE less the drop across Rc).

`sizing/detector.tcl` gives the preamp's gain from RL over re + Re, with the peaking cap across the emitters and the collector node's capacitance (the pair's junctions and 30 fF for the strip heads, the coupling cap's plate and the clamp node), its share of I x RL at 1.1 Vpp and 1 GHz, and the slope 0.115 x the detected swing per dB at 250 mVpp, the lower of 1 and 3 GHz. The slope is signed, so a detector that read I and Q swapped would fail it as well as the bench's row.

## Loop (`loop`)

The loop cell compares DETI with DETQ, integrates the difference on `vint` and turns `vint - vref` into the VGA controls. The detector outputs sit at 0.77 V (fast_cold) to 0.92 V (slow_hot) at the smallest output level, below what an npn13G2 pair with degeneration and a sink needs at -40 C (about 1.25 V), so each input first goes through a sg13_hv_pmos source follower with its bulk on its own source, which lifts it by 0.6 V to 0.8 V and draws no DC current from the hold node. The comparator is an npn13G2 pair of twelve instances a side, each emitter degenerated by about 110 kohm of rppd (I x Re about 0.22 V at 2 uA a side), with a sg13_hv_pmos 4:4 mirror as its load. Its output is `vint`, which carries the integrating cap_cmim (nine 25 x 25 um units, 8.5 pF).

`vref` comes from a replica PMOS diode at the mirror diode's current density, so `vint` sits at the mirror's diode voltage when the loop is balanced and the two comparator halves see the same VCE. A rppd ladder under the replica gives the clamp levels 9 VT above and below `vref`: an npn13G2 diode from `vint` into a follower of the upper level, and an npn13G2 follower from a diode-shifted lower level. While `ready` is low, a PMOS switch joins `vint` to `vref`. The 2/0.5 um switch cannot charge the 8.5 pF integrator while VDD ramps, and `ready` rises before it could, so after a 1 us ramp the loop starts well below `vref` and climbs at the comparator's slew (see `startup` in `signoff/pending`). The control stage is an npn13G2 pair (bases `vint` and `vref`, 20 uA PTAT tail) with 2.9 kohm loads to a common node, which a 6 kohm strip pulls from VDD and the bias's flat 40 uA (ISINK) pulls down, so the controls sit near VDD - 0.45 V and swing at most tail x RL apart. A rising `vint` lowers `vctl_p - vctl_n`, which turns I down, so the loop is negative feedback. The control pair's base current on `vint` would be an offset of 3 to 8 mV, so QX, a copy of that base current drawn from the mirror's diode side, cancels it at balance.

Every current is a sg13_hv_nmos copy of IPTAT, the bias core's PTAT current, so the control swing tracks VT and the range stays above 12 dB at 125 C. The integrator's cap_cmim units hold `vint` to VSS, while `vref` hangs from VDD on the replica diode, so supply ripple reaches the control pair in full as `vint - vref` and the built cells miss both PSRR rows (see `signoff/pending`).

### Values

| Part | Drawn as | Value at tt |
|---|---|---|
| Input followers | sg13_hv_pmos 96/4 um, each in its own n-well | 4 uA each |
| Comparator pair | `hbt_pair`, two rows of twelve, Nx = 1 | 2 uA a side |
| Degeneration | `res_array`, four 1 x 106.7 um strips in series a side | 110 kohm |
| Load | `mos_mirror` pmos, 4 + 4 units of 34/16 um | |
| Integrator | `cap_array` 3 x 3 of 25 um units with a dummy ring | 8.5 pF |
| Ladder and clamps | replica pmos 170/4 um, two 22.5 kohm strips, eight npn13G2 | 10 uA, 9 VT a step |
| Control pair | `hbt_pair` {{A B} {B A}}, loads 2 x 2.9 kohm, common 6 kohm | 20 uA |
| Precharge | sg13_hv_pmos 2/0.5 um, gate `ready` | |

The cell is 345 x 138 um, 38 percent of it the integrator. It has 14 npn13G2 dummies, each with its emitter open.

### Ports

| Port | Direction | What |
|---|---|---|
| DETI, DETQ | in | detector outputs |
| vctl_p, vctl_n | out | VCTLP and VCTLN of the I VGA, swapped for the Q VGA |
| vint | inout | integrator net, labelled for the benches |
| vref | out | the control stage's reference and the precharge level |
| ready | in | from the bias, low until its current is established |
| IPTAT | in | 10 uA PTAT into the cell's sg13_hv_nmos diode |
| ISINK | inout | the control loads' common node, where the bias sinks 40 uA |
| VDD, VSS | supply | |

### Bench

`xschem/benches/loop_tb.sch` holds the `bias` cell, the `loop` cell and two `vga` cells, the Q VGA with its controls swapped. Each VGA's inputs are driven from VB by ideal AC sources, and its outputs carry 50 fF. DETI is a bench source at 0.85 V, and DETQ is 0.85 V plus an ideal VCVS of `vint - vref`. With that gain at 1, the operating point closes the loop through the comparator, and DETI - DETQ at the solution is the comparator's input offset. For the range the VCVS is off and DETQ sits 0.3 V under, then over, DETI, which drives `vint` into each clamp, and one AC analysis at 1, 2 and 3 GHz gives the I/Q gain ratio there. The slew is a transient in which DETI steps from 0.3 V under DETQ to 0.3 V over it. It prints:

| Figure | What it is |
|---|---|
| `offset_mv`, `offset_signed_mv` | comparator input offset, magnitude and sign |
| `range_db` | the smaller of -ratio at the high clamp and ratio at the low clamp, each the weakest of 1, 2 and 3 GHz, so a loop that steers the wrong way reads negative |
| `clamp_high_mv`, `clamp_low_mv` | `vint - vref` at the end and the start of the step |
| `slew_v_us` | slope of `vint` between a quarter and three quarters of the way, read only when `vint` crosses `vref` |
| `vctl_cm_v` | drop from VDD to the mean of the controls at balance |

With `full = 0` only the offset runs, for the 40-sample row. The bench runs with `rshunt=1e12` and the default gmin in place of the configuration's 1 Gohm shunt and gmin of 1e-10. `vint` faces about 120 kohm of comparator, and those options leak 25 to 40 nA into it from its internal and extracted nodes, which read as 3.1 mV of offset on the schematic and 4.6 mV on the extracted cell (scratch runs at tt with `vint` held). The ±0.3 V step stays inside the comparator's linear range (its tail times Re + re, about ±0.49 V), so the slew is the step's current, not the tail's.

### Results

From `signoff sim signoff/quadgen.toml loop -j 7` at 285757d, on the extracted cells:

| Corner | Range (dB) | Offset (mV) | Clamps (mV) | Slew (V/us) | VDD - controls (V) |
|---|---|---|---|---|---|
| tt | 15.59 | 0.23 | +211 / -291 | 0.239 | 0.474 |
| slow_hot | 14.72 | 0.34 | +266 / -386 | 0.206 | 0.580 |
| fast_cold | 15.89 | 0.19 | +170 / -226 | 0.267 | 0.410 |
| rc_high_fast | 17.05 | 0.20 | +214 / -294 | 0.204 | 0.472 |
| fast_hot_low | 16.99 | 0.31 | +270 / -385 | 0.293 | 0.552 |
| rc_low_slow | 13.83 | 0.26 | +208 / -288 | 0.283 | 0.479 |

`loop_range` holds at every corner (least 13.8 dB at rc_low_slow), and `loop_offset_mc` holds with 3.23 mV worst of 40 (signed offsets from -2.44 to +3.23 mV, sigma 1.16 mV). The controls' common mode follows the PTAT part of the drop across the common strip, 0.41 V under VDD at fast_cold to 0.58 V at slow_hot, against the 0.45 V at which the VGA bench holds them. The whole bench (six corners and 40 samples) took 4 min 26 s of CPU.

The low clamp sits deeper than the high one, because the low clamp's follower runs at the comparator's full current against 0.3 uA in its level-shift diode. The clamp leakage at balance is under 1 nA. At 65 percent of the control range the base-current canceller leaves about 2 mV (tt) to 4 mV (slow_hot) of residual offset on the loop, which the offset row does not see because it is taken at balance.

## Bias (`bias`)

The reference is a PTAT core and a VBE / R branch summed. The core is two npn13G2 (Q1) against eight (Q2, with R2 in its emitter) under a sg13_hv_pmos `mos_mirror`, so its current is VT ln 4 / R2, about 10 uA. A copy of it is IPTAT for the loop. Another copy biases Q3, whose VBE a sg13_hv_nmos follower holds across R1, and that VBE / R1 current and a third copy of the core current are summed in one sg13_hv_nmos diode (SUM) in the ratio that cancels their temperature coefficients. SUM's mirror sinks the reference of eight sg13_hv_pmos `mos_mirror` rows (1:8 each), one for every block's reference input, and gives the loop's flat 40 uA (ISINK) and the VB follower's sink.

The core has a zero-current state, so a start-up branch pulls the core's PMOS gate (PG) down through a sg13_hv_nmos while its gate node is high. A long sg13_hv_pmos pulls that node up and an npn13G2 pair on the core's base node pulls it down once the core runs, which turns the start-up off. A 30 x 30 um cap_cmim from PG to VDD keeps the core's gate with the supply during a ramp. VB is a flat current through three rppd strips and an npn13G2 diode, followed by an npn13G2 emitter follower with two 30 x 30 um caps on its output, so VB is about I x R. `ready` is a copy of the flat current into two rppd strips, whose voltage turns on an npn13G2 against a 230 kohm pull-up, followed by a sg13_hv inverter.

### Ports

| Port | Direction | At tt, 27 C |
|---|---|---|
| IVGAI, IVGAQ | out | 180 uA each into a VGA's IREF |
| IBUFIP, IBUFIN, IBUFQP, IBUFQN | out | 175 uA each into an output buffer's sink reference |
| IDETI, IDETQ | out | 100 uA each into a detector's tail reference |
| IPTAT | out | 10 uA, proportional to absolute temperature |
| ISINK | inout | sinks 40 uA, flat |
| VB | out | 1.41 V |
| ready | out | VSS until the current is established, then VDD |
| VDD, VSS | supply | |

The cell is 219 x 213 um. From -40 C to 125 C at tt the summed reference moves by 0.6 percent on the schematic and IVGAI by 0.55 percent on the extracted cell (scratch operating points of the first drawn cell), and the block currents by about ±10 percent with the rppd corners. The cell's own current (all but the outputs above) is 320 uA at tt and up to 356 uA at fast_hot_low.

### Bench

`xschem/benches/bias_tb.sch` loads every block output and IPTAT with a sg13_hv_nmos diode of the size that the block uses, ISINK with 11.25 kohm from VDD, and reads the current into IVGAI through a 0 V source. The operating point gives the final current, VB and the supply current. Then VDD rises from 0 V in 1 us and, in a second run, in 1 ms, both with `uic`, so every node starts at zero and the slow ramp starts from the zero-current state (T4). The start-up time is the later of the last time the current is more than 5 percent from its final value and the last time `ready` is under VDD/2, less the ramp's end. A run whose current or `ready` is not there at its end, or whose operating point found no current, prints no figure, so the row fails. A pulse source with 5 ns edges from the end of the ramp holds the step short where the time is read.

The bench runs with `rshunt=1e12` and the default gmin in place of the configuration's 1 Gohm shunt and gmin of 1e-10. The 1 Gohm shunts pull about 2.5 nA from each of the 23 extracted pieces of the core's gate net, and with them the cell without its start-up branch started by itself within the 1 ms ramp at every corner (the fault runs of `signoff run` at 285757d, where only the 1 us ramp still caught the fault). The slow ramp's step is at most a two-thousandth of the ramp. At a five-hundredth the kit's npn13G2 self-heating model stopped the 1 ms run at tt with "Timestep too small" near VDD = 0.8 V, where the core starts, and at a thousandth it still did at slow_hot under these options.

### Results

From `signoff sim signoff/quadgen.toml bias -j 4` at c3fdda7, on the extracted cell:

| Corner | Start-up (us) | IVGAI (uA) | VB (V) | IDD (mA) |
|---|---|---|---|---|
| tt | 0.046 | 178.9 | 1.406 | 1.61 |
| slow_hot | 0.499 | 161.8 | 1.391 | 1.46 |
| fast_cold | 0 | 199.2 | 1.422 | 1.78 |
| rc_high_fast | 0 | 164.2 | 1.429 | 1.48 |
| fast_hot_low | 0.364 | 195.9 | 1.396 | 1.77 |
| rc_low_slow | 0.146 | 197.1 | 1.364 | 1.77 |

`bias_startup` holds at every corner, the worst case always being the 1 us ramp. In the 1 ms runs the current and `ready` are in place about 0.2 ms before the ramp ends. The bench took 7 min 18 s of CPU for the six corners.

With the start-up branch left out (the `no_startup` fault, a scratch clone at c3fdda7 with the patch applied), both ramps stay at zero current at tt, fast_cold and rc_low_slow, so the slow case fails on its figure. At slow_hot and rc_high_fast the 1 ms run ends in "Timestep too small" in the self-heating model before the ramp ends, which voids the run. At fast_hot_low the core starts by itself in both ramps, 2.56 us after the fast one, which fails the row on its figure. The first drawn cell also had a weak pmos from PG to VDD, gated by `ready`, that held the core off until it started. It kept the zero state clean under the 1 Gohm shunts, but the start-up had to fight it (a shorter one failed to start at rc_high_fast), so it was taken out.

## Loop hand model

`sizing/loop.tcl` takes the thesis's Equation 5.2 in the A/(1+AT) form in dB of imbalance. IPTAT is VT ln 4 / R2 of the drawn core through its copy's width ratio, the comparator's Gm is 1 / (Re + re) from the drawn strips and the pair's twelve instances, the control pair's gain is tail x RL / 2 VT, and the VGA slope and the detector slope come from their own hand models. The loop time constant is C / (Gm S_d A_c S_v), 157 ns at tt, 254 ns at slow_hot and 98 ns at fast_cold. A 10 dB error stays inside the comparator's linear range at every corner (19 dB and more), so the model has no slewing part and settles to 0.2 dB in 3.9 tau, 0.4 us to 1.0 us. The range is the VGA model's ratio at the control pair's full swing, and the slew is the bench's step current over C. Both are compared with the sign-off figures, and the script fails on a factor of 2. The time constant and the settling time are printed only, because no bench measures them until the `lo` bench exists.

## Rules for blocks not built yet

Cases S2 and S3 of "Design review findings" set rules for benches that are not built yet (S1 is built into the output buffer above). Each rule stands until its block exists and a run shows that it handles the case.

Besides the plain operating point, the `dc` bench solves the operating point with `vint` forced to each clamp, because the load drop and so the follower VCE follow the control. It prints the largest VCE of all the solutions as `vce_max_v`.

At the slow and cold corner crossing (ss, wcs, -40 C, 2.375 V) we run `lo` and `startup` on `quadgen`, judged by the locked limits, as well as each sub-block's shortest bench. A reference that fails to start there, or a loop that cannot correct there, then shows up as a failed row.
