# Setup bench: each stated setup and hold of the committed Liberty, at its
# one point a corner, must store the data at the stated value in every side
# state behind it and fail short of it in one.  Runs on the extracted
# netlists, one ngspice run a cell and corner.
# Usage: tclsh tcl/setup_bench.tcl BUILD_FOLDER [JOBS]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

if {[catch {ulrec::char::arguments setup_bench.tcl $argv} arguments]} {
    puts stderr "setup_bench: $arguments"
    exit 2
}
lassign $arguments build jobs
set generator "tclsh tcl/setup_bench.tcl"

proc fail {message} {
    puts stderr "setup_bench: $message"
    exit 1
}

if {[catch {
    set corners [ulrec::char::corners [file join $root signoff ulrec.limits.toml]]
    set point [ulrec::char::get bench_point]
    set clock [ulrec::char::check_index clock [dict get $point clock] [ulrec::char::get clock_transitions]]
    set data [ulrec::char::check_index data [dict get $point data] [ulrec::char::get data_transitions]]

    set runs {}
    set plans [dict create]
    dict for {corner_name corner} $corners {
        set path [file join $root lib ulrec_$corner_name.lib]
        if {![file exists $path]} {
            error "no Liberty $path"
        }
        set in [open $path]
        set library [ulrec::char::read_liberty [read $in]]
        close $in
        foreach name [ulrec::library::names] {
            if {![ulrec::char::is_stage $name]} { continue }
            set stage [ulrec::char::stage_of $name]
            lassign [ulrec::char::bench_plan $stage $library $clock $data] trials items
            set folder [file join $build setup_bench $corner_name $name]
            set netlist [file join $build extracted $name.spice]
            file mkdir $folder
            set out [open [file join $folder deck.sp] w]
            puts -nonewline $out [ulrec::char::bench_deck $stage $corner $netlist $trials $generator]
            close $out
            ulrec::char::spiceinit $folder
            lappend runs $folder
            set tags {}
            foreach trial $trials {
                lappend tags [lindex $trial 0]
            }
            dict set plans $folder [list $name $corner_name $items $tags]
        }
    }
} message]} {
    fail $message
}

set failed [ulrec::char::run_pool $runs $jobs]
if {[llength $failed]} {
    fail [join $failed "\n"]
}

# a stated value must store in every side state behind it, and the short
# one must fail in at least one
set misses 0
puts [format "%-18s %-16s %-4s %-5s %-4s %10s %10s %7s %7s" cell corner pin kind edge stated_ns short_ns stores fails]
dict for {folder entry} $plans {
    lassign $entry name corner_name items tags
    if {[catch {
        ulrec::char::bench_verdicts $items [ulrec::char::bench_results [ulrec::char::log_text $folder] $tags]
    } verdicts]} {
        fail "$folder: $verdicts"
    }
    foreach verdict $verdicts {
        lassign $verdict rail kind sense value short_ns stores fails
        if {!$stores || !$fails} { incr misses }
        puts [format "%-18s %-16s %-4s %-5s %-4s %10.4f %10.4f %7s %7s" $name $corner_name $rail $kind $sense \
            $value $short_ns [expr {$stores ? "yes" : "NO"}] [expr {$fails ? "yes" : "NO"}]]
    }
}
if {$misses} {
    fail "$misses stated constraints do not hold at the bench point"
}
puts "setup bench: every stated setup and hold stores and fails short of itself"
