* PFAL dual-rail inverter: latch sources on PWR and VSS, NMOS evaluation from PWR
.subckt ulrec_pfal_inv_1 A A_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 Y_N Y PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 Y Y_N VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN2 Y_N Y VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN3 PWR A_N Y VSS sg13_lv_nmos w=1.92u l=0.22u ng=2 m=1
XN4 PWR A Y_N VSS sg13_lv_nmos w=1.92u l=0.22u ng=2 m=1
.ends
