# Prints the figures of one chain run, or of the energy calibration bench, as
# signoff's post step of the bench.
# Usage: tclsh tcl/chain_figures.tcl FAMILY|GATE|static [RUN_FOLDER VDD FREQ FANOUT]
#        tclsh tcl/chain_figures.tcl calibration [RUN_FOLDER VDD FREQ]
# Without the settings, they come from signoff's SIGNOFF_DIR, SIGNOFF_VDD,
# SIGNOFF_FREQ and SIGNOFF_FANOUT.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

proc fail {message} {
    puts stderr "chain_figures: $message"
    exit 1
}

proc sweep {folder part} {
    ulrec::measure::read_data [file join $folder [ulrec::chain::get estimate_$part]] v-sweep
}

proc show {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

set family [lindex $argv 0]
set names {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_FREQ SIGNOFF_FANOUT}
if {$family eq "calibration"} {
    set names [lrange $names 0 2]
}
switch [expr {[llength $argv] - 1}] {
    0 {
        set settings {}
        foreach name $names {
            if {![info exists env($name)]} {
                fail "$name is not set; give the run folder, vdd, freq and, for a chain, fanout"
            }
            lappend settings $env($name)
        }
    }
    default {
        set settings [lrange $argv 1 end]
    }
}
if {[llength $settings] != [llength $names]} {
    puts stderr "usage: tclsh tcl/chain_figures.tcl FAMILY|GATE|static \[RUN_FOLDER VDD FREQ FANOUT\]"
    puts stderr "       tclsh tcl/chain_figures.tcl calibration \[RUN_FOLDER VDD FREQ\]"
    exit 2
}
lassign $settings folder vdd freq fanout
if {$family eq "calibration"} {
    set fanout 1
}

if {[catch {
    foreach {name value} [list vdd $vdd freq $freq fanout $fanout] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    if {$family eq "calibration"} {
        set sources [dict create wave \
            [ulrec::measure::read_data [file join $folder [dict get $ulrec::chain::calibration data]]]]
        foreach part {charge recover} {
            dict set sources $part [sweep $folder $part]
        }
        set figures [ulrec::chain::calibration_figures $sources $vdd $freq]
    } elseif {$family eq "static"} {
        set wave [ulrec::measure::read_data [file join $folder [dict get $ulrec::chain::static data]]]
        set figures [ulrec::chain::static_figures $wave $vdd $freq]
    } elseif {$family in [ulrec::chain::gate_names]} {
        set wave [ulrec::measure::read_data [file join $folder [ulrec::chain::get data]]]
        set figures [ulrec::chain::gate_figures $family $wave $vdd $freq]
    } else {
        ulrec::chain::family $family
        set wave [ulrec::measure::read_data [file join $folder [ulrec::chain::get data]]]
        set figures [ulrec::chain::figures $family $wave $vdd $freq]
    }
} message]} {
    fail $message
}
show $figures

# no energy row applies to the static and the gate chains, so their decks
# carry no estimate
if {$family in {calibration static} || $family in [ulrec::chain::gate_names]} {
    exit 0
}

# An estimate that cannot be made leaves energy_ratio unprinted, so that its
# row fails on its own while the run's errors and hold figures stand.
if {[catch {
    set sources [dict create wave $wave]
    foreach part {leakage charge recover} {
        dict set sources $part [sweep $folder $part]
    }
    set share [ulrec::chain::toggle_share [ulrec::chain::bits] $freq [ulrec::chain::energy_window $freq]]
    set estimate [ulrec::estimate::figures $family $sources $vdd $freq $fanout $share]
    set ratio [ulrec::estimate::ratio [dict get $figures energy_fj] [dict get $estimate estimate_fj]]
} message]} {
    puts stderr "chain_figures: no estimate: $message"
    exit 0
}
show $estimate
show [dict create energy_ratio $ratio]
