* MPFAL dual-rail inverter: as PFAL, with the latch NMOS sources at X and a diode from X to VSS
.subckt ulrec_mpfal_inv_1 A A_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XP2 Y_N Y PWR VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN1 Y Y_N X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN2 Y_N Y X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XN3 PWR A_N Y VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XN4 PWR A Y_N VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XN5 X X VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
.ends
