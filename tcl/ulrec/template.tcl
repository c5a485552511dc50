# Row template of the Ulrec library, in um. doc/template.md explains each number.

namespace eval ulrec::template {
    variable values [dict create \
        site_width      0.48 \
        height          3.78 \
        grid            0.005 \
        rail_width      0.44 \
        pwr_track       4 \
        pwr_width       0.26 \
        m1_pitch        0.42 \
        m2_pitch        0.48 \
        signal_tracks   {2 3 5 6 7} \
        signal_low      0.44 \
        signal_high     3.34 \
        wire_width      0.16 \
        pin_width       0.21 \
        pin_length      0.29 \
        nwell_bottom    1.75 \
        nwell_top_ext   0.39 \
        nwell_side_ext  0.24 \
        nmos_low        0.48 \
        nmos_high       1.44 \
        pmos_low        2.06 \
        pmos_high       3.30 \
        psd_tie         {-0.18 0.18} \
        psd_well        {1.76 3.60} \
        psd_side_ext    0.07 \
        pwr_notch_width 0.21 \
        gate_length     0.13 \
        tap_spacing_max 38.0 \
    ]
}

proc ulrec::template::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "template: no value for '$key'"
    }
    return [dict get $values $key]
}
