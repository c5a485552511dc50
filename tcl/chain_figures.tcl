# Prints the figures of one chain run, as signoff's post step of a chain bench.
# Usage: tclsh tcl/chain_figures.tcl FAMILY [WAVEFORM_FILE VDD FREQ]
# Without the last three, they come from signoff's SIGNOFF_DIR, SIGNOFF_VDD
# and SIGNOFF_FREQ.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

proc fail {message} {
    puts stderr "chain_figures: $message"
    exit 1
}

switch [llength $argv] {
    1 {
        foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_FREQ} {
            if {![info exists env($name)]} {
                fail "$name is not set; give the waveform file, vdd and freq"
            }
        }
        set path [file join $env(SIGNOFF_DIR) [ulrec::chain::get data]]
        set vdd $env(SIGNOFF_VDD)
        set freq $env(SIGNOFF_FREQ)
    }
    4 {
        lassign [lrange $argv 1 end] path vdd freq
    }
    default {
        puts stderr "usage: tclsh tcl/chain_figures.tcl FAMILY \[WAVEFORM_FILE VDD FREQ\]"
        exit 2
    }
}
set family [lindex $argv 0]

if {[catch {
    foreach {name value} [list vdd $vdd freq $freq] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name '$value' is not a positive number"
        }
    }
    ulrec::chain::family $family
    set figures [ulrec::chain::figures $family [ulrec::measure::read_data $path] $vdd $freq]
} message]} {
    fail $message
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
