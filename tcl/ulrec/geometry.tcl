# Grid and track arithmetic shared by the generators and the view writers

namespace eval ulrec::geometry {}

proc ulrec::geometry::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

proc ulrec::geometry::snap {value} {
    number $value "snap"
    set grid [ulrec::template::get grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc ulrec::geometry::on_grid {value} {
    number $value "on_grid"
    set grid [ulrec::template::get grid]
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc ulrec::geometry::cell_width {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell_width: '$sites' is not a whole number of sites"
    }
    return [snap [expr {$sites * [ulrec::template::get site_width]}]]
}

proc ulrec::geometry::sites_of {width} {
    number $width "sites_of"
    set sites [expr {$width / [ulrec::template::get site_width]}]
    if {abs($sites - round($sites)) > 1e-6} {
        error "sites_of: width $width is not a multiple of the site width"
    }
    return [expr {int(round($sites))}]
}

proc ulrec::geometry::track_y {track} {
    if {![string is integer -strict $track]} {
        error "track_y: '$track' is not a track number"
    }
    set low [ulrec::template::get signal_low]
    set high [ulrec::template::get signal_high]
    set y [snap [expr {$track * [ulrec::template::get m1_pitch]}]]
    if {$track != [ulrec::template::get pwr_track]
            && $track ni [ulrec::template::get signal_tracks]} {
        error "track_y: track $track holds no wiring"
    }
    return $y
}

proc ulrec::geometry::m2_columns {width} {
    set pitch [ulrec::template::get m2_pitch]
    set columns {}
    for {set k 1} {$k * $pitch < $width - 1e-6} {incr k} {
        lappend columns [snap [expr {$k * $pitch}]]
    }
    return $columns
}

# Metal2 column nearest to x; of two at the same distance, the left one
proc ulrec::geometry::nearest_column {x width} {
    number $x "nearest_column"
    set best {}
    foreach column [m2_columns $width] {
        if {$best eq "" || abs($column - $x) < abs($best - $x) - 1e-9} {
            set best $column
        }
    }
    if {$best eq ""} {
        error "nearest_column: a cell $width wide has no Metal2 column"
    }
    return $best
}

# Via1 landing on a Metal1 rectangle: the cut sits where a Metal2 column
# crosses a pin track, with pin_width across and pin_length along the metal.
# Returns the first such point as {x y}, or nothing.
proc ulrec::geometry::landing {rect width} {
    lassign $rect x1 y1 x2 y2
    foreach value $rect { number $value "landing" }
    set across [ulrec::template::get pin_width]
    set along [ulrec::template::get pin_length]
    foreach x [m2_columns $width] {
        foreach track [ulrec::template::get signal_tracks] {
            set y [track_y $track]
            foreach {need_x need_y} [list $along $across $across $along] {
                set hx [expr {$need_x / 2.0}]
                set hy [expr {$need_y / 2.0}]
                if {$x - $hx >= $x1 - 1e-6 && $x + $hx <= $x2 + 1e-6
                        && $y - $hy >= $y1 - 1e-6 && $y + $hy <= $y2 + 1e-6} {
                    return [list $x $y]
                }
            }
        }
    }
    return {}
}

proc ulrec::geometry::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}
