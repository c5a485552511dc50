# PFAL, IPFAL and MPFAL inverters at the slow corner

The inverters of the first release lost their data in the chain bench at ss,
1.08 V, -40 and 27 C (doc/chain.md). This note gives the cause, the redesign
of PFAL and IPFAL that keeps every chain row at both corners, three
temperatures and both fanouts, and the attempts on MPFAL, which no sizing of
its circuit brought through the slow corner.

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
