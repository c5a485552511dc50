* Tie to VSS: a diode-connected PMOS holds the gate of the output NMOS high
.subckt ulrec_tielo_1 L_LO PWR VDD VSS
XP1 G G VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN1 L_LO G VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
