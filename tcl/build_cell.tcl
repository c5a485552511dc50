# Draws one cell in magic -dnull and writes its .mag, GDS and shape record.
# Called as: magic -dnull -noconsole -rcfile MAGICRC tcl/build_cell.tcl with
# ULREC_CELL naming the cell and ULREC_BUILD the build folder.

proc build {} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]
    lappend ::auto_path [file join $root tcl]
    package require ulrec

    foreach name {ULREC_CELL ULREC_BUILD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set cell $env(ULREC_CELL)
    set build $env(ULREC_BUILD)
    ulrec::library::cell $cell
    set script [file join $root tcl ulrec cells $cell.tcl]
    if {![file exists $script]} {
        error "no generator for cell '$cell' ($script)"
    }
    set ulrec::network::drawing 1
    source $script
    if {$ulrec::layout::cell ne $cell} {
        error "$script drew '$ulrec::layout::cell', not '$cell'"
    }
    ulrec::layout::finish
    ulrec::layout::check_coverage

    foreach folder {mag gds shapes} {
        file mkdir [file join $build $folder]
    }
    load $cell
    ulrec::layout::write [file join $build mag] [file join $build gds]
    ulrec::layout::write_shapes [file join $build shapes $cell.tcl]
}

# Magic ends a script that failed with status 0, so the failure leaves with
# exit 1 of its own
if {[catch build message]} {
    puts stderr "build_cell: $message"
    exit 1
}
quit -noprompt
