# Chain bench: stimulus, hold schedule, decks and the figures script

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test chain]
file mkdir $scratch

test stimulus-1 {the LFSR of x^7 + x^6 + 1 repeats after 127 bits with 64 ones} -body {
    set bits [ulrec::chain::sequence 254]
    list [expr [join [lrange $bits 0 126] +]] [expr {[lrange $bits 0 126] eq [lrange $bits 127 end]}] \
        [expr {[lrange $bits 0 125] eq [lrange $bits 1 126]}]
} -result {64 1 0}

test stimulus-2 {a seed of zero is refused} -body {
    ulrec::chain::sequence 10 {7 6} 0
} -returnCodes error -result {chain: seed 0 leaves the LFSR stuck at zero}

test stimulus-3 {the bench's own stimulus: 2 settling and 32 judged bits, every transition four times or more} -body {
    set counts [ulrec::chain::transitions [ulrec::chain::bits]]
    list [llength [ulrec::chain::bits]] [tcl::mathfunc::min {*}[dict values $counts]]
} -result {34 5}

# stage 3 inverts three times: its level is the complement of the bit
test stimulus-4 {transitions are counted on stage 3 from the first judged bit} -body {
    ulrec::chain::transitions {1 1 0 0 1 1}
} -result {00 1 01 1 10 1 11 1}

test stimulus-5 {a transition seen four times passes} -body {
    ulrec::chain::check_stimulus {0 0 0 0 0 0 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1}
} -result {}

test stimulus-6 {a transition seen three times is refused} -body {
    ulrec::chain::check_stimulus {0 0 0 0 0 1 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1}
} -returnCodes error -result {chain: the stimulus holds transition 11 3 times at stage 3, fewer than 4}

test holds-1 {stage 3 holds bit 2 from 30 ns, judged from 30.25 ns, at 100 MHz} -body {
    set first [lindex [ulrec::chain::holds 100e6 3] 0]
    lmap value $first { format %.4g $value }
} -result {2 3.125e-08 3.025e-08 3.25e-08 1}

test holds-2 {stage 1 holds one quarter earlier than stage 2, and has the opposite level} -body {
    set one [lindex [ulrec::chain::holds 100e6 1] 0]
    set two [lindex [ulrec::chain::holds 100e6 2] 0]
    list [format %.4g [expr {[lindex $two 3] - [lindex $one 3]}]] [expr {[lindex $one 4] != [lindex $two 4]}]
} -result {2.5e-09 1}

test holds-3 {energy is read over exactly 32 periods, from stage 3's evaluation of bit 2} -body {
    lmap value [ulrec::chain::energy_window 100e6] { format %.4g $value }
} -result {2.75e-08 3.475e-07 32}

test deck-1 {the deck names its writer on its first line} -body {
    lindex [split [ulrec::chain::deck pfal "tclsh tcl/write_views.tcl"] \n] 0
} -result {* chain_pfal: written by tclsh tcl/write_views.tcl}

test deck-2 {stages 4, 5 and the load stage take the fanout, stage 3 its own supplies} -body {
    set deck [ulrec::chain::deck pfal test]
    list [regexp -all -line {^X[456] .* m=\{fanout\}$} $deck] \
        [regexp -line {^X3 a3 an3 pwr3 y3 yn3 vdd3 vss3 ulrec_pfal_inv_1$} $deck] \
        [regexp -line {^X4 y3x yn3x pc4 y4 yn4 vdd vss ulrec_pfal_inv_1 } $deck]
} -result {3 1 1}

# the sense sources point into stage 3, and A takes Y of stage 2
test deck-6 {stage 3's 0 V sources, each from the outside node to the cell's pin} -body {
    set deck [ulrec::chain::deck pfal test]
    lmap line {{VA3 y2 a3 0} {VAN3 yn2 an3 0} {VY3 y3x y3 0} {VYN3 yn3x yn3 0}} {
        regexp -line "^[string map {( \\( ) \\)} $line]\$" $deck
    }
} -result {1 1 1 1}

test deck-3 {IPFAL clocks idle at VDD and fall to evaluate} -body {
    regexp -line {^VPC3 pwr3 0 PULSE\(\{vdd\} 0 \{3\*quarter\}} [ulrec::chain::deck ipfal test]
} -result 1

test deck-4 {the run is 35 periods at 200 steps a period} -body {
    set deck [ulrec::chain::deck mpfal test]
    list [regexp -line {^\.tran \{step\} \{35\*period\} 0 \{step\}$} $deck] \
        [regexp {step=\{1/\(200\*freq\)\}} $deck]
} -result {1 1}

test deck-5 {an unknown family is refused} -body {
    ulrec::chain::deck nokit test
} -returnCodes error -result {chain: unknown family 'nokit'}

# Wired chain: a capacitor of {wire} from each rail of every net between
# stages to vss, beyond stage 3's sense sources

proc read_deck {name} {
    set in [open [file join $::root benches $name]]
    set text [read $in]
    close $in
    return $text
}

# what is wrong with a deck's capacitors against the wired chain's
proc wire_faults {deck} {
    set expected {y1 yn1 y2 yn2 y3x yn3x y4 yn4 y5 yn5}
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

test wired-1 {the committed wired decks: {wire} on each of the ten nets between stages, to vss} -body {
    lmap name {chain_pfal_wired.sp chain_ipfal_wired.sp} { wire_faults [read_deck $name] }
} -result {{} {}}

test wired-2 {the plain decks hold no capacitor} -body {
    lmap name {chain_pfal.sp chain_ipfal.sp chain_mpfal.sp chain_pfal_meas.sp} {
        regexp -nocase -line {^c} [read_deck $name]
    }
} -result {0 0 0 0}

test wired-3 {the wired deck names itself and its writer, and sets wire by default} -body {
    set deck [ulrec::chain::deck ipfal test 1]
    list [lindex [split $deck \n] 0] [string match "* the wired chain: *" [lindex [split $deck \n] 1]] \
        [regexp -line {^\.param vdd=1\.2 fanout=1 freq=100e6 wire=2e-15$} $deck] \
        [regexp -line {^\.param .*wire} [ulrec::chain::deck ipfal test]]
} -result {{* chain_ipfal_wired: written by test} 1 1 0}

test wired-4 {the wired deck is the plain one with the wire added} -body {
    set plain [split [ulrec::chain::deck pfal test] \n]
    set wired [split [ulrec::chain::deck pfal test 1] \n]
    set kept [lmap line $wired {
        if {[regexp {^(\* |CW|\.param vdd)} $line] || $line eq ""} { continue }
        set line
    }]
    expr {$kept eq [lmap line $plain {
        if {[regexp {^(\* |\.param vdd)} $line] || $line eq ""} { continue }
        set line
    }]}
} -result 1

test wired-5 {a wire on stage 3's pin, a fixed value, a wire to the wrong node and a missing wire are all seen} -body {
    set deck [ulrec::chain::deck pfal test 1]
    set deck [string map {"CWY3X y3x vss" "CWY3X y3 vss" "CWYN5 yn5 vss {wire}" "CWYN5 yn5 vss 5f"
        "CWY1 y1 vss" "CWY1 y1 0" "CWYN2 yn2 vss {wire}\n" ""} $deck]
    wire_faults $deck
} -result {{CWY1 to 0} {CWY3X on y3} {CWYN5 takes 5f} {no wire on yn2} {no wire on y3x}}

# An ideal chain written as a waveform file: each stage's asserted output
# follows its power clock, and 1 uA flows in at PWR3 and out at VSS3.
# changes maps {stage bit} to the shares of the clock that the asserted and
# the other output reach in that hold.  IPFAL's levels hang below VDD.
proc trapezoid {time phase period amplitude} {
    set quarter [expr {$period / 4.0}]
    set t [expr {fmod($time - $phase * $quarter + 4 * $period, $period)}]
    if {$t < $quarter} { return [expr {$amplitude * $t / $quarter}] }
    if {$t < 2 * $quarter} { return $amplitude }
    if {$t < 3 * $quarter} { return [expr {$amplitude * (3 * $quarter - $t) / $quarter}] }
    return 0.0
}

proc ideal_chain {path vdd freq {flip -1} {vss_current 1e-6} {changes {}} {family pfal}} {
    set period [expr {1.0 / $freq}]
    set bits [ulrec::chain::bits]
    set columns [ulrec::chain::columns]
    set inverted [expr {$family eq "ipfal"}]
    set out [open $path w]
    puts $out "time [join $columns]"
    set steps [expr {40 * [ulrec::chain::periods]}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * $period / 40.0}]
        set row [list $time]
        foreach column $columns {
            set value 0.0
            if {[regexp {^v\((y|yn)(\d)\)$} $column -> rail stage]} {
                # bit n is held by stage k in the period n after its own evaluation
                set n [expr {int(floor(($time - $stage * $period / 4.0) / $period))}]
                if {$n >= 0 && $n < [llength $bits]} {
                    set level [expr {[lindex $bits $n] ^ ($stage % 2)}]
                    if {$stage == 3 && ($n == $flip || $flip eq "all")} { set level [expr {!$level}] }
                    lassign {1 0} high low
                    if {[dict exists $changes "$stage $n"]} {
                        lassign [dict get $changes "$stage $n"] high low
                    }
                    set asserted [expr {(($rail eq "y") == $level) != $inverted}]
                    set share [expr {$asserted ? $high : $low}]
                    set value [expr {$share * [trapezoid $time $stage $period $vdd]}]
                }
                if {$inverted} { set value [expr {$vdd - $value}] }
            } elseif {$column eq "v(pwr3)"} {
                set value [trapezoid $time 3 $period $vdd]
                if {$inverted} { set value [expr {$vdd - $value}] }
            } elseif {$column eq "i(vpc3)"} {
                set value -1e-6
            } elseif {$column eq "i(vvss3)"} {
                set value $vss_current
            }
            lappend row $value
        }
        puts $out $row
    }
    close $out
}

# Runs the figures script on a run folder that holds the given waveform file
# as the chain's data; returns the exit status, standard output and standard
# error
proc figures {path {family pfal} {fanout 1}} {
    set folder [file join $::scratch run]
    file delete -force $folder
    file mkdir $folder
    file copy $path [file join $folder [ulrec::chain::get data]]
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec tclsh [file join $::root tcl chain_figures.tcl] $family $folder 1.2 100e6 $fanout 2>$errors} output]} {
        set status 1
    }
    set in [open $errors]
    set message [string trim [read $in]]
    close $in
    list $status $output $message
}

test figures-1 {an ideal chain: no errors, full levels, and 6 fJ a period from 1 uA on the trapezoid} -body {
    ideal_chain [file join $scratch ideal.dat] 1.2 100e6
    lassign [figures [file join $scratch ideal.dat]] status output
    list $status [lrange [split $output \n] 0 6]
} -result {0 {{errors = 0} {hold_high_pct = 100} {hold_low_pct = 0} {energy_fj = 6} {energy_pwr_fj = 6} {energy_ref_fj = 0} {energy_ports_fj = 0}}}

test figures-2 {one wrong hold of stage 3 is one error, and stage 2 stays clean} -body {
    ideal_chain [file join $scratch flipped.dat] 1.2 100e6 7
    lassign [figures [file join $scratch flipped.dat]] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] 8]
} -result {0 {errors = 1} {stage2_errors = 0}}

test figures-3 {a stage 3 with its outputs swapped is wrong in every hold} -body {
    ideal_chain [file join $scratch swapped.dat] 1.2 100e6 all
    lassign [figures [file join $scratch swapped.dat]] status output
    list $status [lrange [split $output \n] 0 2]
} -result {0 {{errors = 32} {hold_high_pct = 0} {hold_low_pct = 100}}}

test figures-4 {a garbled waveform file stops the script with exit 1} -body {
    lassign [figures [file join $root tests cases chain_garbled.dat]] status output message
    list $status $message
} -result {1 {chain_figures: measure: *chain.dat line 3 has not 3 fields}} -match glob

test figures-5 {a waveform file without the chain's columns stops the script} -body {
    lassign [figures [file join $root tests cases chain_short.dat]] status output message
    list $status $message
} -result {1 {chain_figures: measure: the waveform file has no column v(pwr3)}}

test figures-6 {without signoff's settings the script stops} -body {
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR tclsh [file join $root tcl chain_figures.tcl] pfal 2>@1} output]} {
        set status 1
    }
    list $status $output
} -result {1 {chain_figures: SIGNOFF_DIR is not set*}} -match glob

test figures-8 {currents into stage 3 that do not add up to zero stop the script} -body {
    ideal_chain [file join $scratch unbalanced.dat] 1.2 100e6 -1 -1e-6
    lassign [figures [file join $scratch unbalanced.dat]] status output message
    list $status $message
} -result {1 {chain_figures: chain: the currents into stage 3 add up to 2e-6 A against a largest current of 1e-6 A}}

test figures-7 {an unknown family stops the script} -body {
    lassign [figures [file join $scratch ideal.dat] nokit] status output message
    list $status $message
} -result {1 {chain_figures: chain: unknown family 'nokit'}}

# The ideal chain has no estimate sweeps: its own figures stand, and only
# the estimate and energy_ratio are left out, with the reason
test figures-9 {a run without the estimate's sweeps prints the chain figures, no energy_ratio, and says why} -body {
    lassign [figures [file join $scratch ideal.dat]] status output message
    list $status [llength [split $output \n]] [string match *energy_ratio* $output] $message
} -result {0 14 0 {chain_figures: no estimate: measure: no waveform file */estimate_leakage.dat}} -match glob

test figures-10 {a fanout that is not a positive number stops the script} -body {
    lassign [figures [file join $scratch ideal.dat] pfal 0] status output message
    list $status $message
} -result {1 {chain_figures: fanout '0' is not a positive number}}

# Every stage and stage 5's levels

# the figures of an ideal chain with the given changes, by name
proc changed {changes {names {errors all_stage_errors}} {family pfal}} {
    set path [file join $::scratch changed.dat]
    ideal_chain $path 1.2 100e6 -1 1e-6 $changes $family
    lassign [figures $path $family] status output message
    if {$status} {
        error $message
    }
    set found [dict create]
    foreach line [split $output \n] {
        lassign [split $line =] name value
        dict set found [string trim $name] [string trim $value]
    }
    lmap name $names { dict get $found $name }
}

test stages-1 {a wrong hold of stage 5 alone counts in all_stage_errors, not in errors} -body {
    changed {{5 10} {0 1}} {errors stage5_errors all_stage_errors}
} -result {0 1 1}

test stages-2 {a wrong hold of stage 1 alone counts in all_stage_errors, not in errors} -body {
    changed {{1 4} {0 1}} {errors stage1_errors all_stage_errors}
} -result {0 1 1}

test stages-3 {wrong holds of stages 3 and 5 add up} -body {
    changed {{3 7} {0 1} {5 20} {0 1}} {errors stage5_errors all_stage_errors}
} -result {1 1 2}

test stages-4 {stage 5's lowest true and highest other output are kept: lower true first, higher other second} -body {
    changed {{5 6} {0.92 0.03} {5 9} {0.95 0.07}} {stage5_hold_high_pct stage5_hold_low_pct hold_high_pct hold_low_pct}
} -result {92 7 100 0}

test stages-5 {stage 5's lowest true and highest other output are kept: lower true second, higher other first} -body {
    changed {{5 6} {0.95 0.07} {5 9} {0.92 0.03}} {stage5_hold_high_pct stage5_hold_low_pct hold_high_pct hold_low_pct}
} -result {92 7 100 0}

test stages-6 {a true output of stage 5 just under half the amplitude at mid-hold is an error, just over it is not} -body {
    list [changed {{5 12} {0.499 0}} {all_stage_errors stage5_hold_high_pct}] \
        [changed {{5 12} {0.501 0}} {all_stage_errors stage5_hold_high_pct}]
} -result {{1 49.9} {0 50.1}}

test stages-7 {an other output of stage 5 just over half the amplitude at mid-hold is an error, just under it is not} -body {
    list [changed {{5 12} {1 0.501}} {all_stage_errors stage5_hold_low_pct}] \
        [changed {{5 12} {1 0.499}} {all_stage_errors stage5_hold_low_pct}]
} -result {{1 50.1} {0 49.9}}

test stages-8 {IPFAL's stage 5 levels are read below VDD, as stage 3's} -body {
    changed {{5 6} {0.93 0.04} {3 6} {0.96 0.02}} \
        {all_stage_errors stage5_hold_high_pct stage5_hold_low_pct hold_high_pct hold_low_pct} ipfal
} -result {0 93 4 96 2}

test stages-9 {a waveform file without stage 5's complementary output stops the script} -body {
    lassign [figures [file join $root tests cases chain_no_stage5.dat]] status output message
    list $status $message
} -result {1 {chain_figures: measure: the waveform file has no column v(yn5)}}

test stages-10 {the figures refuse data without stage 5's true output} -body {
    ideal_chain [file join $scratch ideal.dat] 1.2 100e6
    set data [ulrec::measure::read_data [file join $scratch ideal.dat]]
    dict unset data v(y5)
    ulrec::chain::figures pfal $data 1.2 100e6
} -returnCodes error -result {measure: the waveform file has no column v(y5)}

# Energy calibration: 1 uA into each case's cell on the trapezoid, leaving
# the plain cell at VSS and the port cell at half the trapezoid; the path's
# replica takes 5 fF on Y in the first quarter and 1 fF on A in the fourth,
# and its sweeps are those of a 5 kOhm resistor
proc calibration_data {folder {port_current -1e-6}} {
    set period 1e-8
    set quarter [expr {$period / 4}]
    set out [open [file join $folder energy_cal.dat] w]
    puts $out "time v(pwr3) i(vpc3) v(vss3) i(vvss3) v(pwrp) i(vpcp) v(yp) i(vyp) i(vey) i(veas)"
    set steps [expr {40 * [ulrec::chain::periods]}]
    for {set step 0} {$step <= $steps} {incr step} {
        set time [expr {$step * $period / 40.0}]
        set v [trapezoid $time 3 $period 1.2]
        set y [expr {$step <= 10 ? 5e-15 * 1.2 / $quarter : 0.0}]
        set a [expr {$step >= 30 && $step <= 40 ? 1e-15 * 1.2 / $quarter : 0.0}]
        puts $out [list $time $v -1e-6 0.0 1e-6 $v -1e-6 [expr {$v / 2}] $port_current $y $a]
    }
    close $out
    write_columns [file join $folder estimate_charge.dat] [resistor_sweep 5e3 -1]
    write_columns [file join $folder estimate_recover.dat] [resistor_sweep 5e3 1]
}

proc calibration {{fill 1} {port_current -1e-6}} {
    set folder [file join $::scratch calibration]
    file delete -force $folder
    file mkdir $folder
    if {$fill} {
        calibration_data $folder $port_current
    }
    set status 0
    if {[catch {exec tclsh [file join $::root tcl chain_figures.tcl] calibration $folder 1.2 100e6 2>@1} output]} {
        set status 1
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test calibration-1 {the deck: both cases on stage 3's trapezoid, the port case behind a 0 V source into the cell} -body {
    set deck [ulrec::chain::calibration_deck test]
    list [regexp -all -line {^VPC[3P] \S+ 0 PULSE\(0 \{vdd\} \{3\*quarter\}} $deck] \
        [regexp -line {^VYP ypx yp 0$} $deck] [regexp -line {^\.param rcal=5e3 ccal=5e-15$} $deck] \
        [lindex [split $deck \n] 0]
} -result {2 1 1 {* energy_cal: written by test}}

# The path reads 6 fF, and 5 kOhm less the share of the travel that the
# clip to the rails cuts off: I R = 6 fF x 1.2 V / 2.5 ns x 5 kOhm = 14.4 mV
test calibration-2 {6 fJ and 3 fJ a period against the hand value of 0.144 fJ, and the path's 6 fF and 4.94 kOhm} -body {
    calibration
} -result {0 {hand_fj = 0.144
energy_fj = 6
ratio = 41.6667
port_energy_fj = 3
port_ratio = 20.8333
path_c_ff = 6
path_r_charge_kohm = 4.94
path_r_recover_kohm = 4.94}}

test calibration-3 {a port source drawn the other way round leaves the currents unbalanced and stops the script} -body {
    calibration 1 1e-6
} -result {1 {chain_figures: chain: the currents of calibration case port add up to 2e-6 A against a largest current of 1e-6 A}}

test calibration-4 {a missing waveform file, a garbled one or a missing sweep stops the script} -body {
    set folder [file join $scratch calibration]
    set missing [calibration 0]
    calibration
    file copy -force [file join $root tests cases chain_garbled.dat] [file join $folder energy_cal.dat]
    set garbled [catch {exec tclsh [file join $root tcl chain_figures.tcl] calibration $folder 1.2 100e6} one]
    calibration
    file delete [file join $folder estimate_recover.dat]
    set unswept [catch {exec tclsh [file join $root tcl chain_figures.tcl] calibration $folder 1.2 100e6} two]
    list $missing $garbled $one $unswept $two
} -result {{1 {chain_figures: measure: no waveform file */energy_cal.dat}} 1 {chain_figures: measure: */energy_cal.dat line 3 has not 3 fields} 1 {chain_figures: measure: no waveform file */estimate_recover.dat}} -match glob

test calibration-5 {without signoff's settings the script asks for three, not fanout} -body {
    set status [catch {exec env -u SIGNOFF_FREQ SIGNOFF_DIR=x SIGNOFF_VDD=1.2 tclsh [file join $root tcl chain_figures.tcl] calibration 2>@1} output]
    list $status $output
} -result {1 {chain_figures: SIGNOFF_FREQ is not set*}} -match glob

# static reference chain

test static-1 {the static deck names its writer and runs the kit's inverter with stage 3 behind sense sources} -body {
    set deck [ulrec::chain::static_deck test]
    list [lindex [split $deck \n] 0] [regexp -line {^X3 y3 a3 vdd3 vss3 sg13g2_inv_1$} $deck] \
        [regexp -line {^X4 y4 y3x vdd vss sg13g2_inv_1 m=\{fanout\}$} $deck] \
        [regexp -line {^VA3 y2 a3 0$} $deck] [regexp -line {^VY3 y3x y3 0$} $deck]
} -result {{* chain_static: written by test} 1 1 1 1}

test static-2 {the static stimulus changes level exactly where the bits change} -body {
    set bits [ulrec::chain::bits]
    set edges [regexp -all -line {^\+ \{\d+\*period\+ramp\}} [ulrec::chain::static_deck test]]
    set changes 0
    for {set n 1} {$n < [llength $bits]} {incr n} {
        incr changes [expr {[lindex $bits $n] != [lindex $bits $n-1]}]
    }
    expr {$edges == $changes ? "equal" : "$edges edges against $changes changes"}
} -result equal

# Ideal levels on a grid of T/20, a leakage of 1 uA from vdd3 to vss3 and one
# wrong level of stage 2.  Worked out: 1.2 V times 1 uA times 10 ns is 12 fJ a
# period.
proc static_wave {freq wrong_stage wrong_bit} {
    set period [expr {1.0 / $freq}]
    set bits [ulrec::chain::bits]
    set data [dict create]
    foreach column {time v(vdd3) i(vvdd3) v(vss3) i(vvss3) v(a3) i(va3) v(y3) i(vy3) v(y1) v(y2) v(y4) v(y5)} {
        dict set data $column {}
    }
    for {set index 0} {$index <= 20 * [ulrec::chain::periods]} {incr index} {
        set time [expr {$index * $period / 20}]
        set bit [expr {min(int($index / 20), [llength $bits] - 1)}]
        set values [dict create time $time v(vdd3) 1.2 i(vvdd3) -1e-6 v(vss3) 0 i(vvss3) 1e-6 i(va3) 0 i(vy3) 0]
        foreach stage {1 2 3 4 5} {
            set level [lindex [ulrec::chain::expected $bits $stage] $bit]
            if {$stage == $wrong_stage && $bit == $wrong_bit} {
                set level [expr {!$level}]
            }
            dict set values [expr {$stage == 3 ? "v(y3)" : "v(y$stage)"}] [expr {1.2 * $level}]
        }
        dict set values v(a3) [dict get $values v(y2)]
        dict for {column value} $values {
            dict lappend data $column $value
        }
    }
    return $data
}

test static-3 {12 fJ a period of leakage, the share of toggling periods and one wrong level of stage 2} -body {
    set figures [ulrec::chain::static_figures [static_wave 1e8 2 10] 1.2 1e8]
    set bits [ulrec::chain::bits]
    set toggles 0
    for {set n 2} {$n < 34} {incr n} {
        incr toggles [expr {[lindex $bits $n] != [lindex $bits $n-1]}]
    }
    list [format %.4f [dict get $figures energy_fj]] [format %.4f [dict get $figures energy_vdd_fj]] \
        [expr {[dict get $figures toggle_share] == $toggles / 32.0}] [dict get $figures stage2_errors] \
        [dict get $figures errors] [dict get $figures all_stage_errors]
} -result {12.0000 12.0000 1 1 0 1}

test static-4 {a wrong level in the settling periods is not judged, and a missing column stops the figures} -body {
    set figures [ulrec::chain::static_figures [static_wave 1e8 4 1] 1.2 1e8]
    set data [dict remove [static_wave 1e8 0 0] v(y4)]
    list [dict get $figures all_stage_errors] [catch {ulrec::chain::static_figures $data 1.2 1e8} message] $message
} -result {0 1 {measure: the waveform file has no column v(y4)}}

# The kit's inverter at fanout 10 against a hand value from the kit's own
# Liberty: each toggle of stage 3 dissipates half of C V^2, with C ten input
# capacitances of sg13g2_inv_1.  The self-load and the short-circuit current
# are left out of the hand value, so the run reads somewhat above it; a
# factor of 2 or an energy counted once a period instead of once a toggle
# falls far outside.
test static-5 {the static chain's energy at fanout 10 against half C V^2 a toggle from the kit's input capacitance} -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -indices {cell \("?sg13g2_inv_1"?\)} $text where]
            || ![regexp -start [lindex $where 0] {pin \("?A"?\)\s*\{[^\}]*?\scapacitance : ([0-9.e-]+);} $text -> input]} {
        error "no input capacitance of sg13g2_inv_1 in $path"
    }
    set record [lindex [simulate chain_static --corner typ_1p20V_25C --at temp=27 --at fanout=10 --at freq=1e8] 0 3]
    set hand [expr {[dict get $record toggle_share] * 0.5 * 10 * $input * 1e-12 * 1.2 ** 2 * 1e15}]
    set ratio [expr {[dict get $record energy_fj] / $hand}]
    expr {$ratio >= 1.0 && $ratio <= 1.25 ? "within" : "ratio $ratio: [dict get $record energy_fj] fJ against $hand fJ from the Liberty"}
} -result within
