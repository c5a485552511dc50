# Cell builds in Magic: failures must stop the build with a message

set root [file dirname [file dirname [file normalize [info script]]]]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc magic_run {script args} {
    set env_args {}
    foreach {name value} $args { lappend env_args $name=$value }
    set status 0
    if {[catch {exec env {*}$env_args magic -dnull -noconsole -rcfile $::magicrc $script \
            </dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc last_line {text} {
    lindex [split [string trim $text] \n] end
}

test build-1 {an unknown cell stops the build with exit 1} -body {
    lassign [magic_run [file join $root tcl build_cell.tcl] \
        ULREC_CELL ulrec_nand9_1 ULREC_BUILD [file join $root build test]] status output
    list $status [last_line $output]
} -result {1 {build_cell: library: unknown cell 'ulrec_nand9_1'}}

test build-2 {a build without its folder setting stops with exit 1} -body {
    lassign [magic_run [file join $root tcl build_cell.tcl] ULREC_CELL ulrec_tap_1] status output
    list $status [last_line $output]
} -result {1 {build_cell: ULREC_BUILD is not set}}

test build-3 {generator parameters that are missing, garbled or past a limit fail} -body {
    lassign [magic_run [file join $root tests cases generator_errors.tcl]] status output
    lmap line [split [string trim $output] \n] {
        if {![regexp {^(missing|garbled|family|sites|fingers|nofinger|latch|strap|edge|landing|miss|link|nolength|badlength|shortgate|evalpitch|latchpitch|offgrid|gridlength|latchgatd|activeedge|diodeedge|landingcut|nearcut|farcut|nocross|splitmissing|splitfingers|splitlatch|splitstrap|splitvia|splitlink|splitgap|splitjoin|splitshared|splitcrossw|splitcrossl|splitpitch|splitgatd|splitgatdlong|splitgaplong|splitevalpitch|splitcross|tielevel|tiemissing|tieedge|tiecolumn|tiepin|tielength|tiepitch|diagonal|notch|device|nogate|empty|twice|region|coverage): } $line]} continue
        set line
    }
} -result [list \
    {missing: stage: case_cell_1 has no 'w_eval'} \
    {garbled: stage: case_cell_1 w_two: '0.3u' is not a number} \
    {family: stage: unknown family 'qfal'} \
    {sites: cell_width: '0' is not a whole number of sites} \
    {fingers: stage: case_cell_1 has 3 evaluation fingers, where 1 or 2 are drawn} \
    {nofinger: stage: case_cell_1 has 0 evaluation fingers, where 1 or 2 are drawn} \
    {latch: stage: case_cell_1 latch 0.455 is wider than its evaluation devices 0.45} \
    {strap: stage: case_cell_1 evaluation devices 0.57 are too short for the output strap, which needs 0.575} \
    {edge: stage: case_cell_1 has a contact pad at 0.125 that reaches past the cell edge} \
    {landing: stage: case_cell_1 output landing at 0.480 comes 0.175 from the PWR pad beside it} \
    {miss: stage: case_cell_1 output landing at 0.480 misses its contact at 0.72} \
    {link: stage: case_cell_1 strip of two 0.425 is too short for the Via1 of its Metal2 link, which needs 0.43} \
    {nolength: stage: case_cell_1 has no 'l_eval'} \
    {badlength: stage: case_cell_1 l_two: '0.13u' is not a number} \
    {shortgate: stage: case_cell_1 l_latch 0.125 is under the shortest gate 0.13} \
    {evalpitch: stage: case_cell_1 pitch_eval 0.62 is under the contact pitch 0.630 of a gate 0.25 long} \
    {latchpitch: stage: case_cell_1 pitch_latch 0.72 is under the contact pitch 0.730 of a gate 0.35 long} \
    {offgrid: stage: case_cell_1 pitch_eval 0.63 puts the edges of a gate 0.245 long off the grid} \
    {nearcut: stage: the near cut of case_cell_1 comes 0.165 from the latch gate beside it, where Gat.b asks 0.18} \
    {gridlength: stage: case_cell_1 l_eval 0.2525 is off the grid} \
    {latchgatd: stage: case_cell_1 pitch_latch 0.73 brings a latch gate within Gat.d of the evaluation diffusion, which needs 0.790} \
    {activeedge: stage: case_cell_1 evaluation diffusion from 0.100 to 3.920 comes within half of Act.b of the cell edge} \
    {diodeedge: stage: case_cell_1 diode diffusion from 2.900 to 3.740 comes within half of Act.b of the cell edge} \
    {landingcut: stage: case_cell_1 Y_N landing comes 0.178 from the Metal1 of Y} \
    {farcut: stage: the far cut of case_cell_1 comes 0.175 from the latch gate beside it, where Gat.b asks 0.18} \
    {nocross: stage: the placement of pfal has no crossovers} \
    {splitmissing: stage: case_cell_9 has no 'gap'} \
    {splitfingers: stage: case_cell_9 has 5 evaluation fingers, where 2, 4 or 6 are drawn} \
    {splitlatch: stage: case_cell_9 latch 0.965 is wider than its evaluation devices 0.96} \
    {splitstrap: stage: case_cell_9 evaluation devices 0.57 are too short for the output strap, which needs 0.575} \
    {splitvia: stage: case_cell_9 latch 0.57 is too short for the Via1 of the output strap, which needs 0.575} \
    {splitlink: stage: case_cell_9 strip of two 0.425 is too short for the Via1 of its Metal2 link, which needs 0.43} \
    {splitgap: stage: case_cell_9 gap 0.605 leaves no room for the near cut, which needs 0.6055} \
    {splitjoin: stage: case_cell_9 strip of two 0.735 leaves its joining wire at 0.515, outside the signal band} \
    {splitshared: stage: case_cell_9 pitch_shared: '0.57u' is not a number} \
    {splitcrossw: stage: case_cell_9 latch 0.605 of the strip of two comes within Gat.d of the near crossover, which allows 0.600} \
    {splitcrossl: stage: case_cell_9 latch 0.605 of the strip of four comes within Gat.d of the near crossover, which allows 0.600} \
    {splitpitch: stage: case_cell_9 pitch_latch 0.505 is under the contact pitch 0.510 of a gate 0.13 long} \
    {splitgatd: stage: case_cell_9 pitch_shared 0.565 brings the outer latch gate within Gat.d of the evaluation diffusion, which needs 0.570} \
    {splitgatdlong: stage: case_cell_9 pitch_shared 0.68 brings the outer latch gate within Gat.d of the evaluation diffusion, which needs 0.690} \
    {splitgaplong: stage: case_cell_9 gap 0.55 leaves no room for the near cut, which needs 0.5505} \
    {splitevalpitch: stage: case_cell_9 pitch_eval 0.62 is under the contact pitch 0.630 of a gate 0.25 long} \
    {splitcross: stage: the placement of pfal must put the crossovers in one strip} \
    {tielevel: tie: case_cell_7 has unknown level 'mid'} \
    {tiemissing: tie: case_cell_7 has no 'w_drive'} \
    {tieedge: tie: case_cell_7 has a contact pad at 0.125 that reaches past the cell edge} \
    {tiecolumn: tie: case_cell_7 output contact at 0.97 is off the Metal2 columns} \
    {tiepin: tie: case_cell_7 output landing at 2.520 lies beyond its contact pad} \
    {tielength: tie: case_cell_7 has no 'l'} \
    {tiepitch: tie: case_cell_7 pitch 0.51 is under the contact pitch 0.630 of a gate 0.25 long} \
    {diagonal: layout: wire Y is neither horizontal nor vertical} \
    {notch: layout: notch 0.5 1.0 of the PWR line lies outside the cell or overlaps} \
    {device: layout: mos takes nmos or pmos, not jfet} \
    {nogate: layout: mos in case_cell_2 has no l} \
    {empty: layout: empty rectangle 1.000 1.000 1.000 2.000 in case_cell_2} \
    {twice: layout: port A drawn twice in case_cell_3} \
    {region: layout: nmos active 0.480..0.930 of case_cell_5 lies outside the NMOS region 0.600..1.440} \
    {coverage: metal outside the recorded shapes: metal1}]

test build-3b {stages at the limits of their finger count, latch width, strap, landing, link, gap, joining wire, shared pitch, contact pitch of a long gate, cut spacing, Gat.d of a short latch, Act.b to the cell edge, the diode's reach and the landing's clearance, and a tie at the limit of its landing, are drawn} -body {
    lassign [magic_run [file join $root tests cases generator_limits.tcl]] status output
    lsearch -inline -regexp [split $output \n] {^limits: }
} -result {limits: drawn}
