* PFAL XOR2 with A and A_N on top of all four stacks, so that B and B_N gate no top device
.subckt ulrec_topa_xor2_1 A A_N B B_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 Y_N Y PWR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN1 Y Y_N VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN2 Y_N Y VSS VSS sg13_lv_nmos w=0.96u l=0.13u ng=1 m=1
XN3 PWR A ya VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN4 ya B_N Y VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN5 PWR A_N yb VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN6 yb B Y VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN7 PWR A na VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN8 na B Y_N VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN9 PWR A_N nb VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN10 nb B_N Y_N VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
.ends
