set block {
    rows     4
    sites    64
    margin_x 1.92
    margin_y 3.78
    columns  {pfal 0 xor 1}
}
