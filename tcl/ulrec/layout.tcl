# Drawing layer for the cell generators, run inside magic -dnull with the kit's magicrc.
# Every Metal1 and Metal2 shape drawn here is recorded with its net, so that the
# LEF writer sees the same metal that Magic writes to GDS.

namespace eval ulrec::layout {
    variable cell ""
    variable width 0
    variable shapes {}
    variable ports {}
    variable devices 0
}

proc ulrec::layout::t {key} {
    return [ulrec::template::get $key]
}

proc ulrec::layout::begin {name sites} {
    variable cell $name
    variable width [ulrec::geometry::cell_width $sites]
    variable shapes {}
    variable ports {}
    variable devices 0
    cellname create $name
    load $name
    select top cell
    erase *
    set height [t height]

    # rails, drawn as the kit's: centred on the cell edges
    set half [expr {[t rail_width] / 2.0}]
    rect m1 VSS 0 [expr {-$half}] $width $half
    rect m1 VDD 0 [expr {$height - $half}] $width [expr {$height + $half}]

    # well of the PMOS half, past the top edge and both sides as the kit's
    set side [t nwell_side_ext]
    paint_box nwell [expr {-$side}] [t nwell_bottom] \
        [expr {$width + $side}] [expr {$height + [t nwell_top_ext]}]
}

# Power clock line on track 4, the full cell width so that abutted cells join
# it.  A notch narrows it from below over an x range where a crossover wire
# runs under it.
proc ulrec::layout::pwr_line {{notches {}}} {
    variable width
    set y [ulrec::geometry::track_y [t pwr_track]]
    set half [expr {[t pwr_width] / 2.0}]
    set top [expr {$y + $half}]
    set low [expr {$y - $half}]
    set notch_low [expr {$top - [t pwr_notch_width]}]
    set x 0.0
    foreach {x1 x2} $notches {
        if {$x1 < $x || $x2 <= $x1 || $x2 > $width} {
            error "layout: notch $x1 $x2 of the PWR line lies outside the cell or overlaps"
        }
        if {$x1 > $x} { rect m1 PWR $x $low $x1 $top }
        rect m1 PWR $x1 $notch_low $x2 $top
        set x $x2
    }
    if {$x < $width} { rect m1 PWR $x $low $width $top }
}

proc ulrec::layout::box_at {x1 y1 x2 y2} {
    set values {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend values [ulrec::geometry::snap $value]
    }
    lassign $values x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "layout: empty rectangle $x1 $y1 $x2 $y2 in $ulrec::layout::cell"
    }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    return $values
}

proc ulrec::layout::paint_box {layer x1 y1 x2 y2} {
    box_at $x1 $y1 $x2 $y2
    paint $layer
}

# Metal shapes carry their net for the LEF
proc ulrec::layout::rect {layer net x1 y1 x2 y2} {
    variable shapes
    set values [box_at $x1 $y1 $x2 $y2]
    paint $layer
    switch -- $layer {
        m1 { lappend shapes [list Metal1 $net {*}$values] }
        m2 { lappend shapes [list Metal2 $net {*}$values] }
        via1 {
            lappend shapes [list Metal1 $net {*}$values]
            lappend shapes [list Metal2 $net {*}$values]
        }
        default { error "layout: rect takes m1, m2 or via1, not $layer" }
    }
}

# Least distance from a rectangle to the recorded Metal1 of other nets, and
# that net; a touching shape of another net is at 0
proc ulrec::layout::clearance {net rect} {
    variable shapes
    lassign $rect x1 y1 x2 y2
    set least {}
    set other {}
    foreach shape $shapes {
        lassign $shape layer owner sx1 sy1 sx2 sy2
        if {$layer ne "Metal1" || $owner eq $net} continue
        set dx [expr {max(0.0, $sx1 - $x2, $x1 - $sx2)}]
        set dy [expr {max(0.0, $sy1 - $y2, $y1 - $sy2)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$least eq "" || $distance < $least} {
            set least $distance
            set other $owner
        }
    }
    return [list $least $other]
}

# Via1 cut centred at x y, recorded on both metals
proc ulrec::layout::via1 {net x y} {
    rect via1 $net [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# Wire of the given width along x or y, centred on the line between two points
proc ulrec::layout::wire {net x1 y1 x2 y2 {width 0}} {
    if {$width == 0} { set width [t wire_width] }
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect m1 $net [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        rect m1 $net [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    } else {
        error "layout: wire $net is neither horizontal nor vertical"
    }
}

# Poly contact centred at x y, with its poly and Metal1 pads; the Metal1
# reaches past the cut sideways, or up and down where it sits in a narrow pad
proc ulrec::layout::poly_contact {net x y {endcap sideways}} {
    set cut 0.08
    set poly [expr {$cut + 0.07}]
    paint_box poly [expr {$x - $poly}] [expr {$y - $poly}] [expr {$x + $poly}] [expr {$y + $poly}]
    paint_box pc [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
    switch -- $endcap {
        sideways { set dx 0.05; set dy 0 }
        upright { set dx 0; set dy 0.05 }
        default { error "layout: poly contact endcap '$endcap' is neither sideways nor upright" }
    }
    rect m1 $net [expr {$x - $cut - $dx}] [expr {$y - $cut - $dy}] [expr {$x + $cut + $dx}] [expr {$y + $cut + $dy}]
}

# Plain label of an inner net, for probes in the benches
proc ulrec::layout::net_label {net x y} {
    box_at [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}]
    label $net c m1
}

proc ulrec::layout::poly {x1 y1 x2 y2} {
    paint_box poly $x1 $y1 $x2 $y2
}

# One transistor or a row of fingers from the kit's generator.  x is the
# centre of the first diffusion contact and y the bottom of the diffusion;
# pitch is the contact-to-contact distance across one gate and l its length.
proc ulrec::layout::mos {type x y w args} {
    variable devices
    set options [dict merge {nf 1} $args]
    foreach key {pitch l} {
        if {![dict exists $options $key]} {
            error "layout: mos in $ulrec::layout::cell has no $key"
        }
    }
    set nf [dict get $options nf]
    set pitch [dict get $options pitch]
    set length [dict get $options l]
    set to_contact [expr {$pitch / 2.0 - $length / 2.0}]
    switch -- $type {
        nmos { set generator sg13g2::sg13_lv_nmos; set dx 0; set dy 0.18 }
        pmos { set generator sg13g2::sg13_lv_pmos; set dx 0.31; set dy 0.31 }
        default { error "layout: mos takes nmos or pmos, not $type" }
    }
    # the diffusion has to lie in its region of the template
    set low [t ${type}_low]
    set high [t ${type}_high]
    set top [expr {$y + $w}]
    if {$y < $low - 1e-6 || $top > $high + 1e-6} {
        error [format "layout: %s active %.3f..%.3f of %s lies outside the %s region %.3f..%.3f" \
            $type $y $top $ulrec::layout::cell [string toupper $type] $low $high]
    }

    set left [expr {$x - 0.15 - $dx}]
    set bottom [expr {$y - $dy}]
    box_at $left $bottom [expr {$left + 0.01}] [expr {$bottom + 0.01}]
    incr devices
    magic::gencell $generator d$devices w $w l $length m 1 nf $nf guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 doports 0 conn_gates 0 \
        gate_to_diffcont $to_contact
    select cell d$devices
    flatten -doinplace
    select clear

    # contact pads as the generator draws them, recorded for the LEF
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x + $k * $pitch}]
        lappend contacts $cx
    }
    return $contacts
}

proc ulrec::layout::contact_pad {net x y w} {
    rect m1 $net [expr {$x - 0.13}] [expr {$y + 0.07}] [expr {$x + 0.13}] [expr {$y + $w - 0.07}]
}

# Port label on Metal1; index follows the order of the calls
proc ulrec::layout::pin {net x1 y1 x2 y2 class use} {
    variable ports
    if {[dict exists $ports $net]} {
        error "layout: port $net drawn twice in $ulrec::layout::cell"
    }
    box_at $x1 $y1 $x2 $y2
    label $net c m1
    dict set ports $net [list $class $use]
    port make [dict size $ports]
    port use $use
    port class $class
}

proc ulrec::layout::finish {} {
    variable cell
    variable width
    set height [t height]

    if {[cellname list children $cell] ne ""} {
        error "layout: $cell still holds subcells"
    }
    select top cell
    box values 0 0 ${width}um ${height}um
    # this Magic reads the abutment box in the current units
    property FIXED_BBOX "0 0 $width $height"
    property LEFclass "CORE"
    property LEFsite "CoreSite"
    property LEFsymmetry "X Y"

}

# Every Metal1 and Metal2 area of the flat cell must lie under a recorded
# shape, so that the LEF covers all metal.  Checked on a scratch copy.
proc ulrec::layout::check_coverage {} {
    variable cell
    variable shapes
    set scratch ${cell}_coverage
    load $cell
    select top cell
    flatten $scratch
    load $scratch
    foreach shape $shapes {
        lassign $shape layer net x1 y1 x2 y2
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        if {$layer eq "Metal1"} {
            erase m1,ndc,pdc,pc,nsc,psc,ntapc,ptapc,via1
        } else {
            erase m2,via1
        }
    }
    select top cell
    select area m1,ndc,pdc,pc,nsc,psc,ntapc,ptapc,via1,m2
    set left [what -list]
    select clear
    load $cell
    cellname delete $scratch
    if {[lindex $left 0] ne ""} {
        error "metal outside the recorded shapes: [join [lindex $left 0] {, }]"
    }
}

proc ulrec::layout::write_shapes {path} {
    variable cell
    variable width
    variable shapes
    variable ports
    variable devices
    set record [dict create name $cell width $width height [t height] \
        devices $devices ports $ports shapes $shapes]
    set out [open $path w]
    puts $out "# written by tcl/build_cell.tcl"
    puts $out [list set shapes $record]
    close $out
}

# pSD bands as the kit's cells have them, over the PMOS half and over the
# substrate tie strip, so that rows abut kit cells.  This Magic's property
# command keeps only the first rectangle of a mask hint, so the hint is
# written into the saved .mag, which Magic reads whole, and the cell is
# loaded again before the GDS is written.
proc ulrec::layout::write {magdir gdsdir} {
    variable cell
    variable width
    set side [t psd_side_ext]
    set here [pwd]
    cd $magdir
    save $cell
    cd $here

    set path [file join $magdir $cell.mag]
    set in [open $path]
    set text [read $in]
    close $in
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> num den]} {
        set unit [expr {0.01 * $num / $den}]
    }
    set hint {}
    foreach band [list [t psd_well] [t psd_tie]] {
        lassign $band low high
        foreach value [list [expr {-$side}] $low [expr {$width + $side}] $high] {
            lappend hint [expr {int(round($value / $unit))}]
        }
    }
    if {![regsub {<< properties >>\n} $text "&string MASKHINTS_PSD $hint\n" text]} {
        error "no properties in $path"
    }
    set out [open $path w]
    puts -nonewline $out $text
    close $out

    cellname delete $cell
    cd $magdir
    load $cell
    cd $here
    gds write [file join $gdsdir $cell.gds]
}
