# XOR2 chain bench: input states, levels, decks and figures

set root [file dirname [file dirname [file normalize [info script]]]]
set xor2_scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ulrec-chain-xor2-[pid]]
file mkdir $xor2_scratch

# Stimulus

test xor2-stimulus-1 {the bench's states: the last two of the de Bruijn sequence, the sequence, its first state again} -body {
    set states [ulrec::chain::input_states 2]
    list $states [ulrec::chain::gate_judged pfal_xor2] [ulrec::chain::gate_periods pfal_xor2] \
        [ulrec::chain::check_pairs $states 2]
} -result {{3 3 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0} 17 20 {}}

# counted here apart from check_pairs: each of the 16 ordered pairs once
# among the judged periods, and the wrap-around pair 3 0 with both its
# states judged
test xor2-stimulus-2 {the judged periods hold every ordered pair of input states once, wrap-around included} -body {
    set states [lrange [ulrec::chain::input_states 2] 2 end]
    set counts [dict create]
    for {set first 0} {$first < 4} {incr first} {
        for {set second 0} {$second < 4} {incr second} {
            dict set counts "$first $second" 0
        }
    }
    for {set n 1} {$n < [llength $states]} {incr n} {
        dict incr counts [lrange $states $n-1 $n]
    }
    list [dict size $counts] [tcl::mathfunc::min {*}[dict values $counts]] \
        [tcl::mathfunc::max {*}[dict values $counts]] [lrange $states end-1 end]
} -result {16 1 1 {3 0}}

test xor2-stimulus-3 {without its repeated first state the sequence lacks the wrap-around pair and is refused} -body {
    ulrec::chain::check_pairs [lrange [ulrec::chain::input_states 2] 0 end-1] 2
} -returnCodes error -result {chain: the judged periods never hold the input states {3 0} in a row}

# state 10 from 1 to 3 turns 3 1 1 2 into 3 1 3 2, losing 1 1 and 1 2
test xor2-stimulus-4 {a state changed in the middle of the sequence loses the two pairs around it} -body {
    ulrec::chain::check_pairs [lreplace [ulrec::chain::input_states 2] 10 10 3] 2
} -returnCodes error -result {chain: the judged periods never hold the input states {1 1}, {1 2} in a row}

# 3 then 0 occurs only from the last settling period into the first judged one
test xor2-stimulus-5 {a pair seen only across the settling periods is not counted} -body {
    ulrec::chain::check_pairs {0 3 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3} 2
} -returnCodes error -result {chain: the judged periods never hold the input states {3 0} in a row}

test xor2-stimulus-6 {a state beyond the inputs, or not a number, is refused} -body {
    list [catch {ulrec::chain::check_pairs {0 0 4} 2} one] $one [catch {ulrec::chain::check_pairs {0 x 1} 2} two] $two
} -result {1 {chain: '4' is not an input state of 2 inputs} 1 {chain: 'x' is not an input state of 2 inputs}}

# Expected levels by voltage, worked out for the states 0 1 2 3 3 0, which
# are (A, B) = 00 01 10 11 11 00:
#   stage 1a holds not A   1 1 0 0 0 1     stage 3 holds A ^ B       0 1 1 0 0 0
#   stage 2a holds A       0 0 1 1 1 0     stage 4 holds not A ^ B   1 0 0 1 1 1
#   stage 1b holds not B   1 0 1 0 0 1     stage 5 holds A ^ B       0 1 1 0 0 0
#   stage 2b holds B       0 1 0 1 1 0
test xor2-levels-1 {levels of every judged stage for a short sequence, the same in both families} -body {
    lmap gate {pfal_xor2 ipfal_xor2} {
        lmap label [ulrec::chain::gate_stages $gate] {
            list $label [ulrec::chain::gate_levels $gate {0 1 2 3 3 0} $label]
        }
    }
} -result [lrepeat 2 {{1a {1 1 0 0 0 1}} {2a {0 0 1 1 1 0}} {1b {1 0 1 0 0 1}} {2b {0 1 0 1 1 0}} {3 {0 1 1 0 0 0}} {4 {1 0 0 1 1 1}} {5 {0 1 1 0 0 0}}}]

test xor2-levels-2 {a stage that is not in the chain is refused} -body {
    list [catch {ulrec::chain::gate_levels pfal_xor2 {0 1} 1c} one] $one [catch {ulrec::chain::gate_levels pfal_xor2 {0 1} y} two] $two
} -result {1 {chain: pfal_xor2 has no input path c} 1 {chain: 'y' names no stage}}

# Hold schedule and energy window

test xor2-holds-1 {stage 3 holds state 0 first, from 30 ns, and stage 1b one half period earlier} -body {
    set states [ulrec::chain::input_states 2]
    set three [lindex [ulrec::chain::schedule 100e6 3 [ulrec::chain::gate_levels pfal_xor2 $states 3]] 0]
    set one [lindex [ulrec::chain::schedule 100e6 1 [ulrec::chain::gate_levels pfal_xor2 $states 1b]] 0]
    list [lmap value $three { format %.4g $value }] [lmap value $one { format %.4g $value }] \
        [llength [ulrec::chain::schedule 100e6 3 [ulrec::chain::gate_levels pfal_xor2 $states 3]]]
} -result {{2 3.125e-08 3.025e-08 3.25e-08 0} {2 2.625e-08 2.525e-08 2.75e-08 1} 17}

test xor2-holds-2 {energy is read over exactly the 17 judged periods, from stage 3's first evaluation of them} -body {
    lmap value [ulrec::chain::energy_window 100e6 [ulrec::chain::gate_judged pfal_xor2]] { format %.4g $value }
} -result {2.75e-08 1.975e-07 17}

# Decks

test xor2-deck-1 {the deck names its writer, and stage 3 takes the cell's port order with its own supplies} -body {
    lmap gate {pfal_xor2 ipfal_xor2} {
        set deck [ulrec::chain::gate_deck $gate "tclsh tcl/write_views.tcl"]
        list [lindex [split $deck \n] 0] \
            [regexp -line "^X3 a3 an3 b3 bn3 pwr3 y3 yn3 vdd3 vss3 ulrec_${gate}_1\$" $deck]
    }
} -result {{{* chain_pfal_xor2: written by tclsh tcl/write_views.tcl} 1} {{* chain_ipfal_xor2: written by tclsh tcl/write_views.tcl} 1}}

test xor2-deck-2 {each input comes through two of the family's inverters from its own stimulus, each output through three at the fanout} -body {
    set deck [ulrec::chain::gate_deck ipfal_xor2 test]
    list [regexp -all -line {^X[12][AB] .* ulrec_ipfal_inv_1$} $deck] \
        [regexp -line {^X1A y0a yn0a pc1 y1a yn1a vdd vss } $deck] [regexp -line {^X2B y1b yn1b pc2 y2b yn2b vdd vss } $deck] \
        [regexp -all -line {^X[456] .* ulrec_ipfal_inv_1 m=\{fanout\}$} $deck] \
        [regexp -line {^X4 y3x yn3x pc4 y4 yn4 vdd vss } $deck] \
        [regexp -all -line {^V(A|AN|B|BN)0 (y|yn)0(a|b) 0 PWL\($} $deck]
} -result {4 1 1 3 1 4}

test xor2-deck-3 {stage 3's 0 V sources, each from the outside node to the cell's pin} -body {
    set deck [ulrec::chain::gate_deck pfal_xor2 test]
    lmap line {{VA3 y2a a3 0} {VAN3 yn2a an3 0} {VB3 y2b b3 0} {VBN3 yn2b bn3 0} {VY3 y3x y3 0} {VYN3 yn3x yn3 0}} {
        regexp -line "^$line\$" $deck
    }
} -result {1 1 1 1 1 1}

test xor2-deck-4 {no estimate replica and no sweeps: eight stages, one transient and one data file} -body {
    lmap gate {pfal_xor2 ipfal_xor2} {
        set deck [ulrec::chain::gate_deck $gate test]
        list [lmap line [regexp -all -inline -line {^X\S+} $deck] { set line }] \
            [regexp -all -line {^(B|I)} $deck] [regexp -all -line {^(dc|alter) } $deck] \
            [regexp -all -line {^wrdata } $deck] [string match *estimate* $deck] \
            [regexp -all -line {^\.tran \{step\} \{20\*period\} 0 \{step\}$} $deck]
    }
} -result [lrepeat 2 {{X1A X2A X1B X2B X3 X4 X5 X6} 0 0 1 0 1}]

# the periods in which a rail's source leaves idle
proc xor2_pulses {deck source} {
    if {![regexp -line "^$source \\S+ 0 PWL\\(\$((\\n\\+ \[^\\n\]*)*)" $deck -> points]} {
        error "no source $source"
    }
    lmap {match period} [regexp -all -inline {\{(\d+)\*period\+quarter\}} $points] { set period }
}

test xor2-deck-5 {each rail pulses in the periods its input state asks for, PFAL rising, IPFAL falling from VDD} -body {
    set states [ulrec::chain::input_states 2]
    set a [lmap state $states { expr {$state >> 1} }]
    set b [lmap state $states { expr {$state & 1} }]
    set expected [list [lsearch -all $a 1] [lsearch -all $a 0] [lsearch -all $b 1] [lsearch -all $b 0]]
    set pfal [ulrec::chain::gate_deck pfal_xor2 test]
    set ipfal [ulrec::chain::gate_deck ipfal_xor2 test]
    list [expr {[lmap source {VA0 VAN0 VB0 VBN0} { xor2_pulses $pfal $source }] eq $expected}] \
        [expr {[lmap source {VAN0 VA0 VBN0 VB0} { xor2_pulses $ipfal $source }] eq $expected}] \
        [regexp -line {^VA0 y0a 0 PWL\(\n\+ 0 0\n} $pfal] [regexp -line {^VA0 y0a 0 PWL\(\n\+ 0 \{vdd\}\n} $ipfal] \
        [regexp -line {^VPC3 pwr3 0 PULSE\(\{vdd\} 0 \{3\*quarter\}} $ipfal]
} -result {1 1 1 1 1}

test xor2-deck-6 {an unknown gate is refused} -body {
    ulrec::chain::gate_deck pfal_nand2 test
} -returnCodes error -result {chain: unknown gate 'pfal_nand2'}

# Wired chain

proc xor2_read {name} {
    set in [open [file join $::root benches $name]]
    set text [read $in]
    close $in
    return $text
}

# what is wrong with a deck's capacitors against the XOR2's wired chain
proc xor2_wire_faults {deck} {
    set expected {y1a yn1a y2a yn2a y1b yn1b y2b yn2b y3x yn3x y4 yn4 y5 yn5}
    set faults {}
    set seen {}
    foreach line [split $deck \n] {
        if {![regexp -nocase {^c} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name net ground value
        if {[llength $fields] != 4} {
            lappend faults "$name is not two nodes and a value"
        }
        if {$net ni $expected} {
            lappend faults "$name on $net"
        } elseif {$net in $seen} {
            lappend faults "$name on $net again"
        }
        if {$ground ne "vss"} {
            lappend faults "$name to $ground"
        }
        if {$value ne "{wire}"} {
            lappend faults "$name takes $value"
        }
        lappend seen $net
    }
    foreach net $expected {
        if {$net ni $seen} {
            lappend faults "no wire on $net"
        }
    }
    return $faults
}

test xor2-wired-1 {the committed wired decks: {wire} on each of the fourteen nets between stages, to vss} -body {
    lmap name {chain_pfal_xor2_wired.sp chain_ipfal_xor2_wired.sp} { xor2_wire_faults [xor2_read $name] }
} -result {{} {}}

test xor2-wired-2 {the plain decks hold no capacitor, and the wired deck sets wire by default} -body {
    list {*}[lmap name {chain_pfal_xor2.sp chain_ipfal_xor2.sp} { regexp -nocase -line {^c} [xor2_read $name] }] \
        [regexp -line {^\.param vdd=1\.2 fanout=1 freq=100e6 wire=2e-15$} [xor2_read chain_pfal_xor2_wired.sp]] \
        [string match "* the wired chain: *" [lindex [split [xor2_read chain_ipfal_xor2_wired.sp] \n] 1]]
} -result {0 0 1 1}

test xor2-wired-3 {the wired deck is the plain one with the wire added} -body {
    lmap gate {pfal_xor2 ipfal_xor2} {
        set kept {}
        foreach wired {0 1} {
            lappend kept [lmap line [split [ulrec::chain::gate_deck $gate test $wired] \n] {
                if {[regexp {^(\* |CW|\.param vdd)} $line] || $line eq ""} { continue }
                set line
            }]
        }
        expr {[lindex $kept 0] eq [lindex $kept 1]}
    }
} -result {1 1}

test xor2-wired-4 {a wire on stage 3's pin, a fixed value, a wire to the wrong node and a missing wire are all seen} -body {
    set deck [string map {"CWY3X y3x vss" "CWY3X y3 vss" "CWYN5 yn5 vss {wire}" "CWYN5 yn5 vss 5f"
        "CWY1B y1b vss" "CWY1B y1b 0" "CWYN2A yn2a vss {wire}\n" ""} [ulrec::chain::gate_deck pfal_xor2 test 1]]
    xor2_wire_faults $deck
} -result {{CWY1B to 0} {CWY3X on y3} {CWYN5 takes 5f} {no wire on yn2a} {no wire on y3x}}

test xor2-wired-5 {the committed decks are the writer's} -body {
    set command "tclsh tcl/write_views.tcl"
    lmap gate {pfal_xor2 ipfal_xor2} {
        list [expr {[xor2_read chain_$gate.sp] eq [ulrec::chain::gate_deck $gate $command]}] \
            [expr {[xor2_read chain_${gate}_wired.sp] eq [ulrec::chain::gate_deck $gate $command 1]}]
    }
} -result {{1 1} {1 1}}

# Figures on an ideal chain: each judged stage's asserted output follows its
# power clock and 1 uA flows in at PWR3 and out at VSS3.  options:
#   changes  {label n} to the shares of the clock that the asserted and the
#            other output reach in that hold
#   stage3   a function of the input bits a and b that stage 3 computes in
#            place of the gate's
#   constants  columns held at a constant value, in place of the default
#              currents and levels
proc xor2_trapezoid {time phase period amplitude} {
    set quarter [expr {$period / 4.0}]
    set t [expr {fmod($time - $phase * $quarter + 4 * $period, $period)}]
    if {$t < $quarter} { return [expr {$amplitude * $t / $quarter}] }
    if {$t < 2 * $quarter} { return $amplitude }
    if {$t < 3 * $quarter} { return [expr {$amplitude * (3 * $quarter - $t) / $quarter}] }
    return 0.0
}

proc xor2_chain {path gate options} {
    set vdd 1.2
    set period 1e-8
    set inverted [string match ipfal* $gate]
    set states [ulrec::chain::input_states 2]
    set changes [expr {[dict exists $options changes] ? [dict get $options changes] : {}}]
    set levels [dict create]
    foreach label [ulrec::chain::gate_stages $gate] {
        dict set levels $label [ulrec::chain::gate_levels $gate $states $label]
    }
    if {[dict exists $options stage3]} {
        dict set levels 3 [lmap state $states {
            apply [list {a b} [list expr [dict get $options stage3]]] [expr {$state >> 1}] [expr {$state & 1}]
        }]
    }
    set constants [dict create i(vpc3) -1e-6 i(vvss3) 1e-6 v(vdd3) $vdd]
    if {[dict exists $options constants]} {
        set constants [dict merge $constants [dict get $options constants]]
    }
    set columns [ulrec::chain::gate_columns $gate]
    set out [open $path w]
    puts $out "time [join $columns]"
    for {set step 0} {$step <= 40 * [ulrec::chain::gate_periods $gate]} {incr step} {
        set time [expr {$step * $period / 40.0}]
        set row [list $time]
        foreach column $columns {
            set value 0.0
            if {[regexp {^v\((yn|y)(\d)([ab]?)\)$} $column -> rail stage path]} {
                set n [expr {int(floor(($time - $stage * $period / 4.0) / $period))}]
                if {$n >= 0 && $n < [llength $states]} {
                    set level [lindex [dict get $levels $stage$path] $n]
                    lassign {1 0} high low
                    if {[dict exists $changes "$stage$path $n"]} {
                        lassign [dict get $changes "$stage$path $n"] high low
                    }
                    set asserted [expr {(($rail eq "y") == $level) != $inverted}]
                    set share [expr {$asserted ? $high : $low}]
                    set value [expr {$share * [xor2_trapezoid $time $stage $period $vdd]}]
                }
                if {$inverted} { set value [expr {$vdd - $value}] }
            } elseif {$column eq "v(pwr3)"} {
                set value [xor2_trapezoid $time 3 $period $vdd]
                if {$inverted} { set value [expr {$vdd - $value}] }
            } elseif {[dict exists $constants $column]} {
                set value [dict get $constants $column]
            }
            lappend row $value
        }
        puts $out $row
    }
    close $out
}

# Runs the figures script on a run folder that holds the given file as the
# chain's data, or no data for an empty path; returns the exit status, the
# figures as a dict and standard error
proc xor2_figures {path gate} {
    set folder [file join $::xor2_scratch run]
    file delete -force $folder
    file mkdir $folder
    if {$path ne ""} {
        file copy $path [file join $folder [ulrec::chain::get data]]
    }
    set errors [file join $::xor2_scratch stderr.txt]
    set status [catch {exec tclsh [file join $::root tcl chain_figures.tcl] $gate $folder 1.2 100e6 1 2>$errors} output]
    set in [open $errors]
    set message [string trim [read $in]]
    close $in
    set figures [dict create]
    if {!$status} {
        foreach line [split $output \n] {
            lassign [split $line =] name value
            dict set figures [string trim $name] [string trim $value]
        }
    }
    list $status $figures $message
}

# the named figures of an ideal chain with the given options
proc xor2_changed {gate options names} {
    set path [file join $::xor2_scratch changed.dat]
    xor2_chain $path $gate $options
    lassign [xor2_figures $path $gate] status figures message
    if {$status} {
        error $message
    }
    lmap name $names { dict get $figures $name }
}

test xor2-figures-1 {an ideal chain: no errors, full levels, 6 fJ a period from 1 uA on the trapezoid, and no estimate} -body {
    lmap gate {pfal_xor2 ipfal_xor2} {
        set path [file join $xor2_scratch ideal.dat]
        xor2_chain $path $gate {}
        lassign [xor2_figures $path $gate] status figures message
        list $status $message $figures
    }
} -result [lrepeat 2 {0 {} {errors 0 hold_high_pct 100 hold_low_pct 0 energy_fj 6 energy_pwr_fj 6 energy_ref_fj 0 energy_ports_fj 0 stage1a_errors 0 stage2a_errors 0 stage1b_errors 0 stage2b_errors 0 stage4_errors 0 stage5_errors 0 all_stage_errors 0 stage5_hold_high_pct 100 stage5_hold_low_pct 0}}]

# stage 3 is judged against A ^ B: XNOR is wrong in all 17 judged holds, and
# AND in the 12 whose state is not 0
test xor2-figures-2 {a stage 3 that computes XNOR or AND is wrong where its value differs from A ^ B} -body {
    list [xor2_changed pfal_xor2 {stage3 {!($a ^ $b)}} {errors hold_high_pct hold_low_pct all_stage_errors stage4_errors}] \
        [xor2_changed ipfal_xor2 {stage3 {$a & $b}} {errors all_stage_errors}]
} -result {{17 0 100 17 0} {12 12}}

test xor2-figures-3 {a wrong hold in an input path counts in all_stage_errors and its stage's errors, not in errors} -body {
    list [xor2_changed pfal_xor2 {changes {{1b 7} {0 1}}} {errors stage1b_errors stage1a_errors all_stage_errors}] \
        [xor2_changed ipfal_xor2 {changes {{2a 12} {0 1}}} {errors stage2a_errors stage2b_errors all_stage_errors}]
} -result {{0 1 0 1} {0 1 0 1}}

test xor2-figures-4 {wrong holds of both input paths, stage 3 and stage 5 add up} -body {
    xor2_changed pfal_xor2 {changes {{1a 4} {0 1} {2b 9} {0 1} {3 15} {0 1} {5 18} {0 1}}} \
        {errors stage1a_errors stage2b_errors stage5_errors all_stage_errors}
} -result {1 1 1 1 4}

test xor2-figures-5 {a wrong level in a settling period is not judged} -body {
    xor2_changed pfal_xor2 {changes {{1b 1} {0 1} {3 1} {0 1}}} {errors all_stage_errors}
} -result {0 0}

test xor2-figures-6 {an input path's true output just under half the amplitude at mid-hold is an error, just over it is not} -body {
    list [xor2_changed pfal_xor2 {changes {{1a 6} {0.499 0}}} {all_stage_errors stage1a_errors}] \
        [xor2_changed pfal_xor2 {changes {{1a 6} {0.501 0}}} {all_stage_errors stage1a_errors}] \
        [xor2_changed ipfal_xor2 {changes {{2b 6} {1 0.501}}} {all_stage_errors stage2b_errors}] \
        [xor2_changed ipfal_xor2 {changes {{2b 6} {1 0.499}}} {all_stage_errors stage2b_errors}]
} -result {{1 1} {0 0} {1 1} {0 0}}

test xor2-figures-7 {the lowest true and highest other level of stages 3 and 5 are kept, lower true first} -body {
    xor2_changed pfal_xor2 {changes {{3 6} {0.92 0.03} {3 9} {0.95 0.07} {5 4} {0.93 0.02} {5 11} {0.96 0.06}}} \
        {hold_high_pct hold_low_pct stage5_hold_high_pct stage5_hold_low_pct}
} -result {92 7 93 6}

test xor2-figures-8 {the lowest true and highest other level of stages 3 and 5 are kept, lower true second} -body {
    xor2_changed ipfal_xor2 {changes {{3 6} {0.95 0.07} {3 9} {0.92 0.03} {5 4} {0.96 0.06} {5 11} {0.93 0.02}}} \
        {hold_high_pct hold_low_pct stage5_hold_high_pct stage5_hold_low_pct}
} -result {92 7 93 6}

# 1 uA in at PWR3 and out at a pin held at 0.3 V: 6 fJ from PWR, less
# 0.3 V x 1 uA x 10 ns = 3 fJ that leaves through the pin
test xor2-figures-9 {the energy counts the B and B_N terminals of stage 3} -body {
    lmap pin {bn3 b3} {
        xor2_changed pfal_xor2 [list constants [list i(vvss3) 0.0 i(v$pin) -1e-6 v($pin) 0.3]] \
            {energy_fj energy_pwr_fj energy_ports_fj}
    }
} -result {{3 6 -3} {3 6 -3}}

test xor2-figures-10 {a B_N current that the other terminals do not return stops the script} -body {
    set path [file join $xor2_scratch unbalanced.dat]
    xor2_chain $path pfal_xor2 {constants {i(vbn3) 1e-6}}
    lassign [xor2_figures $path pfal_xor2] status figures message
    list $status $message
} -result {1 {chain_figures: chain: the currents into stage 3 add up to 1e-6 A against a largest current of 1e-6 A}}

test xor2-figures-11 {a missing, a garbled or an inverter chain's data file stops the script} -body {
    lmap path [list "" [file join $root tests cases chain_xor2_garbled.dat] [file join $root tests cases chain_xor2_inverter.dat]] {
        lassign [xor2_figures $path ipfal_xor2] status figures message
        list $status $message
    }
} -result {{1 {chain_figures: measure: no waveform file */chain.dat}} {1 {chain_figures: measure: */chain.dat line 3 has not 31 fields}} {1 {chain_figures: measure: the waveform file has no column v(b3)}}} -match glob

test xor2-figures-12 {data without an input path's output stops the figures} -body {
    set path [file join $xor2_scratch ideal.dat]
    xor2_chain $path pfal_xor2 {}
    set data [dict remove [ulrec::measure::read_data $path] v(yn2b)]
    ulrec::chain::gate_figures pfal_xor2 $data 1.2 100e6
} -returnCodes error -result {measure: the waveform file has no column v(yn2b)}

file delete -force $xor2_scratch
