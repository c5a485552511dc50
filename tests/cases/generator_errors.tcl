# Run in magic -dnull: each generator call below must fail, and its message
# is printed for tests/build.test to compare.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tcl]
package require ulrec

# Runs call with one template value changed, and puts the value back
proc tweaked {key path value call} {
    set saved [ulrec::template::get $key]
    dict set ulrec::template::values $key {*}$path $value
    set status [catch {uplevel #0 $call} message]
    dict set ulrec::template::values $key $saved
    return -code $status $message
}

set short {l_eval 0.13 l_latch 0.13 l_two 0.13}
set sizes [dict merge {sites 7 x0 0.47 fingers 1 pitch_eval 0.51 pitch_latch 0.66 w_eval 0.45 w_latch 0.45 w_two 0.45} $short]
set wide [dict merge {sites 9 x0 0.40 fingers 2 pitch_eval 0.52 pitch_latch 0.72 w_eval 0.75 w_latch 0.6 w_two 0.6} $short]
set long {sites 9 x0 0.27 fingers 2 pitch_eval 0.63 pitch_latch 0.63 w_eval 0.96 w_latch 0.96 w_two 0.6 l_eval 0.25 l_latch 0.13 l_two 0.13}
set ilong {sites 9 x0 0.40 fingers 2 pitch_eval 0.52 pitch_latch 0.73 w_eval 1.2 w_latch 0.6 w_two 0.96 l_eval 0.13 l_latch 0.13 l_two 0.35}
set mpfal {sites 8 x0 0.35 fingers 1 pitch_eval 0.51 pitch_latch 0.57 w_eval 0.45 w_latch 0.3 w_two 0.3 w_diode 0.55 l_eval 0.13 l_latch 0.13 l_two 0.13 l_diode 0.13}
set tie {sites 3 x0 0.45 pitch 0.51 w_diode 0.30 w_drive 0.80 l 0.13}
set split [dict merge {sites 16 x0 0.40 fingers 4 pitch_eval 0.52 pitch_latch 0.52 gap 0.61 w_eval 0.96 w_latch 0.96 w_two 0.6} $short]
set isplit [dict merge {sites 21 x0 0.44 fingers 6 pitch_eval 0.52 pitch_latch 0.52 pitch_shared 0.57 gap 0.78 w_eval 1.2 w_latch 0.6 w_two 0.73} $short]
set lsplit {sites 24 x0 0.44 fingers 6 pitch_eval 0.63 pitch_latch 0.63 pitch_shared 0.69 gap 0.78 w_eval 1.2 w_latch 0.6 w_two 0.73 l_eval 0.25 l_latch 0.25 l_two 0.25}
set calls [list \
    missing   [list ulrec::stage::inverter case_cell_1 pfal [dict remove $sizes w_eval]] \
    garbled   [list ulrec::stage::inverter case_cell_1 pfal [dict replace $sizes w_two 0.3u]] \
    family    [list ulrec::stage::inverter case_cell_1 qfal $sizes] \
    sites     [list ulrec::stage::inverter case_cell_1 pfal [dict replace $sizes sites 0]] \
    fingers   [list ulrec::stage::inverter case_cell_1 pfal [dict replace $sizes fingers 3]] \
    nofinger  [list ulrec::stage::inverter case_cell_1 pfal [dict replace $sizes fingers 0]] \
    latch     [list ulrec::stage::inverter case_cell_1 pfal [dict replace $sizes w_latch 0.455]] \
    strap     [list ulrec::stage::inverter case_cell_1 ipfal [dict replace $sizes fingers 2 w_eval 0.57]] \
    edge      [list ulrec::stage::inverter case_cell_1 pfal [dict replace $wide x0 0.125]] \
    landing   [list ulrec::stage::inverter case_cell_1 pfal [dict replace $wide x0 0.37]] \
    miss      [list ulrec::stage::inverter case_cell_1 pfal [dict replace $wide x0 0.72 sites 10]] \
    link      [list ulrec::stage::inverter case_cell_1 ipfal [dict replace $wide w_eval 1.2 w_two 0.425]] \
    nolength  [list ulrec::stage::inverter case_cell_1 pfal [dict remove $long l_eval]] \
    badlength [list ulrec::stage::inverter case_cell_1 pfal [dict replace $long l_two 0.13u]] \
    shortgate [list ulrec::stage::inverter case_cell_1 pfal [dict replace $long l_latch 0.125]] \
    evalpitch [list ulrec::stage::inverter case_cell_1 pfal [dict replace $long pitch_eval 0.62]] \
    latchpitch [list ulrec::stage::inverter case_cell_1 ipfal [dict replace $ilong pitch_latch 0.72]] \
    offgrid   [list ulrec::stage::inverter case_cell_1 pfal [dict replace $long l_eval 0.245]] \
    nearcut   [list ulrec::stage::inverter case_cell_1 pfal [dict replace $long pitch_latch 0.54]] \
    gridlength [list ulrec::stage::inverter case_cell_1 pfal [dict replace $long l_eval 0.2525 pitch_eval 0.6325]] \
    latchgatd [list ulrec::stage::inverter case_cell_1 ipfal [dict replace $ilong l_latch 0.35]] \
    activeedge [list ulrec::stage::inverter case_cell_1 pfal [dict replace $wide x0 0.25]] \
    diodeedge [list ulrec::stage::inverter case_cell_1 mpfal [dict replace $mpfal l_diode 0.16]] \
    landingcut [list ulrec::stage::inverter case_cell_1 mpfal [dict replace $mpfal sites 9 pitch_latch 0.59]] \
    farcut    [list tweaked stage_placement {pfal two far_dx} 0.555 [list ulrec::stage::inverter case_cell_1 pfal $long]] \
    nocross   [list tweaked stage_placement {pfal two cross} 0 [list ulrec::stage::inverter case_cell_1 pfal $wide]] \
    splitmissing [list ulrec::stage::split_inverter case_cell_9 pfal [dict remove $split gap]] \
    splitfingers [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split fingers 5]] \
    splitlatch [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split w_latch 0.965]] \
    splitstrap [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split w_eval 0.57 w_latch 0.57]] \
    splitvia  [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split w_latch 0.57 pitch_shared 0.57]] \
    splitlink [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split w_two 0.425]] \
    splitgap  [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split gap 0.605]] \
    splitjoin [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $isplit w_two 0.735]] \
    splitshared [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $isplit pitch_shared 0.57u]] \
    splitcrossw [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split w_two 0.605]] \
    splitcrossl [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $isplit w_latch 0.605]] \
    splitpitch [list ulrec::stage::split_inverter case_cell_9 pfal [dict replace $split pitch_latch 0.505]] \
    splitgatd [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $isplit pitch_shared 0.565]] \
    splitgatdlong [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $lsplit pitch_shared 0.68]] \
    splitgaplong [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $lsplit gap 0.55]] \
    splitevalpitch [list ulrec::stage::split_inverter case_cell_9 ipfal [dict replace $lsplit pitch_eval 0.62]] \
    splitcross [list tweaked stage_placement {pfal four cross} 1 [list ulrec::stage::split_inverter case_cell_9 pfal $split]] \
    tielevel  [list ulrec::tie::cell case_cell_7 mid $tie] \
    tiemissing [list ulrec::tie::cell case_cell_7 hi [dict remove $tie w_drive]] \
    tieedge   [list ulrec::tie::cell case_cell_7 lo [dict replace $tie x0 0.125 pitch 0.83]] \
    tiecolumn [list ulrec::tie::cell case_cell_7 hi [dict replace $tie x0 0.46]] \
    tiepin    [list ulrec::tie::cell case_cell_7 hi [dict replace $tie w_drive 0.67]] \
    tielength [list ulrec::tie::cell case_cell_7 hi [dict remove $tie l]] \
    tiepitch  [list ulrec::tie::cell case_cell_7 hi [dict replace $tie l 0.25]] \
    diagonal  [list ulrec::layout::wire Y 0 0 1 1] \
    notch     [list apply {{} { ulrec::layout::begin case_cell_2 2; ulrec::layout::pwr_line {0.5 1.0} }}] \
    device    [list ulrec::layout::mos jfet 0.5 0.5 0.3 pitch 0.51 l 0.13] \
    nogate    [list apply {{} { ulrec::layout::begin case_cell_2 2; ulrec::layout::mos nmos 0.5 0.5 0.3 pitch 0.51 }}] \
    empty     [list ulrec::layout::rect m1 Y 1 1 1 2] \
    twice     [list apply {{} { ulrec::layout::begin case_cell_3 2
        ulrec::layout::rect m1 A 0.3 2.3 0.6 2.7
        ulrec::layout::pin A 0.3 2.3 0.6 2.7 input signal
        ulrec::layout::pin A 0.3 2.3 0.6 2.7 input signal }}] \
    region    [list tweaked nmos_low {} 0.60 [list ulrec::stage::inverter case_cell_5 pfal $sizes]] \
    coverage  [list apply {{} { ulrec::layout::begin case_cell_4 2
        ulrec::layout::paint_box m1 0.3 1.0 0.7 1.3
        ulrec::layout::check_coverage }}] \
]
foreach {name call} $calls {
    if {[catch $call message]} {
        puts "$name: $message"
    } else {
        puts "$name: no error"
    }
}
exit 0
