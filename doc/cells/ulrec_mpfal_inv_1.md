<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit 652899a6221ed27088f97cb386d6c19853962b38 and the study at commit 652899a6221ed27088f97cb386d6c19853962b38 -->
# ulrec_mpfal_inv_1

Chain figures are from signoff's spec values of the `make test` run at commit 652899a6221ed27088f97cb386d6c19853962b38, and the energy, operating limits and mismatch yield from `make study` at commit 652899a6221ed27088f97cb386d6c19853962b38.

ulrec_mpfal_inv_1 is the dual-rail inverter of the MPFAL family, 8 sites wide, with 7 devices. It is PFAL with the latch NMOS sources joined at node X, which one diode-connected NMOS ties to VSS. The latch clamps to node X rather than VSS, so the complementary output in hold sits at the diode's level and MPFAL is a reduced-swing family. PWR idles at 0 V, and a high output is logic 1.

## Function

A stage evaluates its inputs while PWR ramps up, holds the result through the next quarter of the PWR period, returns its charge to PWR as PWR ramps down, and idles for the last quarter. The next stage, on the next phase, evaluates while this one holds, so a chain of stages is a pipeline with one stage per phase. The table gives input levels during evaluation and output levels in hold, as voltages.

| A | A_N | Y in hold | Y_N in hold |
|---|---|---|---|
| high | low | low | high |
| low | high | high | low |

While PWR idles, both outputs sit at 0 V. The Liberty describes the stage as a register clocked on "PWR" with next_state "A_N", Y = "(IQ & PWR)" and Y_N = "(IQN & PWR)" (Liberty and Verilog timing, The stage as a register).

## Pins

From lef/ulrec.lef.

| pin | direction | use | meaning |
|---|---|---|---|
| A | input | signal | data from the previous phase, true rail |
| A_N | input | signal | data from the previous phase, complementary rail |
| PWR | input | clock | this stage's power clock |
| Y | output | signal | result, true rail, valid in this stage's hold quarter |
| Y_N | output | signal | result, complementary rail |
| VDD | inout | power | supply rail on the top edge |
| VSS | inout | ground | ground rail on the bottom edge |

## Devices

From the schematic, cells/ulrec_mpfal_inv_1.spice. Widths and lengths are in um, and a width is the sum over its fingers.

| device | role | model | drain | gate | source | bulk | W (um) | L (um) | m |
|---|---|---|---|---|---|---|---|---|---|
| XP1 | latch | sg13_lv_pmos | Y | Y_N | PWR | VDD | 0.30 | 0.13 | 1 |
| XP2 | latch | sg13_lv_pmos | Y_N | Y | PWR | VDD | 0.30 | 0.13 | 1 |
| XN1 | latch | sg13_lv_nmos | Y | Y_N | X | VSS | 0.30 | 0.13 | 1 |
| XN2 | latch | sg13_lv_nmos | Y_N | Y | X | VSS | 0.30 | 0.13 | 1 |
| XN3 | evaluation | sg13_lv_nmos | PWR | A_N | Y | VSS | 0.45 | 0.13 | 1 |
| XN4 | evaluation | sg13_lv_nmos | PWR | A | Y_N | VSS | 0.45 | 0.13 | 1 |
| XN5 | diode | sg13_lv_nmos | X | X | VSS | VSS | 0.55 | 0.13 | 1 |

## Size

From lef/ulrec.lef and the kit's LEF, $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef.

| cell | class | sites | width (um) | height (um) | area (um2) |
|---|---|---|---|---|---|
| ulrec_mpfal_inv_1 | CORE | 8 | 3.84 | 3.78 | 14.52 |
| sg13g2_inv_1 | CORE | 3 | 1.44 | 3.78 | 5.44 |

ulrec_mpfal_inv_1 takes 2.67 times the area of sg13g2_inv_1, its nearest kit cell. Signoff reads the area as the bounding box with the well and rail overhang, 18.96 um2, which misses the specification's stretch limit of at most 10.89 um2.

## Chain figures

The cell runs as stage 3 of the five-stage chain bench at 100 MHz. Stages 4 and 5 are its load, with the fanout as their multiplier, and stage 5 is set up as a block output (Chain bench, Figures). The figures are signoff's, from build/signoff/ulrec/spec/values.csv, and holds are in % of the PWR amplitude. The specification's limits are errors at most 0, hold_high at least 90 % and hold_low at most 10 %. The specification has no all-stage errors, stage 5 hold_high or stage 5 hold_low rows for this cell.

| corner | temp (C) | fanout | errors | hold_high (%) | hold_low (%) | limits missed |
|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 15 | 35.4 | 100.32 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| tt, 1.20 V | -40 | 10 | 15 | 15.4 | 102.60 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| tt, 1.20 V | 27 | 1 | 0 | 87.5 | 51.40 | hold_high at least 90 %; hold_low at most 10 % |
| tt, 1.20 V | 27 | 10 | 0 | 93.3 | 42.11 | hold_low at most 10 % |
| tt, 1.20 V | 125 | 1 | 0 | 100.0 | 32.77 | hold_low at most 10 % |
| tt, 1.20 V | 125 | 10 | 0 | 100.9 | 35.58 | hold_low at most 10 % |
| ss, 1.08 V | -40 | 1 | 15 | 32.9 | 101.39 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| ss, 1.08 V | -40 | 10 | 15 | 15.1 | 106.39 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| ss, 1.08 V | 27 | 1 | 15 | 32.9 | 100.74 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| ss, 1.08 V | 27 | 10 | 15 | 13.4 | 104.30 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| ss, 1.08 V | 125 | 1 | 15 | 33.8 | 100.65 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |
| ss, 1.08 V | 125 | 10 | 15 | 16.7 | 107.98 | errors at most 0; hold_high at least 90 %; hold_low at most 10 % |

The energy ratio is what stage 3 dissipates over the estimate of Eq. (1) plus Eq. (2) plus leakage (Energy per cycle and its estimate). It is stated at typical process only. The specification's limits are the energy ratio 0.5 to 2.0 (row mpfal_energy_ratio, stretch) and 0.75 to 1.33 (row mpfal_energy_ratio_tight, stretch).

| corner | temp (C) | fanout | energy_ratio | limits missed |
|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 0.85 | none |
| tt, 1.20 V | -40 | 10 | 0.80 | none |
| tt, 1.20 V | 27 | 1 | 1.17 | none |
| tt, 1.20 V | 27 | 10 | 1.00 | none |
| tt, 1.20 V | 125 | 1 | 1.44 | the energy ratio 0.75 to 1.33 (stretch) |
| tt, 1.20 V | 125 | 10 | 1.08 | none |

## Energy against frequency

Energy is what stage 3 of the plain chain dissipates in a cycle, in fJ, from doc/studies/energy_frequency.csv. sg13g2_inv_1 is the same chain built of the kit's static inverter. A point marked "fails" lost data in some stage of its chain.

### tt, 1.20 V, fanout 1

| frequency (MHz) | MPFAL, -40 C | sg13g2_inv_1, -40 C | MPFAL, 27 C | sg13g2_inv_1, 27 C | MPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 0.688 (fails) | 2.44 | 0.609 (fails) | 2.49 | 1.34 (fails) | 4.94 |
| 3 | 0.827 (fails) | 2.42 | 0.635 (fails) | 2.45 | 0.903 (fails) | 3.27 |
| 10 | 1.05 (fails) | 2.42 | 0.754 (fails) | 2.43 | 0.708 (fails) | 2.68 |
| 30 | 0.870 (fails) | 2.42 | 0.987 (fails) | 2.43 | 0.721 (fails) | 2.53 |
| 100 | 1.00 (fails) | 2.42 | 1.12 (fails) | 2.43 | 0.966 (fails) | 2.47 |
| 300 | 1.23 (fails) | 2.41 | 1.25 (fails) | 2.44 | 1.32 (fails) | 2.46 |
| 500 | 1.30 (fails) | 2.42 | 1.35 (fails) | 2.42 | 1.63 (fails) | 2.44 |
| 1000 | 1.04 (fails) | 2.45 | 1.25 (fails) | 2.45 | 1.54 (fails) | 2.46 |

### tt, 1.20 V, fanout 10

| frequency (MHz) | MPFAL, -40 C | sg13g2_inv_1, -40 C | MPFAL, 27 C | sg13g2_inv_1, 27 C | MPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 1.83 (fails) | 13.8 | 1.53 (fails) | 14.0 | 1.81 (fails) | 16.6 |
| 3 | 2.17 (fails) | 13.8 | 1.73 (fails) | 13.9 | 1.67 (fails) | 14.9 |
| 10 | 2.82 (fails) | 13.8 | 2.23 (fails) | 13.9 | 1.85 (fails) | 14.4 |
| 30 | 3.74 (fails) | 13.8 | 3.16 (fails) | 13.9 | 2.42 (fails) | 14.2 |
| 100 | 4.49 (fails) | 13.8 | 5.07 (fails) | 13.9 | 4.15 (fails) | 14.1 |
| 300 | 6.55 (fails) | 13.8 | 6.78 (fails) | 13.9 | 6.72 (fails) | 14.1 |
| 500 | 6.43 (fails) | 13.8 | 7.10 (fails) | 13.9 | 8.58 (fails) | 14.1 |
| 1000 | 4.40 (fails) | 13.8 | 5.25 (fails) | 13.9 | 7.24 (fails) | 14.1 |

### ss, 1.08 V, fanout 1

| frequency (MHz) | MPFAL, -40 C | sg13g2_inv_1, -40 C | MPFAL, 27 C | sg13g2_inv_1, 27 C | MPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 0.592 (fails) | 1.95 | 0.724 (fails) | 1.94 | 0.607 (fails) | 2.25 |
| 3 | 0.707 (fails) | 1.95 | 0.880 (fails) | 1.94 | 0.566 (fails) | 2.04 |
| 10 | 0.841 (fails) | 1.95 | 0.688 (fails) | 1.94 | 0.691 (fails) | 1.97 |
| 30 | 0.952 (fails) | 1.95 | 0.821 (fails) | 1.94 | 0.911 (fails) | 1.95 |
| 100 | 1.12 (fails) | 1.95 | 0.987 (fails) | 1.94 | 1.03 (fails) | 1.94 |
| 300 | 0.384 (fails) | 1.96 | 0.999 (fails) | 1.95 | 1.08 (fails) | 1.93 |
| 500 | 0.385 (fails) | 1.98 | 0.399 (fails) | 1.97 | 0.993 (fails) | 1.97 |
| 1000 | 0.434 (fails) | 1.99 | 0.470 (fails) | 1.98 | 0.627 (fails) | 1.97 |

### ss, 1.08 V, fanout 10

| frequency (MHz) | MPFAL, -40 C | sg13g2_inv_1, -40 C | MPFAL, 27 C | sg13g2_inv_1, 27 C | MPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 2.04 (fails) | 10.5 | 1.92 (fails) | 10.6 | 1.40 (fails) | 11.1 |
| 3 | 2.48 (fails) | 10.5 | 2.47 (fails) | 10.6 | 1.58 (fails) | 10.9 |
| 10 | 3.22 (fails) | 10.5 | 2.53 (fails) | 10.6 | 2.17 (fails) | 10.9 |
| 30 | 4.16 (fails) | 10.5 | 3.41 (fails) | 10.6 | 3.31 (fails) | 10.8 |
| 100 | 5.25 (fails) | 10.5 | 4.94 (fails) | 10.6 | 4.98 (fails) | 10.8 |
| 300 | 2.93 (fails) | 10.5 | 4.59 (fails) | 10.6 | 5.25 (fails) | 10.8 |
| 500 | 2.70 (fails) | 10.5 | 4.05 (fails) | 10.6 | 4.22 (fails) | 10.8 |
| 1000 | 3.11 (fails) | 10.5 | 2.76 (fails) | 10.6 | 3.24 (fails) | 10.8 |

## Operating limits

The study sweeps each chain from 1 MHz to 1000 MHz and refines between the points, from doc/studies/operating_limits.csv. Frequencies are in MHz, "none" means that no frequency of the sweep qualifies and "all" that every one does. The crossover columns give the frequencies above and below which the sg13g2_inv_1 chain costs less energy a cycle at the same corner, temperature and fanout.

On the plain chain:

| corner | temp (C) | fanout | lowest | highest | first failure | failing between | sg13g2_inv_1 cheaper above | sg13g2_inv_1 cheaper below |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | none | none | 1 | none | none | none |
| tt, 1.20 V | -40 | 10 | none | none | 1 | none | none | none |
| tt, 1.20 V | 27 | 1 | none | none | 1 | none | none | none |
| tt, 1.20 V | 27 | 10 | none | none | 1 | none | none | none |
| tt, 1.20 V | 125 | 1 | none | none | 1 | none | none | none |
| tt, 1.20 V | 125 | 10 | none | none | 1 | none | none | none |
| ss, 1.08 V | -40 | 1 | none | none | 1 | none | none | none |
| ss, 1.08 V | -40 | 10 | none | none | 1 | none | none | none |
| ss, 1.08 V | 27 | 1 | none | none | 1 | none | none | none |
| ss, 1.08 V | 27 | 10 | none | none | 1 | none | none | none |
| ss, 1.08 V | 125 | 1 | none | none | 1 | none | none | none |
| ss, 1.08 V | 125 | 10 | none | none | 1 | none | none | none |

On the plain chain the cell works at no frequency of the sweep at 12 of the conditions in the table. At no condition does sg13g2_inv_1 cost less a cycle than the cell above a frequency of the sweep.

On the wired chain, with 5 fF of wire on each rail of every net between stages:

| corner | temp (C) | fanout | lowest | highest | first failure | failing between |
|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | none | none | 1 | none |
| tt, 1.20 V | -40 | 10 | none | none | 1 | none |
| tt, 1.20 V | 27 | 1 | none | none | 1 | none |
| tt, 1.20 V | 27 | 10 | none | none | 1 | none |
| tt, 1.20 V | 125 | 1 | none | none | 1 | none |
| tt, 1.20 V | 125 | 10 | none | none | 1 | none |
| ss, 1.08 V | -40 | 1 | none | none | 1 | none |
| ss, 1.08 V | -40 | 10 | none | none | 1 | none |
| ss, 1.08 V | 27 | 1 | none | none | 1 | none |
| ss, 1.08 V | 27 | 10 | none | none | 1 | none |
| ss, 1.08 V | 125 | 1 | none | none | 1 | none |
| ss, 1.08 V | 125 | 10 | none | none | 1 | none |

On the wired chain the cell works at no frequency of the sweep at 12 of the conditions in the table.

## Mismatch yield

The study runs the plain chain at 100 MHz over its own draws of the kit's local mismatch models, apart from signoff's samples, and counts the draws that keep every stage's data, from doc/studies/mismatch.csv. The worst columns give the worst level over the draws, in % of the PWR amplitude, and the worst seed is the draw with the worst hold.

| corner | temp (C) | fanout | draws | working | yield (%) | worst seed | worst hold_high | worst hold_low | worst stage 5 hold_high | worst stage 5 hold_low | worst all-stage errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 30 | 0 | 0.0 | 128 | 37.4 | 100.37 | 38.3 | 100.50 | 103 |
| tt, 1.20 V | -40 | 10 | 30 | 0 | 0.0 | 128 | 18.3 | 103.04 | 37.2 | 100.50 | 104 |
| tt, 1.20 V | 27 | 1 | 30 | 0 | 0.0 | 128 | 34.0 | 100.30 | 33.0 | 100.29 | 45 |
| tt, 1.20 V | 27 | 10 | 30 | 0 | 0.0 | 128 | 18.6 | 103.73 | 30.9 | 100.28 | 38 |
| ss, 1.08 V | -40 | 1 | 30 | 0 | 0.0 | 128 | 33.6 | 101.60 | 39.5 | 102.64 | 111 |
| ss, 1.08 V | -40 | 10 | 30 | 0 | 0.0 | 107 | 14.7 | 108.16 | 40.9 | 94.63 | 113 |
| ss, 1.08 V | 27 | 1 | 30 | 0 | 0.0 | 128 | 34.6 | 100.95 | 42.6 | 101.79 | 126 |
| ss, 1.08 V | 27 | 10 | 30 | 0 | 0.0 | 128 | 15.6 | 106.64 | 43.6 | 98.01 | 126 |

The lowest yield is 0.0 %, at 8 of the conditions in the table.

## Load rules

- Every adiabatic output (Y and Y_N) must drive at least one top device of an adiabatic cell of the next phase. A top device has its drain or source on PWR and an input pin on its gate, and in this cell A and A_N are top pins. After recovery the output that was high keeps about |Vtp|, and what pulls it down is the next stage's evaluation gate, coupled to a power clock that ramps down a quarter later. A plain capacitance does not do that.
- A pipeline end that must feed static logic or leave the block keeps a next-phase stage on that net as well, with the outputs of that stage left open, and the block flow refuses a netlist that breaks the rule. Such a closing stage holds late at the cold slow corner, so a block output that must meet the hold limits there needs two next-phase stages behind it (Row template, Load rule).
- The cell must hold its data with routed wire on its nets, not only in an abutted chain. The wired chain carries 5 fF on each rail of every net between stages, about the wire of a long net in a 4-bit adder.
- Wire between the two rails of a pair costs more margin than the same wire to ground, because it couples the rising output into the one the latch must keep low. At the cold slow corner a long Y and Y_N pair must not run side by side at the minimum spacing (Energy against frequency, Wire between the rails).

## Liberty

From lib/ulrec_typ_1p20V_25C.lib and lib/ulrec_slow_1p08V_125C.lib, written by tclsh tcl/characterise.tcl. Each table is read at a PWR transition of 1.5 ns, the trapezoid of 100 MHz (Liberty and Verilog timing, Grid and thresholds). The stage evaluates on the rise of PWR and recovers on its fall, and its outputs have no other arcs.

| corner | output | PWR edge | delay at 8 fF (ps) | delay at 40 fF (ps) | transition at 8 fF (ns) | transition at 40 fF (ns) |
|---|---|---|---|---|---|---|
| tt, 1.20 V | Y | rise (evaluate) | 209.0 | 620.4 | 1.638 | 1.951 |
| tt, 1.20 V | Y | fall (recover) | 251.9 | 594.5 | 1.405 | 1.266 |
| tt, 1.20 V | Y_N | rise (evaluate) | 202.6 | 612.9 | 1.626 | 1.941 |
| tt, 1.20 V | Y_N | fall (recover) | 246.1 | 591.9 | 1.411 | 1.277 |
| ss, 1.08 V | Y | rise (evaluate) | 391.7 | 1048.3 | 1.754 | 2.610 |
| ss, 1.08 V | Y | fall (recover) | 405.6 | 879.8 | 1.345 | 0.938 |
| ss, 1.08 V | Y_N | rise (evaluate) | 373.4 | 1031.8 | 1.733 | 2.568 |
| ss, 1.08 V | Y_N | fall (recover) | 398.5 | 876.0 | 1.360 | 0.963 |

Setup and hold of the data pins against the rise of PWR, in ns, for rising and falling data, at PWR and data transitions of 1.5 ns. A negative setup means that data arriving after the mid point of the edge are still taken.

| corner | pin | setup, rise | setup, fall | hold, rise | hold, fall |
|---|---|---|---|---|---|
| tt, 1.20 V | A | 0.386 | 0.571 | 0.015 | -0.005 |
| tt, 1.20 V | A_N | 0.571 | 0.386 | -0.005 | 0.015 |
| ss, 1.08 V | A | 0.335 | 0.528 | 0.043 | 0.020 |
| ss, 1.08 V | A_N | 0.528 | 0.335 | 0.020 | 0.043 |

The energy a cycle is booked on the evaluating edge of the output that evaluates, read here with 8 fF of load, and the leakage is the mean of the four data and PWR states.

| corner | A (fF) | A_N (fF) | PWR (fF) | energy, Y / Y_N (fJ) | leakage (pW) |
|---|---|---|---|---|---|
| tt, 1.20 V | 1.06 | 1.00 | 4.73 | 5.40 / 5.14 | 19.3 |
| ss, 1.08 V | 1.03 | 0.97 | 4.80 | 2.52 / 2.55 | 128.5 |
