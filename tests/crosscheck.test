# The chain figures against a second simulation of the same PFAL chain, whose
# figures ngspice's own measures read (benches/chain_pfal_meas.sp), and the
# estimate's thresholds against the threshold bench.  All run through signoff
# sim on the extracted netlist.

set root [file dirname [file dirname [file normalize [info script]]]]

# figures of each chain bench at each fanout
proc chains {corner temp fanouts {benches {chain_pfal chain_pfal_meas}}} {
    parse [simulate {*}$benches --corner $corner --at temp=$temp --at fanout=$fanouts --at freq=100e6]
}

proc parse {records} {
    set found [dict create]
    foreach record $records {
        lassign $record bench corner at figures
        if {![regexp {^chain_[im]?pfal(_meas)?$} $bench] || ![dict exists $at fanout]} { continue }
        dict for {name value} $figures {
            dict set found [expr {int([dict get $at fanout])}] $bench $name $value
        }
    }
    return $found
}

# each figure of chain_pfal and its check_ twin: the names that differ by
# more than 3 % of the larger one plus a floor (0.001 fJ, 0.01 fF, 0.2
# percentage points), or at all for error counts, with both values; a figure
# missing on either side is a difference
proc compare {found fanout names} {
    set differ {}
    foreach name $names {
        set floor [expr {[string match *_fj $name] ? 0.001 : [string match *_ff $name] ? 0.01 : 0.2}]
        if {![dict exists $found $fanout chain_pfal $name] || ![dict exists $found $fanout chain_pfal_meas check_$name]} {
            lappend differ "$name missing"
            continue
        }
        set first [dict get $found $fanout chain_pfal $name]
        set second [dict get $found $fanout chain_pfal_meas check_$name]
        if {[string match *errors $name] ? $first != $second : abs($first - $second) > 0.03 * max(abs($first), abs($second)) + $floor} {
            lappend differ "$name $first against $second"
        }
    }
    return $differ
}

set typical [chains typ_1p20V_25C 27 1,10]
set others [chains typ_1p20V_25C 27 1 {chain_ipfal chain_mpfal}]
set slow [chains slow_1p08V_125C 125 10]

# threshold bench at the same corner and temperature: vtp, vtn and the two
# follower levels of 1 um devices at 100 nA a square
set followers [lindex [simulate threshold --corner typ_1p20V_25C --at temp=27] 0 3]
set energy {energy_fj energy_pwr_fj energy_ref_fj energy_ports_fj}
set levels {errors hold_high_pct hold_low_pct all_stage_errors stage5_hold_high_pct stage5_hold_low_pct}

test crosscheck-1 {PFAL, tt, 27 C, fanout 1: energy and its parts} -body {
    compare $typical 1 $energy
} -result {}

test crosscheck-2 {PFAL, tt, 27 C, fanout 10: energy and its parts, with the PWR part negative} -body {
    list [compare $typical 10 $energy] [expr {[dict get $typical 10 chain_pfal energy_pwr_fj] < 0}]
} -result {{} 1}

test crosscheck-3 {PFAL, ss, 125 C, fanout 10: errors and hold levels of stage 3, of every stage and of stage 5} -body {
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

test crosscheck-6b {every stage's errors must agree exactly too} -body {
    set off $slow
    dict set off 10 chain_pfal all_stage_errors 3
    dict set off 10 chain_pfal_meas check_all_stage_errors 2
    compare $off 10 {all_stage_errors}
} -result {{all_stage_errors 3 against 2}}

test crosscheck-7 {an infinite or unreadable figure reads as missing} -body {
    set found [parse [summaries "chain_pfal typ fanout=1.0 temp=27.0: energy_fj=inf, errors=0
chain_pfal_meas typ fanout=1.0 temp=27.0: check_energy_fj=1e400, check_errors=none"]]
    compare $found 1 {energy_fj errors}
} -result {{energy_fj missing} {errors missing}}

test crosscheck-8 {PFAL, tt, 27 C: the estimate's capacitances against ngspice's own integrals} -body {
    list [compare $typical 1 {c_out_ff c_in_ff}] [compare $typical 10 {c_out_ff c_in_ff}]
} -result {{} {}}

# The threshold device of the estimate is narrower (0.6 um against 1 um) at
# the same current a square, so the levels differ by the narrow-width effect
# only.  IPFAL's threshold is a distance below VDD: a level read from the
# wrong rail would be 0.24 V off.
# follower level of the threshold bench at the length of a cell's recovery device
proc follower {followers type cell} {
    lassign [ulrec::estimate::recovery_device [ulrec::estimate::devices [file join $::root cells $cell.spice]]] model parameters
    set length [string map {. p} [format %.2f [expr {[ulrec::estimate::number [dict get $parameters l]] * 1e6}]]]
    set name ${type}_l$length
    if {![dict exists $followers $name]} {
        error "crosscheck: the threshold bench prints no $name"
    }
    dict get $followers $name
}

test crosscheck-9 {tt, 27 C: PFAL's threshold within 30 mV of the PMOS follower level, IPFAL's of VDD less the NMOS follower level, each at its recovery device's length} -body {
    set pfal [dict get $typical 1 chain_pfal vth_v]
    set ipfal [dict get $others 1 chain_ipfal vth_v]
    list [expr {abs($pfal - [follower $followers floor_p ulrec_pfal_inv_1]) < 0.03}] \
        [expr {abs($ipfal - (1.2 - [follower $followers ceiling_n ulrec_ipfal_inv_1])) < 0.03}]
} -result {1 1}

test crosscheck-9b {a recovery device at a length the threshold bench does not read fails} -body {
    follower [dict remove $followers ceiling_n_l0p35] ceiling_n ulrec_ipfal_inv_1
} -returnCodes error -result {crosscheck: the threshold bench prints no ceiling_n_l0p35}

# MPFAL's diode carries the same current a square as the threshold bench's
# NMOS, with its drain at its gate rather than at VDD, so it sits a little
# higher by the drain's lesser pull on the threshold
test crosscheck-10 {tt, 27 C: MPFAL's diode level between the NMOS threshold and 60 mV above it} -body {
    set gap [expr {[dict get $others 1 chain_mpfal diode_v] - [dict get $followers vtn]}]
    expr {$gap > 0 && $gap < 0.06}
} -result 1

# The calibration bench's port case and its resistor path are judged by no
# row: the port case catches a port term of the wrong sign or left out
# (2 and 3 times the hand value), and the path reads a known 5 kOhm and 6 fF
# through the estimate's own sources, sweeps and arithmetic.
set calibration [lindex [simulate energy_cal] 0 3]

test crosscheck-11 {the port case within 5 % of its hand value} -body {
    set ratio [dict get $calibration port_ratio]
    expr {$ratio > 0.95 && $ratio < 1.05}
} -result 1

test crosscheck-12 {the estimate reads the resistor path as 6 fF and 5 kOhm, within 2 and 5 %} -body {
    list [expr {abs([dict get $calibration path_c_ff] - 6.0) < 0.12}] \
        [expr {abs([dict get $calibration path_r_charge_kohm] - 5.0) < 0.25}] \
        [expr {abs([dict get $calibration path_r_recover_kohm] - 5.0) < 0.25}]
} -result {1 1 1}
