# Writes the chain bench decks.
# Usage: tclsh tcl/write_benches.tcl FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/write_benches.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]

if {[catch {
    set decks {}
    foreach family [ulrec::chain::family_names] {
        dict set decks chain_$family.sp [ulrec::chain::deck $family "tclsh tcl/write_benches.tcl"]
    }
    dict set decks chain_pfal_meas.sp [ulrec::chain::meas_deck pfal "tclsh tcl/write_benches.tcl"]
} message]} {
    puts stderr "write_benches: $message"
    exit 1
}

file mkdir $folder
dict for {file text} $decks {
    set out [open [file join $folder $file] w]
    puts -nonewline $out $text
    close $out
}
