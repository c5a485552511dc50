# Setup bench: each stated setup and hold of the committed Liberty, at one
# grid point a corner, must store the data at the stated value and fail short
# of it.  Runs on the extracted netlists, one ngspice run a cell and corner.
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

# A rises into the side state {1 0} and falls into {0 1}; A_N the other way
set into [dict create A [dict create rise {1 0} fall {0 1}] A_N [dict create rise {0 1} fall {1 0}]]

if {[catch {
    set corners [ulrec::char::corners [file join $root signoff ulrec.limits.toml]]
    set point [ulrec::char::get bench_point]
    set clock [ulrec::char::check_index clock [dict get $point clock] [ulrec::char::get clock_transitions]]
    set data [ulrec::char::check_index data [dict get $point data] [ulrec::char::get data_transitions]]
    set row [ulrec::char::position $clock [ulrec::char::get clock_transitions] clock]
    set column [ulrec::char::position $data [ulrec::char::get data_transitions] data]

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
            set cell [ulrec::library::cell $name]
            if {[dict get $cell kind] ne "stage"} { continue }
            set family [dict get $cell family]
            set suffix [expr {[dict get [ulrec::char::family $family] edge] eq "rise" ? "rising" : "falling"}]
            set trials {}
            set plan {}
            foreach pin {A A_N} {
                foreach kind {setup hold} {
                    set timing [ulrec::char::timing $library $name $pin ${kind}_$suffix]
                    foreach sense {rise fall} {
                        set value [ulrec::char::entry $timing ${sense}_constraint $row $column]
                        set state [dict get $into $pin $sense]
                        if {$kind eq "hold"} {
                            set state [list [expr {![lindex $state 0]}] [expr {![lindex $state 1]}]]
                        }
                        lassign [ulrec::char::bench_offsets $kind $value $clock $data] stated short
                        set tag ${pin}_${kind}_$sense
                        lappend trials [list ${tag}_stated $kind $state $clock $data $stated] \
                            [list ${tag}_short $kind $state $clock $data $short]
                        lappend plan [list $pin $kind $sense $value $stated $short]
                    }
                }
            }
            set folder [file join $build setup_bench $corner_name $name]
            set netlist [file join $build extracted $name.spice]
            file mkdir $folder
            set out [open [file join $folder deck.sp] w]
            puts -nonewline $out [ulrec::char::bench_deck $name $family $corner $netlist $trials $generator]
            close $out
            ulrec::char::spiceinit $folder
            lappend runs $folder
            dict set plans $folder [list $name $corner_name $plan]
        }
    }
} message]} {
    fail $message
}

set failed [ulrec::char::run_pool $runs $jobs]
if {[llength $failed]} {
    fail [join $failed "\n"]
}

# a stated value must store and the short one must not
set misses 0
puts [format "%-18s %-16s %-4s %-5s %-4s %10s %10s %7s %7s" cell corner pin kind edge stated_ns short_ns stores fails]
dict for {folder entry} $plans {
    lassign $entry name corner_name plan
    set tags {}
    foreach item $plan {
        lassign $item pin kind sense
        lappend tags ${pin}_${kind}_${sense}_stated ${pin}_${kind}_${sense}_short
    }
    if {[catch {ulrec::char::bench_results [ulrec::char::log_text $folder] $tags} results]} {
        fail "$folder: $results"
    }
    foreach item $plan {
        lassign $item pin kind sense value stated short
        set tag ${pin}_${kind}_$sense
        set stores [dict get $results ${tag}_stated]
        set fails [expr {![dict get $results ${tag}_short]}]
        if {!$stores || !$fails} { incr misses }
        set short_ns [expr {$kind eq "setup" ? -$short * 1e9 : $short * 1e9}]
        puts [format "%-18s %-16s %-4s %-5s %-4s %10.4f %10.4f %7s %7s" $name $corner_name $pin $kind $sense \
            $value $short_ns [expr {$stores ? "yes" : "NO"}] [expr {$fails ? "yes" : "NO"}]]
    }
}
if {$misses} {
    fail "$misses stated constraints do not hold at the bench point"
}
puts "setup bench: every stated setup and hold stores and fails short of itself"
