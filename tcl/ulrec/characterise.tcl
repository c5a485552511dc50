# Characterisation of the adiabatic stages: ngspice decks on the extracted
# netlists, their results, and the Liberty tables built from them.  One deck
# runs one cell at one corner in one side state and sweeps its whole grid with
# alter.  Times are in s and capacitances in F inside the decks; Liberty takes
# ns, pF and pJ.

# Transitions are 20 to 80 % of a straight ramp, so a ramp lasts a transition
# over slew_share.  Setup and hold are searched at one pair of transitions, the
# 100 MHz trapezoid of the chain, once for each input pair and side state.  A
# search starts from a window of half of each ramp plus search_margin on
# either side of the clock's mid point and halves it search_steps times.
# Precondition pulses run with fast ramps of precondition_ramp and plateaus
# of precondition_plateau.  Before a measured delay the data move
# idle_settle after PWR idles: after 0.3 ns the 40 fF outputs of the XOR2
# layouts at the slow corner were still 29 % (PFAL) and 40 % (IPFAL) of the
# swing from idle, and the IPFAL XOR2's other output evaluated.  A constraint
# trial, on 1 fF, waits trial_settle.
namespace eval ulrec::char {
    variable values [dict create \
        transitions       {0.1 1.5 15 60 250} \
        loads             {0.001 0.008 0.015 0.04} \
        data_transitions  {1.5} \
        clock_transitions {1.5} \
        specify_point     {transition 1.5 load 0.008 clock 1.5 data 1.5} \
        delay_threshold   0.5 \
        slew_low          0.2 \
        slew_high         0.8 \
        slew_share        0.6 \
        stored_share      0.1 \
        search_stored_share 0.08 \
        glitch_share      0.5 \
        setup_glitch_share 0.45 \
        precondition_ramp    100e-12 \
        precondition_plateau 1e-9 \
        plateau_least        3e-9 \
        quarter_least        1e-9 \
        settle               1e-9 \
        idle_settle          2.5e-9 \
        trial_settle         0.3e-9 \
        search_margin        200e-12 \
        search_steps         11 \
        bench_point          {clock 1.5 data 1.5} \
        short_share          0.3 \
        short_floor          4 \
        steps_per_ramp       10 \
        options {noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15} \
    ]

    # edge: the PWR edge on which a stage evaluates; moves: the stored value
    # at which Y follows PWR
    variable families [dict create \
        pfal  {idle low edge rise moves 1} \
        mpfal {idle low edge rise moves 1} \
        ipfal {idle high edge fall moves 0} \
    ]

    # Searches of one input in one side state, by kind and history: setup
    # after a pulse with the input turned over, and hold after that and after
    # a pulse of the kept data, as signoff's hold test runs it.  MPFAL's node
    # X keeps charge from the pulse, so the kept history is the later one
    # there (slow corner, data leaving 100 ps after the edge: 0.907 V against
    # 0.926 V at the end of the hold quarter).
    variable searches {{setup turned} {hold turned} {hold kept}}
}

# BUILD_FOLDER and an optional count of parallel runs, for the scripts
proc ulrec::char::arguments {script arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh tcl/$script BUILD_FOLDER \[JOBS\]"
    }
    set jobs [expr {[llength $arguments] == 2 ? [lindex $arguments 1] : 2}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "JOBS must be a positive count, not '$jobs'"
    }
    return [list [lindex $arguments 0] $jobs]
}

proc ulrec::char::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "char: no value for '$key'"
    }
    return [dict get $values $key]
}

proc ulrec::char::family {name} {
    variable families
    if {![dict exists $families $name]} {
        error "char: unknown family '$name'"
    }
    return [dict get $families $name]
}

proc ulrec::char::ramp {transition_ns} {
    expr {$transition_ns * 1e-9 / [get slew_share]}
}

# Half width of a constraint search, in s: the data can only race the clock
# while one of the two ramps is still under way
proc ulrec::char::search_window {clock data} {
    expr {[ramp $clock] / 2 + [ramp $data] / 2 + [get search_margin]}
}

# Resolution of that search, in s
proc ulrec::char::search_step {clock data} {
    expr {2 * [search_window $clock $data] / 2 ** [get search_steps]}
}

# Stages

# A stage as the decks and the Liberty see it: its true input pins, the value
# it stores on the evaluating edge as a Verilog expression over them, and
# the same value as Liberty's next_state.  Each input is a pair of rails,
# the pin and its complement PIN_N.
proc ulrec::char::stage {name family inputs function {next_state ""}} {
    family $family
    if {![llength $inputs]} {
        error "char: $name has no inputs"
    }
    foreach pin $inputs {
        if {![regexp {^[A-Z]$} $pin]} {
            error "char: $name input '$pin' is not one capital letter"
        }
    }
    foreach used [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$used ni $inputs} {
            error "char: $name function '$function' names '$used', which is no input ([join $inputs {, }])"
        }
    }
    if {![regexp {^[A-Z ()&|^~!]+$} $function]} {
        error "char: $name function '$function' holds an operator other than & | ^ ~ !"
    }
    if {$next_state eq ""} {
        set next_state [string map {~ !} $function]
    }
    set rails {}
    foreach pin $inputs {
        lappend rails $pin ${pin}_N
    }
    set stage [dict create name $name family $family inputs $inputs rails $rails \
        function $function next_state $next_state]
    foreach state [states $stage] {
        stored $stage $state
    }
    return $stage
}

# The stage of a library cell: the inverter stores A_N, a network cell the
# function of its cell file
proc ulrec::char::stage_of {name} {
    set cell [ulrec::library::cell $name]
    switch -- [dict get $cell kind] {
        stage {
            if {[dict get $cell function] ne "inv"} {
                error "char: $name has unknown function '[dict get $cell function]'"
            }
            return [stage $name [dict get $cell family] A {~A} A_N]
        }
        network {
            return [stage $name [dict get $cell family] [ulrec::network::inputs $name] \
                [ulrec::network::function $name]]
        }
    }
    error "char: $name is no stage"
}

proc ulrec::char::is_stage {name} {
    expr {[dict get [ulrec::library::cell $name] kind] in {stage network}}
}

# Side states: the levels of every rail, for each value of the true inputs
# with the first input slowest
proc ulrec::char::states {stage} {
    set count [llength [dict get $stage inputs]]
    set states {}
    for {set number 0} {$number < 2 ** $count} {incr number} {
        set state {}
        for {set shift [expr {$count - 1}]} {$shift >= 0} {incr shift -1} {
            set bit [expr {($number >> $shift) & 1}]
            lappend state $bit [expr {!$bit}]
        }
        lappend states $state
    }
    return $states
}

# Values of the true inputs in a side state
proc ulrec::char::bits {stage state} {
    set inputs [dict get $stage inputs]
    if {[llength $state] != 2 * [llength $inputs]} {
        error "char: side state '$state' does not fit the rails [dict get $stage rails]"
    }
    set bits [dict create]
    foreach pin $inputs {level complement} $state {
        if {!($level in {0 1} && $complement in {0 1} && $level != $complement)} {
            error "char: side state '$state' holds $pin and ${pin}_N at $level and $complement"
        }
        dict set bits $pin $level
    }
    return $bits
}

proc ulrec::char::evaluate {function bits} {
    set text [string map {~ !} $function]
    dict for {pin bit} $bits {
        set text [regsub -all "\\m$pin\\M" $text $bit]
    }
    if {[catch {expr "($text) & 1"} result]} {
        error "char: function '$function' does not evaluate: $result"
    }
    return $result
}

# The value a stage stores in a side state
proc ulrec::char::stored {stage state} {
    evaluate [dict get $stage function] [bits $stage $state]
}

# A side state with the rails of one input turned over
proc ulrec::char::flip {stage state pin} {
    set position [lsearch -exact [dict get $stage inputs] $pin]
    if {$position < 0} {
        error "char: [dict get $stage name] has no input $pin"
    }
    set first [expr {2 * $position}]
    set second [expr {$first + 1}]
    lset state $first [expr {![lindex $state $first]}]
    lset state $second [expr {![lindex $state $second]}]
    return $state
}

# An input races PWR in a side state when turning it over changes what the
# stage stores; elsewhere the same output evaluates whenever it changes
proc ulrec::char::sensitive {stage state pin} {
    expr {[stored $stage $state] != [stored $stage [flip $stage $state $pin]]}
}

proc ulrec::char::racing {stage state} {
    set pins {}
    foreach pin [dict get $stage inputs] {
        if {[sensitive $stage $state $pin]} {
            lappend pins $pin
        }
    }
    return $pins
}

# Inputs turned over for the precondition pulses before a measured delay,
# in which the other output evaluates: each racing input, or where none
# races (MAJ3 with every input at one level) the fewest inputs that change
# what the stage stores.  Each entry is the pins joined, as in AB.
proc ulrec::char::preconditions {stage state} {
    set inputs [dict get $stage inputs]
    set sets [lmap pin $inputs { list $pin }]
    while {[llength $sets]} {
        set found {}
        foreach pins $sets {
            set turned $state
            foreach pin $pins {
                set turned [flip $stage $turned $pin]
            }
            if {[stored $stage $turned] != [stored $stage $state]} {
                lappend found [join $pins ""]
            }
        }
        if {[llength $found]} {
            return $found
        }
        set grown {}
        foreach pins $sets {
            foreach pin [lrange $inputs [expr {[lsearch -exact $inputs [lindex $pins end]] + 1}] end] {
                lappend grown [concat $pins $pin]
            }
        }
        set sets $grown
    }
    error "char: [dict get $stage name] stores the same value in every side state"
}

# A side state with the inputs of a precondition turned over
proc ulrec::char::turned {stage state pins} {
    foreach pin [split $pins ""] {
        set state [flip $stage $state $pin]
    }
    return $state
}

# The state a deck's energy cycles start from: the first precondition
proc ulrec::char::other {stage state} {
    turned $stage $state [lindex [preconditions $stage $state] 0]
}

# The output that follows PWR in a side state, and the other one
proc ulrec::char::moving {stage state} {
    if {[stored $stage $state] == [dict get [family [dict get $stage family]] moves]} {
        return {Y Y_N}
    }
    return {Y_N Y}
}

# Liberty's condition for a side state, and the name of its run folder
proc ulrec::char::when {stage state} {
    set terms {}
    foreach rail [dict get $stage rails] level $state {
        lappend terms [expr {$level ? $rail : "!$rail"}]
    }
    join $terms " & "
}

proc ulrec::char::label {stage state} {
    set text ""
    foreach pin [dict get $stage inputs] {level complement} $state {
        append text [string tolower $pin] $level $complement
    }
    return $text
}

# Corners of the specification: name, process, vdd and temp of each
# [[corner]] block of the limits file
proc ulrec::char::corners {path} {
    set corners [dict create]
    foreach corner [ulrec::limits::blocks $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "char: a corner of $path has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "char: corner [dict get $corner name] has $key '[dict get $corner $key]'"
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {![dict size $corners]} {
        error "char: $path holds no corner"
    }
    return $corners
}

# Port order of a subcircuit, from its .subckt line
proc ulrec::char::ports {netlist cell} {
    if {![file exists $netlist]} {
        error "char: no netlist $netlist"
    }
    set in [open $netlist]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "char: $netlist has no subcircuit $cell"
}

# Index values must lie inside the grid, since a table is never stretched
proc ulrec::char::check_index {name value grid} {
    if {![string is double -strict $value]} {
        error "char: $name '$value' is not a number"
    }
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - 1e-12 || $value > $high + 1e-12} {
        error "char: $name $value lies outside the grid ($low to $high)"
    }
    return $value
}

# PWL of a source that starts at level and moves through a list of
# {start ramp level} steps
proc ulrec::char::pwl {start steps} {
    set points [list 0 $start]
    set level $start
    set last 0
    foreach step $steps {
        lassign $step time ramp next
        if {$time < $last} {
            error "char: PWL steps overlap at [format %.4g $time] s"
        }
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + $ramp}]] $next
        set level $next
        set last [expr {$time + $ramp}]
    }
    lappend points 1 $level
    return $points
}

proc ulrec::char::level {bit vdd} {
    expr {$bit ? $vdd : 0}
}

# Timeline of the evaluating edge of one grid point: a fast pulse in a
# neighbouring state, the data moved idle_settle after PWR idles, and the
# measured edge, whose quarter lasts a ramp (at least plateau_least)
proc ulrec::char::delay_timeline {transition} {
    set fast [get precondition_ramp]
    set plateau [get precondition_plateau]
    set ramp [ramp $transition]
    set quarter [expr {max($ramp, [get plateau_least])}]
    set pulse 0.2e-9
    set data [expr {$pulse + 2 * $fast + $plateau + [get idle_settle]}]
    set evaluate [expr {$data + $fast + 0.5e-9}]
    set stop [expr {$evaluate + $ramp + $quarter}]
    dict create fast $fast plateau $plateau ramp $ramp quarter $quarter pulse $pulse \
        data $data evaluate $evaluate stop $stop
}

# Timeline of the recovering edge: from rest in the side state, a fast
# evaluating edge, a hold of plateau_least and the measured edge
proc ulrec::char::recover_timeline {transition} {
    set fast [get precondition_ramp]
    set ramp [ramp $transition]
    set begin 0.2e-9
    set recover [expr {$begin + $fast + [get plateau_least]}]
    set stop [expr {$recover + $ramp + max($ramp, [get plateau_least])}]
    dict create fast $fast ramp $ramp begin $begin recover $recover stop $stop
}

# Levels of PWR in a family: idle and active
proc ulrec::char::pwr_levels {family vdd} {
    if {[dict get [family $family] idle] eq "low"} {
        return [list 0 $vdd]
    }
    return [list $vdd 0]
}

proc ulrec::char::node {port} {
    string tolower $port
}

proc ulrec::char::rail_source {rail} {
    return v[node $rail]
}

proc ulrec::char::header {stage corner netlist ports generator state} {
    set cell [dict get $stage name]
    set family [dict get $stage family]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set levels {}
    foreach rail [dict get $stage rails] level $state {
        lappend levels $rail=$level
    }
    set text "* $cell at [dict get $corner name], [join $levels]: written by $generator\n"
    append text ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include \"[file normalize $netlist]\"\n"
    set nodes {}
    foreach port $ports {
        lappend nodes [node $port]
    }
    append text "xdut [join $nodes] $cell\n"
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    foreach rail [dict get $stage rails] {
        append text "[rail_source $rail] [node $rail] 0 pwl(0 0 1 0)\n"
    }
    append text "vpwr pwr 0 pwl(0 0 1 0)\n"
    append text "cy y 0 1f\ncy_n y_n 0 1f\n"

    # loads of the energy points, coupled to the PWR of the next phase as a
    # next stage's input is
    append text "cx y pnext 0\ncx_n y_n pnext 0\nvnext pnext 0 pwl(0 0 1 0)\n"

    # the stored state for the op of the active side state, where a
    # latch that fights its evaluation device is a solution too
    lassign [moving $stage $state] out other
    lassign [pwr_levels $family $vdd] idle active
    append text ".nodeset v([node $out])=$active v([node $other])=$idle\n"
    append text ".option [get options]\n"
    return $text
}

proc ulrec::char::alter {source points} {
    return "alter @$source\[pwl\] = \[ [join $points] \]\n"
}

# Every rail held at its level in a side state
proc ulrec::char::hold_rails {stage vdd state} {
    set text ""
    foreach rail [dict get $stage rails] bit $state {
        append text [alter [rail_source $rail] [list 0 [level $bit $vdd] 1 [level $bit $vdd]]]
    }
    return $text
}

# Power into the cell through each of its terminals: the sources, and with
# loads the capacitors on the outputs, which carry no current in an op
proc ulrec::char::power_vector {stage name {loads 1}} {
    set text "let $name = -v(pwr)*i(vpwr) - v(vdd)*i(vvdd)"
    foreach rail [dict get $stage rails] {
        append text " - v([node $rail])*i([rail_source $rail])"
    }
    if {$loads} {
        append text " - v(y)*(@cy\[i\] + @cx\[i\]) - v(y_n)*(@cy_n\[i\] + @cx_n\[i\])"
    }
    return "$text\n"
}

# Charge over swing of every input rail with PWR idle and 1 fF on each
# output: the deck starts with every input turned over and brings one input
# pair at a time into the side state.  The first rail's figure is the coupled
# load of the energy points (pin_cap).
proc ulrec::char::capacitance_point {stage vdd state} {
    set fast [get precondition_ramp]
    set plateau [get precondition_plateau]
    set family [dict get $stage family]
    lassign [pwr_levels $family $vdd] idle active
    set begin 0.2e-9
    set spacing [expr {$fast + $plateau}]

    set text "* capacitance of the input rails\n"
    append text [alter vpwr [list 0 $idle 1 $idle]]
    set windows {}
    set position 0
    foreach rail [dict get $stage rails] bit $state {
        set time [expr {$begin + ($position / 2) * $spacing}]
        append text [alter [rail_source $rail] [pwl [level [expr {!$bit}] $vdd] [list [list $time $fast [level $bit $vdd]]]]]
        lappend windows $rail [expr {$time - 0.05e-9}] [expr {$time + $spacing - 0.05e-9}]
        incr position
    }
    append text "alter cy = 1e-15\nalter cy_n = 1e-15\nalter cx = 0\nalter cx_n = 0\n"
    set stop [expr {$begin + [llength [dict get $stage inputs]] * $spacing}]
    append text "tran [format %.4g [expr {$fast / [get steps_per_ramp]}]] [format %.6g $stop]\n"
    foreach {rail from to} $windows {
        set name [node $rail]
        append text "meas tran charge_$name integ i([rail_source $rail]) from=[format %.6g $from] to=[format %.6g $to]\n"
        append text "let cap_$name = abs(charge_$name) / $vdd\n"
        append text "echo \"cap $rail = \$&cap_$name\"\n"
    }
    append text "set pin_cap = \"\$&cap_[node [lindex [dict get $stage rails] 0]]\"\n"
    append text "destroy all\n"
    return $text
}

# Delay and transition of the output that follows PWR on the edge from
# start, crossing each threshold in the sense of that edge
proc ulrec::char::edge_measures {vdd out edge sense start ramp} {
    set middle [expr {$start + $ramp * [get delay_threshold]}]
    set text ""
    foreach share [list [get delay_threshold] [get slew_low] [get slew_high]] tag {mid low high} {
        set volts [expr {$share * $vdd}]
        append text "meas tran ${edge}_$tag when v($out)=[format %.6g $volts] $sense=1 from=[format %.6g $start]\n"
    }
    append text "let ${edge}_delay = ${edge}_mid - [format %.9g $middle]\n"
    if {$sense eq "rise"} {
        append text "let ${edge}_slew = ${edge}_high - ${edge}_low\n"
    } else {
        append text "let ${edge}_slew = ${edge}_low - ${edge}_high\n"
    }
    return $text
}

# Evaluating edge of one grid point after a precondition pulse with one
# precondition's inputs turned over, and the data held through the edge as
# signoff drives them.  The inner nodes of a series network keep charge from
# the pulse, so each precondition gives a figure of its own (flipping B
# before A = B = 0 gave the PFAL XOR2 schematic 184.8 ps at 0.1 ns and 40 fF,
# flipping A 173.3 ps) and the tables take the slowest.
proc ulrec::char::delay_point {stage vdd state pin index transition load} {
    set t [delay_timeline $transition]
    dict with t {}
    lassign [pwr_levels [dict get $stage family] $vdd] idle active
    set other [turned $stage $state $pin]
    set out [node [lindex [moving $stage $state] 0]]

    set text "* point $index after $pin: transition $transition ns, load $load pF\n"
    foreach rail [dict get $stage rails] from $other to $state {
        append text [alter [rail_source $rail] [pwl [level $from $vdd] [list [list $data $fast [level $to $vdd]]]]]
    }
    append text [alter vpwr [pwl $idle [list \
        [list $pulse $fast $active] \
        [list [expr {$pulse + $fast + $plateau}] $fast $idle] \
        [list $evaluate $ramp $active]]]]
    append text "alter cy = [expr {$load * 1e-12}]\nalter cy_n = [expr {$load * 1e-12}]\nalter cx = 0\nalter cx_n = 0\n"
    set step [expr {min($ramp, $fast) / [get steps_per_ramp]}]
    set largest [expr {$ramp / [get steps_per_ramp]}]
    append text "tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $largest]\n"
    append text [edge_measures $vdd $out evaluate [expr {$active > $idle ? "rise" : "fall"}] $evaluate $ramp]
    foreach name {evaluate_delay evaluate_slew} {
        append text "echo \"$name $pin $index = \$&$name\"\n"
    }
    append text "destroy all\n"
    return $text
}

# Recovering edge of one grid point, after a fast evaluating edge from rest
# as signoff drives it, so that the slope of the evaluation does not colour
# it: MPFAL's latch and node X are still moving after a slow one (1321 ps of
# transition at 1.5 ns and 40 fF against 1233 ps in signoff's run).  The
# fast edge also gives the charge drawn by PWR.
proc ulrec::char::recover_point {stage vdd state index transition load} {
    set t [recover_timeline $transition]
    dict with t {}
    lassign [pwr_levels [dict get $stage family] $vdd] idle active
    set out [node [lindex [moving $stage $state] 0]]

    set text "* recovering point $index: transition $transition ns, load $load pF\n"
    append text [hold_rails $stage $vdd $state]
    append text [alter vpwr [pwl $idle [list [list $begin $fast $active] [list $recover $ramp $idle]]]]
    append text "alter cy = [expr {$load * 1e-12}]\nalter cy_n = [expr {$load * 1e-12}]\nalter cx = 0\nalter cx_n = 0\n"
    set step [expr {min($ramp, $fast) / [get steps_per_ramp]}]
    set largest [expr {$ramp / [get steps_per_ramp]}]
    append text "tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $largest]\n"
    append text [edge_measures $vdd $out recover [expr {$active > $idle ? "fall" : "rise"}] $recover $ramp]
    append text "meas tran charge_pwr integ i(vpwr) from=[format %.6g [expr {$begin - 0.05e-9}]] to=[format %.6g [expr {$begin + $fast + [get precondition_plateau]}]]\n"
    append text "let pwr_cap = abs(charge_pwr) / $vdd\n"
    foreach name {recover_delay recover_slew pwr_cap} {
        append text "echo \"$name $index = \$&$name\"\n"
    }
    append text "destroy all\n"
    return $text
}

# Energy of one grid point in the pipeline's own sequence: the inputs rise
# one quarter ahead of PWR and recover while the stage holds, so that the
# stage recovers through its latch alone and leaves the charge that Eq. (2)
# counts.  Three cycles run: the other state, then this state twice, so the
# second cycle changes the data and the third keeps it.  Each quarter lasts a
# ramp, at least quarter_least.  Of the load, as much as the cell's own
# input takes (pin_cap, from the capacitance point) couples to the PWR of
# the next phase, which ramps a quarter later and pulls the output that did
# not recover down, as a next stage does; the rest is wire to VSS.
# energy_stored tells whether the stage held its data in both measured
# cycles, which tests/liberty.test reads.
proc ulrec::char::energy_point {stage vdd state index transition load} {
    set ramp [ramp $transition]
    set quarter [expr {max($ramp, [get quarter_least])}]
    lassign [pwr_levels [dict get $stage family] $vdd] idle active
    set other [other $stage $state]
    lassign [moving $stage $state] out standing
    set out [node $out]
    set standing [node $standing]
    set rails [dict get $stage rails]
    set begin 0.2e-9

    set pwr {}
    set inputs [lrepeat [llength $rails] {}]
    set windows {}
    set holds {}
    foreach cycle {0 1 2} bits [list $other $state $state] {
        set evaluate [expr {$begin + $quarter + 4 * $quarter * $cycle}]
        lappend pwr [list $evaluate $ramp $active] [list [expr {$evaluate + 2 * $quarter}] $ramp $idle]
        set position 0
        foreach bit $bits {
            if {[level $bit $vdd] != $idle} {
                lset inputs $position end+1 [list [expr {$evaluate - $quarter}] $ramp $active]
                lset inputs $position end+1 [list [expr {$evaluate + $quarter}] $ramp $idle]
            }
            incr position
        }
        lappend windows [expr {$evaluate - $quarter}] [expr {$evaluate + 3 * $quarter}]
        lappend holds [expr {$evaluate + 1.5 * $quarter}]
    }
    set stop [lindex $windows end]
    set farad [expr {$load * 1e-12}]

    set text "* energy point $index: transition $transition ns, load $load pF\n"
    foreach rail $rails steps $inputs {
        append text [alter [rail_source $rail] [pwl $idle $steps]]
    }
    append text [alter vpwr [pwl $idle $pwr]]
    set next {}
    foreach step $pwr {
        lset step 0 [expr {[lindex $step 0] + $quarter}]
        lappend next $step
    }
    append text [alter vnext [pwl $idle $next]]
    append text "if \$pin_cap lt $farad\n  set coupled = \$pin_cap\nelse\n  set coupled = $farad\nend\n"
    append text "let wire = $farad - \$coupled\n"
    append text "alter cx = \$coupled\nalter cx_n = \$coupled\nalter cy = \$&wire\nalter cy_n = \$&wire\n"
    set step [expr {$ramp / [get steps_per_ramp] / 10}]
    set largest [expr {$ramp / [get steps_per_ramp]}]
    append text "tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $largest]\n"
    append text [power_vector $stage power]
    foreach name {energy_changed energy_same} {from to} [lrange $windows 2 end] {
        append text "meas tran $name integ power from=[format %.9g $from] to=[format %.9g $to]\n"
        append text "echo \"$name $index = \$&$name\"\n"
    }

    # the moving output within stored_share of its rail and the standing one
    # within glitch_share of its own, at mid hold of both measured cycles
    set stored [expr {$vdd * [get stored_share]}]
    set glitch [expr {$vdd * [get glitch_share]}]
    append text "let energy_stored = 1\n"
    foreach time [lrange $holds 1 end] tag {first second} {
        append text "meas tran moving_$tag find v($out) at=[format %.9g $time]\n"
        append text "meas tran standing_$tag find v($standing) at=[format %.9g $time]\n"
        append text "if (abs(moving_$tag - $active) gt $stored) or (abs(standing_$tag - $idle) gt $glitch)\n"
        append text "  let energy_stored = 0\nend\n"
    }
    append text "echo \"energy_stored $index = \$&energy_stored\"\n"
    append text "destroy all\n"
    return $text
}

# One trial of a constraint of one input: the PWR, load and side settings,
# then the text of a run whose input moves at offset $x (a shell variable, in
# s) from the mid point of the evaluating edge and which sets the variable
# passed.  The other inputs stay at their side state levels throughout.  The
# precondition pulse runs with the input turned over (history turned) or, for
# a hold, in the side state it must keep (history kept), as signoff's hold
# test does.  Returns the settings, the trial and the half width of the
# search window.
proc ulrec::char::constraint_trial {kind stage vdd state pin clock data {history turned}} {
    set fast [get precondition_ramp]
    set plateau [get precondition_plateau]
    set clock_ramp [ramp $clock]
    set data_ramp [ramp $data]
    set window [search_window $clock $data]
    lassign [pwr_levels [dict get $stage family] $vdd] idle active
    set other [flip $stage $state $pin]
    switch -- $history {
        turned { set pulsed $other }
        kept { set pulsed $state }
        default { error "char: unknown history '$history'" }
    }
    lassign [moving $stage $state] out standing
    set out [node $out]
    set standing [node $standing]

    set pulse 0.2e-9
    set first [expr {$pulse + 2 * $fast + $plateau + [get trial_settle]}]
    set middle [expr {$first + $fast + 0.3e-9 + $window + $data_ramp / 2 + $clock_ramp / 2}]
    set edge [expr {$middle - $clock_ramp / 2}]
    set stop [expr {max($middle + $window + $data_ramp / 2 + $clock_ramp / 2 + [get settle], $middle + 1.5 * $clock_ramp)}]
    set step [expr {min($clock_ramp, $data_ramp, $fast) / [get steps_per_ramp]}]
    set largest [expr {max($clock_ramp, $data_ramp) / [get steps_per_ramp]}]

    if {$kind eq "setup"} {
        set before $other
        set after $state
    } elseif {$kind eq "hold"} {
        set before $state
        set after $other
    } else {
        error "char: unknown constraint '$kind'"
    }
    # The stored output must end within search_stored_share of its rail, 2
    # points inside signoff's 10 %: MPFAL's stored output rises smoothly with
    # the hold offset at the slow corner (0.960 V at 45 ps, 0.987 V at 50 ps),
    # and a search at 10 % stated 47.5 ps where signoff still failed at 49.8 ps.
    set share [get search_stored_share]
    if {$active > $idle} {
        set pass "gt [format %.6g [expr {$vdd * (1 - $share)}]]"
    } else {
        set pass "lt [format %.6g [expr {$vdd * $share}]]"
    }

    set text [alter vpwr [pwl $idle [list \
        [list $pulse $fast $active] \
        [list [expr {$pulse + $fast + $plateau}] $fast $idle] \
        [list [expr {$middle - $clock_ramp / 2}] $clock_ramp $active]]]]
    set load [expr {[lindex [get loads] 0] * 1e-12}]
    append text "alter cy = $load\nalter cy_n = $load\nalter cx = 0\nalter cx_n = 0\n"
    set moved [list $pin ${pin}_N]
    foreach rail [dict get $stage rails] bit $state {
        if {$rail ni $moved} {
            append text [alter [rail_source $rail] [list 0 [level $bit $vdd] 1 [level $bit $vdd]]]
        }
    }

    # destroy leaves shell variables alone, so the search keeps its bounds there
    set trial "let start = [format %.9g [expr {$middle - $data_ramp / 2}]] + \$x\n"
    append trial "let finish = start + [format %.6g $data_ramp]\n"
    foreach rail [dict get $stage rails] l0 $pulsed l1 $before l2 $after {
        if {$rail ni $moved} { continue }
        set l0 [level $l0 $vdd]
        set l1 [level $l1 $vdd]
        set l2 [level $l2 $vdd]
        append trial "alter @[rail_source $rail]\[pwl\] = \[ 0 $l0 [format %.6g $first] $l0 [format %.6g [expr {$first + $fast}]] $l1 \$&start $l1 \$&finish $l2 1 $l2 \]\n"
    }
    append trial "tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $largest]\n"

    # The stored output is judged at the end of the hold quarter after the
    # edge (a quarter lasts a ramp), not at the end of the run: MPFAL's output
    # creeps back to its rail after a late change, so a later reading passed
    # trials that signoff, reading 3.3 ns after the edge, failed.
    set judged [expr {$middle + 1.5 * $clock_ramp}]
    append trial "meas tran final find v($out) at=[format %.9g $judged]\n"

    # In setup the output that must stand may move by setup_glitch_share of
    # the swing from its level when the edge starts, since data that arrive
    # late let the old data evaluate it part way.  That share stays 5 points
    # inside signoff's half a swing: the move grows steeply near the boundary,
    # and with signoff's own preconditioning the 9-site IPFAL at slow, 1.5 ns
    # and data of 0.1 ns still moved half a swing 2 ps earlier than a search
    # at 0.5 had stated.  In hold only the stored output
    # is judged: a late change of both input rails moves the standing output
    # whenever it comes (doc/liberty.md).
    if {$kind eq "setup"} {
        append trial "meas tran start_level find v($standing) at=[format %.9g $edge]\n"
        set sense [expr {$active > $idle ? "max" : "min"}]
        append trial "meas tran extreme $sense v($standing) from=[format %.9g $edge] to=[format %.9g $stop]\n"
        append trial "let moved = abs(extreme - start_level)\n"
    } else {
        append trial "let moved = 0\n"
    }
    append trial "if (final $pass) and (moved lt [format %.6g [expr {[get setup_glitch_share] * $vdd}]])\n"
    append trial "  set passed = 1\nelse\n  set passed = 0\nend\n"
    append trial "destroy all\n"
    return [list $text $trial $window]
}

# Bisection of a trial over the offset x in -window to window.  setup passes
# early and fails late, hold the other way round; both ends are tried first,
# and a window that holds no boundary prints "unbounded".  The stated value
# is the last passing trial, so it lies on the safe side of the boundary.
proc ulrec::char::search {kind tag trial window} {
    if {$kind eq "setup"} {
        set early 1
    } elseif {$kind eq "hold"} {
        set early 0
    } else {
        error "char: unknown constraint '$kind'"
    }
    set text "set low = [format %.6g [expr {-$window}]]\nset high = [format %.6g $window]\n"
    append text "set x = \$low\n$trial" "set low_passed = \$passed\n"
    append text "set x = \$high\n$trial" "set high_passed = \$passed\n"
    append text "if (\$low_passed eq $early) and (\$high_passed eq [expr {!$early}])\n"
    append text "  let count = 0\n  while count lt [get search_steps]\n"
    append text "    let middle = (\$low + \$high) / 2\n    set x = \"\$&middle\"\n"
    foreach line [split [string trimright $trial \n] \n] {
        append text "    $line\n"
    }
    append text "    if \$passed eq $early\n      set low = \$x\n    else\n      set high = \$x\n    end\n"
    append text "    let count = count + 1\n  end\n"
    if {$kind eq "setup"} {
        append text "  let result = -(\$low)\n"
    } else {
        append text "  let result = \$high\n"
    }
    append text "  echo \"$tag = \$&result\"\n"
    append text "else\n  echo \"$tag = unbounded\"\nend\n"
    return $text
}

# Constraint search of one input at one pair of transitions.  setup: the
# input arrives in the side state at offset x from the mid point of the
# evaluating edge, and the moving output must end near its active level;
# passing x are the early ones.  hold: the input leaves the side state at x,
# and the moving output must keep that level; passing x are the late ones.
proc ulrec::char::constraint_point {kind stage vdd state pin index clock data {history turned}} {
    lassign [constraint_trial $kind $stage $vdd $state $pin $clock $data $history] text trial window
    set text "* $kind of $pin after a pulse with history $history, point $index: clock $clock ns, data $data ns\n$text"
    append text [search $kind "[result_name $kind $history] $pin $index" $trial $window]
    return $text
}

proc ulrec::char::result_name {kind history} {
    expr {$history eq "turned" ? $kind : "${kind}_$history"}
}

# Leakage with the data of the side state, PWR idle and PWR active
proc ulrec::char::leakage_points {stage vdd state} {
    lassign [pwr_levels [dict get $stage family] $vdd] idle active
    set text ""
    foreach tag {idle active} level [list $idle $active] {
        append text [hold_rails $stage $vdd $state]
        append text [alter vpwr [list 0 $level 1 $level]]
        append text "op\n"
        append text [power_vector $stage leakage 0]
        append text "echo \"leakage_$tag = \$&leakage\"\n"
        append text "destroy all\n"
    }
    return $text
}

# The whole deck of one cell, corner and side state
proc ulrec::char::deck {stage corner netlist state generator} {
    set cell [dict get $stage name]
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    foreach port [concat [dict get $stage rails] PWR Y Y_N VDD VSS] {
        if {$port ni $ports} {
            error "char: $cell has no port $port in $netlist"
        }
    }
    set text [header $stage $corner $netlist $ports $generator $state]
    append text ".control\nsave all @cy\[i\] @cy_n\[i\] @cx\[i\] @cx_n\[i\]\n"
    append text [capacitance_point $stage $vdd $state]
    set index 0
    foreach transition [get transitions] {
        foreach load [get loads] {
            foreach pins [preconditions $stage $state] {
                append text [delay_point $stage $vdd $state $pins $index $transition $load]
            }
            append text [recover_point $stage $vdd $state $index $transition $load]
            append text [energy_point $stage $vdd $state $index $transition $load]
            incr index
        }
    }
    variable searches
    foreach pin [racing $stage $state] {
        foreach search $searches {
            lassign $search kind history
            set index 0
            foreach clock [get clock_transitions] {
                foreach data [get data_transitions] {
                    append text [constraint_point $kind $stage $vdd $state $pin $index $clock $data $history]
                    incr index
                }
            }
        }
    }
    append text [leakage_points $stage $vdd $state]
    append text "quit\n.endc\n.end\n"
    return $text
}

# Results of a deck's run: every "name index = number", "name PIN index =
# number" (delays after each precondition, setup and hold of each input),
# "cap RAIL = number" and "leakage_tag = number" line.  A line that
# starts like a result and holds no finite number fails, as does a figure
# printed twice, one the deck has no use for, and any the deck should print
# and did not.
proc ulrec::char::results {output stage state} {
    set found [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(recover_delay|recover_slew|energy_changed|energy_same|energy_stored|pwr_cap)\s+(\d+)\s*=\s*(.*)$} $line -> name index value]} {
            set key "$name $index"
        } elseif {[regexp {^(evaluate_delay|evaluate_slew|setup|hold|hold_kept)\s+(\S+)\s+(\d+)\s*=\s*(.*)$} $line -> name pin index value]} {
            set key "$name $pin $index"
        } elseif {[regexp {^cap\s+(\S+)\s*=\s*(.*)$} $line -> rail value]} {
            set key "cap $rail"
        } elseif {[regexp {^(leakage_(?:idle|active))\s*=\s*(.*)$} $line -> name value]} {
            set key $name
        } else {
            continue
        }
        set value [string trim $value]
        if {![ulrec::measure::finite $value]} {
            error "char: ngspice gave '$value' for $key"
        }
        if {[dict exists $found $key]} {
            error "char: ngspice gave $key twice"
        }
        dict set found $key $value
    }

    set points [expr {[llength [get transitions]] * [llength [get loads]]}]
    set constraints [expr {[llength [get clock_transitions]] * [llength [get data_transitions]]}]
    set expected {leakage_idle leakage_active}
    for {set index 0} {$index < $points} {incr index} {
        foreach name {recover_delay recover_slew energy_changed energy_same energy_stored pwr_cap} {
            lappend expected "$name $index"
        }
        foreach pins [preconditions $stage $state] {
            foreach name {evaluate_delay evaluate_slew} {
                lappend expected "$name $pins $index"
            }
        }
    }
    foreach rail [dict get $stage rails] {
        lappend expected "cap $rail"
    }
    variable searches
    foreach pin [racing $stage $state] {
        foreach search $searches {
            for {set index 0} {$index < $constraints} {incr index} {
                lappend expected "[result_name {*}$search] $pin $index"
            }
        }
    }
    foreach key $expected {
        if {![dict exists $found $key]} {
            error "char: ngspice gave no $key"
        }
    }
    foreach key [dict keys $found] {
        if {$key ni $expected} {
            error "char: ngspice gave $key, which the deck of [dict get $stage name] in [label $stage $state] does not measure"
        }
    }
    for {set index 0} {$index < $points} {incr index} {
        if {[dict get $found "energy_stored $index"] ni {0 1}} {
            error "char: ngspice gave '[dict get $found "energy_stored $index"]' for energy_stored $index"
        }
    }
    return $found
}

# Rows of a table, one a value of index_1, from the results of a sweep of
# index_1 by index_2
proc ulrec::char::table {results name first second {scale 1}} {
    set rows {}
    set index 0
    foreach value1 $first {
        set row {}
        foreach value2 $second {
            lappend row [expr {[dict get $results "$name $index"] * $scale}]
            incr index
        }
        lappend rows $row
    }
    return $rows
}

# Greatest value at each point over the tables of several side states
proc ulrec::char::slowest {tables} {
    if {![llength $tables]} {
        error "char: no side state to pick from"
    }
    set result [lindex $tables 0]
    foreach table [lrange $tables 1 end] {
        if {[llength $table] != [llength $result]} {
            error "char: side states give tables of different sizes"
        }
        set rows {}
        foreach row $result other $table {
            if {[llength $row] != [llength $other]} {
                error "char: side states give tables of different sizes"
            }
            set merged {}
            foreach value $row value2 $other {
                lappend merged [expr {max($value, $value2)}]
            }
            lappend rows $merged
        }
        set result $rows
    }
    return $result
}

# Static cells at one corner: leakage with PWR idle low, and the charge that a
# ramp of PWR draws, for the pin capacitance.  Each cell has sources of its
# own, so that the currents part by cell.
proc ulrec::char::static_deck {cells corner netlists generator} {
    set vdd [dict get $corner vdd]
    set fast [get precondition_ramp]
    set text "* static cells at [dict get $corner name]: written by $generator\n"
    append text ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_[dict get $corner process]\n"
    append text ".temp [dict get $corner temp]\n"
    foreach netlist $netlists {
        append text ".include \"[file normalize $netlist]\"\n"
    }
    set index 0
    foreach cell $cells netlist $netlists {
        set nodes {}
        foreach port [ports $netlist $cell] {
            switch -- $port {
                VDD { lappend nodes vdd$index }
                VSS { lappend nodes 0 }
                PWR { lappend nodes pwr$index }
                default { lappend nodes out${index}_[node $port] }
            }
        }
        if {"pwr$index" ni $nodes || "vdd$index" ni $nodes} {
            error "char: $cell has no port PWR or VDD in $netlist"
        }
        append text "x$index [join $nodes] $cell\n"
        append text "vpwr$index pwr$index 0 pwl(0 0 [format %.6g $fast] 0 [format %.6g [expr {2 * $fast}]] $vdd 1 $vdd)\n"
        append text "vvdd$index vdd$index 0 $vdd\n"
        incr index
    }
    append text ".option [get options]\n.control\nop\n"
    for {set index 0} {$index < [llength $cells]} {incr index} {
        append text "let leakage = -$vdd*i(vvdd$index)\necho \"static_leakage $index = \$&leakage\"\n"
    }
    append text "destroy all\n"
    append text "tran [format %.4g [expr {$fast / [get steps_per_ramp]}]] [format %.6g [expr {4 * $fast}]]\n"
    for {set index 0} {$index < [llength $cells]} {incr index} {
        append text "meas tran charge integ i(vpwr$index) from=0 to=[format %.6g [expr {4 * $fast}]]\n"
        append text "let capacitance = abs(charge) / $vdd\necho \"static_cap $index = \$&capacitance\"\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

# Results of the static deck, by cell
proc ulrec::char::static_results {output cells} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(static_leakage|static_cap)\s+(\d+)\s*=\s*(.*)$} $line -> name index value]} {
            continue
        }
        set value [string trim $value]
        if {![ulrec::measure::finite $value]} {
            error "char: ngspice gave '$value' for $name $index"
        }
        dict set found "$name $index" $value
    }
    set results [dict create]
    set index 0
    foreach cell $cells {
        foreach name {static_leakage static_cap} key {leakage capacitance} {
            if {![dict exists $found "$name $index"]} {
                error "char: ngspice gave no $name for $cell"
            }
            dict set results $cell $key [dict get $found "$name $index"]
        }
        incr index
    }
    return $results
}

proc ulrec::char::number {value} {
    if {![string is double -strict $value]} {
        error "char: '$value' is not a number"
    }
    format %.6g $value
}

proc ulrec::char::index_text {values} {
    set items {}
    foreach value $values {
        lappend items [number $value]
    }
    return "\"[join $items {, }]\""
}

proc ulrec::char::table_text {group template rows indent} {
    set lines {}
    foreach row $rows {
        set items {}
        foreach value $row {
            lappend items [number $value]
        }
        lappend lines "$indent  \"[join $items {, }]\""
    }
    return "$indent$group ($template) {\n$indent  values ( \\\n[join $lines ", \\\n"] \\\n$indent  );\n$indent}\n"
}

proc ulrec::char::zeros {rows} {
    set result {}
    foreach row $rows {
        lappend result [lrepeat [llength $row] 0]
    }
    return $result
}

# Tables of one side state in ns and pJ: delays and transitions of the
# slowest precondition, and the energy of a cycle with random data, which
# change in half the cycles
proc ulrec::char::state_tables {stage state values} {
    set tables [dict create]
    foreach name {evaluate_delay evaluate_slew} {
        set candidates {}
        foreach pins [preconditions $stage $state] {
            lappend candidates [table $values "$name $pins" [get transitions] [get loads] 1e9]
        }
        dict set tables $name [slowest $candidates]
    }
    foreach name {recover_delay recover_slew} {
        dict set tables $name [table $values $name [get transitions] [get loads] 1e9]
    }
    foreach name {energy_changed energy_same} {
        dict set tables $name [table $values $name [get transitions] [get loads] 1e12]
    }
    dict set tables energy [average [list [dict get $tables energy_changed] [dict get $tables energy_same]]]
    return $tables
}

# Mean at each point over several tables
proc ulrec::char::average {tables} {
    if {![llength $tables]} {
        error "char: no table to average"
    }
    set rows {}
    foreach row [lindex $tables 0] {
        lappend rows [lrepeat [llength $row] 0.0]
    }
    foreach table $tables {
        if {[llength $table] != [llength $rows]} {
            error "char: side states give tables of different sizes"
        }
        set sums {}
        foreach row $rows other $table {
            if {[llength $row] != [llength $other]} {
                error "char: side states give tables of different sizes"
            }
            set sum {}
            foreach value $row value2 $other {
                lappend sum [expr {$value + $value2}]
            }
            lappend sums $sum
        }
        set rows $sums
    }
    set result {}
    foreach row $rows {
        set means {}
        foreach value $row {
            lappend means [expr {$value / double([llength $tables])}]
        }
        lappend result $means
    }
    return $result
}

# Side states in which an output follows PWR
proc ulrec::char::moving_states {stage output} {
    set found {}
    foreach state [states $stage] {
        if {[lindex [moving $stage $state] 0] eq $output} {
            lappend found $state
        }
    }
    if {![llength $found]} {
        error "char: [dict get $stage name] has no side state in which $output follows PWR"
    }
    return $found
}

# Tables of one output: the delays and transitions of the slowest side state
# in which it follows PWR, and the mean energy of those states
proc ulrec::char::output_tables {stage results output} {
    set picked [dict create]
    set energies {}
    foreach state [moving_states $stage $output] {
        set tables [state_tables $stage $state [dict get $results $state]]
        foreach name {evaluate_delay evaluate_slew recover_delay recover_slew} {
            dict lappend picked $name [dict get $tables $name]
        }
        lappend energies [dict get $tables energy]
    }
    foreach name {evaluate_delay evaluate_slew recover_delay recover_slew} {
        dict set picked $name [slowest [dict get $picked $name]]
    }
    dict set picked energy [average $energies]
    return $picked
}

# Side states behind one constraint table of a rail.  A rail rises into the
# states where it is high and out of those where it is low, so setup of a
# rising A is taken where A arrives at 1 and its hold where A leaves 0; A_N
# rises where A falls.  Only states in which the input races PWR count.
proc ulrec::char::constraint_states {stage rail kind sense} {
    set pin [regsub {_N$} $rail ""]
    if {$pin ni [dict get $stage inputs]} {
        error "char: [dict get $stage name] has no input rail $rail"
    }
    set high [expr {($sense eq "rise") != ($rail ne $pin)}]
    if {$kind eq "hold"} {
        set high [expr {!$high}]
    }
    set found {}
    foreach state [states $stage] {
        if {[dict get [bits $stage $state] $pin] == $high && [sensitive $stage $state $pin]} {
            lappend found $state
        }
    }
    if {![llength $found]} {
        error "char: [dict get $stage name] has no side state in which $rail races PWR"
    }
    return $found
}

# The latest constraint over those states and every history searched, in ns
proc ulrec::char::constraint_table {stage results rail kind sense} {
    variable searches
    set pin [regsub {_N$} $rail ""]
    set tables {}
    foreach state [constraint_states $stage $rail $kind $sense] {
        foreach search $searches {
            lassign $search searched history
            if {$searched ne $kind} { continue }
            lappend tables [table [dict get $results $state] "[result_name $kind $history] $pin" \
                [get clock_transitions] [get data_transitions] 1e9]
        }
    }
    slowest $tables
}

proc ulrec::char::mean {values} {
    if {![llength $values]} {
        error "char: mean of nothing"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Liberty group of one stage.  The storage is an ff clocked on the evaluating
# PWR edge, and the outputs are gated by PWR, so that signoff finds the race
# between the data and that edge.  An output that follows PWR in more than
# one side state has an arc for each, with the state as its condition, and a
# plain arc of the slowest.
proc ulrec::char::stage_cell {stage area results} {
    set name [dict get $stage name]
    set spec [family [dict get $stage family]]
    if {[dict get $spec idle] eq "low"} {
        set clock PWR; set gate "&"; set suffix rising
        set evaluate rise; set recover fall
    } else {
        set clock !PWR; set gate "|"; set suffix falling
        set evaluate fall; set recover rise
    }
    set states [states $stage]
    foreach state $states {
        if {![dict exists $results $state]} {
            error "char: $name has no results in side state [label $stage $state]"
        }
    }
    if {[dict size $results] != [llength $states]} {
        error "char: $name has results of [dict size $results] side states, not [llength $states]"
    }

    set text "  cell ($name) {\n    area : [number $area];\n"

    # leakage in each side state, PWR idle and active
    set leakages {}
    set groups ""
    foreach state $states {
        foreach tag {idle active} {
            set watts [dict get $results $state leakage_$tag]
            set level [expr {($tag eq "active") == ([dict get $spec idle] eq "low")}]
            set when "[when $stage $state] & [expr {$level ? "" : "!"}]PWR"
            lappend leakages [expr {$watts * 1e12}]
            append groups "    leakage_power () {\n      value : [number [expr {$watts * 1e12}]];\n      when : \"$when\";\n    }\n"
        }
    }
    append text "    cell_leakage_power : [number [mean $leakages]];\n$groups"
    append text "    ff (IQ, IQN) {\n      clocked_on : \"$clock\";\n      next_state : \"[dict get $stage next_state]\";\n    }\n"

    foreach rail [dict get $stage rails] {
        set charges {}
        foreach state $states {
            lappend charges [dict get $results $state "cap $rail"]
        }
        append text "    pin ($rail) {\n      direction : input;\n"
        append text "      capacitance : [number [expr {[mean $charges] * 1e12}]];\n"
        foreach kind {setup hold} {
            append text "      timing () {\n        related_pin : \"PWR\";\n        timing_type : ${kind}_$suffix;\n"
            foreach sense {rise fall} {
                append text [table_text ${sense}_constraint constraint \
                    [constraint_table $stage $results $rail $kind $sense] "        "]
            }
            append text "      }\n"
        }
        append text "    }\n"
    }

    set charges {}
    foreach state $states {
        lappend charges [dict get $results $state "pwr_cap 0"]
    }
    append text "    pin (PWR) {\n      direction : input;\n      clock : true;\n"
    append text "      capacitance : [number [expr {[mean $charges] * 1e12}]];\n"
    append text "      max_transition : [number [lindex [get transitions] end]];\n    }\n"

    foreach output {Y Y_N} state_name {IQ IQN} {
        set tables [output_tables $stage $results $output]
        append text "    pin ($output) {\n      direction : output;\n      function : \"($state_name $gate PWR)\";\n"
        append text "      max_capacitance : [number [lindex [get loads] end]];\n"
        set arcs {}
        set moving [moving_states $stage $output]
        if {[llength $moving] > 1} {
            foreach state $moving {
                lappend arcs [when $stage $state] [state_tables $stage $state [dict get $results $state]]
            }
        }
        lappend arcs "" $tables
        foreach {when arc} $arcs {
            append text "      timing () {\n        related_pin : \"PWR\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n"
            if {$when ne ""} {
                append text "        when : \"$when\";\n"
            }
            foreach edge [list $evaluate $recover] phase {evaluate recover} {
                append text [table_text cell_$edge delay [dict get $arc ${phase}_delay] "        "]
                append text [table_text ${edge}_transition delay [dict get $arc ${phase}_slew] "        "]
            }
            append text "      }\n"
        }
        append text "      internal_power () {\n        related_pin : \"PWR\";\n"
        append text [table_text ${evaluate}_power energy [dict get $tables energy] "        "]
        append text [table_text ${recover}_power energy [zeros [dict get $tables energy]] "        "]
        append text "      }\n    }\n"
    }
    append text "  }\n"
    return $text
}

# Liberty group of a static cell: a tie drives its constant, and the PWR line
# passes through every static cell
proc ulrec::char::static_cell {name area kind values {tie {}}} {
    set text "  cell ($name) {\n    area : [number $area];\n"
    append text "    cell_leakage_power : [number [expr {[dict get $values leakage] * 1e12}]];\n"
    switch -- $kind {
        fill { append text "    dont_touch : true;\n    dont_use : true;\n    is_filler_cell : true;\n" }
        tap { append text "    dont_touch : true;\n    dont_use : true;\n" }
        tie {
            lassign $tie pin value
            set driver [expr {$value ? "open_drain" : "open_source"}]
            append text "    pin ($pin) {\n      direction : output;\n      driver_type : $driver;\n      function : \"$value\";\n    }\n"
        }
        default { error "char: $name has unknown kind '$kind'" }
    }
    append text "    pin (PWR) {\n      direction : input;\n"
    append text "      capacitance : [number [expr {[dict get $values capacitance] * 1e12}]];\n    }\n  }\n"
    return $text
}

proc ulrec::char::library {name corner generator cells} {
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set low [expr {round([get slew_low] * 100)}]
    set high [expr {round([get slew_high] * 100)}]
    set middle [expr {round([get delay_threshold] * 100)}]
    set text "/* written by $generator from ngspice runs on the extracted netlists */\n"
    append text "library ($name) {\n"
    append text "  delay_model : table_lookup;\n  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n"
    append text "  leakage_power_unit : \"1pW\";\n  pulling_resistance_unit : \"1kohm\";\n"
    append text "  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
    foreach sense {rise fall} {
        append text "  input_threshold_pct_$sense : $middle;\n  output_threshold_pct_$sense : $middle;\n"
        append text "  slew_lower_threshold_pct_$sense : $low;\n  slew_upper_threshold_pct_$sense : $high;\n"
    }
    append text "  slew_derate_from_library : 1;\n"
    append text "  default_max_transition : [number [lindex [get transitions] end]];\n"
    append text "  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
    append text "  operating_conditions ($name) {\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  }\n"
    append text "  default_operating_conditions : $name;\n"
    append text "  lu_table_template (delay) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([index_text [get transitions]]);\n    index_2 ([index_text [get loads]]);\n  }\n"
    append text "  power_lut_template (energy) {\n    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;\n"
    append text "    index_1 ([index_text [get transitions]]);\n    index_2 ([index_text [get loads]]);\n  }\n"
    append text "  lu_table_template (constraint) {\n    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;\n"
    append text "    index_1 ([index_text [get clock_transitions]]);\n    index_2 ([index_text [get data_transitions]]);\n  }\n"
    foreach cell $cells {
        append text $cell
    }
    append text "}\n"
    return $text
}

# Liberty reader for the files written here: a tree of groups, each a dict
# of type, name, attributes (simple and complex, by name) and groups
proc ulrec::char::read_liberty {text} {
    set text [regsub -all {/\*.*?\*/} $text ""]
    set text [string map {"\\\n" " "} $text]
    set stack [list [dict create type root name "" attributes {} groups {}]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[regexp {^(\w+)\s*\(([^)]*)\)\s*\{$} $line -> type name]} {
            lappend stack [dict create type $type name [string trim $name { "}] attributes {} groups {}]
        } elseif {$line eq "\}"} {
            if {[llength $stack] < 2} {
                error "char: Liberty line $number closes a group that is not open"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
        } elseif {[regexp {^(\w+)\s*:\s*(.*?)\s*;$} $line -> key value]} {
            set parent [lindex $stack end]
            dict set parent attributes $key [string trim $value {"}]
            lset stack end $parent
        } elseif {[regexp {^(\w+)\s*\((.*)\)\s*;$} $line -> key value]} {
            set rows {}
            foreach {whole row} [regexp -all -inline {"([^"]*)"} $value] {
                set items {}
                foreach item [split $row ,] {
                    set item [string trim $item]
                    if {![string is double -strict $item]} {
                        error "char: Liberty line $number holds '$item', not a number"
                    }
                    lappend items $item
                }
                lappend rows $items
            }
            set parent [lindex $stack end]
            dict set parent attributes $key $rows
            lset stack end $parent
        } else {
            error "char: Liberty line $number is unreadable: $line"
        }
    }
    if {[llength $stack] != 1} {
        error "char: Liberty text ends inside a group"
    }
    set groups [dict get [lindex $stack 0] groups]
    if {[llength $groups] != 1 || [dict get [lindex $groups 0] type] ne "library"} {
        error "char: Liberty text holds no single library group"
    }
    return [lindex $groups 0]
}

# Child groups of a type, with a name where one is given
proc ulrec::char::groups {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc ulrec::char::group {group type {name ""}} {
    set found [groups $group $type $name]
    if {[llength $found] != 1} {
        error "char: [llength $found] groups $type $name in [dict get $group type] [dict get $group name]"
    }
    lindex $found 0
}

proc ulrec::char::attribute {group key} {
    if {![dict exists $group attributes $key]} {
        error "char: [dict get $group type] [dict get $group name] has no $key"
    }
    dict get $group attributes $key
}

# The timing group of a pin with a related pin, a timing type and a
# condition; an empty condition picks the plain group
proc ulrec::char::timing {library cell pin type {when ""}} {
    set pin_group [group [group $library cell $cell] pin $pin]
    set found {}
    foreach timing [groups $pin_group timing] {
        set condition [expr {[dict exists $timing attributes when] ? [dict get $timing attributes when] : ""}]
        if {[attribute $timing related_pin] eq "PWR" && [attribute $timing timing_type] eq $type && $condition eq $when} {
            lappend found $timing
        }
    }
    set what [expr {$when eq "" ? "plain" : "'$when'"}]
    if {![llength $found]} {
        error "char: $cell pin $pin has no $what $type timing against PWR"
    }
    if {[llength $found] > 1} {
        error "char: $cell pin $pin has [llength $found] $what $type timings against PWR"
    }
    lindex $found 0
}

# Conditions of the timing groups of a pin, the plain group as ""
proc ulrec::char::conditions {library cell pin type} {
    set pin_group [group [group $library cell $cell] pin $pin]
    set found {}
    foreach timing [groups $pin_group timing] {
        if {[attribute $timing related_pin] eq "PWR" && [attribute $timing timing_type] eq $type} {
            lappend found [expr {[dict exists $timing attributes when] ? [dict get $timing attributes when] : ""}]
        }
    }
    return $found
}

# One entry of a table by the row and column of its template's indices
proc ulrec::char::entry {timing table row column} {
    set rows [attribute [group $timing $table] values]
    if {$row >= [llength $rows] || $column >= [llength [lindex $rows $row]]} {
        error "char: $table has no entry $row $column"
    }
    lindex $rows $row $column
}

# One entry of a table at index values of its own template, so that a file
# of another grid is read at the right point
proc ulrec::char::entry_at {library timing table first second} {
    set template_name [dict get [group $timing $table] name]
    set templates [concat [groups $library lu_table_template $template_name] \
        [groups $library power_lut_template $template_name]]
    if {[llength $templates] != 1} {
        error "char: the Liberty has no single template $template_name"
    }
    set template [lindex $templates 0]
    set row [position $first [lindex [attribute $template index_1] 0] index_1]
    set column [position $second [lindex [attribute $template index_2] 0] index_2]
    entry $timing $table $row $column
}

proc ulrec::char::position {value grid name} {
    set index [lsearch -real $grid $value]
    if {$index < 0} {
        error "char: the $name $value of the specify point is not a grid value"
    }
    return $index
}

# Input rails of a stage in a Liberty file, in the file's order
proc ulrec::char::input_rails {library cell} {
    set rails {}
    foreach pin [groups [group $library cell $cell] pin] {
        if {[attribute $pin direction] eq "input" && [dict get $pin name] ne "PWR"} {
            lappend rails [dict get $pin name]
        }
    }
    if {![llength $rails]} {
        error "char: $cell has no input rail in the Liberty"
    }
    return $rails
}

# Specify block of a stage from the typical Liberty, at the grid point
# specify_point: delays of both outputs on both edges from the plain arcs,
# and setup and hold of every input rail for each data edge
proc ulrec::char::specify {library cell family} {
    set point [get specify_point]
    set transition [dict get $point transition]
    set load [dict get $point load]
    set clock [dict get $point clock]
    set data [dict get $point data]
    if {[dict get [family $family] edge] eq "rise"} {
        set edge posedge; set suffix rising
    } else {
        set edge negedge; set suffix falling
    }
    set text "\n  specify\n"
    foreach output {Y Y_N} {
        set timing [timing $library $cell $output combinational]
        set rise [entry_at $library $timing cell_rise $transition $load]
        set fall [entry_at $library $timing cell_fall $transition $load]
        append text "    (PWR => $output) = ([number $rise], [number $fall]);\n"
    }
    foreach pin [input_rails $library $cell] {
        set setup [timing $library $cell $pin setup_$suffix]
        set hold [timing $library $cell $pin hold_$suffix]
        foreach sense {rise fall} data_edge {posedge negedge} {
            set setup_value [entry_at $library $setup ${sense}_constraint $clock $data]
            set hold_value [entry_at $library $hold ${sense}_constraint $clock $data]
            append text "    \$setuphold($edge PWR, $data_edge $pin, [number $setup_value], [number $hold_value], notifier);\n"
        }
    }
    append text "  endspecify\n"
    return $text
}

# Offsets of the setup bench, in s from the mid point of the evaluating edge:
# the stated value, and the value short of it by short_share of itself or by
# short_floor steps of the search that found it, whichever is more
proc ulrec::char::bench_offsets {kind value clock data} {
    if {![string is double -strict $value]} {
        error "char: $kind value '$value' is not a number"
    }
    set step [search_step $clock $data]
    set short [expr {max([get short_share] * abs($value * 1e-9), [get short_floor] * $step)}]
    set seconds [expr {$value * 1e-9}]
    switch -- $kind {
        setup { return [list [expr {-$seconds}] [expr {-($seconds - $short)}]] }
        hold { return [list $seconds [expr {$seconds - $short}]] }
        default { error "char: unknown constraint '$kind'" }
    }
}

# Trials of the setup bench for one stage: each stated setup and hold of
# every input rail, at the stated offset and short of it, in every side
# state and history behind its table.  A rail and its complement share their
# trials.  Returns the trials, each {tag kind pin state clock data offset
# history}, and the items, each {rail kind sense value short stated_tags
# short_tags}.
proc ulrec::char::bench_plan {stage library clock data} {
    variable searches
    set name [dict get $stage name]
    set suffix [expr {[dict get [family [dict get $stage family]] edge] eq "rise" ? "rising" : "falling"}]
    set trials [dict create]
    set items {}
    foreach rail [dict get $stage rails] {
        set pin [regsub {_N$} $rail ""]
        foreach kind {setup hold} {
            set timing [timing $library $name $rail ${kind}_$suffix]
            foreach sense {rise fall} {
                set value [entry_at $library $timing ${sense}_constraint $clock $data]
                lassign [bench_offsets $kind $value $clock $data] stated short
                set tags {{} {}}
                foreach state [constraint_states $stage $rail $kind $sense] {
                    foreach search $searches {
                        lassign $search searched history
                        if {$searched ne $kind} { continue }
                        foreach offset [list $stated $short] position {0 1} {
                            set tag [format "%s_%s_%s_%s" $pin [result_name $kind $history] [label $stage $state] \
                                [expr {$position ? "short" : "stated"}]]
                            append tag _[string map {- m . p} [format %.4g [expr {$offset * 1e12}]]]
                            dict set trials $tag [list $tag $kind $pin $state $clock $data $offset $history]
                            lset tags $position end+1 $tag
                        }
                    }
                }
                set short_ns [expr {$kind eq "setup" ? -$short * 1e9 : $short * 1e9}]
                lappend items [list $rail $kind $sense $value $short_ns {*}$tags]
            }
        }
    }
    return [list [dict values $trials] $items]
}

# Verdicts of the setup bench: a stated value must store in every side state
# and history behind it, and the short one must fail in at least one
proc ulrec::char::bench_verdicts {items results} {
    set verdicts {}
    foreach item $items {
        lassign $item rail kind sense value short stated_tags short_tags
        set stores 1
        foreach tag $stated_tags {
            if {![dict exists $results $tag]} {
                error "char: no bench result $tag"
            }
            if {![dict get $results $tag]} { set stores 0 }
        }
        set fails 0
        foreach tag $short_tags {
            if {![dict exists $results $tag]} {
                error "char: no bench result $tag"
            }
            if {![dict get $results $tag]} { set fails 1 }
        }
        lappend verdicts [list $rail $kind $sense $value $short $stores $fails]
    }
    return $verdicts
}

# Deck of the setup bench for one stage at one corner: each trial is a tag,
# a constraint, the input that moves, the side state that the edge must
# store, the two transitions, the offset of the data and the history
proc ulrec::char::bench_deck {stage corner netlist trials generator} {
    set vdd [dict get $corner vdd]
    set cell [dict get $stage name]
    set text [header $stage $corner $netlist [ports $netlist $cell] $generator [lindex [states $stage] 0]]
    append text ".control\n"
    foreach trial $trials {
        lassign $trial tag kind pin state clock data offset history
        lassign [constraint_trial $kind $stage $vdd $state $pin $clock $data $history] settings body
        append text "* $tag\n$settings" "set x = [format %.9g $offset]\n$body"
        append text "echo \"bench $tag = \$passed\"\n"
    }
    append text "quit\n.endc\n.end\n"
    return $text
}

proc ulrec::char::bench_results {output tags} {
    set found [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*bench\s+(\S+)\s*=\s*(.*)$} $line -> tag value]} {
            set value [string trim $value]
            if {$value ni {0 1}} {
                error "char: ngspice gave '$value' for bench $tag"
            }
            dict set found $tag $value
        }
    }
    foreach tag $tags {
        if {![dict exists $found $tag]} {
            error "char: ngspice gave no bench $tag"
        }
    }
    return $found
}

# one thread a run, and the kit's compiled models by absolute path
proc ulrec::char::spiceinit {folder} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi '[file join $osdi $model.osdi]'"
    }
    close $out
}

# Runs deck.sp in each folder, jobs at a time, into run.log there.  Returns
# the failures, one line each.
proc ulrec::char::run_pool {folders jobs} {
    set commands {}
    foreach folder $folders {
        lappend commands $folder [list sh -c "cd '$folder' && OMP_NUM_THREADS=1 exec ngspice -b deck.sp >run.log 2>&1"]
    }
    run_commands $commands $jobs
}

# Runs each command of a flat list of name and command, jobs at a time.
# Returns the failures, one line each.
proc ulrec::char::run_commands {commands jobs} {
    variable pool
    set pool [dict create waiting $commands running 0 failed {} done 0 jobs $jobs]
    launch
    if {[dict get $pool running]} {
        vwait ulrec::char::pool
        while {![dict get $pool done]} {
            vwait ulrec::char::pool
        }
    }
    return [dict get $pool failed]
}

proc ulrec::char::launch {} {
    variable pool
    while {[dict get $pool running] < [dict get $pool jobs] && [llength [dict get $pool waiting]]} {
        set rest [lassign [dict get $pool waiting] name command]
        dict set pool waiting $rest
        set channel [open "|$command" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ulrec::char::finish $channel $name [clock milliseconds]]
        dict incr pool running
    }
    if {![dict get $pool running]} {
        dict set pool done 1
    }
}

proc ulrec::char::finish {channel name began} {
    variable pool
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        dict lappend pool failed "$name: failed: $message"
    }
    puts [format "run %-50s %6.1f s" $name [expr {([clock milliseconds] - $began) / 1000.0}]]
    flush stdout
    dict incr pool running -1
    launch
}

proc ulrec::char::log_text {folder} {
    set path [file join $folder run.log]
    if {![file exists $path]} {
        error "$folder has no run.log"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}
