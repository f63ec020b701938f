# carquad primitives: matched resistors and capacitors

`package require carquad` (with `carquad/` on `auto_path`) gives two procedures that draw into
Magic's current edit cell, IHP SG13G2. Both check every parameter before drawing anything: a bad
value stops with `carquad::fail` (Tcl error, errorcode `CARQUAD PARAMETER`, message starting
`carquad: `) and leaves the cell as it was. All lengths are in um and must lie on the 5 nm grid.
Options are `-name value` pairs in any order; each has a default. Instance names that are already
in the cell are refused too (call twice with different `-prefix`).

Both only place devices, dummies and the dummy tie. The caller routes between units, from the boxes
returned, with paint and vias, and connects the tie (usually to VSS).

Rule names and values are those of the SG13G2 layout rules, as the kit's KLayout deck checks them,
and the size limits are those of the kit's Magic device generators.

## carquad::res_array

    set r [carquad::res_array -w 4 -l 20 -order {A B B A} -dummies 1 -space 0.48 -origin {0 0} -prefix r]

Matched p+ poly resistor strips (`magic::gencell sg13g2::rppd ... bar 0 guard 0 vias 1`), vertical,
side by side from left to right in `-order`, with `-dummies` dummy strips at each end. Each dummy's
two heads are joined by a metal1 strap over the dummy, down into one metal1 tie rail under the whole
array. No guard ring: the caller taps the substrate (`cells/test_res_array.tcl` puts a ptap under
the rail).

| option | default | meaning | checked against |
|---|---|---|---|
| `-w` | 4 | strip width (poly body) | number, grid, >= 0.5: Rppd.a (Min. GatPoly width) |
| `-l` | 20 | strip length (SalBlock body between the heads) | number, grid, >= 0.5: Rppd.e (Min. SalBlock length) |
| `-order` | `{A B B A}` | labels of the matched strips, left to right | non-empty list of names, common-centroid (`carquad::centred`) |
| `-dummies` | 1 | dummy strips at each end | whole number >= 1 |
| `-space` | 0.48 | gap between neighbouring strips' poly bodies | number, grid, >= 0.31: EXTB.b (Min. EXTBlock space); the default is the kit generator's own finger spacing |
| `-origin` | `{0 0}` | lower-left corner of the returned `bbox` | two numbers on the grid |
| `-prefix` | `r` | start of the instance names | a name (letter, then letters, digits, _) |

Instances: matched strips `${prefix}${label}${index}` (`rA0 rB1 rB2 rA3`), dummies
`${prefix}dummy${k}` (k from 0, left to right).

Returns a dict:

| key | value |
|---|---|
| `strips` | list, left to right, of dicts `{label L index I instance NAME top {x1 y1 x2 y2} bottom {x1 y1 x2 y2}}`; `index` is the strip's position in `-order` (from 0); `top`/`bottom` are the metal1 head pads at the strip's upper and lower end |
| `tie` | `{x1 y1 x2 y2}`, the metal1 tie rail of the dummies, 0.5 tall, at the bottom of the bbox |
| `bbox` | `{x1 y1 x2 y2}` of all Magic paint drawn (rail to the top of the poly heads); the implants in the GDS (pSD, SalBlock) reach up to 0.18 um further |
| `pitch` | strip pitch, `w + space` |

Geometry, for routing: a head pad is metal1 0.29 tall (0.095 to 0.385 past the body end, 0.02 in
from the strip's sides) under a row of via1 and a metal2 pad (0.055 to 0.425 past the body end,
0.07 in from the sides; widened to the full strip for strips under 0.53 wide, M2.d). So route on
metal2 straight from a head. The rail lies 0.3 under the bottom pads (M1.e); metal2 may cross it.

## carquad::cap_array

    set c [carquad::cap_array -size 4.9 -grid {{A B} {B A}} -space 0.6 -ring 1 -origin {0 0} -prefix c]

Square MIM units (`magic::gencell sg13g2::cap_cmim`, `w = l = size`) on the grid given (rows from
top to bottom), inside `-ring` rings of dummy units, all on one pitch.

| option | default | meaning | checked against |
|---|---|---|---|
| `-size` | 4.9 | MIM side | number, grid, >= 2.0 and <= 30: the kit generator's `wmin`/`wmax` (stricter than MIM.a 1.14, MIM.f 1.30 um2, MIM.g 5625 um2) |
| `-grid` | `{{A B} {B A}}` | labels of the matched units, rows top to bottom | non-empty, rectangular, names, each label's mean row and mean column at the centre |
| `-space` | 0.6 | gap between neighbouring units' Metal5 bottom plates; MIM to MIM is `space + 1.2` | number, grid, >= 0.6: MIM.b (Min. MIM space 0.60; also M5.f, wide Metal5 space) |
| `-ring` | 1 | rings of dummy units | whole number >= 1 |
| `-origin` | `{0 0}` | lower-left corner of the returned `bbox` | two numbers on the grid |
| `-prefix` | `c` | start of the instance names | a name |

Instances: matched `${prefix}${label}_${R}_${C}` (`cA_0_0`), dummies `${prefix}dummy_${i}_${j}`
(i, j over the whole array including the ring, from the top left).

Returns a dict:

| key | value |
|---|---|
| `units` | list, row by row from the top, of dicts `{label L row R col C instance NAME top {x1 y1 x2 y2} bottom {x1 y1 x2 y2}}`; `row`/`col` index `-grid` from 0; `top` is the TopMetal1 (metal6) over the MIM, `bottom` the whole Metal5 plate |
| `tie` | `{layer metal5 box {x1 y1 x2 y2}}`: the Metal5 tie rail, 1.0 tall, along the bottom of the bbox |
| `bbox` | `{x1 y1 x2 y2}` |
| `pitch` | unit pitch, `size + 1.2 + space` |

How the dummies are tied (so that LVS drops them as shorted): neighbouring dummies' bottom plates
are bridged on Metal5 across the gap, so the ring's plates form one closed Metal5 ring; every dummy's
top is joined to the Metal5 by a TopMetal1 stub (1.64 wide) and one TopVia1 on its outward side, in
a Metal5 tab 0.95 outside the array for the outer ring (these tabs set the bbox: 0.95 left, right and
top, and the rail at the bottom), or across the gap to the next dummy out for inner rings. The
bottom row's tabs land on the tie rail. The gaps between the ring and the matched units, and between
matched units, are left empty for the caller's wiring.

Routing between units (what the kit's deck asks):
- TopMetal1 is at least 1.64 wide and 1.64 from other TopMetal1 (TM1.a, TM1.b), and a unit's top
  sits 0.8 inside its plate, so a TopMetal1 wire between two units needs `-space` >= 3.32. It must
  also stay 0.6 from any MIM it does not cover (MIM.e), which then holds.
- Metal5 wires between plates need `-space` >= 0.2 + 2 x 0.24 = 0.68 (Mn.a, Mn.e); next to a plate
  over 10 um wide, 0.6 each side (Mn.f).
- The Metal5 ring of the dummies is closed: a matched bottom plate leaves the array by hopping to
  TopMetal1 (TopVia1 on a Metal5 wire, outside any MIM) or is labelled inside; TopMetal1 crosses
  the ring over the gaps between dummies (`-space` >= 3.32).
`cells/test_cap_array.tcl` is a worked example (tops on TopMetal1, bottoms on Metal5, `-space 3.4`).

## Test cells

| cell | what | ports |
|---|---|---|
| `test_res_array` | A and B, each two 4 x 20 um strips in series, order A B B A, one dummy each end, ptap | A1 A2 B1 B2 VSS |
| `test_cap_array` | A and B, each two 8 x 8 um units, grid {{A B} {B A}}, one dummy ring, space 3.4 | A1 A2 (top, bottom of A) B1 B2 VSS |

Their benches (`xschem/benches/res_match_tb.sch`, `cap_match_tb.sch`) print `ratio_error_pct`, and
`signoff/primitives.toml` judges the sigma of 40 mismatch samples (rows `res_ratio_sigma`,
`cap_ratio_sigma`, at most 0.2 %). The kit's models give a relative sigma per element of
1.5 % / sqrt(w l) for rppd (`smm_rsh`, with w and l in um) and 1 % / sqrt(area) for cap_cmim
(`cap_carea_mm`), so the ratio of two such elements has sqrt(2) times that over the square root of
each one's units.
