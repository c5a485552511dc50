* a latch on PWR whose inputs gate only devices away from PWR
.subckt ulrec_latch_1 A A_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 Y_N Y PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN3 Y A_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
XN4 Y_N A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
.ends
