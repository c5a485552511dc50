# Floorplan of the showcase block.  Rows take the phases in order from the
# bottom, columns give each chain a third of the width, and the block must
# use every cell of the library.
set block {
    rows     4
    sites    64
    margin_x 1.92
    margin_y 3.78
    columns  {pfal 0 ipfal 1 mpfal 2 tie 1}
    every_cell 1
}
