* PFAL dual-rail XOR2: cross-coupled latch, and two series NMOS pairs from PWR to each output
.subckt ulrec_pfal_xor2_1 A A_N B B_N PWR Y Y_N VDD VSS
XP1 Y Y_N PWR VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XP2 Y_N Y PWR VDD sg13_lv_pmos w=0.6u l=0.18u ng=1 m=1
XN1 Y Y_N VSS VSS sg13_lv_nmos w=0.96u l=0.25u ng=1 m=1
XN2 Y_N Y VSS VSS sg13_lv_nmos w=0.96u l=0.25u ng=1 m=1
* Y: A.B_N + A_N.B
XN3 PWR A ya VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN4 ya B_N Y VSS sg13_lv_nmos w=0.48u l=0.22u ng=1 m=1
XN5 PWR A_N yb VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN6 yb B Y VSS sg13_lv_nmos w=0.48u l=0.22u ng=1 m=1
* Y_N: B.A + B_N.A_N
XN7 PWR B na VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN8 na A Y_N VSS sg13_lv_nmos w=0.48u l=0.22u ng=1 m=1
XN9 PWR B_N nb VSS sg13_lv_nmos w=0.96u l=0.22u ng=1 m=1
XN10 nb A_N Y_N VSS sg13_lv_nmos w=0.48u l=0.22u ng=1 m=1
.ends
