# PFAL, IPFAL and MPFAL inverters at the slow corner

PFAL and IPFAL are drawn at 9 sites, with the longer channel on the device
that decides the latch at ss, 1.08 V, -40 C: the evaluation NMOS of PFAL at
L = 0.22 um and the latch NMOS of IPFAL, whose sources are on PWR, at
L = 0.35 um. The kit's LV devices have a strong reverse short-channel
effect, so a longer channel lowers the threshold and gives the latch the
headroom that width could not. Both cells keep every bit of every stage of
the chain at both corners, three temperatures and both fanouts, with 2 and
5 fF of routed wire, and under the kit's mismatch (Channel length, below).

The cells got there in three redesigns. The inverters of the first release
lost their data at ss, -40 and 27 C. The first redesign widened them to
9 sites at L = 0.13 um and kept stage 3 of the chain. The second went to
21 sites, to hold a block output (stage 5), routed wire and mismatch, and
still missed stage 5 at ss, -40 C. The third, the channel length, replaced
it. MPFAL is as the first redesign left it, since no sizing of its circuit
brought it through the slow corner.

## Cause

The PFAL latch pulls its high output up to PWR through a latch PMOS. When PWR
ramps down, that output follows it only until the PMOS, whose gate is the
other output at 0 V, runs out of gate drive. The output then stays at about
|Vtp| (with body effect) through the idle quarter, because its evaluation
device is off and its latch NMOS has the low output on its gate. In the next
evaluation the new output rises through its evaluation NMOS, which can lift it
no higher than VDD - Vtn (with body effect). The latch NMOS that should clear
the stale output has the new output on its gate, and the latch NMOS on the new
output has the stale output on its gate.

The threshold bench (`benches/threshold.sp`, run by
`signoff sim signoff/ulrec.toml threshold --corner slow_1p08V_125C --at temp=-40,27,125`
and the same at typ_1p20V_25C) measures each level at 100 nA per square:

| corner | temp (C) | vtn | vtp | ceiling_n: highest source level of an NMOS with gate and drain at VDD | floor_p: lowest source level of a PMOS with gate and drain at 0 | ceiling_n - vtn | floor_p - vtn |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V | -40 | 0.496 | 0.510 | 0.518 | 0.592 | 0.02 | 0.10 |
| ss, 1.08 V | 27 | 0.448 | 0.463 | 0.555 | 0.554 | 0.11 | 0.11 |
| ss, 1.08 V | 125 | 0.366 | 0.377 | 0.618 | 0.487 | 0.25 | 0.12 |
| tt, 1.2 V | -40 | 0.430 | 0.432 | 0.680 | 0.545 | 0.25 | 0.12 |
| tt, 1.2 V | 27 | 0.378 | 0.382 | 0.721 | 0.505 | 0.34 | 0.13 |

In volts. floor_p is the level that a PFAL output keeps after recovery, and
ceiling_n the highest level that its evaluation device gives the new output.
At ss and -40 C the new output reaches 0.02 V above the NMOS threshold, so the
latch NMOS that should clear the stale output barely conducts, while the stale
output, 0.10 V above the threshold, holds the opposite latch NMOS on. At ss and
125 C, and at tt, the new output has 0.25 V or more of gate drive to spare.
IPFAL is the mirror image: its evaluation PMOS pulls the new output no lower
than floor_p above PWR, and the stale output stays near ceiling_n.

The chain shows this on the cell as landed (PFAL, ss, 1.08 V, -40 C, fanout 1,
from the run folder of
`signoff sim signoff/ulrec.toml chain_pfal --corner slow_1p08V_125C --at temp=-40 --at fanout=1`
at commit d656077).
Stage 1 ends every cycle with Y_N high, whatever its input. At the start of an
evaluation after a cycle with Y_N high, Y_N still sits at 0.447 V and Y at 0 V.
At 40 % of the ramp (PWR at 0.65 V) Y has followed its evaluation device to
0.432 V, while Y_N, with no evaluation current, has climbed to 0.617 V through
its latch PMOS and its 0.46 fF of coupling to PWR. The latch resolves the old
way. The latch NMOS of Y_N is the device that loses, from the start of the ramp.

Layout parasitics take the last margin, as the schematic chain passes. In
copies of that run's deck with single capacitors of the extracted netlist
changed, stage 1 stayed stuck when Y_N's coupling to PWR was cut to Y's
(0.458 to 0.217 fF) and when the 0.48 fF between Y and Y_N was removed. It
followed its data once every wiring capacitor on Y and Y_N (1.12 and 1.56 fF in
all) was removed. No single coupling is the cause. What counts is the total
charge on the stale output, which a nearly-off latch NMOS has to remove.

## Threshold against channel length

The threshold bench (`benches/threshold.sp`) also reads the constant-current threshold of sg13_lv_nmos and sg13_lv_pmos at five channel lengths.
Each device is 0.96 um wide with one finger, and its source and bulk sit on their rail with the drain 50 mV from the source.
We sweep the gate until the drain current reaches 100 nA times W/L, and the bench prints the gate voltage there as vtn_l0p13 to vtn_l0p50 and the distance of the PMOS gate below VDD as vtp_l0p13 to vtp_l0p50.

| L (um) | ss, -40 C, vtn | ss, -40 C, \|vtp\| | ss, 27 C, vtn | ss, 27 C, \|vtp\| | ss, 125 C, vtn | ss, 125 C, \|vtp\| | tt, -40 C, vtn | tt, -40 C, \|vtp\| | tt, 27 C, vtn | tt, 27 C, \|vtp\| | tt, 125 C, vtn | tt, 125 C, \|vtp\| |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.551 | 0.568 | 0.514 | 0.525 | 0.448 | 0.448 | 0.494 | 0.496 | 0.452 | 0.449 | 0.382 | 0.368 |
| 0.18 | 0.489 | 0.522 | 0.445 | 0.484 | 0.370 | 0.411 | 0.430 | 0.468 | 0.383 | 0.426 | 0.305 | 0.351 |
| 0.25 | 0.438 | 0.494 | 0.390 | 0.457 | 0.311 | 0.387 | 0.379 | 0.445 | 0.330 | 0.406 | 0.249 | 0.333 |
| 0.35 | 0.399 | 0.475 | 0.350 | 0.439 | 0.268 | 0.370 | 0.342 | 0.427 | 0.291 | 0.390 | 0.208 | 0.319 |
| 0.50 | 0.369 | 0.461 | 0.318 | 0.426 | 0.235 | 0.358 | 0.313 | 0.414 | 0.262 | 0.378 | 0.178 | 0.308 |

In volts.
The threshold falls as the channel gets longer because of the kit's reverse short-channel effect.
Between 0.13 um and 0.5 um it drops by 0.18 V to 0.21 V for the NMOS and by 0.06 V to 0.11 V for the PMOS.
Note that the entries at 0.13 um are not the bench's vtn and vtp, which are read on 1 um devices with the drain at VDD and so lie 0.05 V to 0.09 V lower.

The table was made with these two commands, at commit 8ff3229:

```
signoff sim signoff/ulrec.toml threshold --corner slow_1p08V_125C --at temp=-40,27,125
signoff sim signoff/ulrec.toml threshold --corner typ_1p20V_25C --at temp=-40,27,125
```

## Redesign of PFAL and IPFAL

Two things help. A wider evaluation device lifts the new output to its ceiling
sooner, and a wider latch NMOS clears the stale output faster, since it works
near its threshold, where its current scales with width. The first layout held
the latch NMOS of both cells at 0.30, because the crossover wires and the PWR
line leave no more height in the NMOS half. The
redesign moves the cross-coupling of both cells into the PMOS half and takes
the NMOS outputs across the PWR line on Metal2 (doc/template.md, Stage layout).
Each evaluation device has two fingers, and the circuits and device counts are
the papers' (6 devices, a device of two fingers counted once).

Every attempt below is drawn, passes drc, abutment and lvs, and was run on its
extracted netlist with
`signoff sim signoff/ulrec.toml chain_pfal chain_ipfal --corner slow_1p08V_125C --at temp=-40,27,125 --at fanout=1,10`
and `--corner typ_1p20V_25C --at temp=27 --at fanout=1,10`. Attempts 1 to 4
were drawn at an evaluation pitch of 0.51 and a latch pitch of 0.68. Attempt 3
was then placed on the Metal2 grid at pitches 0.52 and 0.72 (row "3,
regridded", from the signoff run of `make test` on those cells), and attempt 5
was drawn on that grid and run in the signoff run of `make test` on its cells.
The chosen cells are attempt 3 as regridded, whose chain doc/chain.md lists in
full. A cell "stage 5: N wrong" marks a run in which stage 3 kept every bit but
stage 5, in the same conditions one load further on, lost N of 32; every other
run has 0 errors in all five stages.
Widths are in um, areas in um2, holds in % of the PWR amplitude as
errors/hold_high_pct/hold_low_pct, energy_fj at tt, 27 C.

| PFAL attempt | evaluation | latch NMOS | latch PMOS | crossovers | sites, area | ss -40 fo1 | ss -40 fo10 | ss 27 fo1 | ss 27 fo10 | ss 125 fo1 | ss 125 fo10 | tt 27 fo1 | tt 27 fo10 | energy fo1 / fo10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as landed | 0.45 | 0.30 | 0.30 | both halves | 6, 10.89 | 15/0.02/100.1 | 15/0.31/102.1 | 15/0.02/100.1 | 15/0.31/102.2 | 0/100.0/0.06 | 0/100.8/0.76 | 0/100.0/0.04 | 0/100.5/0.46 | 0.78 / 2.39 |
| 1 | 2 x 0.75 | 0.30 | 0.60 | both halves | 9, 16.33 | 0/70.2/33.6, stage 5: 1 wrong | 0/100.8/1.69 | 0/100.1/0.32 | 0/101.5/2.04 | 0/100.1/0.16 | 0/102.0/1.61 | 0/100.1/0.11 | 0/101.8/1.02 | 0.81 / 5.25 |
| 2 | 2 x 0.96 | 0.30 | 0.60 | both halves | 9, 16.33 | 0/85.9/16.6 | 0/100.8/1.90 | 0/100.1/0.32 | 0/101.4/1.84 | 0/100.2/0.20 | 0/101.7/1.94 | 0/100.2/0.13 | 0/102.4/1.27 | 0.87 / 6.97 |
| 3 | 2 x 0.75 | 0.60 | 0.60 | PMOS half | 9, 16.33 | 0/99.4/0.16 | 0/100.8/0.69 | 0/100.1/0.12 | 0/101.5/0.88 | 0/100.1/0.08 | 0/101.9/0.81 | 0/100.1/0.05 | 0/101.9/0.51 | 0.86 / 5.29 |
| 4 | 2 x 0.60 | 0.60 | 0.60 | PMOS half | 9, 16.33 | 0/78.7/15.0, stage 5: 17 wrong | 0/100.7/0.59 | 0/100.1/0.11 | 0/101.2/0.95 | 0/100.1/0.06 | 0/101.6/0.66 | 0/100.1/0.04 | 0/101.5/0.42 | 0.85 / 4.22 |
| 3, regridded, chosen | 2 x 0.75 | 0.60 | 0.60 | PMOS half | 9, 16.33 | 0/99.1/0.20 | 0/100.8/0.69 | 0/100.1/0.12 | 0/101.5/0.88 | 0/100.1/0.08 | 0/101.9/0.81 | 0/100.1/0.05 | 0/101.9/0.51 | 0.87 / 5.28 |
| 5 | 2 x 0.66 | 0.66 | 0.60 | PMOS half | 9, 16.33 | 0/92.9/1.49, stage 5: 17 wrong | 0/100.6/0.57 | 0/100.1/0.10 | 0/101.3/0.86 | 0/100.1/0.06 | 0/101.8/0.65 | 0/100.1/0.04 | 0/101.7/0.41 | 0.89 / 4.65 |

| IPFAL attempt | evaluation | latch PMOS | latch NMOS | crossovers | sites, area | ss -40 fo1 | ss -40 fo10 | ss 27 fo1 | ss 27 fo10 | ss 125 fo1 | ss 125 fo10 | tt 27 fo1 | tt 27 fo10 | energy fo1 / fo10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as landed | 0.60 | 0.30 | 0.30 | both halves | 6, 10.89 | 15/0.07/100.1 | 15/0.90/101.1 | 17/0.05/100.1 | 17/0.75/100.9 | 0/100.0/0.13 | 0/100.4/1.82 | 0/100.0/0.09 | 0/100.2/1.02 | 0.82 / 2.09 |
| 1 | 2 x 1.20 | 0.60 | 0.30 | both halves | 9, 16.33 | 0/68.2/30.0 | 0/97.8/3.61 | 0/100.1/0.25 | 0/100.8/2.36 | 0/100.2/0.20 | 0/101.6/2.04 | 0/100.1/0.15 | 0/101.7/1.45 | 0.94 / 6.25 |
| 2 | 2 x 1.20 | 0.60 | 0.36 | both halves | 9, 16.33 | 0/72.3/27.2 | 0/100.5/2.77 | 0/100.1/0.27 | 0/101.1/2.12 | 0/100.1/0.20 | 0/101.7/2.02 | 0/100.1/0.15 | 0/101.4/1.46 | 0.93 / 5.81 |
| 3 | 2 x 1.20 | 0.60 | 0.60 | PMOS half | 9, 16.33 | 0/99.8/2.08 | 0/100.6/1.79 | 0/100.1/0.34 | 0/100.7/2.06 | 0/100.1/0.21 | 0/101.0/2.05 | 0/100.1/0.15 | 0/100.9/1.47 | 0.83 / 4.60 |
| 4 | 2 x 0.90 | 0.60 | 0.90 | PMOS half | 9, 16.33 | 0/78.3/30.8, stage 5: 17 wrong | 0/100.3/1.48 | 0/100.0/0.40 | 0/100.3/2.61 | 0/100.0/0.16 | 0/100.5/1.69 | 0/100.0/0.12 | 0/100.4/1.20 | 0.90 / 3.01 |
| 3, regridded, chosen | 2 x 1.20 | 0.60 | 0.60 | PMOS half | 9, 16.33 | 0/99.8/2.42 | 0/100.6/1.79 | 0/100.0/0.34 | 0/100.7/2.07 | 0/100.1/0.20 | 0/101.0/2.05 | 0/100.1/0.15 | 0/100.9/1.47 | 0.84 / 4.59 |
| 5 | 2 x 1.05 | 0.60 | 0.90 | PMOS half | 9, 16.33 | 0/99.2/7.70, stage 5: 3 wrong | 0/100.3/1.66 | 0/100.0/0.41 | 0/100.4/2.59 | 0/100.0/0.19 | 0/100.5/1.90 | 0/100.0/0.13 | 0/100.5/1.35 | 0.91 / 3.46 |

The rows "as landed" are the chain bench's own run on the first cells
(doc/chain.md). Attempts 1 and 2 keep stage 3's data everywhere but hold too low
at ss, -40 C, fanout 1: the latch resolves late, and the widest evaluation
device that fits (attempt 2) does not make up for a latch NMOS of 0.30.
Attempt 3 doubles that latch NMOS and passes every row. Attempt 4 tries the
smaller evaluation devices that would cut the load of fanout 10, with the same
or a wider latch, and falls back below 80 % at ss, -40 C, fanout 1. Attempt 5
lies between them, with the latch as wide as the rule of the strip of four
allows in PFAL and a wider latch NMOS in IPFAL, and passes every row of
stage 3.

Attempts 3 and 5 pass every row, which judges stage 3, and we would choose
between them by energy at tt, 27 C, at fanout 1 and 10 together. Attempt 5
spends 0.02 (PFAL) and 0.07 fJ (IPFAL) more at fanout 1 and saves 0.63 and
1.13 fJ at fanout 10. But in the same run stage 5 of its chain loses 17 (PFAL)
and 3 (IPFAL) of the 32 bits at ss, -40 C, fanout 1, so the cell does not hold
its data in a pipeline there, and it is rejected. Attempt 3 has no error in
any stage of any run, with 9.1 points of hold_high (PFAL) and 7.6 of hold_low
(IPFAL) to spare at ss, -40 C, fanout 1, and is chosen.

Against the cells as landed, the chosen cells cost little at fanout 1 (PFAL
0.87 against 0.78 fJ, IPFAL 0.84 against 0.82 fJ) and about twice as much at
fanout 10 (PFAL 5.28 against 2.39 fJ, IPFAL 4.59 against 2.09 fJ), because
each load's evaluation gates are 3.3 (PFAL) and 4 (IPFAL) times wider. In area
the fix costs three sites, from 10.89 to 16.33 um2, 3.0 times sg13g2_inv_1.

## Block outputs, wire and mismatch

The chain now judges every stage and stage 5's hold levels, has a wired form
with a capacitor on each rail of every net between stages, and runs under the
kit's mismatch (doc/chain.md). Stage 5 drives one next-phase stage whose
outputs stay open, which is how a block output is loaded under the load rule
(doc/template.md). The cells of the first redesign keep stage 3 but not
stage 5: at ss, -40 C, fanout 1 stage 5 holds at 55 % (PFAL) and 54 %
(IPFAL), and with 5 fF of wire both chains lose bits.

### What stage 5 sees

The closing stage has nothing to clear its stale output, so at ss, -40 C it
keeps its first state in every cycle. In a run of attempt 7's netlist with
stage 6 probed (ngspice on a copy of signoff's deck), Y of stage 6 evaluates
high in all 32 periods. Stage 5's stale output is then pulled down only by the
gate coupling of that stuck stage, and it starts its next evaluation at 0.30
to 0.35 V. The new output cannot rise above the evaluation device's ceiling
(0.52 V, see Cause), so the latch decides on a small difference and resolves
late, often past 10 % of the hold quarter. No bit is lost, but the hold
levels miss. Stage 4, one stage further from the open end, meets them in the
same runs: at ss, -40 C, fanout 1 IPFAL's stage 4 holds 100.0 % and 0.31 %
where its stage 5 holds 65.0 % and 39.2 %, and with 5 fF of wire PFAL's
stage 4 holds 98.4 % and 0.17 % where its stage 5 holds 63.7 % and 29.5 %
(chain runs at T/200 of the chosen cells, stage 4 read by the chain's own
hold code). Wire on the nets dilutes the coupling further. At tt, 27 C,
fanout 1 the next stage's input is 8.3 fF of the 20.1 fF on a PFAL output of
attempt 8 (41 %; 2.4 of 6.7 fF, 36 %, in the landed cell), so 5 fF of wire
cuts its share to a third.

During evaluation both outputs are lifted by their coupling to their own PWR.
In attempt 6 the layout coupled each output to PWR with 0.88 fF of wiring,
against 0.47 fF in the landed cell, because every finger puts a PWR contact
beside an output contact. In copies of attempt 6's netlist at ss, -40 C,
fanout 1, removing those two capacitors raised stage 5 from 63.1 to 97.9 %,
halving them gave 82.1 %, and removing the 0.52 fF between Y and Y_N gave
94.4 %. Extracting the generator's layout with two and with four evaluation
fingers gives about 0.15 fF of this coupling a um of evaluation width, so a
wider evaluation device brings its own share of the problem.

Copies of attempt 6's netlist with the device widths scaled, and the PWR
coupling scaled with them, show where the margin comes from. A wider latch
NMOS does harm: at 2.5 um the chain stuck from stage 1, because the latch
NMOS of the new output, gated by the stale output, overpowers the evaluation
device. The latch PMOS changed little. Only the evaluation width raised
stage 5, from 63 % at 3.0 um to 84 % at 3.84, 92 % at 4.8 and 97.5 % at
5.76 um with a 1.92 um latch NMOS. The drawn cells came out about 5 points
below these copies (attempt 7 84.2 % against 90.0 %, attempt 8 93.0 %
against 97.5 %).

Mismatch is smaller on wider devices. With the kit's 3.9 mV um (NMOS) and
2.2 mV um (PMOS), the threshold sigma of a 0.60 x 0.13 latch NMOS is 14 mV,
of 2 x 0.96 x 0.13 it is 7.8 mV, of the 1.2 um latch PMOS 5.6 mV and of the
5.76 um evaluation device 4.5 mV. A stage that decides on a few millivolts
still spreads widely, as the mismatch columns below show.

IPFAL is the mirror image with a weaker start. Its evaluation PMOS pulls the
new output down no further than floor_p above PWR (Cause), and in scaled
copies of attempt 7 no latch up to 2.5 um (NMOS) and 2.4 um (PMOS) and no
evaluation width up to 10 um brought stage 5 above 80 %.

### Attempts

Every attempt is drawn with `split_inverter` (doc/template.md, Split latch)
except the landed cell, and passes drc, abutment and lvs. Every device has
L = 0.13 um. Widths are in um, areas in um2. Holds are hold_high_pct/hold_low_pct at ss, 1.08 V, -40 C,
fanout 1, for stage 3 and for stage 5, and all-stage errors; wired columns
are the wired chain at 2 and 5 fF. The mismatch column gives mean less three
sigma of hold_high and mean plus three sigma of hold_low over seeds 1 to 10,
for stage 3 and for stage 5, and the draws that lost any bit. Energy is
energy_fj at tt, 27 C, fanout 1 and 10.

| PFAL | evaluation | latch NMOS | latch PMOS | sites, area | plain | 2 fF | 5 fF | mismatch | energy fo1 / fo10 |
|---|---|---|---|---|---|---|---|---|---|
| landed (3, regridded) | 2 x 0.75 | 0.60 | 0.60 | 9, 16.33 | 99.1/0.20, 55.1/44.0, 0 | 60.7/37.6, 0.3/100.3, 8 | 0.04/100.3, 0.00/100.4, 75 | 55.3/40.8, not read, 0 of 10 at stage 3 | 0.87 / 5.28 |
| 6 | 4 x 0.75 | 2 x 0.75 | 2 x 0.60 | 16, 29.03 | 100.1/0.19, 63.1/32.3, 0 | 97.8/0.24, 54.3/43.5, 0 | 63.3/32.6, 65.0/30.5, 0 | 99.2/0.3, -64.9/170.7, 3 of 10 | 1.64 / 9.93 |
| 7 | 4 x 0.96 | 2 x 0.96 | 2 x 0.60 | 16, 29.03 | 100.1/0.18, 84.2/3.8, 0 | 99.9/0.14, 63.4/29.4, 0 | 87.7/1.85, 53.0/43.8, 0 | 100.1/0.2, 30.8/62.9, 0 of 10 | 1.95 / 13.38 |
| 8, chosen | 6 x 0.96 | 2 x 0.96 | 2 x 0.60 | 21, 38.10 | 100.1/0.20, 93.0/0.53, 0 | 100.1/0.22, 77.4/10.4, 0 | 98.2/0.15, 63.3/30.1, 0 | 100.1/0.25, 51.7/37.3, 0 of 10 | 2.25 / 23.31 |

| IPFAL | evaluation | latch PMOS | latch NMOS | sites, area | plain | 2 fF | 5 fF | mismatch | energy fo1 / fo10 |
|---|---|---|---|---|---|---|---|---|---|
| landed (3, regridded) | 2 x 1.20 | 0.60 | 0.60 | 9, 16.33 | 99.8/2.42, 54.3/48.0, 0 | not run | 54.5/46.4, 0.63/100.1, 8 | 72.3/32.6, not read, 0 of 10 at stage 3 | 0.84 / 4.59 |
| 6 | 4 x 1.20 | 2 x 0.60 | 2 x 0.70 | 17, 30.85 | 100.0/0.36, 57.0/46.1, 0 | 99.0/6.32, 55.0/47.9, 0 | 69.6/34.9, 53.0/49.5, 0 | 99.9/2.7, 45.1/56.7, 0 of 10 | 1.53 / 8.25 |
| 7, chosen | 6 x 1.20 | 2 x 0.60 | 2 x 0.73 | 21, 38.10 | 100.0/0.51, 64.7/39.5, 0 | 100.0/1.06, 60.5/42.6, 0 | 96.6/11.7, 57.3/44.9, 0 | 100.0/0.88, 39.5/60.2, 0 of 10 | 1.70 / 13.79 |

Where the figures come from:

- Landed cells: the plain and 5 fF columns are `signoff sim` runs of
  chain_FAMILY and chain_FAMILY_wired on the landed cells at cdb8887 with
  the new figures; the 2 fF column of PFAL is ngspice on a copy of signoff's
  deck with the ten wire capacitors added; the mismatch column is the
  signoff run of the previous issue (stage 5 was not read then).
- Attempts 6 and 7 (PFAL) and 6 (IPFAL): `signoff sim signoff/ulrec.toml
  chain_FAMILY --corner slow_1p08V_125C --at temp=-40 --at fanout=1
  --samples 0` and the same for chain_FAMILY_wired with `--at
  wire=2e-15,5e-15`; the mismatch and energy columns are ngspice on copies
  of signoff's deck with the attempt's extracted netlist, mos_ss_mismatch and
  seeds 1 to 10, read by `tcl/chain_figures.tcl`.
- The chosen cells: `signoff run signoff/ulrec.toml --only spec` on the
  committed cells at the bench's step of T/400. At the present step of
  T/200 their figures move by at most 1.2 points (doc/chain.md lists
  them in full).

### Choice in the second redesign

PFAL attempt 8 passes every plain row at both corners, three temperatures
and both fanouts, stage 5 included (at T/400, 93.0 % and 0.53 % at ss, -40 C, fanout 1,
92.8 % and 0.56 % at fanout 10), and every wired row except stage 5's at ss,
-40 C (77.4 % with 2 fF, 63.3 % with 5 fF). No stage of any run or sample
loses a bit. Stage 3 meets the mismatch rows with all ten samples near
100 %, but stage 5's three-sigma rows miss, with sample 2 at 63.1 %.
Attempts 6 and 7 miss the plain stage-5 rows, and attempt 6 loses bits at
stage 5 in 3 of 10 draws.

IPFAL attempt 7 keeps every bit of every stage in every run and sample, and
meets every row but those of stage 5 at ss, -40 C (plain, wired and
mismatch) and hold_low with 5 fF (11.7 %). Attempt 6 misses the stage-3
rows with 5 fF by far (69.6 % and 34.9 %).

The rows that still miss are listed in `signoff/pending` with these three
attempts. The cost is large. Both cells take 21 sites, 38.10 um2, 7.0 times
sg13g2_inv_1 (5.44 um2) and 2.3 times the first redesign. At tt, 27 C PFAL
takes 2.25 fJ a cycle at fanout 1 and 23.3 fJ at fanout 10 (0.87 and 5.28
before), IPFAL 1.70 and 13.8 fJ (0.84 and 4.59), because every load's
evaluation gates are three times wider.

## Channel length

The second redesign bought margin with width, and width brought its own
coupling to PWR, so stage 5 still missed at ss, -40 C in a cell of 21
sites. The third redesign goes the other way. The kit's LV devices have a
strong reverse short-channel effect (Threshold against channel length), so
we give the longer channel to the device that decides the latch at the cold
slow corner and keep every other device short and narrow. Both cells are
drawn by `inverter` (doc/template.md, Stage layout): one latch finger a
device and two evaluation fingers a side, which share one PWR contact, so
each side has a single PWR contact beside its outputs.

In PFAL the deciding device is the evaluation NMOS. It lifts the new output
no higher than its own threshold below PWR, and the latch NMOS that clears
the stale output has only that level on its gate (Cause). At L = 0.22 the
evaluation NMOS has about 90 mV more headroom at ss, -40 C than at 0.13.
In IPFAL the attempts point at the latch NMOS, whose sources are on PWR.
Its gate sits on the stale output, near VDD, and it pulls the new output the
rest of the way down to PWR after the evaluation PMOS stops at floor_p above
it, which in turn gives the latch PMOS full gate drive on the stale output.
A longer latch NMOS (0.25, then 0.35) raised stage 5's hold with 5 fF of
wire at each step, a wider one (0.73 to 0.96) helped too, and a longer latch
PMOS did harm (IPFAL attempts 4, 5 and 8 below). A longer evaluation PMOS
helped little (attempt 6 against 2), in line with the trial on an edited
netlist, which lost data with the evaluation at 0.25 and the latch at 0.13.

Every attempt below is drawn, passes lvs in `signoff extract`, and was run
on its extracted netlist in a copy of the work tree at commit 8ff3229 with
the attempt's sizes in its cell file. The runs are
`signoff sim signoff/ulrec.toml chain_FAMILY chain_FAMILY_wired --corner slow_1p08V_125C --at temp=-40 --at fanout=1 --samples 0`
for the plain and wired columns, the same with `--at fanout=10` for the
fanout-10 column, `signoff sim signoff/ulrec.toml chain_FAMILY --corner slow_1p08V_125C --at temp=-40 --at fanout=1`
for the mismatch column (signoff's ten samples), and `--corner typ_1p20V_25C --at temp=27 --at fanout=1,10`
for the energy. The 500 MHz column runs the chain at typical process, -40 C,
fanout 1 with `--at freq=500e6`, plain and with `--at wire=2e-15`, and is
outside CI. The chosen cells and the passing ones (PFAL 1, 4 and 5, IPFAL 8)
also ran every row of both benches with `signoff sim signoff/ulrec.toml chain_FAMILY chain_FAMILY_wired`.
Widths and lengths are in um, holds are hold_high_pct/hold_low_pct of stage
3, then of stage 5, then all-stage errors, at ss, 1.08 V, -40 C, fanout 1.
The mismatch column gives mean less three sigma of hold_high and mean plus
three sigma of hold_low over the ten samples, for stage 3 and stage 5, and
the largest all-stage error count of any sample. Energy is energy_fj at
tt, 27 C, fanout 1 and 10. All are 9 sites (16.33 um2), and a row that
misses a limit is marked.

| PFAL | evaluation | latch NMOS | latch PMOS | plain | 2 fF | 5 fF | fanout 10 | mismatch | energy fo1 / fo10 | 500 MHz, plain; 2 fF |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2 x 0.96, 0.25 | 0.96, 0.13 | 0.60, 0.13 | 100.2/0.04, 100.2/0.05, 0 | 100.2/0.05, 100.2/0.05, 0 | 98.2/0.13, 98.2/0.14, 0 | 88.7/1.13, 0 (miss) | 100.2/0.05, 100.1/0.08, 0 | 1.26 / 12.49 | 97.9/0.41, 97.8/0.43, 0; 93.6/0.62, 93.8/0.64, 0 |
| 2 | 2 x 0.80, 0.25 | 0.80, 0.13 | 0.60, 0.13 | 100.2/0.05, 100.1/0.05, 0 | 100.2/0.05, 100.1/0.06, 0 | 93.2/0.60, 93.1/0.62, 0 | 89.9/1.31, 0 (miss) | 100.1/0.05, 100.1/0.10, 0 | 1.11 / 10.08 | not run |
| 3 | 2 x 0.96, 0.18 | 0.96, 0.13 | 0.60, 0.13 | 100.1/0.08, 100.1/0.23, 0 | 100.0/0.07, 100.1/0.07, 0 | 81.3/6.61, 86.3/2.75, 0 (miss) | 95.9/0.80, 0 | 100.1/0.17, 99.1/0.29, 0 | 1.15 / 8.98 | not run |
| 4, chosen | 2 x 0.96, 0.22 | 0.96, 0.13 | 0.60, 0.13 | 100.2/0.04, 100.1/0.08, 0 | 100.2/0.05, 100.1/0.05, 0 | 96.0/0.19, 96.3/0.20, 0 | 91.9/0.85, 0 | 100.1/0.09, 96.3/0.31, 0 | 1.21 / 10.88 | 98.1/0.39, 98.1/0.42, 0; 93.6/0.63, 93.8/0.64, 0 |
| 5 | 2 x 0.96, 0.20 | 0.96, 0.13 | 0.60, 0.13 | 100.2/0.07, 100.1/0.12, 0 | 100.2/0.05, 100.1/0.06, 0 | 91.7/0.58, 93.3/0.34, 0 | 93.9/0.74, 0 | 100.1/0.12, 96.9/0.29, 0 | 1.18 / 9.89 | 98.2/0.38, 98.1/0.41, 0; 93.3/0.65, 93.5/0.67, 0 |

| IPFAL | evaluation | latch NMOS | latch PMOS | plain | 2 fF | 5 fF | fanout 10 | mismatch | energy fo1 / fo10 | 500 MHz, plain; 2 fF |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2 x 1.20, 0.13 | 0.73, 0.25 | 0.60, 0.25 | 100.0/0.46, 100.0/1.12, 0 | 100.0/0.99, 99.8/5.06, 0 | 99.7/6.68, 96.2/19.8, 0 (miss) | 100.6/3.00, 0 | 100.0/0.58, 99.9/2.32, 0 | 0.93 / 4.87 | not run |
| 2 | 2 x 1.20, 0.13 | 0.96, 0.25 | 0.60, 0.25 | 100.0/0.48, 99.9/1.35, 0 | 100.0/1.09, 99.9/4.41, 0 | 99.9/5.20, 99.3/14.4, 0 (miss) | 100.4/3.13, 0 | 100.0/0.55, 99.9/3.75, 0 | 1.03 / 4.50 | not run |
| 3 | 2 x 1.20, 0.13 | 0.96, 0.25 | 0.60, 0.18 | 100.0/0.47, 99.9/0.92, 0 | 100.0/0.47, 99.9/1.97, 0 | 100.0/2.61, 99.6/9.67, 0 | 100.4/2.83, 0 | 100.0/0.55, 99.9/2.63, 0 | 0.92 / 4.38 | 99.8/7.57, 99.7/8.63, 0; 99.3/13.2, 99.2/14.3, 0 |
| 4 | 2 x 1.20, 0.13 | 0.96, 0.35 | 0.60, 0.25 | 100.0/0.43, 99.9/1.03, 0 | 100.0/0.93, 99.9/2.61, 0 | 99.9/3.43, 99.7/7.68, 0 | 100.5/3.26, 0 | 100.0/0.55, 99.9/2.93, 0 | 1.19 / 5.07 | 99.1/15.2, 99.0/16.7, 0; 98.3/20.2, 98.1/21.4, 0 |
| 5 | 2 x 1.20, 0.13 | 0.96, 0.25 | 0.60, 0.35 | 100.0/1.23, 99.8/5.38, 0 | 99.9/3.61, 99.6/11.7, 0 (miss) | 99.7/11.2, 97.7/23.7, 0 (miss) | 100.4/3.99, 0 | 100.0/1.74, 99.6/10.41, 0 (miss) | 1.22 / 4.70 | not run |
| 6 | 2 x 1.20, 0.18 | 0.96, 0.25 | 0.60, 0.25 | 100.0/0.44, 99.9/1.35, 0 | 100.0/1.05, 99.9/4.02, 0 | 100.0/4.62, 99.6/12.4, 0 (miss) | 100.5/3.08, 0 | 100.0/0.51, 99.8/4.91, 0 | 1.13 / 6.04 | not run |
| 7 | 2 x 1.20, 0.13 | 0.96, 0.35 | 0.60, 0.18 | 100.0/0.37, 99.9/0.84, 0 | 100.0/0.39, 99.9/1.10, 0 | 100.0/1.60, 99.8/4.33, 0 | 100.5/2.64, 0 | 100.0/0.44, 99.9/0.99, 0 | 1.06 / 4.92 | 99.4/9.56, 99.3/10.7, 0; 98.8/14.7, 98.6/15.8, 0 |
| 8, chosen | 2 x 1.20, 0.13 | 0.96, 0.35 | 0.60, 0.13 | 100.0/0.39, 99.9/0.64, 0 | 100.0/0.38, 99.9/0.63, 0 | 100.0/0.70, 99.9/2.41, 0 | 100.5/2.53, 0 | 100.0/0.47, 99.8/0.85, 0 | 0.96 / 4.82 | 99.7/4.74, 99.7/5.35, 0; 99.2/8.85, 99.1/9.58, 0 |
| 9 | 2 x 1.20, 0.13 | 0.96, 0.30 | 0.60, 0.18 | 100.0/0.42, 99.9/0.93, 0 | 100.0/0.41, 99.9/1.18, 0 | 100.0/1.74, 99.8/5.30, 0 | 100.5/2.61, 0 | 100.0/0.46, 99.9/0.98, 0 | 0.97 / 4.64 | 99.7/8.20, 99.6/9.23, 0; 99.1/13.4, 99.0/14.4, 0 |

### Choice

At ss, -40 C the two limits that bind a PFAL cell pull against each other.
Stage 3 at fanout 10 has to charge ten loads' evaluation gates through a
latch PMOS that the crossovers hold to 0.60, so a shorter or narrower
evaluation device helps it, while 5 fF of wire needs the headroom of a
longer one. PFAL attempt 1 (L = 0.25) misses fanout 10 (88.7 %), attempt 3
(L = 0.18) misses 5 fF (81.3 %), and attempt 2 shows that a narrower device
at 0.25 loses on both. Attempts 4 (L = 0.22) and 5 (L = 0.20) pass every row
of both benches. Their least margins are nearly equal (91.9 % at fanout 10
against 91.7 % with 5 fF), and so are their 500 MHz runs (93.6 and 93.3 %
with 2 fF). We chose attempt 4, which keeps its margin where a block needs
it, on routed wire, and loses only 1 fJ at fanout 10 against attempt 5.

IPFAL attempts 3, 4, 7, 8 and 9 pass every row at ss, -40 C. The typical
chain at 500 MHz, -40 C decides between them (fourth plan review, G4).
Only attempt 8 keeps hold_low under 10 % there, plain (4.7 % and 5.4 % at
stages 3 and 5) and with 2 fF (8.8 % and 9.6 %). It also has the most margin
at the cold slow corner, 2.4 % at stage 5 with 5 fF, and the least energy of
the passing attempts but one (0.96 fJ at fanout 1), so it is chosen.

Both chosen cells pass every plain, wired, stage-5 and all-stage row at both
corners, three temperatures and both fanouts in the full runs, and every
mismatch row, stage 5's included. PFAL's tight energy band, which now binds,
reads 0.88 to 1.01 at typical process. The signoff run of the landed cells
reproduces these figures (doc/chain.md, Results).

### Cost

| cell | sites, area (um2) | against sg13g2_inv_1 | energy_fj at tt, 27 C, fanout 1 / 10 | the 21-site cell |
|---|---|---|---|---|
| ulrec_pfal_inv_1 | 9, 16.33 | 3.0 | 1.21 / 10.88 | 21, 38.10, 2.25 / 23.31 |
| ulrec_ipfal_inv_1 | 9, 16.33 | 3.0 | 0.96 / 4.82 | 21, 38.10, 1.70 / 13.79 |

Against the cells of the second redesign the area falls to 0.43 times and the
energy at fanout 10 to 0.47 (PFAL) and 0.35 (IPFAL) times, because each
load's evaluation gates are a third as wide. Neither meets the
specification's stretch of twice sg13g2_inv_1 (10.89 um2). The two fingers
of each evaluation device and the strip of four set the width, and at ss,
-40 C the narrower or shorter PFAL attempts above already fail a row.

## MPFAL

MPFAL's latch NMOS sources meet at node X, which its diode holds about one
threshold above VSS. The latch NMOS that clears the stale output then has the
new output's ceiling minus the diode level between gate and source, which at
ss and -40 C is near zero (0.518 V against a diode level near vtn, 0.496 V),
half a volt short of its threshold. No width makes up for that, so the slow
corner stays out of reach for this circuit. Its complementary output holds at
the diode level, far from the specification's 10 % of the reference.

| MPFAL attempt | evaluation | latch NMOS | latch PMOS | diode | how | ss -40 fo1 | ss 27 fo1 | ss 125 fo1 | tt -40 fo1 | tt 27 fo1 | tt 27 fo10 | energy fo1 / fo10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as landed | 0.45 | 0.30 | 0.30 | 0.30 | drawn, 8 sites, 14.52 | 15/33.9/101.6 | 15/34.3/100.9 | 15/37.0/100.7 | 15/37.3/100.4 | 3/34.1/100.4 | 3/17.3/104.4 | 0.98 / 5.12 |
| 1 | 0.45 | 0.30 | 0.30 | 0.55 | drawn, 8 sites, 14.52 | 15/32.9/101.4 | 15/32.9/100.7 | 15/33.8/100.7 | 15/35.4/100.3 | 0/87.5/51.4 | 0/93.3/42.1 | 1.11 / 5.06 |
| 2 | 0.90 | 0.30 | 0.60 | 0.55 | widths of attempt 1's extracted netlist scaled | 15/36.2/101.8 | 15/38.7/100.9 | 0/95.2/48.4 | not judged | not judged | not judged | 1.23 / 6.98 |
| 3 | 1.50 | 0.60 | 0.60 | 0.55 | scaled as 2 | 15/33.0/101.8 | 15/37.5/102.3 | 0/89.2/50.4 | not judged | not judged | not judged | 1.64 / 10.53 |
| 4 | 1.50 | 0.60 | 0.60 | 2.00 | scaled as 2 | 15/29.1/101.1 | 15/34.9/101.5 | 0/88.5/48.1 | not judged | not judged | not judged | 1.55 / 9.14 |

The row "as landed" is the chain bench's own run on the first cells
(doc/chain.md). Attempt 1 comes from
`signoff sim signoff/ulrec.toml chain_mpfal --corner slow_1p08V_125C --at temp=-40,27,125 --at fanout=1`
and `--corner typ_1p20V_25C --at temp=-40,27 --at fanout=1,10`. Attempts 2 to 4
scale device widths in copies of attempt 1's run decks, so the parasitics of
a wider layout are not in them. Their tt runs were made for energy only, and
errors and holds are not given for them. Attempt 1 is kept: at tt, 27 C its
stage 3 keeps every bit where the landed cell's lost 3 of 32, in the same 8
sites, although stages 1 and 5 of that chain still lose 11 and 10.
Wider evaluation and latch devices (attempts 2 and 3) and a wider diode
(attempt 4) bring ss, 125 C to 0 errors but change nothing at -40 and 27 C.
MPFAL's rows stay in signoff/pending with these attempts named.
