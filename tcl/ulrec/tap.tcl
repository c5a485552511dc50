# Row cells without logic: the well and substrate tie and the fillers.  Each
# carries the rails and the PWR line across its full width.

namespace eval ulrec::tap {}

proc ulrec::tap::ports {width} {
    set height [ulrec::template::get height]
    set rail [expr {[ulrec::template::get rail_width] / 2.0}]
    set line_y [ulrec::geometry::track_y [ulrec::template::get pwr_track]]
    set line_half [expr {[ulrec::template::get pwr_width] / 2.0}]
    ulrec::layout::pin PWR 0 [expr {$line_y - $line_half}] $width [expr {$line_y + $line_half}] input clock
    ulrec::layout::pin VDD 0 [expr {$height - $rail}] $width [expr {$height + $rail}] inout power
    ulrec::layout::pin VSS 0 [expr {-$rail}] $width $rail inout ground
}

# Tie strips under the rails: an ntap1 to VDD and a ptap1 to VSS
proc ulrec::tap::cell {name sites} {
    ulrec::layout::begin $name $sites
    set width [ulrec::geometry::cell_width $sites]
    set height [ulrec::template::get height]

    # Drawn as plain substrate and well ties (psd, nsd): Magic's ptap and
    # ntap types add the Substrate and nBuLay markers of an isolated tie device.
    set half 0.15
    foreach {net y tie cut} [list VSS 0.0 psd psc VDD $height nsd nsc] {
        ulrec::layout::paint_box $tie 0 [expr {$y - $half}] $width [expr {$y + $half}]
        # one cut per site, where the kit's cells have theirs, so that the
        # cuts of a flipped row land on each other
        for {set x 0.16} {$x < $width} {set x [expr {$x + [ulrec::template::get site_width]}]} {
            ulrec::layout::paint_box $cut $x [expr {$y - 0.08}] [expr {$x + 0.16}] [expr {$y + 0.08}]
        }
    }
    ulrec::layout::pwr_line
    ports $width
}

proc ulrec::tap::fill {name sites} {
    ulrec::layout::begin $name $sites
    ulrec::layout::pwr_line
    ports [ulrec::geometry::cell_width $sites]
}
