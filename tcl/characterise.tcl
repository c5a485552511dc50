# Characterises every cell of the library at each corner of the specification
# on its extracted netlist and writes BUILD/lib/ulrec_CORNER.lib.
# Usage: tclsh tcl/characterise.tcl BUILD_FOLDER [JOBS]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

if {[catch {ulrec::char::arguments characterise.tcl $argv} arguments]} {
    puts stderr "characterise: $arguments"
    exit 2
}
lassign $arguments build jobs
set generator "tclsh tcl/characterise.tcl"
set limits [file join $root signoff ulrec.limits.toml]

proc fail {message} {
    puts stderr "characterise: $message"
    exit 1
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

if {[catch {
    set corners [ulrec::char::corners $limits]
    set stages {}
    set statics {}
    foreach name [ulrec::library::names] {
        set cell [ulrec::library::cell $name]
        set record [ulrec::views::read_shapes [file join $build shapes $name.tcl]]
        dict set cell area [expr {[dict get $record width] * [dict get $record height]}]
        dict set cell netlist [file join $build extracted $name.spice]
        if {![file exists [dict get $cell netlist]]} {
            error "no extracted netlist [dict get $cell netlist]: run signoff extract first"
        }
        if {[ulrec::char::is_stage $name]} {
            dict set cell stage [ulrec::char::stage_of $name]
            dict set stages $name $cell
        } else {
            dict set statics $name $cell
        }
    }

    # one run a cell, corner and side state, and one a corner for the static cells
    set runs {}
    dict for {corner_name corner} $corners {
        dict for {name cell} $stages {
            set stage [dict get $cell stage]
            foreach state [ulrec::char::states $stage] {
                set folder [file join $build char $corner_name $name [ulrec::char::label $stage $state]]
                write_file [file join $folder deck.sp] [ulrec::char::deck $stage $corner \
                    [dict get $cell netlist] $state $generator]
                ulrec::char::spiceinit $folder
                lappend runs $folder
            }
        }
        set folder [file join $build char $corner_name static]
        set netlists {}
        dict for {name cell} $statics {
            lappend netlists [dict get $cell netlist]
        }
        write_file [file join $folder deck.sp] [ulrec::char::static_deck [dict keys $statics] $corner $netlists $generator]
        ulrec::char::spiceinit $folder
        lappend runs $folder
    }
} message]} {
    fail $message
}

set started [clock milliseconds]
set failed [ulrec::char::run_pool $runs $jobs]
if {[llength $failed]} {
    fail [join $failed "\n"]
}

if {[catch {
    dict for {corner_name corner} $corners {
        set groups {}
        dict for {name cell} $stages {
            set stage [dict get $cell stage]
            set results [dict create]
            foreach state [ulrec::char::states $stage] {
                set folder [file join $build char $corner_name $name [ulrec::char::label $stage $state]]
                if {[catch {ulrec::char::results [ulrec::char::log_text $folder] $stage $state} values]} {
                    error "$folder: $values"
                }
                dict set results $state $values
            }
            lappend groups [ulrec::char::stage_cell $stage [dict get $cell area] $results]
        }
        set folder [file join $build char $corner_name static]
        if {[catch {ulrec::char::static_results [ulrec::char::log_text $folder] [dict keys $statics]} values]} {
            error "$folder: $values"
        }
        dict for {name cell} $statics {
            set tie {}
            if {[dict get $cell kind] eq "tie"} {
                set place [dict get [ulrec::template::get tie_placement] [dict get $cell level]]
                set tie [list [dict get $place output] [dict get $place value]]
            }
            lappend groups [ulrec::char::static_cell $name [dict get $cell area] [dict get $cell kind] \
                [dict get $values $name] $tie]
        }
        write_file [file join $build lib ulrec_$corner_name.lib] \
            [ulrec::char::library ulrec_$corner_name $corner $generator $groups]
        puts "wrote [file join $build lib ulrec_$corner_name.lib]"
    }
} message]} {
    fail $message
}
puts [format "characterised %d runs in %.1f s" [llength $runs] [expr {([clock milliseconds] - $started) / 1000.0}]]
