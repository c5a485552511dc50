# Wire capacitance between the rails of every adiabatic output pair of a SPEF.
# Usage: tclsh tcl/coupling.tcl SPEF OUT_CSV

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/coupling.tcl SPEF OUT_CSV"
    exit 2
}
lassign $argv spef csv
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

if {[catch {
    set read [ulrec::coupling::read_spef $spef]
    set found [ulrec::coupling::pairs [dict get $read nets] [dict get $read connections]]
    set pairs [dict get $found pairs]
    set summary [ulrec::coupling::summary $pairs]
} message]} {
    puts stderr $message
    exit 1
}

# table, in fF and %
set format "%-10s %-14s %8s %8s %8s %7s %7s %8s %8s"
puts [format $format instance "Y net" "C(Y)" "C(Y_N)" between "Y %" "Y_N %" "gnd Y" "gnd Y_N"]
foreach record $pairs {
    puts [format "%-10s %-14s %8.3f %8.3f %8.3f %7.1f %7.1f %8.3f %8.3f" \
        [dict get $record instance] [dict get $record y_net] \
        [dict get $record c_y] [dict get $record c_yn] [dict get $record between] \
        [dict get $record share_y] [dict get $record share_yn] \
        [dict get $record y_ground] [dict get $record yn_ground]]
}
puts ""
puts [format "pairs          %d" [dict get $summary count]]
puts [format "share of Y     median %.1f %%, largest %.1f %% (%s)" [dict get $summary share_y_median] \
    [dict get $summary share_y_largest] [dict get $summary share_y_at]]
puts [format "share of Y_N   median %.1f %%, largest %.1f %% (%s)" [dict get $summary share_yn_median] \
    [dict get $summary share_yn_largest] [dict get $summary share_yn_at]]
puts [format "between rails  largest %.4f fF (%s)" [dict get $summary between_largest] [dict get $summary between_at]]
puts [format "wire cap       %.4f to %.4f fF a net" [dict get $summary wire_smallest] [dict get $summary wire_largest]]
if {[llength [dict get $found open]]} {
    puts "outputs open   [join [dict get $found open] {, }]"
}

# CSV
set columns {instance cell y_net yn_net c_y_ff c_yn_ff c_between_ff c_y_other_ff c_yn_other_ff share_y_pct share_yn_pct}
proc row {record} {
    set fields [list [dict get $record instance] [dict get $record cell] \
        [dict get $record y_net] [dict get $record yn_net]]
    foreach key {c_y c_yn between y_other yn_other} {
        lappend fields [format %.4f [dict get $record $key]]
    }
    foreach key {share_y share_yn} {
        lappend fields [format %.2f [dict get $record $key]]
    }
    return $fields
}

file mkdir [file dirname $csv]
set out [open $csv w]
puts $out "# written by tclsh tcl/coupling.tcl from $spef"
puts $out [join $columns ,]
foreach record $pairs {
    puts $out [join [row $record] ,]
}
close $out
