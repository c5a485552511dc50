# Row template

Every Ulrec cell sits on the kit's CoreSite, so our rows, tracks and rails are
those of the ihp-sg13g2 platform, and a row of ours shares its rails, wells
and implant bands with rows of sg13g2_stdcell cells above and below it. On top
of the kit's row we add one thing: the power clock PWR, a Metal1 line that runs
through every cell, so that a row of abutted cells carries one unbroken PWR
net. A row is therefore one clock phase.

Kit cells never sit inside one of our rows. They have no PWR line, so one would
cut the row's PWR net, and many of them have Metal1 near track 4 that the PWR
line of a neighbour comes within 0.18 of (M1.b). Gaps in our rows are filled
with our own fill cells, never the platform's.

The numbers below live in `tcl/ulrec/template.tcl`, and every generator reads
them from there. Coordinates are in um from the cell's lower left corner.

## Row

| item | value |
|---|---|
| site | CoreSite, 0.48 x 3.78; cell widths are multiples of 0.48 |
| VSS, VDD rails | Metal1, 0.44 wide, centred on the bottom and top edges |
| PWR line | Metal1, 0.26 wide, centred on track 4 (y = 1.68), full cell width; narrowed in MPFAL (see Changes from the plan) |
| PWR vias | a Via1 centred at y = 1.68 wherever the line is 0.26 wide; inside a narrowed span, centred at y = 1.705 |
| Metal1 tracks | pitch 0.42 from y = 0 |
| pin tracks | 2, 3, 5, 6 and 7 (y = 0.84, 1.26, 2.10, 2.52, 2.94) |
| signal Metal1 | between y = 0.44 and 3.34 |
| pins | Metal1, each with a Via1 landing of 0.29 x 0.21 centred where a Metal2 column (x = k * 0.48) crosses a pin track |
| NWell | from y = 1.75 to 4.17 (0.39 past the top edge), 0.24 past each side |
| pSD | two bands, -0.18 to 0.18 and 1.76 to 3.60, each 0.07 past both sides |
| NMOS active | between y = 0.48 and 1.44 |
| PMOS active | between y = 2.06 and 3.30 |
| gate length | at least 0.13 (Gat.a), set for each device in its cell file; sg13_lv_nmos and sg13_lv_pmos only |

Tracks 1 and 8 hold no wiring: a 0.16 wire there is 0.12 from a rail, where
M1.b asks 0.18 and M1.e 0.22 beside wide metal. A pin landing takes a Via1 of
0.19 with 0.01 and 0.05 of Metal1 around it, hence 0.29 by 0.21, so that the
router can reach each pin from a Metal2 column without a jog.

## Ties and taps

Logic cells hold no ties. `ulrec_tap_1` (3 sites) carries a substrate tie
strip under the VSS rail and a well tie strip under the VDD rail, both the full
cell width, with one contact per site at the x positions the kit's cells use,
so that the contacts of a flipped row land on each other. Taps stand at each
row end and at most 38 um apart; LU.a allows 20 um from any P+ active in the
NWell to a tie.

The ties are drawn as plain substrate and well ties (Magic's `psd` and `nsd`
types), which is what the kit's own cells use and what the kit's LVS deck
calls ptap and ntap. Magic's `ptap` and `ntap` types are the labelled ntap1 and
ptap1 tie devices: they write the Substrate and nBuLay markers of an isolated
tie, and nBuLay then needs 1 um to every unrelated N+ active (NBL.e), which no
row of abutted cells can give.

## Fill and tie cells

A fill cell holds the rails, the NWell and the PWR line and nothing else, so
that a gap in a row keeps its PWR net whole. `ulrec_fill_1`, `ulrec_fill_2` and
`ulrec_fill_4` are 1, 2 and 4 sites wide. Their LEF class is CORE SPACER, as
the kit's fill cells have it, and the tap's is CORE WELLTAP, so that placers
insert and remove them as they do the kit's.

The tie cells drive a constant into an unused input or a block output. Their
output pin reaches the drain of one device and never a gate, so a spike on the
net that it drives cannot break a gate oxide. In `ulrec_tiehi_1` a
diode-connected NMOS (0.30) holds node G near VSS, and G turns on the output
PMOS (0.80) that pulls L_HI to VDD. `ulrec_tielo_1` is its mirror: a
diode-connected PMOS (0.30) holds G near VDD, and the output NMOS (0.80) pulls
L_LO to VSS. Both devices share one poly line, which crosses under the PWR
line; the diode's gate contact sits beside its diffusion (y = 1.10 in the
tie-high, 2.45 in the tie-low), and the output landing sits on the drain at
x = 0.96, on track 6 (tie-high) or track 2 (tie-low). The PWR line only passes
through, so signoff's logic check holds PWR at 0 (`bias` in
`signoff/ulrec.toml`).

## Rows in a block

A block is a stack of rows in phase order: row k from the bottom carries
PWR(k mod 4), and OpenROAD flips every second row as usual, which puts the
PWR line of a flipped row at y = 2.10 above its lower edge. Every instance sits
on a row of the phase on its PWR pin. The placement script
(`tcl/place_route.tcl`) reads the phase from that net and stops on any
instance that ends up elsewhere, taps and fill included.

| item | value |
|---|---|
| taps | `ulrec_tap_1` at both ends of each row and between them, centres at most 20 um apart, in the same columns in every row |
| PWR strap | Metal5, 1.0 wide, centred over the PWR line of each row, from the block's left edge to the right end of the core |
| via stacks | at the centre of every tap: Via1_XY_s, Via2_YX_s, Via3_XY_s and Via4_YX of the technology LEF, one cut each |
| PWR pins | PWR0 to PWR3 on Metal5, where each phase's strap meets the left edge |
| VDD, VSS | followpins on Metal1 over the rails, joined by Metal2 stripes (0.2 wide) up the first tap of each row at x = 0.30 (VDD) and 1.14 (VSS) from the tap's edge, with a Via1 on every rail of their net and the pins at the bottom edge |
| signal pins | Metal3, on the left and right edges, 0.42 clear of each strap |
| margins | whole sites left and right, whole rows above and below, never zero |
| signal routing | Metal2 to Metal4 |
| tracks | Metal2 to Metal5 on the site pitch of 0.48 across and 0.42 along, Metal1 on 0.42 |

The via stacks sit on the taps because a tap is the one cell with no Metal2 of
its own, and their Metal2 to Metal4 pads then keep clear of the inverters'
Metal2 links and straps. That makes the stacks' pitch, 20 um, the tighter
limit on the tap spacing; LU.a alone would allow 38 um. A block has one row
per phase, so each phase has one strap, and the end of that strap at the left
edge is the phase's pin. A block with more rows would have to join the straps
of a phase at its edge, which the script does not draw yet, so it stops on a
floorplan whose row count differs from the phase count.

## Load rule

After recovery, the output of a stage that was high keeps about |Vtp|,
because its latch PMOS runs out of gate drive. What pulls it down is the
evaluation gate of the stage it drives, which is coupled to that stage's power
clock and ramps down one quarter later. A plain capacitance does not do this,
so every adiabatic output (Y, Y_N) must drive at least one top device of an
adiabatic cell of the next phase, (phase + 1) mod 4. The phase of a cell is
the index of the power clock net on its PWR pin.

A top device is a transistor with its drain or source on PWR whose gate is an
input pin. In the inverters these are the evaluation devices, so A and A_N are
both top pins; in the XOR2 cells each rail gates one top device. A cell counts as adiabatic when its schematic has a PWR port
and a device with its drain or source on it. In the ties, the tap and the
fill the PWR line only passes through, so they are not adiabatic and the tie
outputs are free of the rule.

A pipeline end that leaves the block, or feeds static logic, still drives a
stage of the next phase on the same net. That stage's outputs stay open. An
output that drives nothing (no net, or a net with no other pin and no block
pin) is not held to the rule where every output of its stage drives nothing,
since nothing reads that stage. One open rail beside a rail that drives
something breaks the rule, because the open rail is a plainly loaded output.

The closing stage keeps its first state at ss, -40 C, since nothing clears
its stale output, and the stage before it then holds late: stage 5 of the
chain, set up this way, misses the hold rows there while stage 4, one stage
further from the open end, meets them (doc/cells/inverters.md). A block
output that must meet the hold limits at the cold slow corner therefore
needs two next-phase stages behind it, the second on the first's outputs.
The flow checks only the one that the rule asks for.

The placement script checks the rule on the netlist before placement. It
reads each cell's top pins from its schematic, `cells/CELL.spice`, not from a
list of its own, and stops on a schematic it cannot read or on an adiabatic
cell with no top pin. It also checks the inputs the other way round: an
input of an adiabatic stage must be driven by a stage of the phase before,
a block pin or a static output. A multi-input cell can take one input from
the wrong point of a chain whose stage still drives a proper next stage,
which the output rule alone does not see.

## Stage layout

The stage generators are in `tcl/ulrec/stage.tcl`. The three inverters are
drawn by `inverter`, described first: one latch finger per device, and one or
two evaluation fingers. `split_inverter`, whose latch devices have two
fingers each, drew the 21-site cells of the second redesign and is kept with
its tests for wider latches (see Split latch below).

In `inverter` the latch is a
pair of cross-coupled inverters whose gates run as two poly lines from one half
of the cell to the other, under the PWR line. One half holds a strip of four
devices, the other a strip of two. With two fingers per evaluation device,
the strip of four has seven contacts:

| contact or gate | e0 | A_N | e1 | A_N | c2 | Y_N | c3 | Y | c4 | A | e5 | A | e6 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| strip of four | Y | evaluation | PWR | evaluation | Y | latch | source | latch | Y_N | evaluation | PWR | evaluation | Y_N |
| strip of two | | | | | Y | latch | PWR | latch | Y_N | | | | |

The source contact is VSS in PFAL, VDD in IPFAL and node X in MPFAL. PFAL and
MPFAL put the strip of four in the NMOS half and IPFAL in the PMOS half. MPFAL
keeps one finger per evaluation device, so its strip of four is e1 to e5 of
the table.

Each latch output has to reach the gate beside the other output, so a strip
that makes the cross-coupling needs two crossover wires, one above the other.
In PFAL and IPFAL only the PMOS half does that. The NMOS outputs at c2 and c4
reach the PMOS half on Metal2, straight up across the PWR line, and the latch
gates are plain poly lines in the NMOS half. That leaves the NMOS latch free to
grow to the full height of its region, where the crossovers and the PWR line
would otherwise hold it to 0.30 (PFAL) or 0.36 (IPFAL). MPFAL keeps crossovers
in both halves.

The evaluation drains reach the PWR line from e1 and e5. The outer output
contacts e0 and e6 lie beyond those risers, so a Metal2 strap on the pin track
joins each of them to c2 or c4, and the output pin is the Via1 landing at the
outer end of the strap. Both fingers of an input gate meet on the poly line
under the PWR line, which carries the input to its pin in the other half, on
the first and last Metal2 column, in a pad 0.21 wide that lands a Via1 on
track 7 (PFAL, MPFAL) or track 2 (IPFAL).

| pin | PFAL | IPFAL | MPFAL |
|---|---|---|---|
| A_N, A | track 7, first and last column | track 2, first and last column | track 7, first and last column |
| Y | track 2, column nearest e0 | track 7, column nearest e0 | track 2, over its contact in the NMOS half |
| Y_N | track 2, column nearest e6 | track 7, column nearest e6 | track 7, on the far crossover of the PMOS half |

The generator stops with a message when a size breaks one of its own rules.
An evaluation device has one or two fingers, and every contact pad lies inside
the cell. An output landing stands upright on its column (0.21 across, 0.29
along), touches the outer pad and keeps 0.18 from the pad of the PWR contact
beside it. The latch of the strip of four is
never taller than its evaluation devices, because the input gate next to c2 or
c4 would come within Gat.d (0.07) of a taller latch diffusion. With two
fingers, the evaluation devices reach at least 0.145 + 0.07 past the strap
track, so that the Via1 on every output contact keeps its Metal1 end cap. For
the same reason a latch pad that carries a Metal2 link is at least 0.43 tall,
and at least one strip of a placement makes the cross-coupling.

Each device takes its gate length from the cell file (`l_eval`, `l_latch`
for the strip of four, `l_two` for the strip of two, and `l_diode` in
MPFAL). A length is at least 0.13 (Gat.a). A contact between two gates keeps
0.11 from each (Cnt.f), so a pitch is at least 0.38 plus the longest gate
beside it, and it has to put both edges of each gate on the 5 nm grid. The
two latch gate lines run through both strips, so the latch pitch carries
both latch lengths, and each half of a line is as wide as the gates of its
own strip. The poly pad of each crossover cut keeps 0.18 (Gat.b) from the
latch gate that it does not reach, which with the PFAL cut offsets asks a
latch pitch of at least 0.55 at L = 0.13. In `split_inverter` the outer
latch finger's Gat.d clearance and the near cut's room in the gap grow
with half the latch length. The poly bars under the PWR line stay 0.13
wide whatever the gate length. In `inverter` a latch shorter than its
evaluation devices needs a latch pitch of at least 0.44 plus its length, so
that its gates keep Gat.d from the taller diffusion at c2 and c4. Every
stage's outer diffusion, MPFAL's diode included, keeps half of Act.b (0.105)
from the cell edge, so that abutted cells keep all of it, and each output
landing keeps 0.18 (M1.b) from the Metal1 of every other net.

The Metal2 straps and links leave few free Metal2 columns. Counted from the
LEF with a Metal2 wire of 0.20 and 0.21 of space, no column crosses the NMOS
half of PFAL and 2 of 8 cross the PMOS half of IPFAL, so the router reaches
an input pad beyond a strap from Metal3. The showcase routes without
violations, but a block of several rows of these cells has not been tried.

MPFAL adds the diode NMOS from X to VSS beyond the strip of four. X crosses the
strip on Metal2, because both crossover levels above the strip are in use; the
LEF blocks that Metal2 as an obstruction. The Metal2 straps and links of PFAL
and IPFAL belong to the output pins in the LEF, so the router may land on them.

### Split latch (PFAL, IPFAL)

A wider latch needs more than one finger a device, and one finger of a latch
device cannot share its diffusion with the other device's finger next to it,
because their outer contacts are Y and Y_N. So `split_inverter` breaks the
strip of four in the middle. From the left it reads:

| contacts | e0 ... eF = xa | xb | xc | (gap) | xd | xe | xf = e'F ... e'0 |
|---|---|---|---|---|---|---|---|
| strip of four | evaluation fingers (A_N), outputs Y at even positions, PWR between | source | Y | diffusion break | Y_N | source | evaluation fingers (A), Y_N |
| strip of two | | PWR | Y at xa and xc | | Y_N at xd and xf | PWR | |

The gates between xa and xc are Y_N and those between xd and xf are Y. Each
pair of fingers runs as two poly lines through both halves and meets on a
poly bar under the PWR line, as the input fingers do. The evaluation devices
have F = 2, 4 or 6 fingers, and the contacts of each side alternate between
Y (or Y_N) and PWR from the latch outwards, so the outer contact is an output.

The crossovers lie in the half that the placement marks (the PMOS half in
both families). The near wire joins the Y contacts of that half (xa and xc)
and reaches the Y gates through a poly cut in the gap, whose poly runs under
the Y_N riser at xd. The far wire joins the Y_N contacts (xd and xf) and
reaches a cut on the inner Y_N gate, between xb and xc. In PFAL the other
half's contacts are joined by the Metal2 output strap on the pin track, which
takes a Via1 on every output contact of the NMOS strip; in IPFAL the NMOS
latch contacts are joined by a Metal1 wire below their diffusion. A Metal2
link at xa and at xf joins the two halves.

The gap leaves room for the near cut: its poly keeps 0.18 from the inner
Y_N gate line and, corner to corner, from the far cut's poly one level up,
and its Metal1 keeps 0.18 from the Y_N riser beside it, so the gap is at
least 0.6055 with a latch pitch of 0.52. Where the latch is shorter than the
evaluation devices, the outer latch finger takes `pitch_shared` from the
contact it shares with them, at least 0.57, so that its gate keeps Gat.d
(0.07) from the taller diffusion; the fingers are then drawn as separate
devices. The generator also stops on a pitch under 0.51 (a contact of 0.16
with 0.11 to the gate on both sides), on a latch under the crossovers taller
than 0.60, where its diffusion would come within Gat.d of the near cut's
poly, on a latch taller than the evaluation devices, on a PFAL latch too short for the Via1 of the strap (0.575 at
track 2), on a strip of two under 0.43, on an IPFAL strip of two whose
joining wire would leave the signal band (over 0.73), and on a placement
with crossovers in both or neither strip.

## Network stages

Release-2 cells are drawn by `tcl/ulrec/network.tcl` from a cell file that
states the cell in the terms a designer reads it in: the function, the true
input pins, the two evaluation networks and the device sizes. For the PFAL
XOR2:

```tcl
ulrec::network::stage ulrec_pfal_xor2_1 pfal {
    function {A ^ B}
    inputs {A B}
    y   {A * B_N + A_N * B}
    y_n {B * A + B_N * A_N}
    ...
}
```

A network runs from PWR to its output. `*` puts devices in series, with the
first factor at PWR (the top device), and `+` puts them in parallel;
parentheses nest. A factor may carry its own length (`B_N/0.25`), and every
other evaluation device takes `l_eval`. The function is a Verilog
expression over the true pins, kept apart from the networks so that a wrong
network shows in the logic check and the chain instead of being copied into
the Verilog. The schematic in cells/ is written as a subcircuit of its own,
so a wrong expression also shows in LVS.

| key | meaning |
|---|---|
| sites, x0 | cell width and the first contact's centre |
| w_unit | width of a top device for each device of its chain (a pair takes twice w_unit) |
| w_low | width of every lower device |
| l_eval | length of the evaluation devices without one of their own |
| w_latch, l_latch | latch devices of the evaluation half |
| w_two, l_two | latch devices of the other half |
| pitch_latch | contact pitch of the latch |

### Device order

Each network is a graph whose nodes are PWR, the output and the inner
nodes of its series chains, and whose edges are the devices. A strip of
diffusion is a walk through that graph that uses each device once, so the
generator takes an Euler path, from the output where it has odd degree or
every node has even degree, else from an odd node. Where the graph has more
than two nodes of odd degree no single walk exists, and the strip is broken
into as few walks as the odd nodes allow, with a gap of Act.b between them.
The XOR2 networks are cycles through PWR and the output, so each is one
strip with the output at both ends:

| strip | contacts and gates, left to right |
|---|---|
| Y_N (PFAL) | Y_N, A, n, B, PWR, B_N, n, A_N, Y_N |
| Y (PFAL) | Y, B_N, n, A, PWR, A_N, n, B, Y |

Every input rail gates a top device here: A and A_N in the Y network, B and
B_N in the Y_N network. The generator does not reorder series factors,
because the order is what decides which rail has the top device, and
tests/networks.test checks every adiabatic schematic for a top device on
each input rail. An inner node keeps its contact, since the kit's device
generator draws one, and an inner node that a walk meets twice stops the
generator, since nothing would join its two contacts.

The top device of a chain of depth d (the longest chain of devices from
PWR to the output through it) is d times `w_unit` wide, so that a pair
draws about the current of one device of `w_unit`, and a chain whose top
device would pass the evaluation region (0.96 for NMOS, 1.24 for PMOS)
stops the generator. That is the limit on series depth in this template.
Lower devices take `w_low`: the charge left on an inner node flows into the
output whenever its lower device conducts alone, so they are kept narrow
(doc/cells/xor2.md, Sizing). A device narrower than its strip's tallest
takes a contact pitch of 0.44 plus its length, so that its gate keeps Gat.d
from the taller diffusion across the contact.

### Placement

The evaluation half holds, from the left, the Y_N strip, the Y strip and the
latch of the evaluation half, each on its own diffusion. The latch of the
other half sits over it on the same gate lines. The latch is kept at the
end because every input gates one device in each strip, so every input wire
crosses between the strips, and a latch there would put its pads and
crossovers in their way. Each half takes the strip placement of a stage
family (`network_placement` in the template): PFAL the PFAL inverter's, with
the crossovers in the PMOS half, and IPFAL the IPFAL inverter's, with the
crossovers in the PMOS half too, below its latch.

| net | how it is joined |
|---|---|
| Y, Y_N | a Metal2 strap over each run of the net's contacts on its track (PFAL Y 3, Y_N 2; IPFAL Y 6, Y_N 7), and a Metal2 link at the latch up or down to the other half's latch |
| the strap that passes the other output's contacts | drops to a detour row (PFAL y = 0.21, IPFAL y = 3.57, over the rail) between its runs, since beside the other strap its coupling acts against the latch |
| PWR | each PWR contact rises on Metal1 to the PWR line |
| latch source | Metal1 to its rail |
| inputs | each gate crosses into the other half and ends in a poly contact on its input's wire |

The input wires run on Metal1 in the half opposite the networks, from 0.18
past the PWR line to the edge of the signal band, less half a landing. An
input takes the span from its leftmost to its rightmost gate, and inputs
whose spans overlap take different levels (interval colouring, leftmost
span first). For the PFAL XOR2 all four spans overlap, and the four levels
lie 0.38 apart from y = 2.095 to 3.235. The NMOS half of IPFAL holds only
two levels (0.52 and 1.29), so two inputs whose spans nest are joined on
Metal2: both land their gates on a row of Via1 landings at y = 0.905
between the two wires, the inner one runs on Metal2 along that row, and the
outer one drops to a Metal2 row at 0.445, clear of the inner one's vias
because its gates lie outside the inner span. A Via1 landing is as long as
the Metal1 minimum area asks (0.43) and grows away from its neighbour.

Every pin is a Via1 landing (0.29 by 0.21) where a Metal2 column crosses a
pin track, on its wire or on a stub from it as wide as the landing, found by
a search that keeps M1.b from the Metal1 of every other net. An output pin
sits on one of its contacts at the strap's track. A strap's Via1 takes its
Metal1 end caps sideways, or up and down where sideways comes too near
another net.

### Limits of the generator

The generator stops with a message on a garbled expression, a name that is
no input rail of the cell, a chain too deep for the region, more input
levels than the half holds when no two inputs nest for Metal2, an inner
node with two contacts, a pin or strap landing with no room, and a strip
that passes the cell width.

The three inverters stay on `inverter`. Drawn by this generator, with the
networks `A_N + A_N` and `A + A`, the PFAL inverter needs 11 sites against
its 9, because the latch sits on its own diffusion at the end instead of
sharing its output contacts with the evaluation devices in the middle, and
every chain, wired and mismatch figure of release 1 was measured on the
9-site layout.

## Cells

| cell | sites | width | area (um2) | against sg13g2_inv_1 (5.44 um2) |
|---|---|---|---|---|
| ulrec_pfal_inv_1 | 9 | 4.32 | 16.33 | 3.00 |
| ulrec_ipfal_inv_1 | 9 | 4.32 | 16.33 | 3.00 |
| ulrec_mpfal_inv_1 | 8 | 3.84 | 14.52 | 2.67 |
| ulrec_pfal_xor2_1 | 17 | 8.16 | 30.85 | 5.67 (2.12 against sg13g2_xor2_1, 14.52 um2) |
| ulrec_ipfal_xor2_1 | 16 | 7.68 | 29.03 | 5.34 (2.00 against sg13g2_xor2_1) |
| ulrec_tap_1 | 3 | 1.44 | 5.44 | 1.00 |
| ulrec_tiehi_1, ulrec_tielo_1 | 3 | 1.44 | 5.44 | 1.00 |
| ulrec_fill_1, ulrec_fill_2, ulrec_fill_4 | 1, 2, 4 | 0.48, 0.96, 1.92 | 1.81, 3.63, 7.26 | |

Areas are the cells' boundaries, as the kit's 5.44 um2 of sg13g2_inv_1 is.
None of the three inverters meets the specification's stretch of twice
sg13g2_inv_1 (10.89 um2). PFAL and IPFAL did at 6 sites until the chain bench
showed that they lose their data at ss, 1.08 V, -40 and 27 C. They then took
9 sites, and 21 once stage 5 of the chain, loaded as a block output, and
routed wire were judged, until a longer channel on the device that decides
the latch brought them back to 9 sites. doc/cells/inverters.md gives the
causes and the attempts.

Device widths and lengths, in um:

| cell | evaluation | latch, strip of four | latch, strip of two | diode |
|---|---|---|---|---|
| ulrec_pfal_inv_1 | 1.92 NMOS (2 x 0.96), L = 0.22 | 0.96 NMOS, L = 0.13 | 0.60 PMOS, L = 0.13 | |
| ulrec_ipfal_inv_1 | 2.40 PMOS (2 x 1.20), L = 0.13 | 0.60 PMOS, L = 0.13 | 0.96 NMOS, L = 0.35 | |
| ulrec_mpfal_inv_1 | 0.45 NMOS, L = 0.13 | 0.30 NMOS, L = 0.13 | 0.30 PMOS, L = 0.13 | 0.55 NMOS, L = 0.13 |
| ulrec_pfal_xor2_1 | four series pairs of NMOS, 0.96 on top of 0.48, L = 0.22 | 0.96 NMOS, L = 0.25 | 0.60 PMOS, L = 0.18 | |
| ulrec_ipfal_xor2_1 | four series pairs of PMOS, 0.96 on top of 0.48, L = 0.13 | 0.60 PMOS, L = 0.13 | 0.96 NMOS, L = 0.35 | |

The circuits are those of "Improving the positive feedback adiabatic logic
family" (Section 2, Fig. 1 for PFAL; Section 3, Fig. 4 for IPFAL) and of
"Modified PFAL Adiabatic Technique for Low Power" (Section 2.2.1 for MPFAL).

## Changes from the plan

| item | plan | here | reason |
|---|---|---|---|
| NMOS active | from y = 0.30 | from y = 0.48 | A kit cell in the flipped row below puts its substrate-tie pSD band up to y = 0.18 in our cell, and pSD.j asks 0.30 from pSD to an NFET gate. |
| PMOS active | up to y = 3.48 | up to y = 3.30 | Magic grows pSD 0.30 round a PMOS gate, and pSD has to stop at 3.60, where the kit's N+ well-tie strip starts. |
| pSD | over P+ active and the tie strip | two full-width bands in every cell | A kit cell's band that ends beside our cell otherwise leaves a notch (pSD.b, 0.31) or an island under 0.25 um2 (pSD.k). |
| crossover wires | on tracks 2, 3, 5, 6, 7 | two levels, partly between tracks, in the PMOS half of PFAL (y = 2.88 and 3.22) and IPFAL (y = 2.48 and 2.14), and in both halves of MPFAL (y = 1.00 and 1.34 over NMOS, 2.58 and 3.02 over PMOS) | The cross-coupled pair needs two wire levels, with cuts 0.14 from active; pins stay on the pin tracks. |
| latch outputs across the PWR line | poly gates only, no Metal2 | in PFAL and IPFAL, a Metal2 link at each outer latch contact (xa, xf) from the output strap up or down to the strip of two, and Metal2 straps on the pin track over the output contacts of the strip of four | Crossovers in the NMOS half hold its latch to 0.30 or 0.36, and neither cell keeps its data at ss, -40 C with so weak a latch (doc/cells/inverters.md). Several fingers per evaluation device put PWR risers between the output contacts. The router sees the Metal2 as output pin metal. |
| PWR line | 0.26 wide | 0.21 wide over 1.57 um of MPFAL (x = 0.69 to 2.26), from below; full width in PFAL and IPFAL | Between NMOS active at 0.48 and the line at 1.55 two wire levels 0.18 apart do not fit with 0.30 um devices. Counted in squares, it adds 10% to the line's resistance inside an MPFAL cell. |
| width | estimated on tracks 2 and 3 | 9 sites for PFAL and IPFAL, 8 for MPFAL | Two fingers per evaluation device at a pitch of 0.60 (PFAL, L = 0.22) or 0.52 (IPFAL), and a latch pitch of 0.63 (PFAL) or 0.73 (IPFAL, whose strip of two is at L = 0.35); x0 = 0.33 (PFAL) or 0.40 (IPFAL) puts both output landings on Metal2 columns with 0.18 to the PWR pads beside them. MPFAL adds its diode beyond the strip. |
| MPFAL node X | Metal1 | Metal2 across the strip of four | See Stage layout. |
| ties | ntap1 and ptap1 | plain well and substrate ties (Magic's nsd and psd) | See Ties and taps. |
| tap spacing in a block | at most 38 um | at most 20 um | The PWR via stacks sit on the taps and must be at most 20 um apart (see Rows in a block). |
| VDD and VSS in a block | followpins | followpins joined by Metal2 stripes up the first tap column | The rows' rails are separate lines, and the NWells of rows 0 and 1 and of rows 2 and 3 are separate wells; the stripes join them. |
| straps of a phase | joined at the block's edge into one pin | one row, so one strap, per phase, whose end at the left edge is the pin; the script refuses other row counts | No spine that joins the straps of several rows is drawn yet, and the showcase needs none. |
| input pins | on the pin tracks | pads 0.21 wide, from y = 2.45 to 3.085 (PFAL, MPFAL) or 0.44 to 0.99 (IPFAL) | A pad 0.21 wide has to be that long to reach the Metal1 minimum area; the Via1 landing sits on track 7 or track 2 inside it. |
| series widths | widths grow with the depth of the stack | the top device grows with the depth, the lower devices take `w_low` (0.48 in both XOR2 cells) | The charge on an inner node flows into the output whenever the lower device conducts alone; in the chain, wider pairs held less (doc/cells/xor2.md, Sizing). |
| network placement | one strip a network | the two networks' strips side by side and the latch at the end, each on its own diffusion | Every input gates a device in each network, so its wire crosses from one strip to the other; a latch between them would stand in every wire's way. |
| IPFAL input wires | Metal1 | two on Metal1 and two, whose spans nest, on Metal2 in the NMOS half | The NMOS half holds two Metal1 levels between the VSS rail and the PWR line, and the IPFAL XOR2 needs four. |
| inverters on the network generator | where their figures stay within the limits | not moved | The generator puts the latch on its own diffusion, which takes the PFAL inverter from 9 to 11 sites, and every release-1 figure was measured on the 9-site layout. |
