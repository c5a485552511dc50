# Energy-versus-frequency and mismatch-yield studies on the extracted cells.
# Usage: tclsh tcl/study.tcl BUILD_FOLDER JOBS [energy] [mismatch] [coupling] [plots]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

proc fail {message} {
    puts stderr "study: $message"
    exit 1
}

if {[llength $argv] < 2 || ![string is integer -strict [lindex $argv 1]] || [lindex $argv 1] < 1} {
    puts stderr "usage: tclsh tcl/study.tcl BUILD_FOLDER JOBS \[energy\] \[mismatch\] \[coupling\] \[plots\]"
    exit 2
}
set build [file normalize [lindex $argv 0]]
set jobs [lindex $argv 1]
set parts [lrange $argv 2 end]
if {![llength $parts]} {
    set parts {energy mismatch coupling plots}
}
foreach part $parts {
    if {$part ni {energy mismatch coupling plots}} {
        fail "unknown part '$part'"
    }
}
cd $root
set config signoff/ulrec.toml
set limits_path signoff/ulrec.limits.toml
set study [file join $build study]
set corners {tt typ_1p20V_25C ss slow_1p08V_125C}
set families {pfal ipfal mpfal}

# commit of the run, taken before any result is written
if {[catch {exec git -C $root rev-parse HEAD} commit]} {
    fail "no commit to name: $commit"
}
if {[catch {exec git -C $root status --porcelain --untracked-files=no} changes]} {
    fail "git status: $changes"
}
if {$changes ne ""} {
    append commit -dirty
}
set stamp "written by tclsh tcl/study.tcl at commit $commit; make study"

# Processes

# signoff sim calls, each {name command log}, jobs at a time on the
# characteriser's pool, the output of each into its log
proc run_calls {calls} {
    set commands {}
    foreach item $calls {
        lassign $item name command log
        lappend commands $name [list sh -c {exec "$@" >"$0" 2>&1} $log {*}$command]
    }
    ulrec::char::run_commands $commands $::jobs
    finished $calls
}

proc signoff_sim {bench corner settings out} {
    set command [list signoff sim $::config $bench --corner $corner --samples 0 -j 1 --out $out]
    dict for {name values} $settings {
        lappend command --at $name=[join $values ,]
    }
    return $command
}

proc elapsed {start} {
    format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]
}

# A region of a committed document between two marker lines, replaced
proc replace_region {path name text} {
    if {![file exists $path]} {
        error "no document $path"
    }
    set in [open $path]
    set document [read $in]
    close $in
    set begin "<!-- $name tables: written by tclsh tcl/study.tcl -->"
    set end "<!-- end of tables -->"
    set first [string first $begin $document]
    set last [string first $end $document [expr {max($first, 0)}]]
    if {$first < 0 || $last < $first} {
        error "$path has no region between '$begin' and '$end'"
    }
    set document "[string range $document 0 [expr {$first + [string length $begin] - 1}]]\n$text\n[string range $document $last end]"
    set out [open $path w]
    puts -nonewline $out $document
    close $out
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc chain_bench {family chain} {
    expr {$chain eq "plain" ? "chain_$family" : "chain_${family}_$chain"}
}

proc family_cell {family} {
    dict get [ulrec::chain::family $family] cell
}

proc process_of {corner} {
    foreach {process name} $::corners {
        if {$name eq $corner} { return $process }
    }
    error "no process for corner $corner"
}

# a frequency of the CSV files: four digits, or the word it stands for
proc short {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    format %.4g $value
}

proc figure {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    format %.3g $value
}

# Energy versus frequency

proc energy_runs {conditions label} {
    set commands {}
    foreach condition $conditions {
        lassign $condition bench corner temp fanout freqs
        set settings [dict create temp $temp fanout $fanout freq $freqs]
        if {[string match *_wired $bench]} {
            dict set settings wire [ulrec::study::get wire]
        }
        set out [file join $::study energy $bench $corner t${temp}_f$fanout $label]
        file delete -force $out
        file mkdir [file dirname $out]
        lappend commands [list "$bench $corner $temp C fanout $fanout" [signoff_sim $bench $corner $settings $out] $out.log]
    }
    run_calls $commands
}

# signoff sim exits non-zero where a row of the bench is missed, which many
# points of the sweep are, so a call counts as run when its log ends with
# the line that names its run folders, and each run is read on its own
proc finished {commands} {
    foreach item $commands {
        lassign $item name command log
        set in [open $log]
        set lines [split [string trim [read $in]] \n]
        close $in
        if {![string match "Not a sign-off.*runs in *" [lindex $lines end]]} {
            error "signoff sim did not finish for $name: [lindex $lines end]; see $log"
        }
    }
}

# Records {bench corner temp fanout freq figures} of every run under the
# energy folders
proc energy_records {} {
    set records {}
    foreach bench_folder [lsort [glob -nocomplain -type d -directory [file join $::study energy] *]] {
        set bench [file tail $bench_folder]
        set names [expr {$bench eq "chain_static" ? $ulrec::study::static_figures : $ulrec::study::chain_figures}]
        foreach out [lsort [glob -nocomplain -type d -directory $bench_folder */*/*]] {
            foreach folder [ulrec::study::run_folders $out $bench] {
                set settings [ulrec::study::run_settings $folder]
                set figures [ulrec::study::run_figures $folder $names]
                lappend records [list $bench [dict get $settings process] [expr {int([dict get $settings temp])}] \
                    [expr {int([dict get $settings fanout])}] [dict get $settings freq] $figures]
            }
        }
    }
    return $records
}

proc condition_points {records bench process temp fanout limits} {
    set points {}
    foreach record $records {
        lassign $record b p t f freq figures
        if {$b eq $bench && $p eq $process && $t == $temp && $f == $fanout} {
            lappend points [list $freq [ulrec::study::works $figures $limits] $figures]
        }
    }
    return $points
}

proc energy_study {} {
    set start [clock milliseconds]
    set temps [ulrec::study::get temperatures]
    set fanouts [ulrec::study::get fanouts]
    set coarse [ulrec::study::get frequencies]
    set benches {}
    foreach family $::families {
        lappend benches [chain_bench $family plain] [chain_bench $family wired]
    }
    lappend benches chain_static

    file delete -force [file join $::study energy]
    set conditions {}
    foreach bench $benches {
        foreach {process corner} $::corners {
            foreach temp $temps {
                foreach fanout $fanouts {
                    lappend conditions [list $bench $corner $temp $fanout $coarse]
                }
            }
        }
    }
    puts "study: energy, [llength $conditions] conditions at [llength $coarse] frequencies"
    energy_runs $conditions coarse

    # finer steps between the last pass and the first fail
    set records [energy_records]
    set finer {}
    foreach bench [lrange $benches 0 end-1] {
        set family [lindex [split $bench _] 1]
        set limits [ulrec::study::hold_limits $::limits_path $family]
        foreach {process corner} $::corners {
            foreach temp $temps {
                foreach fanout $fanouts {
                    set points [condition_points $records $bench $process $temp $fanout $limits]
                    set range [ulrec::study::range $points $coarse]
                    if {[dict get $range highest] ne "none" && [dict get $range first_fail] ne "none"} {
                        set freqs [ulrec::study::finer [dict get $range highest] [dict get $range first_fail]]
                        if {[llength $freqs]} {
                            lappend finer [list $bench $corner $temp $fanout $freqs]
                        }
                    }
                }
            }
        }
    }
    puts "study: energy, [llength $finer] conditions refined"
    if {[llength $finer]} {
        energy_runs $finer finer
    }
    set records [energy_records]
    set minutes [elapsed $start]
    energy_tables $records $benches $minutes
    puts "study: energy done in $minutes min"
}

# fields after the condition of one row of the operating limits
proc limit_row {rows args} {
    foreach row $rows {
        if {[lrange $row 0 4] eq $args} {
            return [lrange $row 5 end]
        }
    }
    error "no operating limits for $args"
}

proc energy_tables {records benches minutes} {
    set temps [ulrec::study::get temperatures]
    set fanouts [ulrec::study::get fanouts]
    set coarse [ulrec::study::get frequencies]
    set static_cell [ulrec::study::get static_cell]

    # every point
    set rows {}
    set energy [dict create]
    foreach record [lsort -index 4 -real $records] {
        lassign $record bench process temp fanout freq figures
        if {$bench eq "chain_static"} {
            set cell $static_cell
            set chain plain
            set works [ulrec::study::works $figures static]
            set holds {- - - -}
        } else {
            lassign [split $bench _] - family chain
            if {$chain eq ""} { set chain plain }
            set cell [family_cell $family]
            set works [ulrec::study::works $figures [ulrec::study::hold_limits $::limits_path $family]]
            set holds [lmap name {hold_high_pct hold_low_pct stage5_hold_high_pct stage5_hold_low_pct} { dict get $figures $name }]
        }
        lappend rows [list $cell $chain $process $temp $fanout [format %g $freq] [dict get $figures energy_fj] \
            [dict get $figures errors] [dict get $figures all_stage_errors] {*}$holds $works]
        dict set energy $cell $chain $process $temp $fanout [format %g $freq] [list [dict get $figures energy_fj] $works]
    }
    set rows [lsort -dictionary -index 0 [lsort -index 2 [lsort -integer -index 3 [lsort -integer -index 4 [lsort -index 1 $rows]]]]]
    write_file [file join $::root doc studies energy_frequency.csv] [ulrec::study::csv $::stamp [ulrec::study::header energy] $rows]

    # working range and crossover of each condition
    set limit_rows {}
    set keeps [dict create]
    foreach family $::families {
        set cell [family_cell $family]
        set limits [ulrec::study::hold_limits $::limits_path $family]
        foreach chain {plain wired} {
            set bench [chain_bench $family $chain]
            foreach {process corner} $::corners {
                foreach temp $temps {
                    foreach fanout $fanouts {
                        set points [condition_points $records $bench $process $temp $fanout $limits]
                        set range [ulrec::study::range $points $coarse]
                        set cheaper {- -}
                        if {$chain eq "plain"} {
                            set own [dict create]
                            set static [dict create]
                            foreach freq $coarse {
                                set key [format %g $freq]
                                dict set own $key [lindex [dict get $energy $cell plain $process $temp $fanout $key] 0]
                                dict set static $key [lindex [dict get $energy $static_cell plain $process $temp $fanout $key] 0]
                            }
                            set cheaper [ulrec::study::cheaper $own $static]
                        }
                        set between [lmap freq [dict get $range failing_between] { short $freq }]
                        lappend limit_rows [list $cell $chain $process $temp $fanout [short [dict get $range lowest]] \
                            [short [dict get $range highest]] [short [dict get $range first_fail]] [join $between {;}] \
                            {*}[lmap freq $cheaper { short $freq }]]

                        # keeping the data alone, for MPFAL's reduced swing
                        set data_points [lmap point $points { lreplace $point 1 1 [expr {[dict get [lindex $point 2] all_stage_errors] == 0}] }]
                        dict set keeps $cell $chain $process $temp $fanout [dict get [ulrec::study::range $data_points $coarse] highest]
                    }
                }
            }
        }
    }
    write_file [file join $::root doc studies operating_limits.csv] [ulrec::study::csv $::stamp [ulrec::study::header operating] $limit_rows]

    # document tables
    set lines {}
    lappend lines "" "Run: `make study` at commit $::commit, $::jobs ngspice runs at a time; the energy part took $minutes min." ""
    lappend lines "### Highest working frequency" ""
    lappend lines "The highest frequency at which every stage keeps its data and stages 3 and 5 meet the hold limits. A range starts above 1 MHz where the low frequencies fail; failing points inside it follow in brackets; none means no frequency of the list works." ""
    foreach family $::families {
        set cell [family_cell $family]
        lappend lines "**$cell**" ""
        lappend lines "| corner | temp (C) | plain, fanout 1 | plain, fanout 10 | wired 5 fF, fanout 1 | wired 5 fF, fanout 10 |" "|---|---|---|---|---|---|"
        foreach {process corner} $::corners {
            foreach temp $temps {
                set cells {}
                foreach chain {plain wired} {
                    foreach fanout $fanouts {
                        lassign [limit_row $limit_rows $cell $chain $process $temp $fanout] lowest highest first between
                        set text [ulrec::study::hertz $highest]
                        if {$lowest ne "none" && $lowest > [lindex $coarse 0]} {
                            set text "[ulrec::study::hertz $lowest] to $text"
                        }
                        if {$between ne "none"} {
                            append text " (fails at [join [lmap f [split $between {;}] {ulrec::study::hertz $f}] {, }])"
                        }
                        lappend cells $text
                    }
                }
                lappend lines "| $process | $temp | [join $cells { | }] |"
            }
        }
        lappend lines ""
    }

    lappend lines "Where the hold limits are left aside, the highest frequency at which every stage of the chain still keeps its data is:" ""
    lappend lines "| cell | corner | temp (C) | plain, fanout 1 | plain, fanout 10 | wired 5 fF, fanout 1 | wired 5 fF, fanout 10 |" "|---|---|---|---|---|---|---|"
    foreach family $::families {
        set cell [family_cell $family]
        foreach {process corner} $::corners {
            foreach temp $temps {
                set cells {}
                foreach chain {plain wired} {
                    foreach fanout $fanouts {
                        lappend cells [ulrec::study::hertz [dict get $keeps $cell $chain $process $temp $fanout]]
                    }
                }
                lappend lines "| $cell | $process | $temp | [join $cells { | }] |"
            }
        }
    }
    lappend lines ""

    lappend lines "### Energy a cycle against frequency" ""
    lappend lines "Energy of stage 3 a cycle in fJ, summed over its terminals, at -40 / 27 / 125 C on the plain chain. A point marked * is one where the cell loses data or misses a hold limit." ""
    foreach {process corner} $::corners {
        foreach fanout $fanouts {
            lappend lines "**$process, fanout $fanout**" ""
            set head "| frequency |"
            set rule "|---|"
            foreach cell [concat [lmap f $::families {family_cell $f}] $static_cell] {
                append head " $cell |"
                append rule "---|"
            }
            lappend lines $head $rule
            foreach freq $coarse {
                set key [format %g $freq]
                set row "| [ulrec::study::hertz $freq] |"
                foreach cell [concat [lmap f $::families {family_cell $f}] $static_cell] {
                    set values {}
                    foreach temp $temps {
                        lassign [dict get $energy $cell plain $process $temp $fanout $key] value works
                        lappend values "[figure $value][expr {$works ? {} : {*}}]"
                    }
                    append row " [join $values { / }] |"
                }
                lappend lines $row
            }
            lappend lines ""
        }
    }

    lappend lines "### Crossover against sg13g2_inv_1" ""
    lappend lines "The frequency above which the chain of $static_cell costs less energy a cycle than the cell, and the one below which it does, interpolated linearly in log frequency between the two points around each crossing (all: at every frequency of the list; none: at none)." ""
    lappend lines "| cell | corner | temp (C) | fanout 1: static cheaper above | below | fanout 10: static cheaper above | below |" "|---|---|---|---|---|---|---|"
    foreach family $::families {
        set cell [family_cell $family]
        foreach {process corner} $::corners {
            foreach temp $temps {
                set cells {}
                foreach fanout $fanouts {
                    lassign [limit_row $limit_rows $cell plain $process $temp $fanout] - - - - above below
                    lappend cells [ulrec::study::hertz $above] [ulrec::study::hertz $below]
                }
                lappend lines "| $cell | $process | $temp | [join $cells { | }] |"
            }
        }
    }
    replace_region [file join $::root doc studies energy_frequency.md] energy [join $lines \n]
}

# Mismatch yield

proc mismatch_study {} {
    set start [clock milliseconds]
    lassign [ulrec::study::get mismatch_seeds] first last
    set temps [ulrec::study::get mismatch_temperatures]
    set fanouts [ulrec::study::get fanouts]
    set freq [ulrec::study::get mismatch_freq]
    set folder [file join $::study mismatch]
    file delete -force $folder

    # sampled decks of each condition from signoff (it draws two at least),
    # then the first of them with each seed of the study
    set commands {}
    foreach family $::families {
        foreach {process corner} $::corners {
            set out [file join $folder $family $corner base]
            file mkdir [file dirname $out]
            set command [list signoff sim $::config chain_$family --corner $corner --samples 2 -j 1 --out $out \
                --at temp=[join $temps ,] --at fanout=[join $fanouts ,] --at freq=$freq]
            lappend commands [list "chain_$family $corner" $command $out.log]
        }
    }
    run_calls $commands

    set runs {}
    set commands {}
    foreach family $::families {
        foreach {process corner} $::corners {
            set out [file join $folder $family $corner base]
            set spice [file join $out spice]
            if {![file exists [file join $spice .spiceinit]]} {
                error "no start-up file of signoff's run in $spice"
            }
            foreach sample [glob -nocomplain -type d -directory [file join $out spec chain_$family] *_sample_1] {
                set settings [ulrec::study::run_settings $sample]
                set deck [open [file join $sample run.sp]]
                set text [read $deck]
                close $deck
                if {[regsub -line {^\.option seed=1 } $text {.option seed=SEED } text] != 1} {
                    error "the sampled deck in $sample sets no seed 1"
                }
                for {set seed $first} {$seed <= $last} {incr seed} {
                    set run [file join $folder $family $corner [file tail $sample]_seed_$seed]
                    file mkdir $run
                    file copy -force [file join $sample cells.spice] $run
                    write_file [file join $run run.sp] [string map [list "seed=SEED " "seed=$seed "] $text]
                    set script "cd [list $run] && SPICE_USERINIT_DIR=[list $spice] ngspice -b run.sp >run.log 2>&1"
                    append script " && tclsh [list [file join $::root tcl chain_figures.tcl]] $family [list $run]"
                    append script " [dict get $settings vdd] [dict get $settings freq] [dict get $settings fanout] >post.log 2>&1"
                    lappend commands "$family $corner [file tail $run]" [list sh -c $script]
                    lappend runs [list $family $process [expr {int([dict get $settings temp])}] \
                        [expr {int([dict get $settings fanout])}] $seed $run]
                }
            }
        }
    }
    set expected [expr {[llength $::families] * 2 * [llength $temps] * [llength $fanouts] * ($last - $first + 1)}]
    if {[llength $runs] != $expected} {
        error "[llength $runs] mismatch runs set up against $expected"
    }
    puts "study: mismatch, [llength $runs] runs"
    set failed [ulrec::char::run_commands $commands $::jobs]
    if {[llength $failed]} {
        error "mismatch runs failed: [join [lrange $failed 0 4] {; }]"
    }

    set draws [dict create]
    foreach run $runs {
        lassign $run family process temp fanout seed path
        check_log [file join $path run.log]
        set settings [ulrec::study::run_settings $path]
        if {[dict get $settings seed] != $seed} {
            error "$path ran seed [dict get $settings seed], not $seed"
        }
        dict lappend draws [list $family $process $temp $fanout] \
            [list $seed [ulrec::study::run_figures $path $ulrec::study::chain_figures]]
    }
    set minutes [elapsed $start]
    mismatch_tables $draws $minutes
    puts "study: mismatch done in $minutes min"
}

# An ngspice log that reports an error voids its run
proc check_log {path} {
    set in [open $path]
    set text [read $in]
    close $in
    foreach pattern {{(?n)^\s*Error\M} {Timestep too small} {simulation\(s\) aborted} {interrupted due to error}} {
        if {[regexp -- $pattern $text line]} {
            error "$path reports '$line'"
        }
    }
}

proc mismatch_tables {draws minutes} {
    set rows {}
    set lines {}
    lappend lines "" "Run: `make study` at commit $::commit, seeds [join [ulrec::study::get mismatch_seeds] { to }] at [ulrec::study::hertz [ulrec::study::get mismatch_freq]], $::jobs ngspice runs at a time; the mismatch part took $minutes min." ""
    lappend lines "| cell | corner | temp (C) | fanout | yield | worst seed | its hold_high / hold_low (%) | its stage 5 hold_high / hold_low (%) | its wrong holds, every stage |" \
        "|---|---|---|---|---|---|---|---|---|"
    foreach family $::families {
        set cell [family_cell $family]
        set limits [ulrec::study::hold_limits $::limits_path $family]
        foreach {process corner} $::corners {
            foreach temp [ulrec::study::get mismatch_temperatures] {
                foreach fanout [ulrec::study::get fanouts] {
                    set key [list $family $process $temp $fanout]
                    if {![dict exists $draws $key]} {
                        error "no mismatch draws of $cell at $process, $temp C, fanout $fanout"
                    }
                    set result [ulrec::study::yield [dict get $draws $key] $limits]
                    set worst [dict get $result worst]
                    lappend rows [list $cell $process $temp $fanout [dict get $result draws] [dict get $result working] \
                        [format %.1f [dict get $result yield_pct]] [dict get $result worst_seed] \
                        {*}[lmap name {hold_high_pct hold_low_pct stage5_hold_high_pct stage5_hold_low_pct all_stage_errors} {
                            dict get $worst $name }]]
                    lappend lines "| $cell | $process | $temp | $fanout | [dict get $result working] of [dict get $result draws] | [dict get $result worst_seed] | [figure [dict get $worst hold_high_pct]] / [figure [dict get $worst hold_low_pct]] | [figure [dict get $worst stage5_hold_high_pct]] / [figure [dict get $worst stage5_hold_low_pct]] | [expr {int([dict get $worst all_stage_errors])}] |"
                }
            }
        }
    }
    write_file [file join $::root doc studies mismatch.csv] [ulrec::study::csv $::stamp [ulrec::study::header mismatch] $rows]
    replace_region [file join $::root doc studies mismatch.md] mismatch [join $lines \n]
}

# Wire between the rails

proc coupling_study {} {
    set start [clock milliseconds]
    set folder [file join $::study coupling]
    file mkdir $folder
    set odb [file join $::build block showcase showcase.odb]
    if {![file exists $odb]} {
        error "no routed block $odb; run make block"
    }
    set log [file join $folder extract.log]
    if {[catch {exec env ULREC_BUILD=$::build ULREC_COUPLING=$folder openroad -exit -no_init \
            [file join $::root tcl extract_block.tcl] </dev/null >& $log} message]} {
        error "extraction of the showcase block failed ($message); see $log"
    }
    set read [ulrec::coupling::read_spef [file join $folder showcase.spef]]
    set pairs [dict get [ulrec::coupling::pairs [dict get $read nets] [dict get $read connections]] pairs]
    set summary [ulrec::coupling::summary $pairs]
    set largest [expr {max([dict get $summary share_y_largest], [dict get $summary share_yn_largest])}]

    # the wired chain's 5 fF a rail, split as on the block's worst pair and
    # wholly between the rails
    set wire [ulrec::study::get wire]
    set splits [list [expr {$largest / 100.0}] 1.0]
    set commands {}
    foreach family {pfal ipfal} {
        foreach {process corner} $::corners {
            foreach share $splits {
                set settings [dict create temp [ulrec::study::get temperatures] fanout 1 \
                    freq [ulrec::study::get mismatch_freq] \
                    wire [format %.4g [expr {(1 - $share) * $wire}]] coupling [format %.4g [expr {$share * $wire}]]]
                set out [file join $folder runs chain_${family}_coupled $corner [format %.3f $share]]
                file delete -force $out
                file mkdir [file dirname $out]
                lappend commands [list "chain_${family}_coupled $corner $share" \
                    [signoff_sim chain_${family}_coupled $corner $settings $out] $out.log]
            }
        }
    }
    run_calls $commands
    set minutes [elapsed $start]
    coupling_tables $pairs $largest $splits $minutes
    puts "study: coupling done in $minutes min"
}

proc coupling_tables {pairs largest splits minutes} {
    set lines {}
    set energy_csv [file join $::root doc studies energy_frequency.csv]
    lappend lines "" "Run: `make study` at commit $::commit; the coupling part took $minutes min." ""
    lappend lines "| instance | cell | Y (fF) | Y_N (fF) | between the rails (fF) | share of Y | share of Y_N |" "|---|---|---|---|---|---|---|"
    foreach pair $pairs {
        lappend lines "| [dict get $pair instance] | [dict get $pair cell] | [figure [dict get $pair c_y]] | [figure [dict get $pair c_yn]] | [figure [dict get $pair between]] | [format %.1f [dict get $pair share_y]] % | [format %.1f [dict get $pair share_yn]] % |"
    }
    lappend lines "" "Stage 3 and stage 5 of the chain at fanout 1 and [ulrec::study::hertz [ulrec::study::get mismatch_freq]] with 5 fF a rail: all to VSS (the wired chain), split as on the block's worst pair ([format %.1f $largest] % between the rails) and wholly between the rails. Each entry is hold_high / hold_low of stage 3, then of stage 5, in %, and the wrong holds over every stage." ""
    lappend lines "| cell | corner | temp (C) | to VSS | [format %.1f $largest] % between | all between |" "|---|---|---|---|---|---|"
    set wired [energy_records]
    foreach family {pfal ipfal} {
        foreach {process corner} $::corners {
            foreach temp [ulrec::study::get temperatures] {
                set cells {}
                set found ""
                foreach record $wired {
                    lassign $record bench p t f freq figures
                    if {$bench eq "chain_${family}_wired" && $p eq $process && $t == $temp && $f == 1
                            && abs($freq - [ulrec::study::get mismatch_freq]) < 1} {
                        set found $figures
                    }
                }
                if {$found eq ""} {
                    error "no wired run of $family at $process, $temp C, fanout 1 and 100 MHz; run the energy part first"
                }
                lappend cells [coupled_entry $found]
                foreach share $splits {
                    set out [file join $::study coupling runs chain_${family}_coupled $corner [format %.3f $share]]
                    set entry ""
                    foreach run [ulrec::study::run_folders $out chain_${family}_coupled] {
                        set settings [ulrec::study::run_settings $run]
                        if {int([dict get $settings temp]) == $temp} {
                            set entry [coupled_entry [ulrec::study::run_figures $run $ulrec::study::chain_figures]]
                        }
                    }
                    if {$entry eq ""} {
                        error "no coupled run of $family at $process, $temp C, share $share"
                    }
                    lappend cells $entry
                }
                lappend lines "| [family_cell $family] | $process | $temp | [join $cells { | }] |"
            }
        }
    }
    replace_region [file join $::root doc studies energy_frequency.md] coupling [join $lines \n]
}

proc coupled_entry {figures} {
    format "%s / %s, %s / %s, %d" [figure [dict get $figures hold_high_pct]] [figure [dict get $figures hold_low_pct]] \
        [figure [dict get $figures stage5_hold_high_pct]] [figure [dict get $figures stage5_hold_low_pct]] \
        [expr {int([dict get $figures all_stage_errors])}]
}

# Plots of the committed energy points, into the build folder

proc plots_study {} {
    set rows [ulrec::study::read_csv [file join $::root doc studies energy_frequency.csv] [ulrec::study::header energy]]
    set colours {ulrec_pfal_inv_1 #1f77b4 ulrec_ipfal_inv_1 #d62728 ulrec_mpfal_inv_1 #2ca02c sg13g2_inv_1 #000000}
    set dashes {-40 "6,3" 27 "" 125 "2,2"}
    set coarse [lmap freq [ulrec::study::get frequencies] { format %g $freq }]
    set folder [file join $::study plots]
    file mkdir $folder
    foreach process {tt ss} {
        foreach fanout [ulrec::study::get fanouts] {
            set series {}
            set energies {}
            foreach {cell colour} $colours {
                foreach {temp dash} $dashes {
                    set points {}
                    foreach row $rows {
                        if {[dict get $row cell] eq $cell && [dict get $row chain] eq "plain" && [dict get $row corner] eq $process
                                && [dict get $row temp] == $temp && [dict get $row fanout] == $fanout
                                && [format %g [dict get $row freq_hz]] in $coarse} {
                            lappend points [list [dict get $row freq_hz] [dict get $row energy_fj] [dict get $row works]]
                            lappend energies [dict get $row energy_fj]
                        }
                    }
                    if {[llength $points] != [llength $coarse]} {
                        error "[llength $points] points of $cell at $process, $temp C, fanout $fanout in the results, not [llength $coarse]"
                    }
                    lappend series [list "$cell, $temp C" $colour $dash $points]
                }
            }
            set energies [lsort -real $energies]
            set yrange [list [expr {10 ** floor(log10([lindex $energies 0]))}] [expr {10 ** ceil(log10([lindex $energies end]))}]]
            set path [file join $folder energy_${process}_fanout$fanout.svg]
            write_file $path [ulrec::study::svg "Energy of stage 3 a cycle, $process, fanout $fanout (hollow: data or hold lost)" \
                {1e6 1e9} $yrange $series]
            puts "study: plot $path"
        }
    }
}

set start [clock milliseconds]
if {[catch {
    foreach part $parts {
        ${part}_study
    }
} message]} {
    fail $message
}
puts "study: [join $parts {, }] took [elapsed $start] min"
