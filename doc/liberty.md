# Liberty and Verilog timing

The library ships one Liberty file a corner of the specification,
`lib/ulrec_typ_1p20V_25C.lib` and `lib/ulrec_slow_1p08V_125C.lib`, written by
`tclsh tcl/characterise.tcl` (`make update-lib`) from ngspice runs on the
netlists that `signoff extract` writes. Every number of the characterisation
(grids, thresholds, search and bench settings) sits in the `values` dict of
`tcl/ulrec/characterise.tcl`. The Verilog models in `verilog/ulrec.v` take
their specify blocks from the committed typical Liberty.

## The stage as a register

PWR is the clock. An adiabatic stage takes its data on the evaluating edge of
PWR and shows it while PWR is active, so each stage is an ff group clocked on
that edge with its outputs gated by PWR. Pins are named by voltage. The
inverter stores A_N. A network cell stores the function of its cell file
over the true pins (`ulrec::network::function`), written as Liberty reads it,
so the XOR2 cells store "A ^ B" in both families.

| family | clocked_on | Y | Y_N | evaluating edge |
|---|---|---|---|---|
| PFAL, MPFAL | "PWR" | "(IQ & PWR)" | "(IQN & PWR)" | rise |
| IPFAL | "!PWR" | "(IQ \| PWR)" | "(IQN \| PWR)" | fall |

| pin | direction | tables |
|---|---|---|
| A, A_N (B, B_N, ...) | input | capacitance; setup and hold against PWR (`setup_rising`/`hold_rising`, or `_falling` for IPFAL), rise and fall constraint |
| PWR | input, `clock : true` | capacitance, max_transition 250 ns |
| Y, Y_N | output | PWR to output, positive unate: cell_rise, cell_fall, rise_transition, fall_transition; internal_power on the evaluating edge |

The cell also has two `leakage_power` states for each data state (PWR idle
and active) and their mean as `cell_leakage_power`. Ties carry their
constant as the kit's do (`open_drain` for the high tie, `open_source` for
the low one); fills and the tap are `dont_use` and `dont_touch`, fills also
`is_filler_cell`. Every static cell has the PWR pin that passes through it,
with its capacitance, and the leakage of one DC operating point.

## Cells with several inputs

A side state is one value of the true inputs, with every complement rail at
the other level, so an XOR2 has four and a MAJ3 eight. In each side state
exactly one output follows PWR: Y where the stored value is 1 (PFAL, MPFAL)
or 0 (IPFAL), Y_N otherwise. An output that follows PWR in more than one
side state gets one timing group for each, with the state as its `when`,
and a plain group without `when` that holds the slowest of them at every
point, as signoff's arcs check wants. The inverter's outputs each move in
one state only, so they keep a single plain group.

| XOR2 side state | `when` | PFAL output | IPFAL output |
|---|---|---|---|
| a01b01 | "!A & A_N & !B & B_N" | Y_N | Y |
| a01b10 | "!A & A_N & B & !B_N" | Y | Y_N |
| a10b01 | "A & !A_N & !B & B_N" | Y | Y_N |
| a10b10 | "A & !A_N & B & !B_N" | Y_N | Y |

An input races PWR in a side state when turning it over changes what the
stage stores. Both XOR2 inputs race in every state. In MAJ3 an input races
only where the other two differ, so half of its pairs and states have no
constraint to search. The setup of a rising A is the latest over the states
it arrives in (A at 1), its hold the latest over the states it leaves (A at
0), and A_N rises where A falls. Each rail's table is therefore the worst
over the other inputs, which is what an STA without mode settings assumes
anyway. The internal power of an output is the mean over the states in
which it moves, since random data reach each of them equally often.

## Grid and thresholds

Delays are taken at 50 % of VDD and transitions from 20 to 80 %, as in the
kit. Signoff drives a straight ramp, so a transition t is a ramp of t / 0.6.
A trapezoid with a quarter of T / 4 therefore has a transition of 0.15 T: 1.5
ns at 100 MHz, 150 ns at 1 MHz and 0.3 ns at 500 MHz.

| index | values |
|---|---|
| PWR transition (delay, slew, energy) | 0.1, 1.5, 15, 60, 250 ns |
| output load | 1, 8, 15, 40 fF |
| PWR transition of a constraint | 1.5 ns |
| data transition of a constraint | 1.5 ns |

The 1.5 ns points are 100 MHz, the frequency of the chain bench. The grid's
loads were chosen when 8 fF was about one inverter's input; the 9-site
inverters' inputs are 4.40 fF (PFAL) and 2.63 fF (IPFAL), between the 1 and
8 fF points, which matters for the energy table (Energy booking). A delay
varies little with the transition once the ramp is slower than the output's
RC (23 to 24 ps at 1 fF for PFAL from 1.5 to 250 ns), so the upper points
are sparse. Constraints have one point only (Constraint scheme).

## How each table is measured

Each cell, corner and side state is one ngspice process in
`build/char/CORNER/CELL/STATE/` (a01, a10 for the inverters, a01b01 to
a10b10 for XOR2), which sweeps the whole grid with `alter`:

1. **Capacitance.** With PWR idle and 1 fF on each output, the deck starts
   with every input turned over and brings one input pair at a time into
   the side state. Each rail's charge over swing is its capacitance, and the
   Liberty takes the mean over the side states, in which each rail moves
   both ways. PWR's capacitance comes from a fast evaluating edge at 1 fF.
2. **Evaluating delay and transition.** A fast PWR pulse runs with one input
   turned over, so the other output evaluates, the data move 2.5 ns after PWR
   idles, and the measured edge follows 0.5 ns later with the grid's
   transition. The inner nodes of a series network keep charge from the pulse,
   so a precondition is run for each racing input and the table takes the
   slowest: on the PFAL XOR2 schematic in a01b01 at 0.1 ns and 40 fF, the
   pulse with B turned over gave 184.8 ps and the one with A 173.3 ps. Where
   no single input changes the stored value (MAJ3 with all inputs at one
   level), the fewest inputs that do are turned over. The 2.5 ns lets a 40 fF
   output recover through a series stack; with 0.3 ns the XOR2 layouts at the
   slow corner were still 29 % (PFAL) and 40 % (IPFAL) of the swing away from
   idle when the data moved, and the IPFAL XOR2 then evaluated its other
   output.
   Every delay, transition and energy table is taken with the same load on
   both outputs, and holds for equal loads only: with a lighter load on the
   other output the IPFAL cells evaluate later than the tables state, so a
   block whose two rails of a pair carry unequal loads must be checked by
   simulation.
3. **Recovering delay and transition.** From rest in the side state, a fast
   evaluating edge, a hold of 3 ns and the measured edge, as signoff drives
   it. After a slow evaluation MPFAL's latch and node X are still moving, and
   its recovering transition at 1.5 ns and 40 fF read 1321 ps against
   signoff's 1233 ps; after a fast one it reads 1223 ps.
4. **Energy.** Three cycles in the pipeline's own sequence: each input rises a
   quarter ahead of PWR and recovers while the stage holds, so the stage
   recovers through its latch alone and leaves the residual charge of Eq. (2)
   of "Improving the positive feedback adiabatic logic family" (Section 2).
   Each quarter lasts a ramp, at least 1 ns, so the 1.5 ns row is the
   trapezoid of 100 MHz. Of each load, as much as the cell's own A pin takes
   couples to a PWR source of the next phase, a quarter later, as a next
   stage's input does, and pulls the output that did not recover down
   (doc/template.md, Load rule); the rest is wire to VSS. The first cycle runs
   with the first precondition's inputs turned over, the second changes the
   data and the third keeps it. The energy is the integral of v times i over
   every terminal of the cell in each of the last two cycles, and the table
   holds their mean, the cost of a cycle with random data. Each point also
   records whether the stage held its data at mid hold of both cycles (the
   storage tests of `tests/liberty.test`).
5. **Setup and hold.** A bisection in ngspice's control language for each
   racing input, at one pair of transitions (Constraint scheme).
6. **Leakage.** DC operating points with PWR idle and active. The stored
   state is set with `.nodeset`, because a latch that fights its evaluation
   device is also a solution with PWR active (Y at 0.55 V and Y_N at 0.73 V
   in PFAL, 147 uW).

## Constraint scheme

Setup and hold are searched at one pair of transitions, PWR and data at 1.5
ns, the 100 MHz trapezoid of the chain and the point of the setup bench.
Each search bisects the offset of the data from the mid point of the
evaluating edge over a window of half of each ramp plus 0.2 ns on either
side (2.7 ns at 1.5 ns), first trying both ends and then halving 11 times,
so it states its boundary to 2.6 ps, about the step of the old 12-step
search over a window of both ramps (2.5 ps). A boundary outside the window
leaves both ends on the same side, and the search prints `unbounded`, which
the reader refuses. Three searches run for each racing input and side state:

| search | data | precondition pulse |
|---|---|---|
| setup | arrive in the side state | with the input turned over |
| hold | leave the side state | with the input turned over |
| hold | leave the side state | in the side state itself, as signoff's hold test runs it |

A trial passes when the output that must store is within 8 % of its rail
at the end of the hold quarter after the edge (a quarter lasts a ramp), 2
points inside signoff's 10 %, and, in setup, the output that must stand
moves less than 45 % of the swing from its level when the edge starts (5
points inside signoff's half). The hold takes the later of its two
histories. Both choices come from MPFAL at the slow corner, whose stored
output creeps back to its rail after a late change and whose node X keeps
charge from a pulse of the same data: a search reading the output at the
end of a longer run, after a turned pulse only, stated 47.5 ps where
signoff still failed the cell at 49.8 ps. The stated value is the last
passing trial, so the step always lies on the safe side.

We chose one transition pair because the searches dominated the budget. The
old scheme ran 12 bisection steps at 3 x 3 points for each edge, 252 trials
a pair and state: 12.7 s of the 16.0 s deck of the 9-site PFAL at typical
(run O) and 94 s on the 21-site cells. The new one runs 3 searches of 13
trials. Its figures, each from the run named in the last column:

| figure | value | run |
|---|---|---|
| searching, inverter, a pair and state | 1.2 to 1.8 s | A |
| searching, XOR2, a pair and state | 2.6 to 4.0 s (mean 3.1 s) | A |
| whole deck, inverter, one core | 4.3 to 6.8 s | A |
| whole deck, XOR2, one core | 12.5 to 15.3 s | A |
| searching, XOR2 layouts, a pair and state | 2.6 to 4.2 s | B |
| whole deck, XOR2 layouts, one core | 12.8 to 15.8 s | B |
| characterisation of three inverters and both XOR2 cells, two corners, 2 cores | 147.8 s (293 s of runs) | C |
| the same on the XOR2 layouts | 162.4 s | D |
| setup bench, all five cells, two corners, 2 cores | 10.8 s | E |
| characterise stage of CI, the same five cells, 2 cores | 175.8 s | G |

| run | what |
|---|---|
| O | the old characteriser's deck of ulrec_pfal_inv_1 at typical in a01, whole and split into its arcs and each search, alone on core 4 (wall time) |
| A | CPU time of each deck of the stand-in build alone on one core (`/usr/bin/time`, cores 4 and 5 in turn), the searches as a deck of their own less 0.16 s of model loading; inverters on their extracted netlists, XOR2 on the schematics `cells/ulrec_pfal_xor2_1.spice` and `cells/ulrec_ipfal_xor2_1.spice` |
| B | the same on signoff's extraction of the XOR2 layouts of 22 December (12 devices and 77 capacitors each) |
| C | `taskset -c 4,5 tclsh tcl/characterise.tcl BUILD 2` on the stand-in build, wall time printed by the script |
| D | the same on the layout build |
| E | `taskset -c 4,5 tclsh tcl/setup_bench.tcl BUILD 2` on the layout build |
| F | `signoff run signoff/ulrec.toml --only arcs,liberty,logic` in a copy of the tree whose lib/ holds run D's Liberty, with the Verilog written from it |
| G | `env HOME= CI=true taskset -c 0,1 bash .ci/run` in a clean clone of commit 2411d99 (whole CI 771 s, spec 433.6 s inside signoff) |

MAJ3 on the same scheme has 3 pairs and 8 states at two corners in both
families, 96 pairs and states, of which the 48 where the other two inputs
differ race and are searched. With 16 devices against XOR2's 12, a search
of a pair and state should take about 4.1 s (run A's mean times 16/12), so
its searching comes to about 200 s, or 390 s if all 96 were searched. Its 32
decks need about 10 s each besides (run A's XOR2 decks less their searches,
7.6 s, times 16/12), so MAJ3 adds about 520 core-seconds. With run A's 285
core-seconds for the inverters and XOR2, the characterisation of release 2
comes to about 810 core-seconds, 6.7 minutes on 2 cores, against the budget
of 15.

## Energy booking

An adiabatic stage draws its energy through PWR and hands the load's charge
back, so the energy a cycle is booked once, on the output that evaluates:
`rise_power` for PFAL and MPFAL and `fall_power` for IPFAL hold the cycle's
energy, and the other edge holds zeros. Exactly one output evaluates in each
cycle, so a power tool that counts internal power by output transitions
gets one cycle's energy per cycle. It will also add the switching power of
each output net, C V^2 a cycle, which an adiabatic net recovers, so that part
of a report must be left out. The PWR pin carries no internal power.

At one point the typical Liberty is held to the chain bench in
`tests/liberty.test` (energy-1): PFAL at 1.5 ns (100 MHz) and a load of one
input, its own A pin capacitance of 4.40 fF read between the grid's loads,
against the chain's stage 3 at tt, 27 C, fanout 1, within 0.8 to 1.25. Half
the cycle booked on each edge would read about 0.6. On the 21-site cells
this read 2.78 against 2.27 fJ (1.23, at the grid's 8 fF, then next to the
7.96 fF input). On the 9-site PFAL it reads 1.63 against 1.21 fJ (1.34), so
energy-1 is listed in `tests/misses` (the committed typical Liberty, and
`signoff sim signoff/ulrec.toml chain_pfal --corner typ_1p20V_25C --at
temp=27 --at fanout=1` for the chain).

A probe of copies of the characterisation decks found two causes of about
0.19 fJ each:

| step | fJ a cycle |
|---|---|
| the Liberty, read between 1 and 8 fF at 4.40 fF | 1.63 |
| the characterisation deck run at 4.39 fF | 1.44 |
| the mean of both outputs | 1.40 |
| a real next stage in place of the capacitor to the next PWR | 1.23 |
| the chain's data and drivers | 1.21 |

The table bends at the cell's own input capacitance, where the load model
changes from part of a next stage to a whole stage plus wire (1.15 fJ at
1 fF, 1.44 fJ at 4.39 fF and 2.13 fJ at 8 fF), so reading between grid
points over-states the energy at fanout 1. A capacitor to the next PWR also
pulls the output that was high down to -0.03 V before evaluation, where a
real next stage leaves 0.25 V, and drags the output that stays low below
VSS in every cycle. A copy with a real next stage and a column at 4.4 fF
read 1.02 of the chain. That change touches every table and the grid of all
cells, since the bend lies at each cell's own input, and it is left to the
characteriser's rework for multi-input cells. In PFAL a data-keeping cycle
costs about as much as a changing one (1.23 against 1.20 fJ in the probe),
so the chain's 62.5 % of changing cycles against 50 % here matters little.
The table is not monotonic in load at the fast rows, because a small coupled
load pulls the output that did not recover down less.

MPFAL loses its data in the energy cycles at 0.1 and 1.5 ns with 8 fF and
more (and at 1 fF in some of them), and the 9-site PFAL and IPFAL lose it at
slow process, 0.1 ns and 40 fF, a ramp of 167 ps that their 0.60 um latch
PMOS cannot charge so large a load in. All are listed in `tests/misses`, and
the entries there are the energy of failing cycles. The chain bench finds
MPFAL's limits too (doc/cells/inverters.md).

Signoff's arcs check counts an energy from VDD and VSS less the load's C
V^2, and PWR is a clock input to it, so it cannot count this energy. Its
energy items stand in `signoff/pending` with a `tool:` reason. The
comparison above stands in, and while energy-1 misses nothing holds the
Liberty's cycle energy to the chain within its band.

## Setup and hold, and the setup bench

`tclsh tcl/setup_bench.tcl` (a stage of `make test`) holds every stated setup
and hold of the committed Liberty at its one point a corner (PWR and data
transitions of 1.5 ns). In every side state and history behind a table the
cell must store at the stated value, and in at least one it must not store
30 % short of it, or four steps of the search short where that is more
(10.5 ps at 1.5 ns). It uses the trial of the characteriser, so it checks
the values as written against a fresh simulation of each. On the extracted
inverters (run E, where all 112 items of the five cells passed):

| cell | corner | setup A rise / fall (ns) | hold A rise / fall (ns) |
|---|---|---|---|
| ulrec_pfal_inv_1 | typ_1p20V_25C | -0.127 / -0.140 | 0.158 / 0.171 |
| ulrec_pfal_inv_1 | slow_1p08V_125C | -0.171 / -0.190 | 0.227 / 0.243 |
| ulrec_ipfal_inv_1 | typ_1p20V_25C | 0.208 / 0.200 | -0.166 / -0.153 |
| ulrec_ipfal_inv_1 | slow_1p08V_125C | 0.240 / 0.227 | -0.156 / -0.137 |
| ulrec_mpfal_inv_1 | typ_1p20V_25C | 0.388 / 0.570 | 0.037 / 0.021 |
| ulrec_mpfal_inv_1 | slow_1p08V_125C | 0.335 / 0.527 | 0.140 / 0.142 |

A_N has the same figures with rise and fall exchanged, since the two rails
switch together. A negative setup means that data arriving after the mid
point of the edge are still taken: PFAL's evaluation devices are wider than
its latch and win while PWR is still rising. The 9-site IPFAL is the other
way round. Its latch NMOS, 0.96 um at L = 0.35 on PWR, decides early in the
edge, so the data must be there 0.2 ns before the mid point and may leave
about as much before it. MPFAL's holds at the slow corner grew from 0.02 to
0.04 ns to 0.14 ns when the stored output came to be read at the end of the
hold quarter, since it is still rising there.

In a pipeline the inputs never change during hold. They return to idle. A
change of both rails during hold, which is what signoff's legal key allows,
leaves the output that must stand part way down in IPFAL. In copies of
signoff's deck for the 9-site cell, with the data changed 0.3 to 3.0 ns
after the mid point of the edge, it starts the edge at 1.44 V, bootstrapped
above VDD by the recovery edge, and settles at 0.79 V however late the change
comes (1.29 V and 0.73 V at the slow corner). Signoff counts that as a move
of 54 % (typical) and 52 % (slow) of the swing, more than the half it allows,
and it fails every IPFAL hold at both corners.
Those items stand in `signoff/pending` with a `tool:` reason, and the setup
bench stands in. PFAL's holds pass the same test.

## Verilog

`verilog/ulrec.v` gives each stage a module with the ports of its
subcircuit in order, VDD and VSS aside (A, A_N, B, B_N, PWR, Y, Y_N for
XOR2), the same storage model as the inverter's with the cell's function
over the true pins, and a specify block with the delays of both outputs
(`(PWR => Y) = (rise, fall)`) from the plain arcs and a `$setuphold` for
each input rail and data edge against the evaluating PWR edge, all read by
`ulrec::char::specify` from the typical Liberty at 1.5 ns and 8 fF (delays)
and 1.5 ns on both pins (constraints), by the indices of the file's own
templates. A violation toggles a notifier that sets the stored value to x.
The time precision is 1 ps, so the values keep their digits. Signoff's
liberty check holds each value within its table's range.

## Agreement with signoff

Signoff re-simulates each delay and transition table at one grid point and
at its sharp bends, each constraint at its one point, and the capacitances
and leakage. In run F logic passed 49 of 49 items, liberty 107 of 107 and
arcs 708 of 735. The 27 others are the IPFAL inverter's holds and the
energy items of every stage, which stand in `signoff/pending`; the three
inverters fail the same 20 of their 280 items as in the `make test` run at
652899a. The largest difference of a
passing delay was 5.3 %, on the PFAL XOR2 layout at slow, 1.5 ns and 15 fF
(481 ps against signoff's 435 to 457 ps), because our table is the slower
of the pulses with A and with B turned over and signoff's slowest sequence
matches the first. XOR2 pin capacitances lie within 4 % of signoff's charge
over swing, PWR's within 12 % (IPFAL XOR2 at typical, 15.2 fF against 13.5
to 13.7 fF). Signoff's decks set abstol to 0.65 to 1.2 nA, and at slow
ramps a millivolt is tens of picoseconds; with the 21-site cells a copy of
its sequence for a PFAL point with abstol = 0.65 nA gave 99.1 to 100.8 ps
where ngspice's default of 1 pA gave 95.2 ps, so we keep the tighter
default.

A hand estimate holds one arc (tests/liberty.test, hand-1): with a ramp much
slower than R C, the output of PFAL follows PWR through its charging path,
whose drop lags it by R C. With the chain's r_charge_kohm of 2.924 kOhm and C
= 5.99 fF of output node plus 40 fF of load, R C is 134.5 ps, and the typical
table gives 119.2 ps at 1.5 ns and 40 fF (0.89; the test asks for 0.8 to 1.25
of the estimate). The recovering delay there is 172.5 ps (1.28 of it), so a
table taken from the other PWR edge fails the test, and one taken from the
wrong output misses by nanoseconds.

## What the model leaves out

- Setup and hold are each found with the data steady on the other side of
  the edge. A pulse that meets both at once is narrower than the stage
  needs: in the review's run (doc/design_review.rst, C5) such a pulse with
  2.5 ns ramps peaked at 0.04 V and PFAL kept its old value. The pipeline
  never makes such a pulse, because each input holds for a quarter.
- A change of both rails after the stated hold keeps the stored output but
  leaves the other one part way up (PFAL's Y_N settles at 0.35 V, 29 % of
  the swing, at typical), which the Liberty's function does not show. Data
  must stay until PWR recovers, or return to idle as the pipeline does.
- The PWR pin capacitance is taken with 1 fF on each output: 12.21 fF for
  ulrec_pfal_inv_1 in the typical Liberty committed at 2411d99 and 12.11 fF
  in the slow one. PWR also charges the load of the output that evaluates,
  so a power-clock driver sees that load on top of the pin's capacitance.
- Constraints are stated at PWR and data transitions of 1.5 ns only, so a
  timing tool applies them at every transition. They do depend on it: the
  full grid of the 9-site PFAL at typical (committed Liberty at 652899a)
  gave A a rising setup of -0.13 ns at 1.5 ns, and 20.9 ns with a hold of
  129.8 ns at a PWR transition of 250 ns and data of 1.5 ns. In a pipeline
  the data lead the evaluating edge by a quarter, 417 ns at that
  transition, so the margin holds, but a path timed away from 100 MHz must
  be checked by simulation.
- Energy a cycle is the mean over the side states in which an output moves,
  with the data changed by the first precondition's inputs. The XOR2 cells,
  like the inverters, lose their data in some energy cycles at 0.1 ns (and the
  PFAL XOR2 at 1.5 ns and 40 fF at the slow corner), and the tables hold those
  cycles' energy there (storage tests).
- The leakage states are those of signoff's legal key. The idle state of the
  pipeline, both rails low, is not among them. In PFAL the leakage with PWR
  idle is almost all gate current from the input source that is high.
