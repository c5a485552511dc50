# Row template of the Ulrec library, in um. doc/template.md explains each number.
# stage_placement gives, for each half of a stage, the device type, the
# diffusion edge that faces a rail or the PWR line, the direction in which the
# diffusion grows, the levels of the two crossover wires and the width of the
# left node's riser; pins gives the tracks of the Y and Y_N landings,
# and input the width and span of the input pads and the level of their cut.
# network_placement names the stage placements whose strip of four and strip
# of two the halves of a network stage take; network_straps gives the Metal2
# track of each output strap,
# and network_detour the Metal2 row on which a strap passes the other output.
# tie_placement gives, for each tie cell, its diode-connected device with the
# level of its gate contact, the output device, and the output pin with its
# logic value and track.
# In a block, rows follow the phases from the bottom.  The PWR line of each
# row is strapped on strap_layer, with a via stack at the centre of every tap,
# and the VDD and VSS stripes run up the first tap of each row at supply_x.
# pin_layers gives the layers of the block's signal pins, across and along
# the rows, and signal_layers the router's layers.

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
        m1_space        0.18 \
        m2_space        0.21 \
        m1_min_area     0.09 \
        poly_space      0.18 \
        poly_active_space 0.07 \
        active_space    0.21 \
        contact_size    0.16 \
        contact_poly_space 0.11 \
        contact_active_enclosure 0.07 \
        contact_poly_enclosure 0.07 \
        poly_width      0.13 \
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
        tap_spacing_max 38.0 \
        phases          4 \
        strap_layer     Metal5 \
        strap_width     1.0 \
        strap_via_pitch 20.0 \
        strap_stack     {Via1_XY_s Via2_YX_s Via3_XY_s Via4_YX} \
        supply_layer    Metal2 \
        supply_width    0.2 \
        supply_via      Via1_XY_s \
        supply_x        {VDD 0.30 VSS 1.14} \
        pin_layers      {Metal3 Metal2} \
        signal_layers   Metal2-Metal4 \
        tie_placement {
            hi {
                diode {type nmos anchor 0.48 dir 1 contact 1.10}
                drive {type pmos anchor 2.06 dir 1}
                output L_HI value 1 pin 6
            }
            lo {
                diode {type pmos anchor 3.30 dir -1 contact 2.45}
                drive {type nmos anchor 0.48 dir 1}
                output L_LO value 0 pin 2
            }
        } \
        network_placement {
            pfal  {four pfal two pfal}
            ipfal {four ipfal two ipfal}
        } \
        network_straps {
            pfal  {Y 3 Y_N 2}
            ipfal {Y 6 Y_N 7}
        } \
        network_detour  {pfal 0.21 ipfal 3.57} \
        stage_placement {
            pfal {
                four  {type nmos anchor 0.48 dir 1 cross 0}
                two   {type pmos anchor 2.06 dir 1 cross 1 near 2.88 far 3.22 riser 0.16 near_dx 0.43 far_dx 0.14}
                pins  {Y 2 Y_N 2}
                input {width 0.21 low 2.45 high 3.085 cut 2.62}
            }
            ipfal {
                four  {type pmos anchor 3.30 dir -1 cross 1 near 2.48 far 2.14 riser 0.26 near_dx 0.44 far_dx 0.44}
                two   {type nmos anchor 1.44 dir -1 cross 0}
                pins  {Y 7 Y_N 7}
                input {width 0.21 low 0.44 high 0.99 cut 0.60}
            }
            mpfal {
                four  {type nmos anchor 0.48 dir 1 cross 1 near 1.00 far 1.34 riser 0.26 near_dx 0.43 far_dx 0.14}
                two   {type pmos anchor 2.06 dir 1 cross 1 near 2.58 far 3.02 riser 0.16 near_dx 0.43 far_dx 0.14}
                pins  {Y 2 Y_N 7}
                input {width 0.21 low 2.45 high 3.085 cut 2.62}
            }
        } \
    ]
}

proc ulrec::template::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "template: no value for '$key'"
    }
    return [dict get $values $key]
}
