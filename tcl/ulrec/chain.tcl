# Five-stage chain bench: the pseudo-random stimulus, the holds it predicts and
# the ngspice decks.  Stage k of the chain runs on power-clock phase k mod 4,
# and the stimulus into stage 1 is phase 0, so stage k holds bit n from
# n*T + (k+1)*T/4 to n*T + (k+2)*T/4.  Stage 3 is the cell under test.

# The estimate's sweeps force the ramp current of estimate_unit times 2^k for
# k from 0 to estimate_k_max, over estimate_steps levels of PWR; its
# thresholds take estimate_threshold_current a square.
namespace eval ulrec::chain {
    variable values [dict create \
        polynomial      {7 6} \
        seed            0x5b \
        settle          2 \
        judged          32 \
        pair_order      2 \
        steps           200 \
        stages          5 \
        measured        3 \
        window_start    0.1 \
        min_transitions 4 \
        balance         1e-6 \
        data            chain.dat \
        wire            2e-15 \
        coupling        1e-15 \
        static_ramp     50e-12 \
        estimate_unit              1e-15 \
        estimate_steps             40 \
        estimate_k_max             7 \
        estimate_threshold_current 100e-9 \
        estimate_leakage           estimate_leakage.dat \
        estimate_charge            estimate_charge.dat \
        estimate_recover           estimate_recover.dat \
    ]

    # RC of the energy calibration bench: T/4 is 100 times RC at 100 MHz.
    # The path the estimate reads there is a resistor with a capacitor on its
    # output and one on its input.
    variable calibration [dict create resistance 5e3 capacitance 5e-15 data energy_cal.dat \
        path_cell ulrec_cal_path path_output 5e-15 path_input 1e-15]

    # idle: the PWR level between recovery and evaluation, which is also the
    # level of the outputs' reference rail (VSS or VDD)
    variable families [dict create \
        pfal  {cell ulrec_pfal_inv_1  idle low} \
        ipfal {cell ulrec_ipfal_inv_1 idle high} \
        mpfal {cell ulrec_mpfal_inv_1 idle low} \
    ]
}

proc ulrec::chain::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "chain: no value for '$key'"
    }
    return [dict get $values $key]
}

proc ulrec::chain::family {name} {
    variable families
    if {![dict exists $families $name]} {
        error "chain: unknown family '$name'"
    }
    return [dict get $families $name]
}

proc ulrec::chain::family_names {} {
    variable families
    return [dict keys $families]
}

# Fibonacci LFSR: taps are the exponents of the feedback polynomial, and each
# new bit is the XOR of the state bits at those taps
proc ulrec::chain::sequence {count {taps ""} {seed ""}} {
    if {$taps eq ""} { set taps [get polynomial] }
    if {$seed eq ""} { set seed [get seed] }
    set order [lindex [lsort -integer -decreasing $taps] 0]
    set mask [expr {(1 << $order) - 1}]
    set state [expr {$seed & $mask}]
    if {$state == 0} {
        error "chain: seed $seed leaves the LFSR stuck at zero"
    }
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit 0
        foreach tap $taps {
            set bit [expr {$bit ^ (($state >> ($tap - 1)) & 1)}]
        }
        set state [expr {(($state << 1) | $bit) & $mask}]
        lappend bits $bit
    }
    return $bits
}

proc ulrec::chain::bits {} {
    sequence [expr {[get settle] + [get judged]}]
}

# Voltage level of output Y of stage k for each bit.  Rail A of stage 1 carries
# the bit as a voltage level (1 high) and every stage inverts.
proc ulrec::chain::expected {bits stage} {
    set values {}
    foreach bit $bits {
        lappend values [expr {$bit ^ ($stage % 2)}]
    }
    return $values
}

# Transitions of stage 3 between consecutive judged holds, as counts of
# 00 01 10 11.  Each must occur min_transitions times.
proc ulrec::chain::transitions {bits} {
    set levels [expected $bits [get measured]]
    set counts [dict create 00 0 01 0 10 0 11 0]
    for {set n [get settle]} {$n < [llength $levels]} {incr n} {
        dict incr counts [lindex $levels [expr {$n - 1}]][lindex $levels $n]
    }
    return $counts
}

proc ulrec::chain::check_stimulus {bits} {
    set least [get min_transitions]
    dict for {kind count} [transitions $bits] {
        if {$count < $least} {
            error "chain: the stimulus holds transition $kind $count times at stage [get measured], fewer than $least"
        }
    }
}

# Holds of stage k, one {bit mid start end level} a judged bit, in seconds.
# The window starts window_start into the hold quarter.
proc ulrec::chain::holds {freq stage} {
    schedule $freq $stage [expected [bits] $stage]
}

# The same for any run, from the stage's level in every period
proc ulrec::chain::schedule {freq stage levels} {
    set period [expr {1.0 / $freq}]
    set quarter [expr {$period / 4.0}]
    set holds {}
    for {set n [get settle]} {$n < [llength $levels]} {incr n} {
        set begin [expr {$n * $period + ($stage + 1) * $quarter}]
        lappend holds [list $n [expr {$begin + 0.5 * $quarter}] \
            [expr {$begin + [get window_start] * $quarter}] \
            [expr {$begin + $quarter}] [lindex $levels $n]]
    }
    return $holds
}

# Judged periods of stage 3, from the evaluation of the first judged bit
proc ulrec::chain::energy_window {freq {judged ""}} {
    if {$judged eq ""} { set judged [get judged] }
    set period [expr {1.0 / $freq}]
    set start [expr {[get settle] * $period + [get measured] * $period / 4.0}]
    return [list $start [expr {$start + $judged * $period}] $judged]
}

# Share of the periods of an energy window in which stage 3 evaluates a value
# other than the one before, which is when a residual charge is dumped.  The
# window must start at an evaluation of stage 3 and span whole periods.
proc ulrec::chain::toggle_share {bits freq window} {
    lassign $window start end count
    set period [expr {1.0 / $freq}]
    set first [expr {($start - [get measured] * $period / 4.0) / $period}]
    set span [expr {($end - $start) / $period}]
    if {abs($first - round($first)) > 1e-6 || abs($span - $count) > 1e-6} {
        error "chain: the energy window $start to $end does not hold $count whole periods from an evaluation of stage [get measured]"
    }
    set first [expr {round($first)}]
    set levels [expected $bits [get measured]]
    if {$first < 1 || $first + $count > [llength $levels]} {
        error "chain: the energy window covers bits $first to [expr {$first + $count - 1}] of [llength $levels]"
    }
    set toggles 0
    for {set n $first} {$n < $first + $count} {incr n} {
        incr toggles [expr {[lindex $levels $n] != [lindex $levels $n-1]}]
    }
    return [expr {double($toggles) / $count}]
}

proc ulrec::chain::periods {} {
    expr {[get settle] + [get judged] + 1}
}

# Deck writing

# Levels of the PWR line and of an idle or asserted rail, as deck expressions
proc ulrec::chain::levels {family} {
    if {[dict get [family $family] idle] eq "low"} {
        return [list 0 "{vdd}"]
    }
    return [list "{vdd}" 0]
}

# PWL source of one input rail of stage 1: a trapezoid in phase 0 for each bit
# whose level on this rail differs from the idle level
proc ulrec::chain::rail_source {name node family bits level_of_rail} {
    lassign [levels $family] idle active
    set idle_level [expr {[dict get [family $family] idle] eq "high"}]
    set points [list "0 $idle"]
    set n 0
    foreach bit $bits {
        set level [expr {$level_of_rail ? $bit : !$bit}]
        if {$level != $idle_level} {
            if {$n > 0} {
                lappend points "{$n*period} $idle"
            }
            lappend points "{$n*period+quarter} $active" "{$n*period+2*quarter} $active" \
                "{$n*period+3*quarter} $idle"
        }
        incr n
    }
    set lines [list "$name $node 0 PWL("]
    foreach point $points {
        lappend lines "+ $point"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc ulrec::chain::clock_source {name node family phase} {
    lassign [levels $family] idle active
    return "$name $node 0 PULSE($idle $active {$phase*quarter} {quarter} {quarter} {quarter} {period})"
}

# Voltage and current columns of stage 3's terminals for the energy sum, with
# the sign that turns the source current into current into the cell
proc ulrec::chain::terminals {} {
    return {
        pwr3 vpc3  -1
        vdd3 vvdd3 -1
        vss3 vvss3 -1
        a3   va3   1
        an3  van3  1
        y3   vy3   1
        yn3  vyn3  1
    }
}

# Nets between stages, stage 1's outputs to the last stage's, as the next
# stage sees them
proc ulrec::chain::wire_nets {} {
    set nets {}
    for {set stage 1} {$stage <= [get stages]} {incr stage} {
        set side [expr {$stage == [get measured] ? "x" : ""}]
        lappend nets y$stage$side yn$stage$side
    }
    return $nets
}

# Wiring of the nets between stages: plain (0), wired (1, {wire} from each
# rail to vss) or coupled ({wire} to vss and {coupling} between the two rails
# of each net pair)
proc ulrec::chain::wiring {value} {
    switch -- $value {
        0 - plain { return plain }
        1 - wired { return wired }
        coupled { return coupled }
    }
    error "chain: unknown wiring '$value'"
}

# Stage 3's sense sources sit between its pins and the wires on both sides,
# so that no wire current enters its balance or its energy.
proc ulrec::chain::wire_lines {wiring nets} {
    if {$wiring eq "plain"} {
        return {}
    }
    set lines [list "* wire on every net between stages"]
    foreach net $nets {
        lappend lines "CW[string toupper $net] $net vss {wire}"
    }
    if {$wiring eq "coupled"} {
        foreach {net partner} $nets {
            lappend lines "CC[string toupper $net] $net $partner {coupling}"
        }
    }
    lappend lines ""
    return $lines
}

proc ulrec::chain::circuit {family {wired 0}} {
    set wiring [wiring $wired]
    set cell [dict get [family $family] cell]
    set bits [bits]
    check_stimulus $bits
    set last [get stages]
    set measured [get measured]

    set lines {}
    set parameters ".param vdd=1.2 fanout=1 freq=100e6"
    if {$wiring ne "plain"} {
        append parameters " wire=[get wire]"
    }
    if {$wiring eq "coupled"} {
        append parameters " coupling=[get coupling]"
    }
    lappend lines $parameters
    lappend lines ".param period={1/freq} quarter={0.25/freq} step={1/([get steps]*freq)}"
    lappend lines ""
    lappend lines "* power clocks: stage k on phase k mod 4, a load stage after the last"
    for {set stage 1} {$stage <= $last + 1} {incr stage} {
        set node [expr {$stage == $measured ? "pwr$stage" : "pc$stage"}]
        lappend lines [clock_source VPC$stage $node $family [expr {$stage % 4}]]
    }
    lappend lines ""
    lappend lines "* stimulus into stage 1, phase 0"
    lappend lines [rail_source VA0 y0 $family $bits 1]
    lappend lines [rail_source VAN0 yn0 $family $bits 0]
    lappend lines ""
    lappend lines "* supplies; stage 3 has its own"
    lappend lines "VVDD vdd 0 {vdd}" "VVSS vss 0 0" "VVDD3 vdd3 0 {vdd}" "VVSS3 vss3 0 0"
    lappend lines ""
    lappend lines "* stages; 0 V sources measure every signal terminal of stage 3"
    for {set stage 1} {$stage <= $last + 1} {incr stage} {
        set previous [expr {$stage - 1}]
        set inputs [list y$previous yn$previous]
        set outputs [list y$stage yn$stage]
        set supplies {vdd vss}
        set power pc$stage
        set scale ""
        if {$stage == $measured} {
            lappend lines "VA$stage y$previous a$stage 0" "VAN$stage yn$previous an$stage 0"
            set inputs [list a$stage an$stage]
            set supplies [list vdd$stage vss$stage]
            set power pwr$stage
        } elseif {$stage == $measured + 1} {
            set inputs [list y${previous}x yn${previous}x]
        }
        if {$stage > $measured} {
            set scale " m={fanout}"
        }
        lappend lines "X$stage [join $inputs] $power [join $outputs] [join $supplies] $cell$scale"
        if {$stage == $measured} {
            lappend lines "VY$stage y${stage}x y$stage 0" "VYN$stage yn${stage}x yn$stage 0"
        }
    }
    lappend lines ""
    lappend lines {*}[wire_lines $wiring [wire_nets]]
    lassign [levels $family] idle active
    lappend lines [ulrec::estimate::circuit $family $cell [string trim $idle "{}"] [string trim $active "{}"]]
    lappend lines ""
    lappend lines ".tran {step} {[periods]*period} 0 {step}"
    return [join $lines \n]
}

# Columns of the waveform file that the figures read
proc ulrec::chain::columns {} {
    set columns {}
    foreach {node source sign} [terminals] {
        lappend columns "v($node)" "i($source)"
    }
    for {set stage 1} {$stage <= [get stages]} {incr stage} {
        if {$stage != [get measured]} {
            lappend columns "v(y$stage)" "v(yn$stage)"
        }
    }
    lappend columns i(vey) i(veas)
    return $columns
}

proc ulrec::chain::deck {family command {wired 0}} {
    set wiring [wiring $wired]
    set cell [dict get [family $family] cell]
    set stimulus "stimulus x^[join [get polynomial] { + x^}] + 1 from seed [get seed]"
    if {$wiring eq "wired"} {
        set head "* chain_${family}_wired: written by $command\n"
        append head "* the wired chain: five stages of $cell, stage [get measured] measured, {wire} from every net between stages to vss; $stimulus\n"
    } elseif {$wiring eq "coupled"} {
        set head "* chain_${family}_coupled: written by $command\n"
        append head "* the coupled chain: five stages of $cell, stage [get measured] measured, {wire} from every net between stages to vss and {coupling} between its two rails; $stimulus\n"
    } else {
        set head "* chain_$family: written by $command\n"
        append head "* five stages of $cell, stage [get measured] measured; $stimulus\n"
    }
    append head "\n"
    set control [list .control "set wr_singlescale" "set wr_vecnames" run "wrdata [get data] [join [columns]]" \
        {*}[ulrec::estimate::control [sense $family] [ulrec::estimate::threshold_columns $family]] .endc .end]
    return "$head[circuit $family $wired]\n\n[join $control \n]\n"
}

# +1 where an asserted output rises from its reference (PFAL, MPFAL), -1
# where it falls (IPFAL)
proc ulrec::chain::sense {family} {
    expr {[dict get [family $family] idle] eq "low" ? 1 : -1}
}

# The currents of a cell's terminals must add up to zero at every time point,
# within balance of the largest one, or a sense source is drawn the wrong way
proc ulrec::chain::check_balance {data terms what} {
    lassign [ulrec::measure::balance $data $terms] worst peak
    if {$peak == 0 || $worst > [get balance] * $peak} {
        error "chain: the currents $what add up to $worst A against a largest current of $peak A"
    }
}

# Figures

proc ulrec::chain::figures {family data vdd freq} {
    set idle [dict get [family $family] idle]
    set sense [sense $family]
    set reference [expr {$idle eq "low" ? 0.0 : $vdd}]
    set measured [get measured]
    set last [get stages]
    foreach column [columns] {
        ulrec::measure::column $data $column
    }
    check_balance $data [energy_terms] "into stage $measured"

    # every stage judged alike
    set judged [dict create]
    for {set stage 1} {$stage <= $last} {incr stage} {
        dict set judged $stage [ulrec::measure::holds $data [holds $freq $stage] \
            [list v(y$stage) v(yn$stage)] $reference $sense $vdd]
    }

    set result [dict get $judged $measured]
    set figures [dict create errors [dict get $result errors] \
        hold_high_pct [dict get $result hold_high_pct] hold_low_pct [dict get $result hold_low_pct]]

    set parts [period_energy $data [energy_terms] $freq]
    dict set figures energy_fj [expr {1e15 * [dict get $parts total]}]
    dict set figures energy_pwr_fj [expr {1e15 * [dict get $parts i(vpc3)]}]
    dict set figures energy_ref_fj [expr {1e15 * [dict get $parts i(vvdd3)]}]
    set ports 0.0
    foreach source {va3 van3 vy3 vyn3} {
        set ports [expr {$ports + [dict get $parts i($source)]}]
    }
    dict set figures energy_ports_fj [expr {1e15 * $ports}]

    # where a wrong value first appears
    set all 0
    dict for {stage result} $judged {
        if {$stage != $measured} {
            dict set figures stage${stage}_errors [dict get $result errors]
        }
        incr all [dict get $result errors]
    }
    dict set figures all_stage_errors $all

    # the last stage, set up as a block output
    set result [dict get $judged $last]
    dict set figures stage${last}_hold_high_pct [dict get $result hold_high_pct]
    dict set figures stage${last}_hold_low_pct [dict get $result hold_low_pct]
    return $figures
}

# Energy of each terminal and their total, per judged period, in J; judged
# is the count of judged periods where it is not the inverter chain's
proc ulrec::chain::period_energy {data terms freq {judged ""}} {
    lassign [energy_window $freq $judged] start end count
    set parts [ulrec::measure::energy $data $terms $start $end]
    dict map {name value} $parts {
        expr {$value / $count}
    }
}

proc ulrec::chain::energy_terms {} {
    set terms {}
    foreach {node source sign} [terminals] {
        lappend terms v($node) i($source) $sign
    }
    return $terms
}

# Multi-input cells.  The cell under test is stage 3, each of its input pairs
# comes through two inverters of its family from a stimulus of its own, and
# stages 4 and 5 and the load are inverters as in the inverter chain.  An
# input state holds input i's bit in bit i, counted from the highest, so
# state 2 of XOR2 is A = 1, B = 0.  The family, the inputs and the function
# (Y by voltage) come from the cell's description, so the chain judges the
# cell against the function its views are written from.

namespace eval ulrec::chain {
    variable gates [dict create pfal_xor2 ulrec_pfal_xor2_1 ipfal_xor2 ulrec_ipfal_xor2_1]
}

proc ulrec::chain::gate {name} {
    variable gates
    if {![dict exists $gates $name]} {
        error "chain: unknown gate '$name'"
    }
    set cell [dict get $gates $name]
    return [dict create family [dict get [ulrec::library::cell $cell] family] cell $cell \
        inputs [string tolower [ulrec::network::inputs $cell]] function [ulrec::network::function $cell]]
}

proc ulrec::chain::gate_names {} {
    variable gates
    return [dict keys $gates]
}

# Input states, one a period.  The de Bruijn sequence of order pair_order
# over the 2^inputs states is built from its Lyndon words in lexicographic
# order.  The run holds its last settle states, then the whole sequence, then
# its first pair_order - 1 states again, so that the judged periods hold every
# word of the sequence, the one across its wrap-around included.
proc ulrec::chain::input_states {inputs} {
    set count [expr {1 << $inputs}]
    set order [get pair_order]
    set sequence {}
    set word {-1}
    while {[llength $word]} {
        lset word end [expr {[lindex $word end] + 1}]
        set length [llength $word]
        if {$order % $length == 0} {
            lappend sequence {*}$word
        }
        while {[llength $word] < $order} {
            lappend word [lindex $word [expr {[llength $word] - $length}]]
        }
        while {[llength $word] && [lindex $word end] == $count - 1} {
            set word [lrange $word 0 end-1]
        }
    }
    set settle [get settle]
    concat [lrange $sequence end-[expr {$settle - 1}] end] $sequence [lrange $sequence 0 [expr {$order - 2}]]
}

# Every run of pair_order consecutive states must occur among the judged
# periods, so that each state is judged after each state before it
proc ulrec::chain::check_pairs {states inputs} {
    set count [expr {1 << $inputs}]
    set order [get pair_order]
    foreach state $states {
        if {![string is integer -strict $state] || $state < 0 || $state >= $count} {
            error "chain: '$state' is not an input state of $inputs inputs"
        }
    }
    set seen [dict create]
    for {set n [get settle]} {$n + $order <= [llength $states]} {incr n} {
        dict set seen [lrange $states $n [expr {$n + $order - 1}]] 1
    }
    set missing {}
    for {set code 0} {$code < $count ** $order} {incr code} {
        set word {}
        for {set digit 0} {$digit < $order} {incr digit} {
            set word [linsert $word 0 [expr {($code / $count ** $digit) % $count}]]
        }
        if {![dict exists $seen $word]} {
            lappend missing "{$word}"
        }
    }
    if {[llength $missing]} {
        error "chain: the judged periods never hold the input states [join $missing {, }] in a row"
    }
}

proc ulrec::chain::input_bits {states inputs index} {
    set shift [expr {$inputs - 1 - $index}]
    lmap state $states {
        expr {($state >> $shift) & 1}
    }
}

# Judged stages of a gate chain: stages 1 and 2 of each input path (1a, 2a,
# 1b, 2b), stage 3 and the load stages after it
proc ulrec::chain::gate_stages {name} {
    set stages {}
    foreach input [dict get [gate $name] inputs] {
        for {set stage 1} {$stage < [get measured]} {incr stage} {
            lappend stages $stage$input
        }
    }
    for {set stage [get measured]} {$stage <= [get stages]} {incr stage} {
        lappend stages $stage
    }
    return $stages
}

# Voltage level of output Y of a judged stage for each input state.  Every
# inverter inverts, so stage 2 of a path passes its input's bit to stage 3.
proc ulrec::chain::gate_levels {name states label} {
    set gate [gate $name]
    set inputs [dict get $gate inputs]
    if {![regexp {^(\d+)([a-z]*)$} $label -> stage path]} {
        error "chain: '$label' names no stage"
    }
    if {$path ne ""} {
        set index [lsearch -exact $inputs $path]
        if {$index < 0} {
            error "chain: $name has no input path $path"
        }
        return [lmap bit [input_bits $states [llength $inputs] $index] {
            expr {$bit ^ ($stage % 2)}
        }]
    }
    set columns [lmap input $inputs {
        input_bits $states [llength $inputs] [lsearch -exact $inputs $input]
    }]
    set levels {}
    for {set n 0} {$n < [llength $states]} {incr n} {
        set assignment [dict create]
        foreach input $inputs column $columns {
            dict set assignment [string toupper $input] [lindex $column $n]
        }
        set level [ulrec::network::value [dict get $gate function] $assignment]
        lappend levels [expr {$level ^ (($stage - [get measured]) % 2)}]
    }
    return $levels
}

proc ulrec::chain::gate_judged {name} {
    expr {[llength [input_states [llength [dict get [gate $name] inputs]]]] - [get settle]}
}

proc ulrec::chain::gate_periods {name} {
    expr {[get settle] + [gate_judged $name] + 1}
}

proc ulrec::chain::gate_terminals {name} {
    set terminals {pwr3 vpc3 -1 vdd3 vvdd3 -1 vss3 vvss3 -1}
    foreach input [dict get [gate $name] inputs] {
        lappend terminals ${input}3 v${input}3 1 ${input}n3 v${input}n3 1
    }
    lappend terminals y3 vy3 1 yn3 vyn3 1
    return $terminals
}

proc ulrec::chain::gate_energy_terms {name} {
    set terms {}
    foreach {node source sign} [gate_terminals $name] {
        lappend terms v($node) i($source) $sign
    }
    return $terms
}

# Nets of a judged stage's outputs: y1a and yn1a for stage 1 of path a, y3
# and yn3 for the pins of stage 3
proc ulrec::chain::gate_outputs {label} {
    list v(y$label) v(yn$label)
}

# Nets between stages as the next stage sees them
proc ulrec::chain::gate_wire_nets {name} {
    set nets {}
    foreach label [gate_stages $name] {
        set side [expr {$label eq [get measured] ? "x" : ""}]
        lappend nets y$label$side yn$label$side
    }
    return $nets
}

proc ulrec::chain::gate_circuit {name {wired 0}} {
    set wiring [wiring $wired]
    set gate [gate $name]
    set family [dict get $gate family]
    set inverter [dict get [family $family] cell]
    set inputs [dict get $gate inputs]
    set states [input_states [llength $inputs]]
    check_pairs $states [llength $inputs]
    set last [get stages]
    set measured [get measured]

    set parameters ".param vdd=1.2 fanout=1 freq=100e6"
    if {$wiring ne "plain"} {
        append parameters " wire=[get wire]"
    }
    if {$wiring eq "coupled"} {
        append parameters " coupling=[get coupling]"
    }
    set lines [list $parameters]
    lappend lines ".param period={1/freq} quarter={0.25/freq} step={1/([get steps]*freq)}" ""
    lappend lines "* power clocks: stage k on phase k mod 4, shared by the input paths, a load stage after the last"
    for {set stage 1} {$stage <= $last + 1} {incr stage} {
        set node [expr {$stage == $measured ? "pwr$stage" : "pc$stage"}]
        lappend lines [clock_source VPC$stage $node $family [expr {$stage % 4}]]
    }
    lappend lines ""
    lappend lines "* stimulus into stage 1 of each input path, phase 0"
    foreach input $inputs {
        set bits [input_bits $states [llength $inputs] [lsearch -exact $inputs $input]]
        set upper [string toupper $input]
        lappend lines [rail_source V${upper}0 y0$input $family $bits 1]
        lappend lines [rail_source V${upper}N0 yn0$input $family $bits 0]
    }
    lappend lines ""
    lappend lines "* supplies; stage 3 has its own"
    lappend lines "VVDD vdd 0 {vdd}" "VVSS vss 0 0" "VVDD3 vdd3 0 {vdd}" "VVSS3 vss3 0 0" ""
    lappend lines "* input paths"
    foreach input $inputs {
        for {set stage 1} {$stage < $measured} {incr stage} {
            set previous [expr {$stage - 1}]
            lappend lines "X$stage[string toupper $input] y$previous$input yn$previous$input pc$stage\
                y$stage$input yn$stage$input vdd vss $inverter"
        }
    }
    lappend lines ""
    lappend lines "* stage 3; 0 V sources measure every signal terminal"
    set pins {}
    set previous [expr {$measured - 1}]
    foreach input $inputs {
        set upper [string toupper $input]
        lappend lines "V$upper$measured y$previous$input $input$measured 0" \
            "V${upper}N$measured yn$previous$input ${input}n$measured 0"
        lappend pins $input$measured ${input}n$measured
    }
    lappend lines "X$measured [join $pins] pwr$measured y$measured yn$measured vdd$measured vss$measured [dict get $gate cell]"
    lappend lines "VY$measured y${measured}x y$measured 0" "VYN$measured yn${measured}x yn$measured 0" ""
    lappend lines "* stages 4 and 5 and the load stage after them"
    for {set stage [expr {$measured + 1}]} {$stage <= $last + 1} {incr stage} {
        set previous [expr {$stage - 1}]
        set side [expr {$previous == $measured ? "x" : ""}]
        lappend lines "X$stage y$previous$side yn$previous$side pc$stage y$stage yn$stage vdd vss $inverter m={fanout}"
    }
    lappend lines ""
    lappend lines {*}[wire_lines $wiring [gate_wire_nets $name]]
    lappend lines ".tran {step} {[gate_periods $name]*period} 0 {step}"
    return [join $lines \n]
}

proc ulrec::chain::gate_columns {name} {
    set columns {}
    foreach {node source sign} [gate_terminals $name] {
        lappend columns "v($node)" "i($source)"
    }
    foreach label [gate_stages $name] {
        if {$label ne [get measured]} {
            lappend columns {*}[gate_outputs $label]
        }
    }
    return $columns
}

proc ulrec::chain::gate_deck {name command {wired 0}} {
    set wiring [wiring $wired]
    set gate [gate $name]
    set cell [dict get $gate cell]
    set inverter [dict get [family [dict get $gate family]] cell]
    set inputs [llength [dict get $gate inputs]]
    set stimulus "stimulus a de Bruijn sequence of order [get pair_order] over the [expr {1 << $inputs}] input states,\
        [get settle] settling and [gate_judged $name] judged periods"
    set chain "$cell as stage [get measured], each input pair from two stages of $inverter and three after it"
    switch -- $wiring {
        wired {
            set head "* chain_${name}_wired: written by $command\n"
            append head "* the wired chain: $chain, {wire} from every net between stages to vss; $stimulus\n"
        }
        coupled {
            set head "* chain_${name}_coupled: written by $command\n"
            append head "* the coupled chain: $chain, {wire} from every net between stages to vss and {coupling} between its two rails; $stimulus\n"
        }
        default {
            set head "* chain_$name: written by $command\n"
            append head "* $chain; $stimulus\n"
        }
    }
    set control [list .control "set wr_singlescale" "set wr_vecnames" run \
        "wrdata [get data] [join [gate_columns $name]]" .endc .end]
    return "$head\n[gate_circuit $name $wired]\n\n[join $control \n]\n"
}

# Figures of a gate chain: those of the inverter chain without the estimate,
# with every stage of every input path judged as well
proc ulrec::chain::gate_figures {name data vdd freq} {
    set family [dict get [gate $name] family]
    set idle [dict get [family $family] idle]
    set sense [sense $family]
    set reference [expr {$idle eq "low" ? 0.0 : $vdd}]
    set measured [get measured]
    set last [get stages]
    foreach column [gate_columns $name] {
        ulrec::measure::column $data $column
    }
    set terms [gate_energy_terms $name]
    check_balance $data $terms "into stage $measured"

    set states [input_states [llength [dict get [gate $name] inputs]]]
    check_pairs $states [llength [dict get [gate $name] inputs]]
    set judged [dict create]
    foreach label [gate_stages $name] {
        set stage [scan $label %d]
        dict set judged $label [ulrec::measure::holds $data \
            [schedule $freq $stage [gate_levels $name $states $label]] \
            [gate_outputs $label] $reference $sense $vdd]
    }

    set result [dict get $judged $measured]
    set figures [dict create errors [dict get $result errors] \
        hold_high_pct [dict get $result hold_high_pct] hold_low_pct [dict get $result hold_low_pct]]

    # every terminal of stage 3, the inputs of every path included
    set parts [period_energy $data $terms $freq [gate_judged $name]]
    dict set figures energy_fj [expr {1e15 * [dict get $parts total]}]
    dict set figures energy_pwr_fj [expr {1e15 * [dict get $parts i(vpc3)]}]
    dict set figures energy_ref_fj [expr {1e15 * [dict get $parts i(vvdd3)]}]
    set ports 0.0
    foreach {voltage current sign} $terms {
        if {$current ni {i(vpc3) i(vvdd3) i(vvss3)}} {
            set ports [expr {$ports + [dict get $parts $current]}]
        }
    }
    dict set figures energy_ports_fj [expr {1e15 * $ports}]

    # where a wrong value first appears
    set all 0
    dict for {label result} $judged {
        if {$label ne $measured} {
            dict set figures stage${label}_errors [dict get $result errors]
        }
        incr all [dict get $result errors]
    }
    dict set figures all_stage_errors $all

    # the last stage, set up as a block output
    set result [dict get $judged $last]
    dict set figures stage${last}_hold_high_pct [dict get $result hold_high_pct]
    dict set figures stage${last}_hold_low_pct [dict get $result hold_low_pct]
    return $figures
}

# Static reference chain: five stages of the kit's inverter on the same bits,
# one bit a period with the edges at the period's start, and stage 3 summed
# over its terminals as the adiabatic stage 3 is

namespace eval ulrec::chain {
    variable static [dict create cell sg13g2_inv_1 data chain_static.dat]
}

proc ulrec::chain::static_terminals {} {
    return {
        vdd3 vvdd3 -1
        vss3 vvss3 -1
        a3   va3   1
        y3   vy3   1
    }
}

proc ulrec::chain::static_source {name node bits} {
    set level [expr {[lindex $bits 0] ? "{vdd}" : 0}]
    set lines [list "$name $node 0 PWL(" "+ 0 $level"]
    for {set n 1} {$n < [llength $bits]} {incr n} {
        if {[lindex $bits $n] == [lindex $bits $n-1]} {
            continue
        }
        set next [expr {[lindex $bits $n] ? "{vdd}" : 0}]
        lappend lines "+ {$n*period} $level" "+ {$n*period+ramp} $next"
        set level $next
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc ulrec::chain::static_columns {} {
    set columns {}
    foreach {node source sign} [static_terminals] {
        lappend columns "v($node)" "i($source)"
    }
    for {set stage 1} {$stage <= [get stages]} {incr stage} {
        if {$stage != [get measured]} {
            lappend columns "v(y$stage)"
        }
    }
    return $columns
}

proc ulrec::chain::static_deck {command} {
    variable static
    set cell [dict get $static cell]
    set bits [bits]
    check_stimulus $bits
    set last [get stages]
    set measured [get measured]

    set lines {}
    lappend lines "* chain_static: written by $command"
    lappend lines "* five stages of $cell on the adiabatic chains' bits, one a period, stage $measured measured; stimulus x^[join [get polynomial] { + x^}] + 1 from seed [get seed]" ""
    lappend lines ".param vdd=1.2 fanout=1 freq=100e6"
    lappend lines ".param period={1/freq} step={1/([get steps]*freq)} ramp=[get static_ramp]" ""
    lappend lines "* stimulus into stage 1"
    lappend lines [static_source VA0 y0 $bits] ""
    lappend lines "* supplies; stage 3 has its own"
    lappend lines "VVDD vdd 0 {vdd}" "VVSS vss 0 0" "VVDD3 vdd3 0 {vdd}" "VVSS3 vss3 0 0" ""
    lappend lines "* stages; 0 V sources measure every signal terminal of stage 3"
    for {set stage 1} {$stage <= $last + 1} {incr stage} {
        set previous [expr {$stage - 1}]
        set input y$previous
        set supplies {vdd vss}
        set scale ""
        if {$stage == $measured} {
            lappend lines "VA$stage y$previous a$stage 0"
            set input a$stage
            set supplies [list vdd$stage vss$stage]
        } elseif {$stage == $measured + 1} {
            set input y${previous}x
        }
        if {$stage > $measured} {
            set scale " m={fanout}"
        }
        lappend lines "X$stage y$stage $input [join $supplies] $cell$scale"
        if {$stage == $measured} {
            lappend lines "VY$stage y${stage}x y$stage 0"
        }
    }
    lappend lines ""
    lappend lines "* signoff runs decks that hold one of the library's cells; the tap holds"
    lappend lines "* no devices and only adds its rail capacitance to the shared supply"
    lappend lines "XT vss vdd vss ulrec_tap_1" ""
    lappend lines "* Gear with a tight truncation error, because the step of T/200 spans a"
    lappend lines "* whole edge below 100 MHz and the default settings then read the energy"
    lappend lines "* of stage 3 several times too high at 1 MHz"
    lappend lines ".option trtol=1 method=gear"
    lappend lines ".tran {step} {[periods]*period} 0 {step}" ""
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [dict get $static data] [join [static_columns]]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Judged periods of the static stage 3: each holds one input edge, from the
# middle of the period before it
proc ulrec::chain::static_window {freq} {
    set period [expr {1.0 / $freq}]
    set start [expr {([get settle] - 0.5) * $period}]
    return [list $start [expr {$start + [get judged] * $period}] [get judged]]
}

# Errors of each stage at the middle of every judged period, the energy of
# stage 3 a period and the share of periods whose edge toggles it
proc ulrec::chain::static_figures {data vdd freq} {
    set period [expr {1.0 / $freq}]
    set measured [get measured]
    foreach column [static_columns] {
        ulrec::measure::column $data $column
    }
    set terms {}
    foreach {node source sign} [static_terminals] {
        lappend terms v($node) i($source) $sign
    }
    check_balance $data $terms "into static stage $measured"

    set bits [bits]
    set figures [dict create]
    set all 0
    for {set stage 1} {$stage <= [get stages]} {incr stage} {
        set node [expr {$stage == $measured ? "v(y3)" : "v(y$stage)"}]
        set levels [expected $bits $stage]
        set wrong 0
        for {set n [get settle]} {$n < [llength $levels]} {incr n} {
            set value [ulrec::measure::at $data $node [expr {($n + 0.5) * $period}]]
            if {[lindex $levels $n] ? $value < 0.5 * $vdd : $value > 0.5 * $vdd} {
                incr wrong
            }
        }
        set name [expr {$stage == $measured ? "errors" : "stage${stage}_errors"}]
        dict set figures $name $wrong
        incr all $wrong
    }
    dict set figures all_stage_errors $all

    lassign [static_window $freq] start end count
    set parts [ulrec::measure::energy $data $terms $start $end]
    dict set figures energy_fj [expr {1e15 * [dict get $parts total] / $count}]
    dict set figures energy_vdd_fj [expr {1e15 * [dict get $parts i(vvdd3)] / $count}]
    dict set figures energy_ports_fj [expr {1e15 * ([dict get $parts i(va3)] + [dict get $parts i(vy3)]) / $count}]
    set first [expr {[get settle]}]
    set toggles 0
    for {set n $first} {$n < $first + $count} {incr n} {
        incr toggles [expr {[lindex $bits $n] != [lindex $bits $n-1]}]
    }
    dict set figures toggle_share [expr {double($toggles) / $count}]
    return $figures
}

# Second reading of the same chain: ngspice's own measures over the same
# windows, for tests/crosscheck.test.  It shares no code with the figures
# above beyond the circuit and the hold schedule.
proc ulrec::chain::meas_control {family} {
    set idle [dict get [family $family] idle]
    set measured [get measured]
    set judged [get judged]
    set lines {}
    lappend lines ".control" "run" "let period = chain_period" "let amplitude = chain_vdd" "let quarter = period/4"
    lappend lines "let p_pwr = -v(pwr3)*i(vpc3)" "let p_ref = -v(vdd3)*i(vvdd3)" "let p_vss = -v(vss3)*i(vvss3)"
    lappend lines "let p_ports = v(a3)*i(va3) + v(an3)*i(van3) + v(y3)*i(vy3) + v(yn3)*i(vyn3)"
    lappend lines "let e_from = [get settle]*period + $measured*quarter" "let e_to = e_from + $judged*period"
    foreach part {pwr ref vss ports} {
        lappend lines "meas tran e_$part integ p_$part from=\$&e_from to=\$&e_to"
    }
    foreach part {pwr ref ports} {
        lappend lines "let check_energy_${part}_fj = 1e15*e_$part/$judged"
    }
    lappend lines "let check_energy_fj = 1e15*(e_pwr + e_ref + e_vss + e_ports)/$judged"

    # the estimate's capacitances: charge into the replica's Y as it ramps
    # with PWR, and into its A as it ramps alone
    lappend lines "let q_to = quarter" "let a_from = 3*quarter" "let a_to = 4*quarter" \
        "meas tran q_out integ i(vey) from=0 to=\$&q_to" \
        "meas tran q_in integ i(veas) from=\$&a_from to=\$&a_to" \
        "let check_c_out_ff = 1e15*abs(q_out)/amplitude" "let check_c_in_ff = 1e15*abs(q_in)/amplitude"

    # reference level and the sense in which an asserted output leaves it
    if {$idle eq "low"} {
        lappend lines "let reference = 0"
    } else {
        lappend lines "let reference = amplitude"
    }
    set last [get stages]
    set leveled [list $measured $last]
    foreach stage $leveled {
        lappend lines "let high_$stage = 1e3" "let low_$stage = -1e3"
    }
    lappend lines "let wrong = 0" "let wrong_all = 0"

    # every stage's data at mid-hold, levels of stage 3 and the last stage
    # over the judged window
    for {set stage 1} {$stage <= $last} {incr stage} {
        foreach hold [holds 1.0 $stage] {
            lassign $hold n - - - level
            set asserted_is_y [expr {$level != ($idle eq "high")}]
            set asserted [expr {$asserted_is_y ? "v(y$stage)" : "v(yn$stage)"}]
            set other [expr {$asserted_is_y ? "v(yn$stage)" : "v(y$stage)"}]
            set base "$n*period + [expr {$stage + 1}]*quarter"
            lappend lines "let w_mid = $base + 0.5*quarter" \
                "meas tran t_mid find $asserted at=\$&w_mid" \
                "meas tran o_mid find $other at=\$&w_mid"
            if {$idle eq "low"} {
                lappend lines "let t_at_mid = (t_mid - reference)/amplitude"
            } else {
                lappend lines "let t_at_mid = (reference - t_mid)/amplitude"
            }
            set count [list "let wrong_all = wrong_all + 1"]
            if {$stage == $measured} {
                lappend count "let wrong = wrong + 1"
            }
            lappend lines "if t_at_mid < 0.5 or abs(o_mid - reference)/amplitude > 0.5" {*}$count "end"
            if {$stage ni $leveled} {
                continue
            }

            lappend lines "let w_from = $base + [get window_start]*quarter" "let w_to = $base + quarter"
            lappend lines "meas tran t_min min $asserted from=\$&w_from to=\$&w_to" \
                "meas tran t_max max $asserted from=\$&w_from to=\$&w_to" \
                "meas tran o_min min $other from=\$&w_from to=\$&w_to" \
                "meas tran o_max max $other from=\$&w_from to=\$&w_to"
            if {$idle eq "low"} {
                lappend lines "let t_level = (t_min - reference)/amplitude"
            } else {
                lappend lines "let t_level = (reference - t_max)/amplitude"
            }
            lappend lines "let o_level = abs(o_max - reference)/amplitude" \
                "if abs(o_min - reference)/amplitude > o_level" "let o_level = abs(o_min - reference)/amplitude" "end" \
                "if t_level < high_$stage" "let high_$stage = t_level" "end" \
                "if o_level > low_$stage" "let low_$stage = o_level" "end"
        }
    }
    lappend lines "let check_hold_high_pct = 100*high_$measured" "let check_hold_low_pct = 100*low_$measured" \
        "let check_stage${last}_hold_high_pct = 100*high_$last" "let check_stage${last}_hold_low_pct = 100*low_$last" \
        "let check_errors = wrong" "let check_all_stage_errors = wrong_all"
    foreach name [list errors all_stage_errors hold_high_pct hold_low_pct stage${last}_hold_high_pct \
            stage${last}_hold_low_pct energy_fj energy_pwr_fj energy_ref_fj energy_ports_fj c_out_ff c_in_ff] {
        lappend lines "print check_$name"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc ulrec::chain::meas_deck {family command} {
    set head "* chain_${family}_meas: written by $command\n"
    append head "* the chain of chain_$family.sp, read by ngspice's own measures\n\n"
    return "$head[circuit $family]\n.csparam chain_period={period}\n.csparam chain_vdd={vdd}\n\n[meas_control $family]\n"
}

# Energy calibration: a resistor and capacitor on the chain's trapezoid, in
# the phase of stage 3, and the same resistor with the capacitor behind a
# 0 V source on a port and a second resistor of the same value.  Both read
# through the chain's energy code.

proc ulrec::chain::calibration_terms {} {
    return {
        plain {v(pwr3) i(vpc3) -1 v(vss3) i(vvss3) -1}
        port  {v(pwrp) i(vpcp) -1 v(yp) i(vyp) 1}
    }
}

proc ulrec::chain::calibration_deck {command} {
    variable calibration
    set lines {}
    lappend lines "* energy_cal: written by $command"
    lappend lines "* an RC load on the chain's trapezoid, read by the chain's energy code" ""
    lappend lines ".param vdd=1.2 freq=100e6"
    lappend lines ".param period={1/freq} quarter={0.25/freq} step={1/([get steps]*freq)}"
    lappend lines ".param rcal=[dict get $calibration resistance] ccal=[dict get $calibration capacitance]" ""
    lappend lines "* the resistor and capacitor as one cell"
    lappend lines [clock_source VPC3 pwr3 pfal [get measured]]
    lappend lines "VVSS3 vss3 0 0" "RC1 pwr3 c1 {rcal}" "CC1 c1 vss3 {ccal}" ""
    lappend lines "* the resistor as the cell, its load behind a 0 V source on the port"
    lappend lines [clock_source VPCP pwrp pfal [get measured]]
    lappend lines "RP1 pwrp yp {rcal}" "VYP ypx yp 0" "RP2 ypx c2 {rcal}" "CP1 c2 0 {ccal}" ""
    lappend lines "* the estimate's sources and sweeps on a resistor path in place of a cell"
    lappend lines ".subckt [dict get $calibration path_cell] A A_N PWR Y Y_N VDD VSS" "RPATH PWR Y {rcal}" \
        "CPY Y VSS [dict get $calibration path_output]" "CPA A VSS [dict get $calibration path_input]" ".ends"
    lappend lines {*}[ulrec::estimate::replica [dict get $calibration path_cell] 0 vdd 0] ""
    lappend lines "* signoff runs decks that hold one of the library's cells; the tap holds"
    lappend lines "* no devices and changes nothing here"
    lappend lines "XT vss3 vss3 0 ulrec_tap_1" ""
    lappend lines ".tran {step} {[periods]*period} 0 {step}"
    set columns {}
    dict for {case terms} [calibration_terms] {
        foreach {voltage current sign} $terms {
            lappend columns $voltage $current
        }
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "run" \
        "wrdata [dict get $calibration data] [join $columns] i(vey) i(veas)" \
        {*}[ulrec::estimate::control 1 {}] ".endc" ".end"
    return "[join $lines \n]\n"
}

# Ratio of each case's energy per cycle to the hand value of Eq. (1) for a
# charge and a recovery, 2 (R C / T) C V^2 with T the ramp time, and the
# estimate's reading of the resistor path: its capacitance and resistances.
# sources holds the waveform data (wave) and the charge and recover sweeps.
proc ulrec::chain::calibration_figures {sources vdd freq} {
    variable calibration
    set data [dict get $sources wave]
    set resistance [dict get $calibration resistance]
    set capacitance [dict get $calibration capacitance]
    set quarter [expr {0.25 / $freq}]
    set hand [expr {2 * $resistance * $capacitance ** 2 * $vdd ** 2 / $quarter}]
    set figures [dict create hand_fj [expr {1e15 * $hand}]]
    dict for {case terms} [calibration_terms] {
        check_balance $data $terms "of calibration case $case"
        set energy [dict get [period_energy $data $terms $freq] total]
        set prefix [expr {$case eq "plain" ? "" : "${case}_"}]
        dict set figures ${prefix}energy_fj [expr {1e15 * $energy}]
        dict set figures ${prefix}ratio [expr {$energy / $hand}]
    }
    lassign [ulrec::estimate::load $data $vdd $freq 1] - - c
    lassign [ulrec::estimate::ramps $sources $c $vdd $freq] - r_charge - r_recover
    dict set figures path_c_ff [expr {1e15 * $c}]
    dict set figures path_r_charge_kohm [expr {1e-3 * $r_charge}]
    dict set figures path_r_recover_kohm [expr {1e-3 * $r_recover}]
    return $figures
}
