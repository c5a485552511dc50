* Tie cell: ntap1 to VDD, ptap1 to VSS; PWR passes through
.subckt ulrec_tap_1 PWR VDD VSS
.ends
