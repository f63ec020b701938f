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
| `-route` | `none` | `cross` also draws matched wiring for a 2 x 2 cross (see below) | `none` or `cross`; for `cross` see the limits below |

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
| `terminals` | only with `-route cross`: for each label a dict `{top {layer metal6 box {x1 y1 x2 y2}} bottom {layer metal4 box {x1 y1 x2 y2}}}`, the ends of its wiring at the edge of the bbox |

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
| A matched bottom plate's way out | The dummies' Metal5 ring is closed, so the wire hops to TopMetal1 through a TopVia1 on a Metal5 wire outside any MIM, drops through Via4 on a Metal5 tab to Metal4 under the ring (as `-route cross` does, with the Via4 0.81 from the MIM as in rccr), or the plate is labelled inside. | |
| TopMetal1 out of the array | It crosses the ring over the gaps between dummies, which needs `-space` of at least 3.32. | TM1.a, TM1.b |

### Matched wiring

With `-route cross` the procedure also wires a 2 x 2 cross such as `{{A B} {B A}}`, and this is
the only case in the package where the primitive draws the wiring itself. We call the label at the
top left A and the other one B. B's wiring is A's turned by 90 degrees clockwise about the centre
of the matched units, apart from the crossing in the middle, so every piece of wiring near A's
plates has a twin near B's.

The tops are joined on TopMetal1. Each of A's units has a stub (1.64 wide) to the middle column
channel, where a 1.9 um strip joins the two and runs on up out of the array. B's stubs go to the
middle row channel, whose strip runs out at the right. In the middle, B's strip stops 1.64 short of
A's on both sides and crosses over it on a TopMetal2 bridge, 2.0 wide, with a TopVia2 in a 1.9 um
pad at each end.

The bottoms are joined on Metal4 under the innermost dummy ring. Each matched plate has a Metal5 tab
with a Via4 array on both of its outer sides, so the four units have eight drops, all alike. Under
every side of the ring run two Metal4 lanes 0.6 wide, an inner one 1.0 in from the ring's inner
edge and an outer one 0.3 in from its outer edge. On each side the drop of the left-hand unit (seen
from the centre) joins the inner lane, and the drop of the right-hand unit passes under it on Metal3
to the outer lane. This puts A on the inner lane at the top and bottom and on the outer lane at the
left and right, and B the other way round. The dummy plates and their Metal5 bridges cover the
lanes, so the tops reach them only through that shield. Each label leaves from the bottom corner
where its two lanes meet.

| Terminal | Layer | Place |
|---|---|---|
| A top | TopMetal1 (metal6), 1.9 wide | top edge, on the centre line |
| B top | TopMetal1 (metal6), 1.9 wide | right edge, on the centre line |
| A bottom | Metal4, 0.6 wide | left edge, next to the bottom left corner dummy |
| B bottom | Metal4, 0.6 wide | bottom edge, under the tie rail, next to the bottom right corner dummy |

Each terminal box is the last 0.95 (1.95 for B's bottom, across the rail) of the wire, from the
outer dummies' plates to the bbox edge. The caller routes on from there.

| Limit of `-route cross` | Reason |
|---|---|
| a 2 x 2 grid with one label on each diagonal | the scheme is drawn for that case only |
| `-space` at least 3.58 | the 1.9 um strips and TopVia2 pads in the middle channels, TM1.b 1.64 from the unit tops, which sit 0.8 inside their plates |
| `-space` a multiple of 0.01 | puts the centre on the 5 nm grid, so that the turned copies land exactly |
| `-size` at least 5.62 - space (2.04 at the least space) | TM1.b 1.64 between a unit's stub and the other label's strip or pad |

A unit's top is 0.8 inside its plate only from a side of 2.04 up, which the last limit ensures.

The benches drive both tops and read the current of each bottom, so what counts is the coupling
from A's and B's tops together into A's bottoms against the same into B's. The 90 degree turn maps
A's bottoms onto B's and the tops' wiring onto itself, except for the bridge, the two strip exits
and the bottoms' ways out. The bridge is mirror symmetric about the vertical centre line, which
also swaps A and B. The two strip exits map
onto each other: the top exit over the lanes on top couples into A as the right exit over the lanes
on the right couples into B, and the other way round. The exits matter because Magic's extraction
still couples a top wire to the Metal4 under the dummies' Metal5, slightly. The terminals at the
bottom corners are out of reach of every top wire. An earlier layout, with only A's lanes under the
right exit, read +0.030 fF.

The table gives Magic's extraction of the flattened GDS for several arrays, as the coupling from
both tops into A's bottoms less the coupling into B's. The remainder grows as the units shrink,
because the unit stubs then come within Magic's 8 um halo of the bridge, which is mirror symmetric
but not symmetric under the turn.

| Size | Space | Rings | Tops into A2 less tops into B2 | About, of the pair's capacitance |
|---|---|---|---|---|
| 30 | 3.58 | 1 | 0.0000 fF | 0 % |
| 16 | 3.6 | 1 | 0.0000 fF | 0 % |
| 8 | 3.6 | 1 and 2 | +0.0002 fF | +0.0001 % |
| 8 | 5.0 | 1 and 3 | -0.0044 fF | -0.002 % |
| 6 | 3.6 | 1 | +0.0018 fF | +0.002 % |
| 4 | 3.6 | 1 | +0.0110 fF | +0.02 % |
| 3 | 3.6 | 1 | +0.0164 fF | +0.06 % |
| 2.04 | 3.58 | 1 | +0.0196 fF | +0.15 % |

The percentages scale the 196.6 fF of two 8 x 8 um units by area, so they are rough for small
units. Around a side of 3 um the wiring alone uses up the 0.05 % that the test array is allowed.
Every array in the table passes the kit's back-end and maximal KLayout decks.

The test cell test_cap_array is a worked example, with `-route cross` and `-space 3.6`.

## Test cells

| Cell | Contents | Ports |
|---|---|---|
| `test_res_array` | A and B, each two 4 x 30 um strips in series, order A B B A, one dummy each end, ptap | A1 A2 B1 B2 VSS |
| `test_cap_array` | A and B, each two 8 x 8 um units, grid {{A B} {B A}}, one dummy ring, space 3.6, `-route cross` | A1 A2 (top and bottom of A) B1 B2 VSS, on the terminals |

test_cap_array takes a space of 3.6, a little above the 3.58 that `-route cross` needs. Its
wiring used to be drawn in the cell script, with A's tops around the top and right, B's down the
middle, A's bottoms around the left and bottom and B's across the middle. That gave A and B
different wiring and a ratio error of -0.23 % without mismatch. The couplings between the ports
compare as follows (Magic's extraction in the sign-off netlist, in fF).

| Coupling | Before, at 5032522 | After, at bdfc58c |
|---|---|---|
| A1 to A2 | 1.625 | 1.815 |
| B1 to B2 | 1.931 | 1.792 |
| B1 to A2 | 0.414 | 0.398 |
| A1 to B2 | 0.561 | 0.420 |
| Both tops into A2 | 2.039 | 2.213 |
| Both tops into B2 | 2.492 | 2.213 |
| A1 to B1 | 2.712 | 2.893 |
| A2 to B2 | 1.681 | 2.242 |
| A1 and B1 to VSS | 3.919 and 0.486 | 3.863 and 3.863 |
| A1 and B1 to the substrate | 1.977 and 1.066 | 1.569 and 1.911 |
| A2 and B2 to VSS | 2.372 and 0.322 | 13.189 and 13.469 |
| A2 and B2 to the substrate | 2.522 and 2.122 | 10.642 and 10.706 |

After the change, both tops together couple equally into A2 and B2 to 0.0002 fF, which is what the
bench reads. Each top alone into its own bottom still differs by 0.022 fF (A1 to A2 against B1 to
B2), and the cross terms by the same amount the other way, so a circuit that drives only one top
sees about 0.011 %. The bottoms now run under the ring on Metal4, which brings each to about 24 fF
to VSS and the substrate (from 4.9 and 2.4 fF), 0.34 fF more on B2, whose exit crosses the rail.
The bridge adds 0.34 fF from B1 to the substrate.

The benches res_match_tb and cap_match_tb print `ratio_error_pct`. The primitives sign-off
configuration takes the sigma of 40 mismatch samples in the rows `res_ratio_sigma` and
`cap_ratio_sigma`, each at most 0.2 %. In the kit's models the relative sigma of one element is
1.5 % / sqrt(w l) for rppd (`smm_rsh`, with w and l in um) and 1 % / sqrt(area) for cap_cmim
(`cap_carea_mm`). The ratio of two such elements has sqrt(2) times that over the square root of
each one's units. For the 8 x 8 um units of test_cap_array this gives 1 % / sqrt(64) per unit and
about 0.125 % for the ratio of two pairs.

Two more rows, `res_ratio_systematic` and `cap_ratio_systematic`, read the same figure at every
corner without mismatch, between -0.05 % and +0.05 %. A sigma row cannot see a systematic error,
because it is taken about the mean. test_res_array is extracted with wire resistance
(`parasitics = "rc"`), because at DC the resistance of the wiring is the only way its layout can
unbalance the ratio.

| Row | Hand estimate | tt | slow_hot | fast_cold | Limit | Run |
|---|---|---|---|---|---|---|
| `res_ratio_sigma` | 0.137 % | 0.138 % | | | 0.2 % | sign-off at bdfc58c, 40 samples at tt |
| `cap_ratio_sigma` | 0.125 % | 0.144 % | | | 0.2 % | sign-off at bdfc58c, 40 samples at tt |
| `res_ratio_systematic` | 0 | +0.038 % | +0.034 % | +0.042 % | -0.05 to 0.05 % | sign-off at bdfc58c |
| `cap_ratio_systematic` | 0 | +0.0001 % | +0.0001 % | +0.0001 % | -0.05 to 0.05 % | sign-off at bdfc58c |
| res, no mismatch, without wire resistance | | 0.000 % | 0.000 % | 0.000 % | | `signoff sim ... res_match --samples 0` at 5032522 |
| cap, no mismatch, old wiring | | -0.230 % | -0.209 % | -0.255 % | | `signoff sim ... cap_match --samples 0` at 5032522 |

The sign-off runs are `signoff run signoff/primitives.toml` on the extracted test cells. The test
resistor strips were 4 x 20 um at first, which gave 0.170 %; at 4 x 30 um the row has a third more
margin, which matters because the sigma of 40 samples is itself uncertain by about 11 %. The
`cap_ratio_sigma` figure was 0.153 % with the old wiring. The new netlist lists the devices in
another order, which most likely hands each device other random values in every sample, and the
change is within that uncertainty.

test_res_array reads +0.038 % at tt, close to its limit, because B's two strips are joined by a
short Metal2 bar between neighbouring heads while A's outer strips are joined by a longer Metal2
loop under the rail, 1.5 ohm more (7.56 against 6.07 ohm with vias). The other corners scale with
the strips' resistance. A and B strips at the ends and the middle cannot have links of one shape in
a single row, so a smaller error needs a link for B of the same resistance as A's, or ports that
take both links out of the measurement.
