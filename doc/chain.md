# Chain bench

A cell of ours is judged working when its extracted netlist passes its data
down a pipeline at every corner and temperature of the specification. The
chain bench shows this for the three inverters. Each runs as stage 3 of a chain
of five, as in the IPFAL paper ("Improving the positive feedback adiabatic
logic family", Section 3 and Fig. 3): stages 1 and 2 shape a realistic input,
stages 4 and 5 are its load, and only stage 3 is measured. The chain rows of
the specification (FAMILY_errors, FAMILY_hold_high, FAMILY_hold_low, and for
PFAL and IPFAL FAMILY_all_errors and FAMILY_stage5_hold_high and _low) run on
these benches in `signoff run`, on the netlists that signoff extracts, at tt
and ss, -40, 27 and 125 C, fanout 1 and 10 and 100 MHz.

## The circuit

`tclsh tcl/write_views.tcl` writes one deck per family, `chain_FAMILY.sp`,
from `tcl/ulrec/chain.tcl`, which holds every number of the bench. The copies
committed in `benches/` are held to the built ones by signoff's rebuilt check. signoff supplies the models, the cells, `vdd`, the temperature
and the parameters `fanout` and `freq`.

| stage | PWR source | phase | inputs | scale |
|---|---|---|---|---|
| stimulus | VA0, VAN0 | 0 | | |
| 1 | VPC1 | 1 | stimulus | 1 |
| 2 | VPC2 | 2 | stage 1 | 1 |
| 3, measured | VPC3 | 3 | stage 2, through VA3 and VAN3 | 1 |
| 4 | VPC4 | 0 | stage 3, through VY3 and VYN3 | `m={fanout}` |
| 5 | VPC5 | 1 | stage 4 | `m={fanout}` |
| load | VPC6 | 2 | stage 5 | `m={fanout}` |

Every power clock is a trapezoid of period T with four equal quarters:
evaluate, hold, recover and idle. Phase k starts its evaluate quarter k
quarters into the period. PFAL and MPFAL clocks idle at 0 V and rise to
evaluate; IPFAL clocks idle at VDD and fall. Stage 5 drives a load stage of its
own, because a last stage that drives nothing keeps its old value where a
pipeline stage would not.

Stage 3 has its own PWR, VDD and VSS sources, and a 0 V source in series with
each of its four signal terminals, so that every current into it is known. The
run is 35 periods with the step and the largest time step both T/200 (see
Results for what halving them from T/400 changed).

Each deck also carries a replica of the cell under test on nodes of its own,
with a lone device for its threshold (two in MPFAL), and runs three DC sweeps of it after
the transient. They feed the energy estimate of doc/energy.md and touch no
node of the chain.

## Stimulus

The input to stage 1 is a dual-rail pseudo-random sequence from the LFSR of
x^7 + x^6 + 1, seeded with 0x5b. Bit n drives the rail whose level differs
from the idle level with a trapezoid in phase 0, so stage 1 evaluates bit n in
the second quarter of period n. Every stage inverts, so stage 3 holds the
complement of bit n from n T + T to n T + 5T/4.

The first 2 bits settle the chain and the next 32 are judged. Over those 32
holds, stage 3 sees each transition (0 to 0, 0 to 1, 1 to 0, 1 to 1) at least
4 times; the generator refuses a stimulus that does not. The value expected at
each hold is computed in Tcl from the sequence and the stage count, never read
from a simulation.

## Figures

The deck writes its waveforms with `wrdata` into `chain.dat` in its run folder,
and the estimate's sweeps into three more files beside it, and
`tcl/chain_figures.tcl` reads them as signoff's post step. Levels are read at
interpolated times, so that no figure depends on the step grid.

| figure | meaning |
|---|---|
| errors | judged holds of stage 3 where, at the middle of the hold quarter, the asserted output is under 50 % of the PWR amplitude or the other output is over it |
| hold_high_pct | lowest level of the asserted output over the judged window of every hold, as a share of the amplitude |
| hold_low_pct | largest distance of the other output from its reference over the same windows, as a share of the amplitude |
| energy_fj | integral of v times i over all seven terminals of stage 3, over the 32 judged periods, divided by 32 |
| energy_pwr_fj, energy_ref_fj, energy_ports_fj | the same for the PWR source, the VDD source and the four signal terminals |
| stageK_errors | errors of stage K (1, 2, 4, 5), to show where a wrong value first appears |
| all_stage_errors | errors of stages 1 to 5 together, stage 3 included |
| stage5_hold_high_pct, stage5_hold_low_pct | hold_high_pct and hold_low_pct of stage 5 |
| estimate_fj, energy_ratio | the estimate of stage 3's energy and energy_fj over it, with the estimate's parts (doc/energy.md) |

The asserted output is the one that follows PWR: Y where Y's expected level
differs from the reference level, else Y_N. Levels are measured from the
reference, which is VSS (0 V) for PFAL and MPFAL and VDD for IPFAL. MPFAL's
node X is never the reference, so its complementary output at the diode level
counts against hold_low (0.45 V at 1.2 V reads 37.5 %). The judged window runs
from 10 % into the hold quarter, where the next stage's clock has left idle by
10 % of its amplitude, to the end of the quarter, so that no level rests on
the first instant of the quarter. A judged period of stage 3 starts with its
evaluate quarter, so the energy window runs from 2.75 T to 34.75 T.

The currents into stage 3 must add up to zero at every time point, within
1e-6 of the largest terminal current, or the script stops. A 0 V source drawn
the wrong way round would otherwise change energy_fj in both readings below
alike (PFAL, tt, 27 C, fanout 10: -4.68 fJ in place of 2.39 with VY3 reversed),
and a missing, garbled or non-finite value stops it as well.

Every stage is judged as stage 3 is, with the same windows, reference and
sense, each against its own expected level. Stage 5 is set up as the end of a
pipeline that leaves a block, so its hold levels get rows of their own. A cell
can keep its data at stage 3 and lose it at stage 5, which all_stage_errors
then shows.

`benches/chain_pfal_meas.sp` is the same PFAL chain read the other way, by
ngspice's own `meas` statements. `tests/crosscheck.test` runs both through
`signoff sim` and compares energy_fj and its parts at tt, 27 C, fanout 1 and
10, and the errors and hold levels of stage 3, all_stage_errors and stage 5's
hold levels at ss, 125 C, fanout 10. Error counts must agree exactly, the other
figures within 3 % plus 0.001 fJ or 0.2 percentage points.

## Wired chain

`chain_pfal_wired.sp` and `chain_ipfal_wired.sp` are the plain decks with a
capacitor of `{wire}` from each rail of every net between stages to `vss`,
from stage 1's outputs to stage 5's, ten in all. Stage 3's wires sit beyond
its 0 V sources (on y2 and yn2, y3x and yn3x), so no wire current enters its
balance or its energy. signoff sets `wire` from the rows, which run at fanout
1 with 2 fF and 5 fF at both corners and three temperatures. The deck's own
default is 2 fF. The figures are those of the plain chain, read by the same
post step. A unit test checks that every capacitor of a wired deck takes
`{wire}` and sits on one of the ten nets, and that the plain decks hold none.
The estimate does not count the wire, so energy_ratio is not judged here.
`chain_mpfal_wired.sp` is the same deck for MPFAL, run by the
energy-versus-frequency study only, since MPFAL has no wired rows.

## XOR2 chain

The release-2 XOR2 cells run as stage 3 of a chain of their own, written by
the same Tcl into `chain_pfal_xor2.sp` and `chain_ipfal_xor2.sp`. A cell with
two input pairs needs two drivers, so each pair comes through its own stages 1
and 2, which are the family's inverter fed by a stimulus of its own. Every
input of the XOR2 then sees the drive and load of a pipeline. Stage 4 is one
inverter per output pair at `m={fanout}`, and stage 5 and the load stage are
as in the inverter chain, so stage 5 is again set up as a block output.

| stage | cell | PWR source | phase | inputs | scale |
|---|---|---|---|---|---|
| stimulus | | VA0, VAN0, VB0, VBN0 | 0 | | |
| 1a, 1b | the family's inverter | VPC1 | 1 | stimulus of A, of B | 1 |
| 2a, 2b | the family's inverter | VPC2 | 2 | stage 1a, stage 1b | 1 |
| 3, measured | ulrec_pfal_xor2_1, ulrec_ipfal_xor2_1 | VPC3 | 3 | stage 2a on A and A_N, stage 2b on B and B_N, through VA3, VAN3, VB3 and VBN3 | 1 |
| 4 | the family's inverter | VPC4 | 0 | stage 3, through VY3 and VYN3 | `m={fanout}` |
| 5 | the family's inverter | VPC5 | 1 | stage 4 | `m={fanout}` |
| load | the family's inverter | VPC6 | 2 | stage 5 | `m={fanout}` |

The two paths share their power clocks, which are ideal sources. Nets carry
the stage and path in their names, so `y1a` and `yn1a` are the outputs of
stage 1 of path A, and stage 3's pins are `a3`, `an3`, `b3`, `bn3`, `y3` and
`yn3`. Stage 3 is instantiated in the cells' port order, A A_N B B_N PWR Y
Y_N VDD VSS, and both families compute Y = A ^ B by voltage.

### Stimulus

A stale output shows only in the hold after a particular state, so every
input state must be judged after every state, itself included. An input
state is a number from 0 to 3 with A in its high bit, so state 2 is A = 1 and
B = 0. The stimulus walks the de Bruijn sequence of order 2 over the four
states, 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3, in which each of the 16 ordered pairs
occurs once when the sequence is read around its end. The run sets the last
two states of the sequence in front of it as the settling periods, and its
first state once more behind it, so that the pair across the wrap-around
(3 then 0) is judged as well:

    3 3 | 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0

That is 2 settling and 17 judged periods, and the run is 20 periods, the last
one for stage 5's final hold. `ulrec::chain::input_states` builds the
sequence from `settle` and `pair_order` of the chain's values, and the deck
writer refuses a sequence in which any ordered pair is missing from the
judged periods. A pair counts only when both of its states are judged, so
dropping the repeated first state loses the pair 3 then 0 and is refused.

Each rail's source pulses in the periods where its input asks for it, as in
the inverter chain. Stage 1 of a path inverts its input and stage 2 restores
it, so stage 3 holds A ^ B of the state of its period, stage 4 its complement
and stage 5 A ^ B again. For the states 0 1 2 3, for example, stage 1a holds
1 1 0 0, stage 2b holds 0 1 0 1, stage 3 holds 0 1 1 0 and stage 4 holds
1 0 0 1.

### Figures

The post step is `tclsh tcl/chain_figures.tcl pfal_xor2` (or `ipfal_xor2`),
and the figures are those of the inverter chain with three changes. The energy
sums v times i over all nine terminals of stage 3, B and B_N included, over
the 17 judged periods, through the inverter chain's own `period_energy`. Stage
3 is judged against the function of the cell file, the one its Verilog and
Liberty are written from. Every stage of both input paths is judged as stage 3
is, each against its own level, and printed as stage1a_errors,
stage2a_errors, stage1b_errors and stage2b_errors next to stage4_errors and
stage5_errors. all_stage_errors adds the seven stages. No energy row applies
to the XOR2, so its decks carry no estimate replica and no sweeps, and no
estimate_fj or energy_ratio is printed.

The specification's rows (pfal_xor2_errors, _hold_high, _hold_low,
_all_errors and their IPFAL twins) run at -40 and 125 C, fanout 1 and 10 and
100 MHz, on the inverters' limits. A driver whose rail gates only lower
devices of the XOR2 loses its own data, which shows in that path's errors.

### Wired XOR2 chain

`chain_pfal_xor2_wired.sp` and `chain_ipfal_xor2_wired.sp` put a capacitor of
`{wire}` from each rail of every net between stages to `vss`, fourteen in
all: the outputs of stages 1a, 2a, 1b and 2b, stage 3's outputs beyond its
0 V sources (`y3x` and `yn3x`), and the outputs of stages 4 and 5. Their rows
run at 5 fF, fanout 1, -40 and 125 C. A unit test holds every capacitor of
the committed decks to `{wire}` on one of the fourteen nets.

### Run time and schematic trials

One XOR2 chain run takes 4.0 s alone on one core (`taskset -c 2 ngspice -b
run.sp`) with the schematic XOR2 and the extracted inverters, at ss, -40 C,
fanout 1 and at tt, 27 C, fanout 10, in both families. The inverter chain with
its estimate takes 6.7 s on the same core and netlists.

The first sizing trials ran copies of the plain and wired decks, with
signoff's model lines for each corner, on schematic XOR2 netlists (no
parasitics) and the extracted inverters, at 100 MHz. Each entry gives stage
3's hold levels, true over complementary, in %. Every run kept every bit of
every stage except where errors are given, and stage 5 held at least 96.0 %
and at most 2.5 % in every run of the table that kept its data.

| variant | ss, -40 C, fanout 1 | ss, -40 C, fanout 1, 5 fF | ss, -40 C, fanout 10 | tt, 27 C, worst of four |
|---|---|---|---|---|
| PFAL, evaluation 0.96/0.22 | 72.3 / 19.1 | 49.6 / 48.6 | 80.3 / 5.5 | 100.2 / 0.5 |
| PFAL, evaluation 0.96/0.25 | 79.6 / 10.5 | 51.4 / 46.8 | 80.4 / 5.6 | 100.2 / 0.5 |
| PFAL, evaluation 0.96/0.35 | 86.4 / 4.8 | 53.8 / 44.3 | 79.5 / 6.7 | 100.1 / 0.5 |
| PFAL, evaluation 0.96/0.22, latch NMOS 0.96/0.25 | 100.1 / 0.1 | 1 error, 3 in all stages, 0.5 / 100.6 | 85.7 / 1.3 | 100.1 / 0.6 |
| IPFAL, evaluation 0.6/0.13 | 100.0 / 0.4 | 100.0 / 1.6 | 100.5 / 2.6 | 100.1 / 1.6 |
| IPFAL, evaluation 1.2/0.25 | 100.0 / 0.6 | 99.5 / 9.0 | 100.5 / 2.5 | 100.1 / 1.3 |

IPFAL's XOR2 (latch NMOS 0.96/0.35 on PWR, latch PMOS 0.6/0.13 on VDD) met
the hold limits in every run, at every evaluation width tried (0.6, 0.96 and
1.2 um at L = 0.13 and 0.25 um), and the narrowest devices held best with
wire. PFAL's kept its data but not its levels at ss, -40 C, and wider pairs
(two to four fingers of 0.96 um) held worse. Its worst hold is always the
change from state 0 to state 2, where the stale Y_N still sits at about
0.45 V as stage 3 evaluates and the latch resolves only at the start of hold.
The trials say nothing about the laid-out cells, whose parasitics the chain
rows will judge.

## Study benches

Two more decks are written by the same Tcl for the studies (`make study`,
doc/studies), and no row reads them.

`chain_pfal_coupled.sp` and `chain_ipfal_coupled.sp` keep `{wire}` to `vss`
and add `{coupling}` between the two rails of each of the five net pairs.
The study sets both so that a rail still carries 5 fF, split as on the
routed block's worst pair or wholly between the rails.

`chain_static.sp` runs five sg13g2_inv_1 on the same bits as the adiabatic
chains, one bit a period with 50 ps edges at the start of each period, and
loads stage 3 with stages 4 to 6 at `m={fanout}`. Stage 3 has its own
supplies and a 0 V source on A and Y, and its energy a period is the same
trapezoid sum over its terminals, over 32 periods from the middle of the
settling period before the first judged edge. Errors are read at the middle
of each period on every stage. The deck sets Gear integration with
`trtol=1`: at the default settings the step of T/200 lets ngspice cross an
edge of stage 2 in one step below 100 MHz, and at 1 MHz the energy read
13.8 fJ against 2.5 fJ with steps of at most 20 ps. With the option it reads
2.49 fJ at 1 MHz and 2.43 fJ at 100 MHz (tt, 27 C, fanout 1), against 2.47
and 2.46 fJ with steps of at most 20 ps and 5 ps. The same option on the
PFAL chain moved its energy by 1 % at 1 MHz and 0.5 % at 1 GHz, so the
adiabatic decks keep ngspice's defaults. A unit test holds the energy at
fanout 10 against half of C V^2 a toggle, with C ten input capacitances of
sg13g2_inv_1 from the kit's typical Liberty: 13.9 fJ simulated against
12.9 fJ by that count, the rest being stage 3's own drain and wire
capacitance and its short-circuit current.

## Results

From the signoff run of `make test` on the 9-site PFAL and IPFAL of the
channel-length redesign and MPFAL with its 0.55 um diode (eight sites), at
100 MHz and a step of T/200; doc/cells/inverters.md gives the redesign and
its attempts. Energy is in fJ a cycle.

| family | corner | temp (C) | fanout | errors | hold_high_pct | hold_low_pct | all_stage_errors | stage 5 hold_high / hold_low | energy_fj |
|---|---|---|---|---|---|---|---|---|---|
| PFAL | tt | -40 | 1 | 0 | 100.2 | 0.04 | 0 | 100.2 / 0.08 | 1.34 |
| PFAL | tt | -40 | 10 | 0 | 101.9 | 0.48 | 0 | 100.2 / 0.10 | 10.96 |
| PFAL | tt | 27 | 1 | 0 | 100.2 | 0.04 | 0 | 100.2 / 0.08 | 1.21 |
| PFAL | tt | 27 | 10 | 0 | 101.7 | 0.42 | 0 | 100.2 / 0.10 | 10.88 |
| PFAL | tt | 125 | 1 | 0 | 100.2 | 0.05 | 0 | 100.2 / 0.07 | 1.12 |
| PFAL | tt | 125 | 10 | 0 | 101.6 | 0.52 | 0 | 100.2 / 0.08 | 11.10 |
| PFAL | ss | -40 | 1 | 0 | 100.2 | 0.04 | 0 | 100.1 / 0.08 | 2.23 |
| PFAL | ss | -40 | 10 | 0 | 91.9 | 0.85 | 0 | 99.7 / 0.10 | 11.96 |
| PFAL | ss | 27 | 1 | 0 | 100.2 | 0.05 | 0 | 100.2 / 0.05 | 1.68 |
| PFAL | ss | 27 | 10 | 0 | 96.2 | 0.66 | 0 | 100.2 / 0.09 | 11.46 |
| PFAL | ss | 125 | 1 | 0 | 100.3 | 0.06 | 0 | 100.3 / 0.06 | 1.30 |
| PFAL | ss | 125 | 10 | 0 | 98.3 | 0.71 | 0 | 100.3 / 0.10 | 10.83 |
| IPFAL | tt | -40 | 1 | 0 | 100.0 | 0.16 | 0 | 100.0 / 0.17 | 1.04 |
| IPFAL | tt | -40 | 10 | 0 | 100.6 | 1.61 | 0 | 100.0 / 0.17 | 4.37 |
| IPFAL | tt | 27 | 1 | 0 | 100.1 | 0.17 | 0 | 100.1 / 0.16 | 0.96 |
| IPFAL | tt | 27 | 10 | 0 | 100.9 | 1.69 | 0 | 100.1 / 0.16 | 4.82 |
| IPFAL | tt | 125 | 1 | 0 | 100.1 | 0.17 | 0 | 100.1 / 0.18 | 0.97 |
| IPFAL | tt | 125 | 10 | 0 | 101.3 | 1.72 | 0 | 100.1 / 0.18 | 5.72 |
| IPFAL | ss | -40 | 1 | 0 | 100.0 | 0.39 | 0 | 99.9 / 0.64 | 1.69 |
| IPFAL | ss | -40 | 10 | 0 | 100.5 | 2.53 | 0 | 99.9 / 0.64 | 4.47 |
| IPFAL | ss | 27 | 1 | 0 | 100.0 | 0.22 | 0 | 100.0 / 0.51 | 1.34 |
| IPFAL | ss | 27 | 10 | 0 | 100.7 | 2.25 | 0 | 100.0 / 0.51 | 4.64 |
| IPFAL | ss | 125 | 1 | 0 | 100.1 | 0.23 | 0 | 100.1 / 0.23 | 1.07 |
| IPFAL | ss | 125 | 10 | 0 | 101.5 | 2.30 | 0 | 100.1 / 0.23 | 5.22 |
| MPFAL | tt | -40 | 1 | 15 | 35.4 | 100.32 | 94 | 36.6 / 100.49 | 1.00 |
| MPFAL | tt | -40 | 10 | 15 | 15.4 | 102.60 | 95 | 36.7 / 100.48 | 4.49 |
| MPFAL | tt | 27 | 1 | 0 | 87.5 | 51.40 | 21 | 68.5 / 67.58 | 1.12 |
| MPFAL | tt | 27 | 10 | 0 | 93.3 | 42.11 | 11 | 100.0 / 37.24 | 5.07 |
| MPFAL | tt | 125 | 1 | 0 | 100.0 | 32.77 | 0 | 100.0 / 32.80 | 0.97 |
| MPFAL | tt | 125 | 10 | 0 | 100.9 | 35.58 | 0 | 100.1 / 29.99 | 4.15 |
| MPFAL | ss | -40 | 1 | 15 | 32.9 | 101.39 | 94 | 38.3 / 102.96 | 1.12 |
| MPFAL | ss | -40 | 10 | 15 | 15.1 | 106.39 | 94 | 39.9 / 97.86 | 5.25 |
| MPFAL | ss | 27 | 1 | 15 | 32.9 | 100.74 | 100 | 42.1 / 101.34 | 0.99 |
| MPFAL | ss | 27 | 10 | 15 | 13.4 | 104.30 | 115 | 43.2 / 99.99 | 4.94 |
| MPFAL | ss | 125 | 1 | 15 | 33.8 | 100.65 | 75 | 31.5 / 100.60 | 1.03 |
| MPFAL | ss | 125 | 10 | 15 | 16.7 | 107.98 | 75 | 27.7 / 100.60 | 4.98 |

PFAL and IPFAL keep every plain row at both corners, three temperatures and
both fanouts, stage 5 included. PFAL's least margin is stage 3 at ss, -40 C,
fanout 10 (91.9 %), where its 0.60 um latch PMOS charges ten loads. MPFAL's
stage 3 holds its data only at tt, 27 and 125 C.

The wired chain at fanout 1:

| family | corner | temp (C) | wire (fF) | errors | hold_high_pct | hold_low_pct | all_stage_errors | stage 5 hold_high / hold_low |
|---|---|---|---|---|---|---|---|---|
| PFAL | tt | -40 | 2 | 0 | 100.2 | 0.03 | 0 | 100.2 / 0.05 |
| PFAL | tt | -40 | 5 | 0 | 100.2 | 0.03 | 0 | 100.2 / 0.04 |
| PFAL | tt | 27 | 2 | 0 | 100.2 | 0.04 | 0 | 100.2 / 0.05 |
| PFAL | tt | 27 | 5 | 0 | 100.2 | 0.04 | 0 | 100.2 / 0.04 |
| PFAL | tt | 125 | 2 | 0 | 100.2 | 0.05 | 0 | 100.2 / 0.05 |
| PFAL | tt | 125 | 5 | 0 | 100.2 | 0.04 | 0 | 100.2 / 0.05 |
| PFAL | ss | -40 | 2 | 0 | 100.2 | 0.05 | 0 | 100.1 / 0.05 |
| PFAL | ss | -40 | 5 | 0 | 96.0 | 0.19 | 0 | 96.3 / 0.20 |
| PFAL | ss | 27 | 2 | 0 | 100.2 | 0.05 | 0 | 100.2 / 0.05 |
| PFAL | ss | 27 | 5 | 0 | 100.3 | 0.05 | 0 | 100.3 / 0.06 |
| PFAL | ss | 125 | 2 | 0 | 100.3 | 0.05 | 0 | 100.3 / 0.06 |
| PFAL | ss | 125 | 5 | 0 | 100.3 | 0.05 | 0 | 100.3 / 0.07 |
| IPFAL | tt | -40 | 2 | 0 | 100.0 | 0.15 | 0 | 100.0 / 0.16 |
| IPFAL | tt | -40 | 5 | 0 | 100.0 | 0.14 | 0 | 100.0 / 0.15 |
| IPFAL | tt | 27 | 2 | 0 | 100.1 | 0.16 | 0 | 100.1 / 0.16 |
| IPFAL | tt | 27 | 5 | 0 | 100.1 | 0.15 | 0 | 100.1 / 0.17 |
| IPFAL | tt | 125 | 2 | 0 | 100.1 | 0.17 | 0 | 100.1 / 0.18 |
| IPFAL | tt | 125 | 5 | 0 | 100.1 | 0.16 | 0 | 100.1 / 0.19 |
| IPFAL | ss | -40 | 2 | 0 | 100.0 | 0.38 | 0 | 99.9 / 0.63 |
| IPFAL | ss | -40 | 5 | 0 | 100.0 | 0.70 | 0 | 99.9 / 2.41 |
| IPFAL | ss | 27 | 2 | 0 | 100.0 | 0.20 | 0 | 100.0 / 0.49 |
| IPFAL | ss | 27 | 5 | 0 | 100.0 | 0.24 | 0 | 100.0 / 0.44 |
| IPFAL | ss | 125 | 2 | 0 | 100.1 | 0.22 | 0 | 100.1 / 0.25 |
| IPFAL | ss | 125 | 5 | 0 | 100.1 | 0.24 | 0 | 100.1 / 0.27 |

With wire, every stage keeps every bit in both families, and every hold row
is met. The tightest is PFAL with 5 fF at ss, -40 C (96.0 % at stage 3,
96.3 % at stage 5). The energy on the wired chain includes the wire that
stage 3 drives and is not judged.

A chain run of the 9-site cells takes 7.2 to 8.3 s on one core at the
bench's step (`taskset -c 7 ngspice -b run.sp` in copies of this run's
folders: PFAL 7.4 s at ss, -40 C, fanout 1 and 8.3 s at tt, 27 C, fanout 10,
IPFAL 7.2 and 6.6 s), where the same deck with the 21-site PFAL's extracted
netlist takes 17.2 s. On a clean clone of af61792, `.ci/run` on two cores
(`taskset -c 0,1`) took 539 s in all, 328 s of it signoff's spec check for
the 36 plain and 24 wired chain runs, 20 mismatch samples and the
calibration bench. One figure
still disagrees with the second reading: PFAL's well-bias
part energy_ref_fj at tt, 27 C, fanout 1 reads 0.0079 fJ against 0.0106 fJ
from ngspice's own measure, past the floor of 0.001 fJ of
`tests/crosscheck.test`, and crosscheck-1 stays in `tests/misses`; at fanout
10 the two now agree, so crosscheck-2 passes.

## Results on the cells of the second redesign

From `signoff run signoff/ulrec.toml --only spec` on the PFAL and IPFAL cells
of the second redesign (21 sites each) and MPFAL with its 0.55 um diode
(eight sites), at 100 MHz and a step of T/200. Energy is in fJ a cycle.

| family | corner | temp (C) | fanout | errors | hold_high_pct | hold_low_pct | all_stage_errors | stage 5 hold_high / hold_low | energy_fj |
|---|---|---|---|---|---|---|---|---|---|
| PFAL | tt | -40 | 1 | 0 | 100.2 | 0.06 | 0 | 100.2 / 0.10 | 2.51 |
| PFAL | tt | -40 | 10 | 0 | 102.1 | 0.51 | 0 | 100.2 / 0.10 | 23.65 |
| PFAL | tt | 27 | 1 | 0 | 100.3 | 0.06 | 0 | 100.3 / 0.12 | 2.27 |
| PFAL | tt | 27 | 10 | 0 | 102.0 | 0.56 | 0 | 100.3 / 0.12 | 23.34 |
| PFAL | tt | 125 | 1 | 0 | 100.3 | 0.07 | 0 | 100.3 / 0.11 | 2.07 |
| PFAL | tt | 125 | 10 | 0 | 101.9 | 0.69 | 0 | 100.3 / 0.11 | 23.46 |
| PFAL | ss | -40 | 1 | 0 | 100.1 | 0.19 | 0 | 92.6 / 0.65 | 4.59 |
| PFAL | ss | -40 | 10 | 0 | 98.1 | 1.14 | 0 | 92.3 / 0.71 | 25.92 |
| PFAL | ss | 27 | 1 | 0 | 100.2 | 0.07 | 0 | 100.2 / 0.23 | 3.40 |
| PFAL | ss | 27 | 10 | 0 | 98.3 | 0.82 | 0 | 100.2 / 0.23 | 24.64 |
| PFAL | ss | 125 | 1 | 0 | 100.3 | 0.09 | 0 | 100.3 / 0.10 | 2.48 |
| PFAL | ss | 125 | 10 | 0 | 99.3 | 0.92 | 0 | 100.3 / 0.10 | 23.09 |
| IPFAL | tt | -40 | 1 | 0 | 100.1 | 0.21 | 0 | 100.0 / 0.22 | 1.99 |
| IPFAL | tt | -40 | 10 | 0 | 100.8 | 2.00 | 0 | 100.0 / 0.21 | 13.88 |
| IPFAL | tt | 27 | 1 | 0 | 100.1 | 0.23 | 0 | 100.1 / 0.27 | 1.72 |
| IPFAL | tt | 27 | 10 | 0 | 101.0 | 2.17 | 0 | 100.1 / 0.27 | 13.81 |
| IPFAL | tt | 125 | 1 | 0 | 100.1 | 0.24 | 0 | 100.1 / 0.25 | 1.59 |
| IPFAL | tt | 125 | 10 | 0 | 101.2 | 2.33 | 0 | 100.1 / 0.25 | 14.69 |
| IPFAL | ss | -40 | 1 | 0 | 100.0 | 0.54 | 0 | 65.0 / 39.24 | 3.94 |
| IPFAL | ss | -40 | 10 | 0 | 100.8 | 2.61 | 0 | 64.3 / 39.79 | 16.34 |
| IPFAL | ss | 27 | 1 | 0 | 100.1 | 0.34 | 0 | 100.0 / 0.89 | 2.85 |
| IPFAL | ss | 27 | 10 | 0 | 100.8 | 2.80 | 0 | 100.1 / 0.92 | 14.85 |
| IPFAL | ss | 125 | 1 | 0 | 100.1 | 0.31 | 0 | 100.1 / 0.32 | 1.94 |
| IPFAL | ss | 125 | 10 | 0 | 101.3 | 2.99 | 0 | 100.1 / 0.32 | 14.28 |
| MPFAL | tt | -40 | 1 | 15 | 35.4 | 100.32 | 94 | 36.6 / 100.49 | 1.00 |
| MPFAL | tt | -40 | 10 | 15 | 15.4 | 102.60 | 95 | 36.7 / 100.48 | 4.49 |
| MPFAL | tt | 27 | 1 | 0 | 87.5 | 51.40 | 21 | 68.5 / 67.58 | 1.12 |
| MPFAL | tt | 27 | 10 | 0 | 93.3 | 42.11 | 11 | 100.0 / 37.24 | 5.07 |
| MPFAL | tt | 125 | 1 | 0 | 100.0 | 32.77 | 0 | 100.0 / 32.80 | 0.97 |
| MPFAL | tt | 125 | 10 | 0 | 100.9 | 35.58 | 0 | 100.1 / 29.99 | 4.15 |
| MPFAL | ss | -40 | 1 | 15 | 32.9 | 101.39 | 94 | 38.3 / 102.96 | 1.12 |
| MPFAL | ss | -40 | 10 | 15 | 15.1 | 106.39 | 94 | 39.9 / 97.86 | 5.25 |
| MPFAL | ss | 27 | 1 | 15 | 32.9 | 100.74 | 100 | 42.1 / 101.34 | 0.99 |
| MPFAL | ss | 27 | 10 | 15 | 13.4 | 104.30 | 115 | 43.2 / 99.99 | 4.94 |
| MPFAL | ss | 125 | 1 | 15 | 33.8 | 100.65 | 75 | 31.5 / 100.60 | 1.03 |
| MPFAL | ss | 125 | 10 | 15 | 16.7 | 107.98 | 75 | 27.7 / 100.60 | 4.98 |

PFAL keeps every plain row at both corners, three temperatures and both
fanouts. IPFAL keeps every bit of every stage, but stage 5 holds late at ss,
-40 C (65.0 % and 39.2 % at fanout 1). MPFAL's stage 3 holds its data only at
tt, 27 and 125 C.

The wired chain at fanout 1:

| family | corner | temp (C) | wire (fF) | errors | hold_high_pct | hold_low_pct | all_stage_errors | stage 5 hold_high / hold_low |
|---|---|---|---|---|---|---|---|---|
| PFAL | tt | -40 | 2 | 0 | 100.2 | 0.06 | 0 | 100.2 / 0.10 |
| PFAL | tt | -40 | 5 | 0 | 100.2 | 0.05 | 0 | 100.2 / 0.10 |
| PFAL | tt | 27 | 2 | 0 | 100.3 | 0.06 | 0 | 100.3 / 0.12 |
| PFAL | tt | 27 | 5 | 0 | 100.3 | 0.06 | 0 | 100.3 / 0.12 |
| PFAL | tt | 125 | 2 | 0 | 100.3 | 0.07 | 0 | 100.3 / 0.11 |
| PFAL | tt | 125 | 5 | 0 | 100.3 | 0.07 | 0 | 100.3 / 0.10 |
| PFAL | ss | -40 | 2 | 0 | 100.1 | 0.22 | 0 | 78.3 / 10.09 |
| PFAL | ss | -40 | 5 | 0 | 98.1 | 0.17 | 0 | 63.7 / 29.54 |
| PFAL | ss | 27 | 2 | 0 | 100.2 | 0.07 | 0 | 100.2 / 0.19 |
| PFAL | ss | 27 | 5 | 0 | 100.2 | 0.07 | 0 | 100.2 / 0.16 |
| PFAL | ss | 125 | 2 | 0 | 100.3 | 0.08 | 0 | 100.3 / 0.10 |
| PFAL | ss | 125 | 5 | 0 | 100.3 | 0.08 | 0 | 100.3 / 0.09 |
| IPFAL | tt | -40 | 2 | 0 | 100.1 | 0.20 | 0 | 100.0 / 0.22 |
| IPFAL | tt | -40 | 5 | 0 | 100.1 | 0.19 | 0 | 100.0 / 0.22 |
| IPFAL | tt | 27 | 2 | 0 | 100.1 | 0.22 | 0 | 100.1 / 0.26 |
| IPFAL | tt | 27 | 5 | 0 | 100.1 | 0.21 | 0 | 100.1 / 0.25 |
| IPFAL | tt | 125 | 2 | 0 | 100.1 | 0.23 | 0 | 100.1 / 0.25 |
| IPFAL | tt | 125 | 5 | 0 | 100.1 | 0.23 | 0 | 100.1 / 0.25 |
| IPFAL | ss | -40 | 2 | 0 | 100.0 | 1.04 | 0 | 60.6 / 42.48 |
| IPFAL | ss | -40 | 5 | 0 | 96.1 | 11.71 | 0 | 57.3 / 44.91 |
| IPFAL | ss | 27 | 2 | 0 | 100.1 | 0.36 | 0 | 100.0 / 1.02 |
| IPFAL | ss | 27 | 5 | 0 | 100.1 | 0.39 | 0 | 100.1 / 0.91 |
| IPFAL | ss | 125 | 2 | 0 | 100.1 | 0.30 | 0 | 100.1 / 0.32 |
| IPFAL | ss | 125 | 5 | 0 | 100.1 | 0.29 | 0 | 100.1 / 0.32 |

With wire, every stage keeps every bit in both families. At ss, -40 C stage 5
holds late in both, and IPFAL's stage 3 reaches 11.7 % on its complementary
output with 5 fF. The energy on the wired chain includes the wire that stage
3 drives and is not judged.

The step was T/400 until the cells of the second redesign, whose chain runs
took about twice as long as the nine-site cells'. Halving it moved PFAL's
figures at ss, -40 C, fanout 1 from 93.00 % and 0.53 % to 92.58 % and 0.65 %
at stage 5, and energy_fj from 4.578 to 4.593 fJ; the calibration bench's
ratio moved from 0.9956 to 1.0087 and its port case stayed at 0.981
(doc/energy.md). The attempts in doc/cells/inverters.md were run at T/400.
One figure lost its agreement with the second reading: PFAL's well-bias part
energy_ref_fj at tt, 27 C reads 0.0124 fJ against 0.0168 fJ from ngspice's
own measure at fanout 1, and 0.0059 against 0.0073 fJ at fanout 10, past the
floor of 0.001 fJ of `tests/crosscheck.test`. It is a small difference of
large displacement currents through the well, and no row judges it.

## Results on the nine-site cells

From the signoff run of `make test` on the first redesign of PFAL and IPFAL (nine sites) and MPFAL with
its 0.55 um diode (eight sites), at 100 MHz; doc/cells/inverters.md gives the
redesign and its attempts. Energy is in fJ a cycle; "first wrong" is the first
stage whose errors are not 0.

| family | corner | temp (C) | fanout | errors | hold_high_pct | hold_low_pct | energy_fj | energy_pwr_fj | first wrong |
|---|---|---|---|---|---|---|---|---|---|
| PFAL | tt | -40 | 1 | 0 | 100.1 | 0.05 | 1.01 | 1.01 |  |
| PFAL | tt | -40 | 10 | 0 | 101.4 | 0.46 | 5.40 | -13.60 |  |
| PFAL | tt | 27 | 1 | 0 | 100.1 | 0.05 | 0.87 | 0.87 |  |
| PFAL | tt | 27 | 10 | 0 | 101.9 | 0.51 | 5.28 | -14.12 |  |
| PFAL | tt | 125 | 1 | 0 | 100.2 | 0.06 | 0.74 | 0.74 |  |
| PFAL | tt | 125 | 10 | 0 | 102.1 | 0.63 | 5.29 | -14.85 |  |
| PFAL | ss | -40 | 1 | 0 | 99.1 | 0.20 | 1.94 | 1.94 |  |
| PFAL | ss | -40 | 10 | 0 | 100.8 | 0.69 | 7.01 | -6.71 |  |
| PFAL | ss | 27 | 1 | 0 | 100.1 | 0.12 | 1.46 | 1.46 |  |
| PFAL | ss | 27 | 10 | 0 | 101.5 | 0.88 | 6.33 | -7.77 |  |
| PFAL | ss | 125 | 1 | 0 | 100.1 | 0.08 | 0.97 | 0.97 |  |
| PFAL | ss | 125 | 10 | 0 | 101.9 | 0.81 | 5.60 | -9.13 |  |
| IPFAL | tt | -40 | 1 | 0 | 100.0 | 0.14 | 0.98 | -1.17 |  |
| IPFAL | tt | -40 | 10 | 0 | 100.6 | 1.35 | 4.72 | -21.09 |  |
| IPFAL | tt | 27 | 1 | 0 | 100.1 | 0.15 | 0.84 | -1.10 |  |
| IPFAL | tt | 27 | 10 | 0 | 100.9 | 1.47 | 4.59 | -21.30 |  |
| IPFAL | tt | 125 | 1 | 0 | 100.1 | 0.16 | 0.74 | -0.96 |  |
| IPFAL | tt | 125 | 10 | 0 | 101.0 | 1.61 | 4.77 | -21.65 |  |
| IPFAL | ss | -40 | 1 | 0 | 99.8 | 2.42 | 1.91 | -0.33 |  |
| IPFAL | ss | -40 | 10 | 0 | 100.6 | 1.79 | 6.31 | -14.56 |  |
| IPFAL | ss | 27 | 1 | 0 | 100.0 | 0.34 | 1.44 | -0.60 |  |
| IPFAL | ss | 27 | 10 | 0 | 100.7 | 2.07 | 5.48 | -15.16 |  |
| IPFAL | ss | 125 | 1 | 0 | 100.1 | 0.20 | 0.95 | -0.79 |  |
| IPFAL | ss | 125 | 10 | 0 | 101.0 | 2.05 | 4.97 | -15.66 |  |
| MPFAL | tt | -40 | 1 | 15 | 35.4 | 100.32 | 1.00 | 1.16 | 1 |
| MPFAL | tt | -40 | 10 | 15 | 15.4 | 102.60 | 4.49 | 0.37 | 1 |
| MPFAL | tt | 27 | 1 | 0 | 87.5 | 51.45 | 1.11 | 1.18 | 1 |
| MPFAL | tt | 27 | 10 | 0 | 93.3 | 42.11 | 5.06 | -0.73 | 1 |
| MPFAL | tt | 125 | 1 | 0 | 100.0 | 32.77 | 0.96 | 1.00 |  |
| MPFAL | tt | 125 | 10 | 0 | 100.9 | 35.58 | 4.14 | -2.47 |  |
| MPFAL | ss | -40 | 1 | 15 | 32.9 | 101.39 | 1.11 | 1.23 | 1 |
| MPFAL | ss | -40 | 10 | 15 | 15.1 | 106.40 | 5.24 | 3.10 | 1 |
| MPFAL | ss | 27 | 1 | 15 | 32.9 | 100.74 | 0.98 | 1.11 | 1 |
| MPFAL | ss | 27 | 10 | 15 | 13.4 | 104.30 | 4.93 | 2.37 | 1 |
| MPFAL | ss | 125 | 1 | 15 | 33.8 | 100.65 | 1.03 | 1.03 | 1 |
| MPFAL | ss | 125 | 10 | 15 | 16.7 | 107.97 | 4.97 | 0.92 | 1 |

PFAL and IPFAL keep every errors and hold row at both corners, three
temperatures and both fanouts. MPFAL's stage 3 holds its data only at tt, 27
and 125 C. The same figures came from two runs of `.ci/run` on clean clones of these
cells, where on two cores (`taskset -c 0,1`) signoff's spec check took 413 and
473 s for the 36 chain runs and the threshold bench, and the whole of
`.ci/run` 496 and 573 s.
At fanout 10 the redesigned cells cost about twice the energy of the first
ones, because each load's evaluation gates are wider.

## Results on the first cells

From `signoff run signoff/ulrec.toml` in `.ci/run` on a clean clone, on the
first six-site PFAL and IPFAL and the eight-site MPFAL inverters with a
0.30 um diode, at 100 MHz. Three
runs on these cells printed identical figures. Energy is in fJ a cycle; "first wrong"
is the first stage whose errors are not 0.

| family | corner | temp (C) | fanout | errors | hold_high_pct | hold_low_pct | energy_fj | energy_pwr_fj | first wrong |
|---|---|---|---|---|---|---|---|---|---|
| PFAL | tt | -40 | 1 | 0 | 100.0 | 0.03 | 1.03 | 1.08 | |
| PFAL | tt | -40 | 10 | 0 | 100.4 | 0.41 | 2.65 | -3.43 | |
| PFAL | tt | 27 | 1 | 0 | 100.0 | 0.04 | 0.78 | 0.82 | |
| PFAL | tt | 27 | 10 | 0 | 100.5 | 0.46 | 2.39 | -3.87 | |
| PFAL | tt | 125 | 1 | 0 | 100.0 | 0.06 | 0.59 | 0.61 | |
| PFAL | tt | 125 | 10 | 0 | 101.0 | 0.56 | 2.21 | -4.37 | |
| PFAL | ss | -40 | 1 | 15 | 0.02 | 100.1 | 0.67 | 0.84 | 1 |
| PFAL | ss | -40 | 10 | 15 | 0.31 | 102.1 | 3.07 | 0.29 | 1 |
| PFAL | ss | 27 | 1 | 15 | 0.02 | 100.1 | 0.60 | 0.77 | 1 |
| PFAL | ss | 27 | 10 | 15 | 0.31 | 102.2 | 3.06 | 0.06 | 1 |
| PFAL | ss | 125 | 1 | 0 | 100.0 | 0.06 | 0.92 | 0.95 | |
| PFAL | ss | 125 | 10 | 0 | 100.8 | 0.76 | 2.87 | -1.86 | |
| IPFAL | tt | -40 | 1 | 0 | 100.0 | 0.08 | 1.04 | -0.67 | |
| IPFAL | tt | -40 | 10 | 0 | 100.2 | 1.00 | 2.38 | -6.76 | |
| IPFAL | tt | 27 | 1 | 0 | 100.0 | 0.09 | 0.82 | -0.69 | |
| IPFAL | tt | 27 | 10 | 0 | 100.2 | 1.02 | 2.09 | -6.89 | |
| IPFAL | tt | 125 | 1 | 0 | 100.0 | 0.10 | 0.64 | -0.65 | |
| IPFAL | tt | 125 | 10 | 0 | 100.4 | 1.12 | 1.92 | -6.96 | |
| IPFAL | ss | -40 | 1 | 15 | 0.07 | 100.1 | 0.53 | 0.49 | 1 |
| IPFAL | ss | -40 | 10 | 15 | 0.90 | 101.1 | 2.43 | -2.23 | 1 |
| IPFAL | ss | 27 | 1 | 17 | 0.05 | 100.1 | 0.61 | 0.61 | 1 |
| IPFAL | ss | 27 | 10 | 17 | 0.75 | 100.9 | 2.69 | -0.66 | 1 |
| IPFAL | ss | 125 | 1 | 0 | 100.0 | 0.13 | 0.99 | -0.40 | |
| IPFAL | ss | 125 | 10 | 0 | 100.4 | 1.82 | 2.62 | -4.71 | |
| MPFAL | tt | -40 | 1 | 15 | 37.3 | 100.4 | 1.07 | 1.24 | 1 |
| MPFAL | tt | -40 | 10 | 15 | 16.1 | 102.6 | 4.85 | 0.79 | 1 |
| MPFAL | tt | 27 | 1 | 3 | 34.1 | 100.4 | 0.98 | 1.05 | 1 |
| MPFAL | tt | 27 | 10 | 3 | 17.3 | 104.4 | 5.12 | -0.49 | 1 |
| MPFAL | tt | 125 | 1 | 0 | 100.0 | 35.9 | 0.93 | 0.98 | |
| MPFAL | tt | 125 | 10 | 0 | 100.8 | 39.5 | 4.33 | -2.15 | |
| MPFAL | ss | -40 | 1 | 15 | 33.9 | 101.6 | 1.14 | 1.19 | 1 |
| MPFAL | ss | -40 | 10 | 15 | 15.9 | 107.4 | 5.34 | 3.24 | 1 |
| MPFAL | ss | 27 | 1 | 15 | 34.3 | 100.9 | 1.03 | 1.16 | 1 |
| MPFAL | ss | 27 | 10 | 15 | 14.5 | 104.9 | 5.12 | 2.69 | 1 |
| MPFAL | ss | 125 | 1 | 15 | 37.0 | 100.7 | 1.00 | 1.02 | 1 |
| MPFAL | ss | 125 | 10 | 15 | 18.4 | 108.2 | 4.98 | 1.12 | 1 |

Where PFAL and IPFAL fail, stage 1, driven by the ideal stimulus, keeps one
state through all 32 judged bits, and every later stage holds one state too.
Stage 3 is then wrong in every hold whose expected level differs from its
state, which is 15 or 17 of the 32. A stage whose input never changes cannot
show whether it would follow data. In PFAL, and in IPFAL at 27 C and fanout
10, stage 4 does not follow stage 3 either (both keep Y at the same level), so
these runs say nothing good about stages 2 to 5. MPFAL's stage 1 is also judged wrong in holds where its data still passes
on (16 at tt, 27 C, against 3 at stage 3).

At fanout 10 the PWR part of the energy is negative, because the load's gate
coupling returns energy from PC4 into PC3 through stage 3's outputs. In IPFAL
the top-up after recovery comes from VDD, so its PWR part is negative at
fanout 1 too. The totals are what stage 3 dissipates. No energy row was judged
on these cells, because the estimate came later (doc/energy.md).

On two cores (`taskset -c 0,1`), signoff's spec check took 399 to 483 s for
the 36 chain runs in three runs of `.ci/run`, and the whole of `.ci/run` 474 to
561 s.
