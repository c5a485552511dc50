* IPFAL dual-rail XOR2 by voltage: the inverter's latch, and two series PMOS pairs from PWR to each output
.subckt ulrec_ipfal_xor2_1 A A_N B B_N PWR Y Y_N VDD VSS
XN1 Y Y_N PWR VSS sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1
XN2 Y_N Y PWR VSS sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1
XP1 Y Y_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XP2 Y_N Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* Y: A.B + A_N.B_N
XP3 PWR A ya VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP4 ya B Y VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XP5 PWR A_N yb VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP6 yb B_N Y VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
* Y_N: B_N.A + B.A_N
XP7 PWR B_N na VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP8 na A Y_N VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
XP9 PWR B nb VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP10 nb A_N Y_N VDD sg13_lv_pmos w=0.48u l=0.13u ng=1 m=1
.ends
