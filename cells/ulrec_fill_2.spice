* Filler of 2 sites: rails and the PWR line only
.subckt ulrec_fill_2 PWR VDD VSS
.ends
