* Tie to VDD: a diode-connected NMOS holds the gate of the output PMOS low
.subckt ulrec_tiehi_1 L_HI PWR VDD VSS
XN1 G G VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 L_HI G VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ends
