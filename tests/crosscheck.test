# The chain figures against a second simulation of the same PFAL chain, whose
# figures ngspice's own measures read (benches/chain_pfal_meas.sp).  Both run
# through signoff sim on the extracted netlist.

set root [file dirname [file dirname [file normalize [info script]]]]

# figures of each bench at each fanout, from the summary lines of signoff sim
proc simulate {corner temp fanouts} {
    set command [list signoff sim signoff/ulrec.toml chain_pfal chain_pfal_meas --corner $corner \
        --at temp=$temp --at fanout=$fanouts --at freq=100e6]
    # The exit status is not read: it is 1 while the energy_ratio rows of
    # chain_pfal have no estimate to print.  Every figure must be on its line.
    set here [pwd]
    cd $::root
    catch {exec {*}$command 2>@1} output
    cd $here
    parse $output
}

# finite figures only: a range, none, nan or inf is left out, so it reads as missing
proc parse {output} {
    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(chain_pfal(?:_meas)?) \S+ .*fanout=([0-9.]+).*?: (.*)$} $line -> bench fanout text]} {
            continue
        }
        foreach item [split $text ,] {
            if {[regexp {^\s*(\w+)=(\S+)$} $item -> name value] && [ulrec::measure::finite $value]} {
                dict set found [expr {int($fanout)}] $bench $name $value
            }
        }
    }
    return $found
}

# each figure of chain_pfal and its check_ twin: the names that differ by
# more than 3 % of the larger one plus a floor (0.001 fJ, 0.2 percentage
# points), or at all for errors, with both values; a figure missing on either
# side is a difference
proc compare {found fanout names} {
    set differ {}
    foreach name $names {
        set floor [expr {[string match *_fj $name] ? 0.001 : 0.2}]
        if {![dict exists $found $fanout chain_pfal $name] || ![dict exists $found $fanout chain_pfal_meas check_$name]} {
            lappend differ "$name missing"
            continue
        }
        set first [dict get $found $fanout chain_pfal $name]
        set second [dict get $found $fanout chain_pfal_meas check_$name]
        if {$name eq "errors" ? $first != $second : abs($first - $second) > 0.03 * max(abs($first), abs($second)) + $floor} {
            lappend differ "$name $first against $second"
        }
    }
    return $differ
}

set typical [simulate typ_1p20V_25C 27 1,10]
set slow [simulate slow_1p08V_125C 125 10]
set energy {energy_fj energy_pwr_fj energy_ref_fj energy_ports_fj}
set levels {errors hold_high_pct hold_low_pct}

test crosscheck-1 {PFAL, tt, 27 C, fanout 1: energy and its parts} -body {
    compare $typical 1 $energy
} -result {}

test crosscheck-2 {PFAL, tt, 27 C, fanout 10: energy and its parts, with the PWR part negative} -body {
    list [compare $typical 10 $energy] [expr {[dict get $typical 10 chain_pfal energy_pwr_fj] < 0}]
} -result {{} 1}

test crosscheck-3 {PFAL, ss, 125 C, fanout 10: errors and hold levels} -body {
    compare $slow 10 $levels
} -result {}

test crosscheck-4 {the comparison sees a port part of the wrong sign} -body {
    set flipped $typical
    dict set flipped 10 chain_pfal energy_ports_fj [expr {-[dict get $typical 10 chain_pfal energy_ports_fj]}]
    llength [compare $flipped 10 {energy_ports_fj}]
} -result 1

test crosscheck-5 {the comparison sees a figure missing from the second reading} -body {
    set cut $slow
    dict unset cut 10 chain_pfal_meas check_hold_low_pct
    compare $cut 10 {hold_low_pct}
} -result {{hold_low_pct missing}}

test crosscheck-6 {errors must agree exactly} -body {
    set off $slow
    dict set off 10 chain_pfal errors 32
    dict set off 10 chain_pfal_meas check_errors 31
    compare $off 10 {errors}
} -result {{errors 32 against 31}}

test crosscheck-7 {an infinite or unreadable figure reads as missing} -body {
    set found [parse "chain_pfal typ fanout=1.0 temp=27.0: energy_fj=inf, errors=0
chain_pfal_meas typ fanout=1.0 temp=27.0: check_energy_fj=1e400, check_errors=none"]
    compare $found 1 {energy_fj errors}
} -result {{energy_fj missing} {errors missing}}
