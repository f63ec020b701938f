# carquad primitives

The carquad package draws arrays of matched devices into Magic's current edit cell for IHP
SG13G2. It is loaded with `package require carquad`, with `carquad/` on `auto_path`, and has four
procedures, `carquad::res_array` for rppd resistors, `carquad::cap_array` for cap_cmim
capacitors, `carquad::hbt_pair` for npn13G2 transistors and `carquad::mos_mirror` for current
mirrors of sg13_hv_nmos or sg13_hv_pmos.

Options are `-name value` pairs in any order, and each has a default. All lengths are in um and
must lie on the 5 nm grid. Every procedure checks all its parameters before it draws anything. A bad
value raises a Tcl error with the errorcode `CARQUAD PARAMETER` and a message starting with
`carquad: `, and the cell stays as it was. A call that would reuse an instance name already in the
cell fails in the same way, so a second array in one cell needs its own `-prefix`.

res_array places only the strips, the dummies and the tie that joins the dummies. The caller
routes between strips with paint and vias, using the head pads returned, and connects the tie,
usually to VSS. cap_array does the same by default, and with `-route cross` it also wires a 2 x 2
cross so that both labels get wiring of the same shape, and returns the ends of that wiring.
hbt_pair joins the instances of each device, because its users need the matched nets, and returns
a Metal3 spine for each terminal of each device. The mirror comes wired, and the caller only
connects its rails.

Rule names and values are those of the SG13G2 layout rules as the kit's KLayout decks check them.
The size limits are those of the kit's Magic device generators, and for hbt_pair those of the
kit's KLayout PCell and model.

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

With `-route cross` the procedure also wires a 2 x 2 cross such as `{{A B} {B A}}`, the only
grid whose wiring cap_array draws itself. We call the label at the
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

## carquad::hbt_pair

    set q [carquad::hbt_pair -grid {{A B} {B A}} -nx 1 -dummies 1 -space 0 -origin {0 0} -prefix q]

Each entry of the grid is one npn13G2 instance, and all instances of a label are joined in
parallel into one device. A row like `{{A B B A}}` and a grid like `{{A B} {B A}}` both work, and
so does a steering quad of four labels such as `{{A B C D} {D C B A}}`. Every row gets
`-dummies` dummy instances at each end, with C and B tied to the substrate and the emitter open.

The instances are the kit's own PCell, not Magic's npn generator, whose GDS the kit's deck
refuses. On the first call for a given Nx the procedure writes a small Python script into
`pcells/` under Magic's working folder (or into `carquad::hbt::folder` when that is set), runs it
with `klayout -zz -r`, and reads the GDS it writes after `gds readonly true`. The script places
the SG13_dev PCell `npn13G2` with `{"Nx": "N"}` and copies it into the static cell
`carquad_npn13G2_nxN`. As the cell is read-only, Magic writes the PCell's own shapes into the
caller's GDS. With Nx = 1 an instance is 6.7 x 7.11 um including its substrate ring and pSD, and
each further emitter adds 1.85 um of width. Keep `pcells/` out of the repository (it is in
`.gitignore`). Note that Magic alone extracts such a cell as one unconnected emitter with le and
we exchanged. signoff mends both, but an extraction outside signoff does not.

| Option | Default | Meaning | Check |
|---|---|---|---|
| `-grid` | `{{A B} {B A}}` | labels of the instances, rows from top to bottom | non-empty rectangular list of names, at most 4 labels, an even count of at least 2 for each label, each label's mean row and mean column at the centre |
| `-nx` | 1 | emitters in each instance, the PCell's Nx | whole number from 1 to 10, the PCell's range and the model's valid Nx |
| `-dummies` | 1 | dummy instances at each row end | whole number, at least 1 |
| `-space` | 0 | gap between neighbouring instances' outlines, in x and in y | number on the grid, either 0 or at least 0.31 (pSD.b, min. pSD space) |
| `-origin` | `{0 0}` | lower-left corner of the returned `bbox` | two numbers on the grid |
| `-prefix` | `q` | start of the instance names | a name |

The outline of an instance is its pSD, which reaches 0.2 um past the Activ ring. At a space of 0
the neighbours' pSD merges and their rings stay 0.4 apart (Act.b 0.21), and the kit's decks report
no errors. Any gap under 0.31 leaves a pSD slit. In a scratch run the pair at a space of 0.305
gave ten pSD.b errors, and at 0.31 none. The limit of four labels comes from the buses, because
twelve of them fill the height of a device.

The matched instances are named `${prefix}${label}_${row}_${col}`, with row and col indexing
`-grid` from 0, for example `qA_0_0 qB_0_1 qB_1_0 qA_1_1`. The dummies are named
`${prefix}dummy_${row}_${k}`, with k counting from 0 left to right over both ends of the row.

The procedure returns a dict.

| Key | Value |
|---|---|
| `devices` | for each label, a dict `{instances {NAMES} C {x1 y1 x2 y2} B {x1 y1 x2 y2} E {x1 y1 x2 y2}}`, where C, B and E are the label's Metal3 spines |
| `tie` | `{x1 y1 x2 y2}` of the Metal1 substrate rail, 0.5 tall, over the bottom side of the bottom row's rings |
| `bbox` | `{x1 y1 x2 y2}` around the instances' outlines, with all the wiring inside |
| `pitch` | `{x y}`, the instance pitch, outline width or height plus `-space` |

The spines stand side by side over the left dummies and run from the bottom row's lowest bus to
the top row's highest. The caller extends a spine straight up or down on Metal3 out of the array,
where nothing else lies on that layer, as test_hbt_pair does. For the pair above the boxes are
these (x1 and x2 in um, every spine from y 1.06 to 12.71, bbox `{0 0 26.8 14.22}`, tie
`{0.2 0.2 26.6 0.7}`).

| Label | C | E | B |
|---|---|---|---|
| A | 1.90 to 2.20 | 2.42 to 2.72 | 2.94 to 3.24 |
| B | 4.50 to 4.80 | 3.98 to 4.28 | 3.46 to 3.76 |

For the quad `{{A B C D} {D C B A}}` with one dummy at each row end, the bbox is
`{0 0 40.2 14.22}` and the twelve spines run from y 0.02 to 13.75 at a pitch of 0.52, starting at
x 0.34 in the order CA EA BA, BB EB CB, CC EC BC, BD ED CD.

### Routing

Every matched instance carries the same wiring, whatever its label.

| Part | Layer | Where |
|---|---|---|
| C pad | Metal1 to Metal3, Via1 and Via2 | 0.4 um square centred 1.7 um left of the first emitter, joined to the C strip on Metal1 |
| B pad | Metal1 to Metal3, Via1 and Via2 | 0.4 um square centred 0.725 um right of the B strip's end, joined on Metal1 |
| E pad | Via2 array, Metal3 | over the whole emitter Metal2 of the PCell |
| Stubs | Metal3, 0.3 wide | one each from the C, B and E pads across every bus of that terminal |
| Buses | Metal4, 0.3 wide, pitch 0.52 | one per label and terminal over each row, the full width of the array: C above the C strip, E over the emitter, B below the B strip |
| Via3 | | on each stub where it crosses its own label's bus |
| Spines | Metal3, 0.3 wide, pitch 0.52 | over the left dummies, label by label, C E B and B E C in turn, a Via3 to the bus in every row |

Because every instance has the same stubs, every bus runs the full row and every spine spans all
rows, the route of each label has the same lengths, layers, crossings and vias as the others. Only
the buses' neighbours differ. Odd rows reverse the order of the labels on the tracks, and the
tracks are ordered (C upwards, E and B downwards) so that buses next to each other across the
terminal groups and across rows belong to one label. In the scratch pair the couplings between
the two labels come out symmetric. A to B is 14.6 fF on B, 12.2 fF on C and 12.5 fF on E, and every
cross term such as CA to EB or CB to EA lies within 0.02 fF of its mirror. What remains is at the
edges. The outermost buses (C of the top row, B of the bottom row) both belong to the last label and
see about 0.5 fF more to VSS, and the first label's B and C buses meet across the row boundary
(0.66 fF, against 0.14 fF for the other label). Both grow with the row, to about 2 fF in
test_hbt_pair. In a quad the outer labels of the order have one neighbouring bus of the same
terminal and the inner ones two, so a circuit that cares which collectors couple should choose
its label order.

Each instance's ring gets a row of substrate contacts (psc) along its bottom side under a Metal1
rail, 0.5 wide, that runs across the row. The rails of all rows join over the right side of the
last instance's ring, away from the spines. A dummy's C and B strips are joined by two Metal1
side bars and a bar down to the rail, while its emitter stays open (a net of its own). A dummy
with every junction at exactly 0 V makes the kit's self-heating model return NaN at the first
iteration, so that every operating point of the cell steps gmin; with the emitter open it does
not. The schematics therefore show each dummy as an npn13G2 with its own emitter net. Magic
extracts no wire resistance to an npn13G2, so only the capacitance of this wiring reaches the
simulations.

## carquad::mos_mirror

    set m [carquad::mos_mirror -type nmos -w 40 -l 1 -nf 4 -order {B B A B B} -dummies 1 -origin {0 0} -prefix m]

The mirror is one row of fingers on one continuous diffusion. Each unit is one instance of the
kit's generator (`magic::gencell sg13g2::sg13_hv_nmos` or `sg13_hv_pmos`, with guard 0 and no
vias) with `-nf` fingers. Because `-nf` is even, both ends of a unit are sources, so neighbouring
units share their end source contact and every finger in the row has the same neighbours on the
same pitch. A unit labelled A belongs to the diode-connected reference, a unit labelled B to the
output. At each end a dummy instance of `-dummies` fingers continues the row.

The wiring is all inside the primitive. From the top of the cell down:

| Part | Layer | Where |
|---|---|---|
| gate rail | Metal1, 0.5 tall | over the generator's gate strips, 0.14 above the diffusion, from the first unit's first contact to the last unit's last contact |
| fingers | | drains and sources on Metal1 columns, 0.26 wide, running down out of the diffusion |
| reference rail | Metal2, 0.5 tall | 0.3 below the diffusion, with one Via1 on every A drain |
| output rail | Metal2, 0.5 tall | 0.3 below the reference rail, with one Via1 on every B drain |
| source rail | Metal1, 0.5 tall | 0.3 below the output rail, where every source column ends |
| bulk rail | Metal1, 0.5 tall | 0.3 below the source rail, over the tap (hvpsd for nmos, hvnsd inside the NWell for pmos) |

The A drains cross under nothing on their way to the reference rail. The B drains and the sources
pass under the Metal2 rails on Metal1. The diode is a Metal2 strap, 0.3 wide, from the reference
rail straight up over the centre of each A unit to a Via1 in the gate rail. The dummies have their
gate contact at the bottom, and a Metal1 block joins their gate, drains and sources into the
source rail, so they are off whatever the supply, and LVS drops them as shorted. For pmos one
NWell covers the row and the tap, 0.62 around both (NW.c1, NW.e1).

The source rail and the bulk rail are not joined, so a mirror whose sources are on its well supply
fills the 0.3 gap between them, as test_mos_mirror does. The rails span the whole row, so the
Metal2 rails can leave sideways at either end (the dummies there use Metal1 only), or be reached
from Metal3 anywhere along them. Metal2 may cross the source and bulk rails, and Metal3 and above
are free over the whole mirror. Each drain finger has exactly one Via1 onto its rail, which is
worth checking against the current of a finger.

| Option | Default | Meaning | Check |
|---|---|---|---|
| `-type` | `nmos` | `nmos` (sg13_hv_nmos) or `pmos` (sg13_hv_pmos) | one of the two |
| `-w` | 10 | width of one unit, all its fingers together, as in the schematic's `w` | number on the grid |
| `-w / -nf` | | width of one finger | on the grid, from 0.3 to 17.25 (see below) |
| `-l` | 1 | gate length | number on the grid, at least 0.45 for nmos (Gat.a3) and 0.4 for pmos (Gat.a4) |
| `-nf` | 2 | fingers of one unit, as in the schematic's `ng` | whole number, even, at least 2 |
| `-ratio` | the counts of `-order`, or `{2 2}` | `{m n}`, units of the reference and of the output | two whole numbers, each at least 1, not both odd when `-order` is left out |
| `-order` | generated | labels A and B of the units, left to right | only A and B, m of A and n of B, common-centroid (`carquad::off_centre`) |
| `-dummies` | 1 | dummy fingers at each end | whole number, at least 1 |
| `-origin` | `{0 0}` | lower-left corner of the returned `bbox` | two numbers on the grid |
| `-prefix` | `m` | start of the instance names | a letter followed by letters, digits and _ |

The finger width has two limits of the primitive's own. Under 0.3 the generator draws dogbone
contacts, which sit on a wider pitch than the row is planned for. At a finger of 0.15 the
generator's own output also breaks M1.b between its gate strip and the contacts (0.25 passes).
Over 17.25 the far end of a finger is more than 20 um from
the tap under the row, which LU.a and LU.b forbid. Note that the kit's deck passes an N+ diffusion
for LU.b as soon as any part of it lies near a tie, so there only the pmos limit (LU.a) shows.

Without `-order`, the units are placed in a palindrome. The label with fewer units is spread evenly
and mirrored about the centre, and sits in the middle when its count is odd. For example `{1 4}`
gives `B B A B B`, `{1 8}` gives `B B B B A B B B B`, `{2 2}` gives `B A A B` and `{3 2}` gives
`A B A B A`. When both counts are odd no row is common-centroid, so `{1 1}` fails and `{2 2}` is
the 1:1 mirror. An explicit `-order` must hold exactly the counts of `-ratio`, and give it alone
when the ratio should follow from the order.

The units are named `${prefix}${label}_${index}`, for example `mB_0 mB_1 mA_2 mB_3 mB_4`, and the
dummies `${prefix}dummy0` (left) and `${prefix}dummy1` (right). The finger pitch is `l + 0.38`,
since the generator puts each contact centre 0.19 from the gates on both sides. A row of N units
is `(2 dummies + N nf) pitch + 0.3` long, plus 0.62 at each side for pmos. The height is the
finger width plus 3.84 for nmos, and plus 4.41 for pmos.

The procedure returns a dict.

| Key | Value |
|---|---|
| `units` | the units from left to right, each a dict `{label L index I instance NAME}` |
| `gate` | `{layer metal1 box {x1 y1 x2 y2}}`, the gate rail, which is also the reference drain through the diode strap |
| `reference` | `{layer metal2 box {...}}`, the rail of the A drains |
| `output` | `{layer metal2 box {...}}`, the rail of the B drains |
| `source` | `{layer metal1 box {...}}`, the source rail, which also holds the dummies |
| `bulk` | `{layer metal1 box {...}}`, the tap's rail |
| `bbox` | `{x1 y1 x2 y2}` around all the Magic paint, including the NWell of a pmos mirror |
| `pitch` | the finger pitch, `l + 0.38` |
| `order` | the order drawn, given or generated |

For the example call above (a 1:4 row like the VGA tail, 40/1 um units in four fingers) the dict is

    units {{label B index 0 instance mB_0} ... {label B index 4 instance mB_4}}
    gate {layer metal1 box {1.53 13.34 29.13 13.84}}
    source {layer metal1 box {0.0 0.8 30.66 1.3}}
    reference {layer metal2 box {0.0 2.4 30.66 2.9}}
    output {layer metal2 box {0.0 1.6 30.66 2.1}}
    bulk {layer metal1 box {0.0 0.0 30.66 0.5}}
    bbox {0.0 0.0 30.66 13.84} pitch 1.38 order {B B A B B}

and for `-type pmos -w 8 -l 0.5 -nf 2 -ratio {2 2} -dummies 2 -prefix p` it is

    units {{label B index 0 instance pB_0} {label A index 1 instance pA_1} {label A index 2 instance pA_2} {label B index 3 instance pB_3}}
    gate {layer metal1 box {2.53 7.91 9.57 8.41}}
    source {layer metal1 box {0.62 1.37 11.48 1.87}}
    reference {layer metal2 box {0.62 2.97 11.48 3.47}}
    output {layer metal2 box {0.62 2.17 11.48 2.67}}
    bulk {layer metal1 box {0.62 0.57 11.48 1.07}}
    bbox {0.0 0.0 12.1 8.41} pitch 0.88 order {B A A B}

Note that Magic extracts every finger as a device of its own, so the extracted netlist that the
benches simulate holds one sg13_hv_nmos or sg13_hv_pmos per finger, dummy fingers included. The
example above is 22 devices there (20 fingers and 2 dummies), while its schematic has 5. A bench
pays for fingers, so a mirror should use the fewest fingers that its width allows, which is
usually `-nf 2` and `-dummies 1`.

## Test cells

| Cell | Contents | Ports |
|---|---|---|
| `test_res_array` | A and B, each two 4 x 30 um strips in series, order A B B A, one dummy each end, ptap, series links of equal length below the rail | A1 A2 B1 B2 VSS |
| `test_cap_array` | A and B, each two 8 x 8 um units, grid {{A B} {B A}}, one dummy ring, space 3.6, `-route cross` | A1 A2 (top and bottom of A) B1 B2 VSS, on the terminals |
| `test_hbt_pair` | A and B, each twelve npn13G2 (Nx = 1) in parallel, two rows of twelve, one dummy at each row end, space 0 | CA BA EA (collector, base and emitter of A) CB BB EB VSS |
| `test_mos_mirror` | 1:4 sg13_hv_nmos mirror of 20/4 um units in two fingers, generated order B B A B B, one dummy finger each end, sources joined to the tap | IREF (diode and gates) IOUT VSS |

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

In test_hbt_pair each of the six spines runs 1 um up past the bbox on Metal3, where its port is
labelled, and VSS is the tie rail. Each row of twelve is common-centroid by itself.

The benches res_match_tb, cap_match_tb and mirror_match_tb print `ratio_error_pct`. The
primitives sign-off configuration takes the sigma of 40 mismatch samples in the rows
`res_ratio_sigma` and `cap_ratio_sigma`, each at most 0.2 %, and `mirror_ratio_sigma`, at most
0.5 %. In the kit's models the relative sigma of one element is 1.5 % / sqrt(w l) for rppd
(`smm_rsh`, with w and l in um) and 1 % / sqrt(area) for cap_cmim (`cap_carea_mm`). The ratio of
two such elements has sqrt(2) times that over the square root of each one's units. For the 8 x 8
um units of test_cap_array this gives 1 % / sqrt(64) per unit and about 0.125 % for the ratio of
two pairs.

The bench hbt_match_tb forces 0.3 mA into each collector of test_hbt_pair and copies each
collector to its base through an ideal unity-gain buffer, so VCE equals VBE (about 751 mV) and no
base current is taken from the collector current. It prints `offset_mv`, the VBE of A less the VBE
of B, and the row `hbt_offset_sigma` takes the sigma of 40 samples, at most 1.5 mV. The kit's model
gives every npn13G2 instance an area factor with a sigma of 10 % (`qarea = agauss(1, 0.1, 1)` in
`sg13g2_hbt_mod_mismatch.lib`), whatever its Nx. Two devices of n instances each therefore differ
in VBE by nf VT x 0.1 x sqrt(2 / n), which is 1.07 mV for n = 12 (nf = 1.018, VT = 25.85 mV).
The area also scales the emitter and base resistances, which adds a little: 200 samples of the
schematic gave 1.16 mV for n = 12, 1.47 mV for n = 8 and 0.98 mV for n = 16, and hardly moved
between 0.2 and 0.45 mA. Twelve instances leave 22 % margin, about two sigmas of the 40-sample
estimate, where eight would have left almost none.

The bench first held each collector at 1 V with an amplifier of gain 1000, and that deck found no
operating point with the extracted cell. With the mismatch library, an npn13G2 whose terminals all
sit on one net, as a dummy's do, gets a NaN temperature node once ngspice falls back to gmin or
source stepping ("The temperature limiting function received NaN"), and the whole op fails. A
lone such dummy beside one high-gain loop fails in the same way for some seeds. The unity buffer
converges at the first attempt. Benches of later cells with these dummies need an operating
point that ngspice finds without stepping.

Two more rows, `res_ratio_systematic` and `cap_ratio_systematic`, read the same figure at every
corner without mismatch, between -0.05 % and +0.05 %. A sigma row cannot see a systematic error,
because it is taken about the mean. test_res_array is extracted with wire resistance
(`parasitics = "rc"`), because at DC the resistance of the wiring is the only way its layout can
unbalance the ratio.

| Row | Hand estimate | tt | slow_hot | fast_cold | Limit | Run |
|---|---|---|---|---|---|---|
| `res_ratio_sigma` | 0.137 % | 0.138 % | | | 0.2 % | sign-off at f30b5f2, 40 samples at tt |
| `cap_ratio_sigma` | 0.125 % | 0.144 % | | | 0.2 % | sign-off at bdfc58c, 40 samples at tt |
| `res_ratio_systematic` | 0 | 0.000 % | 0.000 % | 0.000 % | -0.05 to 0.05 % | sign-off at f30b5f2 |
| `cap_ratio_systematic` | 0 | +0.0001 % | +0.0001 % | +0.0001 % | -0.05 to 0.05 % | sign-off at bdfc58c |
| `hbt_offset_sigma` | 1.07 mV | 1.17 mV | | | 1.5 mV | sign-off at 3448030, 40 samples at tt |
| `mirror_ratio_sigma` | 0.302 % | 0.302 % | | | 0.5 % | sign-off at 302746d, 40 samples at tt |
| res, no mismatch, without wire resistance | | 0.000 % | 0.000 % | 0.000 % | | `signoff sim ... res_match --samples 0` at 5032522 |
| res, no mismatch, old links | | +0.038 % | +0.034 % | +0.042 % | | sign-off at 6db26f8 |
| cap, no mismatch, old wiring | | -0.230 % | -0.209 % | -0.255 % | | `signoff sim ... cap_match --samples 0` at 5032522 |

The sign-off runs are `signoff run signoff/primitives.toml` on the extracted test cells. The test
resistor strips were 4 x 20 um at first, which gave 0.170 %; at 4 x 30 um the row has a third more
margin, which matters because the sigma of 40 samples is itself uncertain by about 11 %. The
`cap_ratio_sigma` figure was 0.153 % with the old wiring. The new netlist lists the devices in
another order, which most likely hands each device other random values in every sample, and the
change is within that uncertainty.

test_res_array used to read +0.038 % at tt, close to its limit, because B's two strips were joined
by a short Metal2 bar between neighbouring heads while A's outer strips were joined by a longer
Metal2 loop under the rail, 1.5 ohm more (7.56 against 6.07 ohm with vias). Strips at the ends and
in the middle of one row cannot have links of one shape, so we gave the links the same length
instead. Both are U-shaped on Metal2, 1.2 um wide, and drop from the middle of the bottom heads to a
bar below the rail. B's strips are two pitches closer together than A's, so B's bar runs one pitch
(4.48 um) deeper, and each link runs 20.41 um along its centreline from one Via1 row to the other,
with two corners. B's drops cross A's bar, and each link takes one of the two crossings on a Metal3
bridge, 3.0 um between the centres of two pads of 3 x 3 Via2. The links differ only in where the
bridge sits along the path.

The hand estimate of a link below uses the nominal values of the kit's Magic extraction rules:
110 mohm per square for Metal1, 88 for Metal2 and Metal3, 15 ohm per contact and 9 ohm per Via1 or
Via2. Magic merges a head's row of nine Via1 into one contact region, and the extraction joins it
to the metals at its middle, so the current of the eleven contacts crosses the Metal1 pad (0.29
tall) sideways from up to 1.78 um on each side. A corner square of the Metal2 counts about 0.56
square, against the full square of its centreline.

| Part of one link | Calculation | Ohm |
|---|---|---|
| Contacts, 11 per head | 2 x 15 / 11 | 2.73 |
| Metal1 head pads | 0.11 x 1.78 / (3 x 0.29) per side, two sides in parallel, two heads | 0.22 |
| Via1, 9 per head | 2 x 9 / 9 | 2.00 |
| Metal2 | 0.088 x ((20.41 - 3.0) / 1.2 - 2 x 0.44) | 1.20 |
| Via2, 9 per bridge pad | 2 x 9 / 9 | 2.00 |
| Metal3 bridge | 0.088 x 3.0 / 1.2 | 0.22 |
| Total | | 8.37 |

The sign-off netlist at f30b5f2 has 8.374 ohm for each link, and `signoff sim ... res_match
--samples 0` there reads 3932.2 ohm for both resistors at tt. The same kind of sum gives 6.06 ohm
for the old B bar, against 6.07 extracted. Magic extracts the
wiring once with the nominal values, so the two links stay equal at every corner and the row reads
0.000 % at all three. The links cost 6.4 um of height, which takes the cell from 906 to 1078 um2.

mirror_match_tb drives 100 uA into IREF and holds IOUT at the diode's voltage (1.23 V at tt) with
an ideal voltage follower, so the ratio error is mismatch alone, and `ratio_error_pct` is
100 (Iout / (4 Iref) - 1). In the kit's models every sg13_hv_nmos instance gets a threshold sigma
of 7 mV / sqrt(w l) and a mobility sigma of 0.5 % / sqrt(w l) (`sg13g2_hv_nmos_delvto_mm` and
`_factuo_mm`, w and l in um), and 3 nm of sigma on each of w and l. At 100 uA a 20/4 um unit has
gm/I = 3.3 /V (a tt simulation of the diode), so one unit's current has a sigma of
sqrt((3.3 /V x 7 mV)^2 + (0.5 %)^2) / sqrt(80) = 0.264 %. The 3 nm on l add 0.075 % per finger, and
the extracted netlist draws each finger apart, so 0.053 % per unit of two fingers. The 3 nm on w
add 0.02 %.
That makes 0.270 % per unit, and the ratio of four output units to one reference has
sqrt(1 + 1/4) times that, 0.302 %. On the schematic, where a unit is one instance, the same bench
gives 0.310 %. The units are 80 um2 so that the row meets its limit with a third to spare, because
the sigma of 40 samples is itself uncertain by about 11 %. Their l of 4 um keeps the bench at
100 uA for that gm/I, and the l term small.
