<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit 652899a6221ed27088f97cb386d6c19853962b38 and the study at commit 652899a6221ed27088f97cb386d6c19853962b38 -->
# ulrec_pfal_inv_1

Chain figures are from signoff's spec values of the `make test` run at commit 652899a6221ed27088f97cb386d6c19853962b38, and the energy, operating limits and mismatch yield from `make study` at commit 652899a6221ed27088f97cb386d6c19853962b38.

ulrec_pfal_inv_1 is the dual-rail inverter of the PFAL family, 9 sites wide, with 6 devices. Its latch is a pair of cross-coupled inverters with the PMOS sources on PWR and the NMOS sources on VSS, and an NMOS evaluation device runs from PWR to each output. PWR idles at 0 V, and a high output is logic 1.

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

From the schematic, cells/ulrec_pfal_inv_1.spice. Widths and lengths are in um, and a width is the sum over its fingers.

| device | role | model | drain | gate | source | bulk | W (um) | L (um) | m |
|---|---|---|---|---|---|---|---|---|---|
| XP1 | latch | sg13_lv_pmos | Y | Y_N | PWR | VDD | 0.60 | 0.13 | 1 |
| XP2 | latch | sg13_lv_pmos | Y_N | Y | PWR | VDD | 0.60 | 0.13 | 1 |
| XN1 | latch | sg13_lv_nmos | Y | Y_N | VSS | VSS | 0.96 | 0.13 | 1 |
| XN2 | latch | sg13_lv_nmos | Y_N | Y | VSS | VSS | 0.96 | 0.13 | 1 |
| XN3 | evaluation | sg13_lv_nmos | PWR | A_N | Y | VSS | 1.92 (2 x 0.96) | 0.22 | 1 |
| XN4 | evaluation | sg13_lv_nmos | PWR | A | Y_N | VSS | 1.92 (2 x 0.96) | 0.22 | 1 |

## Size

From lef/ulrec.lef and the kit's LEF, $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef.

| cell | class | sites | width (um) | height (um) | area (um2) |
|---|---|---|---|---|---|
| ulrec_pfal_inv_1 | CORE | 9 | 4.32 | 3.78 | 16.33 |
| sg13g2_inv_1 | CORE | 3 | 1.44 | 3.78 | 5.44 |

ulrec_pfal_inv_1 takes 3.00 times the area of sg13g2_inv_1, its nearest kit cell. Signoff reads the area as the bounding box with the well and rail overhang, 21.07 um2, which misses the specification's stretch limit of at most 10.89 um2.

## Chain figures

The cell runs as stage 3 of the five-stage chain bench at 100 MHz. Stages 4 and 5 are its load, with the fanout as their multiplier, and stage 5 is set up as a block output (Chain bench, Figures). The figures are signoff's, from build/signoff/ulrec/spec/values.csv, and holds are in % of the PWR amplitude. The specification's limits are errors at most 0, hold_high at least 90 %, hold_low at most 10 %, all-stage errors at most 0, stage 5 hold_high at least 90 % and stage 5 hold_low at most 10 %.

| corner | temp (C) | fanout | errors | hold_high (%) | hold_low (%) | all-stage errors | stage 5 hold_high (%) | stage 5 hold_low (%) | limits missed |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 0 | 100.2 | 0.04 | 0 | 100.2 | 0.08 | none |
| tt, 1.20 V | -40 | 10 | 0 | 101.9 | 0.48 | 0 | 100.2 | 0.10 | none |
| tt, 1.20 V | 27 | 1 | 0 | 100.2 | 0.04 | 0 | 100.2 | 0.08 | none |
| tt, 1.20 V | 27 | 10 | 0 | 101.7 | 0.42 | 0 | 100.2 | 0.10 | none |
| tt, 1.20 V | 125 | 1 | 0 | 100.2 | 0.05 | 0 | 100.2 | 0.07 | none |
| tt, 1.20 V | 125 | 10 | 0 | 101.6 | 0.52 | 0 | 100.2 | 0.08 | none |
| ss, 1.08 V | -40 | 1 | 0 | 100.2 | 0.04 | 0 | 100.1 | 0.08 | none |
| ss, 1.08 V | -40 | 10 | 0 | 91.9 | 0.85 | 0 | 99.7 | 0.10 | none |
| ss, 1.08 V | 27 | 1 | 0 | 100.2 | 0.05 | 0 | 100.2 | 0.05 | none |
| ss, 1.08 V | 27 | 10 | 0 | 96.2 | 0.66 | 0 | 100.2 | 0.09 | none |
| ss, 1.08 V | 125 | 1 | 0 | 100.3 | 0.06 | 0 | 100.3 | 0.06 | none |
| ss, 1.08 V | 125 | 10 | 0 | 98.3 | 0.71 | 0 | 100.3 | 0.10 | none |

The energy ratio is what stage 3 dissipates over the estimate of Eq. (1) plus Eq. (2) plus leakage (Energy per cycle and its estimate). It is stated at typical process only. The specification's limits are the energy ratio 0.5 to 2.0 (row pfal_energy_ratio) and 0.75 to 1.33 (row pfal_energy_ratio_tight).

| corner | temp (C) | fanout | energy_ratio | limits missed |
|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 0.89 | none |
| tt, 1.20 V | -40 | 10 | 0.90 | none |
| tt, 1.20 V | 27 | 1 | 0.88 | none |
| tt, 1.20 V | 27 | 10 | 0.94 | none |
| tt, 1.20 V | 125 | 1 | 0.88 | none |
| tt, 1.20 V | 125 | 10 | 1.01 | none |

### With routed wire

The wired chain puts a capacitor from each rail of every net between two stages to VSS (Chain bench, Wired chain). Its limits are those of the plain chain.

| corner | temp (C) | fanout | wire (fF) | errors | hold_high (%) | hold_low (%) | all-stage errors | stage 5 hold_high (%) | stage 5 hold_low (%) | limits missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 2 | 0 | 100.2 | 0.03 | 0 | 100.2 | 0.05 | none |
| tt, 1.20 V | -40 | 1 | 5 | 0 | 100.2 | 0.03 | 0 | 100.2 | 0.04 | none |
| tt, 1.20 V | 27 | 1 | 2 | 0 | 100.2 | 0.04 | 0 | 100.2 | 0.05 | none |
| tt, 1.20 V | 27 | 1 | 5 | 0 | 100.2 | 0.04 | 0 | 100.2 | 0.04 | none |
| tt, 1.20 V | 125 | 1 | 2 | 0 | 100.2 | 0.05 | 0 | 100.2 | 0.05 | none |
| tt, 1.20 V | 125 | 1 | 5 | 0 | 100.2 | 0.04 | 0 | 100.2 | 0.05 | none |
| ss, 1.08 V | -40 | 1 | 2 | 0 | 100.2 | 0.05 | 0 | 100.1 | 0.05 | none |
| ss, 1.08 V | -40 | 1 | 5 | 0 | 96.0 | 0.19 | 0 | 96.3 | 0.20 | none |
| ss, 1.08 V | 27 | 1 | 2 | 0 | 100.2 | 0.05 | 0 | 100.2 | 0.05 | none |
| ss, 1.08 V | 27 | 1 | 5 | 0 | 100.3 | 0.05 | 0 | 100.3 | 0.06 | none |
| ss, 1.08 V | 125 | 1 | 2 | 0 | 100.3 | 0.05 | 0 | 100.3 | 0.06 | none |
| ss, 1.08 V | 125 | 1 | 5 | 0 | 100.3 | 0.05 | 0 | 100.3 | 0.07 | none |

### Under mismatch

These rows run the plain chain under the kit's local mismatch models. Errors are read in every sample, and hold levels as their mean less and plus three sigma, each given from least to greatest.

| figure | corner | temp (C) | fanout | samples | read as | values | limit | status |
|---|---|---|---|---|---|---|---|---|
| errors | ss, 1.08 V | -40 | 1 | 10 | every sample | 0 | at most 0 | met (stretch) |
| hold_high (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 100.1 to 100.2 | at least 90 | met (stretch) |
| hold_low (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 0.02 to 0.09 | at most 10 | met (stretch) |
| all-stage errors | ss, 1.08 V | -40 | 1 | 10 | every sample | 0 | at most 0 | met (stretch) |
| stage 5 hold_high (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 96.3 to 103.3 | at least 90 | met (stretch) |
| stage 5 hold_low (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | -0.08 to 0.31 | at most 10 | met (stretch) |

## Energy against frequency

Energy is what stage 3 of the plain chain dissipates in a cycle, in fJ, from doc/studies/energy_frequency.csv. sg13g2_inv_1 is the same chain built of the kit's static inverter. A point marked "fails" lost data in some stage of its chain.

### tt, 1.20 V, fanout 1

| frequency (MHz) | PFAL, -40 C | sg13g2_inv_1, -40 C | PFAL, 27 C | sg13g2_inv_1, 27 C | PFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 0.507 | 2.44 | 0.505 | 2.49 | 7.85 | 4.94 |
| 3 | 0.584 | 2.42 | 0.496 | 2.45 | 2.80 | 3.27 |
| 10 | 0.712 | 2.42 | 0.594 | 2.43 | 1.16 | 2.68 |
| 30 | 0.907 | 2.42 | 0.781 | 2.43 | 0.856 | 2.53 |
| 100 | 1.34 | 2.42 | 1.21 | 2.43 | 1.12 | 2.47 |
| 300 | 2.33 | 2.41 | 2.12 | 2.44 | 1.95 | 2.46 |
| 500 | 3.15 | 2.42 | 2.88 | 2.42 | 2.66 | 2.44 |
| 1000 | 4.14 (fails) | 2.45 | 4.07 (fails) | 2.45 | 3.97 (fails) | 2.46 |

### tt, 1.20 V, fanout 10

| frequency (MHz) | PFAL, -40 C | sg13g2_inv_1, -40 C | PFAL, 27 C | sg13g2_inv_1, 27 C | PFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 1.90 | 13.8 | 2.21 | 14.0 | 9.52 | 16.6 |
| 3 | 2.14 | 13.8 | 2.33 | 13.9 | 4.87 | 14.9 |
| 10 | 2.97 | 13.8 | 3.08 | 13.9 | 4.04 | 14.4 |
| 30 | 5.12 | 13.8 | 5.16 | 13.9 | 5.60 | 14.2 |
| 100 | 11.0 | 13.8 | 10.9 | 13.9 | 11.1 | 14.1 |
| 300 | 18.1 (fails) | 13.8 | 18.5 (fails) | 13.9 | 19.5 (fails) | 14.1 |
| 500 | 20.6 (fails) | 13.8 | 21.6 (fails) | 13.9 | 23.9 (fails) | 14.1 |
| 1000 | 24.0 (fails) | 13.8 | 25.4 (fails) | 13.9 | 28.7 (fails) | 14.1 |

### ss, 1.08 V, fanout 1

| frequency (MHz) | PFAL, -40 C | sg13g2_inv_1, -40 C | PFAL, 27 C | sg13g2_inv_1, 27 C | PFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 0.676 | 1.95 | 0.520 | 1.94 | 1.51 | 2.25 |
| 3 | 0.780 | 1.95 | 0.617 | 1.94 | 0.806 | 2.04 |
| 10 | 0.948 | 1.95 | 0.773 | 1.94 | 0.676 | 1.97 |
| 30 | 1.27 | 1.95 | 1.02 | 1.94 | 0.822 | 1.95 |
| 100 | 2.23 | 1.95 | 1.68 | 1.94 | 1.30 | 1.94 |
| 300 | 3.02 (fails) | 1.96 | 2.88 (fails) | 1.95 | 2.41 | 1.93 |
| 500 | 3.94 (fails) | 1.98 | 3.29 (fails) | 1.97 | 3.10 (fails) | 1.97 |
| 1000 | 2.72 (fails) | 1.99 | 3.16 (fails) | 1.98 | 4.10 (fails) | 1.97 |

### ss, 1.08 V, fanout 10

| frequency (MHz) | PFAL, -40 C | sg13g2_inv_1, -40 C | PFAL, 27 C | sg13g2_inv_1, 27 C | PFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 1.69 | 10.5 | 1.71 | 10.6 | 3.06 | 11.1 |
| 3 | 2.15 | 10.5 | 2.05 | 10.6 | 2.53 | 10.9 |
| 10 | 3.49 | 10.5 | 3.15 | 10.6 | 3.14 | 10.9 |
| 30 | 6.59 | 10.5 | 5.82 | 10.6 | 5.37 | 10.8 |
| 100 | 12.0 | 10.5 | 11.5 | 10.6 | 10.8 | 10.8 |
| 300 | 14.3 (fails) | 10.5 | 14.7 (fails) | 10.6 | 16.1 (fails) | 10.8 |
| 500 | 19.4 (fails) | 10.5 | 16.7 (fails) | 10.6 | 18.2 (fails) | 10.8 |
| 1000 | 16.0 (fails) | 10.5 | 17.5 (fails) | 10.6 | 21.7 (fails) | 10.8 |

## Operating limits

The study sweeps each chain from 1 MHz to 1000 MHz and refines between the points, from doc/studies/operating_limits.csv. Frequencies are in MHz, "none" means that no frequency of the sweep qualifies and "all" that every one does. The crossover columns give the frequencies above and below which the sg13g2_inv_1 chain costs less energy a cycle at the same corner, temperature and fanout.

On the plain chain:

| corner | temp (C) | fanout | lowest | highest | first failure | failing between | sg13g2_inv_1 cheaper above | sg13g2_inv_1 cheaper below |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 1 | 625 | 781.2 | none | 315.3 | none |
| tt, 1.20 V | -40 | 10 | 1 | 195.3 | 244.1 | none | 155.3 | none |
| tt, 1.20 V | 27 | 1 | 1 | 781.2 | 976.6 | none | 368.9 | none |
| tt, 1.20 V | 27 | 10 | 1 | 244.1 | 300 | none | 155.3 | none |
| tt, 1.20 V | 125 | 1 | 1 | 781.2 | 976.6 | none | 428.6 | 2.569 |
| tt, 1.20 V | 125 | 10 | 1 | 244.1 | 300 | none | 148.4 | none |
| ss, 1.08 V | -40 | 1 | 1 | 156.2 | 195.3 | none | 70.57 | none |
| ss, 1.08 V | -40 | 10 | 1 | 100 | 125 | none | 72.32 | none |
| ss, 1.08 V | 27 | 1 | 1 | 244.1 | 300 | none | 127.2 | none |
| ss, 1.08 V | 27 | 10 | 1 | 125 | 156.2 | none | 83.45 | none |
| ss, 1.08 V | 125 | 1 | 1 | 375 | 468.8 | none | 188.1 | none |
| ss, 1.08 V | 125 | 10 | 1 | 156.2 | 195.3 | none | 99.8 | none |

On the plain chain the lowest of its highest working frequencies is 100 MHz, at ss, 1.08 V, -40 C, fanout 10. The lowest crossover lies at 70.57 MHz, at ss, 1.08 V, -40 C, fanout 1, above which sg13g2_inv_1 costs less a cycle than the cell. It also costs less below 2.569 MHz at tt, 1.20 V, 125 C, fanout 1.

On the wired chain, with 5 fF of wire on each rail of every net between stages:

| corner | temp (C) | fanout | lowest | highest | first failure | failing between |
|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 1 | 375 | 468.8 | none |
| tt, 1.20 V | -40 | 10 | 1 | 195.3 | 244.1 | none |
| tt, 1.20 V | 27 | 1 | 1 | 500 | 625 | none |
| tt, 1.20 V | 27 | 10 | 1 | 195.3 | 244.1 | none |
| tt, 1.20 V | 125 | 1 | 1 | 500 | 625 | none |
| tt, 1.20 V | 125 | 10 | 1 | 195.3 | 244.1 | none |
| ss, 1.08 V | -40 | 1 | 1 | 100 | 125 | none |
| ss, 1.08 V | -40 | 10 | 1 | 73.24 | 91.55 | none |
| ss, 1.08 V | 27 | 1 | 1 | 156.2 | 195.3 | none |
| ss, 1.08 V | 27 | 10 | 1 | 100 | 125 | none |
| ss, 1.08 V | 125 | 1 | 1 | 244.1 | 300 | none |
| ss, 1.08 V | 125 | 10 | 1 | 125 | 156.2 | none |

On the wired chain the lowest of its highest working frequencies is 73.24 MHz, at ss, 1.08 V, -40 C, fanout 10.

## Mismatch yield

The study runs the plain chain at 100 MHz over its own draws of the kit's local mismatch models, apart from signoff's samples, and counts the draws that keep every stage's data, from doc/studies/mismatch.csv. The worst columns give the worst level over the draws, in % of the PWR amplitude, and the worst seed is the draw with the worst hold.

| corner | temp (C) | fanout | draws | working | yield (%) | worst seed | worst hold_high | worst hold_low | worst stage 5 hold_high | worst stage 5 hold_low | worst all-stage errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 30 | 30 | 100.0 | 127 | 100.2 | 0.04 | 100.2 | 0.09 | 0 |
| tt, 1.20 V | -40 | 10 | 30 | 30 | 100.0 | 124 | 102.0 | 0.49 | 100.2 | 0.10 | 0 |
| tt, 1.20 V | 27 | 1 | 30 | 30 | 100.0 | 127 | 100.2 | 0.04 | 100.2 | 0.09 | 0 |
| tt, 1.20 V | 27 | 10 | 30 | 30 | 100.0 | 107 | 101.8 | 0.44 | 100.2 | 0.10 | 0 |
| ss, 1.08 V | -40 | 1 | 30 | 30 | 100.0 | 125 | 100.2 | 0.06 | 91.9 | 0.82 | 0 |
| ss, 1.08 V | -40 | 10 | 30 | 27 | 90.0 | 130 | 88.8 | 1.27 | 99.6 | 0.10 | 0 |
| ss, 1.08 V | 27 | 1 | 30 | 30 | 100.0 | 128 | 100.2 | 0.05 | 100.2 | 0.05 | 0 |
| ss, 1.08 V | 27 | 10 | 30 | 30 | 100.0 | 130 | 94.8 | 0.72 | 100.2 | 0.11 | 0 |

The lowest yield is 90.0 %, at ss, 1.08 V, -40 C, fanout 10 (27 of 30 draws).

## Load rules

- Every adiabatic output (Y and Y_N) must drive at least one top device of an adiabatic cell of the next phase. A top device has its drain or source on PWR and an input pin on its gate, and in this cell A and A_N are top pins. After recovery the output that was high keeps about |Vtp|, and what pulls it down is the next stage's evaluation gate, coupled to a power clock that ramps down a quarter later. A plain capacitance does not do that.
- A pipeline end that must feed static logic or leave the block keeps a next-phase stage on that net as well, with the outputs of that stage left open, and the block flow refuses a netlist that breaks the rule. Such a closing stage holds late at the cold slow corner, so a block output that must meet the hold limits there needs two next-phase stages behind it (Row template, Load rule).
- The cell must hold its data with routed wire on its nets, not only in an abutted chain. The wired chain carries 5 fF on each rail of every net between stages, about the wire of a long net in a 4-bit adder.
- Wire between the two rails of a pair costs more margin than the same wire to ground, because it couples the rising output into the one the latch must keep low. At the cold slow corner a long Y and Y_N pair must not run side by side at the minimum spacing (Energy against frequency, Wire between the rails).

## Liberty

From lib/ulrec_typ_1p20V_25C.lib and lib/ulrec_slow_1p08V_125C.lib, written by tclsh tcl/characterise.tcl. Each table is read at a PWR transition of 1.5 ns, the trapezoid of 100 MHz (Liberty and Verilog timing, Grid and thresholds). The stage evaluates on the rise of PWR and recovers on its fall, and its outputs have no other arcs.

| corner | output | PWR edge | delay at 8 fF (ps) | delay at 40 fF (ps) | transition at 8 fF (ns) | transition at 40 fF (ns) |
|---|---|---|---|---|---|---|
| tt, 1.20 V | Y | rise (evaluate) | 39.5 | 119.2 | 1.557 | 1.703 |
| tt, 1.20 V | Y | fall (recover) | 45.0 | 172.5 | 1.449 | 1.334 |
| tt, 1.20 V | Y_N | rise (evaluate) | 40.3 | 120.0 | 1.558 | 1.704 |
| tt, 1.20 V | Y_N | fall (recover) | 45.9 | 173.4 | 1.448 | 1.333 |
| ss, 1.08 V | Y | rise (evaluate) | 75.2 | 229.4 | 1.594 | 1.809 |
| ss, 1.08 V | Y | fall (recover) | 96.6 | 305.5 | 1.424 | 1.260 |
| ss, 1.08 V | Y_N | rise (evaluate) | 76.8 | 231.0 | 1.596 | 1.810 |
| ss, 1.08 V | Y_N | fall (recover) | 98.4 | 306.7 | 1.423 | 1.258 |

Setup and hold of the data pins against the rise of PWR, in ns, for rising and falling data, at PWR and data transitions of 1.5 ns. A negative setup means that data arriving after the mid point of the edge are still taken.

| corner | pin | setup, rise | setup, fall | hold, rise | hold, fall |
|---|---|---|---|---|---|
| tt, 1.20 V | A | -0.127 | -0.142 | 0.157 | 0.170 |
| tt, 1.20 V | A_N | -0.142 | -0.127 | 0.170 | 0.157 |
| ss, 1.08 V | A | -0.175 | -0.193 | 0.229 | 0.244 |
| ss, 1.08 V | A_N | -0.193 | -0.175 | 0.244 | 0.229 |

The energy a cycle is booked on the evaluating edge of the output that evaluates, read here with 8 fF of load, and the leakage is the mean of the four data and PWR states.

| corner | A (fF) | A_N (fF) | PWR (fF) | energy, Y / Y_N (fJ) | leakage (pW) |
|---|---|---|---|---|---|
| tt, 1.20 V | 4.40 | 4.40 | 12.21 | 2.12 / 2.06 | 254.0 |
| ss, 1.08 V | 4.12 | 4.12 | 12.11 | 2.26 / 2.22 | 1460.1 |
