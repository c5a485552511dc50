# The characteriser's own code, the committed Liberty against hand figures,
# and its cycle energy against the chain bench at one point.

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# ngspice output of a deck whose every figure is 1 (setup and hold 2)
proc complete_output {} {
    set points [expr {[llength [ulrec::char::get transitions]] * [llength [ulrec::char::get loads]]}]
    set constraints [expr {[llength [ulrec::char::get clock_transitions]] * [llength [ulrec::char::get data_transitions]]}]
    set lines {"Doing analysis at TEMP = 25.000000" "leakage_idle = 1E-10" "leakage_active = 2E-10"}
    for {set index 0} {$index < $points} {incr index} {
        foreach name {evaluate_delay evaluate_slew recover_delay recover_slew energy_changed energy_same input_cap input_n_cap pwr_cap} {
            lappend lines "$name $index = 1"
        }
    }
    for {set index 0} {$index < $constraints} {incr index} {
        lappend lines "setup $index = 2" "hold $index = 2"
    }
    join $lines \n
}

test char-index-1 {a transition just past either end of the grid is refused} -body {
    set grid [ulrec::char::get transitions]
    set refused {}
    foreach value [list [expr {[lindex $grid 0] * 0.999}] [expr {[lindex $grid end] * 1.001}]] {
        lappend refused [catch {ulrec::char::check_index transition $value $grid}]
    }
    list $refused [ulrec::char::check_index transition [lindex $grid 0] $grid] \
        [ulrec::char::check_index transition [lindex $grid end] $grid]
} -result [list {1 1} [lindex [ulrec::char::get transitions] 0] [lindex [ulrec::char::get transitions] end]]

test char-index-2 {an index that is no number is refused} -body {
    ulrec::char::check_index load 5f [ulrec::char::get loads]
} -returnCodes error -result {char: load '5f' is not a number}

test char-slowest-1 {the slowest side state is taken point by point, in either order} -body {
    set first {{1.0 5.0} {3.0 2.0}}
    set second {{2.0 4.0} {3.5 1.0}}
    list [ulrec::char::slowest [list $first $second]] [ulrec::char::slowest [list $second $first]]
} -result {{{2.0 5.0} {3.5 2.0}} {{2.0 5.0} {3.5 2.0}}}

test char-slowest-2 {side states with tables of different sizes fail} -body {
    ulrec::char::slowest {{{1 2}} {{1 2 3}}}
} -returnCodes error -result {char: side states give tables of different sizes}

test char-results-1 {a complete run is read} -body {
    set results [ulrec::char::results [complete_output]]
    list [dict get $results "setup 0"] [dict get $results leakage_active] [dict size $results]
} -result [list 2 2E-10 [expr {2 + 9 * 20 + 2 * 9}]]

test char-results-2 {a measure that ngspice did not print fails} -body {
    ulrec::char::results [string map {"recover_slew 7 = 1\n" ""} [complete_output]]
} -returnCodes error -result {char: ngspice gave no recover_slew 7}

test char-results-3 {a failed measure, printed empty, fails} -body {
    ulrec::char::results [string map {"energy_same 3 = 1\n" "energy_same 3 = \n"} [complete_output]]
} -returnCodes error -result {char: ngspice gave '' for energy_same 3}

test char-results-4 {a search that found no bound fails} -body {
    ulrec::char::results [string map {"hold 4 = 2" "hold 4 = unbounded"} [complete_output]]
} -returnCodes error -result {char: ngspice gave 'unbounded' for hold 4}

test char-results-5 {a figure printed twice fails} -body {
    ulrec::char::results "[complete_output]\nsetup 0 = 3"
} -returnCodes error -result {char: ngspice gave setup 0 twice}

test char-static-1 {a static cell without its capacitance fails} -body {
    ulrec::char::static_results "static_leakage 0 = 1E-12\nstatic_leakage 1 = 2E-12\nstatic_cap 0 = 1E-16" {ulrec_fill_1 ulrec_tiehi_1}
} -returnCodes error -result {char: ngspice gave no static_cap for ulrec_tiehi_1}

test char-corners-1 {a corner line that is not key = value fails} -body {
    ulrec::char::corners [file join $root tests cases corner_garbled.toml]
} -returnCodes error -match glob -result {char: unreadable corner line in *: process tt}

test char-corners-2 {a corner without its voltage fails} -body {
    ulrec::char::corners [file join $root tests cases corner_short.toml]
} -returnCodes error -match glob -result {char: a corner of * has no vdd}

test char-liberty-1 {a Liberty line that is neither group, attribute nor table fails} -body {
    ulrec::char::read_liberty "library (nokit) {\n  cell (x) {\n    area 3;\n  }\n}\n"
} -returnCodes error -result {char: Liberty line 3 is unreadable: area 3;}

test char-liberty-2 {a table entry that is no number fails} -body {
    ulrec::char::read_liberty "library (nokit) {\n  values ( \"1, x2\" );\n}\n"
} -returnCodes error -result {char: Liberty line 2 holds 'x2', not a number}

test char-liberty-3 {a Liberty text that ends inside a group fails} -body {
    ulrec::char::read_liberty "library (nokit) \x7b\n  cell (x) \x7b\n"
} -returnCodes error -result {char: Liberty text ends inside a group}

test char-specify-1 {a specify point off the grid fails} -body {
    ulrec::char::position 2.5 [ulrec::char::get transitions] transition
} -returnCodes error -result {char: the transition 2.5 of the specify point is not a grid value}

# shares of the setup bench: 30 % of the value or 5 % of the longer ramp
test char-bench-1 {setup and hold offsets, short by the share or by the floor} -body {
    set ramp [ulrec::char::ramp 1.5]
    set results {}
    foreach {kind value} {setup 0.5 setup -0.1 hold 0.5 hold 0.1} {
        lassign [ulrec::char::bench_offsets $kind $value 1.5 1.5] stated short
        lappend results [format %.4f [expr {$stated * 1e9}]] [format %.4f [expr {$short * 1e9}]]
    }
    set results
} -result {-0.5000 -0.3500 0.1000 0.2250 0.5000 0.3500 0.1000 -0.0250}

test char-bench-2 {a bench trial with no verdict or a garbled one fails} -body {
    list [catch {ulrec::char::bench_results "bench A_setup_rise_stated = 1" {A_setup_rise_stated A_setup_rise_short}} first] $first \
        [catch {ulrec::char::bench_results "bench A_setup_rise_stated = 0.5" {A_setup_rise_stated}} second] $second
} -result {1 {char: ngspice gave no bench A_setup_rise_short} 1 {char: ngspice gave '0.5' for bench A_setup_rise_stated}}

# The committed typical Liberty
set typical_lib [ulrec::char::read_liberty [read_text [file join $root lib ulrec_typ_1p20V_25C.lib]]]

proc table_at {library cell pin type table transition load} {
    set row [ulrec::char::position $transition [ulrec::char::get transitions] transition]
    set column [ulrec::char::position $load [ulrec::char::get loads] load]
    ulrec::char::entry [ulrec::char::timing $library $cell $pin $type] $table $row $column
}

# Figures of the PFAL chain at tt, 27 C, fanout 1, from the cross-check run
# where the suite made one
proc pfal_chain {} {
    if {[info exists ::typical] && [dict exists $::typical 1 chain_pfal energy_fj]} {
        return [dict get $::typical 1 chain_pfal]
    }
    foreach record [simulate chain_pfal --corner typ_1p20V_25C --at temp=27 --at fanout=1 --at freq=100e6] {
        lassign $record bench corner at figures
        if {$bench eq "chain_pfal"} { return $figures }
    }
    error "no chain_pfal figures"
}
set chain [pfal_chain]

# A slow ramp moves the output with the current C VDD / T through the
# charging path, whose drop lags the output by R C behind PWR.  R is the
# chain's r_charge_kohm at 100 MHz and C the output node plus the load.  A
# delay taken from the recovering PWR edge or from the other output misses by
# ns; evaluate and recover delays of this cell agree within 6 %, so this
# comparison cannot tell those two tables apart.
test hand-1 {PFAL PWR to Y rising at tt, 15 ns and 40 fF, against R C of the charging path} -body {
    set table [table_at $typical_lib ulrec_pfal_inv_1 Y combinational cell_rise 15 0.04]
    set hand [expr {[dict get $chain r_charge_kohm] * 1e3 * ([dict get $chain c_out_ff] + 40) * 1e-15 * 1e9}]
    set ratio [expr {$table / $hand}]
    list [expr {$ratio > 0.75 && $ratio < 1.33}] [format "%.1f ps against %.1f ps" [expr {$table * 1e3}] [expr {$hand * 1e3}]]
} -match glob -result {1 *}

# The Liberty books a stage's energy a cycle on its evaluating output.  At
# 100 MHz (a transition of 1.5 ns) and the input capacitance of one load
# cell, interpolated between the load points, it must lie within a factor of
# 1.5 of the chain's stage 3 at fanout 1.
proc energy_at {library cell output transition load} {
    set row [ulrec::char::position $transition [ulrec::char::get transitions] transition]
    set loads [ulrec::char::get loads]
    set pin [ulrec::char::group [ulrec::char::group $library cell $cell] pin $output]
    set rows [ulrec::char::attribute [ulrec::char::group [ulrec::char::group $pin internal_power] rise_power] values]
    set values [lindex $rows $row]
    for {set index 1} {$index < [llength $loads]} {incr index} {
        set low [lindex $loads [expr {$index - 1}]]
        set high [lindex $loads $index]
        if {$load >= $low && $load <= $high} {
            set share [expr {($load - $low) / ($high - $low)}]
            return [expr {[lindex $values [expr {$index - 1}]] + $share * ([lindex $values $index] - [lindex $values [expr {$index - 1}]])}]
        }
    }
    error "load $load lies outside the table"
}

test energy-1 {PFAL cycle energy at 100 MHz and fanout 1 against the chain's energy_fj} -body {
    set load [ulrec::char::attribute [ulrec::char::group [ulrec::char::group $typical_lib cell ulrec_pfal_inv_1] pin A] capacitance]
    set liberty [expr {[energy_at $typical_lib ulrec_pfal_inv_1 Y 1.5 $load] * 1e3}]
    set ratio [expr {$liberty / [dict get $chain energy_fj]}]
    list [expr {$ratio > 1 / 1.5 && $ratio < 1.5}] [format "%.3f fJ against %.3f fJ" $liberty [dict get $chain energy_fj]]
} -match glob -result {1 *}

test energy-2 {the interpolation refuses a load outside the table} -body {
    energy_at $typical_lib ulrec_pfal_inv_1 Y 1.5 0.05
} -returnCodes error -result {load 0.05 lies outside the table}
