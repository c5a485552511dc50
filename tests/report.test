# Check times read from signoff's report

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc seconds {args} {
    set status 0
    if {[catch {exec tclsh [file join $::root tcl check_seconds.tcl] {*}$args 2>@1} output]} {
        set status 1
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

test report-1 {the time of each check asked for, in order} -body {
    seconds [file join $cases report_times.json] spec drc
} -result {0 {stage spec         483.4 s (inside signoff)
stage drc           52.0 s (inside signoff)}}

test report-2 {a check with no time in the report fails} -body {
    seconds [file join $cases report_times.json] routed
} -result {1 {check_seconds: *report_times.json has no time for check routed}} -match glob

test report-3 {a missing report fails} -body {
    seconds [file join $cases no_such.json] spec
} -result {1 {check_seconds: *no_such.json: couldn't open *}} -match glob

test report-4 {a garbled report fails} -body {
    seconds [file join $cases chain_garbled.dat] spec
} -result {1 {check_seconds: *chain_garbled.dat*}} -match glob
