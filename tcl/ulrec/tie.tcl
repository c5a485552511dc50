# Static tie cells.  A diode-connected device holds the gate of the output
# device at its own rail, so the output pin reaches a drain and never a gate.
# The shared gate crosses under the PWR line.

namespace eval ulrec::tie {}

proc ulrec::tie::cell {name level sizes} {
    set placements [ulrec::template::get tie_placement]
    if {![dict exists $placements $level]} {
        error "tie: $name has unknown level '$level'"
    }
    set place [dict get $placements $level]
    foreach key {sites x0 pitch w_diode w_drive l} {
        if {![dict exists $sizes $key]} {
            error "tie: $name has no '$key'"
        }
        set $key [ulrec::geometry::number [dict get $sizes $key] "tie: $name $key"]
    }
    set length [ulrec::stage::gate_length $name l $sizes tie]
    ulrec::stage::check_pitch $name pitch $pitch $length tie

    ulrec::layout::begin $name $sites
    set width [ulrec::geometry::cell_width $sites]
    set height [ulrec::template::get height]
    set source $x0
    set drain [expr {$x0 + $pitch}]
    set gate [expr {$x0 + $pitch / 2.0}]
    foreach x [list $source $drain] {
        if {$x - 0.13 < -1e-6 || $x + 0.13 > $width + 1e-6} {
            error "tie: $name has a contact pad at $x that reaches past the cell edge"
        }
    }
    if {abs([ulrec::geometry::nearest_column $drain $width] - $drain) > 1e-6} {
        error "tie: $name output contact at $drain is off the Metal2 columns"
    }
    set output [dict get $place output]

    # both devices, sources to their rails
    set ends {}
    foreach part {diode drive} w [list $w_diode $w_drive] net [list G $output] {
        set device [dict get $place $part]
        set type [dict get $device type]
        set span($part) [ulrec::stage::span [dict get $device anchor] [dict get $device dir] $w]
        lassign $span($part) low high
        ulrec::layout::mos $type $source $low $w pitch $pitch l $length
        set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
        set rail_y [expr {$type eq "nmos" ? 0.0 : $height}]
        ulrec::stage::pad $rail $source $span($part)
        ulrec::stage::pad $net $drain $span($part)
        set edge [ulrec::stage::pad_edge $span($part) [expr {$type eq "nmos" ? -1 : 1}]]
        ulrec::layout::wire $rail $source $edge $source $rail_y
        lappend ends [expr {$type eq "nmos" ? $high : $low}]
    }

    # diode: drain to the shared gate beside its diffusion
    set contact [dict get $place diode contact]
    lassign $span(diode) low high
    set edge [ulrec::stage::pad_edge $span(diode) [expr {$contact > $high ? 1 : -1}]]
    ulrec::layout::wire G $drain $edge $drain $contact
    ulrec::layout::wire G $drain $contact $gate $contact
    ulrec::layout::poly_contact G $gate $contact
    ulrec::layout::poly [expr {$gate - $length / 2.0}] [tcl::mathfunc::min {*}$ends] \
        [expr {$gate + $length / 2.0}] [tcl::mathfunc::max {*}$ends]

    ulrec::layout::pwr_line

    # output landing on the drain pad, upright on its column
    set y [ulrec::geometry::track_y [dict get $place pin]]
    set half_w [expr {[ulrec::template::get pin_width] / 2.0}]
    set half_l [expr {[ulrec::template::get pin_length] / 2.0}]
    lassign $span(drive) low high
    if {$y - $half_l < $low + 0.07 - 1e-6 || $y + $half_l > $high - 0.07 + 1e-6} {
        error "tie: $name output landing at $y lies beyond its contact pad"
    }
    set landing [list [expr {$drain - $half_w}] [expr {$y - $half_l}] \
        [expr {$drain + $half_w}] [expr {$y + $half_l}]]
    ulrec::layout::rect m1 $output {*}$landing
    ulrec::layout::pin $output {*}$landing output signal
    ulrec::tap::ports $width
}
