# Datasheets from sample run values and studies, with the committed views

set root [file dirname [file dirname [file normalize [info script]]]]
set samples [file join $root tests cases datasheets]
set scratch [file join $root build test datasheets]
file delete -force $scratch
file mkdir $scratch
set run_commit 89abcdef0123456789abcdef0123456789abcdef
set study_commit 0123456789abcdef0123456789abcdef01234567

# The sample files copied into a folder of their own, the run record a minute
# older than the values as make test leaves them; returns the source paths
proc samples {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach file {run.txt values.csv energy_frequency.csv operating_limits.csv mismatch.csv} {
        file copy [file join $::samples $file] $folder
    }
    set now [clock seconds]
    file mtime [file join $folder run.txt] [expr {$now - 60}]
    file mtime [file join $folder values.csv] $now
    set kit ""
    if {[info exists ::env(FLOW_HOME)]} {
        set kit [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_stdcell.lef]
    }
    dict create \
        run       [file join $folder run.txt] \
        values    [file join $folder values.csv] \
        spec      [file join $::root signoff ulrec.limits.toml] \
        energy    [file join $folder energy_frequency.csv] \
        operating [file join $folder operating_limits.csv] \
        mismatch  [file join $folder mismatch.csv] \
        lef       [file join $::root lef ulrec.lef] \
        kit       $kit \
        schematics [file join $::root cells] \
        liberty   [file join $::root lib]
}

# The first line of a file that matches pattern, with from replaced by to,
# or dropped where from is empty.  A pattern that matches nothing fails.
proc edit {path pattern {from ""} {to ""}} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set index [lsearch -regexp $lines $pattern]
    if {$index < 0} {
        error "edit: no line of $path matches $pattern"
    }
    if {$from eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index [regsub $from [lindex $lines $index] $to]
    }
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
}

# the sources with one of them read again from its changed file
proc changed {sources paths kind} {
    dict set sources paths $paths
    set path [dict get $paths $kind]
    switch -- $kind {
        values  { dict set sources values [ulrec::datasheet::read_values $path] }
        default { dict set sources $kind [ulrec::datasheet::read_study $path $kind] }
    }
    return $sources
}

proc headings {text} {
    regexp -all -inline -line {^#+ .*$} $text
}

set paths [samples base]
set sources [ulrec::datasheet::read_sources $paths]
set pfal [ulrec::datasheet::sheet $sources ulrec_pfal_inv_1]

test datasheet-1 {the first line names the generator and both commits} -body {
    lindex [split $pfal \n] 0
} -result "<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit $run_commit and the study at commit $study_commit -->"

test datasheet-2 {an inverter's sheet has every section, in order} -body {
    headings $pfal
} -result {{# ulrec_pfal_inv_1} {## Function} {## Pins} {## Devices} {## Size} {## Chain figures} {### With routed wire} {### Under mismatch} {## Energy against frequency} {### tt, 1.20 V, fanout 1} {### tt, 1.20 V, fanout 10} {### ss, 1.08 V, fanout 1} {### ss, 1.08 V, fanout 10} {## Operating limits} {## Mismatch yield} {## Load rules} {## Liberty}}

test datasheet-3 {the line under the title names the run and the study} -body {
    set line [lindex [split $pfal \n] 3]
    list [string match "*`make test` run at commit $run_commit,*" $line] \
        [string match "*`make study` at commit $study_commit.*" $line]
} -result {1 1}

test datasheet-4 {a chain row and an energy row carry the sample's values} -body {
    list [regexp -line {^\| ss, 1\.08 V \| -40 \| 10 \| 0 \| 91\.9 \| 0\.85 \| 0 \| 99\.7 \| 0\.10 \| none \|$} $pfal] \
        [regexp -line {^\| 100 \| 0\.875 \| 2\.22 \| 0\.875 \| 2\.22 \| 0\.920 \| 2\.40 \|$} $pfal]
} -result {1 1}

test datasheet-5 {the tap's sheet has its sections and says the kit has no tap cell} -body {
    set tap [ulrec::datasheet::sheet $sources ulrec_tap_1]
    list [headings $tap] [string match "*There is no kit tap cell*" $tap] \
        [string match "*is the same chain*" $tap]
} -result {{{# ulrec_tap_1} {## Pins} {## Size} {## Liberty}} 1 0}

test datasheet-6 {a tie's sheet lists its devices and its constant} -body {
    set tie [ulrec::datasheet::sheet $sources ulrec_tielo_1]
    list [headings $tie] [regexp -line {^\| XN1 \| output \| sg13_lv_nmos \| L_LO \| G \| VSS \| VSS \| 0\.80 \| 0\.13 \| 1 \|$} $tie] \
        [regexp {L_LO = "0", open_source} $tie]
} -result {{{# ulrec_tielo_1} {## Pins} {## Devices} {## Size} {## Liberty}} 1 1}

test values-1 {a missing value of one figure names the cell, the figure and the file} -body {
    set paths [samples values-1]
    edit [dict get $paths values] {^pfal_stage5_hold_low,slow_1p08V_125C fanout=1 freq=100000000.0 temp=-40,}
    ulrec::datasheet::sheet [changed $sources $paths values] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no value of pfal_stage5_hold_low (chain_pfal.stage5_hold_low_pct) at slow_1p08V_125C temp=-40 fanout=1 freq=100e6 in */values-1/values.csv}

test values-2 {a missing mismatch sample stops the sheet} -body {
    set paths [samples values-2]
    edit [dict get $paths values] {^pfal_all_errors_mismatch,.* sample 7,}
    ulrec::datasheet::sheet [changed $sources $paths values] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no value of pfal_all_errors_mismatch (chain_pfal.all_stage_errors) at slow_1p08V_125C temp=-40 fanout=1 freq=100e6, sample 7 in *values.csv}

test values-3 {a wired value is looked up by its wire} -body {
    set paths [samples values-3]
    edit [dict get $paths values] {^pfal_hold_low_wired,typ_1p20V_25C .*temp=27 wire=5e-15,}
    ulrec::datasheet::sheet [changed $sources $paths values] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no value of pfal_hold_low_wired (chain_pfal_wired.hold_low_pct) at typ_1p20V_25C temp=27 fanout=1 wire=5e-15 freq=100e6 in *values.csv}

test study-1 {a missing energy point of the cell stops the sheet} -body {
    set paths [samples study-1]
    edit [dict get $paths energy] {^ulrec_pfal_inv_1,plain,ss,27,10,3e8,}
    ulrec::datasheet::sheet [changed $sources $paths energy] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no energy_fj of ulrec_pfal_inv_1 on the plain chain at ss, 1.08 V, 27 C, fanout 10, 300 MHz in */energy_frequency.csv}

test study-2 {a missing point of the static chain stops the sheet} -body {
    set paths [samples study-2]
    edit [dict get $paths energy] {^sg13g2_inv_1,plain,tt,-40,1,1e6,}
    ulrec::datasheet::sheet [changed $sources $paths energy] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no energy_fj of sg13g2_inv_1 on the plain chain at tt, 1.20 V, -40 C, fanout 1, 1 MHz in *}

test study-3 {a missing operating limit of the wired chain stops the sheet} -body {
    set paths [samples study-3]
    edit [dict get $paths operating] {^ulrec_pfal_inv_1,wired,ss,125,1,}
    ulrec::datasheet::sheet [changed $sources $paths operating] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no operating limits of the wired chain at ss, 1.08 V, 125 C, fanout 1 in */operating_limits.csv}

test study-4 {a missing mismatch row stops the sheet} -body {
    set paths [samples study-4]
    edit [dict get $paths mismatch] {^ulrec_pfal_inv_1,tt,27,10,}
    ulrec::datasheet::sheet [changed $sources $paths mismatch] ulrec_pfal_inv_1
} -returnCodes error -match glob -result {datasheet: ulrec_pfal_inv_1: no mismatch yield at tt, 1.20 V, 27 C, fanout 10 in */mismatch.csv}

test garbled-1 {a values row with a field too few fails} -body {
    set paths [samples garbled-1]
    edit [dict get $paths values] {^pfal_errors,typ} {,layout} {}
    ulrec::datasheet::read_values [dict get $paths values]
} -returnCodes error -match glob -result {datasheet: */values.csv line 2 has 4 fields, not 5}

test garbled-2 {a value that is no number fails} -body {
    set paths [samples garbled-2]
    edit [dict get $paths values] {^pfal_hold_high,slow} {,[0-9.]+,%,} {,nan,%,}
    ulrec::datasheet::read_values [dict get $paths values]
} -returnCodes error -match glob -result {datasheet: */values.csv line * value holds 'nan', not a number}

test garbled-3 {a study with another header fails} -body {
    set paths [samples garbled-3]
    edit [dict get $paths energy] {^cell,chain,} {energy_fj} {energy}
    ulrec::datasheet::read_study [dict get $paths energy] energy
} -returnCodes error -match glob -result {datasheet: */energy_frequency.csv line 2 is 'cell,*,energy,*', not the header 'cell,*,energy_fj,*'}

test garbled-4 {a study whose stamp names a short commit fails} -body {
    set paths [samples garbled-4]
    edit [dict get $paths mismatch] {^# written by} {0123456789abcdef0123456789abcdef01234567} {0123456}
    ulrec::datasheet::read_study [dict get $paths mismatch] mismatch
} -returnCodes error -match glob -result {datasheet: */mismatch.csv names commit '0123456', not 40 hex digits}

test garbled-5 {a study without its stamp fails} -body {
    set paths [samples garbled-5]
    edit [dict get $paths operating] {^# written by}
    ulrec::datasheet::read_study [dict get $paths operating] operating
} -returnCodes error -match glob -result {datasheet: */operating_limits.csv line 1 is not the study's stamp: cell,chain,*}

test garbled-6 {a temperature that is no number fails} -body {
    set paths [samples garbled-6]
    edit [dict get $paths mismatch] {^ulrec_pfal_inv_1,ss,27,1,} {,27,} {,warm,}
    ulrec::datasheet::read_study [dict get $paths mismatch] mismatch
} -returnCodes error -match glob -result {datasheet: */mismatch.csv line 9: temp holds 'warm', not a number}

test garbled-7 {a hold of - stands on the static chain's rows only} -body {
    set paths [samples garbled-7]
    edit [dict get $paths energy] {^ulrec_pfal_inv_1,plain,tt,27,1,1e8,} {,100\.1,} {,-,}
    ulrec::datasheet::read_study [dict get $paths energy] energy
} -returnCodes error -match glob -result {datasheet: */energy_frequency.csv line *: hold_high_pct of ulrec_pfal_inv_1 holds '-', not a number}

test garbled-8 {a crossover of - on a plain row fails} -body {
    set paths [samples garbled-8]
    edit [dict get $paths operating] {^ulrec_pfal_inv_1,plain,tt,27,1,} {,5e8,none$} {,-,none}
    ulrec::datasheet::read_study [dict get $paths operating] operating
} -returnCodes error -match glob -result {datasheet: */operating_limits.csv line 5: static_cheaper_above_hz holds '-', where - stands on wired rows only}

test operating-all {a static chain cheaper at every frequency reads as all in the sheet} -body {
    set paths [samples operating-all]
    edit [dict get $paths operating] {^ulrec_pfal_inv_1,plain,tt,27,1,} {,[^,]+,[^,]+$} {,all,all}
    set sources [changed [ulrec::datasheet::read_sources $paths] $paths operating]
    regexp -line {^\| tt, 1\.20 V \| 27 \| 1 \|.*\| all \| all \|$} [ulrec::datasheet::sheet $sources ulrec_pfal_inv_1]
} -result 1

test garbled-9 {a repeated study row fails} -body {
    set paths [samples garbled-9]
    edit [dict get $paths mismatch] {^ulrec_pfal_inv_1,tt,27,10,} {,tt,27,10,} {,tt,27,1,}
    ulrec::datasheet::read_study [dict get $paths mismatch] mismatch
} -returnCodes error -match glob -result {datasheet: */mismatch.csv line 6 repeats line 5}

test run-1 {a missing run record stops the sheets} -body {
    set paths [samples run-1]
    file delete [dict get $paths run]
    ulrec::datasheet::read_sources $paths
} -returnCodes error -match glob -result {datasheet: no record of the make test run */run-1/run.txt}

test run-2 {a run record whose commit is not 40 hex digits fails} -body {
    set paths [samples run-2]
    edit [dict get $paths run] {^commit} {[0-9a-f]{40}} {89abcdefg}
    ulrec::datasheet::read_run [dict get $paths run]
} -returnCodes error -match glob -result {datasheet: */run.txt names commit '89abcdefg', not 40 hex digits}

test run-3 {a run record of another command fails} -body {
    set paths [samples run-3]
    edit [dict get $paths run] {^command} {make test} {make cells}
    ulrec::datasheet::read_run [dict get $paths run]
} -returnCodes error -match glob -result {datasheet: */run.txt names the command 'make cells', not a full make test}

test run-4 {values older than the run record are not that run's} -body {
    set paths [samples run-4]
    file mtime [dict get $paths values] [expr {[file mtime [dict get $paths run]] - 1}]
    ulrec::datasheet::read_sources $paths
} -returnCodes error -match glob -result {datasheet: */values.csv is older than */run.txt, so it is not from that run}

test run-5 {a dirty commit is named as it stands} -body {
    set paths [samples run-5]
    edit [dict get $paths run] {^commit} {$} {-dirty}
    dict set dirty run [ulrec::datasheet::read_run [dict get $paths run]]
    string match "*make test run at commit $run_commit-dirty and*" \
        [ulrec::datasheet::first_line [dict merge $sources $dirty]]
} -result 1

test pick-1 {the least value is picked in either order, none lowest} -body {
    list [ulrec::datasheet::least {{a 3e8} {b 1e8}}] [ulrec::datasheet::least {{b 1e8} {a 3e8}}] \
        [ulrec::datasheet::least {{a 3e8} {b none}}] [ulrec::datasheet::least {{b none} {a 3e8}}] \
        [ulrec::datasheet::least {{a 1e8} {b 3e8} {c 1e8}}]
} -result {{1e8 b} {1e8 b} {none b} {none b} {1e8 {a c}}}

test pick-2 {a range runs from least to greatest in either order} -body {
    list [ulrec::datasheet::span {0.0934 0.0201} 2] [ulrec::datasheet::span {0.0201 0.0934} 2] \
        [ulrec::datasheet::span {0 0 0} 0]
} -result {{0.02 to 0.09} {0.02 to 0.09} 0}

# the mismatch row of hold_low from the values with the mean less and plus
# three sigma in the sample's order and the other way round
test range-1 {a mismatch range reads the same with its values in either order} -body {
    set paths [samples range-1]
    set path [dict get $paths values]
    edit $path {^pfal_hold_low_mismatch,.*,0\.020164} {,0\.0201[0-9]*,} {,swap,}
    edit $path {^pfal_hold_low_mismatch,.*,0\.093464} {,0\.0934[0-9]*,} {,0.0201641,}
    edit $path {^pfal_hold_low_mismatch,.*,swap,} {,swap,} {,0.0934649,}
    set pattern {(?n)^\| hold_low \(%\) \|.*$}
    regexp $pattern $pfal first
    regexp $pattern [ulrec::datasheet::sheet [changed $sources $paths values] ulrec_pfal_inv_1] second
    list [expr {$first eq $second}] [string match "*| 0.02 to 0.09 |*" $first]
} -result {1 1}

proc yield_sentence {sources paths} {
    regexp {The lowest yield is [^\n]*} \
        [ulrec::datasheet::sheet [changed $sources $paths mismatch] ulrec_pfal_inv_1] sentence
    return $sentence
}

test worst-1 {the lowest yield is found with the lower draw on either row} -body {
    set paths [samples worst-1a]
    edit [dict get $paths mismatch] {^ulrec_pfal_inv_1,tt,27,1,} {,30,30,100\.0,} {,30,25,83.3,}
    set first [yield_sentence $sources $paths]
    set paths [samples worst-1b]
    edit [dict get $paths mismatch] {^ulrec_pfal_inv_1,tt,27,1,} {,30,30,100\.0,} {,30,28,93.3,}
    edit [dict get $paths mismatch] {^ulrec_pfal_inv_1,ss,-40,1,} {,30,28,93\.3,} {,30,25,83.3,}
    list $first [yield_sentence $sources $paths]
} -result {{The lowest yield is 83.3 %, at tt, 1.20 V, 27 C, fanout 1 (25 of 30 draws).} {The lowest yield is 83.3 %, at ss, 1.08 V, -40 C, fanout 1 (25 of 30 draws).}}

proc highest_sentence {sources paths} {
    regexp {On the plain chain the lowest of its highest working frequencies is [0-9.]+ MHz, at [a-z]+, [0-9.]+ V, -?[0-9]+ C, fanout [0-9]+\.} \
        [ulrec::datasheet::sheet [changed $sources $paths operating] ulrec_pfal_inv_1] sentence
    return $sentence
}

test worst-2 {the lowest highest frequency is found with the lower one on either row} -body {
    set paths [samples worst-2a]
    edit [dict get $paths operating] {^ulrec_pfal_inv_1,plain,tt,27,1,} {,1e6,1e9,} {,1e6,3e7,}
    set first [highest_sentence $sources $paths]
    set paths [samples worst-2b]
    edit [dict get $paths operating] {^ulrec_pfal_inv_1,plain,tt,27,1,} {,1e6,1e9,} {,1e6,1e8,}
    edit [dict get $paths operating] {^ulrec_pfal_inv_1,plain,ss,-40,10,} {,1e6,1e8,} {,1e6,3e7,}
    list $first [highest_sentence $sources $paths]
} -result {{On the plain chain the lowest of its highest working frequencies is 30 MHz, at tt, 1.20 V, 27 C, fanout 1.} {On the plain chain the lowest of its highest working frequencies is 30 MHz, at ss, 1.08 V, -40 C, fanout 10.}}

test write-1 {nothing is written when one sheet cannot be made} -body {
    set paths [samples write-1]
    set folder [file join $scratch write-1 cells]
    list [catch {ulrec::datasheet::write_sheets $paths {ulrec_pfal_inv_1 ulrec_ipfal_inv_1} $folder} message] \
        $message \
        [glob -nocomplain -directory $folder *]
} -match glob -result {1 {datasheet: ulrec_ipfal_inv_1: no value of * in */write-1/values.csv} {}}

test write-2 {every sheet is written when all can be made} -body {
    set paths [samples write-2]
    set folder [file join $scratch write-2 cells]
    set written [ulrec::datasheet::write_sheets $paths {ulrec_pfal_inv_1 ulrec_fill_4} $folder]
    set in [open [file join $folder ulrec_pfal_inv_1.md]]
    set text [read $in]
    close $in
    list $written [lsort [glob -tails -directory $folder *]] \
        [expr {[lindex [split $text \n] 0] eq [lindex [split $pfal \n] 0]}] [expr {[headings $text] eq [headings $pfal]}]
} -result {{ulrec_pfal_inv_1 ulrec_fill_4} {ulrec_fill_4.md ulrec_pfal_inv_1.md} 1 1}

test kit-1 {a kit LEF that is not there stops the sheets} -body {
    set paths [samples kit-1]
    dict set paths kit [file join $scratch nokit lef sg13g2_stdcell.lef]
    ulrec::datasheet::read_sources $paths
} -returnCodes error -match glob -result {datasheet: no LEF */nokit/lef/sg13g2_stdcell.lef}

test script-1 {the script stops on a build folder with no run record and writes nothing} -body {
    set folder [file join $scratch script-1]
    file mkdir $folder
    set before [glob -nocomplain -directory [file join $root doc cells] *]
    catch {exec tclsh [file join $root tcl datasheets.tcl] $folder 2>@1} output options
    list [lindex [dict get $options -errorcode] 2] [lindex [split $output \n] 0] \
        [expr {[glob -nocomplain -directory [file join $root doc cells] *] eq $before}]
} -result {1 {datasheet: no record of the make test run build/test/datasheets/script-1/run.txt} 1}
