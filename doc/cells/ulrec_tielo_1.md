<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit 652899a6221ed27088f97cb386d6c19853962b38 and the study at commit 652899a6221ed27088f97cb386d6c19853962b38 -->
# ulrec_tielo_1

This sheet was written with the others from the `make test` run at commit 652899a6221ed27088f97cb386d6c19853962b38. The cell has no chain or study figures, so its tables read only the LEF, the schematic and the Liberty files.

ulrec_tielo_1 drives a constant low level into a static input that must not float, or into a block output. Its output pin L_LO reaches the drain of one device and never a gate, so a spike on the net that it drives cannot break a gate oxide. A diode-connected PMOS holds node G near VDD, and G turns on the output NMOS that pulls L_LO to VSS. The tie is not adiabatic, so its output is free of the load rule (Row template, Load rule). The PWR line passes through it, as through every cell of ours, so that a row of abutted cells is one PWR net.

## Pins

From lef/ulrec.lef.

| pin | direction | use | meaning |
|---|---|---|---|
| L_LO | output | signal | constant low level |
| PWR | input | clock | the row's power clock, which passes through and joins no device |
| VDD | inout | power | supply rail on the top edge |
| VSS | inout | ground | ground rail on the bottom edge |

## Devices

From the schematic, cells/ulrec_tielo_1.spice. Widths and lengths are in um, and a width is the sum over its fingers.

| device | role | model | drain | gate | source | bulk | W (um) | L (um) | m |
|---|---|---|---|---|---|---|---|---|---|
| XP1 | diode | sg13_lv_pmos | G | G | VDD | VDD | 0.30 | 0.13 | 1 |
| XN1 | output | sg13_lv_nmos | L_LO | G | VSS | VSS | 0.80 | 0.13 | 1 |

## Size

From lef/ulrec.lef and the kit's LEF, $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef.

| cell | class | sites | width (um) | height (um) | area (um2) |
|---|---|---|---|---|---|
| ulrec_tielo_1 | CORE | 3 | 1.44 | 3.78 | 5.44 |
| sg13g2_tielo | CORE | 4 | 1.92 | 3.78 | 7.26 |

ulrec_tielo_1 takes 0.75 times the area of sg13g2_tielo, its nearest kit cell.

## Liberty

From lib/ulrec_typ_1p20V_25C.lib and lib/ulrec_slow_1p08V_125C.lib, written by tclsh tcl/characterise.tcl. A static cell of ours has no arcs. The Liberty gives its area, the leakage of one DC operating point, the capacitance of the PWR line that passes through it, and its marks for the placer.

| corner | area (um2) | leakage (pW) | PWR (fF) | marks | output |
|---|---|---|---|---|---|
| tt, 1.20 V | 5.44 | 19.1 | 0.208 | none | L_LO = "0", open_source |
| ss, 1.08 V | 5.44 | 4.3 | 0.208 | none | L_LO = "0", open_source |
