# Cell boundary area against the specification's area rows.  It stands in for
# signoff's reading of those rows, which takes the bounding box with the well
# and rail overhang (signoff/pending, ulrec-stretch rows).

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set limits [file join $root signoff ulrec.limits.toml]

proc record {name width} {
    dict create name $name width $width height 3.78
}

test area-1 {a six-site cell meets a limit of 10.89 um2} -body {
    ulrec::limits::area [record case_cell_2 2.88] [file join $cases limits_case.toml]
} -result {10.8864 10.89 1}

test area-2 {the same cell is just past a limit of 10.88 um2} -body {
    ulrec::limits::area [record case_cell_1 2.88] [file join $cases limits_case.toml]
} -result {10.8864 10.88 0}

test area-3 {a row with no numeric max fails} -body {
    ulrec::limits::area [record case_cell_3 2.88] [file join $cases limits_case.toml]
} -returnCodes error -result {limits: row case_cell_3_area has no numeric max}

test area-4 {a cell with no row fails} -body {
    ulrec::limits::area [record case_cell_4 2.88] [file join $cases limits_case.toml]
} -returnCodes error -match glob -result {limits: no row case_cell_4_area in *limits_case.toml}

test area-5 {a garbled limits file fails} -body {
    ulrec::limits::area [record case_cell_1 2.88] [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {limits: unreadable line in *: max 10.88}

test area-6 {a missing limits file fails} -body {
    ulrec::limits::area [record case_cell_1 2.88] [file join $cases no_such.toml]
} -returnCodes error -match glob -result {limits: no file *no_such.toml}

test area-pfal {ulrec_pfal_inv_1 within twice sg13g2_inv_1} -body {
    lindex [ulrec::limits::area [built ulrec_pfal_inv_1] $limits] 2
} -result 1

test area-ipfal {ulrec_ipfal_inv_1 within twice sg13g2_inv_1} -body {
    lindex [ulrec::limits::area [built ulrec_ipfal_inv_1] $limits] 2
} -result 1

test area-mpfal {ulrec_mpfal_inv_1 within twice sg13g2_inv_1} -body {
    lindex [ulrec::limits::area [built ulrec_mpfal_inv_1] $limits] 2
} -result 1
