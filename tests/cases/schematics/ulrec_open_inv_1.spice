* a subcircuit with no .ends
.subckt ulrec_open_inv_1 A A_N PWR Y Y_N VDD VSS
XN3 PWR A_N Y VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
XN4 PWR A Y_N VSS sg13_lv_nmos w=1.5u l=0.13u ng=2 m=1
