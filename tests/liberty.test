# The characteriser's own code, the committed Liberty against hand figures,
# and its cycle energy against the chain bench at one point.

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# The inverter as the decks see it, and the ngspice output of one of its
# decks whose every figure is 1 (setup and hold 2)
set inverter [ulrec::char::stage case_inv pfal A {~A} A_N]

proc complete_output {stage state} {
    set points [expr {[llength [ulrec::char::get transitions]] * [llength [ulrec::char::get loads]]}]
    set constraints [expr {[llength [ulrec::char::get clock_transitions]] * [llength [ulrec::char::get data_transitions]]}]
    set lines {"Doing analysis at TEMP = 25.000000" "leakage_idle = 1E-10" "leakage_active = 2E-10"}
    foreach rail [dict get $stage rails] {
        lappend lines "cap $rail = 1"
    }
    set pins [ulrec::char::racing $stage $state]
    for {set index 0} {$index < $points} {incr index} {
        foreach name {recover_delay recover_slew energy_changed energy_same energy_stored pwr_cap} {
            lappend lines "$name $index = 1"
        }
        foreach pin $pins {
            foreach name {evaluate_delay evaluate_slew} {
                lappend lines "$name $pin $index = 1"
            }
        }
    }
    foreach pin $pins {
        for {set index 0} {$index < $constraints} {incr index} {
            lappend lines "setup $pin $index = 2" "hold $pin $index = 2" "hold_kept $pin $index = 2"
        }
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
    set results [ulrec::char::results [complete_output $inverter {0 1}] $inverter {0 1}]
    list [dict get $results "setup A 0"] [dict get $results leakage_active] [dict size $results]
} -result [list 2 2E-10 [expr {2 + 2 + 8 * 20 + 3}]]

test char-results-2 {a measure that ngspice did not print fails} -body {
    ulrec::char::results [string map {"recover_slew 7 = 1\n" ""} [complete_output $inverter {0 1}]] $inverter {0 1}
} -returnCodes error -result {char: ngspice gave no recover_slew 7}

test char-results-3 {a failed measure, printed empty, fails} -body {
    ulrec::char::results [string map {"energy_same 3 = 1\n" "energy_same 3 = \n"} [complete_output $inverter {0 1}]] $inverter {0 1}
} -returnCodes error -result {char: ngspice gave '' for energy_same 3}

test char-results-4 {a search that found no bound fails} -body {
    ulrec::char::results [string map {"hold_kept A 0 = 2" "hold_kept A 0 = unbounded"} [complete_output $inverter {0 1}]] $inverter {0 1}
} -returnCodes error -result {char: ngspice gave 'unbounded' for hold_kept A 0}

test char-results-5 {a figure printed twice fails} -body {
    ulrec::char::results "[complete_output $inverter {0 1}]\nsetup A 0 = 3" $inverter {0 1}
} -returnCodes error -result {char: ngspice gave setup A 0 twice}

test char-results-6 {a storage flag other than 0 or 1 fails} -body {
    ulrec::char::results [string map {"energy_stored 2 = 1" "energy_stored 2 = 0.5"} [complete_output $inverter {0 1}]] $inverter {0 1}
} -returnCodes error -result {char: ngspice gave '0.5' for energy_stored 2}

test char-results-7 {a figure of an input the cell does not have fails} -body {
    ulrec::char::results "[complete_output $inverter {0 1}]\nsetup B 0 = 3" $inverter {0 1}
} -returnCodes error -result {char: ngspice gave setup B 0, which the deck of case_inv in a01 does not measure}

test char-static-1 {a static cell without its capacitance fails} -body {
    ulrec::char::static_results "static_leakage 0 = 1E-12\nstatic_leakage 1 = 2E-12\nstatic_cap 0 = 1E-16" {ulrec_fill_1 ulrec_tiehi_1}
} -returnCodes error -result {char: ngspice gave no static_cap for ulrec_tiehi_1}

test char-corners-1 {a corner line that is not key = value fails} -body {
    ulrec::char::corners [file join $root tests cases corner_garbled.toml]
} -returnCodes error -match glob -result {limits: unreadable line in *: process tt}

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

# shares of the setup bench: 30 % of the value, or four steps of the search
# (2 x 2.7 ns / 2048 = 2.64 ps at 1.5 ns on both pins), whichever is more
test char-bench-1 {setup and hold offsets, short by the share or by the floor} -body {
    set results {}
    foreach {kind value} {setup 0.5 setup -0.01 hold 0.5 hold 0.01} {
        lassign [ulrec::char::bench_offsets $kind $value 1.5 1.5] stated short
        lappend results [format %.5f [expr {$stated * 1e9}]] [format %.5f [expr {$short * 1e9}]]
    }
    set results
} -result {-0.50000 -0.35000 0.01000 0.02055 0.50000 0.35000 0.01000 -0.00055}

test char-bench-2 {a bench trial with no verdict or a garbled one fails} -body {
    list [catch {ulrec::char::bench_results "bench A_setup_rise_stated = 1" {A_setup_rise_stated A_setup_rise_short}} first] $first \
        [catch {ulrec::char::bench_results "bench A_setup_rise_stated = 0.5" {A_setup_rise_stated}} second] $second
} -result {1 {char: ngspice gave no bench A_setup_rise_short} 1 {char: ngspice gave '0.5' for bench A_setup_rise_stated}}

# The setup search lets the output that must stand move 45 % of the swing
# (0.486 V at 1.08 V), inside signoff's half a swing and tighter than the
# storage check's 0.54 V; hold judges the stored output alone.  Both want the
# stored output within 8 % of its rail (0.9936 V) at the end of the hold
# quarter, 2 points inside signoff's 10 %.
test char-trial-1 {setup allows the standing output 45 % of the swing, hold none of it, both want 8 % on the stored one} -body {
    set stage [ulrec::char::stage case_inv ipfal A {~A} A_N]
    lassign [ulrec::char::constraint_trial setup $stage 1.08 {1 0} A 1.5 0.1] text setup
    lassign [ulrec::char::constraint_trial hold $stage 1.08 {1 0} A 1.5 0.1 kept] text hold
    list [regexp {moved lt 0\.486\)} $setup] [regexp {let moved = 0\n} $hold] [regexp {moved lt 0\.54\)} $setup] \
        [regexp {final lt 0\.0864\)} $setup] [regexp {final lt 0\.0864\)} $hold]
} -result {1 1 0 1 1}

test char-trial-2 {a history other than turned or kept fails} -body {
    ulrec::char::constraint_trial hold $inverter 1.2 {0 1} A 1.5 1.5 later
} -returnCodes error -result {char: unknown history 'later'}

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

# A ramp much slower than R C moves the output with the current C VDD / T
# through the charging path, whose drop lags the output by R C behind PWR.
# R is the chain's r_charge_kohm at 100 MHz and C the output node plus the
# load.  At 1.5 ns and 40 fF the evaluating delay of PFAL is 83 ps and the
# recovering one 122 ps, so a table taken from the other PWR edge, or from
# the wrong output, falls outside the band.
test hand-1 {PFAL PWR to Y rising at tt, 1.5 ns and 40 fF, against R C of the charging path} -body {
    set table [table_at $typical_lib ulrec_pfal_inv_1 Y combinational cell_rise 1.5 0.04]
    set hand [expr {[dict get $chain r_charge_kohm] * 1e3 * ([dict get $chain c_out_ff] + 40) * 1e-15 * 1e9}]
    set ratio [expr {$table / $hand}]
    list [expr {$ratio > 0.8 && $ratio < 1.25}] [format "%.1f ps against %.1f ps" [expr {$table * 1e3}] [expr {$hand * 1e3}]]
} -match glob -result {1 *}

# Synthetic results with a figure for each side state: in {0 1} the delays
# are 10 ns (evaluating) and 20 ns (recovering), setup 30 and hold 40 ns (35
# after a pulse of the kept data), the cycle energy 50 pJ; in {1 0} each is 1
# more
proc synthetic_results {stage} {
    set points [expr {[llength [ulrec::char::get transitions]] * [llength [ulrec::char::get loads]]}]
    set constraints [expr {[llength [ulrec::char::get clock_transitions]] * [llength [ulrec::char::get data_transitions]]}]
    set results [dict create]
    foreach state {{0 1} {1 0}} offset {0 1} {
        set values [dict create leakage_idle 1e-10 leakage_active 2e-10 "cap A" 5e-15 "cap A_N" 5e-15]
        for {set index 0} {$index < $points} {incr index} {
            foreach {name base scale} {recover_delay 20 1e-9 recover_slew 70 1e-9 \
                    energy_changed 50 1e-12 energy_same 50 1e-12 pwr_cap 20 1e-15 \
                    "evaluate_delay A" 10 1e-9 "evaluate_slew A" 60 1e-9} {
                dict set values "$name $index" [expr {($base + $offset) * $scale}]
            }
            dict set values "energy_stored $index" 1
        }
        for {set index 0} {$index < $constraints} {incr index} {
            dict set values "setup A $index" [expr {(30 + $offset) * 1e-9}]
            dict set values "hold A $index" [expr {(40 + $offset) * 1e-9}]
            dict set values "hold_kept A $index" [expr {(35 + $offset) * 1e-9}]
        }
        dict set results $state $values
    }
    return $results
}

proc synthetic_cell {family} {
    set stage [ulrec::char::stage case_cell $family A {~A} A_N]
    set text "library (nokit) \x7b\n[ulrec::char::stage_cell $stage 10 [synthetic_results $stage]]\x7d\n"
    ulrec::char::read_liberty $text
}

test char-cell-1 {PFAL: Y rises on the evaluating edge, books the cycle on rise_power, and takes A's rising setup from {1 0}} -body {
    set library [synthetic_cell pfal]
    set arc [ulrec::char::timing $library case_cell Y combinational]
    set cell [ulrec::char::group $library cell case_cell]
    set power [ulrec::char::group [ulrec::char::group $cell pin Y] internal_power]
    list [ulrec::char::entry $arc cell_rise 0 0] [ulrec::char::entry $arc cell_fall 0 0] \
        [ulrec::char::entry $arc rise_transition 0 0] \
        [lindex [ulrec::char::attribute [ulrec::char::group $power rise_power] values] 0 0] \
        [lindex [ulrec::char::attribute [ulrec::char::group $power fall_power] values] 0 0] \
        [ulrec::char::entry [ulrec::char::timing $library case_cell A setup_rising] rise_constraint 0 0] \
        [ulrec::char::entry [ulrec::char::timing $library case_cell A hold_rising] rise_constraint 0 0] \
        [ulrec::char::attribute [ulrec::char::group $cell ff {IQ, IQN}] clocked_on]
} -result {10 20 60 50 0 31 40 PWR}

test char-cell-2 {IPFAL: Y falls on the evaluating edge, books the cycle on fall_power, and times its data against the falling edge} -body {
    set library [synthetic_cell ipfal]
    set arc [ulrec::char::timing $library case_cell Y combinational]
    set cell [ulrec::char::group $library cell case_cell]
    set power [ulrec::char::group [ulrec::char::group $cell pin Y] internal_power]
    list [ulrec::char::entry $arc cell_fall 0 0] [ulrec::char::entry $arc cell_rise 0 0] \
        [lindex [ulrec::char::attribute [ulrec::char::group $power fall_power] values] 0 0] \
        [lindex [ulrec::char::attribute [ulrec::char::group $power rise_power] values] 0 0] \
        [ulrec::char::entry [ulrec::char::timing $library case_cell A_N setup_falling] rise_constraint 0 0] \
        [ulrec::char::attribute [ulrec::char::group $cell pin Y_N] function] \
        [ulrec::char::attribute [ulrec::char::group $cell ff {IQ, IQN}] clocked_on]
} -result {11 21 51 0 30 {(IQN | PWR)} !PWR}

# The Liberty books a stage's energy a cycle on its evaluating output.  At
# 100 MHz (a transition of 1.5 ns) and the load of one load cell, read as the
# Liberty's own A pin capacitance between the grid's loads, it must lie
# within 25 % of the chain's stage 3 at fanout 1.  Half the cycle booked on
# each edge, or the energy of one ramp alone, reads about half.
proc load_energy {values loads load} {
    for {set k 1} {$k < [llength $loads]} {incr k} {
        set low [lindex $loads $k-1]
        set high [lindex $loads $k]
        if {$load >= $low && $load <= $high} {
            set share [expr {($load - $low) / ($high - $low)}]
            return [expr {[lindex $values $k-1] + $share * ([lindex $values $k] - [lindex $values $k-1])}]
        }
    }
    error "liberty: load $load lies outside the grid $loads"
}

test energy-1 {PFAL cycle energy at 100 MHz and fanout 1 against the chain's energy_fj} -body {
    set row [ulrec::char::position 1.5 [ulrec::char::get transitions] transition]
    set cell [ulrec::char::group $typical_lib cell ulrec_pfal_inv_1]
    set load [ulrec::char::attribute [ulrec::char::group $cell pin A] capacitance]
    set pin [ulrec::char::group $cell pin Y]
    set rows [ulrec::char::attribute [ulrec::char::group [ulrec::char::group $pin internal_power] rise_power] values]
    set liberty [expr {[load_energy [lindex $rows $row] [ulrec::char::get loads] $load] * 1e3}]
    set ratio [expr {$liberty / [dict get $chain energy_fj]}]
    list [expr {$ratio > 0.8 && $ratio < 1.25}] [format "%.3f fJ at %.2f fF against %.3f fJ" $liberty [expr {$load * 1e3}] [dict get $chain energy_fj]]
} -match glob -result {1 *}

test energy-1b {the load energy is interpolated between grid loads, and a load past the grid fails} -body {
    list [load_energy {1.0 2.0 4.0} {0.001 0.008 0.015} 0.0045] \
        [catch {load_energy {1.0 2.0 4.0} {0.001 0.008 0.015} 0.016} message] $message
} -result {1.5 1 {liberty: load 0.016 lies outside the grid 0.001 0.008 0.015}}

# Every energy point of every stage must hold its data in both measured
# cycles, read from the runs of the last characterisation
proc losses {corner cell} {
    set lost {}
    set stage [ulrec::char::stage_of $cell]
    foreach side [ulrec::char::states $stage] {
        set state [ulrec::char::label $stage $side]
        set folder [file join $::root build char $corner $cell $state]
        if {![file exists [file join $folder run.log]]} {
            error "no characterisation run in $folder: run make characterise first"
        }
        set results [ulrec::char::results [ulrec::char::log_text $folder] $stage $side]
        set points [expr {[llength [ulrec::char::get transitions]] * [llength [ulrec::char::get loads]]}]
        for {set index 0} {$index < $points} {incr index} {
            if {![dict get $results "energy_stored $index"]} {
                set transition [lindex [ulrec::char::get transitions] [expr {$index / [llength [ulrec::char::get loads]]}]]
                set load [lindex [ulrec::char::get loads] [expr {$index % [llength [ulrec::char::get loads]]}]]
                lappend lost "$state:${transition}ns/[expr {round($load * 1000)}]fF"
            }
        }
    }
    return $lost
}

foreach cell [ulrec::library::names] {
    if {![ulrec::char::is_stage $cell]} { continue }
    set name [regsub {_inv$} [regsub {^ulrec_(.*)_1$} $cell {\1}] ""]
    foreach {tag corner} {typ typ_1p20V_25C slow slow_1p08V_125C} {
        test storage-$name-$tag "$cell holds its data in every energy cycle at $corner" -body {
            losses $corner $cell
        } -result {}
    }
}

test char-specify-2 {the Verilog of a stage takes delays and constraints on its evaluating edge from the typical Liberty} -body {
    set pfal [ulrec::views::verilog_cell ulrec_pfal_inv_1 $typical_lib]
    set ipfal [ulrec::views::verilog_cell ulrec_ipfal_inv_1 $typical_lib]
    set delay [ulrec::char::number [table_at $typical_lib ulrec_pfal_inv_1 Y combinational cell_rise 1.5 0.008]]
    list [string match "*(PWR => Y) = ($delay, *" $pfal] \
        [regexp -all {\$setuphold\(posedge PWR, (pos|neg)edge A(_N)?, [-0-9.e]+, [-0-9.e]+, notifier\);} $pfal] \
        [regexp -all {\$setuphold\(negedge PWR, } $ipfal] \
        [string match "*reg notifier;*always @(notifier)\n    iq <= 1'bx;*" $pfal]
} -result {1 4 4 1}
