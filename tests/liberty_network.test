# The characteriser on cells with more than one input pair: side states,
# conditions, the slowest state, the constraint search at its limits, the
# setup bench's verdicts and one XOR2 figure against a hand calculation.

set root [file dirname [file dirname [file normalize [info script]]]]

set xor2 [ulrec::char::stage case_xor2 pfal {A B} {A ^ B}]
set xor2_ipfal [ulrec::char::stage case_xor2 ipfal {A B} {A ^ B}]

# A scratch folder of its own, since the tests may run beside a build; the
# folders go when the file ends
set scratch_folders {}
proc scratch_folder {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base ulrec_[pid]_$name]
    file delete -force $folder
    file mkdir $folder
    lappend ::scratch_folders $folder
    return $folder
}

# Runs one deck in ngspice and returns its output
proc run_deck {folder text} {
    set out [open [file join $folder deck.sp] w]
    puts -nonewline $out $text
    close $out
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$failed && ![string match "*ngspice-* done*" $output]} {
        error "ngspice failed in $folder: [string range $output end-300 end]"
    }
    return $output
}

# Synthetic results of an XOR2 in every side state.  Delays after a pulse
# with A turned over are base ns, after B turned over base + after_b; setup
# and hold are base + 20 and base + 30, the hold after a kept pulse base +
# kept.  bases maps each state's label to its base.
proc xor2_results {stage bases {after_b 0.5} {kept -1}} {
    set points [expr {[llength [ulrec::char::get transitions]] * [llength [ulrec::char::get loads]]}]
    set results [dict create]
    foreach state [ulrec::char::states $stage] {
        set base [dict get $bases [ulrec::char::label $stage $state]]
        set values [dict create leakage_idle 1e-10 leakage_active [expr {$base * 1e-11}]]
        foreach rail {A A_N B B_N} cap {4 5 6 7} {
            dict set values "cap $rail" [expr {($cap + $base / 100.0) * 1e-15}]
        }
        for {set index 0} {$index < $points} {incr index} {
            foreach {name value scale} [list recover_delay [expr {$base + 100}] 1e-9 recover_slew 300 1e-9 \
                    energy_changed $base 1e-12 energy_same [expr {$base + 2}] 1e-12 pwr_cap 20 1e-15 \
                    "evaluate_delay A" $base 1e-9 "evaluate_delay B" [expr {$base + $after_b}] 1e-9 \
                    "evaluate_slew A" 200 1e-9 "evaluate_slew B" 201 1e-9] {
                dict set values "$name $index" [expr {$value * $scale}]
            }
            dict set values "energy_stored $index" 1
        }
        foreach pin {A B} {
            dict set values "setup $pin 0" [expr {($base + 20) * 1e-9}]
            dict set values "hold $pin 0" [expr {($base + 30) * 1e-9}]
            dict set values "hold_kept $pin 0" [expr {($base + 30 + $kept) * 1e-9}]
        }
        dict set results $state $values
    }
    return $results
}

proc xor2_library {stage bases args} {
    set cell [ulrec::char::stage_cell $stage 29.03 [xor2_results $stage $bases {*}$args]]
    ulrec::char::read_liberty [ulrec::char::library nokit {name nokit vdd 1.2 temp 25} test [list $cell]]
}

set bases {a01b01 1 a01b10 2 a10b01 3 a10b10 4}

test net-states-1 {XOR2 side states, their folders and conditions, and the output that follows PWR} -body {
    set rows {}
    foreach state [ulrec::char::states $xor2] {
        lappend rows [list [ulrec::char::label $xor2 $state] [ulrec::char::when $xor2 $state] \
            [lindex [ulrec::char::moving $xor2 $state] 0] [lindex [ulrec::char::moving $xor2_ipfal $state] 0]]
    }
    set rows
} -result {{a01b01 {!A & A_N & !B & B_N} Y_N Y} {a01b10 {!A & A_N & B & !B_N} Y Y_N} {a10b01 {A & !A_N & !B & B_N} Y Y_N} {a10b10 {A & !A_N & B & !B_N} Y_N Y}}

test net-states-2 {both inputs race PWR in every XOR2 state, and a deck starts with A turned over} -body {
    lmap state [ulrec::char::states $xor2] {
        list [ulrec::char::racing $xor2 $state] [ulrec::char::other $xor2 $state]
    }
} -result {{{A B} {1 0 0 1}} {{A B} {1 0 1 0}} {{A B} {0 1 0 1}} {{A B} {0 1 1 0}}}

# In MAJ3 an input races only where the other two differ, and with every
# input at one level the delays are preconditioned with two turned over
test net-states-3 {an input that cannot change what a MAJ3 stores has no race in that state} -body {
    set maj3 [ulrec::char::stage case_maj3 pfal {A B C} {(A & B) | (B & C) | (C & A)}]
    list [ulrec::char::racing $maj3 {0 1 1 0 1 0}] [ulrec::char::preconditions $maj3 {0 1 1 0 1 0}] \
        [ulrec::char::racing $maj3 {1 0 1 0 1 0}] [ulrec::char::preconditions $maj3 {1 0 1 0 1 0}] \
        [ulrec::char::other $maj3 {1 0 1 0 1 0}]
} -result {{B C} {B C} {} {AB AC BC} {0 1 0 1 1 0}}

test net-states-3b {a stage that stores the same value in every state has no precondition} -body {
    ulrec::char::preconditions [ulrec::char::stage case_none pfal {A B} {A & ~A}] {0 1 0 1}
} -returnCodes error -result {char: case_none stores the same value in every side state}

test net-states-4 {setup of a rising rail is taken where it arrives high, hold where it leaves low} -body {
    list [ulrec::char::constraint_states $xor2 A setup rise] [ulrec::char::constraint_states $xor2 A_N setup rise] \
        [ulrec::char::constraint_states $xor2 B hold rise] [ulrec::char::constraint_states $xor2 B_N hold fall]
} -result {{{1 0 0 1} {1 0 1 0}} {{0 1 0 1} {0 1 1 0}} {{0 1 0 1} {1 0 0 1}} {{0 1 0 1} {1 0 0 1}}}

test net-states-5 {a side state whose rails are not complementary fails} -body {
    ulrec::char::stored $xor2 {1 1 0 1}
} -returnCodes error -result {char: side state '1 1 0 1' holds A and A_N at 1 and 1}

test net-function-1 {next_state is the cell file's function over the true pins} -body {
    set library [xor2_library $xor2 $::bases]
    set cell [ulrec::char::group $library cell case_xor2]
    list [dict get [ulrec::char::stage_of ulrec_pfal_xor2_1] next_state] \
        [ulrec::char::attribute [ulrec::char::group $cell ff {IQ, IQN}] next_state] \
        [dict get [ulrec::char::stage case_nand pfal {A B} {~(A & B)}] next_state] \
        [ulrec::char::stored $xor2 {1 0 0 1}] [ulrec::char::stored $xor2 {1 0 1 0}]
} -result {{A ^ B} {A ^ B} {!(A & B)} 1 0}

test net-function-2 {a function over a pin the cell does not have, or with another operator, fails} -body {
    list [catch {ulrec::char::stage case_xor2 pfal {A B} {A ^ C}} first] $first \
        [catch {ulrec::char::stage case_xor2 pfal {A B} {A + B}} second] $second
} -result {1 {char: case_xor2 function 'A ^ C' names 'C', which is no input (A, B)} 1 {char: case_xor2 function 'A + B' holds an operator other than & | ^ ~ !}}

# Y follows PWR in a01b10 and a10b01.  The plain arc takes the slower of the
# two whichever way round they lie, and each conditional arc keeps its own.
test net-slowest-1 {the plain arc of Y is the slower side state, in both orders} -body {
    set rows {}
    foreach case [list $::bases {a01b01 1 a01b10 3 a10b01 2 a10b10 4}] {
        set library [xor2_library $xor2 $case]
        set plain [ulrec::char::timing $library case_xor2 Y combinational]
        set first [ulrec::char::timing $library case_xor2 Y combinational {!A & A_N & B & !B_N}]
        set second [ulrec::char::timing $library case_xor2 Y combinational {A & !A_N & !B & B_N}]
        lappend rows [lmap timing [list $plain $first $second] { ulrec::char::entry $timing cell_rise 0 0 }] \
            [ulrec::char::conditions $library case_xor2 Y combinational]
    }
    set rows
} -result {{3.5 2.5 3.5} {{!A & A_N & B & !B_N} {A & !A_N & !B & B_N} {}} {3.5 3.5 2.5} {{!A & A_N & B & !B_N} {A & !A_N & !B & B_N} {}}}

# A pulse with B turned over can leave the inner nodes slower than one with A
test net-slowest-2 {a state's delay is that of the slower precondition, in both orders} -body {
    lmap after_b {0.5 -0.5} {
        set library [xor2_library $xor2 $::bases $after_b]
        ulrec::char::entry [ulrec::char::timing $library case_xor2 Y_N combinational {!A & A_N & !B & B_N}] cell_rise 0 0
    }
} -result {1.5 1}

# Setup of a rising A comes from a10b01 and a10b10, whose bases are 3 and 4
# or 4 and 3; the hold takes the later history, whichever it is
test net-slowest-3 {constraints take the latest side state and history, in both orders} -body {
    set rows {}
    foreach case [list $::bases {a01b01 2 a01b10 1 a10b01 4 a10b10 3}] kept {-1 1} {
        set library [xor2_library $xor2 $case 0.5 $kept]
        lappend rows [ulrec::char::entry [ulrec::char::timing $library case_xor2 A setup_rising] rise_constraint 0 0] \
            [ulrec::char::entry [ulrec::char::timing $library case_xor2 A hold_rising] rise_constraint 0 0]
    }
    set rows
} -result {24 32 24 33}

test net-cell-1 {XOR2 pins in order, one capacitance a rail, eight leakage states, energy the mean of the moving states} -body {
    set library [xor2_library $xor2 $::bases]
    set cell [ulrec::char::group $library cell case_xor2]
    set pins [lmap pin [ulrec::char::groups $cell pin] { dict get $pin name }]
    set caps [lmap rail {A B_N} { ulrec::char::attribute [ulrec::char::group $cell pin $rail] capacitance }]
    set whens [lmap group [ulrec::char::groups $cell leakage_power] { ulrec::char::attribute $group when }]
    set power [ulrec::char::group [ulrec::char::group $cell pin Y] internal_power]
    list $pins $caps [llength $whens] [lindex $whens 5] \
        [lindex [ulrec::char::attribute [ulrec::char::group $power rise_power] values] 0 0] \
        [ulrec::char::attribute [ulrec::char::group $cell pin Y_N] function]
} -result {{A A_N B B_N PWR Y Y_N} {0.004025 0.007025} 8 {A & !A_N & !B & B_N & PWR} 3.5 {(IQN & PWR)}}

test net-cell-2 {a cell without the results of every side state fails} -body {
    set results [xor2_results $xor2 $::bases]
    ulrec::char::stage_cell $xor2 29.03 [dict remove $results {1 0 1 0}]
} -returnCodes error -result {char: case_xor2 has no results in side state a10b10}

test net-specify-1 {the Verilog of an XOR2 times every rail on both data edges, delays from the plain arcs} -body {
    set library [xor2_library $xor2 $::bases]
    set text [ulrec::char::specify $library case_xor2 pfal]
    list [regexp -all {\$setuphold\(posedge PWR, (pos|neg)edge (A|A_N|B|B_N), } $text] \
        [string match "*(PWR => Y) = (3.5, 103);*" $text]
} -result {8 1}

# ngspice output of an XOR2 deck in a01b01 whose every figure is 1
proc xor2_output {} {
    set points [expr {[llength [ulrec::char::get transitions]] * [llength [ulrec::char::get loads]]}]
    set lines {"leakage_idle = 1E-10" "leakage_active = 2E-10"}
    foreach rail {A A_N B B_N} {
        lappend lines "cap $rail = 4.6E-15"
    }
    for {set index 0} {$index < $points} {incr index} {
        foreach name {recover_delay recover_slew energy_changed energy_same energy_stored pwr_cap} {
            lappend lines "$name $index = 1"
        }
        foreach pin {A B} {
            lappend lines "evaluate_delay $pin $index = 1" "evaluate_slew $pin $index = 1"
        }
    }
    foreach pin {A B} {
        lappend lines "setup $pin 0 = 1" "hold $pin 0 = 1" "hold_kept $pin 0 = 1"
    }
    join $lines \n
}

test net-results-1 {a complete XOR2 run is read} -body {
    dict size [ulrec::char::results [xor2_output] $xor2 {0 1 0 1}]
} -result [expr {2 + 4 + 20 * 10 + 6}]

test net-results-2 {a missing, a garbled and a stray XOR2 result line each fail} -body {
    set output [xor2_output]
    lmap text [list [string map {"hold_kept B 0 = 1\n" ""} "$output\n"] \
            [string map {"cap B_N = 4.6E-15" "cap B_N = 4.6fF"} $output] \
            [string map {"evaluate_delay B 7 = 1" "evaluate_delay B 7 = nan"} $output] \
            "$output\nsetup C 0 = 1"] {
        catch {ulrec::char::results $text $::xor2 {0 1 0 1}} message
        set message
    }
} -result {{char: ngspice gave no hold_kept B 0} {char: ngspice gave '4.6fF' for cap B_N} {char: ngspice gave 'nan' for evaluate_delay B 7} {char: ngspice gave setup C 0, which the deck of case_xor2 in a01b01 does not measure}}

# The search of the decks, run in ngspice around a trial that passes while
# x lies at or below a boundary.  Inside the window it states the boundary
# within one step on the safe side; a boundary just past the window leaves
# both ends passing, and the search says unbounded, which the reader refuses.
proc search_at {boundary} {
    set trial "if \$x le [format %.9g $boundary]\n  set passed = 1\nelse\n  set passed = 0\nend\n"
    set window [ulrec::char::search_window 1.5 1.5]
    set text "* search at its limits\nv1 a 0 1\nr1 a 0 1k\n.control\n"
    append text [ulrec::char::search setup "setup A 0" $trial $window]
    append text "quit\n.endc\n.end\n"
    set output [run_deck [scratch_folder search] $text]
    if {![regexp {setup A 0 = (\S+)} $output -> value]} {
        error "no search result in: [string range $output end-300 end]"
    }
    return $value
}

test net-search-1 {the search states a boundary inside its window within one step on the safe side} -body {
    set window [ulrec::char::search_window 1.5 1.5]
    set step [ulrec::char::search_step 1.5 1.5]
    set rows {}
    foreach share {0.999 -0.999 0.3} {
        set boundary [expr {$share * $window}]
        set stated [search_at $boundary]
        lappend rows [expr {-$stated >= $boundary - $step - 1e-15 && -$stated <= $boundary + 1e-15}]
    }
    list $rows [format "%.2f ps window %.3f ns" [expr {$step * 1e12}] [expr {$window * 1e9}]]
} -result {{1 1 1} {2.64 ps window 2.700 ns}}

test net-search-2 {a boundary just past the window is unbounded, and the reader fails on it} -body {
    set window [ulrec::char::search_window 1.5 1.5]
    set stated [search_at [expr {1.001 * $window}]]
    set output [string map [list "setup A 0 = 1" "setup A 0 = $stated"] [xor2_output]]
    list $stated [catch {ulrec::char::results $output $::xor2 {0 1 0 1}} message] $message
} -result {unbounded 1 {char: ngspice gave 'unbounded' for setup A 0}}

# The setup bench: a stated value must store in every state and history
# behind it, the short one must fail in at least one
test net-bench-1 {the bench's verdicts over several side states} -body {
    set items {{A setup rise 0.05 0.03 {s1 s2} {t1 t2}}}
    lmap results [list {s1 1 s2 1 t1 1 t2 0} {s1 1 s2 0 t1 0 t2 0} {s1 1 s2 1 t1 1 t2 1}] {
        lrange [lindex [ulrec::char::bench_verdicts $items $results] 0] end-1 end
    }
} -result {{1 1} {0 1} {1 0}}

test net-bench-2 {a bench result that is missing fails} -body {
    ulrec::char::bench_verdicts {{A setup rise 0.05 0.03 {s1 s2} {t1 t2}}} {s1 1 t1 0 t2 0}
} -returnCodes error -result {char: no bench result s2}

test net-bench-3 {the bench tries every state and history behind a table, once for a rail and its complement} -body {
    set library [xor2_library $xor2 $::bases]
    lassign [ulrec::char::bench_plan $xor2 $library 1.5 1.5] trials items
    set setup [lindex $items 0]
    set hold [lindex $items 2]
    list [llength $trials] [llength $items] [llength [lindex $setup 5]] [llength [lindex $hold 5]] \
        [lsort -unique [lmap trial $trials { lindex $trial 7 }]]
} -result {48 16 2 4 {kept turned}}

# The A pin of the PFAL XOR2 schematic gates two NMOS of 0.96 x 0.22 um, 0.42
# um2 of gate at the kit's toxo (15.4 fF/um2 for 2.24 nm).  With the source
# and drain at 0 V the gate is inverted only above the threshold, about
# 0.35 V for L = 0.22 um at typical (the architecture's table gives 0.383 and
# 0.330 V at 0.18 and 0.25 um), so the charge over the swing is about Cox W L
# (VDD - Vt) / VDD, 4.6 fF at 1.2 V.  A figure twice or half that fails.
test net-hand-1 {the XOR2 schematic's A capacitance against the gate area} -body {
    set in [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]]
    set models [read $in]
    close $in
    if {![regexp {toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'} $models -> toxo]} {
        error "no NMOS toxo in the kit's model parameters"
    }
    set netlist [file join $::root cells ulrec_pfal_xor2_1.spice]
    set in [open $netlist]
    set area 0
    foreach line [split [read $in] \n] {
        if {[regexp {^X\S+\s+\S+\s+A\s+\S+\s+\S+\s+sg13_lv_nmos\s+w=([0-9.]+)u\s+l=([0-9.]+)u} $line -> w l]} {
            set area [expr {$area + $w * $l}]
        }
    }
    close $in
    set corner [dict get [ulrec::char::corners [file join $::root signoff ulrec.limits.toml]] typ_1p20V_25C]
    set vdd [dict get $corner vdd]
    set hand [expr {3.9 * 8.854e-12 / $toxo * $area * 1e-12 * ($vdd - 0.35) / $vdd}]
    set stage [ulrec::char::stage_of ulrec_pfal_xor2_1]
    set folder [scratch_folder hand]
    ulrec::char::spiceinit $folder
    set text [ulrec::char::header $stage $corner $netlist [ulrec::char::ports $netlist ulrec_pfal_xor2_1] test {1 0 0 1}]
    append text ".control\n[ulrec::char::capacitance_point $stage $vdd {1 0 0 1}]quit\n.endc\n.end\n"
    set output [run_deck $folder $text]
    if {![regexp {cap A = (\S+)} $output -> measured] || ![ulrec::measure::finite $measured]} {
        error "no capacitance of A in: [string range $output end-300 end]"
    }
    set ratio [expr {$measured / $hand}]
    list [expr {$ratio > 0.75 && $ratio < 1.33}] [format "%.2f fF against %.2f fF from the gate oxide" [expr {$measured * 1e15}] [expr {$hand * 1e15}]]
} -match glob -result {1 *}

foreach folder [lsort -unique $scratch_folders] {
    file delete -force $folder
}
