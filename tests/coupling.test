# Wire capacitance between the rails of adiabatic output pairs, from SPEF

set root [file dirname [file dirname [file normalize [info script]]]]
set spefs [file join $root tests cases coupling]
set fixtures [file join $root tests fixtures coupling]

proc spef_pairs {path} {
    set read [ulrec::coupling::read_spef $path]
    ulrec::coupling::pairs [dict get $read nets] [dict get $read connections]
}

proc rounded_figures {record keys} {
    lmap key $keys {
        set value [dict get $record $key]
        if {[string is double -strict $value] && ![string is integer -strict $value]} {
            set value [format %.4f $value]
        }
        set value
    }
}

# Hand figures of pair.spef, in PF there and fF here.  y: 0.4 + 0.6 fF to
# ground, 0.5 fF to y_n and 0.2 fF to a, 1.7 fF in all, so 0.5 / 1.7 =
# 29.41 % lies between the rails.  y_n: 0.3 + 0.5 fF to ground and the same
# 0.5 fF to y, 1.3 fF, so 0.5 / 1.3 = 38.46 %.
test coupling-1 {a pair's capacitance splits into partner, other nets and ground} -body {
    set found [spef_pairs [file join $spefs pair.spef]]
    list [rounded_figures [lindex [dict get $found pairs] 0] {instance cell y_net yn_net c_y c_yn between
        y_other yn_other y_ground yn_ground share_y share_yn}] [dict get $found open]
} -result {{u1 ulrec_pfal_inv_1 y y_n 1.7000 1.3000 0.5000 0.2000 0.0000 1.0000 0.8000 29.4118 38.4615} u2}

test coupling-2 {the medians and the largest figures do not depend on the order of the pairs} -body {
    set pairs [dict get [spef_pairs [file join $spefs three.spef]] pairs]
    set keys {count share_y_median share_y_largest share_y_at share_yn_median share_yn_largest
        share_yn_at between_largest between_at wire_smallest wire_largest}
    list [lmap record $pairs {dict get $record instance}] \
        [rounded_figures [ulrec::coupling::summary $pairs] $keys] \
        [rounded_figures [ulrec::coupling::summary [lreverse $pairs]] $keys]
} -result {{i1 m1 p1} {3 20.0000 30.0000 i1 20.0000 50.0000 m1 0.3000 i1 0.4000 1.5000} {3 20.0000 30.0000 i1 20.0000 50.0000 m1 0.3000 i1 0.4000 1.5000}}

test coupling-3 {the median of an even count is the mean of the middle two, in any order} -body {
    list [ulrec::coupling::median {4.0 1.0 3.0 2.0}] [ulrec::coupling::median {1.0 2.0 3.0 4.0}] \
        [ulrec::coupling::median {3.0 1.0 2.0}]
} -result {2.5 2.5 2.0}

test coupling-4 {a missing SPEF fails} -body {
    spef_pairs [file join $spefs nothere.spef]
} -returnCodes error -result "coupling: no SPEF at [file join $spefs nothere.spef]"

test coupling-5 {a *CAP line without its value fails with its line} -body {
    spef_pairs [file join $spefs garbled_cap.spef]
} -returnCodes error -result "coupling: [file join $spefs garbled_cap.spef] line 54: unreadable *CAP line in y: 3 *1:1"

test coupling-6 {a pair with one rail missing fails} -body {
    spef_pairs [file join $spefs missing_rail.spef]
} -returnCodes error -result {coupling: u1 (ulrec_mpfal_inv_1) has Y on y but no net on Y_N}

test coupling-7 {a capacitance unit other than PF or FF fails} -body {
    spef_pairs [file join $spefs unknown_unit.spef]
} -returnCodes error -result "coupling: [file join $spefs unknown_unit.spef] line 7: *C_UNIT 'NF' is no known unit (PF or FF)"

test coupling-8 {a coupling that its two nets give differently fails} -body {
    spef_pairs [file join $spefs mismatch.spef]
} -returnCodes error -result "coupling: [file join $spefs mismatch.spef]: y couples 0.5 fF to y_n, but y_n gives 0.4 fF back"

test coupling-9 {the showcase's SPEF gives every driven pair and the open load stages} -body {
    set found [spef_pairs [file join $fixtures showcase.spef]]
    set summary [ulrec::coupling::summary [dict get $found pairs]]
    list [dict get $summary count] [dict get $found open] \
        [rounded_figures $summary {between_largest between_at share_y_largest share_y_at}]
} -result {15 {ipfal_6 mpfal_6 pfal_6} {0.5588 mpfal_3 19.5740 ipfal_1}}

test coupling-10 {the script writes one CSV row a pair under its comment and header} -setup {
    close [file tempfile csv coupling.csv]
} -body {
    exec tclsh [file join $root tcl coupling.tcl] [file join $spefs pair.spef] $csv
    set in [open $csv]
    set lines [split [string trim [read $in]] \n]
    close $in
    set lines
} -cleanup {
    file delete $csv
} -result [list "# written by tclsh tcl/coupling.tcl from [file join $spefs pair.spef]" \
    instance,cell,y_net,yn_net,c_y_ff,c_yn_ff,c_between_ff,c_y_other_ff,c_yn_other_ff,share_y_pct,share_yn_pct \
    u1,ulrec_pfal_inv_1,y,y_n,1.7000,1.3000,0.5000,0.2000,0.0000,29.41,38.46]

test coupling-11 {the script stops on a SPEF it cannot read} -setup {
    close [file tempfile csv coupling.csv]
} -body {
    exec tclsh [file join $root tcl coupling.tcl] [file join $spefs garbled_cap.spef] $csv
} -cleanup {
    file delete $csv
} -returnCodes error -match glob -result {coupling: * line 54: unreadable *CAP line in y: 3 \*1:1}

# Routed wires of one net on one layer from a DEF extract, as {x1 y1 x2 y2
# extension1 extension2} in um.  A point without its own extension takes
# half the wire width, as DEF has it.
proc def_wires {path net layer half_width} {
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> units]} {
        error "$path has no UNITS"
    }
    set start [string first "\n    - $net " $text]
    if {$start < 0} {
        error "$path has no net $net"
    }
    set section [string range $text $start [string first ";" $text $start]]
    set wires {}
    foreach {-> x1 y1 e1 x2 y2 e2} [regexp -all -inline \
            "$layer \\( (\\S+) (\\S+)(?: (\\d+))? \\) \\( (\\S+) (\\S+)(?: (\\d+))? \\)" $section] {
        if {$x2 eq "*"} { set x2 $x1 }
        if {$y2 eq "*"} { set y2 $y1 }
        set wire {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend wire [expr {double($value) / $units}]
        }
        foreach extension [list $e1 $e2] {
            lappend wire [expr {$extension eq "" ? $half_width : double($extension) / $units}]
        }
        lappend wires $wire
    }
    return $wires
}

# Spacing and common length of every pair of horizontal wires, one from each list
proc side_by_side {wires others width} {
    set runs {}
    foreach a $wires {
        foreach b $others {
            lassign [wire_span $a] ay alow ahigh
            lassign [wire_span $b] by blow bhigh
            if {$ay eq "" || $by eq ""} { continue }
            set low [expr {max($alow, $blow)}]
            set high [expr {min($ahigh, $bhigh)}]
            if {$high > $low} {
                lappend runs [list [expr {abs($ay - $by) - $width}] [expr {$high - $low}]]
            }
        }
    }
    return $runs
}

# y and x span of a horizontal wire with its ends, or nothing
proc wire_span {wire} {
    lassign $wire x1 y1 x2 y2 e1 e2
    if {$y1 != $y2} { return {} }
    if {$x1 > $x2} {
        lassign [list $x2 $x1 $e2 $e1] x1 x2 e1 e2
    }
    return [list $y1 [expr {$x1 - $e1}] [expr {$x2 + $e2}]]
}

# Coupling in fF/um at a spacing, linear between the rows of an OpenRCX
# table of spacing, coupling, ground and resistance per nm
proc rules_coupling {path spacing} {
    set in [open $path]
    set rows {}
    foreach line [split [read $in] \n] {
        if {[llength $line] == 4 && [string is double -strict [lindex $line 0]]} {
            lappend rows [lrange $line 0 1]
        }
    }
    close $in
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        lassign $low s0 c0
        lassign $high s1 c1
        if {$spacing >= $s0 && $spacing <= $s1} {
            return [expr {1000.0 * ($c0 + ($c1 - $c0) * ($spacing - $s0) / ($s1 - $s0))}]
        }
    }
    error "$path has no rows around $spacing um"
}

# Hand figure at mpfal_3, the pair with the largest coupling.  Its rails run
# on Metal3 at y = 6.72 and 6.30 um, 0.2 um wide, so 0.22 um apart, from
# 22.46 to 27.46 um with the wire ends: 5.00 um.  The rules give 0.1181 fF/um
# at 0.21 um and none from 0.42 um, so 0.1125 fF/um at 0.22 um and 0.562 fF
# from the run and the rules, against 0.559 fF extracted (ratio 0.994).  Their Metal2 wires are
# 0.76 um apart, where the rules give no coupling.
test coupling-12 {the largest coupling between rails matches the side-by-side run times the rules' figure} -body {
    set def [file join $fixtures mpfal_3.def]
    set runs [side_by_side [def_wires $def {mpfal_d[3]} Metal3 0.1] [def_wires $def {mpfal_d_n[3]} Metal3 0.1] 0.2]
    lassign [lindex $runs 0] spacing run
    set hand [expr {$run * [rules_coupling [file join $fixtures metal3_over0.rules] $spacing]}]
    foreach record [dict get [spef_pairs [file join $fixtures showcase.spef]] pairs] {
        if {[dict get $record instance] eq "mpfal_3"} {
            set extracted [dict get $record between]
        }
    }
    set ratio [expr {$extracted / $hand}]
    list [llength $runs] [format "%.2f %.2f %.3f" $spacing $run $hand] [expr {abs($ratio - 1.0) < 0.05}]
} -result {1 {0.22 5.00 0.562} 1}
