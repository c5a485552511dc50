# A shape record cut off in the middle
set shapes {name case_cell_1 width 0.96 height 3.78 ports {A {input signal}
