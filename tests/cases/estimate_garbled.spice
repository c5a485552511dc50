* a schematic whose device parameter has no equals sign
.subckt broken A A_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w:0.6u l=0.13u
.ends
