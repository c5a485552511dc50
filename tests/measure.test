# Hold and energy figures from waveform data

set cases [file join [file dirname [info script]] cases]

# data on a time grid from breakpoint lists {t v t v ...}, linear between them
proc wave {times points} {
    set values {}
    foreach time $times {
        set value [lindex $points 1]
        foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} { break }
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
                break
            }
        }
        if {$time > [lindex $points end-1]} { set value [lindex $points end] }
        lappend values $value
    }
    return $values
}

proc grid {start end step} {
    set times {}
    for {set index 0} {$start + $index * $step <= $end + 1e-12} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

# one hold quarter from 1.0 to 2.0: window from 1.1, middle at 1.5
set hold {{2 1.5 1.1 2.0 1}}
set times [grid 0.0 3.0 0.01]

proc data {y y_n} {
    dict create time $::times v(y3) [wave $::times $y] v(yn3) [wave $::times $y_n]
}

proc pfal_holds {data {holds ""}} {
    if {$holds eq ""} { set holds $::hold }
    set result [ulrec::measure::holds $data $holds {v(y3) v(yn3)} 0.0 1 1.2]
    list [dict get $result errors] [format %.3f [dict get $result hold_high_pct]] \
        [format %.3f [dict get $result hold_low_pct]]
}

test hold-1 {a true output just under 90 % reads under the limit} -body {
    pfal_holds [data {0 1.0788 3 1.0788} {0 0 3 0}]
} -result {0 89.900 0.000}

test hold-2 {a true output just past 90 % reads over the limit} -body {
    pfal_holds [data {0 1.0812 3 1.0812} {0 0 3 0}]
} -result {0 90.100 0.000}

test hold-3 {a complementary output just under 10 %} -body {
    pfal_holds [data {0 1.2 3 1.2} {0 0.1188 3 0.1188}]
} -result {0 100.000 9.900}

test hold-4 {a complementary output just past 10 %} -body {
    pfal_holds [data {0 1.2 3 1.2} {0 0.1212 3 0.1212}]
} -result {0 100.000 10.100}

test hold-5 {a dip just before the judged window is not counted} -body {
    pfal_holds [data {0 1.2 1.02 1.2 1.06 0.6 1.09 1.2 3 1.2} {0 0 3 0}]
} -result {0 100.000 0.000}

test hold-6 {a dip just inside the judged window is counted} -body {
    pfal_holds [data {0 1.2 1.11 1.2 1.15 0.6 1.19 1.2 3 1.2} {0 0 3 0}]
} -result {0 50.000 0.000}

test hold-7 {the window start is read between time points} -body {
    set coarse {0.0 1.0 1.2 3.0}
    set data [dict create time $coarse v(y3) {0.0 0.0 1.2 1.2} v(yn3) {0 0 0 0}]
    pfal_holds $data
} -result {0 50.000 0.000}

test hold-8 {an MPFAL complementary output of 0.45 V at 1.2 V reads 37.5 %} -body {
    pfal_holds [data {0 1.2 3 1.2} {0 0.45 3 0.45}]
} -result {0 100.000 37.500}

test hold-9 {the lowest true output is kept, lower hold second} -body {
    set holds {{2 1.5 1.1 2.0 1} {3 2.5 2.1 3.0 1}}
    pfal_holds [data {0 1.14 2.05 1.14 2.06 1.104 3 1.104} {0 0.036 2.05 0.036 2.06 0.084 3 0.084}] $holds
} -result {0 92.000 7.000}

test hold-10 {the lowest true output is kept, lower hold first} -body {
    set holds {{2 1.5 1.1 2.0 1} {3 2.5 2.1 3.0 1}}
    pfal_holds [data {0 1.104 2.05 1.104 2.06 1.14 3 1.14} {0 0.084 2.05 0.084 2.06 0.036 3 0.036}] $holds
} -result {0 92.000 7.000}

test hold-11 {a level of 0 asserts Y_N, so a Y that stays high is an error} -body {
    pfal_holds [data {0 1.2 3 1.2} {0 0 3 0}] {{2 1.5 1.1 2.0 0}}
} -result {1 0.000 100.000}

test hold-12 {a complementary output over half the amplitude at mid-hold is an error} -body {
    pfal_holds [data {0 1.2 3 1.2} {0 0.61 3 0.61}]
} -result {1 100.000 50.833}

test hold-13 {IPFAL levels are read as distances below VDD} -body {
    set data [data {0 1.2 3 1.2} {0 0.05 3 0.05}]
    set result [ulrec::measure::holds $data $hold {v(y3) v(yn3)} 1.2 -1 1.2]
    list [dict get $result errors] [format %.3f [dict get $result hold_high_pct]] \
        [format %.3f [dict get $result hold_low_pct]]
} -result {0 95.833 0.000}

test hold-14 {an IPFAL complementary output above VDD counts by its distance} -body {
    set data [data {0 1.25 3 1.25} {0 0.0 3 0.0}]
    set result [ulrec::measure::holds $data $hold {v(y3) v(yn3)} 1.2 -1 1.2]
    format %.3f [dict get $result hold_low_pct]
} -result 4.167

test hold-15 {a missing output column fails} -body {
    pfal_holds [dict create time $times v(y3) [wave $times {0 1.2 3 1.2}]]
} -returnCodes error -result {measure: the waveform file has no column v(yn3)}

test hold-16 {a hold past the end of the run fails} -body {
    pfal_holds [data {0 1.2 3 1.2} {0 0 3 0}] {{9 3.5 3.1 4.0 1}}
} -returnCodes error -result {measure: time 3.5 lies outside the run (0.0 to 3.0)}

test hold-17 {no holds at all fails} -body {
    ulrec::measure::holds [data {0 1.2 3 1.2} {0 0 3 0}] {} {v(y3) v(yn3)} 0.0 1 1.2
} -returnCodes error -result {measure: no holds to judge}

test hold-18 {a zero amplitude fails} -body {
    ulrec::measure::holds [data {0 1.2 3 1.2} {0 0 3 0}] $hold {v(y3) v(yn3)} 0.0 1 0
} -returnCodes error -result {measure: amplitude 0 is not positive}

# energy: sign * v * i summed over terminals

test energy-1 {a constant supply over a window read between time points} -body {
    set data [dict create time {0 1e-9} v(p) {1.2 1.2} i(vp) {-1e-6 -1e-6}]
    set parts [ulrec::measure::energy $data {v(p) i(vp) -1} 0.25e-9 0.75e-9]
    format %.4e [dict get $parts total]
} -result 6.0000e-16

test energy-2 {a ramp against a hand value: the integral of t from 0 to 1 is 0.5} -body {
    set times [grid 0.0 1.0 0.1]
    set data [dict create time $times v(p) $times i(vp) [lrepeat [llength $times] 1.0]]
    format %.6f [dict get [ulrec::measure::energy $data {v(p) i(vp) 1} 0.0 1.0] total]
} -result 0.500000

test energy-3 {a supply term and a port term add with their own signs} -body {
    set data [dict create time {0 1} v(p) {1 1} i(vp) {-2 -2} v(a) {0.5 0.5} i(va) {-1 -1}]
    set parts [ulrec::measure::energy $data {v(p) i(vp) -1 v(a) i(va) 1} 0 1]
    list [dict get $parts i(vp)] [dict get $parts i(va)] [dict get $parts total]
} -result {2.0 -0.5 1.5}

test energy-4 {a sign other than 1 or -1 fails} -body {
    set data [dict create time {0 1} v(p) {1 1} i(vp) {1 1}]
    ulrec::measure::energy $data {v(p) i(vp) 2} 0 1
} -returnCodes error -result {measure: sign 2 of i(vp) is not 1 or -1}

test energy-5 {terminals not in threes fail} -body {
    set data [dict create time {0 1} v(p) {1 1} i(vp) {1 1}]
    ulrec::measure::energy $data {v(p) i(vp)} 0 1
} -returnCodes error -result {measure: terminals come as voltage, current and sign}

# waveform files

test data-1 {a waveform file is read by its header} -body {
    set data [ulrec::measure::read_data [file join $cases chain_short.dat]]
    list [dict keys $data] [format %.3f [ulrec::measure::at $data v(y3) 1.5e-9]]
} -result {{time v(y3) i(vy3)} 0.600}

test data-2 {a missing waveform file fails} -body {
    ulrec::measure::read_data [file join $cases no_such.dat]
} -returnCodes error -match glob -result {measure: no waveform file *no_such.dat}

test data-3 {a garbled line fails} -body {
    ulrec::measure::read_data [file join $cases chain_garbled.dat]
} -returnCodes error -match glob -result {measure: *chain_garbled.dat line 3 has not 3 fields}

test data-4 {a failed value (nan) fails, never reads as zero} -body {
    ulrec::measure::read_data [file join $cases chain_nan.dat]
} -returnCodes error -match glob -result {measure: *chain_nan.dat line 3: 'nan' is not a finite number}

test data-5 {a file with no header fails} -body {
    ulrec::measure::read_data [file join $cases chain_headless.dat]
} -returnCodes error -match glob -result {measure: *chain_headless.dat has no header that starts with time}

test data-6 {an empty run fails} -body {
    ulrec::measure::read_data [file join $cases chain_empty.dat]
} -returnCodes error -match glob -result {measure: *chain_empty.dat holds fewer than two time points}

test data-7 {a value past the range of a double fails} -body {
    ulrec::measure::read_data [file join $cases chain_overflow.dat]
} -returnCodes error -match glob -result {measure: *chain_overflow.dat line 3: '1e400' is not a finite number}
