# Blocks

## Showcase block

`blocks/showcase/showcase.v` is the block behind signoff's routed check. It
holds a five-stage chain of each inverter family and one of each tie cell, so
with the taps and fill that the placement script adds it uses every row cell of
the library. Stage k of the PFAL and MPFAL chains runs on phase k mod 4. IPFAL
evaluates on the falling edge of PWR, so stage k of its chain runs two phases
later, on phase (k + 2) mod 4. Each stage drives the next one rail to rail
(Y to A, Y_N to A_N), as in the chain bench.

Stage 5 drives the chain's output pins, and under the load rule
(`doc/template.md`) it must also drive a stage of the next phase. Each chain
therefore ends in a sixth inverter on the output pins' nets, whose own outputs
are left open.

| row | phase | net | cells |
|---|---|---|---|
| 0 | 0 | PWR0 | pfal_4, mpfal_4, ipfal_2, ipfal_6, tie_1 (ulrec_tiehi_1) |
| 1 | 1 | PWR1 | pfal_1, pfal_5, mpfal_1, mpfal_5, ipfal_3 |
| 2 | 2 | PWR2 | pfal_2, pfal_6, mpfal_2, mpfal_6, ipfal_4, tie_0 (ulrec_tielo_1) |
| 3 | 3 | PWR3 | pfal_3, mpfal_3, ipfal_1, ipfal_5 |

| pin | direction | meaning |
|---|---|---|
| pfal_a, pfal_a_n (ipfal_, mpfal_) | input | dual-rail data into stage 1 of each chain |
| pfal_y, pfal_y_n (ipfal_, mpfal_) | output | dual-rail data out of stage 5, which stage 6 loads |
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
   named with its instance, pin and net, and the script stops.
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
`tests/cases/blocks/`, and the row, tap and resistance arithmetic of
`tcl/ulrec/block.tcl`.

## Results

From `make block` (OpenROAD 26Q2) on the 9-site PFAL and IPFAL of the
channel-length redesign, as written to `build/block/showcase/showcase.txt`
by the `make test` run behind doc/chain.md's Results. The rows are back to
64 sites, the narrowest that fits two cells and a tap in a chain's third of
a row, from the 132 that the 21-site cells needed.

| figure | value |
|---|---|
| die | 34.56 x 22.68 um (783.8 um2) |
| core | 30.72 x 15.12 um, 4 rows of 64 sites |
| instances | 51: 18 inverters, 2 ties, 12 taps, 19 fill (12 of 4 sites, 3 of 2, 4 of 1) |
| utilisation | 77.3 % of the core, fill excluded |
| signal wire length | 504.8 um |
| router violations | 0 |
| OpenROAD wall time | 3.0 s for the place and route script |

The utilisation can be worked out from the cells. The cells other than fill
cover 6 x 16.33 (PFAL) + 6 x 16.33 (IPFAL) + 6 x 14.52 (MPFAL) + 2 x 5.44
(ties) + 12 x 5.44 (taps) = 359.2 um2 of the 464.5 um2 core, 77.3 %. The
longest net between stages of the PFAL chain, pfal_d_n[3], is 19.1 um in
`build/block/showcase/wire_length.csv`, which at 0.173 fF per um is about
3.3 fF, between the two wires of the wired chain; the longest of the block,
ipfal_y at 39.2 um (6.8 fF), is a block output.

signoff's routed check passes on it: the block's GDS holds every row cell as
now drawn, the kit's KLayout deck finds no violation, and LVS matches its 138
devices (each finger of an evaluation device is one). The planted fault
`tests/faults/pwr_stack_dropped.patch` leaves the via stacks of row 1 out,
and the routed check's LVS then fails.

The energy-versus-frequency study extracts the routed block with OpenRCX and
the platform's rules (`tcl/extract_block.tcl`, a SPEF into build/study) to
see how much of each output pair's wire lies between its two rails. Three of
the 15 pairs couple their rails, by at most 0.56 fF, and with that share of
5 fF between the rails PFAL and IPFAL miss the hold limits at ss, -40 C
(Energy against frequency, Wire between the rails).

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
| PWR0 | ipfal_2 | 84.0 ohm |
| PWR1 | mpfal_5 | 85.1 ohm |
| PWR2 | mpfal_6 | 85.9 ohm |
| PWR3 | ipfal_5 | 85.5 ohm |

Worked through for PWR1: mpfal_5 sits at x = 21.60 and is 3.84 wide, so its
centre is 23.52 from the left edge, and the stack on tap_1_30, centred at
17.04, gives the least. The strap gives 17.04 / 1.0 x 0.103 = 1.76 ohm, the
stack 4 x 20 = 80 ohm and 6.48 of PWR line, 0.26 wide, 6.48 / 0.26 x 0.135 =
3.36 ohm, 85.1 ohm in all. With the typical values of the kit's Magic
extraction rules for Metal5 and the cuts (0.088 ohm per square, 9 ohm a cut)
the same path is 40.9 ohm. The single-cut vias carry most of it, and a stack
of two cuts on each level would halve that part.

A row of five stages that each move about 5 fF through a quarter period of
2.5 ns at 100 MHz draws about 12 uA through one stack, which dissipates about
0.06 fJ a cycle in 85 ohm, or about 0.01 fJ a stage. That is about 1 % of a
stage's 0.96 to 1.21 fJ at tt, 27 C, fanout 1 (doc/chain.md), inside the
budget of 5 % for the line and its straps. This is an estimate from the
figures above, not a simulation of the block.
