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
| PWR line | Metal1, 0.26 wide, centred on track 4 (y = 1.68), full cell width; narrowed in PFAL and MPFAL (see Changes from the plan) |
| PWR vias | a Via1 centred at y = 1.68 wherever the line is 0.26 wide; inside a narrowed span, centred at y = 1.705 |
| Metal1 tracks | pitch 0.42 from y = 0 |
| pin tracks | 2, 3, 5, 6 and 7 (y = 0.84, 1.26, 2.10, 2.52, 2.94) |
| signal Metal1 | between y = 0.44 and 3.34 |
| pins | Metal1, each with a Via1 landing of 0.29 x 0.21 centred where a Metal2 column (x = k * 0.48) crosses a pin track |
| NWell | from y = 1.75 to 4.17 (0.39 past the top edge), 0.24 past each side |
| pSD | two bands, -0.18 to 0.18 and 1.76 to 3.60, each 0.07 past both sides |
| NMOS active | between y = 0.48 and 1.44 |
| PMOS active | between y = 2.06 and 3.30 |
| gate length | 0.13, sg13_lv_nmos and sg13_lv_pmos only |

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

## Stage layout

All three families share one generator (`tcl/ulrec/stage.tcl`). The latch is a
pair of cross-coupled inverters whose gates run as two poly lines from one half
of the cell to the other, under the PWR line. One half holds a strip of four
devices, the other a strip of two:

| contact or gate | c1 | A_N gate | c2 | Y_N gate | c3 | Y gate | c4 | A gate | c5 |
|---|---|---|---|---|---|---|---|---|---|
| strip of four | PWR | evaluation | Y | latch | source | latch | Y_N | evaluation | PWR |
| strip of two | | | Y | latch | PWR | latch | Y_N | | |

The source contact is VSS in PFAL, VDD in IPFAL and node X in MPFAL. PFAL and
MPFAL put the strip of four in the NMOS half and IPFAL in the PMOS half. Each
latch output has to reach the gate beside the other output, so each half has
two crossover wires, one above the other; the evaluation drains reach the PWR
line at the ends of the strip. The input gates also cross under the PWR line
and take their pins in the other half, on the first and last Metal2 columns,
in pads 0.21 wide that land a Via1 on track 7 (PFAL, MPFAL) or track 2 (IPFAL).

| pin | PFAL and MPFAL | IPFAL |
|---|---|---|
| A_N, A | track 7, first and last column | track 2, first and last column |
| Y | track 2, over its contact in the NMOS half | track 6, over its contact in the PMOS half |
| Y_N | track 7, on the far crossover of the PMOS half | track 5, on the far crossover of the PMOS half |

MPFAL adds the diode NMOS from X to VSS beyond the strip of four. X crosses the
strip on Metal2, because both crossover levels above the strip are in use; the
LEF blocks that Metal2 as an obstruction.

## Cells

| cell | sites | width | area (um2) | against sg13g2_inv_1 (5.44 um2) |
|---|---|---|---|---|
| ulrec_pfal_inv_1 | 6 | 2.88 | 10.89 | 2.00 |
| ulrec_ipfal_inv_1 | 6 | 2.88 | 10.89 | 2.00 |
| ulrec_mpfal_inv_1 | 8 | 3.84 | 14.52 | 2.67 |
| ulrec_tap_1 | 3 | 1.44 | 5.44 | 1.00 |

Areas are the cells' boundaries, as the kit's 5.44 um2 of sg13g2_inv_1 is.
PFAL and IPFAL meet the specification's stretch of twice sg13g2_inv_1
(10.89 um2) with 0.004 um2 to spare; MPFAL misses it.

Device widths, in um, at L = 0.13:

| cell | evaluation | latch, strip of four | latch, strip of two | diode |
|---|---|---|---|---|
| ulrec_pfal_inv_1 | 0.45 NMOS | 0.30 NMOS | 0.30 PMOS | |
| ulrec_ipfal_inv_1 | 0.60 PMOS | 0.30 PMOS | 0.30 NMOS | |
| ulrec_mpfal_inv_1 | 0.45 NMOS | 0.30 NMOS | 0.30 PMOS | 0.30 NMOS |

The latch devices are 0.30, the smallest width that takes a single contact
without a dogbone. The evaluation devices are the smallest that kept a
schematic five-stage chain free of errors at ss, 1.08 V and -40 C: a sweep of
0.30, 0.45, 0.60 and 0.80 um at tt and ss, -40, 27 and 125 C and fanout 1 and
10 (156 transient runs at 100 MHz over 16 pseudo-random bits, made while the
cells were drawn and not kept in the repository) failed PFAL at 0.30 and IPFAL
at 0.30 and 0.45, each with 8 wrong holds in 16 at ss and -40 C. In every
failing run the wrong value entered at stage 1, which ideal sources drive
from exactly 0 V; the chain bench will show how much of that margin a stage
driven by another stage needs. A wider latch PMOS (0.50) in PFAL broke the same
corner, so it stays at 0.30. The same sweep found no width at which MPFAL works
at ss and -40 or 27 C; it is drawn with PFAL's sizes and its misses are listed.

The circuits are those of "Improving the positive feedback adiabatic logic
family" (Section 2, Fig. 1 for PFAL; Section 3, Fig. 4 for IPFAL) and of
"Modified PFAL Adiabatic Technique for Low Power" (Section 2.2.1 for MPFAL).

## Changes from the plan

| item | plan | here | reason |
|---|---|---|---|
| NMOS active | from y = 0.30 | from y = 0.48 | A kit cell in the flipped row below puts its substrate-tie pSD band up to y = 0.18 in our cell, and pSD.j asks 0.30 from pSD to an NFET gate. |
| PMOS active | up to y = 3.48 | up to y = 3.30 | Magic grows pSD 0.30 round a PMOS gate, and pSD has to stop at 3.60, where the kit's N+ well-tie strip starts. |
| pSD | over P+ active and the tie strip | two full-width bands in every cell | A kit cell's band that ends beside our cell otherwise leaves a notch (pSD.b, 0.31) or an island under 0.25 um2 (pSD.k). |
| crossover wires | on tracks 2, 3, 5, 6, 7 | two levels per half, partly between tracks (y = 1.00 and 1.34 over NMOS, 2.58 and 3.02 over PMOS in PFAL; 0.52 and 0.86 in IPFAL) | The cross-coupled pair needs two wire levels in each half, with cuts 0.14 from active; pins stay on the pin tracks. |
| PWR line | 0.26 wide | 0.21 wide over 1.57 um of PFAL and MPFAL (x = 0.69 to 2.26), from below | Between NMOS active at 0.48 and the line at 1.55 two wire levels 0.18 apart do not fit with 0.30 um devices. Counted in squares, it adds 13% to the line's resistance inside a PFAL cell and 10% inside an MPFAL cell. |
| width | estimated on tracks 2 and 3 | 6 sites for PFAL and IPFAL, 8 for MPFAL | As estimated, once the latch pitch is 0.57, the input pads are 0.21 wide and PFAL's Y_N lands in the PMOS half. MPFAL adds its diode beyond the strip. |
| MPFAL node X | Metal1 | Metal2 across the strip of four | See Stage layout. |
| ties | ntap1 and ptap1 | plain well and substrate ties (Magic's nsd and psd) | See Ties and taps. |
| input pins | on the pin tracks | pads 0.21 wide, from y = 2.45 to 3.085 (PFAL, MPFAL) or 0.44 to 0.99 (IPFAL) | A pad 0.21 wide has to be that long to reach the Metal1 minimum area; the Via1 landing sits on track 7 or track 2 inside it. |
