* Filler of 4 sites: rails and the PWR line only
.subckt ulrec_fill_4 PWR VDD VSS
.ends
