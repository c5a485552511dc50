# Writes the LEF and Verilog views of the library, the Verilog with specify
# blocks from the committed typical Liberty, the chain bench decks (plain,
# wired, coupled and the static reference) and the energy calibration deck.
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
    set path [file join $root lib ulrec_typ_1p20V_25C.lib]
    if {![file exists $path]} {
        error "no typical Liberty $path for the specify blocks"
    }
    set in [open $path]
    set library [ulrec::char::read_liberty [read $in]]
    close $in
    set files [list lef ulrec.lef [ulrec::views::lef $records] \
        verilog ulrec.v [ulrec::views::verilog [ulrec::library::names] $library]]
    foreach family [ulrec::chain::family_names] {
        lappend files benches chain_$family.sp [ulrec::chain::deck $family "tclsh tcl/write_views.tcl"]
    }
    foreach family [ulrec::chain::family_names] {
        lappend files benches chain_${family}_wired.sp [ulrec::chain::deck $family "tclsh tcl/write_views.tcl" 1]
    }
    foreach gate [ulrec::chain::gate_names] {
        lappend files benches chain_$gate.sp [ulrec::chain::gate_deck $gate "tclsh tcl/write_views.tcl"] \
            benches chain_${gate}_wired.sp [ulrec::chain::gate_deck $gate "tclsh tcl/write_views.tcl" 1]
    }
    foreach family {pfal ipfal} {
        lappend files benches chain_${family}_coupled.sp [ulrec::chain::deck $family "tclsh tcl/write_views.tcl" coupled]
    }
    lappend files benches chain_static.sp [ulrec::chain::static_deck "tclsh tcl/write_views.tcl"]
    lappend files benches chain_pfal_meas.sp [ulrec::chain::meas_deck pfal "tclsh tcl/write_views.tcl"]
    lappend files benches energy_cal.sp [ulrec::chain::calibration_deck "tclsh tcl/write_views.tcl"]
} message]} {
    puts stderr "write_views: $message"
    exit 1
}

foreach {folder file text} $files {
    file mkdir [file join $build $folder]
    set out [open [file join $build $folder $file] w]
    puts -nonewline $out $text
    close $out
}
