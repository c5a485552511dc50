# Energy against frequency

This study answers the client's question across frequency and temperature
rather than at 100 MHz alone. Each inverter runs as stage 3 of the chain
bench (doc/chain.md) at 1, 3, 10, 30, 100, 300, 500 MHz and 1 GHz, at tt and
ss, -40, 27 and 125 C, fanout 1 and 10, on the plain chain and on the wired
chain with 5 fF on each rail of every net between stages. A chain of five
sg13g2_inv_1 runs on the same bits at the same points, and its stage 3 is
summed over its terminals with the same code (doc/chain.md, Study benches).
Every run goes through `signoff sim` on the extracted netlists, and every
figure below comes from `make study` (`tclsh tcl/study.tcl`), which also
writes every point to energy_frequency.csv and the working ranges and
crossovers to operating_limits.csv beside this page. The tables below are
from `make study JOBS=6` in a fresh clone at commit 652899a, which built the
cells, the extraction and the block and ran both studies in 32.6 min on six
cores (the parts' own times are in each table's run line). The plots of
energy against frequency go to build/study/plots and are not committed.

A point works when every stage of the chain keeps its data and stage 3 and
stage 5 meet the hold limits of the specification's rows (hold_high at least
90 %, hold_low at most 10 %). Between the last working frequency of the list
and the first failing one above it, the study adds steps of 1.25 times and
takes the highest working one. The crossover is where the cell's energy a
cycle meets the static chain's, interpolated linearly in log frequency
between the two listed frequencies around it. For example, PFAL at tt,
-40 C, fanout 1 reads 2.335 fJ against 2.415 fJ at 300 MHz (a difference of
-0.080 fJ) and 3.146 fJ against 2.417 fJ at 500 MHz (+0.729 fJ), so the
static chain costs less above 300 MHz times (5/3) to the power
0.080/0.809, 315.3 MHz. A unit test recomputes the first crossover of the
committed results this way from the committed energies.

## What the figures say

At 100 MHz and tt, 27 C the adiabatic stage costs half the static one at
fanout 1 (PFAL 1.21 fJ, IPFAL 0.96 fJ, sg13g2_inv_1 2.43 fJ) and less at
fanout 10 (10.9 fJ and 4.82 fJ against 13.9 fJ). The static chain costs
nearly the same at every frequency, while the adiabatic energy grows with
frequency above about 10 MHz, as the ramp loss of Eq. (1) of the IPFAL
paper does, and with leakage below it. So there is a frequency above which
the kit's inverter is cheaper: about 370 MHz for PFAL and 420 MHz for IPFAL
at fanout 1 (tt, 27 C), 155 MHz and 560 MHz at fanout 10. At the slow corner
the crossover falls to 70 to 190 MHz for PFAL and 136 to 360 MHz for IPFAL.
At 125 C leakage turns the curve up below 10 MHz: at 1 MHz, tt, fanout 1
PFAL takes 7.85 fJ and IPFAL 8.68 fJ a cycle against 4.94 fJ, so the static
chain is also cheaper below about 2.6 MHz (PFAL) and 2.8 MHz (IPFAL) there.

The highest working frequency depends on corner and temperature far more
than the energy does. PFAL works up to 625 to 780 MHz at tt with fanout 1,
but only to 156 MHz at ss, -40 C, and its fanout-10 limit is 195 to
245 MHz at tt and 100 MHz at ss, -40 C. IPFAL's limit hardly moves with
fanout (500 to 625 MHz at tt, 156 MHz at ss, -40 C). With 5 fF of wire the
limits fall by one or two steps. PFAL at ss, -40 C, fanout 10 with 5 fF of
wire works only to 73 MHz: at 100 MHz its stages keep their data but a
hold level misses the limit. The specification's wired rows run at
fanout 1, where PFAL holds at 100 MHz, so this combination is outside what
signoff checks and is an operating limit of the datasheet. Every working
range starts at 1 MHz, with no failing point inside it.

MPFAL works at no point, because its complementary output holds at the
diode level of node X, above the 10 % limit (signoff/pending,
mpfal_hold_low). With the hold limits left aside it keeps its data only up
to 30 MHz at tt, 27 C and not at all at ss, -40 C (table below), which is
the behaviour of its pending rows. Its energy figures are those of a chain
that does not work and are marked so.

<!-- energy tables: written by tclsh tcl/study.tcl -->

Run: `make study` at commit 652899a6221ed27088f97cb386d6c19853962b38, 6 ngspice runs at a time; the energy part took 15.7 min.

### Highest working frequency

The highest frequency at which every stage keeps its data and stages 3 and 5 meet the hold limits. A range starts above 1 MHz where the low frequencies fail; failing points inside it follow in brackets; none means no frequency of the list works.

**ulrec_pfal_inv_1**

| corner | temp (C) | plain, fanout 1 | plain, fanout 10 | wired 5 fF, fanout 1 | wired 5 fF, fanout 10 |
|---|---|---|---|---|---|
| tt | -40 | 625 MHz | 195.3 MHz | 375 MHz | 195.3 MHz |
| tt | 27 | 781.2 MHz | 244.1 MHz | 500 MHz | 195.3 MHz |
| tt | 125 | 781.2 MHz | 244.1 MHz | 500 MHz | 195.3 MHz |
| ss | -40 | 156.2 MHz | 100 MHz | 100 MHz | 73.24 MHz |
| ss | 27 | 244.1 MHz | 125 MHz | 156.2 MHz | 100 MHz |
| ss | 125 | 375 MHz | 156.2 MHz | 244.1 MHz | 125 MHz |

**ulrec_ipfal_inv_1**

| corner | temp (C) | plain, fanout 1 | plain, fanout 10 | wired 5 fF, fanout 1 | wired 5 fF, fanout 10 |
|---|---|---|---|---|---|
| tt | -40 | 500 MHz | 500 MHz | 375 MHz | 500 MHz |
| tt | 27 | 625 MHz | 625 MHz | 375 MHz | 500 MHz |
| tt | 125 | 625 MHz | 625 MHz | 500 MHz | 500 MHz |
| ss | -40 | 156.2 MHz | 156.2 MHz | 100 MHz | 125 MHz |
| ss | 27 | 244.1 MHz | 244.1 MHz | 156.2 MHz | 244.1 MHz |
| ss | 125 | 300 MHz | 375 MHz | 244.1 MHz | 300 MHz |

**ulrec_mpfal_inv_1**

| corner | temp (C) | plain, fanout 1 | plain, fanout 10 | wired 5 fF, fanout 1 | wired 5 fF, fanout 10 |
|---|---|---|---|---|---|
| tt | -40 | none | none | none | none |
| tt | 27 | none | none | none | none |
| tt | 125 | none | none | none | none |
| ss | -40 | none | none | none | none |
| ss | 27 | none | none | none | none |
| ss | 125 | none | none | none | none |

Where the hold limits are left aside, the highest frequency at which every stage of the chain still keeps its data is:

| cell | corner | temp (C) | plain, fanout 1 | plain, fanout 10 | wired 5 fF, fanout 1 | wired 5 fF, fanout 10 |
|---|---|---|---|---|---|---|
| ulrec_pfal_inv_1 | tt | -40 | 1 GHz | 1 GHz | 1 GHz | 1 GHz |
| ulrec_pfal_inv_1 | tt | 27 | 1 GHz | 1 GHz | 1 GHz | 1 GHz |
| ulrec_pfal_inv_1 | tt | 125 | 1 GHz | 1 GHz | 1 GHz | 1 GHz |
| ulrec_pfal_inv_1 | ss | -40 | 300 MHz | 300 MHz | 244.1 MHz | 100 MHz |
| ulrec_pfal_inv_1 | ss | 27 | 500 MHz | 500 MHz | 300 MHz | 300 MHz |
| ulrec_pfal_inv_1 | ss | 125 | 1 GHz | 1 GHz | 500 MHz | 500 MHz |
| ulrec_ipfal_inv_1 | tt | -40 | 1 GHz | 1 GHz | 1 GHz | 1 GHz |
| ulrec_ipfal_inv_1 | tt | 27 | 1 GHz | 1 GHz | 1 GHz | 1 GHz |
| ulrec_ipfal_inv_1 | tt | 125 | 1 GHz | 1 GHz | 1 GHz | 1 GHz |
| ulrec_ipfal_inv_1 | ss | -40 | 500 MHz | 500 MHz | 300 MHz | 300 MHz |
| ulrec_ipfal_inv_1 | ss | 27 | 500 MHz | 500 MHz | 500 MHz | 500 MHz |
| ulrec_ipfal_inv_1 | ss | 125 | 1 GHz | 1 GHz | 500 MHz | 500 MHz |
| ulrec_mpfal_inv_1 | tt | -40 | 10 MHz | 10 MHz | 10 MHz | 10 MHz |
| ulrec_mpfal_inv_1 | tt | 27 | 30 MHz | 30 MHz | 30 MHz | 30 MHz |
| ulrec_mpfal_inv_1 | tt | 125 | 100 MHz | 100 MHz | 100 MHz | 100 MHz |
| ulrec_mpfal_inv_1 | ss | -40 | none | none | none | none |
| ulrec_mpfal_inv_1 | ss | 27 | 3 MHz | 3 MHz | 3 MHz | 3 MHz |
| ulrec_mpfal_inv_1 | ss | 125 | 30 MHz | 30 MHz | 10 MHz | 10 MHz |

### Energy a cycle against frequency

Energy of stage 3 a cycle in fJ, summed over its terminals, at -40 / 27 / 125 C on the plain chain. A point marked * is one where the cell loses data or misses a hold limit.

**tt, fanout 1**

| frequency | ulrec_pfal_inv_1 | ulrec_ipfal_inv_1 | ulrec_mpfal_inv_1 | sg13g2_inv_1 |
|---|---|---|---|---|
| 1 MHz | 0.507 / 0.505 / 7.85 | 0.349 / 0.419 / 8.68 | 0.688* / 0.609* / 1.34* | 2.44 / 2.49 / 4.94 |
| 3 MHz | 0.584 / 0.496 / 2.8 | 0.381 / 0.342 / 2.99 | 0.827* / 0.635* / 0.903* | 2.42 / 2.45 / 3.27 |
| 10 MHz | 0.712 / 0.594 / 1.16 | 0.471 / 0.396 / 1.1 | 1.05* / 0.754* / 0.708* | 2.42 / 2.43 / 2.68 |
| 30 MHz | 0.907 / 0.781 / 0.856 | 0.631 / 0.553 / 0.718 | 0.87* / 0.987* / 0.721* | 2.42 / 2.43 / 2.53 |
| 100 MHz | 1.34 / 1.21 / 1.12 | 1.04 / 0.96 / 0.973 | 1* / 1.12* / 0.966* | 2.42 / 2.43 / 2.47 |
| 300 MHz | 2.33 / 2.12 / 1.95 | 1.98 / 1.89 / 1.91 | 1.23* / 1.25* / 1.32* | 2.41 / 2.44 / 2.46 |
| 500 MHz | 3.15 / 2.88 / 2.66 | 2.74 / 2.67 / 2.74 | 1.3* / 1.35* / 1.63* | 2.42 / 2.42 / 2.44 |
| 1 GHz | 4.14* / 4.07* / 3.97* | 3.92* / 4.02* / 4.31* | 1.04* / 1.25* / 1.54* | 2.45 / 2.45 / 2.46 |

**tt, fanout 10**

| frequency | ulrec_pfal_inv_1 | ulrec_ipfal_inv_1 | ulrec_mpfal_inv_1 | sg13g2_inv_1 |
|---|---|---|---|---|
| 1 MHz | 1.9 / 2.21 / 9.52 | 2.02 / 2.24 / 10.2 | 1.83* / 1.53* / 1.81* | 13.8 / 14 / 16.6 |
| 3 MHz | 2.14 / 2.33 / 4.87 | 2.03 / 2.23 / 4.8 | 2.17* / 1.73* / 1.67* | 13.8 / 13.9 / 14.9 |
| 10 MHz | 2.97 / 3.08 / 4.04 | 2.21 / 2.42 / 3.31 | 2.82* / 2.23* / 1.85* | 13.8 / 13.9 / 14.4 |
| 30 MHz | 5.12 / 5.16 / 5.6 | 2.74 / 3 / 3.62 | 3.74* / 3.16* / 2.42* | 13.8 / 13.9 / 14.2 |
| 100 MHz | 11 / 10.9 / 11.1 | 4.37 / 4.82 / 5.72 | 4.49* / 5.07* / 4.15* | 13.8 / 13.9 / 14.1 |
| 300 MHz | 18.1* / 18.5* / 19.5* | 8.23 / 9.14 / 10.7 | 6.55* / 6.78* / 6.72* | 13.8 / 13.9 / 14.1 |
| 500 MHz | 20.6* / 21.6* / 23.9* | 11.6 / 12.8 / 14.8 | 6.43* / 7.1* / 8.58* | 13.8 / 13.9 / 14.1 |
| 1 GHz | 24* / 25.4* / 28.7* | 18.4* / 19.8* / 22.4* | 4.4* / 5.25* / 7.24* | 13.8 / 13.9 / 14.1 |

**ss, fanout 1**

| frequency | ulrec_pfal_inv_1 | ulrec_ipfal_inv_1 | ulrec_mpfal_inv_1 | sg13g2_inv_1 |
|---|---|---|---|---|
| 1 MHz | 0.676 / 0.52 / 1.51 | 0.414 / 0.312 / 1.72 | 0.592* / 0.724* / 0.607* | 1.95 / 1.94 / 2.25 |
| 3 MHz | 0.78 / 0.617 / 0.806 | 0.493 / 0.373 / 0.743 | 0.707* / 0.88* / 0.566* | 1.95 / 1.94 / 2.04 |
| 10 MHz | 0.948 / 0.773 / 0.676 | 0.667 / 0.494 / 0.5 | 0.841* / 0.688* / 0.691* | 1.95 / 1.94 / 1.97 |
| 30 MHz | 1.27 / 1.02 / 0.822 | 1 / 0.726 / 0.6 | 0.952* / 0.821* / 0.911* | 1.95 / 1.94 / 1.95 |
| 100 MHz | 2.23 / 1.68 / 1.3 | 1.69 / 1.34 / 1.07 | 1.12* / 0.987* / 1.03* | 1.95 / 1.94 / 1.94 |
| 300 MHz | 3.02* / 2.88* / 2.41 | 2.61* / 2.45* / 2.21 | 0.384* / 0.999* / 1.08* | 1.96 / 1.95 / 1.93 |
| 500 MHz | 3.94* / 3.29* / 3.1* | 3.07* / 3.02* / 2.99* | 0.385* / 0.399* / 0.993* | 1.98 / 1.97 / 1.97 |
| 1 GHz | 2.72* / 3.16* / 4.1* | 3.57* / 4.52* / 4.39* | 0.434* / 0.47* / 0.627* | 1.99 / 1.98 / 1.97 |

**ss, fanout 10**

| frequency | ulrec_pfal_inv_1 | ulrec_ipfal_inv_1 | ulrec_mpfal_inv_1 | sg13g2_inv_1 |
|---|---|---|---|---|
| 1 MHz | 1.69 / 1.71 / 3.06 | 1.58 / 1.76 / 3.3 | 2.04* / 1.92* / 1.4* | 10.5 / 10.6 / 11.1 |
| 3 MHz | 2.15 / 2.05 / 2.53 | 1.65 / 1.79 / 2.45 | 2.48* / 2.47* / 1.58* | 10.5 / 10.6 / 10.9 |
| 10 MHz | 3.49 / 3.15 / 3.14 | 1.92 / 2.02 / 2.41 | 3.22* / 2.53* / 2.17* | 10.5 / 10.6 / 10.9 |
| 30 MHz | 6.59 / 5.82 / 5.37 | 2.57 / 2.68 / 3.04 | 4.16* / 3.41* / 3.31* | 10.5 / 10.6 / 10.8 |
| 100 MHz | 12 / 11.5 / 10.8 | 4.47 / 4.64 / 5.22 | 5.25* / 4.94* / 4.98* | 10.5 / 10.6 / 10.8 |
| 300 MHz | 14.3* / 14.7* / 16.1* | 9.06* / 9.35* / 10.2 | 2.93* / 4.59* / 5.25* | 10.5 / 10.6 / 10.8 |
| 500 MHz | 19.4* / 16.7* / 18.2* | 13* / 13.2* / 14.1* | 2.7* / 4.05* / 4.22* | 10.5 / 10.6 / 10.8 |
| 1 GHz | 16* / 17.5* / 21.7* | 21.2* / 23* / 21.9* | 3.11* / 2.76* / 3.24* | 10.5 / 10.6 / 10.8 |

### Crossover against sg13g2_inv_1

The frequency above which the chain of sg13g2_inv_1 costs less energy a cycle than the cell, and the one below which it does, interpolated linearly in log frequency between the two points around each crossing (all: at every frequency of the list; none: at none).

| cell | corner | temp (C) | fanout 1: static cheaper above | below | fanout 10: static cheaper above | below |
|---|---|---|---|---|---|---|
| ulrec_pfal_inv_1 | tt | -40 | 315.3 MHz | none | 155.3 MHz | none |
| ulrec_pfal_inv_1 | tt | 27 | 368.9 MHz | none | 155.3 MHz | none |
| ulrec_pfal_inv_1 | tt | 125 | 428.6 MHz | 2.569 MHz | 148.4 MHz | none |
| ulrec_pfal_inv_1 | ss | -40 | 70.57 MHz | none | 72.32 MHz | none |
| ulrec_pfal_inv_1 | ss | 27 | 127.2 MHz | none | 83.45 MHz | none |
| ulrec_pfal_inv_1 | ss | 125 | 188.1 MHz | none | 99.8 MHz | none |
| ulrec_ipfal_inv_1 | tt | -40 | 402.7 MHz | none | 626.1 MHz | none |
| ulrec_ipfal_inv_1 | tt | 27 | 424.5 MHz | none | 558.4 MHz | none |
| ulrec_ipfal_inv_1 | tt | 125 | 417.1 MHz | 2.776 MHz | 457.8 MHz | none |
| ulrec_ipfal_inv_1 | ss | -40 | 136 MHz | none | 361.7 MHz | none |
| ulrec_ipfal_inv_1 | ss | 27 | 181.5 MHz | none | 353.7 MHz | none |
| ulrec_ipfal_inv_1 | ss | 125 | 230.6 MHz | none | 323.3 MHz | none |
| ulrec_mpfal_inv_1 | tt | -40 | none | none | none | none |
| ulrec_mpfal_inv_1 | tt | 27 | none | none | none | none |
| ulrec_mpfal_inv_1 | tt | 125 | none | none | none | none |
| ulrec_mpfal_inv_1 | ss | -40 | none | none | none | none |
| ulrec_mpfal_inv_1 | ss | 27 | none | none | none | none |
| ulrec_mpfal_inv_1 | ss | 125 | none | none | none | none |
<!-- end of tables -->

## Wire between the rails

The wired chain puts all of a net's wire to VSS. To see how much of a routed
net's wire lies between its two rails instead, the study extracts the
routed showcase block with OpenRCX and the platform's rules
(`tcl/extract_block.tcl`) and reads each output pair from the SPEF. Only
three of the 15 pairs couple their rails at all, by 12 to 20 % of their wire
capacitance, because the rules give a coupling capacitance only at the
minimum spacing and count all sideways capacitance from 0.42 um on as
capacitance to ground. Pairs that run 0.64 to 0.76 um apart for 8 to 12 um
show none, so these shares understate the coupling of wider spacings. The
largest coupling between rails, 0.56 fF at mpfal_3, matches a side-by-side
run of 5.0 um on Metal3 at 0.22 um times the rules' 0.112 fF/um within 1 %
(tests/coupling.test).

Wire to VSS is not the worse case. With the 5 fF a rail split as on the
worst pair (19.6 % between the rails), PFAL at ss, -40 C, fanout 1,
100 MHz falls from 96.0 % to 79.1 % hold_high at stage 3, and IPFAL's
stage 5 hold_low rises from 2.4 % to 11.8 %. Both miss the limits, although
every stage still keeps its data. With the whole 5 fF between the rails
both chains lose most of their bits at ss, -40 C and miss the hold limits
at ss, 27 C. At tt and at 125 C the split changes little. When the true
output rises during evaluation, the coupling lifts the output that the
latch must keep at its reference, so the latch decides on a smaller
difference. The specification's wired rows therefore do not bound a routed
pair at the cold slow corner. A block must keep long Y and Y_N wires apart,
or the cells need margin for the coupling. This finding stands in
signoff/pending.

<!-- coupling tables: written by tclsh tcl/study.tcl -->

Run: `make study` at commit 652899a6221ed27088f97cb386d6c19853962b38; the coupling part took 0.7 min.

| instance | cell | Y (fF) | Y_N (fF) | between the rails (fF) | share of Y | share of Y_N |
|---|---|---|---|---|---|---|
| ipfal_1 | ulrec_ipfal_inv_1 | 2.84 | 3.07 | 0.555 | 19.6 % | 18.1 % |
| ipfal_2 | ulrec_ipfal_inv_1 | 1.24 | 0.575 | 0 | 0.0 % | 0.0 % |
| ipfal_3 | ulrec_ipfal_inv_1 | 0.624 | 0.597 | 0.0723 | 11.6 % | 12.1 % |
| ipfal_4 | ulrec_ipfal_inv_1 | 2.07 | 1.23 | 0 | 0.0 % | 0.0 % |
| ipfal_5 | ulrec_ipfal_inv_1 | 5.66 | 5.48 | 0 | 0.0 % | 0.0 % |
| mpfal_1 | ulrec_mpfal_inv_1 | 1.13 | 1.2 | 0 | 0.0 % | 0.0 % |
| mpfal_2 | ulrec_mpfal_inv_1 | 1.62 | 1.61 | 0 | 0.0 % | 0.0 % |
| mpfal_3 | ulrec_mpfal_inv_1 | 3.48 | 3.71 | 0.559 | 16.1 % | 15.1 % |
| mpfal_4 | ulrec_mpfal_inv_1 | 1.02 | 0.323 | 0 | 0.0 % | 0.0 % |
| mpfal_5 | ulrec_mpfal_inv_1 | 2.77 | 2.92 | 0 | 0.0 % | 0.0 % |
| pfal_1 | ulrec_pfal_inv_1 | 0.949 | 0.813 | 0 | 0.0 % | 0.0 % |
| pfal_2 | ulrec_pfal_inv_1 | 0.93 | 0.48 | 0 | 0.0 % | 0.0 % |
| pfal_3 | ulrec_pfal_inv_1 | 1.54 | 2.29 | 0 | 0.0 % | 0.0 % |
| pfal_4 | ulrec_pfal_inv_1 | 1.21 | 0.612 | 0 | 0.0 % | 0.0 % |
| pfal_5 | ulrec_pfal_inv_1 | 1.9 | 1.74 | 0 | 0.0 % | 0.0 % |

Stage 3 and stage 5 of the chain at fanout 1 and 100 MHz with 5 fF a rail: all to VSS (the wired chain), split as on the block's worst pair (19.6 % between the rails) and wholly between the rails. Each entry is hold_high / hold_low of stage 3, then of stage 5, in %, and the wrong holds over every stage.

| cell | corner | temp (C) | to VSS | 19.6 % between | all between |
|---|---|---|---|---|---|
| ulrec_pfal_inv_1 | tt | -40 | 100 / 0.0327, 100 / 0.0383, 0 | 100 / 0.0341, 100 / 0.0385, 0 | 100 / 0.0426, 100 / 0.0392, 0 |
| ulrec_pfal_inv_1 | tt | 27 | 100 / 0.0361, 100 / 0.0417, 0 | 100 / 0.0376, 100 / 0.042, 0 | 100 / 0.0472, 100 / 0.0433, 0 |
| ulrec_pfal_inv_1 | tt | 125 | 100 / 0.0442, 100 / 0.0514, 0 | 100 / 0.0464, 100 / 0.0519, 0 | 100 / 0.0595, 100 / 0.0544, 0 |
| ulrec_pfal_inv_1 | ss | -40 | 96 / 0.193, 96.3 / 0.198, 0 | 79.1 / 8.25, 78.5 / 8.88, 0 | 0.02 / 101, 0.0153 / 101, 75 |
| ulrec_pfal_inv_1 | ss | 27 | 100 / 0.0462, 100 / 0.0555, 0 | 100 / 0.0529, 100 / 0.0595, 0 | 70.6 / 15.9, 69.9 / 16.9, 0 |
| ulrec_pfal_inv_1 | ss | 125 | 100 / 0.0549, 100 / 0.0651, 0 | 100 / 0.0603, 100 / 0.0674, 0 | 100 / 0.0851, 100 / 0.0799, 0 |
| ulrec_ipfal_inv_1 | tt | -40 | 100 / 0.137, 100 / 0.153, 0 | 100 / 0.142, 100 / 0.153, 0 | 100 / 0.171, 100 / 0.157, 0 |
| ulrec_ipfal_inv_1 | tt | 27 | 100 / 0.147, 100 / 0.166, 0 | 100 / 0.152, 100 / 0.167, 0 | 100 / 0.192, 100 / 0.177, 0 |
| ulrec_ipfal_inv_1 | tt | 125 | 100 / 0.16, 100 / 0.187, 0 | 100 / 0.172, 100 / 0.191, 0 | 100 / 0.229, 100 / 0.212, 0 |
| ulrec_ipfal_inv_1 | ss | -40 | 100 / 0.704, 99.9 / 2.41, 0 | 99.8 / 2.37, 98.6 / 11.8, 0 | 0.0602 / 100, 0.0273 / 100, 75 |
| ulrec_ipfal_inv_1 | ss | 27 | 100 / 0.242, 100 / 0.44, 0 | 100 / 0.335, 100 / 0.436, 0 | 86.4 / 33.9, 87.9 / 32.1, 0 |
| ulrec_ipfal_inv_1 | ss | 125 | 100 / 0.236, 100 / 0.272, 0 | 100 / 0.262, 100 / 0.288, 0 | 100 / 0.57, 100 / 0.533, 0 |
<!-- end of tables -->
