# Datasheets doc/cells/CELL.md from a full make test run and the studies.
# Usage: tclsh tcl/datasheets.tcl [BUILD_FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require ulrec

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh tcl/datasheets.tcl \[BUILD_FOLDER\]"
    exit 2
}
if {![info exists env(FLOW_HOME)]} {
    puts stderr "datasheets: FLOW_HOME is not set; it names the OpenROAD flow that holds the kit's LEF"
    exit 1
}
set kit [file join $env(FLOW_HOME) platforms ihp-sg13g2 lef sg13g2_stdcell.lef]

# paths relative to the project, so that the sheets name them so
set build [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build"}]]
if {[string first $root/ $build/] == 0} {
    set build [string range $build [string length $root/] end]
    if {$build eq ""} { set build . }
}
cd $root

set paths [ulrec::datasheet::paths $build $kit]
if {[catch {ulrec::datasheet::write_sheets $paths [ulrec::library::names] [file join doc cells]} written]} {
    puts stderr $written
    exit 1
}
foreach name $written {
    puts "datasheet doc/cells/$name.md"
}
