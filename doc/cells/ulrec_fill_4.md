<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit 652899a6221ed27088f97cb386d6c19853962b38 and the study at commit 652899a6221ed27088f97cb386d6c19853962b38 -->
# ulrec_fill_4

This sheet was written with the others from the `make test` run at commit 652899a6221ed27088f97cb386d6c19853962b38. The cell has no chain or study figures, so its tables read only the LEF, the schematic and the Liberty files.

ulrec_fill_4 is a filler of 4 sites. It holds the rails, the NWell and the PWR line and nothing else, so that a gap in one of our rows keeps its PWR net whole. Kit cells have no PWR line, so gaps in our rows take our fill cells, never the platform's. Its schematic holds no devices. The PWR line passes through it, as through every cell of ours, so that a row of abutted cells is one PWR net.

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
| ulrec_fill_4 | CORE SPACER | 4 | 1.92 | 3.78 | 7.26 |
| sg13g2_fill_4 | CORE SPACER | 4 | 1.92 | 3.78 | 7.26 |

ulrec_fill_4 takes 1.00 times the area of sg13g2_fill_4, its nearest kit cell.

## Liberty

From lib/ulrec_typ_1p20V_25C.lib and lib/ulrec_slow_1p08V_125C.lib, written by tclsh tcl/characterise.tcl. A static cell of ours has no arcs. The Liberty gives its area, the leakage of one DC operating point, the capacitance of the PWR line that passes through it, and its marks for the placer.

| corner | area (um2) | leakage (pW) | PWR (fF) | marks |
|---|---|---|---|---|
| tt, 1.20 V | 7.26 | 0.0 | 0.175 | dont_use, dont_touch, is_filler_cell |
| ss, 1.08 V | 7.26 | 0.0 | 0.175 | dont_use, dont_touch, is_filler_cell |
