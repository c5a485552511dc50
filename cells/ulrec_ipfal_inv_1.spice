* IPFAL dual-rail inverter: latch sources on PWR and VDD, PMOS evaluation from PWR
.subckt ulrec_ipfal_inv_1 A A_N PWR Y Y_N VDD VSS
XN1 Y Y_N PWR VSS sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1
XN2 Y_N Y PWR VSS sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1
XP1 Y Y_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 Y_N Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP3 PWR A_N Y VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
XP4 PWR A Y_N VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 m=1
.ends
