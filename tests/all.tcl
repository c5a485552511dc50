# Runs every tests/*.test in one tclsh.  A failing test named in tests/misses
# is reported as a known miss and does not fail the run; a listed test that
# passes does, so that the list stays true.

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ulrec

set misses [dict create]
set list_file [file join $here misses]
if {[file exists $list_file]} {
    set in [open $list_file]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        dict set misses [lindex $line 0] [lrange $line 1 end]
    }
    close $in
}

# shape record of a built cell, for the tests that read the drawn layouts
proc built {name} {
    set path [file join $::root build shapes $name.tcl]
    if {![file exists $path]} {
        error "no shape record for $name: run make cells first"
    }
    ulrec::views::read_shapes $path
}

# Runs signoff sim from the project's root and returns one record a summary
# line: bench, corner, the line's settings and its finite figures.  A range,
# none, nan or inf is left out, so it reads as missing.  The exit status is
# not read, since rows of the benches fail elsewhere; every figure must be on
# its line.
proc simulate {args} {
    set here [pwd]
    cd $::root
    catch {exec signoff sim signoff/ulrec.toml {*}$args --samples 0 2>@1} output
    cd $here
    summaries $output
}

proc summaries {output} {
    set records {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) (\w+) ([^:]*): (.*)$} $line -> bench corner settings text]} {
            continue
        }
        set at [dict create]
        foreach setting $settings {
            if {[regexp {^(\w+)=(\S+)$} $setting -> name value]} {
                dict set at $name $value
            }
        }
        set figures [dict create]
        foreach item [split $text ,] {
            if {[regexp {^\s*(\w+)=(\S+)$} $item -> name value] && [ulrec::measure::finite $value]} {
                dict set figures $name $value
            }
        }
        lappend records [list $bench $corner $at $figures]
    }
    return $records
}

# Columns of an estimate sweep of a charging path that is a plain resistor,
# at 1.2 V and 100 MHz: the output sits resistance times the forced current
# beyond PWR.  direction is +1 where the output lies above PWR (recovery of
# PFAL).
proc resistor_sweep {resistance direction {ks {0 1 2 3 4 5 6 7}}} {
    set columns [dict create v(eu) {} v(ek) {} v(ep) {} v(ey) {}]
    foreach k $ks {
        set current [expr {1e-15 * 4 * 100e6 * 1.2 * 2 ** $k}]
        for {set step 0} {$step <= 40} {incr step} {
            set u [expr {$step / 40.0}]
            set p [expr {1.2 * $u}]
            dict lappend columns v(eu) $u
            dict lappend columns v(ek) $k
            dict lappend columns v(ep) $p
            dict lappend columns v(ey) [expr {$p + $direction * $current * $resistance}]
        }
    }
    return $columns
}

# a dict of columns as a data file with the given scale column first
proc write_columns {path columns {scale v-sweep}} {
    set names [dict keys $columns]
    set out [open $path w]
    puts $out "$scale [join $names]"
    set count [llength [dict get $columns [lindex $names 0]]]
    for {set index 0} {$index < $count} {incr index} {
        set row [list $index]
        foreach name $names {
            lappend row [lindex [dict get $columns $name] $index]
        }
        puts $out $row
    }
    close $out
}

# record which tests fail
set failed {}
set ran {}
rename ::tcltest::test ::tcltest::test_original
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_original $name {*}$args]
    lappend ::ran $name
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}
namespace import ::tcltest::*
::tcltest::configure -verbose {}

foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set unexpected {}
set known {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        lappend known $name
    } else {
        lappend unexpected $name
    }
}
set stale {}
dict for {name reason} $misses {
    if {$name ni $ran} {
        lappend stale "$name (not run)"
    } elseif {$name ni $failed} {
        lappend stale "$name (passes now)"
    }
}

foreach name $known {
    puts "known miss: $name: [dict get $misses $name]"
}
foreach name $stale {
    puts "stale entry in tests/misses: $name"
}
set total $::tcltest::numTests(Total)
set skipped $::tcltest::numTests(Skipped)
puts "unit: [expr {$total - $skipped - [llength $failed]}] passed, [llength $unexpected] failed"
if {[llength $unexpected] || [llength $stale] || $skipped} {
    exit 1
}
