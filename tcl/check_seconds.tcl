# Prints the wall time of some of signoff's checks from its report, as stage lines.
# Usage: tclsh tcl/check_seconds.tcl REPORT_JSON CHECK ...

package require json

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tcl/check_seconds.tcl REPORT_JSON CHECK ..."
    exit 2
}
set path [lindex $argv 0]
if {[catch {
    set in [open $path]
    set report [json::json2dict [read $in]]
    close $in
} message]} {
    puts stderr "check_seconds: $path: $message"
    exit 1
}
foreach check [lrange $argv 1 end] {
    if {![dict exists $report checks $check seconds]} {
        puts stderr "check_seconds: $path has no time for check $check"
        exit 1
    }
    puts [format "stage %-10s %7.1f s (inside signoff)" $check [dict get $report checks $check seconds]]
}
