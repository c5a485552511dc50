* PFAL inverter with its ports and an evaluation device continued on + lines
.subckt ulrec_split_inv_1 A A_N PWR
+ Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 Y_N Y PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 Y Y_N VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN2 Y_N Y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XN3 PWR A_N Y VSS sg13_lv_nmos
+ w=1.5u l=0.13u ng=2 m=1
XN4 Y_N A PWR VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
.ends
