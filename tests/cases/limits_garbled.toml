[[spec]]
name = "case_cell_1_area"
max 10.88
