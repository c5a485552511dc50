Design review
=============

The plan went through one review before any cell was drawn. Its findings R0
to R9 are kept here with the test or run that covers each, or the part still to come
that will. A finding is marked covered only where that test or run exists in
this repository and passes; the rest name the part that is still to be built,
which stands in ``signoff/pending`` under an ``ulrec-todo:`` key.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - covered by
     - state
   * - R0
     - The PWR integral alone is not what a stage dissipates; the energy is
       the sum over every terminal of stage 3.
     - The chain bench prints energy_fj (the sum over all seven terminals of
       stage 3) with its parts energy_pwr_fj, energy_ref_fj and
       energy_ports_fj. ``tests/crosscheck.test`` compares them with ngspice's
       own measures of the same PFAL chain at tt, 27 C, fanout 1 and 10, where
       the PWR part is negative (-3.87 fJ) and the ports bring +6.26 fJ.
     - Covered.
   * - R1
     - A loose legal key lets signoff drive both rails of an input high while
       the latch holds, so a correct cell fails logic.
     - ``legal = "A ^ A_N"`` on each adiabatic cell in
       ``signoff/ulrec.toml``; signoff's logic check passes on all three
       inverters at tt and ss.
     - Covered.
   * - R2
     - A combinational PWR function leaves setup and hold unsimulated.
     - The Verilog models store the data on the evaluating PWR edge and gate
       the outputs with PWR (``tests/views.test``, verilog-1 to verilog-3),
       and so does each stage's ff group in ``lib/`` (doc/liberty.md).
       Signoff simulates every setup and hold of the three inverters at both
       corners. ``tcl/setup_bench.tcl``, a stage of ``make test``, holds each
       stated value at one grid point a corner: the cell stores at it and
       fails short of it.
     - Covered, but for IPFAL's holds, which signoff's test of a change of
       both rails during hold cannot pass at any value; they are listed with
       a ``tool:`` reason and the setup bench stands in.
   * - R3
     - After recovery with idle inputs the outputs float near the PMOS
       threshold.
     - The chain bench drives every stage in the pipeline's own sequence, so
       its hold and energy figures include the floating residual. The
       Liberty's recovering arc holds the inputs, as signoff drives them, and
       its cycle energy runs in the pipeline's sequence, so it includes the
       residual too (doc/liberty.md, Energy booking).
     - Covered.
   * - R4
     - At ss, 1.08 V and -40 C a stage can keep its old value while the hold
       levels still pass.
     - The chain bench's pseudo-random stimulus and its errors figure, held to
       0 at tt and ss by the rows pfal_errors, ipfal_errors and mpfal_errors.
       On the drawn cells it shows the failure: at ss, -40 and 27 C, stage 1
       of each chain keeps one state through all 32 judged bits, and stage 3
       is wrong in 15 or 17 of them.
     - Covered by the rows; they fail and are listed in ``signoff/pending``
       until the cells are resized.
   * - R5
     - MPFAL's complementary output holds at the diode voltage.
     - ``levels`` on ulrec_mpfal_inv_1; the chain bench reads the
       complementary output from VSS, 35.9 to 39.5 % of the amplitude at tt,
       125 C, the one condition where MPFAL holds its data.
     - Listed in ``signoff/pending`` (mpfal_hold_low).
   * - R6
     - The 0.5 to 2.0 energy band catches neither a factor of 2 nor holds
       across families.
     - The RC calibration bench (``benches/energy_cal.sp``, row
       energy_calibration, 0.996) and the planted fault
       energy_evaluate_only, which reads 25.0 there and 2.24 to 2.59 on
       pfal_energy_ratio at fanout 1; two [[fault]] entries hold both. The
       estimate (doc/energy.md) puts PFAL and IPFAL at 0.84 to 1.11 and
       MPFAL at 0.80 to 1.43 at typical process.
     - Covered by the calibration entry. On the 21-site cells of the second
       redesign the patched PFAL chain reads 0.60 to 1.97, inside the band,
       so the chain entry no longer fails and is listed
       (``ulrec:faults:energy_evaluate_only_chain``), which is the finding
       itself seen again. MPFAL's miss of its tight stretch band is listed
       (``ulrec-stretch:mpfal_energy_ratio_tight``).
   * - R7
     - Metal1 tracks 1 and 8 break spacing to the rails.
     - ``ulrec::geometry::track_y`` refuses tracks 1 and 8
       (``tests/geometry.test``, track-2 and track-3); signoff drc and
       abutment pass on every cell.
     - Covered.
   * - R8
     - CI does not close in 60 minutes on 2 cores.
     - ``make test`` prints the wall time of each stage. A clean clone of
       commit e714bfc ran ``.ci/run`` in 617 s under ``taskset -c 0,1`` (two
       of this machine's eight cores): unit tests 75 s, the showcase block
       2 s, signoff 537 s with its spec check 436 s (36 chain runs, each with
       the estimate's replica and sweeps, 20 mismatch samples and the
       calibration bench) and its planted faults 100 s. With the 21-site
       cells, the wired chain and a chain step of T/200, a clean clone of
       commit 57c420e took 341 s of unit tests, 1725 s of spec check (60
       chain runs, 24 wired runs, 20 mismatch samples) and 299 s of faults
       under the same two cores, about 43 minutes in all. The characteriser
       runs one ngspice process per cell, corner and side state (14 in all)
       and the setup bench one per cell and corner; a clean clone of commit
       901d624, the first with both, took 2307 s, of which characterisation
       384 s, the setup bench 16 s and signoff 1726 s (spec 1459 s, arcs
       226 s, logic 167 s).
     - Covered for what is built; each later stage adds its own time.
   * - R9
     - One combined adder block cannot give energy or area per family.
     - blocks/showcase for the routed check, rca4_pfal and rca4_ipfal apart,
       and the static reference adder.
     - Block part covered: blocks/showcase, placed and routed by
       ``tcl/place_route.tcl`` with its own PWR0 to PWR3 pins, passes
       signoff's routed check (DRC and LVS of the block, doc/blocks.md). The
       adders and the static reference are to come
       (``ulrec-todo:block:rca4_*``, ``ulrec-todo:block:static_reference``).

Findings of the second review
-----------------------------

A second review read the chains run on the first drawn cells. Its findings
L1 to L5 and what covers each here:

.. list-table::
   :header-rows: 1
   :widths: 6 36 34 24

   * - id
     - finding, in short
     - covered by
     - state
   * - L1
     - A hold level read at the first sample of the hold quarter hangs on the
       step grid.
     - Hold levels are read over a window from 10 % into the hold quarter to
       its end, at interpolated times (``ulrec::measure::window``);
       ``tests/measure.test`` hold-5 and hold-6 place a dip just before and
       just inside the window, hold-7 reads the window start between two time
       points.
     - Covered.
   * - L2
     - Nothing checked the sign of the signal-port terms of energy_fj.
     - ``tests/crosscheck.test`` compares energy_fj and its port part with a
       second simulation at fanout 1 and 10, and crosscheck-4 shows that a
       port part of the wrong sign is seen. The port case of the calibration
       bench routes its charge through a 0 V source on a port, with a hand
       value that a dropped port term misses by 2 times and a flipped one by
       3 times (port_ratio 0.981).
     - Covered.
   * - L3
     - MPFAL's node X as its reference would let mpfal_hold_low pass for the
       wrong reason.
     - The reference is VSS for PFAL and MPFAL and VDD for IPFAL;
       ``tests/measure.test`` hold-8 reads 0.45 V at 1.2 V as 37.5 %.
     - Covered.
   * - L4
     - Energy over a few cycles depends on their data.
     - Energy is integrated over exactly the 32 judged periods of stage 3
       (``ulrec::chain::energy_window``; ``tests/chain.test`` holds-3, and
       figures-1 against the hand value of 6 fJ a period).
     - Covered.
   * - L5
     - The estimate can only run inside the chain run, and a failing estimate
       measure must not void the run's errors and hold figures.
     - A replica of the cell in the chain deck, written during the transient
       and swept by DC analyses after it; the Tcl post step reads the data,
       so the deck holds no ngspice measure for the estimate. An estimate
       that cannot be made leaves energy_ratio unprinted and the script
       exits 0 (``tests/chain.test`` figures-9), so the energy row fails on
       its own.
     - Covered.

Review of the chain bench
-------------------------

The chain bench had one review of its own by a reviewer who saw the
requirements of the bench and its code, and worked in a copy of the project.
Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 38 32 24

   * - id
     - finding, with its failing case
     - fix
     - state
   * - C1
     - A 0 V sense source of stage 3 drawn the wrong way round changes both
       readings alike, so every test passed: with VY3 reversed, PFAL at tt,
       27 C gave 0.135 fJ at fanout 1 and -4.68 fJ at fanout 10 in both.
     - The figures script stops unless the currents into stage 3 add up to
       zero within 1e-6 of the largest one (``tests/chain.test`` figures-8);
       deck-6 pins each sense source to its exact line.
     - Fixed.
   * - C2
     - Stage 3's inputs swapped in the deck writer turn it into a buffer, and
       both readings agree on the wrong result.
     - deck-2 and deck-6 match the exact lines that connect stage 3 to
       stages 2 and 4.
     - Fixed.
   * - C3
     - The comparison let errors of 32 against 31 pass, and took inf as a
       number.
     - Errors must agree exactly (crosscheck-6), and a value that is not
       finite reads as missing (crosscheck-7, and data-7 for the waveform
       reader).
     - Fixed.
   * - C4
     - ``doc/chain.md`` said that stages 2 and 3 passed stage 1's state on,
       which a stage with a constant input cannot show; in PFAL at ss, -40 C,
       stage 4 keeps Y low with Y of stage 3 low.
     - The text and the pending rows now say that every stage keeps one state.
     - Fixed.
   * - C5
     - The reason given for starting the judged window 10 % into the hold
       was not the one in the plan, and a comment said that a bit of 1
       asserts rail A, which is untrue for IPFAL.
     - Both reworded.
     - Fixed.

Found sound in the same review: the sign of every current term, with the
currents into stage 3 adding up to 6.5e-16 A against a 14 uA peak; the
schedule of bits, holds and clocks in every family; the figures of all 36 runs
reproduced to 5e-6 by an independent reading of the waveform files; the energy
window of exactly 32 periods; energy_fj within 0.1 % at one point rerun with
steps of T/1600 in place of T/400; ``m=10`` on a cell against ten instances; signoff's parameters
overriding the deck's defaults; one ngspice thread a run.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - case
     - finding, in short
     - rule for the part to come
     - state
   * - 1
     - XOR2 and MAJ3 never see the pipeline's own sequence (both input rails
       recovering in hold) nor -40 C: signoff's logic keeps inputs
       complementary and its corners are 25 and 125 C, so a MAJ3 that keeps
       its old value at ss and -40 C passes every check.
     - Each XOR2 and MAJ3 runs as stage 3 of the chain bench over every input
       transition, at tt and ss and at -40, 27 and 125 C, under the
       inverters' errors and hold limits.
     - Not built yet (``ulrec-todo:bench:xor2-maj3-chain``).

Review of the template changes
------------------------------

The changes to the row template listed at the end of ``doc/template.md`` went
through one more review, which saw only the requirements and the plan and
worked on a copy of the built project. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 38 32 24

   * - id
     - finding, with its failing case
     - fix
     - state
   * - T1
     - The narrowed part of the PWR line (y = 1.60 to 1.81) does not hold a
       Via1 centred on track 4: a Via1 at y = 1.68 dropped inside it in a row
       of PFAL cells failed V1.c1 in the kit's DRC, one outside it passed.
     - ``doc/template.md`` gives the rule for PWR vias: centred at 1.68
       where the line is 0.26 wide, at 1.705 inside a narrowed span. The
       strap script of the showcase block has to follow it.
     - Rule written; the block script is still to come.
   * - T2
     - The placement of the stage (diffusion anchors, crossover levels, pin
       levels) was written in ``stage.tcl``, not read from the template, so
       a changed NMOS region left the layout as it was without an error.
     - The placement table moved into ``tcl/ulrec/template.tcl``, and every
       device is checked against its NMOS or PMOS region; a changed region
       now stops the build (``tests/build.test``, build-3, case region).
     - Fixed.
   * - T3
     - The template said our cells abut kit cells. They do above and below,
       but not side by side: the PWR line comes within 0.18 of Metal1 of
       many kit cells (53 M1.b errors with all 84 kit cells placed beside
       ours), and a kit filler would cut the PWR net without any error.
     - ``doc/template.md`` now says that kit cells never sit in one of our
       rows and that gaps take our own fill cells.
     - Fixed in the document; the fill cells are still to come.
   * - T4
     - Two changes were missing from the table of changes: plain ties in
       place of ntap1 and ptap1, and IPFAL input pads that are not centred
       on track 3. The tap's schematic comment named devices it does not
       hold.
     - Both added to the table; the comment corrected.
     - Fixed.

Found sound in the same review, on the seven-site cells it saw: kit cells in
the flipped rows above and below (all 84, both orientations, clean in the
kit's DRC); NMOS active from 0.48 and PMOS active up to 3.30 against pSD.j,
pSD enclosure and NWell spacing; taps 38 um apart against LU.a and LU.b (gaps
of 36.96 and 40.32 um passed, 67.2 um failed); the energy cost of the narrowed
PWR line (in an ngspice run of the extracted seven-site PFAL in a five-stage
chain at tt, 100 MHz and fanout 1, 6, 60 and 480 ohm in series with PWR added
0.02%, 0.25% and 2.1% to the stage's 0.544 fJ a cycle, against some 2 ohm of
line per cell); Metal2 access to every pin; and the areas and pin landing
sizes given in the template. Not looked at in that review: the slow corner and
fanout 10, IPFAL and MPFAL energy, OpenROAD's detailed routing to the pins, and
the kit's own LVS deck.

The same review built a six-site PFAL in a copy and found that, once Y_N lands
in the PMOS half, only the A input lacks a clear column. The cells were then
redrawn at six sites (PFAL, IPFAL) and eight (MPFAL) with a latch pitch of
0.57, input pads 0.21 wide and a lower near crossover in PFAL's PMOS half
(2.58); drc, abutment, lvs, lef and original pass on them in signoff, and
``tests/pins.test`` finds a Via1 landing for every pin. The redraw itself has
had no second review.

Review of the stage redesign
----------------------------

The redesign of PFAL and IPFAL for the slow corner (two evaluation fingers,
Metal2 straps to the outer output contacts, NMOS outputs taken across the PWR
line on Metal2, cross-coupling in the PMOS half only, nine sites) had one
review by a reviewer who saw the issue, the plan's Families and Template
sections, ``doc/template.md`` and the generator, and built its cases in a
scratch folder. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 38 32 24

   * - id
     - finding, with its failing case
     - fix
     - state
   * - S1
     - The generator had no rule on where an output landing sits. At 8
       sites the Y_N landing fell on the pad of the PWR contact beside it,
       a short that Magic's DRC does not see, and with x0 = 0.40 at the old
       pitches the Y landing came 0.155 from that pad.
     - The landing is now upright on its column (0.21 across, 0.29 along),
       must touch the outer pad and keep 0.18 from the PWR pad, and every
       contact pad must lie inside the cell; ``tests/build.test`` has a case
       just past each (build-3, cases edge and landing) and one at the
       limits (build-3b).
     - Fixed.
   * - S2
     - The Metal2 links sat off the column grid (c2 at 1.50, c4 at 2.86), so
       a router wire on columns 1.44, 1.92 and 2.88 came within M2.b of
       them and only one inner column stayed free.
     - Pitches 0.52 and 0.72 with x0 = 0.40 put c2, c4 and both landings on
       columns 0.48, 1.44, 2.88 and 3.84; columns 1.92 and 2.40 are free,
       0.235 from the nearest strap.
     - Fixed; the chain was run again on the regridded cells.
   * - S3
     - tests/area.test still expected PFAL and IPFAL within 10.89 um2, and
       the area rows of signoff/pending still gave six sites.
     - area-pfal and area-ipfal are listed misses in tests/misses; the
       pending rows give nine sites.
     - Fixed.
   * - S4
     - doc/cells/inverters.md, cited by the template, did not exist yet.
     - Written, with the cause, the threshold bench and the attempts.
     - Fixed.
   * - S5
     - Magic writes the GDS pin shapes of Y and Y_N as slivers 0.065 wide
       beside the Via1, and no Metal2 pin shapes, while the LEF gives the
       whole landing and the Metal2.
     - None yet. The router reads the LEF; only a tool that builds an
       abstract from the GDS would see the difference.
     - Open.
   * - S6
     - The table of changes gave the crossover cuts as the reason for the
       latch pitch, which holds only where a strip with tall evaluation
       contacts also carries the crossovers (IPFAL).
     - Reworded: the pitch keeps IPFAL's crossover cuts clear of its tall
       evaluation contacts and puts c2 and c4 of both cells on the Metal2
       grid.
     - Fixed.

Found sound in the same review: Y against Y_N in the new Metal2 (straps of
1.31 and 1.27 um, each with 0.109 um2 over the PWR line), every Via1's end
caps, router access to the 0.29 by 0.21 landings and the input pads, the LEF
against the built one, the PWR line at full width in both cells, and
abutment of the straps and outer pads in plain and mirrored neighbours and in
flipped rows. The regridded cells have had no second review.

Review of the block flow
------------------------

One fresh reviewer read the issue for the fill and tie cells and the showcase
block, the plan's Template, Blocks and Budgets sections and R9, then the
change, and ran the script on copies with other floorplans and netlists. Its
findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 38 32 24

   * - id
     - finding and failing case
     - fix
     - status
   * - B1
     - The straps of one phase are never joined at the block's edge. A
       floorplan of 8 rows stops with "a block has one row per phase".
     - Listed in doc/template.md (Changes from the plan). The showcase has
       one strap per phase, whose end is its pin.
     - Open for blocks of more rows.
   * - B2
     - The check that every library cell is used was made for every block,
       so a PFAL-only adder would stop, and the showcase at 80 sites stops
       only because no gap is one site wide.
     - The check runs only where the floorplan sets every_cell (the
       showcase). The showcase at 80 sites would still stop.
     - Fixed for other blocks.
   * - B3
     - The fill cells were CLASS CORE, where the kit's are CORE SPACER, so
       remove_fillers kept all 29 and report_design_area counted them.
     - Fill is CORE SPACER and the tap CORE WELLTAP (tests/views.test,
       lef-2b and lef-2c).
     - Fixed.
   * - B4
     - Margins were not checked. margin_x 2.0 stopped on DPL-0033 with no
       message of the script, margin_y 2.0 gave 3 rows, margins of 0 put
       rail vias outside the die, and with margin_x 0 and more ports
       place_pins put pins over the PWR1 stack, where the router left 6
       shorts.
     - Margins must be positive multiples of the site width and the row
       height (block-3c), the script stops if OpenROAD moves the core, and
       the pins keep 0.42 um clear of every strap.
     - Fixed.
   * - B5
     - PWR0 to PWR3 came out as USE SIGNAL pins, so a parent flow would route
       the power clocks as signals.
     - The block terminals are special and USE POWER.
     - Fixed.
   * - B6
     - The cell called farthest on PWR1 depended on which of two equally near
       stacks floating point picked.
     - Each cell takes the stack of least path resistance (block-23b). PWR1
       is now 85.1 ohm to mpfal_5.
     - Fixed.
   * - B7
     - The script told its own taps from netlist instances by name, so a
       netlist instance named tap_hi was skipped and placement stopped with
       no message.
     - Own taps are kept in a list, and netlist names starting with tap_ are
       refused with a message.
     - Fixed.

Found sound in the same review: the stage phases of the netlist, tap sites
just under and over both limits, row packing, the PWR line of flipped rows,
the rail nets and supply vias, the via stacks against the Metal2 stripes
(0.22 um against 0.21), the routed check at 60, 100 and 128 sites and at
margins of 0, the nine cells' drawn checks, the tie circuits, the planted
fault and the block's figures in doc/blocks.md. Not checked by it: pex, a
full signoff run, antennas, density, latch-up on the block, and any
simulation of the block or of the ties at power-up.

Review of the energy estimate
-----------------------------

The energy estimate, the calibration bench and the evaluate-only fault had one
review by a fresh reviewer who saw the issue, the plan's Chain bench and
Planted faults sections, the reviews R0, R6 and L2 to L5, the paper and the
change, and worked in a clone with its own runs. Its findings and what was
done:

.. list-table::
   :header-rows: 1
   :widths: 6 38 32 24

   * - id
     - finding, with its failing case
     - fix
     - state
   * - E1
     - The calibration's port case was judged by nothing. With every energy
       term counted as a supply, the plain case still read 0.996 and the
       PFAL chain 1.080 at fanout 1, while port_ratio read 2.947 unseen.
     - ``tests/crosscheck.test`` (crosscheck-11) holds port_ratio within
       5 % of 1 through ``signoff sim``.
     - Fixed.
   * - E2
     - Half the forced ramp current (``2*freq`` in the current source) read
       1.216 and 1.252 at fanout 1 and 10, inside both bands, and the worked
       example's arithmetic re-adds the printed parts, so it agreed.
     - The calibration bench runs the estimate's own sources, sweeps and
       arithmetic on a 5 kOhm path with 5 fF and 1 fF, read as 6.00 fF and
       4.94 kOhm; crosscheck-12 holds them within 2 and 5 %, and
       ``tests/estimate.test`` (estimate-14c) evaluates the deck's current at
       k = 0 against 1 fF on the ramp.
     - Fixed.
   * - E3
     - A sweep with no drop, or with its output held below the rails, gave
       zero energy without an error (PFAL at fanout 1 then read 1.62).
     - ``path_energy`` refuses a sweep with no voltage across the path and
       one whose output moves less than 1 % of the swing (estimate-14b).
     - Fixed.
   * - E4
     - The band-edge test divided by 1.0, so a product passed as a ratio.
     - estimate-24 divides by 2.0, and estimate-24b takes both orders.
     - Fixed.
   * - E5
     - The plain calibration ratio of 0.996 holds 0.5 % of step error: the
       exact value for RC / T = 0.01 is 0.990, read at a step of T/4000.
     - doc/energy.md says so, with the run at T/4000.
     - Fixed in the document; the bench keeps the chain's step.
   * - E6
     - MPFAL's 27 C point, the worst ratio (4.61), is not a working chain
       (stages 1 and 5 lose 11 and 10 bits, hold_low 51 %), and the replica
       held Y_N at VSS where MPFAL's complementary output holds at node X.
     - The replica and the threshold device's gate now sit at the diode
       level of X in MPFAL, and the pending row and doc/energy.md name the
       failing stages. MPFAL's ratio moved to 0.80 to 1.43.
     - Fixed; MPFAL's tight band is still missed (``ulrec-stretch``).

Found sound in the same review: the worked example to the digit, the forced
currents' directions in PFAL and IPFAL (a flipped current reads 0.42), the
replica's biases, the capacitance windows, interpolation between current
steps within 1.3 % of a sweep at the exact capacitance, the threshold
devices' biases, the toggle share of 20 in 32, the weighting of Eq. (2) by it
(toggling periods cost 0.905 fJ more than the others against Eq. (2)'s
0.861 fJ), positive leakage in both families, and the fault patch. Not looked
at in it: slow process, -40 and 125 C, IPFAL and MPFAL at fanout 10, and a DC
sweep that fails to converge.

Findings of the third review
----------------------------

The third plan review ran schematic chains at the cold slow corner and read
the plan for release 2 and the datasheets. Its findings W1 to W5 and what
covers each here:

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - covered by
     - state
   * - W1
     - The release-2 chain rows overran the CI budget.
     - ``.ci/run`` prints the wall time of each stage and of signoff's spec
       check, which now holds the 24 wired inverter runs as well. XOR2 and
       MAJ3 have no chain yet, so their share of the budget is not measured.
     - Open for XOR2 and MAJ3 (``ulrec-todo:bench:xor2-maj3-chain``).
   * - W2
     - Rows that judge stage 3 alone pass a cell that loses data at every
       block output.
     - Every chain bench prints ``all_stage_errors`` and stage 5's
       ``stage5_hold_high_pct`` and ``stage5_hold_low_pct``, judged as stage
       3's are, and the plain, wired and mismatch rows gate on them.
       ``tests/chain.test`` stages-1 to stages-10 place a wrong hold in
       stage 1 or 5 alone and read stage 5's worst levels in both orders;
       ``tests/crosscheck.test`` compares the three figures with ngspice's
       own measures. The wired decks are checked by wired-1 to wired-5.
     - Covered; the rows that the cells still miss are listed in
       ``signoff/pending`` with their figures (``doc/cells/inverters.md``).
   * - W3
     - The same networks with the device type swapped make IPFAL's XOR2 an
       XNOR by voltage.
     - Nothing yet: the XOR2 cells are not drawn.
     - Open (``ulrec-todo:cell:ulrec_ipfal_xor2_1``).
   * - W4
     - A stale output is pulled down only through a top device, so an input
       that gates only lower devices leaves its driver stuck.
     - The block flow reads the top pins of every adiabatic cell from its
       schematic and stops on an output that drives no top pin of a
       next-phase cell (``tcl/ulrec/load.tcl``; ``tests/block.test`` load-1 to
       load-17, with the netlists of ``tests/cases/blocks/``). The showcase
       closes each chain with a next-phase inverter. The same test reads
       the top pins of the three inverters (A and A_N). The unit test on the
       networks of XOR2 and MAJ3 comes with those cells.
     - Covered for the inverters and the block flow; open for the release-2
       networks.
   * - W5
     - Datasheets built in the views step have no report to read on a clean
       build.
     - Nothing yet: ``make datasheets`` is not written.
     - Open (``ulrec-todo:view:datasheets``).

Review of the second redesign
-----------------------------

The split-latch layout and the cells of the second redesign went through one
review by a reviewer who saw only the work item, the plan and the documents
of the change, and worked in a copy of the project. It reran the chosen
cells' chains at ss, -40 C, fanout 1 (plain, 2 and 5 fF, ten mismatch
samples) and their energy at tt, 27 C, and every figure of
``doc/cells/inverters.md`` reproduced. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - what was done
     - state
   * - S1
     - The generator accepted a latch under the crossovers taller than 0.60
       and pitches under 0.51: PFAL with a strip of two of 0.62 failed
       Gat.d, 0.70 failed Gat.d, Cnt.f, Cnt.e, M1.b and LVS, a latch pitch
       of 0.50 failed Cnt.f.
     - ``split_inverter`` stops on both, from the near crossover level, the
       poly pad and Gat.d, and from the contact and gate sizes in
       ``tcl/ulrec/template.tcl``; ``tests/build.test`` build-3 has cases
       at 0.605 (both families) and 0.505. The limit cases of build-3b are
       drawn, not run through DRC.
     - Fixed; the DRC of the limit cases is not run.
   * - S2
     - One next-phase stage with open outputs behind a block output leaves
       that output outside the hold limits at ss, -40 C, while a stage one
       further from the open end meets them; and an open rail beside a
       loaded one was exempt from the load rule.
     - The load rule now breaks on one open rail beside a rail that drives
       something (``tests/block.test`` load-14b, both orders).
       ``doc/template.md`` states that a block output needs two next-phase
       stages to meet the hold limits at the cold slow corner. The chain's
       set-up of stage 5 is the specification's and is kept.
     - Fixed for the open rail; the two-stage tail is a question for the
       specification.
   * - S3
     - The Metal2 output straps leave no Metal2 column across PFAL's NMOS
       half and 4 of 20 across IPFAL's PMOS half.
     - ``doc/template.md`` says so. The showcase routes with no violation.
     - Open until a block of several rows of these cells is routed.
   * - S4
     - The chain runs of the larger cells take about 2.7 times as long, and
       no current CI time was recorded.
     - The chain and calibration benches step at T/200 (doc/chain.md gives
       what that changed at one point). The CI time of the clean-clone run
       is in the closing note of the work item and in doc/chain.md.
     - Fixed.
   * - S5
     - The IPFAL rows were left with two drawn attempts of this redesign.
     - The pending rows name the landed cell, measured on the new rows, as
       the third, and doc/cells/inverters.md gives the scaled copies that
       did not pass 80 %.
     - Kept as listed.

Found sound in the same review: the copied limits, the schematics against the
device table, the sigma arithmetic, the landing clearance and the need for 21
sites, the load rule's code against its text. Not looked at in it: the
showcase block, the planted faults, the runs at ss, 27 and 125 C.

Review of the characterisation
------------------------------

The characteriser, the setup bench and the Liberty files went through one
review by a reviewer who saw only the work item, the plan and the files of
the change, and ran its own decks in a folder of its own. Its findings and
what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - what was done
     - state
   * - C1
     - The setup search stepped 41 ps at 1.5 ns, more than 30 % of most
       stated values, so the setup bench's short trials rested on a floor of
       5 % of the ramp; at exactly 30 % short, 16 of its 48 trials still
       stored.
     - The search takes 12 steps (2.5 ps at 1.5 ns) and the bench's floor is
       four steps of it (``tests/liberty.test`` char-bench-1). Every trial
       of the bench stores at the stated value and fails short of it.
     - Fixed.
   * - C2
     - The energy runs did not check that the stage kept its data; with
       quarters of one 167 ps ramp PFAL, IPFAL and MPFAL lost it at 0.1 ns.
     - Each quarter lasts at least 1 ns, and every energy point records
       whether the stage held its data (storage tests of
       ``tests/liberty.test``). PFAL and IPFAL hold it at every point;
       MPFAL loses it at 0.1 and 1.5 ns with 8 fF and more.
     - Fixed for PFAL and IPFAL; MPFAL listed in ``tests/misses``.
   * - C3
     - Coupling the whole load to the next PWR over-states the energy at
       large loads (17.4 fJ against 12.3 fJ with 8 fF coupled at 40 fF).
     - The coupled part is the cell's own A pin capacitance, read in the
       same run, and the rest is wire to VSS; the grid has 8 fF for fanout 1.
     - Fixed.
   * - C4
     - energy-1's factor of 1.5 let half the cycle booked on each edge pass.
     - energy-1 reads the grid's 8 fF directly and asks for 0.8 to 1.25 of
       the chain (1.23 now); half the cycle would read about 0.6.
     - Fixed.
   * - C5
     - Setup and hold are found apart, so a pulse that meets both is never
       stored (PFAL, 2.5 ns ramps: the data peak at 0.04 V).
     - doc/liberty.md says so; the pipeline holds each input for a quarter.
     - Open.
   * - C6
     - A change after the stated hold leaves the other output at 29 % of the
       swing (PFAL, typical), which the Liberty's function does not show.
     - doc/liberty.md says so. A nochange constraint would state it; on a
       copy of the Liberty with ``nochange_high_high`` and
       ``nochange_high_low`` groups OpenSTA read them without a warning and
       signoff's arcs check neither simulated nor mentioned them, so they
       would need a bench of our own.
     - Open.
   * - C7
     - hand-1 compared a point where the two PWR edges give delays within
       6 %, and no test read ``stage_cell``.
     - hand-1 reads 1.5 ns and 40 fF, where the recovering delay is 1.49
       times the estimate; char-cell-1 and char-cell-2 check the edge,
       power and constraint mapping of PFAL and IPFAL on synthetic results.
     - Fixed.
   * - C8
     - The PWR capacitance is taken at 1 fF and under-states the clock
       driver's load.
     - doc/liberty.md says that PWR also charges the load of the output
       that evaluates.
     - Open, as the Liberty's pin capacitance is the cell's own.
   * - C9
     - A time precision of 10 ps rounded the specify values, and no notifier
       made a violation visible.
     - ``timescale 1ns/1ps`` and a notifier that sets the stored value to x;
       signoff's logic check passes with both.
     - Fixed.
   * - C10
     - PFAL's idle leakage is gate current of the input source, and the
       pipeline's idle state is not among the stated ones.
     - doc/liberty.md says so; signoff's legal key allows only the stated
       states.
     - Open.

Findings of the fourth review
-----------------------------

The fourth plan review ran copies of the chain and characterisation decks on
the 21-site cells' extracted netlists, edited as the channel-length trial
cells are. Its findings G1 to G4 and what covers each here:

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - covered by
     - state
   * - G1
     - A bound tight energy band for IPFAL fails the small trial cell
       (1.58 to 1.61 at fanout 1).
     - The locked limits bind the tight band for PFAL only (0.88 to 1.01 on
       the 9-site cell), and the evaluate-only fault's second entry names
       ``pfal_energy_ratio_tight``, which fails under the fault at fanout 10
       (0.45 to 0.47). The drawn 9-site IPFAL, whose recovery NMOS is at
       L = 0.35, reads 1.48 to 1.51 at fanout 1, as the trial did. In its
       chain VDD delivers 2.05 fJ a cycle and PWR takes 1.06 fJ back, a path
       that the estimate does not model; doc/energy.md gives what was
       measured and tried.
     - Covered for PFAL by the binding row; IPFAL's stretch row is listed
       in ``signoff/pending``.
   * - G2
     - Release 2's chain rows do not fit 30 minutes, nor CI 60, on 2 cores.
     - ``.ci/run`` prints the wall time of each stage and of signoff's spec
       check. A chain run of the 9-site PFAL takes 7.4 s on one core where
       the 21-site one takes 17.2 s in the same deck (doc/chain.md,
       Results), which is the first lever the review named. ``.ci/run`` on
       a clean clone of af61792 took 539 s on 2 cores, 328 s of it signoff's
       spec check. XOR2 and MAJ3 have no chain yet.
     - Open for release 2 (``ulrec-todo:bench:xor2-maj3-chain``).
   * - G3
     - The characterisation projection undercounted the constraint searches.
     - Nothing yet: the constraint scheme for multi-input cells comes with
       XOR2. The characterisation of the 9-site inverters is printed as its
       own stage by ``.ci/run``.
     - Open (``ulrec-todo:cell:ulrec_pfal_xor2_1``).
   * - G4
     - A longer IPFAL latch misses the hold limit at 500 MHz, typical,
       -40 C.
     - The attempts of the channel-length redesign were chosen by a typical
       chain at 500 MHz, -40 C, fanout 1, plain and with 2 fF, run outside
       CI (doc/cells/inverters.md, Channel length). Of the five IPFAL
       attempts that pass every row at ss, -40 C only the chosen one keeps
       hold_low under 10 % there (4.7 and 5.4 % plain, 8.8 and 9.6 % with
       2 fF, stages 3 and 5); PFAL's chosen cell holds 98.1 and 93.6 %.
     - Covered by a run outside CI; no row gates it.

Review of the channel-length redesign
-------------------------------------

The generator's gate lengths, the 9-site cells and the documents of the
change went through one review by a reviewer who saw only the work item, the
plan and the files of the change, and worked in a copy of the project. It
reran the chains of the landed cells (every row but ipfal_energy_ratio_tight
met, as listed), the mismatch rows, the 500 MHz runs and the threshold table,
and every figure it checked matched the documents. Its findings and what was
done:

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - what was done
     - state
   * - V1
     - ``inverter`` did not keep a latch gate Gat.d from the taller
       evaluation diffusion: PFAL with a 0.60 latch at L = 0.25 and a latch
       pitch of 0.63 failed Gat.d twice, as did IPFAL with its strip of four
       at L = 0.35 and a pitch of 0.73. The landed cells are clear of it.
     - ``inverter`` stops on a latch pitch under 0.44 plus the latch length
       where the latch is shorter than its evaluation devices, as
       ``split_inverter`` did; ``tests/build.test`` build-3 (latchgatd, 0.73
       against 0.79) and build-3b (case_cell_17 at 0.79).
     - Fixed.
   * - V2
     - MPFAL's diode grows with its length and nothing kept it inside the
       cell: at L = 0.25 abutment failed Act.b and M1.b, at 0.5 LVS found a
       floating net. Its pitch check could not fail.
     - Every stage's outer diffusion and the diode keep half of Act.b (0.21)
       from the cell edge; the vacuous check is gone, and a gate length off
       the grid stops the generator (diodeedge at 0.16, activeedge,
       gridlength; case_cell_16 and case_cell_18 at the limits).
     - Fixed.
   * - V3
     - With one evaluation finger the output landing was not checked against
       the near crossover cut: MPFAL at a latch pitch of 0.63 failed M1.b.
     - Each output landing of ``inverter`` keeps M1.b from the recorded
       Metal1 of every other net (landingcut at 0.59, 0.178 from Y;
       case_cell_19 at 0.58).
     - Fixed.
   * - V4
     - The limit cases of build-3b are drawn but never run through DRC, so a
       limit set on the unsafe side would still pass.
     - In the review's copy the near-cut limit cell passed signoff's DRC.
       The suite does not run it, since that check is signoff's.
     - Open.
   * - V5
     - Two pending rows quoted the 21-site cells' figures.
     - The IPFAL hold row now gives the 9-site cell's levels from copies of
       signoff's deck (1.44 to 0.79 V at typical), and the energy row the
       figures of this run.
     - Fixed.
   * - V6
     - The stand-in of the energy tool row, energy-1, is a listed miss, so
       nothing holds the Liberty's cycle energy to the chain.
     - ``signoff/pending`` and doc/liberty.md say so, with the two causes
       found in copies of the characterisation decks.
     - Open, for the characteriser's rework.

Found sound in the same review: DRC, LVS, abutment and LEF of the landed
cells, the chain, wired and mismatch rows against doc/chain.md, the 500 MHz
runs against the attempt table, the threshold table to 1 mV at ss, long
latch gates of equal width, ties at L = 0.35, the schematics against the
device table, and the PWR resistance example. At 500 MHz the IPFAL chain's
energy_ratio reaches 2.24, which no row judges. Not looked at in it: the
fault check, the re-characterisation, the block and the split generator's
long gates.

Review of the network generator
-------------------------------

One fresh reviewer read the plan, the earlier reviews and the network
generator's design in ``doc/template.md`` (Network stages) before the XOR2
cells were drawn, with the description reader of ``tcl/ulrec/network.tcl``,
the first PFAL XOR2 cell file and its schematic. It ran a schematic chain of
its own (no layout parasitics) at ss, -40 C, fanout 1. Its findings and what
was done:

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - id
     - finding, in short
     - what was done
     - state
   * - N1
     - Every device of a stack at depth times ``w_unit`` leaves the XOR2
       short of the hold limits at the cold slow corner with wire, and wider
       pairs are worse, since the lower device's inner node shares its
       charge with the output whenever it conducts alone. In the reviewer's
       schematic chain with 2 fF, all eight devices at 0.96 held 66.9 %, a
       top device of 1.92 over a lower one of 0.48 held 92.5 %.
     - A top device still grows with the depth of its chain; every lower
       device takes ``w_low`` and the generator widens its pitch to keep
       Gat.d from the taller diffusion beside it (networks.test stack-4,
       stack-5). Both XOR2 cells take 0.48 below 0.96. The latch lengths
       were set from the chain on the extracted cells, and the long output
       strap leaves the other one's track (doc/cells/xor2.md, Sizing).
     - Fixed for IPFAL; PFAL still misses the hold rows at ss, fanout 10
       and the wired rows at ss, -40 C (``signoff/pending``).
   * - N2
     - The IPFAL XOR2 could not be drawn: its four input wires must run in
       the NMOS half, which holds two levels.
     - Where the half holds too few levels, two inputs whose spans nest are
       joined on Metal2 (``metal2_scheme``), the inner one along a row of
       Via1 landings between the two wires and the outer one on a row
       beyond it. networks.test level-4 to level-7.
     - Fixed.
   * - N3
     - The description reader needed ``ulrec::stage::gate_length`` from a
       file loaded only inside Magic, and a factor's own length went
       unchecked.
     - stage.tcl is loaded in tclsh as well, and every factor's length is
       held to Gat.a and the grid (networks.test expression-10,
       expression-11, and every test that loads a cell file in tclsh).
     - Fixed.
   * - N4
     - A Via1 on track 3 with its end caps along the contact comes within
       M1.b of the PWR line, and the Y link's end cap below the via comes
       within M2.b of the Y_N strap.
     - Strap vias take their end caps sideways where that keeps M1.b, else
       up and down (``strap_landing``); a link starts at the strap's edge.
       Both XOR2 cells pass signoff's drc and abutment.
     - Fixed.
   * - N5
     - A walk that starts at the output misses networks such as
       ``A * (B + C)``, whose odd nodes are PWR and the inner node.
     - The walk starts at an odd node where the output has even degree; an
       inner node that a walk meets twice stops the generator with its name
       (networks.test euler-6, euler-5).
     - Fixed.
   * - N6
     - The plan's network table, read with the first factor at PWR, would
       put A and A_N on top of all four stacks of PFAL's Y_N and of both
       IPFAL networks.
     - The cell files write the top factor first (PFAL Y_N as
       ``B * A + B_N * A_N``, IPFAL Y_N as ``B_N * A + B * A_N``), and
       networks.test top-1 checks every adiabatic schematic for a top
       device on each input rail. The plan's table is not ours to edit.
     - Fixed in the cells.

Found sound in the same review: the device lists of the first PFAL XOR2
against its schematic, MAJ3 as three series pairs (one strip a network and
two input levels in either family), the four PFAL wire levels against M1.b
and M1.e, 0.22 between the straps on Metal2, and the input-swap fault, which
passes LVS and fails logic. Not looked at in it: any drawn or extracted
layout, fanout 10, mismatch, 500 MHz, energy, characterisation cost and pin
access in a routed block.
