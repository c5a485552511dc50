<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit 652899a6221ed27088f97cb386d6c19853962b38 and the study at commit 652899a6221ed27088f97cb386d6c19853962b38 -->
# ulrec_ipfal_inv_1

Chain figures are from signoff's spec values of the `make test` run at commit 652899a6221ed27088f97cb386d6c19853962b38, and the energy, operating limits and mismatch yield from `make study` at commit 652899a6221ed27088f97cb386d6c19853962b38.

ulrec_ipfal_inv_1 is the dual-rail inverter of the IPFAL family, 9 sites wide, with 6 devices. Its latch is a pair of cross-coupled inverters with the NMOS sources on PWR and the PMOS sources on VDD, and a PMOS evaluation device runs from PWR to each output. PWR idles at VDD, and a low output is logic 1.

## Function

A stage evaluates its inputs while PWR ramps down, holds the result through the next quarter of the PWR period, returns its charge to PWR as PWR ramps up, and idles for the last quarter. The next stage, on the next phase, evaluates while this one holds, so a chain of stages is a pipeline with one stage per phase. The table gives input levels during evaluation and output levels in hold, as voltages.

| A | A_N | Y in hold | Y_N in hold |
|---|---|---|---|
| high | low | low | high |
| low | high | high | low |

While PWR idles, both outputs sit at VDD. In IPFAL a low voltage is logic 1, so the table reads in volts and the cell still inverts in logic terms. The Liberty describes the stage as a register clocked on "!PWR" with next_state "A_N", Y = "(IQ | PWR)" and Y_N = "(IQN | PWR)" (Liberty and Verilog timing, The stage as a register).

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

The pins are named by voltage, as in the Verilog and the Liberty, because in IPFAL a low voltage is logic 1.

## Devices

From the schematic, cells/ulrec_ipfal_inv_1.spice. Widths and lengths are in um, and a width is the sum over its fingers.

| device | role | model | drain | gate | source | bulk | W (um) | L (um) | m |
|---|---|---|---|---|---|---|---|---|---|
| XN1 | latch | sg13_lv_nmos | Y | Y_N | PWR | VSS | 0.96 | 0.35 | 1 |
| XN2 | latch | sg13_lv_nmos | Y_N | Y | PWR | VSS | 0.96 | 0.35 | 1 |
| XP1 | latch | sg13_lv_pmos | Y | Y_N | VDD | VDD | 0.60 | 0.13 | 1 |
| XP2 | latch | sg13_lv_pmos | Y_N | Y | VDD | VDD | 0.60 | 0.13 | 1 |
| XP3 | evaluation | sg13_lv_pmos | PWR | A_N | Y | VDD | 2.40 (2 x 1.20) | 0.13 | 1 |
| XP4 | evaluation | sg13_lv_pmos | PWR | A | Y_N | VDD | 2.40 (2 x 1.20) | 0.13 | 1 |

## Size

From lef/ulrec.lef and the kit's LEF, $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef.

| cell | class | sites | width (um) | height (um) | area (um2) |
|---|---|---|---|---|---|
| ulrec_ipfal_inv_1 | CORE | 9 | 4.32 | 3.78 | 16.33 |
| sg13g2_inv_1 | CORE | 3 | 1.44 | 3.78 | 5.44 |

ulrec_ipfal_inv_1 takes 3.00 times the area of sg13g2_inv_1, its nearest kit cell. Signoff reads the area as the bounding box with the well and rail overhang, 21.07 um2, which misses the specification's stretch limit of at most 10.89 um2.

## Chain figures

The cell runs as stage 3 of the five-stage chain bench at 100 MHz. Stages 4 and 5 are its load, with the fanout as their multiplier, and stage 5 is set up as a block output (Chain bench, Figures). The figures are signoff's, from build/signoff/ulrec/spec/values.csv, and holds are in % of the PWR amplitude. The specification's limits are errors at most 0, hold_high at least 90 %, hold_low at most 10 %, all-stage errors at most 0, stage 5 hold_high at least 90 % and stage 5 hold_low at most 10 %.

| corner | temp (C) | fanout | errors | hold_high (%) | hold_low (%) | all-stage errors | stage 5 hold_high (%) | stage 5 hold_low (%) | limits missed |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 0 | 100.0 | 0.16 | 0 | 100.0 | 0.17 | none |
| tt, 1.20 V | -40 | 10 | 0 | 100.6 | 1.61 | 0 | 100.0 | 0.17 | none |
| tt, 1.20 V | 27 | 1 | 0 | 100.1 | 0.17 | 0 | 100.1 | 0.16 | none |
| tt, 1.20 V | 27 | 10 | 0 | 100.9 | 1.69 | 0 | 100.1 | 0.16 | none |
| tt, 1.20 V | 125 | 1 | 0 | 100.1 | 0.17 | 0 | 100.1 | 0.18 | none |
| tt, 1.20 V | 125 | 10 | 0 | 101.3 | 1.72 | 0 | 100.1 | 0.18 | none |
| ss, 1.08 V | -40 | 1 | 0 | 100.0 | 0.39 | 0 | 99.9 | 0.64 | none |
| ss, 1.08 V | -40 | 10 | 0 | 100.5 | 2.53 | 0 | 99.9 | 0.64 | none |
| ss, 1.08 V | 27 | 1 | 0 | 100.0 | 0.22 | 0 | 100.0 | 0.51 | none |
| ss, 1.08 V | 27 | 10 | 0 | 100.7 | 2.25 | 0 | 100.0 | 0.51 | none |
| ss, 1.08 V | 125 | 1 | 0 | 100.1 | 0.23 | 0 | 100.1 | 0.23 | none |
| ss, 1.08 V | 125 | 10 | 0 | 101.5 | 2.30 | 0 | 100.1 | 0.23 | none |

The energy ratio is what stage 3 dissipates over the estimate of Eq. (1) plus Eq. (2) plus leakage (Energy per cycle and its estimate). It is stated at typical process only. The specification's limits are the energy ratio 0.5 to 2.0 (row ipfal_energy_ratio) and 0.75 to 1.33 (row ipfal_energy_ratio_tight, stretch).

| corner | temp (C) | fanout | energy_ratio | limits missed |
|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 1.49 | the energy ratio 0.75 to 1.33 (stretch) |
| tt, 1.20 V | -40 | 10 | 1.11 | none |
| tt, 1.20 V | 27 | 1 | 1.51 | the energy ratio 0.75 to 1.33 (stretch) |
| tt, 1.20 V | 27 | 10 | 1.25 | none |
| tt, 1.20 V | 125 | 1 | 1.48 | the energy ratio 0.75 to 1.33 (stretch) |
| tt, 1.20 V | 125 | 10 | 1.43 | the energy ratio 0.75 to 1.33 (stretch) |

### With routed wire

The wired chain puts a capacitor from each rail of every net between two stages to VSS (Chain bench, Wired chain). Its limits are those of the plain chain.

| corner | temp (C) | fanout | wire (fF) | errors | hold_high (%) | hold_low (%) | all-stage errors | stage 5 hold_high (%) | stage 5 hold_low (%) | limits missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 2 | 0 | 100.0 | 0.15 | 0 | 100.0 | 0.16 | none |
| tt, 1.20 V | -40 | 1 | 5 | 0 | 100.0 | 0.14 | 0 | 100.0 | 0.15 | none |
| tt, 1.20 V | 27 | 1 | 2 | 0 | 100.1 | 0.16 | 0 | 100.1 | 0.16 | none |
| tt, 1.20 V | 27 | 1 | 5 | 0 | 100.1 | 0.15 | 0 | 100.1 | 0.17 | none |
| tt, 1.20 V | 125 | 1 | 2 | 0 | 100.1 | 0.17 | 0 | 100.1 | 0.18 | none |
| tt, 1.20 V | 125 | 1 | 5 | 0 | 100.1 | 0.16 | 0 | 100.1 | 0.19 | none |
| ss, 1.08 V | -40 | 1 | 2 | 0 | 100.0 | 0.38 | 0 | 99.9 | 0.63 | none |
| ss, 1.08 V | -40 | 1 | 5 | 0 | 100.0 | 0.70 | 0 | 99.9 | 2.41 | none |
| ss, 1.08 V | 27 | 1 | 2 | 0 | 100.0 | 0.20 | 0 | 100.0 | 0.49 | none |
| ss, 1.08 V | 27 | 1 | 5 | 0 | 100.0 | 0.24 | 0 | 100.0 | 0.44 | none |
| ss, 1.08 V | 125 | 1 | 2 | 0 | 100.1 | 0.22 | 0 | 100.1 | 0.25 | none |
| ss, 1.08 V | 125 | 1 | 5 | 0 | 100.1 | 0.24 | 0 | 100.1 | 0.27 | none |

### Under mismatch

These rows run the plain chain under the kit's local mismatch models. Errors are read in every sample, and hold levels as their mean less and plus three sigma, each given from least to greatest.

| figure | corner | temp (C) | fanout | samples | read as | values | limit | status |
|---|---|---|---|---|---|---|---|---|
| errors | ss, 1.08 V | -40 | 1 | 10 | every sample | 0 | at most 0 | met (stretch) |
| hold_high (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 100.0 | at least 90 | met (stretch) |
| hold_low (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 0.34 to 0.47 | at most 10 | met (stretch) |
| all-stage errors | ss, 1.08 V | -40 | 1 | 10 | every sample | 0 | at most 0 | met (stretch) |
| stage 5 hold_high (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 99.8 to 99.9 | at least 90 | met (stretch) |
| stage 5 hold_low (%) | ss, 1.08 V | -40 | 1 | 10 | mean less and plus 3 sigma | 0.57 to 0.85 | at most 10 | met (stretch) |

## Energy against frequency

Energy is what stage 3 of the plain chain dissipates in a cycle, in fJ, from doc/studies/energy_frequency.csv. sg13g2_inv_1 is the same chain built of the kit's static inverter. A point marked "fails" lost data in some stage of its chain.

### tt, 1.20 V, fanout 1

| frequency (MHz) | IPFAL, -40 C | sg13g2_inv_1, -40 C | IPFAL, 27 C | sg13g2_inv_1, 27 C | IPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 0.349 | 2.44 | 0.419 | 2.49 | 8.68 | 4.94 |
| 3 | 0.381 | 2.42 | 0.342 | 2.45 | 2.99 | 3.27 |
| 10 | 0.471 | 2.42 | 0.396 | 2.43 | 1.10 | 2.68 |
| 30 | 0.631 | 2.42 | 0.553 | 2.43 | 0.718 | 2.53 |
| 100 | 1.04 | 2.42 | 0.960 | 2.43 | 0.973 | 2.47 |
| 300 | 1.98 | 2.41 | 1.89 | 2.44 | 1.91 | 2.46 |
| 500 | 2.74 | 2.42 | 2.67 | 2.42 | 2.74 | 2.44 |
| 1000 | 3.92 (fails) | 2.45 | 4.02 (fails) | 2.45 | 4.31 (fails) | 2.46 |

### tt, 1.20 V, fanout 10

| frequency (MHz) | IPFAL, -40 C | sg13g2_inv_1, -40 C | IPFAL, 27 C | sg13g2_inv_1, 27 C | IPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 2.02 | 13.8 | 2.24 | 14.0 | 10.2 | 16.6 |
| 3 | 2.03 | 13.8 | 2.23 | 13.9 | 4.80 | 14.9 |
| 10 | 2.21 | 13.8 | 2.42 | 13.9 | 3.31 | 14.4 |
| 30 | 2.74 | 13.8 | 3.00 | 13.9 | 3.62 | 14.2 |
| 100 | 4.37 | 13.8 | 4.82 | 13.9 | 5.72 | 14.1 |
| 300 | 8.23 | 13.8 | 9.14 | 13.9 | 10.7 | 14.1 |
| 500 | 11.6 | 13.8 | 12.8 | 13.9 | 14.8 | 14.1 |
| 1000 | 18.4 (fails) | 13.8 | 19.8 (fails) | 13.9 | 22.4 (fails) | 14.1 |

### ss, 1.08 V, fanout 1

| frequency (MHz) | IPFAL, -40 C | sg13g2_inv_1, -40 C | IPFAL, 27 C | sg13g2_inv_1, 27 C | IPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 0.414 | 1.95 | 0.312 | 1.94 | 1.72 | 2.25 |
| 3 | 0.493 | 1.95 | 0.373 | 1.94 | 0.743 | 2.04 |
| 10 | 0.667 | 1.95 | 0.494 | 1.94 | 0.500 | 1.97 |
| 30 | 1.00 | 1.95 | 0.726 | 1.94 | 0.600 | 1.95 |
| 100 | 1.69 | 1.95 | 1.34 | 1.94 | 1.07 | 1.94 |
| 300 | 2.61 (fails) | 1.96 | 2.45 (fails) | 1.95 | 2.21 | 1.93 |
| 500 | 3.07 (fails) | 1.98 | 3.02 (fails) | 1.97 | 2.99 (fails) | 1.97 |
| 1000 | 3.57 (fails) | 1.99 | 4.52 (fails) | 1.98 | 4.39 (fails) | 1.97 |

### ss, 1.08 V, fanout 10

| frequency (MHz) | IPFAL, -40 C | sg13g2_inv_1, -40 C | IPFAL, 27 C | sg13g2_inv_1, 27 C | IPFAL, 125 C | sg13g2_inv_1, 125 C |
|---|---|---|---|---|---|---|
| 1 | 1.58 | 10.5 | 1.76 | 10.6 | 3.30 | 11.1 |
| 3 | 1.65 | 10.5 | 1.79 | 10.6 | 2.45 | 10.9 |
| 10 | 1.92 | 10.5 | 2.02 | 10.6 | 2.41 | 10.9 |
| 30 | 2.57 | 10.5 | 2.68 | 10.6 | 3.04 | 10.8 |
| 100 | 4.47 | 10.5 | 4.64 | 10.6 | 5.22 | 10.8 |
| 300 | 9.06 (fails) | 10.5 | 9.35 (fails) | 10.6 | 10.2 | 10.8 |
| 500 | 13.0 (fails) | 10.5 | 13.2 (fails) | 10.6 | 14.1 (fails) | 10.8 |
| 1000 | 21.2 (fails) | 10.5 | 23.0 (fails) | 10.6 | 21.9 (fails) | 10.8 |

## Operating limits

The study sweeps each chain from 1 MHz to 1000 MHz and refines between the points, from doc/studies/operating_limits.csv. Frequencies are in MHz, "none" means that no frequency of the sweep qualifies and "all" that every one does. The crossover columns give the frequencies above and below which the sg13g2_inv_1 chain costs less energy a cycle at the same corner, temperature and fanout.

On the plain chain:

| corner | temp (C) | fanout | lowest | highest | first failure | failing between | sg13g2_inv_1 cheaper above | sg13g2_inv_1 cheaper below |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 1 | 500 | 625 | none | 402.7 | none |
| tt, 1.20 V | -40 | 10 | 1 | 500 | 625 | none | 626.1 | none |
| tt, 1.20 V | 27 | 1 | 1 | 625 | 781.2 | none | 424.5 | none |
| tt, 1.20 V | 27 | 10 | 1 | 625 | 781.2 | none | 558.4 | none |
| tt, 1.20 V | 125 | 1 | 1 | 625 | 781.2 | none | 417.1 | 2.776 |
| tt, 1.20 V | 125 | 10 | 1 | 625 | 781.2 | none | 457.8 | none |
| ss, 1.08 V | -40 | 1 | 1 | 156.2 | 195.3 | none | 136 | none |
| ss, 1.08 V | -40 | 10 | 1 | 156.2 | 195.3 | none | 361.7 | none |
| ss, 1.08 V | 27 | 1 | 1 | 244.1 | 300 | none | 181.5 | none |
| ss, 1.08 V | 27 | 10 | 1 | 244.1 | 300 | none | 353.7 | none |
| ss, 1.08 V | 125 | 1 | 1 | 300 | 375 | none | 230.6 | none |
| ss, 1.08 V | 125 | 10 | 1 | 375 | 468.8 | none | 323.3 | none |

On the plain chain the lowest of its highest working frequencies is 156.2 MHz, at ss, 1.08 V, -40 C, fanout 1 and ss, 1.08 V, -40 C, fanout 10. The lowest crossover lies at 136 MHz, at ss, 1.08 V, -40 C, fanout 1, above which sg13g2_inv_1 costs less a cycle than the cell. It also costs less below 2.776 MHz at tt, 1.20 V, 125 C, fanout 1.

On the wired chain, with 5 fF of wire on each rail of every net between stages:

| corner | temp (C) | fanout | lowest | highest | first failure | failing between |
|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 1 | 375 | 468.8 | none |
| tt, 1.20 V | -40 | 10 | 1 | 500 | 625 | none |
| tt, 1.20 V | 27 | 1 | 1 | 375 | 468.8 | none |
| tt, 1.20 V | 27 | 10 | 1 | 500 | 625 | none |
| tt, 1.20 V | 125 | 1 | 1 | 500 | 625 | none |
| tt, 1.20 V | 125 | 10 | 1 | 500 | 625 | none |
| ss, 1.08 V | -40 | 1 | 1 | 100 | 125 | none |
| ss, 1.08 V | -40 | 10 | 1 | 125 | 156.2 | none |
| ss, 1.08 V | 27 | 1 | 1 | 156.2 | 195.3 | none |
| ss, 1.08 V | 27 | 10 | 1 | 244.1 | 300 | none |
| ss, 1.08 V | 125 | 1 | 1 | 244.1 | 300 | none |
| ss, 1.08 V | 125 | 10 | 1 | 300 | 375 | none |

On the wired chain the lowest of its highest working frequencies is 100 MHz, at ss, 1.08 V, -40 C, fanout 1.

## Mismatch yield

The study runs the plain chain at 100 MHz over its own draws of the kit's local mismatch models, apart from signoff's samples, and counts the draws that keep every stage's data, from doc/studies/mismatch.csv. The worst columns give the worst level over the draws, in % of the PWR amplitude, and the worst seed is the draw with the worst hold.

| corner | temp (C) | fanout | draws | working | yield (%) | worst seed | worst hold_high | worst hold_low | worst stage 5 hold_high | worst stage 5 hold_low | worst all-stage errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 1 | 30 | 30 | 100.0 | 115 | 100.0 | 0.16 | 100.0 | 0.20 | 0 |
| tt, 1.20 V | -40 | 10 | 30 | 30 | 100.0 | 103 | 100.7 | 1.71 | 100.0 | 0.18 | 0 |
| tt, 1.20 V | 27 | 1 | 30 | 30 | 100.0 | 103 | 100.1 | 0.18 | 100.1 | 0.17 | 0 |
| tt, 1.20 V | 27 | 10 | 30 | 30 | 100.0 | 103 | 100.9 | 1.80 | 100.1 | 0.16 | 0 |
| ss, 1.08 V | -40 | 1 | 30 | 30 | 100.0 | 119 | 100.0 | 0.39 | 99.9 | 0.80 | 0 |
| ss, 1.08 V | -40 | 10 | 30 | 30 | 100.0 | 103 | 100.5 | 2.68 | 99.9 | 0.70 | 0 |
| ss, 1.08 V | 27 | 1 | 30 | 30 | 100.0 | 102 | 100.0 | 0.21 | 100.0 | 0.68 | 0 |
| ss, 1.08 V | 27 | 10 | 30 | 30 | 100.0 | 103 | 100.8 | 2.39 | 100.0 | 0.58 | 0 |

The lowest yield is 100.0 %, at 8 of the conditions in the table.

## Load rules

- Every adiabatic output (Y and Y_N) must drive at least one top device of an adiabatic cell of the next phase. A top device has its drain or source on PWR and an input pin on its gate, and in this cell A and A_N are top pins. After recovery the output that was high keeps about |Vtp|, and what pulls it down is the next stage's evaluation gate, coupled to a power clock that ramps down a quarter later. A plain capacitance does not do that.
- A pipeline end that must feed static logic or leave the block keeps a next-phase stage on that net as well, with the outputs of that stage left open, and the block flow refuses a netlist that breaks the rule. Such a closing stage holds late at the cold slow corner, so a block output that must meet the hold limits there needs two next-phase stages behind it (Row template, Load rule).
- The cell must hold its data with routed wire on its nets, not only in an abutted chain. The wired chain carries 5 fF on each rail of every net between stages, about the wire of a long net in a 4-bit adder.
- Wire between the two rails of a pair costs more margin than the same wire to ground, because it couples the rising output into the one the latch must keep low. At the cold slow corner a long Y and Y_N pair must not run side by side at the minimum spacing (Energy against frequency, Wire between the rails).

## Liberty

From lib/ulrec_typ_1p20V_25C.lib and lib/ulrec_slow_1p08V_125C.lib, written by tclsh tcl/characterise.tcl. Each table is read at a PWR transition of 1.5 ns, the trapezoid of 100 MHz (Liberty and Verilog timing, Grid and thresholds). The stage evaluates on the fall of PWR and recovers on its rise, and its outputs have no other arcs.

| corner | output | PWR edge | delay at 8 fF (ps) | delay at 40 fF (ps) | transition at 8 fF (ns) | transition at 40 fF (ns) |
|---|---|---|---|---|---|---|
| tt, 1.20 V | Y | fall (evaluate) | 62.2 | 157.2 | 1.512 | 1.541 |
| tt, 1.20 V | Y | rise (recover) | 46.3 | 146.8 | 1.490 | 1.476 |
| tt, 1.20 V | Y_N | fall (evaluate) | 61.2 | 156.1 | 1.512 | 1.541 |
| tt, 1.20 V | Y_N | rise (recover) | 46.1 | 146.7 | 1.490 | 1.476 |
| ss, 1.08 V | Y | fall (evaluate) | 116.4 | 285.2 | 1.533 | 1.613 |
| ss, 1.08 V | Y | rise (recover) | 88.0 | 266.3 | 1.478 | 1.452 |
| ss, 1.08 V | Y_N | fall (evaluate) | 114.1 | 283.3 | 1.532 | 1.612 |
| ss, 1.08 V | Y_N | rise (recover) | 87.9 | 266.5 | 1.479 | 1.452 |

Setup and hold of the data pins against the fall of PWR, in ns, for rising and falling data, at PWR and data transitions of 1.5 ns. A negative setup means that data arriving after the mid point of the edge are still taken.

| corner | pin | setup, rise | setup, fall | hold, rise | hold, fall |
|---|---|---|---|---|---|
| tt, 1.20 V | A | 0.208 | 0.198 | -0.165 | -0.152 |
| tt, 1.20 V | A_N | 0.198 | 0.208 | -0.152 | -0.165 |
| ss, 1.08 V | A | 0.239 | 0.226 | -0.157 | -0.137 |
| ss, 1.08 V | A_N | 0.226 | 0.239 | -0.137 | -0.157 |

The energy a cycle is booked on the evaluating edge of the output that evaluates, read here with 8 fF of load, and the leakage is the mean of the four data and PWR states.

| corner | A (fF) | A_N (fF) | PWR (fF) | energy, Y / Y_N (fJ) | leakage (pW) |
|---|---|---|---|---|---|
| tt, 1.20 V | 2.63 | 2.63 | 13.14 | 1.71 / 1.68 | 296.1 |
| ss, 1.08 V | 2.51 | 2.51 | 13.26 | 1.95 / 1.93 | 2112.7 |
