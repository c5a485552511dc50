kind = "cells"

[[corner]]
name = "typ"

[[spec]]
name = "case_cell_1_area"
figure = "case_cell_1.area_um2"
max = 10.88
unit = "um2"

[[spec]]
name = "case_cell_2_area"
figure = "case_cell_2.area_um2"
max = 10.89

[[spec]]
name = "case_cell_3_area"
figure = "case_cell_3.area_um2"
max = ten
