# Writes the LEF and Verilog views of the library.
# Usage: tclsh tcl/write_views.tcl BUILD_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/write_views.tcl BUILD_FOLDER"
    exit 2
}
set build [lindex $argv 0]

if {[catch {
    set records {}
    foreach name [ulrec::library::names] {
        lappend records [ulrec::views::read_shapes [file join $build shapes $name.tcl]]
    }
    set lef [ulrec::views::lef $records]
    set verilog [ulrec::views::verilog [ulrec::library::names]]
} message]} {
    puts stderr "write_views: $message"
    exit 1
}

foreach {folder file text} [list lef ulrec.lef $lef verilog ulrec.v $verilog] {
    file mkdir [file join $build $folder]
    set out [open [file join $build $folder $file] w]
    puts -nonewline $out $text
    close $out
}
