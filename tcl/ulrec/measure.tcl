# Figures of a chain run, from the waveform file that the deck writes with
# wrdata.  Levels are read at interpolated times, so that no figure hangs on
# the simulator's step grid.

namespace eval ulrec::measure {}

# Waveform file: a header of vector names, then one row of numbers a time
# point.  Returns a dict of column name to list of values.  A DC sweep's file
# starts with its own scale, whose values may go back where an outer sweep
# steps.
proc ulrec::measure::read_data {path {scale time}} {
    if {![file exists $path]} {
        error "measure: no waveform file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set lines [split [string trim $text] \n]
    set names [lindex $lines 0]
    if {[lindex $names 0] ne $scale} {
        error "measure: $path has no header that starts with $scale"
    }
    set count [llength $names]
    set columns [lrepeat $count {}]
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} fields] || $fields != $count} {
            error "measure: $path line $number has not $count fields"
        }
        set index 0
        foreach value $line {
            if {![finite $value]} {
                error "measure: $path line $number: '$value' is not a finite number"
            }
            lset columns $index end+1 $value
            incr index
        }
        set time [lindex $line 0]
        if {$scale eq "time" && $time < $last} {
            error "measure: $path line $number goes back in time"
        }
        set last $time
    }
    if {$number < 3} {
        error "measure: $path holds fewer than two time points"
    }
    set data [dict create]
    foreach name $names column $columns {
        dict set data [string tolower $name] $column
    }
    return $data
}

# Tcl reads nan, inf and 1e400 as doubles
proc ulrec::measure::finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value] && abs($value) < 1e300}
}

proc ulrec::measure::column {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} {
        error "measure: the waveform file has no column $name"
    }
    return [dict get $data $name]
}

# Index of the last time point at or before time; the time must lie inside
# the run
proc ulrec::measure::locate {times time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: time $time lies outside the run ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc ulrec::measure::at {data name time} {
    set times [column $data time]
    set values [column $data $name]
    set index [locate $times $time]
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Values of a column over a window: the interpolated ends and every time
# point between them
proc ulrec::measure::window {data name start end} {
    if {$end <= $start} {
        error "measure: empty window $start to $end"
    }
    set times [column $data time]
    set values [column $data $name]
    set first [expr {[locate $times $start] + 1}]
    set last [locate $times $end]
    set found [list [at $data $name $start]]
    for {set index $first} {$index <= $last} {incr index} {
        lappend found [lindex $values $index]
    }
    lappend found [at $data $name $end]
    return $found
}

# Errors and hold levels of one stage.  holds is a list of {bit mid start end
# level} (see ulrec::chain::holds), outputs the Y and Y_N columns, reference
# the voltage of the output's reference rail, sense +1 where an asserted output
# rises from it (PFAL, MPFAL) and -1 where it falls (IPFAL), amplitude the PWR
# swing.  The asserted output is Y where its level differs from the level of
# the reference, else Y_N.
proc ulrec::measure::holds {data holds outputs reference sense amplitude} {
    if {$amplitude <= 0} {
        error "measure: amplitude $amplitude is not positive"
    }
    if {![llength $holds]} {
        error "measure: no holds to judge"
    }
    lassign $outputs y y_n
    set reference_level [expr {$sense < 0}]
    set errors 0
    set high Inf
    set low -Inf
    set wrong {}
    foreach hold $holds {
        lassign $hold bit mid start end level
        if {$level != $reference_level} {
            set asserted $y
            set other $y_n
        } else {
            set asserted $y_n
            set other $y
        }
        set true_mid [expr {$sense * ([at $data $asserted $mid] - $reference) / $amplitude}]
        set other_mid [expr {abs([at $data $other $mid] - $reference) / $amplitude}]
        if {$true_mid < 0.5 || $other_mid > 0.5} {
            incr errors
            lappend wrong $bit
        }
        foreach value [window $data $asserted $start $end] {
            set high [expr {min($high, $sense * ($value - $reference) / $amplitude)}]
        }
        foreach value [window $data $other $start $end] {
            set low [expr {max($low, abs($value - $reference) / $amplitude)}]
        }
    }
    return [dict create errors $errors hold_high_pct [expr {100.0 * $high}] \
        hold_low_pct [expr {100.0 * $low}] wrong $wrong]
}

# Trapezoidal integral of the sum of sign * v * i over the terminals, from
# start to end.  terminals is a flat list of voltage column, current column
# and sign.
proc ulrec::measure::energy {data terminals start end} {
    if {![llength $terminals] || [llength $terminals] % 3} {
        error "measure: terminals come as voltage, current and sign"
    }
    set times [window $data time $start $end]
    set total 0.0
    foreach {voltage current sign} $terminals {
        if {$sign != 1 && $sign != -1} {
            error "measure: sign $sign of $current is not 1 or -1"
        }
        set power {}
        foreach v [window $data $voltage $start $end] i [window $data $current $start $end] {
            lappend power [expr {$sign * $v * $i}]
        }
        set sum [trapezoid $times $power]
        dict set parts $current $sum
        set total [expr {$total + $sum}]
    }
    dict set parts total $total
    return $parts
}

# Integral of one column over time, from start to end
proc ulrec::measure::integral {data name start end} {
    trapezoid [window $data time $start $end] [window $data $name $start $end]
}

proc ulrec::measure::trapezoid {times values} {
    set sum 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set step [expr {[lindex $times $index] - [lindex $times $index-1]}]
        set sum [expr {$sum + 0.5 * $step * ([lindex $values $index] + [lindex $values $index-1])}]
    }
    return $sum
}

# Worst sum of the currents into a cell over the run, and the largest single
# terminal current.  The currents of every terminal must add up to zero, so a
# sense source drawn the wrong way round shows here.
proc ulrec::measure::balance {data terminals} {
    set columns {}
    set signs {}
    foreach {voltage current sign} $terminals {
        lappend columns [column $data $current]
        lappend signs $sign
    }
    set worst 0.0
    set peak 0.0
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set sum 0.0
        foreach values $columns sign $signs {
            set value [lindex $values $index]
            set sum [expr {$sum + $sign * $value}]
            set peak [expr {max($peak, abs($value))}]
        }
        set worst [expr {max($worst, abs($sum))}]
    }
    return [list $worst $peak]
}
