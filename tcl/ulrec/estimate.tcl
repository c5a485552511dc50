# Energy estimate of a chain's stage 3: Eq. (1) for its charge and its
# recovery, Eq. (2) for the residual that a data change dumps, and leakage over
# the cycle, after "Improving the positive feedback adiabatic logic family",
# Section 2.  The chain deck carries a replica of the cell apart from the
# chain; doc/energy.md explains what each analysis of it measures.

namespace eval ulrec::estimate {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Devices of a schematic subcircuit: name, drain, gate, source, bulk, model
# and the parameter dict
proc ulrec::estimate::devices {path} {
    if {![file exists $path]} {
        error "estimate: no schematic $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6} {
            error "estimate: unreadable device line in $path: $line"
        }
        lassign $fields name drain gate source bulk model
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "estimate: unreadable parameter '$field' in $path"
            }
            dict set parameters [string tolower $key] $value
        }
        lappend found [list $name $drain $gate $source $bulk $model $parameters]
    }
    return $found
}

# SPICE number with an engineering suffix, in base units
proc ulrec::estimate::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+?)([fpnum]?)$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        set factor [expr {$suffix eq "" ? 1.0 : [dict get $scale [string tolower $suffix]]}]
        return [expr {$mantissa * $factor}]
    }
    error "estimate: '$text' is not a number"
}

# The device that recovers the charge of Y: gate on Y_N, channel between Y
# and PWR.  Returns its model and parameters.
proc ulrec::estimate::recovery_device {devices} {
    set found {}
    foreach device $devices {
        lassign $device name drain gate source bulk model parameters
        if {$gate eq "Y_N" && [lsort [list $drain $source]] eq {PWR Y}} {
            lappend found [list $model $parameters]
        }
    }
    if {[llength $found] != 1} {
        error "estimate: [llength $found] devices with the gate on Y_N join Y and PWR, not one"
    }
    return [lindex $found 0]
}

# The diode-connected device of MPFAL's node X, or nothing
proc ulrec::estimate::diode_device {devices} {
    foreach device $devices {
        lassign $device name drain gate source bulk model parameters
        if {$drain eq $gate} {
            return [list $model $parameters]
        }
    }
    return {}
}

proc ulrec::estimate::threshold_current {parameters} {
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "estimate: the device has no $key"
        }
    }
    set w [number [dict get $parameters w]]
    set l [number [dict get $parameters l]]
    set copies [expr {[dict exists $parameters m] ? [number [dict get $parameters m]] : 1}]
    if {$w <= 0 || $l <= 0 || $copies <= 0} {
        error "estimate: device size $w by $l, $copies times"
    }
    return [expr {[ulrec::chain::get estimate_threshold_current] * $copies * $w / $l}]
}

proc ulrec::estimate::instance {name nodes model parameters} {
    set fields [list $name {*}$nodes $model]
    dict for {key value} $parameters {
        lappend fields $key=$value
    }
    return [join $fields]
}

# Deck lines of the replica of a cell.  Levels are 0 or vdd: idle is the PWR
# level between recovery and evaluation and the outputs' reference, active
# the other.  hold is the level of Y_N while Y is asserted, as an expression.
# The progress nodes eg1 to eg3 drive the replica through one period of the
# transient; the DC sweeps drive it through eu and ek.
proc ulrec::estimate::replica {cell idle active hold} {
    set swing "($active-$idle)"
    set lines {}
    lappend lines "VEU eu 0 0" "VEK ek 0 0" "VED ed 0 0" "VEON eon 0 1" "VEH eh 0 1"
    lappend lines "VEG1 eg1 0 PWL(0 0 {quarter} 1 {2*quarter} 0)"
    lappend lines "VEG2 eg2 0 PWL(0 0 {2*quarter} 0 {3*quarter} 1)"
    lappend lines "VEG3 eg3 0 PWL(0 0 {3*quarter} 0 {4*quarter} 1)"
    lappend lines "BEP ept 0 V=$idle+$swing*(v(eg1)+v(eu))"
    lappend lines "VEPS ept ep 0" "VEY ept eyp 0" "REY eyp ey 1m"
    lappend lines "BEA eat 0 V=$idle+$swing*v(eg3)" "VEAS eat ea 0"
    lappend lines "BEAN eant 0 V=$idle+$swing*v(eon)*(1-v(eg2))" "VEANS eant ean 0"
    lappend lines "BEN eynt 0 V=$idle+($hold-$idle)*v(eh)" "VEN eynt eyn 0" "VEDD edd 0 {vdd}" "VESS ess 0 0"
    lappend lines "XE ea ean ep ey eyn edd ess $cell"
    lappend lines "BEI ey 0 I=v(ed)*[ulrec::chain::get estimate_unit]*4*freq*vdd*pow(2,v(ek))"
    return $lines
}

# Deck lines of the replica of stage 3 and its threshold devices.  In MPFAL
# the complementary output holds at the diode level of node X, so Y_N of the
# replica and the gate of the threshold device sit there too.
proc ulrec::estimate::circuit {family cell idle active} {
    set devices [devices [file join $::ulrec::estimate::root cells $cell.spice]]
    set diode [diode_device $devices]
    set hold [expr {[llength $diode] ? "v(evx)" : $idle}]
    set lines [list "* energy estimate: a replica of stage 3, apart from the chain"]
    lappend lines {*}[replica $cell $idle $active $hold]

    # constant-current threshold of the recovery device, in its own body bias
    # and on its own supply, which the replica's leakage must not see
    lassign [recovery_device $devices] model parameters
    set current [format %.6g [threshold_current $parameters]]
    lappend lines "VEVD evd 0 {vdd}"
    if {[llength $diode]} {
        lappend lines [instance XEVT {0 evx evt evd} $model $parameters] "IEVT 0 evt $current"
        lassign $diode model parameters
        lappend lines [instance XEVX {evx evx 0 0} $model $parameters] \
            "IEVX 0 evx [format %.6g [threshold_current $parameters]]"
    } elseif {$idle eq "0"} {
        lappend lines [instance XEVT {0 0 evt evd} $model $parameters] "IEVT 0 evt $current"
    } else {
        lappend lines [instance XEVT {evd evd evt 0} $model $parameters] "IEVT evt 0 $current"
    }
    return [join $lines \n]
}

# Terminals of the replica for its leakage power: voltage, current and the
# sign that turns the source current into current into the cell
proc ulrec::estimate::terminals {} {
    return {
        v(ep)  i(veps)  1
        v(ey)  i(vey)   1
        v(ea)  i(veas)  1
        v(ean) i(veans) 1
        v(eyn) i(ven)   1
        v(edd) i(vedd)  -1
    }
}

proc ulrec::estimate::threshold_columns {family} {
    if {$family eq "mpfal"} {
        return {v(evt) v(evx)}
    }
    return {v(evt)}
}

# Control lines after the transient.  sense is +1 where the active level
# lies above idle, and sets the direction of the forced current; thresholds
# are the columns of the threshold devices.  Leakage is read with Y_N at the
# reference: MPFAL's hold level at X would force the diode's threshold
# current, whose charge Eq. (2) already counts as the residual dumped into X.
proc ulrec::estimate::control {sense thresholds} {
    set steps [ulrec::chain::get estimate_steps]
    set sweep "dc veu 0 1 [format %.6g [expr {1.0 / $steps}]]"
    set lines {}
    lappend lines "alter veon dc = 0" "alter veh dc = 0" "$sweep"
    set columns {}
    foreach {voltage current sign} [terminals] {
        lappend columns $voltage $current
    }
    lappend lines [string trim "wrdata [ulrec::chain::get estimate_leakage] v(eu) [join $columns] [join $thresholds]"]
    lappend lines "alter rey 1e15" "alter veh dc = 1"
    foreach {file inputs direction} [list [ulrec::chain::get estimate_charge] 1 $sense [ulrec::chain::get estimate_recover] 0 [expr {-$sense}]] {
        lappend lines "alter veon dc = $inputs" "alter ved dc = $direction" \
            "$sweep vek 0 [ulrec::chain::get estimate_k_max] 1" "wrdata $file v(eu) v(ek) v(ep) v(ey)"
    }
    return $lines
}

# Figures

# Charge into a column's node over a window, as a capacitance for the swing
proc ulrec::estimate::capacitance {data current start end swing} {
    set charge [ulrec::measure::integral $data $current $start $end]
    set value [expr {abs($charge) / $swing}]
    if {!($value > 0)} {
        error "estimate: no charge flows on $current from $start to $end"
    }
    return $value
}

# Energy of one ramp through the charging path: the path's DC voltage at the
# ramp current for capacitance c, interpolated between the k of the sweep,
# integrated over the output's own travel.  rows come from a wrdata file of
# v(eu) v(ek) v(ep) v(ey).
proc ulrec::estimate::path_energy {data c swing} {
    set k [expr {log($c / [ulrec::chain::get estimate_unit]) / log(2.0)}]
    set low [expr {int(floor($k))}]
    if {$low < 0 || $k > [ulrec::chain::get estimate_k_max]} {
        error "estimate: [format %.4g [expr {$c * 1e15}]] fF lies outside the sweep's 1 to [expr {1 << [ulrec::chain::get estimate_k_max]}] fF"
    }
    set high [expr {min($low + 1, [ulrec::chain::get estimate_k_max])}]
    set weight [expr {$k - $low}]
    set curves [dict create]
    foreach u [ulrec::measure::column $data v(eu)] index [ulrec::measure::column $data v(ek)] \
            p [ulrec::measure::column $data v(ep)] y [ulrec::measure::column $data v(ey)] {
        dict set curves [expr {round($index)}] [format %.6f $u] [list $p $y]
    }
    foreach index [list $low $high] {
        if {![dict exists $curves $index]} {
            error "estimate: the sweep has no points at k = $index"
        }
    }
    if {[dict keys [dict get $curves $low]] ne [dict keys [dict get $curves $high]]} {
        error "estimate: the sweeps at k = $low and $high differ in their points"
    }
    if {[llength [dict keys [dict get $curves $low]]] < 2} {
        error "estimate: the sweep has fewer than two points"
    }
    set previous {}
    set energy 0.0
    set largest 0.0
    set travel 0.0
    foreach u [lsort -real [dict keys [dict get $curves $low]]] {
        lassign [dict get $curves $low $u] p y0
        lassign [dict get $curves $high $u] - y1
        set drop [between [expr {$y0 - $p}] [expr {$y1 - $p}] $weight]
        set output [expr {min(max($p + $drop, 0.0), $swing)}]
        if {[llength $previous]} {
            lassign $previous last_drop last_output
            set energy [expr {$energy + 0.5 * (abs($drop) + abs($last_drop)) * abs($output - $last_output)}]
            set travel [expr {$travel + abs($output - $last_output)}]
        }
        set largest [expr {max($largest, abs($drop))}]
        set previous [list $drop $output]
    }

    # a sweep that forced no current, or whose output never followed PWR
    if {$largest < 1e-6} {
        error "estimate: no voltage across the charging path at [format %.4g [expr {$c * 1e15}]] fF"
    }
    if {$travel < 0.01 * $swing} {
        error "estimate: the output moves [format %.3g $travel] V over the sweep"
    }
    return [expr {$c * $energy}]
}

# Between two values of one sign, geometrically, since a path's drop grows
# as a power of its current; otherwise linearly
proc ulrec::estimate::between {a b weight} {
    if {$a * $b > 0} {
        return [expr {($a < 0 ? -1 : 1) * exp((1 - $weight) * log(abs($a)) + $weight * log(abs($b)))}]
    }
    return [expr {$a + $weight * ($b - $a)}]
}

# Leakage energy over one cycle: the hold and idle quarters at their levels,
# each ramp at the mean power over the sweep
proc ulrec::estimate::leakage_energy {data quarter} {
    set progress [ulrec::measure::column $data v(eu)]
    set powers {}
    for {set index 0} {$index < [llength $progress]} {incr index} {
        set power 0.0
        foreach {voltage current sign} [terminals] {
            set v [lindex [ulrec::measure::column $data $voltage] $index]
            set i [lindex [ulrec::measure::column $data $current] $index]
            set power [expr {$power + $sign * $v * $i}]
        }
        lappend powers $power
    }
    if {abs([lindex $progress 0]) > 1e-6 || abs([lindex $progress end] - 1) > 1e-6} {
        error "estimate: the leakage sweep does not run from idle to active"
    }
    set mean 0.0
    for {set index 1} {$index < [llength $powers]} {incr index} {
        set step [expr {[lindex $progress $index] - [lindex $progress $index-1]}]
        set mean [expr {$mean + 0.5 * $step * ([lindex $powers $index] + [lindex $powers $index-1])}]
    }
    return [expr {$quarter * ([lindex $powers 0] + [lindex $powers end] + 2 * $mean)}]
}

# Threshold of the recovery device, as its distance from the reference
proc ulrec::estimate::threshold {data idle vdd} {
    set level [lindex [ulrec::measure::column $data v(evt)] 0]
    set value [expr {$idle eq "low" ? $level : $vdd - $level}]
    if {!($value > 0 && $value < $vdd)} {
        error "estimate: threshold [format %.4g $value] V lies outside 0 to $vdd V"
    }
    return $value
}

# Residual energy that a data change dumps, Eq. (2), weighted by the share of
# judged periods whose data changed.  In MPFAL the residual falls only to the
# diode level of X.
proc ulrec::estimate::residual_energy {c threshold share {floor 0.0}} {
    if {$share < 0 || $share > 1} {
        error "estimate: toggle share $share lies outside 0 to 1"
    }
    expr {0.5 * $c * max(0.0, $threshold ** 2 - $floor ** 2) * $share}
}

# Capacitance of one output and its parts, from the transient's ramps of the
# replica: Y with PWR in the first quarter, A alone in the fourth
proc ulrec::estimate::load {wave vdd freq fanout} {
    set quarter [expr {0.25 / $freq}]
    set c_out [capacitance $wave i(vey) 0.0 $quarter $vdd]
    set c_in [capacitance $wave i(veas) [expr {3 * $quarter}] [expr {4 * $quarter}] $vdd]
    return [list $c_out $c_in [expr {$c_out + $fanout * $c_in}]]
}

# Eq. (1) energies of the charge and the recovery, and the resistances that
# give them, R = E T / (C^2 V^2)
proc ulrec::estimate::ramps {sources c vdd freq} {
    set quarter [expr {0.25 / $freq}]
    set eq1 [expr {$c * $c * $vdd * $vdd / $quarter}]
    set found {}
    foreach part {charge recover} {
        set energy [path_energy [dict get $sources $part] $c $vdd]
        lappend found $energy [expr {$energy / $eq1}]
    }
    return $found
}

# Every figure of the estimate, in fJ, fF, V and kOhm.  sources is a dict of
# the waveform data (wave) and the three sweep files (leakage, charge,
# recover).
proc ulrec::estimate::figures {family sources vdd freq fanout share} {
    set idle [dict get [ulrec::chain::family $family] idle]
    lassign [load [dict get $sources wave] $vdd $freq $fanout] c_out c_in c
    lassign [ramps $sources $c $vdd $freq] charge r_charge recover r_recover
    set leakage [leakage_energy [dict get $sources leakage] [expr {0.25 / $freq}]]
    set threshold [threshold [dict get $sources leakage] $idle $vdd]
    set floor 0.0
    if {$family eq "mpfal"} {
        set floor [lindex [ulrec::measure::column [dict get $sources leakage] v(evx)] 0]
    }
    set residual [residual_energy $c $threshold $share $floor]
    set total [expr {$charge + $recover + $residual + $leakage}]
    set figures [dict create \
        estimate_fj [expr {1e15 * $total}] \
        estimate_charge_fj [expr {1e15 * $charge}] \
        estimate_recover_fj [expr {1e15 * $recover}] \
        estimate_residual_fj [expr {1e15 * $residual}] \
        estimate_leakage_fj [expr {1e15 * $leakage}] \
        c_out_ff [expr {1e15 * $c_out}] \
        c_in_ff [expr {1e15 * $c_in}] \
        c_load_ff [expr {1e15 * $c}] \
        vth_v $threshold \
        r_charge_kohm [expr {1e-3 * $r_charge}] \
        r_recover_kohm [expr {1e-3 * $r_recover}] \
        toggle_share $share]
    if {$family eq "mpfal"} {
        dict set figures diode_v $floor
    }
    return $figures
}

# Chain energy over the estimate, both in fJ
proc ulrec::estimate::ratio {energy estimate} {
    if {!($estimate > 0)} {
        error "estimate: the estimate $estimate fJ is not positive"
    }
    expr {$energy / $estimate}
}
