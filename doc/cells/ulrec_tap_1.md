<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit 652899a6221ed27088f97cb386d6c19853962b38 and the study at commit 652899a6221ed27088f97cb386d6c19853962b38 -->
# ulrec_tap_1

This sheet was written with the others from the `make test` run at commit 652899a6221ed27088f97cb386d6c19853962b38. The cell has no chain or study figures, so its tables read only the LEF, the schematic and the Liberty files.

ulrec_tap_1 ties the NWell to VDD and the substrate to VSS. It carries a substrate tie strip under the VSS rail and a well tie strip under the VDD rail, across the full width of its 3 sites. Our logic cells hold no ties, so a row needs a tap at each end and taps at most 38 um apart, because LU.a allows 20 um from any P+ active in the NWell to a tie. Our blocks place them at most 20 um apart, since the PWR via stacks of a block sit on the taps (Row template, Rows in a block). Its schematic holds no devices, because LVS takes the ties as wires. The PWR line passes through it, as through every cell of ours, so that a row of abutted cells is one PWR net.

## Pins

From lef/ulrec.lef.

| pin | direction | use | meaning |
|---|---|---|---|
| PWR | input | clock | the row's power clock, which passes through and joins no device |
| VDD | inout | power | supply rail on the top edge |
| VSS | inout | ground | ground rail on the bottom edge |

## Size

From lef/ulrec.lef and the kit's LEF, $FLOW_HOME/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef.

| cell | class | sites | width (um) | height (um) | area (um2) |
|---|---|---|---|---|---|
| ulrec_tap_1 | CORE WELLTAP | 3 | 1.44 | 3.78 | 5.44 |

There is no kit tap cell: the kit's LEF holds no macro of class CORE WELLTAP.

## Liberty

From lib/ulrec_typ_1p20V_25C.lib and lib/ulrec_slow_1p08V_125C.lib, written by tclsh tcl/characterise.tcl. A static cell of ours has no arcs. The Liberty gives its area, the leakage of one DC operating point, the capacitance of the PWR line that passes through it, and its marks for the placer.

| corner | area (um2) | leakage (pW) | PWR (fF) | marks |
|---|---|---|---|---|
| tt, 1.20 V | 5.44 | 0.0 | 0.150 | dont_use, dont_touch |
| ss, 1.08 V | 5.44 | 0.0 | 0.150 | dont_use, dont_touch |
