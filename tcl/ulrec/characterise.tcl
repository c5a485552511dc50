# Characterisation of the adiabatic stages: ngspice decks on the extracted
# netlists, their results, and the Liberty tables built from them.  One deck
# runs one cell at one corner in one side state and sweeps its whole grid with
# alter.  Times are in s and capacitances in F inside the decks; Liberty takes
# ns, pF and pJ.

# Transitions are 20 to 80 % of a straight ramp, so a ramp lasts a transition
# over slew_share.  A constraint search starts from a window of the two ramps
# plus search_margin on either side of the clock's mid point and halves it
# search_steps times.  Precondition pulses run with fast ramps of
# precondition_ramp and plateaus of precondition_plateau.
namespace eval ulrec::char {
    variable values [dict create \
        transitions       {0.1 1.5 15 60 250} \
        loads             {0.001 0.008 0.015 0.04} \
        data_transitions  {0.1 1.5 250} \
        clock_transitions {0.1 1.5 250} \
        specify_point     {transition 1.5 load 0.008 clock 1.5 data 1.5} \
        delay_threshold   0.5 \
        slew_low          0.2 \
        slew_high         0.8 \
        slew_share        0.6 \
        stored_share      0.1 \
        glitch_share      0.5 \
        setup_glitch_share 0.45 \
        precondition_ramp    100e-12 \
        precondition_plateau 1e-9 \
        plateau_least        3e-9 \
        quarter_least        1e-9 \
        settle               1e-9 \
        search_margin        200e-12 \
        search_steps         12 \
        bench_point          {clock 1.5 data 1.5} \
        short_share          0.3 \
        short_floor          4 \
        steps_per_ramp       10 \
        options {noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15} \
    ]

    # edge: the PWR edge on which a stage evaluates; moves: the level of A_N
    # at which Y follows PWR
    variable families [dict create \
        pfal  {idle low edge rise moves 1} \
        mpfal {idle low edge rise moves 1} \
        ipfal {idle high edge fall moves 0} \
    ]

    # side states of an inverter: the levels of A and A_N
    variable states {{0 1} {1 0}}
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

# Timeline of one grid point of the delay sweep: a fast pulse in the other
# state, the data moved while PWR idles, then one measured cycle whose
# quarters each last a ramp (at least plateau_least)
proc ulrec::char::delay_timeline {transition} {
    set fast [get precondition_ramp]
    set plateau [get precondition_plateau]
    set ramp [ramp $transition]
    set quarter [expr {max($ramp, [get plateau_least])}]
    set pulse 0.2e-9
    set data [expr {$pulse + 2 * $fast + $plateau + 0.3e-9}]
    set evaluate [expr {$data + $fast + 0.5e-9}]
    set recover [expr {$evaluate + $ramp + $quarter}]
    set stop [expr {$recover + $ramp + $quarter}]
    dict create fast $fast plateau $plateau ramp $ramp quarter $quarter pulse $pulse \
        data $data evaluate $evaluate recover $recover stop $stop
}

# Levels of PWR in a family: idle and active
proc ulrec::char::pwr_levels {family vdd} {
    if {[dict get [family $family] idle] eq "low"} {
        return [list 0 $vdd]
    }
    return [list $vdd 0]
}

# The output that follows PWR in a side state, and the other one
proc ulrec::char::moving {family state} {
    lassign $state a a_n
    if {$a_n == [dict get [family $family] moves]} {
        return {Y Y_N}
    }
    return {Y_N Y}
}

proc ulrec::char::node {port} {
    string tolower $port
}

proc ulrec::char::header {cell family corner netlist ports generator state} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set text "* $cell at [dict get $corner name], A=[lindex $state 0] A_N=[lindex $state 1]: written by $generator\n"
    append text ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_$process\n"
    append text ".temp [dict get $corner temp]\n"
    append text ".include \"[file normalize $netlist]\"\n"
    set nodes {}
    foreach port $ports {
        lappend nodes [node $port]
    }
    append text "xdut [join $nodes] $cell\n"
    append text "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append text "va a 0 pwl(0 0 1 0)\nva_n a_n 0 pwl(0 0 1 0)\nvpwr pwr 0 pwl(0 0 1 0)\n"
    append text "cy y 0 1f\ncy_n y_n 0 1f\n"

    # loads of the energy points, coupled to the PWR of the next phase as a
    # next stage's input is
    append text "cx y pnext 0\ncx_n y_n pnext 0\nvnext pnext 0 pwl(0 0 1 0)\n"

    # the stored state for the op of the active side state, where a
    # latch that fights its evaluation device is a solution too
    lassign [moving $family $state] out other
    lassign [pwr_levels $family $vdd] idle active
    append text ".nodeset v([node $out])=$active v([node $other])=$idle\n"
    append text ".option [get options]\n"
    return $text
}

proc ulrec::char::alter {source points} {
    return "alter @$source\[pwl\] = \[ [join $points] \]\n"
}

# Power into the cell through each of its terminals: the sources, and with
# loads the capacitors on the outputs, which carry no current in an op
proc ulrec::char::power_vector {name {loads 1}} {
    set text "let $name = -v(pwr)*i(vpwr) - v(vdd)*i(vvdd) - v(a)*i(va) - v(a_n)*i(va_n)"
    if {$loads} {
        append text " - v(y)*(@cy\[i\] + @cx\[i\]) - v(y_n)*(@cy_n\[i\] + @cx_n\[i\])"
    }
    return "$text\n"
}

# One grid point of the delay sweep: delays and transitions of the moving
# output on both PWR edges with the data held, as signoff drives them, and
# the charges drawn by A and by PWR on the fast edges
proc ulrec::char::delay_point {family vdd state index transition load} {
    set t [delay_timeline $transition]
    dict with t {}
    lassign [pwr_levels $family $vdd] idle active
    lassign $state a a_n
    set other [list [expr {!$a}] [expr {!$a_n}]]
    set out [node [lindex [moving $family $state] 0]]

    set text "* point $index: transition $transition ns, load $load pF\n"
    append text [alter va [pwl [level [lindex $other 0] $vdd] [list [list $data $fast [level $a $vdd]]]]]
    append text [alter va_n [pwl [level [lindex $other 1] $vdd] [list [list $data $fast [level $a_n $vdd]]]]]
    append text [alter vpwr [pwl $idle [list \
        [list $pulse $fast $active] \
        [list [expr {$pulse + $fast + $plateau}] $fast $idle] \
        [list $evaluate $ramp $active] \
        [list $recover $ramp $idle]]]]
    append text "alter cy = [expr {$load * 1e-12}]\nalter cy_n = [expr {$load * 1e-12}]\nalter cx = 0\nalter cx_n = 0\n"
    set step [expr {min($ramp, $fast) / [get steps_per_ramp]}]
    set largest [expr {$ramp / [get steps_per_ramp]}]
    append text "tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $largest]\n"

    # evaluate and recover edges: the moving output crosses each threshold
    # in the sense of PWR
    if {$active > $idle} { set senses {rise fall} } else { set senses {fall rise} }
    set names {}
    foreach edge {evaluate recover} sense $senses {
        set start [dict get $t $edge]
        set middle [expr {$start + $ramp * [get delay_threshold]}]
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
        lappend names ${edge}_delay ${edge}_slew
    }

    foreach source {va va_n} name {input_cap input_n_cap} {
        append text "meas tran charge_$source integ i($source) from=[format %.6g [expr {$data - 0.1e-9}]] to=[format %.6g [expr {$evaluate - 0.05e-9}]]\n"
        append text "let $name = abs(charge_$source) / $vdd\n"
    }
    append text "meas tran charge_pwr integ i(vpwr) from=[format %.6g [expr {$pulse - 0.05e-9}]] to=[format %.6g [expr {$pulse + $fast + $plateau}]]\n"
    append text "let pwr_cap = abs(charge_pwr) / $vdd\n"
    lappend names input_cap input_n_cap pwr_cap
    foreach name $names {
        append text "echo \"$name $index = \$&$name\"\n"
    }
    if {$index == 0} {
        append text "set pin_cap = \"\$&input_cap\"\n"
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
# input takes (pin_cap, read at point 0 of the deck) couples to the PWR of
# the next phase, which ramps a quarter later and pulls the output that did
# not recover down, as a next stage does; the rest is wire to VSS.
# energy_stored tells whether the stage held its data in both measured
# cycles, which tests/liberty.test reads.
proc ulrec::char::energy_point {family vdd state index transition load} {
    set ramp [ramp $transition]
    set quarter [expr {max($ramp, [get quarter_least])}]
    lassign [pwr_levels $family $vdd] idle active
    lassign $state a a_n
    set other [list [expr {!$a}] [expr {!$a_n}]]
    lassign [moving $family $state] out standing
    set out [node $out]
    set standing [node $standing]
    set begin 0.2e-9

    set pwr {}
    set inputs {{} {}}
    set windows {}
    set holds {}
    foreach cycle {0 1 2} bits [list $other $state $state] {
        set evaluate [expr {$begin + $quarter + 4 * $quarter * $cycle}]
        lappend pwr [list $evaluate $ramp $active] [list [expr {$evaluate + 2 * $quarter}] $ramp $idle]
        foreach position {0 1} {
            if {[level [lindex $bits $position] $vdd] != $idle} {
                lset inputs $position end+1 [list [expr {$evaluate - $quarter}] $ramp $active]
                lset inputs $position end+1 [list [expr {$evaluate + $quarter}] $ramp $idle]
            }
        }
        lappend windows [expr {$evaluate - $quarter}] [expr {$evaluate + 3 * $quarter}]
        lappend holds [expr {$evaluate + 1.5 * $quarter}]
    }
    set stop [lindex $windows end]
    set farad [expr {$load * 1e-12}]

    set text "* energy point $index: transition $transition ns, load $load pF\n"
    append text [alter va [pwl $idle [lindex $inputs 0]]]
    append text [alter va_n [pwl $idle [lindex $inputs 1]]]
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
    append text [power_vector power]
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

# One trial of a constraint: the PWR and load settings, then the text of a
# run whose data move at offset $x (a shell variable, in s) from the mid point
# of the evaluating edge and which sets the variable passed.  The data start
# in the other state for the precondition pulse.  Returns the settings, the
# trial and the half width of the search window.
proc ulrec::char::constraint_trial {kind family vdd state clock data} {
    set fast [get precondition_ramp]
    set plateau [get precondition_plateau]
    set clock_ramp [ramp $clock]
    set data_ramp [ramp $data]
    set window [expr {$clock_ramp + $data_ramp + [get search_margin]}]
    lassign [pwr_levels $family $vdd] idle active
    lassign $state a a_n
    set other [list [expr {!$a}] [expr {!$a_n}]]
    lassign [moving $family $state] out standing
    set out [node $out]
    set standing [node $standing]

    set pulse 0.2e-9
    set first [expr {$pulse + 2 * $fast + $plateau + 0.3e-9}]
    set middle [expr {$first + $fast + 0.3e-9 + $window + $data_ramp / 2 + $clock_ramp / 2}]
    set edge [expr {$middle - $clock_ramp / 2}]
    set stop [expr {$middle + $window + $data_ramp / 2 + $clock_ramp / 2 + [get settle]}]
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
    if {$active > $idle} {
        set pass "gt [format %.6g [expr {$vdd * (1 - [get stored_share])}]]"
    } else {
        set pass "lt [format %.6g [expr {$vdd * [get stored_share]}]]"
    }

    set text [alter vpwr [pwl $idle [list \
        [list $pulse $fast $active] \
        [list [expr {$pulse + $fast + $plateau}] $fast $idle] \
        [list [expr {$middle - $clock_ramp / 2}] $clock_ramp $active]]]]
    set load [expr {[lindex [get loads] 0] * 1e-12}]
    append text "alter cy = $load\nalter cy_n = $load\nalter cx = 0\nalter cx_n = 0\n"

    # destroy leaves shell variables alone, so the search keeps its bounds there
    set trial "let start = [format %.9g [expr {$middle - $data_ramp / 2}]] + \$x\n"
    append trial "let finish = start + [format %.6g $data_ramp]\n"
    foreach source {va va_n} position {0 1} {
        set l0 [level [lindex $other $position] $vdd]
        set l1 [level [lindex $before $position] $vdd]
        set l2 [level [lindex $after $position] $vdd]
        append trial "alter @$source\[pwl\] = \[ 0 $l0 [format %.6g $first] $l0 [format %.6g [expr {$first + $fast}]] $l1 \$&start $l1 \$&finish $l2 1 $l2 \]\n"
    }
    append trial "tran [format %.4g $step] [format %.6g $stop] 0 [format %.4g $largest]\n"
    append trial "let final = v($out)\[length(v($out)) - 1\]\n"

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

# Constraint search at one pair of transitions.  setup: the data arrive in
# the side state at offset x from the mid point of the evaluating edge, and
# the moving output must end within stored_share of its active level;
# passing x are the early ones.  hold: the data leave the side state at x,
# and the moving output must keep that level; passing x are the late ones.
proc ulrec::char::constraint_point {kind family vdd state index clock data} {
    lassign [constraint_trial $kind $family $vdd $state $clock $data] text trial window
    set text "* $kind point $index: clock $clock ns, data $data ns\n$text"

    # setup passes early and fails late, hold the other way round
    if {$kind eq "setup"} {
        set early 1
    } else {
        set early 0
    }
    append text "set low = [format %.6g [expr {-$window}]]\nset high = [format %.6g $window]\n"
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
    append text "  echo \"$kind $index = \$&result\"\n"
    append text "else\n  echo \"$kind $index = unbounded\"\nend\n"
    return $text
}

# Leakage with the data of the side state, PWR idle and PWR active
proc ulrec::char::leakage_points {family vdd state} {
    lassign [pwr_levels $family $vdd] idle active
    lassign $state a a_n
    set text ""
    foreach tag {idle active} level [list $idle $active] {
        append text [alter va [list 0 [level $a $vdd] 1 [level $a $vdd]]]
        append text [alter va_n [list 0 [level $a_n $vdd] 1 [level $a_n $vdd]]]
        append text [alter vpwr [list 0 $level 1 $level]]
        append text "op\n"
        append text [power_vector leakage 0]
        append text "echo \"leakage_$tag = \$&leakage\"\n"
        append text "destroy all\n"
    }
    return $text
}

# The whole deck of one cell, corner and side state
proc ulrec::char::deck {cell family corner netlist state generator} {
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    foreach port {A A_N PWR Y Y_N VDD VSS} {
        if {$port ni $ports} {
            error "char: $cell has no port $port in $netlist"
        }
    }
    set text [header $cell $family $corner $netlist $ports $generator $state]
    append text ".control\nsave all @cy\[i\] @cy_n\[i\] @cx\[i\] @cx_n\[i\]\n"
    set index 0
    foreach transition [get transitions] {
        foreach load [get loads] {
            append text [delay_point $family $vdd $state $index $transition $load]
            append text [energy_point $family $vdd $state $index $transition $load]
            incr index
        }
    }
    foreach kind {setup hold} {
        set index 0
        foreach clock [get clock_transitions] {
            foreach data [get data_transitions] {
                append text [constraint_point $kind $family $vdd $state $index $clock $data]
                incr index
            }
        }
    }
    append text [leakage_points $family $vdd $state]
    append text "quit\n.endc\n.end\n"
    return $text
}

# Results of a deck's run: every "name index = number" line and
# "leakage_tag = number" line.  A line that starts like a result and holds
# no finite number fails, as does any name that the deck should print and
# did not.
proc ulrec::char::results {output} {
    set found [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^((?:evaluate|recover)_(?:delay|slew)|energy_changed|energy_same|energy_stored|input_cap|input_n_cap|pwr_cap|setup|hold)\s+(\d+)\s*=\s*(.*)$} $line -> name index value]} {
            set key "$name $index"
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
        foreach name {evaluate_delay evaluate_slew recover_delay recover_slew energy_changed energy_same energy_stored input_cap input_n_cap pwr_cap} {
            lappend expected "$name $index"
        }
    }
    for {set index 0} {$index < $constraints} {incr index} {
        lappend expected "setup $index" "hold $index"
    }
    foreach key $expected {
        if {![dict exists $found $key]} {
            error "char: ngspice gave no $key"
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

# Tables of one output of a stage: the slowest side state in which it
# follows PWR, in ns and pJ
proc ulrec::char::output_tables {family results output} {
    set picked [dict create]
    foreach name {evaluate_delay evaluate_slew recover_delay recover_slew energy_changed energy_same} {
        set scale [expr {[string match energy* $name] ? 1e12 : 1e9}]
        set tables {}
        dict for {state values} $results {
            if {[lindex [moving $family $state] 0] eq $output} {
                lappend tables [table $values $name [get transitions] [get loads] $scale]
            }
        }
        dict set picked $name [slowest $tables]
    }

    # random data change in half the cycles
    set rows {}
    foreach changed [dict get $picked energy_changed] same [dict get $picked energy_same] {
        set row {}
        foreach first $changed second $same {
            lappend row [expr {($first + $second) / 2.0}]
        }
        lappend rows $row
    }
    dict set picked energy $rows
    return $picked
}

proc ulrec::char::constraint_table {results state kind} {
    table [dict get $results $state] $kind [get clock_transitions] [get data_transitions] 1e9
}

proc ulrec::char::mean {values} {
    if {![llength $values]} {
        error "char: mean of nothing"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Liberty group of one stage.  The storage is an ff clocked on the evaluating
# PWR edge, and the outputs are gated by PWR, so that signoff finds the race
# between the data and that edge.
proc ulrec::char::stage_cell {name family area results} {
    set spec [family $family]
    if {[dict get $spec idle] eq "low"} {
        set clock PWR; set gate "&"; set suffix rising
        set evaluate rise; set recover fall
    } else {
        set clock !PWR; set gate "|"; set suffix falling
        set evaluate fall; set recover rise
    }
    set vdd_states [dict keys $results]
    if {[llength $vdd_states] != 2} {
        error "char: $name needs two side states, has [llength $vdd_states]"
    }

    set text "  cell ($name) {\n    area : [number $area];\n"

    # leakage in each side state, PWR idle and active
    set leakages {}
    set groups ""
    dict for {state values} $results {
        lassign $state a a_n
        foreach tag {idle active} {
            set watts [dict get $values leakage_$tag]
            set level [expr {($tag eq "active") == ([dict get $spec idle] eq "low")}]
            set when [format "%sA & %sA_N & %sPWR" [expr {$a ? "" : "!"}] [expr {$a_n ? "" : "!"}] [expr {$level ? "" : "!"}]]
            lappend leakages [expr {$watts * 1e12}]
            append groups "    leakage_power () {\n      value : [number [expr {$watts * 1e12}]];\n      when : \"$when\";\n    }\n"
        }
    }
    append text "    cell_leakage_power : [number [mean $leakages]];\n$groups"
    append text "    ff (IQ, IQN) {\n      clocked_on : \"$clock\";\n      next_state : \"A_N\";\n    }\n"

    # A rises into the state {1 0} and falls into {0 1}; A_N the other way
    set into [dict create A [dict create rise {1 0} fall {0 1}] A_N [dict create rise {0 1} fall {1 0}]]
    set points [llength [get loads]]
    foreach pin {A A_N} key {input_cap input_n_cap} {
        set charges {}
        foreach state $vdd_states {
            for {set index 0} {$index < $points} {incr index} {
                lappend charges [dict get $results $state "$key $index"]
            }
        }
        append text "    pin ($pin) {\n      direction : input;\n"
        append text "      capacitance : [number [expr {[mean $charges] * 1e12}]];\n"
        foreach kind {setup hold} {
            append text "      timing () {\n        related_pin : \"PWR\";\n        timing_type : ${kind}_$suffix;\n"
            foreach sense {rise fall} {
                set arrive [dict get $into $pin $sense]
                if {$kind eq "setup"} {
                    set state $arrive
                } else {
                    set state [list [expr {![lindex $arrive 0]}] [expr {![lindex $arrive 1]}]]
                }
                append text [table_text ${sense}_constraint constraint [constraint_table $results $state $kind] "        "]
            }
            append text "      }\n"
        }
        append text "    }\n"
    }

    set charges {}
    foreach state $vdd_states {
        lappend charges [dict get $results $state "pwr_cap 0"]
    }
    append text "    pin (PWR) {\n      direction : input;\n      clock : true;\n"
    append text "      capacitance : [number [expr {[mean $charges] * 1e12}]];\n"
    append text "      max_transition : [number [lindex [get transitions] end]];\n    }\n"

    foreach output {Y Y_N} state_name {IQ IQN} {
        set tables [output_tables $family $results $output]
        append text "    pin ($output) {\n      direction : output;\n      function : \"($state_name $gate PWR)\";\n"
        append text "      max_capacitance : [number [lindex [get loads] end]];\n"
        append text "      timing () {\n        related_pin : \"PWR\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n"
        foreach edge [list $evaluate $recover] phase {evaluate recover} {
            append text [table_text cell_$edge delay [dict get $tables ${phase}_delay] "        "]
            append text [table_text ${edge}_transition delay [dict get $tables ${phase}_slew] "        "]
        }
        append text "      }\n"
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

# The timing group of a pin with a related pin and a timing type
proc ulrec::char::timing {library cell pin type} {
    set pin_group [group [group $library cell $cell] pin $pin]
    foreach timing [groups $pin_group timing] {
        if {[attribute $timing related_pin] eq "PWR" && [attribute $timing timing_type] eq $type} {
            return $timing
        }
    }
    error "char: $cell pin $pin has no $type timing against PWR"
}

# One entry of a table by the row and column of its template's indices
proc ulrec::char::entry {timing table row column} {
    set rows [attribute [group $timing $table] values]
    if {$row >= [llength $rows] || $column >= [llength [lindex $rows $row]]} {
        error "char: $table has no entry $row $column"
    }
    lindex $rows $row $column
}

proc ulrec::char::position {value grid name} {
    set index [lsearch -real $grid $value]
    if {$index < 0} {
        error "char: the $name $value of the specify point is not a grid value"
    }
    return $index
}

# Specify block of a stage from the typical Liberty, at the grid point
# specify_point: delays of both outputs on both edges, and setup and hold of
# both data pins for each data edge
proc ulrec::char::specify {library cell family} {
    set point [get specify_point]
    set row [position [dict get $point transition] [get transitions] transition]
    set column [position [dict get $point load] [get loads] load]
    set clock_row [position [dict get $point clock] [get clock_transitions] clock]
    set data_column [position [dict get $point data] [get data_transitions] data]
    if {[dict get [family $family] edge] eq "rise"} {
        set edge posedge; set suffix rising
    } else {
        set edge negedge; set suffix falling
    }
    set text "\n  specify\n"
    foreach output {Y Y_N} {
        set timing [timing $library $cell $output combinational]
        set rise [entry $timing cell_rise $row $column]
        set fall [entry $timing cell_fall $row $column]
        append text "    (PWR => $output) = ([number $rise], [number $fall]);\n"
    }
    foreach pin {A A_N} {
        set setup [timing $library $cell $pin setup_$suffix]
        set hold [timing $library $cell $pin hold_$suffix]
        foreach sense {rise fall} data_edge {posedge negedge} {
            set setup_value [entry $setup ${sense}_constraint $clock_row $data_column]
            set hold_value [entry $hold ${sense}_constraint $clock_row $data_column]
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
    set window [expr {[ramp $clock] + [ramp $data] + [get search_margin]}]
    set step [expr {2 * $window / 2 ** [get search_steps]}]
    set short [expr {max([get short_share] * abs($value * 1e-9), [get short_floor] * $step)}]
    set seconds [expr {$value * 1e-9}]
    switch -- $kind {
        setup { return [list [expr {-$seconds}] [expr {-($seconds - $short)}]] }
        hold { return [list $seconds [expr {$seconds - $short}]] }
        default { error "char: unknown constraint '$kind'" }
    }
}

# Deck of the setup bench for one cell at one corner: each trial is a tag, a
# constraint, the side state that the edge must store, the two transitions
# and the offset of the data
proc ulrec::char::bench_deck {cell family corner netlist trials generator} {
    set vdd [dict get $corner vdd]
    set text [header $cell $family $corner $netlist [ports $netlist $cell] $generator {0 1}]
    append text ".control\n"
    foreach trial $trials {
        lassign $trial tag kind state clock data offset
        lassign [constraint_trial $kind $family $vdd $state $clock $data] settings body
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
