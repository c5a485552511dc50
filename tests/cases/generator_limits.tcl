# Run in magic -dnull: stages and a tie drawn exactly at the size limits of
# their generators
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require ulrec

if {[catch {
    ulrec::stage::inverter case_cell_6 ipfal {
        sites 9 x0 0.375 fingers 2 pitch_eval 0.52 pitch_latch 0.72
        w_eval 0.575 w_latch 0.575 w_two 0.43 l_eval 0.13 l_latch 0.13 l_two 0.13
    }
    ulrec::stage::inverter case_cell_12 pfal {
        sites 9 x0 0.27 fingers 2 pitch_eval 0.63 pitch_latch 0.55
        w_eval 0.96 w_latch 0.96 w_two 0.6 l_eval 0.25 l_latch 0.13 l_two 0.13
    }
    set saved [ulrec::template::get stage_placement]
    dict set ulrec::template::values stage_placement pfal two far_dx 0.55
    ulrec::stage::inverter case_cell_15 pfal {
        sites 9 x0 0.27 fingers 2 pitch_eval 0.63 pitch_latch 0.63
        w_eval 0.96 w_latch 0.96 w_two 0.6 l_eval 0.25 l_latch 0.13 l_two 0.13
    }
    dict set ulrec::template::values stage_placement $saved
    ulrec::stage::inverter case_cell_16 pfal {
        sites 7 x0 0.255 fingers 1 pitch_eval 0.51 pitch_latch 0.66
        w_eval 0.45 w_latch 0.45 w_two 0.45 l_eval 0.13 l_latch 0.13 l_two 0.13
    }
    ulrec::stage::inverter case_cell_17 ipfal {
        sites 10 x0 0.62 fingers 2 pitch_eval 0.52 pitch_latch 0.79
        w_eval 1.2 w_latch 0.6 w_two 0.96 l_eval 0.13 l_latch 0.35 l_two 0.35
    }
    ulrec::stage::inverter case_cell_18 mpfal {
        sites 8 x0 0.35 fingers 1 pitch_eval 0.51 pitch_latch 0.57
        w_eval 0.45 w_latch 0.3 w_two 0.3 w_diode 0.55 l_eval 0.13 l_latch 0.13 l_two 0.13 l_diode 0.155
    }
    ulrec::stage::inverter case_cell_19 mpfal {
        sites 9 x0 0.35 fingers 1 pitch_eval 0.51 pitch_latch 0.58
        w_eval 0.45 w_latch 0.3 w_two 0.3 w_diode 0.55 l_eval 0.13 l_latch 0.13 l_two 0.13 l_diode 0.13
    }
    ulrec::stage::inverter case_cell_13 ipfal {
        sites 9 x0 0.40 fingers 2 pitch_eval 0.52 pitch_latch 0.73
        w_eval 1.2 w_latch 0.6 w_two 0.96 l_eval 0.13 l_latch 0.13 l_two 0.35
    }
    ulrec::stage::split_inverter case_cell_14 ipfal {
        sites 24 x0 0.44 fingers 6 pitch_eval 0.63 pitch_latch 0.63 pitch_shared 0.69 gap 0.555
        w_eval 1.2 w_latch 0.6 w_two 0.73 l_eval 0.25 l_latch 0.25 l_two 0.25
    }
    ulrec::stage::split_inverter case_cell_10 pfal {
        sites 16 x0 0.40 fingers 4 pitch_eval 0.52 pitch_latch 0.52 gap 0.61
        w_eval 0.575 w_latch 0.575 w_two 0.43 l_eval 0.13 l_latch 0.13 l_two 0.13
    }
    ulrec::stage::split_inverter case_cell_11 ipfal {
        sites 21 x0 0.44 fingers 6 pitch_eval 0.52 pitch_latch 0.52 pitch_shared 0.57 gap 0.78
        w_eval 1.2 w_latch 0.6 w_two 0.73 l_eval 0.13 l_latch 0.13 l_two 0.13
    }
    ulrec::tie::cell case_cell_8 hi {sites 3 x0 0.45 pitch 0.51 w_diode 0.30 w_drive 0.675 l 0.13}
} message]} {
    puts "limits: $message"
} else {
    puts "limits: drawn"
}
quit -noprompt
