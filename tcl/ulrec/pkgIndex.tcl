package ifneeded ulrec 0.1 [list apply {{dir} {
    source [file join $dir template.tcl]
    source [file join $dir geometry.tcl]
    source [file join $dir library.tcl]
    source [file join $dir stage.tcl]
    source [file join $dir network.tcl]
    source [file join $dir views.tcl]
    source [file join $dir limits.tcl]
    source [file join $dir measure.tcl]
    source [file join $dir estimate.tcl]
    source [file join $dir chain.tcl]
    source [file join $dir block.tcl]
    source [file join $dir load.tcl]
    source [file join $dir characterise.tcl]
    source [file join $dir datasheet.tcl]
    source [file join $dir coupling.tcl]
    source [file join $dir study.tcl]
    if {[info commands magic::gencell] ne ""} {
        source [file join $dir layout.tcl]
        source [file join $dir tap.tcl]
        source [file join $dir tie.tcl]
    }
    package provide ulrec 0.1
}} $dir]
