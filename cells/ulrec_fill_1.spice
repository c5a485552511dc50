* Filler of 1 site: rails and the PWR line only
.subckt ulrec_fill_1 PWR VDD VSS
.ends
