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
that edge with its outputs gated by PWR. Pins are named by voltage.

| family | clocked_on | next_state | Y | Y_N | evaluating edge |
|---|---|---|---|---|---|
| PFAL, MPFAL | "PWR" | "A_N" | "(IQ & PWR)" | "(IQN & PWR)" | rise |
| IPFAL | "!PWR" | "A_N" | "(IQ \| PWR)" | "(IQN \| PWR)" | fall |

| pin | direction | tables |
|---|---|---|
| A, A_N | input | capacitance; setup and hold against PWR (`setup_rising`/`hold_rising`, or `_falling` for IPFAL), rise and fall constraint |
| PWR | input, `clock : true` | capacitance, max_transition 250 ns |
| Y, Y_N | output | PWR to output, positive unate: cell_rise, cell_fall, rise_transition, fall_transition; internal_power on the evaluating edge |

The cell also has four `leakage_power` states (each data state with PWR idle
and active) and their mean as `cell_leakage_power`. Ties carry their constant
as the kit's do (`open_drain` for the high tie, `open_source` for the low
one); fills and the tap are `dont_use` and `dont_touch`, fills also
`is_filler_cell`. Every static cell has the PWR pin that passes through it,
with its capacitance, and the leakage of one DC operating point.

## Grid and thresholds

Delays are taken at 50 % of VDD and transitions from 20 to 80 %, as in the
kit. Signoff drives a straight ramp, so a transition t is a ramp of t / 0.6.
A trapezoid with a quarter of T / 4 therefore has a transition of 0.15 T: 1.5
ns at 100 MHz, 150 ns at 1 MHz and 0.3 ns at 500 MHz.

| index | values |
|---|---|
| PWR transition (delay, slew, energy) | 0.1, 1.5, 15, 60, 250 ns |
| output load | 1, 8, 15, 40 fF |
| PWR transition of a constraint | 0.1, 1.5, 250 ns |
| data transition of a constraint | 0.1, 1.5, 250 ns |

The 1.5 ns points are 100 MHz, the frequency of the chain bench. The grid's
loads were chosen when 8 fF was about one inverter's input; the 9-site
inverters' inputs are 4.40 fF (PFAL) and 2.63 fF (IPFAL), between the 1 and
8 fF points, which matters for the energy table (Energy booking). A delay
varies little with the transition once the ramp is slower than the output's
RC (23 to 24 ps at 1 fF for PFAL from 1.5 to 250 ns), so the upper points
are sparse.

## How each table is measured

Each cell, corner and side state (A = 0 or A = 1) is one ngspice process in
`build/char/CORNER/CELL/aXY/`, which sweeps the whole grid with `alter`:

1. **Delay and transition.** A fast PWR pulse runs in the other data state,
   the data change while PWR idles, and one measured cycle follows with the
   grid's transition on both edges. The inputs are held through the cycle, as
   signoff's legal key drives them, and both outputs carry the load. The
   output that follows PWR gives the evaluating edge and the recovering
   edge. The output that stays at idle has no arc in this state.
2. **Energy.** Three cycles in the pipeline's own sequence: each input rises
   a quarter ahead of PWR and recovers while the stage holds, so the stage
   recovers through its latch alone and leaves the residual charge of Eq. (2)
   of "Improving the positive feedback adiabatic logic family" (Section 2).
   Each quarter lasts a ramp, at least 1 ns, so the 1.5 ns row is the
   trapezoid of 100 MHz. Of each load, as much as the cell's own A pin
   takes couples to a PWR source of the next phase, a quarter later, as a
   next stage's input does, and pulls the output that did not recover down
   (doc/template.md, Load rule); the rest is wire to VSS. The first cycle
   runs in the other state, the second changes the data and the third keeps
   it. The energy is the integral of v times i over the cell's seven
   terminals in each of the last two cycles, and the table holds their mean,
   the cost of a cycle with random data. Each point also records whether
   the stage held its data at mid hold of both cycles (the storage tests of
   `tests/liberty.test`).
3. **Setup and hold.** A bisection in ngspice's control language over the
   offset of the data from the mid point of the evaluating edge, in 12 steps
   over a window of both ramps plus 0.2 ns on either side. A setup trial
   passes when the output that evaluates ends within 10 % of its rail and
   the output that must stand moves less than 45 % of the swing from its
   level when the edge starts. Late data let the old data evaluate that
   output part way, which is what signoff looks for, with half the swing
   allowed. The move grows steeply near the boundary, and at 50 % the 9-site
   IPFAL's setup at slow, 1.5 ns and data of 0.1 ns came out 2 ps too early
   for signoff's own sequence and solver settings, so the search keeps
   5 points inside signoff's bound (`setup_glitch_share`). A hold trial passes when the stored
   output stays within 10 % of its rail. The stated value is the last passing
   trial, so the bisection's step (window / 2048, 2.5 ps at 1.5 ns) always
   lies on the safe side.
4. **Capacitance.** Charge over swing: A and A_N from the fast data change
   with PWR idle, PWR from the fast pulse at 1 fF.
5. **Leakage.** DC operating points with PWR idle and active. The stored
   state is set with `.nodeset`, because a latch that fights its evaluation
   device is also a solution with PWR active (Y at 0.55 V and Y_N at 0.73 V
   in PFAL, 147 uW).

The slowest side state is taken for each arc by `ulrec::char::slowest`. In
the inverters each output moves in one state only, so it is that state's
table.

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
and hold of the committed Liberty at one grid point a corner (PWR and data
transitions of 1.5 ns): the cell must store at the stated value and must not
store 30 % short of it, or four steps of the search short where that is
more (10 ps at 1.5 ns). It uses the trial of the characteriser, so it checks
the values as written against a fresh simulation of each. At 1.5 ns, in the
committed Liberty files of the 9-site cells, which the setup bench of
`make test` passed:

| cell | corner | setup A rise / fall (ns) | hold A rise / fall (ns) |
|---|---|---|---|
| ulrec_pfal_inv_1 | typ_1p20V_25C | -0.127 / -0.142 | 0.157 / 0.170 |
| ulrec_pfal_inv_1 | slow_1p08V_125C | -0.175 / -0.193 | 0.229 / 0.244 |
| ulrec_ipfal_inv_1 | typ_1p20V_25C | 0.208 / 0.198 | -0.165 / -0.152 |
| ulrec_ipfal_inv_1 | slow_1p08V_125C | 0.239 / 0.226 | -0.157 / -0.137 |
| ulrec_mpfal_inv_1 | typ_1p20V_25C | 0.386 / 0.571 | 0.015 / -0.005 |
| ulrec_mpfal_inv_1 | slow_1p08V_125C | 0.335 / 0.528 | 0.043 / 0.020 |

A_N has the same figures with rise and fall exchanged, since the two rails
switch together. A negative setup means that data arriving after the mid
point of the edge are still taken: PFAL's evaluation devices are wider than
its latch and win while PWR is still rising. The 9-site IPFAL is the other
way round. Its latch NMOS, 0.96 um at L = 0.35 on PWR, decides early in the
edge, so the data must be there 0.2 ns before the mid point and may leave
about as much before it. MPFAL's setups grew by 0.2 to 0.3 ns when the
search moved to 45 % of the swing, because its standing output moves slowly
near that bound.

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

`verilog/ulrec.v` gives each stage a specify block with the delays of both
outputs (`(PWR => Y) = (rise, fall)`) and a `$setuphold` for each data pin
and data edge against the evaluating PWR edge, all read by
`ulrec::char::specify` from the typical Liberty at 1.5 ns and 8 fF (delays)
and 1.5 ns on both pins (constraints). A violation toggles a notifier that
sets the stored value to x. The time precision is 1 ps, so the values keep
their digits. Signoff's liberty check holds each value within its table's
range.

## Agreement with signoff

Signoff re-simulates each delay and transition table at one grid point and
at its sharp bends. On the Liberty files of the 9-site cells (the signoff run
of `make test`) every delay and transition item passed, the largest
difference being 3.7 % (MPFAL's Y falling slew at 15 ns and 40 fF, 1266
against 1221 ps). Signoff's decks set abstol to 0.65 to 1.2 nA, and at slow
ramps a millivolt is tens of picoseconds; with the 21-site cells a copy of
its sequence for a PFAL point with abstol = 0.65 nA gave 99.1 to 100.8 ps
where ngspice's default of 1 pA gave 95.2 ps, so we keep the tighter
default. Capacitances lie within 4 % of signoff's charge over swing on the
data pins and within 19 % on PWR (IPFAL at slow, 13.26 fF against 11.17 to
12.37 fF), and leakage within 0.1 %. Setups passed
once the search kept inside signoff's glitch bound (How each table is
measured), and holds passed but for IPFAL's; the energy items are the tool
rows above.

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
- The PWR pin capacitance is taken with 1 fF on each output (25.2 fF for
  PFAL at typical). PWR also charges the load, so the same edge draws 32.2
  fF with 8 fF on each output and 64.6 fF with 40 fF.
- The leakage states are those of signoff's legal key. The idle state of the
  pipeline, both rails low, is not among them. In PFAL the leakage with PWR
  idle is almost all gate current from the input source that is high.
