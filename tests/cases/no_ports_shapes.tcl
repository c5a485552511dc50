# A shape record without its ports
set shapes {name case_cell_1 width 0.96 height 3.78 shapes {{Metal1 A 0 0 1 1}}}
