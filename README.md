# carquad

carquad is a Tcl library of matched layout primitives for the IHP SG13G2 process, drawn by procedures that run in Magic, and `quadgen`, a wideband feedback quadrature generator built from them. The generator splits a 1 GHz to 3 GHz LO into I and Q with an RC-CR network centred at 2 GHz, and an amplitude loop (npn13G2 VGAs, HBT detectors and an integrator) equalises I and Q at 2.5 V. The design is described in `doc/design.md`, the primitives in `doc/primitives.md`, and the findings of the design review with their status in `doc/design_review.rst`.

## What is built

| Part | Files | State |
|---|---|---|
| Resistor array | `carquad/res_array.tcl`, test cell `test_res_array` | signed off in `signoff/primitives.toml`: ratio sigma 0.138 %, systematic 0.000 % (run at 52e3c92) |
| Capacitor array | `carquad/cap_array.tcl` (`-route cross` for a matched 2 x 2 cross), test cell `test_cap_array` | signed off: ratio sigma 0.144 %, systematic +0.0001 % (run at bdfc58c) |
| npn13G2 pair and quad | `carquad/hbt_pair.tcl`, test cell `test_hbt_pair` | signed off: offset sigma 1.17 mV (run at 3448030) |
| Current mirror | `carquad/mos_mirror.tcl`, test cell `test_mos_mirror` | signed off: ratio sigma 0.302 % (run at 302746d) |
| Wires, vias and pins | `carquad/route.tcl` | shared by every cell script |
| RC-CR network | `cells/rccr.tcl`, `xschem/rccr.sch`, bench `xschem/benches/rccr_tb.sch` | its own rows met in `signoff/quadgen.toml`: phase error 0.054 deg, 0.134 deg worst of 40 (run at 78141aa) |
| VGA | `cells/vga.tcl`, `xschem/vga.sch`, bench `xschem/benches/vga_tb.sch` | its own rows met in `signoff/quadgen.toml`: phase error 0.49 deg, 1.42 deg worst of 40, largest VCE 1.29 V, gain 2.6 to 6.2 dB at 3 GHz (run at 78141aa) |
| Output buffer | `cells/outbuf.tcl`, `xschem/outbuf.sch`, bench `xschem/benches/outbuf_tb.sch` with `benches/follower_current.tcl` | drc, lvs and pex pass; phase error 0.66 deg, 1.72 deg worst of 40, PSRR 44.0 dB with ideal controls and references, largest VCE 0.91 V; swing 80.8 mVpp at slow_hot against 250 and least follower current 0.086 mA at rc_high_fast against 0.1, both open (run at f912c4f), see `doc/design.md` |
| Detector | `cells/detector.tcl`, `xschem/detector.sch`, bench `xschem/benches/detector_tb.sch` | drc, lvs and pex pass; slope 13.9 mV/dB at slow_hot against 25 and offset 0.167 dB worst of 40 against 0.15, both open (run at f912c4f), see `doc/design.md` |
| Loop | `cells/loop.tcl`, `xschem/loop.sch`, bench `xschem/benches/loop_tb.sch` | drc, lvs and pex pass; range 13.8 dB at rc_low_slow (at least 12), comparator offset 3.23 mV worst of 40 (at most 3.5), slew 0.20 to 0.29 V/us (signoff sim at 285757d), see `doc/design.md` |
| Bias | `cells/bias.tcl`, `xschem/bias.sch`, bench `xschem/benches/bias_tb.sch` | drc, lvs and pex pass; start-up 0.50 us at slow_hot (at most 1), VGA reference 162 to 199 uA, VB 1.36 to 1.43 V (signoff sim at c3fdda7), see `doc/design.md` |
| Hand sizing | `sizing/quadgen_sizing.tcl`, one model per block (`sizing/rccr.tcl`, `sizing/vga.tcl`, `sizing/outbuf.tcl`, `sizing/detector.tcl`, `sizing/loop.tcl`) | RC-CR f0, VGA operating point, gain and ratio slope, the buffer's loop gain and load current, the detector's gain and slope, the loop's range, slew, time constant and settling, each compared with the sign-off report where a bench measures it |

Everything else of the plan, and every unmet row above, is open and listed in `signoff/pending`.

## Set-up

Two commands build and check everything on a fresh machine:

    make          # every layout, netlist and bench deck, from source, into build/
    make test     # the tests, then signoff run on every configuration

`make test` fails when a test fails or a sign-off run ends in FAIL or ERROR. A sign-off run that ends in SIGNOFF OPEN has all its failures on `signoff/pending`; only a last line of SIGNOFF PASS is signed off. `.ci/run` installs what is missing, runs `make test` and prints the pending list.

The project needs:

| Tool | Use |
|---|---|
| IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`) | devices, rules, models |
| Magic | draws the layouts from `cells/*.tcl` |
| KLayout (Python module in `PYTHON_EXE`) | adds EXTBlock over rppd, kit DRC |
| netgen | LVS |
| xschem | schematics and testbenches |
| ngspice | simulation |
| Tcl 8.6 with tcllib | tests, hand sizing |
| `signoff` | the project's sign-off |

## Using the library in Magic

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

    % lappend auto_path /path/to/carquad/carquad
    % package require carquad
    % load my_array
    % carquad::res_array -w 4 -l 20 -order {A B B A} -dummies 1

Every procedure checks its parameters against the kit's rules first and stops with an error, drawing nothing, when one is out of range.

## Repository

| Folder | Contents |
|---|---|
| `carquad/` | the Tcl package, one primitive per file |
| `cells/` | one Magic Tcl build script per layout cell |
| `xschem/` | schematics, symbols and `benches/` |
| `sizing/` | hand sizing, with the trial and study decks behind its constants |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests, `cases/` (own inputs), `faults/` (planted bugs) |
| `doc/` | design description and design review |
