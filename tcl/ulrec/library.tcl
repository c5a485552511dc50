# Cells of the library.  kind picks the generator and the Verilog model; a
# network cell's function and inputs are in its cell file.

namespace eval ulrec::library {
    variable cells [dict create \
        ulrec_pfal_inv_1  {kind stage family pfal function inv} \
        ulrec_ipfal_inv_1 {kind stage family ipfal function inv} \
        ulrec_mpfal_inv_1 {kind stage family mpfal function inv} \
        ulrec_pfal_xor2_1 {kind network family pfal} \
        ulrec_ipfal_xor2_1 {kind network family ipfal} \
        ulrec_tap_1       {kind tap} \
        ulrec_fill_1      {kind fill} \
        ulrec_fill_2      {kind fill} \
        ulrec_fill_4      {kind fill} \
        ulrec_tiehi_1     {kind tie level hi} \
        ulrec_tielo_1     {kind tie level lo} \
    ]
}

proc ulrec::library::names {} {
    variable cells
    return [dict keys $cells]
}

proc ulrec::library::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "library: unknown cell '$name'"
    }
    return [dict get $cells $name]
}
