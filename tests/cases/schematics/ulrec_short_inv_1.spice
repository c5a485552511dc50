* an evaluation device with a terminal missing
.subckt ulrec_short_inv_1 A A_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN3 PWR A_N Y sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
.ends
