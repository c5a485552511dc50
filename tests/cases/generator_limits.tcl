# Run in magic -dnull: a stage drawn exactly at the size limits of its generator
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require ulrec

if {[catch {
    ulrec::stage::inverter case_cell_6 ipfal {
        sites 9 x0 0.375 fingers 2 pitch_eval 0.52 pitch_latch 0.72
        w_eval 0.575 w_latch 0.575 w_two 0.43
    }
} message]} {
    puts "limits: $message"
} else {
    puts "limits: drawn"
}
quit -noprompt
