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

The 1.5 ns points are 100 MHz, the frequency of the chain bench, and 8 fF is
about one inverter's input (7.96 fF for PFAL), the load at fanout 1. A delay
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
   the output that must stand moves less than half the swing from its level
   when the edge starts. Late data let the old data evaluate that output part
   way, which is what signoff looks for. A hold trial passes when the stored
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
`tests/liberty.test` (energy-1): PFAL at 1.5 ns (100 MHz) and 8 fF gives
2.78 fJ a cycle, and the chain's stage 3 at tt, 27 C, fanout 1 (a load of
7.96 fF) gives energy_fj = 2.27 fJ, a ratio of 1.23 against the test's band
of 0.8 to 1.25 (the committed typical Liberty, and `signoff sim
signoff/ulrec.toml chain_pfal --corner typ_1p20V_25C --at temp=27 --at
fanout=1` for the chain). Half the cycle booked on each edge would read about 0.6. The
load of the characterisation is a capacitor to the next PWR, while the
chain's stage 4 couples part of its input to its own output and to VSS, and
the chain's data change in 62.5 % of its judged cycles against 50 % here.
The table is not monotonic in load at the fast rows (PFAL at 1.5 ns: 3.40
fJ at 1 fF, 2.78 fJ at 8 fF), because a small coupled load pulls the output
that did not recover down less.

MPFAL loses its data in the energy cycles at 0.1 and 1.5 ns with 8 fF and
more (and at 1 fF in some of them, listed in `tests/misses`), so its entries
there are the energy of failing cycles. The chain bench finds MPFAL's limits
too (doc/cells/inverters.md).

Signoff's arcs check counts an energy from VDD and VSS less the load's C
V^2, and PWR is a clock input to it, so it cannot count this energy. Its
energy items stand in `signoff/pending` with a `tool:` reason and the
comparison above stands in.

## Setup and hold, and the setup bench

`tclsh tcl/setup_bench.tcl` (a stage of `make test`) holds every stated setup
and hold of the committed Liberty at one grid point a corner (PWR and data
transitions of 1.5 ns): the cell must store at the stated value and must not
store 30 % short of it, or four steps of the search short where that is
more (10 ps at 1.5 ns). It uses the trial of the characteriser, so it checks
the values as written against a fresh simulation of each. At 1.5 ns, from
`tclsh tcl/setup_bench.tcl build 4` on the committed Liberty files:

| cell | corner | setup A rise / fall (ns) | hold A rise / fall (ns) |
|---|---|---|---|
| ulrec_pfal_inv_1 | typ_1p20V_25C | -0.117 / -0.122 | 0.140 / 0.145 |
| ulrec_pfal_inv_1 | slow_1p08V_125C | -0.165 / -0.173 | 0.201 / 0.208 |
| ulrec_ipfal_inv_1 | typ_1p20V_25C | -0.053 / -0.064 | 0.074 / 0.086 |
| ulrec_ipfal_inv_1 | slow_1p08V_125C | -0.089 / -0.102 | 0.119 / 0.135 |
| ulrec_mpfal_inv_1 | typ_1p20V_25C | 0.180 / 0.282 | 0.015 / -0.005 |
| ulrec_mpfal_inv_1 | slow_1p08V_125C | 0.150 / 0.244 | 0.043 / 0.020 |

A_N has the same figures with rise and fall exchanged, since the two rails
switch together. A negative setup means that data arriving after the mid
point of the edge are still taken: the evaluation devices are several times
wider than the latch and win while PWR is still rising.

In a pipeline the inputs never change during hold. They return to idle. A
change of both rails during hold, which is what signoff's legal key allows,
leaves the output that must stand part way down in IPFAL. In signoff's deck
at typical it starts near 1.42 V, bootstrapped above VDD by the recovery edge,
and it settles at 0.74 V however late the change comes (0.69 V of 1.08 V at
the slow corner). Signoff counts that as a move of 57 % of the swing at
typical, more than the half it allows, and it fails every IPFAL hold at both
corners.
Those items stand in `signoff/pending` with a `tool:` reason, and the setup
bench stands in. PFAL's standing output stays within half the swing in the
same test (it settles near 0.35 V at typical) and passes.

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
at its sharp bends. On the committed Liberty files (`signoff run
signoff/ulrec.toml --only liberty,arcs,logic,rebuilt`) every delay and
transition item passed. The largest differences were at slow ramps and 40
fF: PFAL's Y falling at 15 ns reads 95.9 ps against signoff's 101.6 ps and
IPFAL's Y_N rising 103.6 ps against 99.3 ps, both bend points. At such ramps
a millivolt is tens of picoseconds. Signoff's decks set abstol to 0.65 to 1.2
nA, and a copy of its sequence for the PFAL point with abstol = 0.65 nA gives
99.1 to 100.8 ps where ngspice's default of 1 pA gives 95.2 ps, so we keep
the tighter default. Capacitances lie within 9 % of signoff's, and leakage
within 0.1 %. Setups and holds passed but for IPFAL's holds, and the energy
items are the tool rows above.

A hand estimate holds one arc (tests/liberty.test, hand-1): with a ramp much
slower than R C, the output of PFAL follows PWR through its charging path,
whose drop lags it by R C. With the chain's r_charge_kohm of 1.584 kOhm and C
= 11.87 fF of output node plus 40 fF of load, R C is 82.2 ps, and the typical
table gives 82.8 ps at 1.5 ns and 40 fF (the test asks for 0.8 to 1.25 of
the estimate). The recovering delay there is 122.1 ps (1.49 of it), so a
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
