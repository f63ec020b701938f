# quadgen design

`quadgen` turns a differential LO anywhere from 1 GHz to 3 GHz into I and Q outputs 90 degrees apart, from a 2.5 V supply and about 6 mA. The LO is AC coupled onto an RC-CR network, whose two arms are in quadrature at every frequency but equal in amplitude only at f0, which we centre at 2 GHz. Over the band, and with the rppd and cap_cmim corners and temperature moving f0 by roughly 20 percent either way, the bare network can be up to about 8 dB out of balance. Each arm therefore drives a current-steering VGA, and an amplitude loop (matched detectors, a comparator and an integrator) steers the two gains in opposite directions until I and Q are equal. The loop corrects amplitude only, so the phase accuracy rests on the network and on keeping everything after it identical in the I and Q paths, from the VGA input load to the mirrored layout. Emitter followers drive the 0.5 pF pin loads, and every figure is signed off after extraction over six corners and a 40-sample Monte Carlo.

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

The last figure is the point of the cell: the network's phase moves by a few thousandths of a degree over the whole control range. The kit's npn13G2 finds no operating point from a cold start at 125 C without gmin stepping (one device alone shows it, with "The temperature limiting function received NaN"), so the bench sets `.nodeset` guesses on the main nets, and the configuration gives `rshunt=1e12` for the extracted nets that only capacitors reach. A run takes 1 to 4 s at 27 C and below and 25 to 41 s at 125 C and in the 27 C crossings, where every analysis still steps gmin.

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

## Rules for blocks not built yet

Cases S1 to S3 of "Design review findings" set rules for blocks and benches that are not built yet. Each rule stands until its block exists and a run shows that it handles the case.

The output buffer drives each sink's gate, AC coupled, from a small resistor in its own follower's collector, so that the sink current rises as the follower current falls, and the minimum follower current is checked at slow_hot. Driving the sink from the opposite output phase peaks a quarter cycle late and makes the follower cut off sooner, and any other fix must meet that case.

Besides the plain operating point, the `dc` bench solves the operating point with `vint` forced to each clamp, because the load drop and so the follower VCE follow the control. It prints the largest VCE of all the solutions as `vce_max_v`.

At the slow and cold corner crossing (ss, wcs, -40 C, 2.375 V) we run `lo` and `startup` on `quadgen`, judged by the locked limits, as well as each sub-block's shortest bench. A reference that fails to start there, or a loop that cannot correct there, then shows up as a failed row.
