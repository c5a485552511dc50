# Blocks

## Showcase block

`blocks/showcase/showcase.v` is the block behind signoff's routed check. It
holds a five-stage chain of each inverter family, an XOR2 stage of each of
PFAL and IPFAL and one of each tie cell, so with the taps and fill that the
placement script adds it uses every row cell of the library. Stage k of the
PFAL and MPFAL chains runs on phase k mod 4. IPFAL evaluates on the falling
edge of PWR, so stage k of its chain runs two phases later, on phase
(k + 2) mod 4. Each stage drives the next one rail to rail (Y to A, Y_N to
A_N), as in the chain bench.

Stage 5 drives the chain's output pins, and under the load rule
(`doc/template.md`) it must also drive a stage of the next phase. Each chain
therefore ends in a sixth inverter on the output pins' nets, whose own outputs
are left open.

The PFAL XOR2 (xor_3, `ulrec_pfal_xor2_1`) is stage 3 of a path of its own,
as in the chain bench. Its A pair is stage 2 of the PFAL chain (pfal_d[2]), which
also drives pfal_3, and its B pair comes from the pins xor_b and xor_b_n
through two PFAL inverters on PWR1 and PWR2 (xor_1, xor_2). The XOR2 runs on
PWR3 and drives the output pins xor_y and xor_y_n, so xor_y is pfal_a ^ xor_b
three quarters later. Its load is xor_4, a PFAL inverter on PWR0 with open
outputs, set up as stage 6 of a chain.

The IPFAL XOR2 (ixor_3, `ulrec_ipfal_xor2_1`) is the same path two phases
on. Its A pair is stage 2 of the IPFAL chain (ipfal_d[2], on PWR0), which
also drives ipfal_3, and its B pair comes from the pins ixor_b and ixor_b_n
through two IPFAL inverters on PWR3 and PWR0 (ixor_1, ixor_2). The XOR2
runs on PWR1 and drives the output pins ixor_y and ixor_y_n, and its load is
ixor_4, an IPFAL inverter on PWR2 with open outputs. Pins are named by
voltage, so ixor_y is ipfal_a ^ ixor_b three quarters later, as in the
PFAL path.

| row | phase | net | cells |
|---|---|---|---|
| 0 | 0 | PWR0 | pfal_4, xor_4, ipfal_2, ipfal_6, tie_1 (ulrec_tiehi_1), ixor_2, mpfal_4 |
| 1 | 1 | PWR1 | pfal_1, pfal_5, xor_1, ipfal_3, ixor_3 (ulrec_ipfal_xor2_1), mpfal_1, mpfal_5 |
| 2 | 2 | PWR2 | pfal_2, pfal_6, xor_2, ipfal_4, tie_0 (ulrec_tielo_1), ixor_4, mpfal_2, mpfal_6 |
| 3 | 3 | PWR3 | pfal_3, xor_3 (ulrec_pfal_xor2_1), ipfal_1, ipfal_5, ixor_1, mpfal_3 |

The cells of each row are listed from left to right. Each chain and each
XOR2 path has a column of its own, in the order pfal, xor, ipfal, ixor and
mpfal, and the ties share the ipfal column.

| pin | direction | meaning |
|---|---|---|
| pfal_a, pfal_a_n (ipfal_, mpfal_) | input | dual-rail data into stage 1 of each chain |
| pfal_y, pfal_y_n (ipfal_, mpfal_) | output | dual-rail data out of stage 5, which stage 6 loads |
| xor_b, xor_b_n | input | dual-rail B of the PFAL XOR2, into xor_1 |
| xor_y, xor_y_n | output | dual-rail result of the PFAL XOR2, which xor_4 loads |
| ixor_b, ixor_b_n | input | dual-rail B of the IPFAL XOR2, into ixor_1 |
| ixor_y, ixor_y_n | output | dual-rail result of the IPFAL XOR2, which ixor_4 loads |
| tie_hi, tie_lo | output | the two tie cells |
| PWR0 to PWR3 | input | the four power clocks, on Metal5 at the left edge |
| VDD, VSS | supply | Metal2 at the bottom edge |

## Flow

`make block` runs `tcl/place_route.tcl` in OpenROAD on the platform's
technology LEF and our built LEF, then `scripts/stream_block.py`, which streams
the DEF to GDS with KLayout, puts our cells' GDS in place of their LEF
abstracts and draws `build/block/showcase/showcase.png`. The floorplan of each
block is in `blocks/NAME/block.tcl`.

The script works in this order:

1. The load rule on the netlist as read (`doc/template.md`, Load rule). Every
   adiabatic output that drives no top pin of a cell of the next phase is
   named with its instance, pin and net. So is every input of an adiabatic
   cell that is driven by an adiabatic output of any phase but the one
   before, which catches a stage tapped from the wrong point of a chain. If
   the PFAL XOR2's A were taken from pfal_3 instead of pfal_2, pfal_3 would
   still load pfal_4, and the output side alone would pass. The same holds for a B
   pair taken from ixor_1 instead of ixor_2, since ixor_2 is then left with
   both outputs open, which the output side reads as the end of a pipeline.
   Block pins and tie outputs are free of the input side. Any break stops
   the script.
2. Floorplan on CoreSite with one row per phase, and tracks on the site pitch.
3. Taps in the same columns in every row, at both ends and with centres at
   most 20 um apart (`doc/template.md`, Rows in a block).
4. Each logic instance on the row of the phase on its PWR pin, near its
   chain's column, packed between the taps.
5. VDD and VSS followpins, the Metal2 stripes up the first tap column, and the
   PWR straps with a via stack on every tap.
6. Signal pins on the left and right edges, kept 0.42 um clear of each strap,
   then fill, joined to the PWR line of its row.
7. The phase check: every instance, taps and fill included, must sit on a row
   of the phase on its PWR pin. Where the floorplan sets `every_cell`, as the
   showcase does, every row cell of the library must be used as well. Either
   failure stops the script.
8. Global and detailed routing on Metal2 to Metal4. Any violation that the
   router leaves stops the script.

The script also stops with a message on a missing LEF, netlist or floorplan, a
margin that is not a whole number of sites or rows, a row count other than
the four phases, an instance named like the script's own taps (`tap_`), a PWR
pin on no power clock net, or a row whose cells do not fit between its taps.
For the load rule it stops on a cell whose schematic in `cells/` is missing or
unreadable (kit cells have none), on an adiabatic cell with no top pin, and on
a cell whose LEF lacks a port of its schematic. `tests/block.test` covers
these refusals, the load rule of `tcl/ulrec/load.tcl` on the netlists of
`tests/cases/blocks/` and on changed copies of the showcase netlist, and the
row, tap and resistance arithmetic of `tcl/ulrec/block.tcl`. For an XOR2
output on bottom pins only, which no cell of the library has,
`tests/cases/blocks/loadbottom/` holds an XOR2 schematic with A and A_N on
top of all four stacks.

## Results

The figures below are from `make block` (OpenROAD 26Q2) on the working tree
at b4f2d16 with both XOR2 cells and their views not yet committed, run on
cores 0 and 1 in a copy of the tree. The views step was being changed at the
time, so the LEF was written by `ulrec::views::lef` over the shape records
in `build/shapes` (it equals `lef/ulrec.lef`), and make was told to keep it:

```
make block -o build/lef/ulrec.lef
```

The rows are 84 sites, 16.8 to each of the five columns. Rows 1 and 2
overflow their columns and are packed from the left in column order, while
rows 0 and 3 keep their cells at the column targets. The fullest row, row 1,
holds 67 sites of cells, and its cells still pack at 81 sites (at 80 the
script stops on that row). A wider block does not always fit either,
because the taps move with the width. At 88 and 92 sites each row takes a
fourth tap, and row 3 (at 88) or row 1 (at 92) no longer packs between the
taps. We kept
84 sites, because the largest coupling between the rails of a pair inside
the block was 0.18 fF there, against 0.67 fF at 81, 1.15 fF at 96 and
1.41 fF at 100 sites (OpenRCX, as below).

| figure | value |
|---|---|
| die | 44.16 x 22.68 um (1001.5 um2) |
| core | 40.32 x 15.12 um, 4 rows of 84 sites |
| instances | 60: 24 inverters, 2 XOR2, 2 ties, 12 taps, 20 fill (9 of 4 sites, 5 of 2, 6 of 1) |
| utilisation | 84.5 % of the core, fill excluded |
| signal wire length | 785.7 um |
| router violations | 0 |
| OpenROAD wall time | 3.6 s for the place and route script, 4.3 s for all of `make block` |

The utilisation can be worked out from the cells. The cells other than fill
cover 9 x 16.33 (PFAL) + 9 x 16.33 (IPFAL) + 6 x 14.52 (MPFAL) + 30.84
(PFAL XOR2) + 27.22 (IPFAL XOR2) + 2 x 5.44 (ties) + 12 x 5.44 (taps) =
515.3 um2 of the 609.6 um2 core, 84.5 %.

Wire lengths are from `build/block/showcase/wire_length.csv`, with 0.173 fF
per um. The longest net between stages of the PFAL chain, pfal_d_n[2], is
13.8 um (2.4 fF), between the two wires of the wired chain. It is also the
PFAL XOR2's A_N, and that XOR2's B nets are short (xor_d[2] 5.1 um,
xor_d_n[2] 5.7 um). The IPFAL XOR2's A pair is ipfal_d[2] at 6.9 um and
ipfal_d_n[2] at 15.3 um (2.6 fF), and its B pair is ixor_d[2] at 11.4 um and
ixor_d_n[2] at 13.4 um. The longest net between stages of the block is
ixor_d[1] at 18.0 um (3.1 fF). The longest of all, mpfal_y_n at 48.7 um
(8.4 fF), is a block output and carries more than the 5 fF of the wired
chain.

signoff's routed check passes on it. We ran
`signoff run signoff/ulrec.toml --only routed -v` in the same copy, with
these outputs in `build/block/showcase/`, and it printed (the lines of the
two XOR2 cells, LVS and DRC):

```
PASS  routed       13 of 13 items passed, 9 s
        pass uses/ulrec_ipfal_xor2_1: as now drawn
        pass uses/ulrec_pfal_xor2_1: as now drawn
        pass lvs: 178 devices match
        pass drc/KLayout: no violation
```

Every other row cell passes `uses` as now drawn as well. The planted fault
`tests/faults/pwr_stack_dropped.patch` leaves the via stacks of row 1 out,
and on this block the routed check's LVS then fails with 87 nets in the
layout against 86 in the schematic.

On the block before the XOR2 stages, the energy-versus-frequency study
extracted the routed block with OpenRCX and the platform's rules
(`tcl/extract_block.tcl`, a SPEF into build/study) to see how much of each
output pair's wire lies between its two rails. Three of its 15 pairs coupled
their rails, by at most 0.56 fF, and with that share of 5 fF between the
rails PFAL and IPFAL miss the hold limits at ss, -40 C (Energy against
frequency, Wire between the rails). On this block we ran only the
extraction (`tcl/extract_block.tcl` in OpenROAD, with ULREC_BUILD and
ULREC_COUPLING set to a scratch folder, then `tcl/coupling.tcl` on its
SPEF), not the study's chain runs. Four of its 21 driven pairs couple their
rails. The largest is pfal_5 at 0.87 fF (30.4 % of its Y wire), whose
outputs pfal_y and pfal_y_n run on neighbouring Metal3 tracks from their
pins at the left edge and then on neighbouring Metal4 tracks, so this block
output pair couples more than any pair of the study's block. The others are inside the block: pfal_1 by 0.18 fF (19.0 %),
mpfal_1 by 0.079 fF and ixor_2 by 0.073 fF.

## PWR resistance

The script reports, for each phase, the resistance from its pin to the cell of
its row that lies farthest along one path: the Metal5 strap from the left edge
to a via stack, the stack, and the Metal1 PWR line on to the cell's centre,
through whichever stack gives the least. It takes the sheet and via
resistances of the technology LEF (Metal1 0.135 and Metal5 0.103 ohm per
square, 20 ohm for each of the four cuts). The other stacks and the line's own path in parallel are left out, so
these figures are upper bounds.

| phase | farthest cell | resistance |
|---|---|---|
| PWR0 | ixor_2 | 87.8 ohm |
| PWR1 | mpfal_5 | 87.4 ohm |
| PWR2 | mpfal_6 | 88.1 ohm |
| PWR3 | ixor_1 | 88.2 ohm |

Worked through for PWR1: mpfal_5 sits at x = 33.60 and is 3.84 wide, so its
centre is 35.52 from the left edge, and the stack on tap_1_81, centred at
41.52, gives the least. The strap gives 41.52 / 1.0 x 0.103 = 4.28 ohm, the
stack 4 x 20 = 80 ohm and 6.00 of PWR line, 0.26 wide, 6.00 / 0.26 x 0.135 =
3.12 ohm, 87.4 ohm in all (through tap_1_40 it is 89.4 ohm). With the
typical values of the kit's Magic extraction rules for Metal5 and the cuts
(0.088 ohm per square, 9 ohm a cut) the same path is 42.8 ohm. The
single-cut vias carry most of it, and a stack of two cuts on each level
would halve that part.

A row of seven stages (rows 1 and 2) that each move about 5 fF through a
quarter period of 2.5 ns at 100 MHz draws about 17 uA through one stack,
which dissipates about 0.12 fJ a cycle in 87 ohm, or about 0.018 fJ a stage.
That is 1.5 to 1.8 % of a stage's 0.96 to 1.21 fJ at tt, 27 C, fanout 1
(doc/chain.md), inside the budget of 5 % for the line and its straps. This is an estimate from the
figures above, not a simulation of the block.
