# carquad primitives

The carquad package draws arrays of matched devices into Magic's current edit cell for IHP
SG13G2. It is loaded with `package require carquad`, with `carquad/` on `auto_path`, and has two
procedures, `carquad::res_array` for rppd resistors and `carquad::cap_array` for cap_cmim
capacitors.

Options are `-name value` pairs in any order, and each has a default. All lengths are in um and
must lie on the 5 nm grid. Both procedures check every parameter before they draw anything. A bad
value raises a Tcl error with the errorcode `CARQUAD PARAMETER` and a message starting with
`carquad: `, and the cell stays as it was. A call that would reuse an instance name already in the
cell fails in the same way, so a second array in one cell needs its own `-prefix`.

Both procedures place only the devices, the dummies and the tie that joins the dummies. The caller
routes between units with paint and vias, using the boxes returned, and connects the tie, usually
to VSS.

Rule names and values are those of the SG13G2 layout rules as the kit's KLayout decks check them.
The size limits are those of the kit's Magic device generators.

## carquad::res_array

    set r [carquad::res_array -w 4 -l 20 -order {A B B A} -dummies 1 -space 0.48 -origin {0 0} -prefix r]

The strips are p+ poly resistors from the kit's generator (`magic::gencell sg13g2::rppd` with
`bar 0 guard 0 vias 1`). They stand vertically, side by side from left to right in the order of
`-order`, with `-dummies` dummy strips at each end. A metal1 strap over each dummy joins its two
heads and runs down into one metal1 tie rail under the whole array. There is no guard ring, so the
caller taps the substrate, as the test cell test_res_array does with a ptap under the rail.

| Option | Default | Meaning | Check |
|---|---|---|---|
| `-w` | 4 | strip width of the poly body | number on the grid, at least 0.5 (Rppd.a, min. GatPoly width) |
| `-l` | 20 | strip length, the SalBlock body between the heads | number on the grid, at least 0.5 (Rppd.e, min. SalBlock length) |
| `-order` | `{A B B A}` | labels of the matched strips, left to right | non-empty list of names, common-centroid (`carquad::off_centre`) |
| `-dummies` | 1 | dummy strips at each end | whole number, at least 1 |
| `-space` | 0.48 | gap between neighbouring strips' poly bodies | number on the grid, at least 0.31 (EXTB.b, min. EXTBlock space) |
| `-origin` | `{0 0}` | lower-left corner of the returned `bbox` | two numbers on the grid |
| `-prefix` | `r` | start of the instance names | a letter followed by letters, digits and _ |

The default space of 0.48 is the generator's own finger spacing. The least space is set by the
EXTBlock over each strip's body, because the SalBlock (Sal.b) and pSD (pSD.b) of neighbouring
strips merge in the GDS that Magic writes. With the default options and a space of 0.31, the kit's
KLayout deck for the front-end rules and its maximal deck report no errors. At a space of 0.18 the
maximal deck reports five EXTB.b errors.

The matched strips are named `${prefix}${label}_${index}`, for example `rA_0 rB_1 rB_2 rA_3`. The
dummies are named `${prefix}dummy${k}`, with k counting from 0 left to right.

The procedure returns a dict.

| Key | Value |
|---|---|
| `strips` | the matched strips from left to right, each a dict `{label L index I instance NAME top {x1 y1 x2 y2} bottom {x1 y1 x2 y2}}`, where `index` is the strip's position in `-order` from 0 and `top` and `bottom` are the metal1 head pads at its upper and lower end |
| `tie` | `{x1 y1 x2 y2}` of the dummies' metal1 tie rail, 0.5 tall, at the bottom of the bbox |
| `bbox` | `{x1 y1 x2 y2}` around all the Magic paint, from the rail to the top of the poly heads (the pSD and SalBlock implants in the GDS reach up to 0.18 um further) |
| `pitch` | the strip pitch, `w + space` |

For routing, each head pad is metal1 0.29 tall, from 0.095 to 0.385 past the end of the body and
0.02 in from the strip's sides. Over it lie a row of via1 and a metal2 pad from 0.055 to 0.425 past
the body and 0.07 in from the sides. On strips under 0.53 wide the metal2 pad is widened to the
full strip to meet M2.d. These are the shapes the generator draws with bar 0, guard 0 and vias 1,
and they let a route leave a head straight on metal2. The rail lies 0.3 under the bottom pads
(M1.e), and metal2 may cross it.

## carquad::cap_array

    set c [carquad::cap_array -size 4.9 -grid {{A B} {B A}} -space 0.6 -ring 1 -origin {0 0} -prefix c]

The units are square MIM capacitors from the kit's generator (`magic::gencell sg13g2::cap_cmim`
with `w = l = size`). They sit on the grid given, rows from top to bottom, inside `-ring` rings of
dummy units, all on one pitch.

| Option | Default | Meaning | Check |
|---|---|---|---|
| `-size` | 4.9 | MIM side | number on the grid, from 2.0 to 30, the generator's `wmin` and `wmax` (stricter than MIM.a 1.14, MIM.f 1.30 um2 and MIM.g 5625 um2) |
| `-grid` | `{{A B} {B A}}` | labels of the matched units, rows from top to bottom | non-empty rectangular list of names, with each label's mean row and mean column at the centre |
| `-space` | 0.6 | gap between neighbouring units' Metal5 bottom plates, so that MIM to MIM is `space + 1.2` | number on the grid, at least 0.6 (MIM.b, min. MIM space 0.60, and M5.f for wide Metal5) |
| `-ring` | 1 | rings of dummy units | whole number, at least 1 |
| `-origin` | `{0 0}` | lower-left corner of the returned `bbox` | two numbers on the grid |
| `-prefix` | `c` | start of the instance names | a name |

The matched units are named `${prefix}${label}_${R}_${C}`, for example `cA_0_0`. The dummies are
named `${prefix}dummy_${i}_${j}`, with i and j counted from the top left over the whole array
including the ring.

The procedure returns a dict.

| Key | Value |
|---|---|
| `units` | the matched units row by row from the top, each a dict `{label L row R col C instance NAME top {x1 y1 x2 y2} bottom {x1 y1 x2 y2}}`, where `row` and `col` index `-grid` from 0, `top` is the TopMetal1 (metal6) over the MIM and `bottom` is the whole Metal5 plate |
| `tie` | `{layer metal5 box {x1 y1 x2 y2}}` for the Metal5 tie rail, 1.0 tall, along the bottom of the bbox |
| `bbox` | `{x1 y1 x2 y2}` |
| `pitch` | the unit pitch, `size + 1.2 + space` |

The dummies are tied together so that LVS drops them as shorted. Neighbouring dummies' bottom
plates are bridged on Metal5 across the gap, so the plates of a ring form one closed Metal5 ring.
Each dummy's top joins the Metal5 through a TopMetal1 stub 1.64 wide and one TopVia1 on the
dummy's outward side. In the outer ring the via sits in a Metal5 tab 0.95 outside the array. These
tabs set the bbox 0.95 out on the left, right and top, and the bottom row's tabs land on the tie
rail. In an inner ring the stub crosses the gap to the next dummy out. The gaps between the ring
and the matched units, and between matched units, stay empty for the caller's wiring.

Wiring between units has to meet these rules of the kit's deck.

| Wiring | What it needs | Rules |
|---|---|---|
| TopMetal1 wire between two units | `-space` of at least 3.32, as TopMetal1 is at least 1.64 wide and 1.64 from other TopMetal1 and a unit's top sits 0.8 inside its plate. The wire then also stays 0.6 from any MIM it does not cover. | TM1.a, TM1.b, MIM.e |
| Metal5 wire between plates | `-space` of at least 0.2 + 2 x 0.24 = 0.68, or 0.6 on each side next to a plate over 10 um wide | Mn.a, Mn.e, Mn.f |
| A matched bottom plate's way out | The dummies' Metal5 ring is closed, so the wire hops to TopMetal1 through a TopVia1 on a Metal5 wire outside any MIM, or the plate is labelled inside. | |
| TopMetal1 out of the array | It crosses the ring over the gaps between dummies, which needs `-space` of at least 3.32. | TM1.a, TM1.b |

The test cell test_cap_array is a worked example, with tops on TopMetal1, bottoms on Metal5 and
`-space 3.4`.

## Test cells

| Cell | Contents | Ports |
|---|---|---|
| `test_res_array` | A and B, each two 4 x 30 um strips in series, order A B B A, one dummy each end, ptap | A1 A2 B1 B2 VSS |
| `test_cap_array` | A and B, each two 8 x 8 um units, grid {{A B} {B A}}, one dummy ring, space 3.4 | A1 A2 (top and bottom of A) B1 B2 VSS |

In test_cap_array a space of 3.4 leaves room for one TopMetal1 wire in each channel. That wire
needs 3.32, which is TM1.b of 1.64 on each side of a 1.64 wide wire, less the 0.8 on each side by
which the tops sit inside their plates.

The benches res_match_tb and cap_match_tb print `ratio_error_pct`. The primitives sign-off
configuration takes the sigma of 40 mismatch samples in the rows `res_ratio_sigma` and
`cap_ratio_sigma`, each at most 0.2 %. In the kit's models the relative sigma of one element is
1.5 % / sqrt(w l) for rppd (`smm_rsh`, with w and l in um) and 1 % / sqrt(area) for cap_cmim
(`cap_carea_mm`). The ratio of two such elements has sqrt(2) times that over the square root of
each one's units. For the 8 x 8 um units of test_cap_array this gives 1 % / sqrt(64) per unit and
about 0.125 % for the ratio of two pairs.

| Row | Hand estimate | Sign-off run, 40 samples at tt | Limit |
|---|---|---|---|
| `res_ratio_sigma` | 0.137 % | 0.138 % | 0.2 % |
| `cap_ratio_sigma` | 0.125 % | 0.153 % | 0.2 % |

The figures are from `signoff run signoff/primitives.toml` on the extracted test cells. The test
resistor strips were 4 x 20 um at first, which gave 0.170 %; at 4 x 30 um the row has a third more
margin, which matters because the sigma of 40 samples is itself uncertain by about 11 %.
