# The threshold bench at tt, 1.2 V, 27 C, through signoff sim: each level
# against the arithmetic that doc/cells/inverters.md builds on it

set figures [lindex [simulate threshold --corner typ_1p20V_25C --at temp=27] 0 3]

test threshold-1 {the bench prints all four levels} -body {
    lsort [dict keys $figures]
} -result {ceiling_n floor_p vtn vtp}

# A follower's source sits a threshold from its gate, and the body effect
# makes that threshold larger than the one with source on the rail
test threshold-2 {the NMOS follower stops short of vdd - vtn, by less than 0.25 V} -body {
    set gap [expr {1.2 - [dict get $figures vtn] - [dict get $figures ceiling_n]}]
    expr {$gap > 0 && $gap < 0.25}
} -result 1

test threshold-3 {the PMOS follower stops above vtp, by less than 0.25 V} -body {
    set gap [expr {[dict get $figures floor_p] - [dict get $figures vtp]}]
    expr {$gap > 0 && $gap < 0.25}
} -result 1

test threshold-4 {both thresholds lie between 0.2 and 0.6 V} -body {
    list [expr {[dict get $figures vtn] > 0.2 && [dict get $figures vtn] < 0.6}] \
        [expr {[dict get $figures vtp] > 0.2 && [dict get $figures vtp] < 0.6}]
} -result {1 1}
