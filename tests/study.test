# Energy-versus-frequency and mismatch studies: judging, ranges, crossovers,
# yield and the run folders they read

set study_cases [file join [file dirname [info script]] cases study]
set coarse {1e6 3e6 1e7 3e7 1e8 3e8 5e8 1e9}

proc points {passing} {
    lmap freq $::coarse { list $freq [expr {$freq in $passing}] }
}

proc chain_run {args} {
    set figures [dict create errors 0 all_stage_errors 0 hold_high_pct 99.0 hold_low_pct 1.0 \
        stage5_hold_high_pct 98.0 stage5_hold_low_pct 2.0 energy_fj 1.0]
    dict for {name value} $args {
        dict set figures $name $value
    }
    return $figures
}

# judging a run

test works-1 {a run inside every limit works} -body {
    ulrec::study::works [chain_run] {90 10}
} -result 1

test works-2 {each hold figure just past its limit fails the run, and at it passes} -body {
    lmap {name value} {hold_high_pct 89.99 hold_high_pct 90 hold_low_pct 10.01 hold_low_pct 10
            stage5_hold_high_pct 89.99 stage5_hold_high_pct 90 stage5_hold_low_pct 10.01 stage5_hold_low_pct 10
            all_stage_errors 1 all_stage_errors 0} {
        ulrec::study::works [chain_run $name $value] {90 10}
    }
} -result {0 1 0 1 0 1 0 1 0 1}

test works-3 {the static chain works on its errors alone} -body {
    list [ulrec::study::works {all_stage_errors 0 energy_fj 2} static] \
        [ulrec::study::works {all_stage_errors 2 energy_fj 2} static]
} -result {1 0}

test works-4 {the hold limits come from the specification's rows} -body {
    ulrec::study::hold_limits [file join $root signoff ulrec.limits.toml] pfal
} -result {90 10}

# working range

test range-1 {passes up to 100 MHz, read in rising and in falling order} -body {
    set rising [points {1e6 3e6 1e7 3e7 1e8}]
    list [ulrec::study::range $rising $coarse] [ulrec::study::range [lreverse $rising] $coarse]
} -result {{lowest 1e6 highest 1e8 first_fail 3e8 failing_between none} {lowest 1e6 highest 1e8 first_fail 3e8 failing_between none}}

test range-2 {fails at the low end and passes above, read in both orders} -body {
    set points [points {3e7 1e8 3e8}]
    list [ulrec::study::range $points $coarse] [ulrec::study::range [lreverse $points] $coarse]
} -result {{lowest 3e7 highest 3e8 first_fail 5e8 failing_between none} {lowest 3e7 highest 3e8 first_fail 5e8 failing_between none}}

test range-3 {a failing point inside the range is listed} -body {
    ulrec::study::range [points {1e6 3e6 3e7 1e8}] $coarse
} -result {lowest 1e6 highest 1e8 first_fail 3e8 failing_between 1e7}

test range-4 {every point working, and none} -body {
    list [ulrec::study::range [points $coarse] $coarse] [ulrec::study::range [points {}] $coarse]
} -result {{lowest 1e6 highest 1e9 first_fail none failing_between none} {lowest none highest none first_fail 1e6 failing_between none}}

test range-5 {finer points move the highest working frequency} -body {
    ulrec::study::range [concat [points {1e6 3e6 1e7 3e7 1e8}] {{1.25e+08 1} {1.562e+08 1} {1.953e+08 0} {2.441e+08 0}}] $coarse
} -result {lowest 1e6 highest 1.562e+08 first_fail 1.953e+08 failing_between none}

test range-6 {a frequency of the list without a run fails} -body {
    ulrec::study::range [lreplace [points {1e6 3e6}] 3 3] $coarse
} -returnCodes error -result {study: no run at 3e7 Hz}

test range-7 {two runs at one frequency fail} -body {
    ulrec::study::range [concat [points {1e6}] {{1e6 1}}] $coarse
} -returnCodes error -result {study: two runs at 1e6 Hz}

test range-8 {a point judged neither 0 nor 1 fails} -body {
    ulrec::study::range [lreplace [points {}] 0 0 {1e6 yes}] $coarse
} -returnCodes error -result {study: point at 1e6 Hz is judged 'yes', not 0 or 1}

test finer-1 {steps of 1.25 between 100 and 300 MHz} -body {
    ulrec::study::finer 1e8 3e8
} -result {1.25e+08 1.562e+08 1.953e+08 2.441e+08}

test finer-2 {no step fits between 300 and 375 MHz} -body {
    ulrec::study::finer 3e8 3.75e8
} -result {}

test finer-3 {a fail at or below the pass fails} -body {
    ulrec::study::finer 3e8 1e8
} -returnCodes error -result {study: the first fail 1e8 Hz lies at or below the last pass 3e8 Hz}

# crossover against the static chain

proc shown {value} {
    if {[string is double -strict $value]} {
        return [format %.4g $value]
    }
    return $value
}

# Worked out: the cell costs 1 fJ against 2 at 100 MHz and 3 against 2 at
# 300 MHz, so the difference goes from -1 to +1 and crosses halfway in log
# frequency, at 100 MHz times the square root of 3, 173.2 MHz.
test crossover-1 {the cell dearer above the crossing: the static chain is cheaper above 173.2 MHz} -body {
    set cell {1e8 1.0 3e8 3.0}
    set static {1e8 2.0 3e8 2.0}
    set found [ulrec::study::crossings $cell $static]
    list [format %.4g [lindex $found 0 0]] [lindex $found 0 1] [lmap value [ulrec::study::cheaper $cell $static] {shown $value}]
} -result {1.732e+08 above {1.732e+08 none}}

test crossover-2 {the same energies the other way round: the static chain is cheaper below} -body {
    set cell {1e8 3.0 3e8 1.0}
    set static {1e8 2.0 3e8 2.0}
    list [lmap value [ulrec::study::cheaper $cell $static] {shown $value}] \
        [lmap value [ulrec::study::cheaper $static $cell] {shown $value}]
} -result {{none 1.732e+08} {1.732e+08 none}}

test crossover-3 {no crossing: none where the cell is cheaper throughout, all where it is dearer} -body {
    set cell {1e6 0.3 1e8 0.8 1e9 2.0}
    set static {1e6 2.4 1e8 2.4 1e9 2.5}
    list [ulrec::study::cheaper $cell $static] [ulrec::study::cheaper $static $cell] [ulrec::study::crossings $cell $static]
} -result {{none none} {all all} {}}

# Worked out: below, +1 at 1 MHz and -1 at 10 MHz cross halfway, at 3.162 MHz;
# above, -1 at 100 MHz and +3 at 1 GHz cross a quarter of the way, at
# 100 MHz times 10^0.25, 177.8 MHz.
test crossover-4 {dearer at both ends: a crossing below and one above} -body {
    set cell {1e6 3.0 1e7 1.0 1e8 1.0 1e9 5.0}
    set static {1e6 2.0 1e7 2.0 1e8 2.0 1e9 2.0}
    lmap value [ulrec::study::cheaper $cell $static] {shown $value}
} -result {1.778e+08 3.162e+06}

test crossover-5 {energies at other frequencies than the static chain's fail} -body {
    ulrec::study::crossings {1e6 1.0 1e7 2.0} {1e6 1.0 3e7 2.0}
} -returnCodes error -match glob -result {study: the cell's frequencies * differ from the static chain's *}

test crossover-6 {an energy that is no number fails} -body {
    ulrec::study::crossings {1e6 1.0 1e7 nan} {1e6 1.0 1e7 2.0}
} -returnCodes error -result {study: energy at 1e7 Hz 'nan' is not a number}

# mismatch yield

proc draw {seed args} {
    list $seed [chain_run {*}$args]
}

test yield-1 {the worst draw is the one with the least margin, in either order} -body {
    set draws [list [draw 101 hold_high_pct 95.0] [draw 102 stage5_hold_low_pct 8.5] [draw 103]]
    set forward [ulrec::study::yield $draws {90 10}]
    set backward [ulrec::study::yield [lreverse $draws] {90 10}]
    list [dict get $forward worst_seed] [dict get $backward worst_seed] [dict get $forward yield_pct]
} -result {102 102 100.0}

test yield-2 {a draw with wrong holds ranks below any margin, in either order} -body {
    set draws [list [draw 101 hold_high_pct 50.0] [draw 102 all_stage_errors 1 hold_high_pct 99.9]]
    list [dict get [ulrec::study::yield $draws {90 10}] worst_seed] \
        [dict get [ulrec::study::yield [lreverse $draws] {90 10}] worst_seed] \
        [dict get [ulrec::study::yield $draws {90 10}] working]
} -result {102 102 0}

test yield-3 {equal draws name the lowest seed, in either order} -body {
    set draws [list [draw 117] [draw 105] [draw 130]]
    list [dict get [ulrec::study::yield $draws {90 10}] worst_seed] [dict get [ulrec::study::yield [lreverse $draws] {90 10}] worst_seed]
} -result {105 105}

test yield-4 {a draw just past a hold limit counts as lost} -body {
    set draws [list [draw 101 hold_low_pct 10.01] [draw 102] [draw 103] [draw 104]]
    set result [ulrec::study::yield $draws {90 10}]
    list [dict get $result working] [dict get $result yield_pct] [dict get $result worst_seed]
} -result {3 75.0 101}

test yield-5 {no draws fail} -body {
    ulrec::study::yield {} {90 10}
} -returnCodes error -result {study: no mismatch draws}

# run folders

test run-1 {settings and figures of a run folder} -body {
    set folder [file join $study_cases good]
    list [ulrec::study::run_settings $folder] [dict get [ulrec::study::run_figures $folder $ulrec::study::chain_figures] energy_fj]
} -result {{process ss vdd 1.08 temp -40 seed 1 fanout 10.0 freq 300000000.0} 4.25}

test run-2 {the chain's note that it made no estimate is allowed} -body {
    dict get [ulrec::study::run_figures [file join $study_cases note] $ulrec::study::chain_figures] hold_high_pct
} -result 99.5

test run-3 {a deck without signoff's header fails} -body {
    ulrec::study::run_settings [file join $study_cases garbled_header]
} -returnCodes error -match glob -result {study: */run.sp does not start with signoff's header line}

test run-4 {a figure with a unit after it fails} -body {
    ulrec::study::run_figures [file join $study_cases garbled_figure] $ulrec::study::chain_figures
} -returnCodes error -match glob -result {study: unreadable line in */post.log: energy_fj = 4.25 fJ}

test run-5 {a run without figures fails} -body {
    ulrec::study::run_figures [file join $study_cases no_post] $ulrec::study::chain_figures
} -returnCodes error -match glob -result {study: no figures */post.log}

test run-6 {a run that lacks one figure fails} -body {
    ulrec::study::run_figures [file join $study_cases no_figure] $ulrec::study::chain_figures
} -returnCodes error -match glob -result {study: */post.log has no stage5_hold_low_pct}

test run-7 {a deck that sets no seed fails, and so does a missing deck} -body {
    list [catch {ulrec::study::run_settings [file join $study_cases no_seed]} message] $message \
        [catch {ulrec::study::run_settings [file join $study_cases nokit]} message] [string match "study: no deck *" $message]
} -match glob -result {1 {study: */run.sp sets no seed before its cells} 1 1}

test csv-1 {a row with a field too many fails} -body {
    ulrec::study::csv stamp {a b} {{1 2} {1 2 3}}
} -returnCodes error -result {study: row '1 2 3' has 3 fields against 2}

# the committed study against a hand calculation

proc study_csv {name kind} {
    ulrec::study::read_csv [file join $::root doc studies $name] [ulrec::study::header $kind]
}

# The first crossover of the committed operating limits, recomputed from the
# two energies on each side of it in the committed points: the difference of
# cell and static energy is d1 at f1 and d2 at f2, and the line through them
# in log f meets zero at f1 * (f2/f1)^(d1/(d1 - d2)).
test crossover-7 {the first crossover of the study against a hand calculation from its energies} -body {
    set limits [study_csv operating_limits.csv operating]
    set energies [study_csv energy_frequency.csv energy]
    set row ""
    foreach candidate $limits {
        if {[string is double -strict [dict get $candidate static_cheaper_above_hz]]} {
            set row $candidate
            break
        }
    }
    if {$row eq ""} {
        error "no crossover in the committed study"
    }
    set reported [dict get $row static_cheaper_above_hz]
    set listed [lmap freq $coarse { format %g $freq }]
    set difference [dict create]
    foreach point $energies {
        if {[dict get $point corner] ne [dict get $row corner] || [dict get $point temp] ne [dict get $row temp]
                || [dict get $point fanout] ne [dict get $row fanout] || [dict get $point chain] ne "plain"
                || [format %g [dict get $point freq_hz]] ni $listed} {
            continue
        }
        set sign [expr {[dict get $point cell] eq [dict get $row cell] ? 1 : [dict get $point cell] eq "sg13g2_inv_1" ? -1 : 0}]
        if {$sign} {
            set freq [format %g [dict get $point freq_hz]]
            if {![dict exists $difference $freq]} {
                dict set difference $freq 0.0
            }
            dict set difference $freq [expr {[dict get $difference $freq] + $sign * [dict get $point energy_fj]}]
        }
    }
    set hand ""
    foreach f1 [lrange $listed 0 end-1] f2 [lrange $listed 1 end] {
        set d1 [dict get $difference $f1]
        set d2 [dict get $difference $f2]
        if {$d1 <= 0 && $d2 > 0} {
            set hand [expr {$f1 * pow($f2 / $f1, $d1 / ($d1 - $d2))}]
        }
    }
    expr {abs($hand / $reported - 1) < 1e-3 ? "agrees" : "hand $hand against $reported"}
} -result agrees

# plots and the committed CSV

test plot-1 {the ends of both log axes and a hollow mark for a point that fails} -body {
    set svg [ulrec::study::svg title {1e6 1e9} {0.1 10} {{cell red "" {{1e6 0.1 1} {1e9 10 0} {3.16227766e7 1.0 1}}}}]
    list [regexp {<polyline points="70.0,400.0 350.0,220.0 630.0,40.0"} $svg] \
        [regexp {<circle cx="630.0" cy="40.0" r="3" fill="white" stroke="red"/>} $svg] \
        [regexp {<circle cx="70.0" cy="400.0" r="3" fill="red" stroke="red"/>} $svg]
} -result {1 1 1}

test plot-2 {an energy that a log axis cannot show fails} -body {
    ulrec::study::svg title {1e6 1e9} {0.1 10} {{cell red "" {{1e6 0.0 1}}}}
} -returnCodes error -result {study: cell has energy '0.0' at 1e6 Hz, which a log axis cannot show}

proc study_file {name text} {
    set path [file join $::root build test study $name]
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

test results-1 {the committed results read back, and a missing, restamped, reheaded or short file fails} -body {
    set good "# written by tclsh tcl/study.tcl at commit 0123; make study\na,b\n1,2\n"
    list [ulrec::study::read_csv [study_file good.csv $good] {a b}] \
        [catch {ulrec::study::read_csv [file join $::root build test study nokit.csv] {a b}}] \
        [catch {ulrec::study::read_csv [study_file stamp.csv [string range $good 2 end]] {a b}}] \
        [catch {ulrec::study::read_csv [study_file header.csv [string map {a,b a,c} $good]] {a b}}] \
        [catch {ulrec::study::read_csv [study_file short.csv "${good}3\n"] {a b}} message] $message
} -match glob -result {{{a 1 b 2}} 1 1 1 1 {study: */short.csv line 4 has 1 fields, not 2}}

test results-2 {the datasheets read the columns that the study writes} -body {
    lmap kind {energy operating mismatch} {
        expr {[join [dict keys [dict get $ulrec::datasheet::columns $kind]]] eq [join [ulrec::study::header $kind]]}
    }
} -result {1 1 1}
