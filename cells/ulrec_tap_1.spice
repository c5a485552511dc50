* Tie cell: a well tie to VDD and a substrate tie to VSS, which LVS takes as wires; PWR passes through
.subckt ulrec_tap_1 PWR VDD VSS
.ends
