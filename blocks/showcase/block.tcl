# Floorplan of the showcase block.  Rows take the phases in order from the
# bottom, columns give each chain and each XOR2 path a fifth of the width,
# and the block must use every cell of the library.
set block {
    rows     4
    sites    84
    margin_x 1.92
    margin_y 3.78
    columns  {pfal 0 xor 1 ipfal 2 ixor 3 mpfal 4 tie 2}
    every_cell 1
}
