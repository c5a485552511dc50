# Energy estimate: the replica in the deck, and each term against its hand value

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set quarter 2.5e-9
set vdd 1.2

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# reversed rows: the same sweep, read from its last point
proc reversed {columns} {
    dict map {name values} $columns { lreverse $values }
}

test estimate-1 {the recovery device of each inverter is its PWR-side latch device} -body {
    lmap cell {ulrec_pfal_inv_1 ulrec_ipfal_inv_1 ulrec_mpfal_inv_1} {
        lassign [ulrec::estimate::recovery_device [ulrec::estimate::devices [file join $root cells $cell.spice]]] model parameters
        list $model [dict get $parameters w] [dict get $parameters l]
    }
} -result {{sg13_lv_pmos 0.6u 0.13u} {sg13_lv_nmos 0.96u 0.35u} {sg13_lv_pmos 0.3u 0.13u}}

test estimate-2 {only MPFAL has a diode, of 0.55 um} -body {
    lmap cell {ulrec_pfal_inv_1 ulrec_mpfal_inv_1} {
        lindex [ulrec::estimate::diode_device [ulrec::estimate::devices [file join $root cells $cell.spice]]] 1
    }
} -result {{} {w 0.55u l 0.13u ng 1 m 1}}

test estimate-3 {a schematic with two PWR-side devices on Y_N is refused} -body {
    ulrec::estimate::recovery_device {
        {XP1 Y Y_N PWR VDD sg13_lv_pmos {w 0.6u l 0.13u}}
        {XP9 PWR Y_N Y VDD sg13_lv_pmos {w 0.6u l 0.13u}}
    }
} -returnCodes error -result {estimate: 2 devices with the gate on Y_N join Y and PWR, not one}

test estimate-4 {a missing schematic and a garbled parameter are refused} -body {
    list [catch {ulrec::estimate::devices [file join $cases no_such.spice]} one] $one \
        [catch {ulrec::estimate::devices [file join $cases estimate_garbled.spice]} two] $two
} -result {1 {estimate: no schematic */no_such.spice} 1 {estimate: unreadable parameter 'w:0.6u' in */estimate_garbled.spice}} -match glob

test estimate-5 {the threshold current is 100 nA a square, and a size without a number is refused} -body {
    list [format %.6g [ulrec::estimate::threshold_current {w 0.6u l 0.13u}]] \
        [format %.6g [ulrec::estimate::threshold_current {w 0.6u l 0.13u m 2}]] \
        [catch {ulrec::estimate::threshold_current {w 0.6x l 0.13u}} message] $message \
        [catch {ulrec::estimate::threshold_current {l 0.13u}} message] $message
} -result {4.61538e-07 9.23077e-07 1 {estimate: '0.6x' is not a number} 1 {estimate: the device has no w}}

test estimate-6 {the deck's replica: the cell of the chain, its threshold device in its own body bias and on its own supply} -body {
    set pfal [ulrec::chain::deck pfal test]
    set ipfal [ulrec::chain::deck ipfal test]
    list [regexp -line {^XE ea ean ep ey eyn edd ess ulrec_pfal_inv_1$} $pfal] \
        [regexp -line {^XEVT 0 0 evt evd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1$} $pfal] \
        [regexp -line {^XEVT evd evd evt 0 sg13_lv_nmos w=0.96u l=0.35u ng=1 m=1$} $ipfal] \
        [regexp -line {^IEVT evt 0 2.74286e-07$} $ipfal] \
        [regexp -line {^XEVX} $pfal] [regexp -line {^XEVX evx evx 0 0 } [ulrec::chain::deck mpfal test]]
} -result {1 1 1 1 0 1}

# MPFAL's complementary output holds at node X, which is also the gate of
# its recovering PMOS at the end of recovery
test estimate-6b {MPFAL's replica holds Y_N at the diode level, and its threshold device's gate there too} -body {
    set mpfal [ulrec::chain::deck mpfal test]
    list [regexp -line {^BEN eynt 0 V=0\+\(v\(evx\)-0\)\*v\(eh\)$} $mpfal] [regexp -line {^XEVT 0 evx evt evd sg13_lv_pmos } $mpfal] \
        [regexp -line {^BEN eynt 0 V=0\+\(0-0\)\*v\(eh\)$} [ulrec::chain::deck pfal test]] \
        [regexp -line {^BEN eynt 0 V=vdd\+\(vdd-vdd\)\*v\(eh\)$} [ulrec::chain::deck ipfal test]]
} -result {1 1 1 1}

# PFAL's charge pulls current out of Y, IPFAL's pushes it in
test estimate-7 {after the transient: the leakage sweep with Y held and Y_N at the reference, then both ramps with Y free, in opposite directions} -body {
    set control [lrange [split [string trim [ulrec::chain::deck ipfal test]] \n] end-15 end]
    lmap line $control { lrange $line 0 1 }
} -result {{alter veon} {alter veh} {dc veu} {wrdata estimate_leakage.dat} {alter rey} {alter veh} {alter veon} {alter ved} {dc veu} {wrdata estimate_charge.dat} {alter veon} {alter ved} {dc veu} {wrdata estimate_recover.dat} .endc .end}

test estimate-8 {IPFAL charges with the current into Y and recovers with it out} -body {
    set deck [ulrec::chain::deck ipfal test]
    list [regexp {alter veon dc = 1\nalter ved dc = -1\ndc veu 0 1 0.025 vek 0 7 1\nwrdata estimate_charge.dat} $deck] \
        [regexp {alter veon dc = 0\nalter ved dc = 1\ndc veu 0 1 0.025 vek 0 7 1\nwrdata estimate_recover.dat} $deck]
} -result {1 1}

test estimate-9 {a ramp of 1.2 V in 2.5 ns with 2.4 uA flowing is 5 fF} -body {
    set data [dict create time {0 1e-9 2.5e-9 3e-9} i(vey) {2.4e-6 2.4e-6 2.4e-6 0}]
    format %.6g [ulrec::estimate::capacitance $data i(vey) 0 $quarter $vdd]
} -result 5e-15

test estimate-10 {a window with no charge is refused} -body {
    set data [dict create time {0 1e-9 2.5e-9} i(vey) {0 0 0}]
    ulrec::estimate::capacitance $data i(vey) 0 $quarter $vdd
} -returnCodes error -result {estimate: no charge flows on i(vey) from 0 to 2.5e-9}

# Eq. (1) for a linear resistor: the drop is I R over the whole travel, so
# the energy is C I R V = R C^2 V^2 / T, less the part of the travel that the
# clip to the rails cuts off (I R at one end)
test estimate-11 {a 5 kOhm path at 6 fF gives R C^2 V^2 / T, in both directions and both row orders} -body {
    set c 6e-15
    set current [expr {$c * $vdd / $quarter}]
    set hand [expr {5e3 * $c ** 2 * $vdd ** 2 / $quarter}]
    set clipped [expr {$hand * ($vdd - $current * 5e3) / $vdd}]
    set results {}
    foreach direction {1 -1} {
        set sweep [resistor_sweep 5e3 $direction]
        foreach data [list $sweep [reversed $sweep]] {
            set energy [ulrec::estimate::path_energy $data $c $vdd]
            lappend results [near $energy $clipped] [near $energy $hand 0.03]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

test estimate-12 {twice the resistance gives twice the energy, less the longer clipped end} -body {
    set current [expr {10e-15 * $vdd / $quarter}]
    set one [ulrec::estimate::path_energy [resistor_sweep 2e3 1] 10e-15 $vdd]
    set two [ulrec::estimate::path_energy [resistor_sweep 4e3 1] 10e-15 $vdd]
    set hand [expr {2 * ($vdd - $current * 4e3) / ($vdd - $current * 2e3)}]
    list [format %.4f [expr {$two / $one}]] [format %.4f $hand]
} -result {1.9839 1.9839}

test estimate-13 {a capacitance just inside the sweep's range is taken, just outside refused} -body {
    set sweep [resistor_sweep 5e3 1]
    list [expr {[ulrec::estimate::path_energy $sweep 1.001e-15 $vdd] > 0}] \
        [expr {[ulrec::estimate::path_energy $sweep 127.9e-15 $vdd] > 0}] \
        [catch {ulrec::estimate::path_energy $sweep 0.999e-15 $vdd} low] $low \
        [catch {ulrec::estimate::path_energy $sweep 128.1e-15 $vdd} high] $high
} -result {1 1 1 {estimate: 0.999 fF lies outside the sweep's 1 to 128 fF} 1 {estimate: 128.1 fF lies outside the sweep's 1 to 128 fF}}

test estimate-14 {a sweep without the rows around the capacitance is refused} -body {
    ulrec::estimate::path_energy [resistor_sweep 5e3 1 {0 1 2 4 5 6 7}] 10e-15 $vdd
} -returnCodes error -result {estimate: the sweep has no points at k = 3}

# A sweep that forced no current reads no drop, and one whose output sat
# below the rails never moves once clipped
test estimate-14b {a sweep with no drop across the path, or with an output that never moves, is refused} -body {
    set flat [resistor_sweep 0.0 1]
    set pinned [resistor_sweep 5e3 1]
    dict set pinned v(ey) [lrepeat [llength [dict get $pinned v(ey)]] -0.3]
    list [catch {ulrec::estimate::path_energy $flat 6e-15 $vdd} one] $one \
        [catch {ulrec::estimate::path_energy $pinned 6e-15 $vdd} two] $two
} -result {1 {estimate: no voltage across the charging path at 6 fF} 1 {estimate: the output moves 0 V over the sweep}}

# The forced current of the k = 0 sweep is that of 1 fF on the ramp:
# 1 fF x 1.2 V / 2.5 ns = 0.48 uA
test estimate-14c {the deck's forced current at k = 0 charges 1 fF along a 2.5 ns ramp at 100 MHz} -body {
    regexp -line {^BEI ey 0 I=(.*)$} [ulrec::chain::deck pfal test] -> expression
    set expression [string map {v(ed) 1 v(ek) 0 freq 100e6 vdd 1.2} $expression]
    format %.4g [expr $expression]
} -result 4.8e-07

test estimate-15 {a drop between two sweeps is read geometrically, so a drop in proportion to the current is exact} -body {
    list [format %.6g [ulrec::estimate::between 1.0 2.0 0.5]] [format %.6g [ulrec::estimate::between -1.0 -4.0 0.5]] \
        [format %.6g [ulrec::estimate::between -1.0 1.0 0.25]]
} -result {1.41421 -2 -0.5}

# leakage: hold and idle quarters at their levels, each ramp at its mean
test estimate-16 {a constant 1 uW of leakage costs 10 fJ over a 10 ns cycle} -body {
    set data [dict create v(eu) {0 0.5 1} v(ep) {1 1 1} i(veps) {1e-6 1e-6 1e-6}]
    foreach name {v(ey) i(vey) v(ea) i(veas) v(ean) i(veans) v(eyn) i(ven) v(edd) i(vedd)} {
        dict set data $name {0 0 0}
    }
    format %.6g [expr {1e15 * [ulrec::estimate::leakage_energy $data $quarter]}]
} -result 10

test estimate-17 {leakage power rising with PWR: nothing in idle, all in hold, half on each ramp} -body {
    set data [dict create v(eu) {0 0.5 1} v(ep) {0 0.6 1.2} i(veps) {1e-6 1e-6 1e-6}]
    foreach name {v(ey) i(vey) v(ea) i(veas) v(ean) i(veans) v(eyn) i(ven)} {
        dict set data $name {0 0 0}
    }
    # VDD's source gives 1 uA at 1.2 V, with the sign of a supply
    dict set data v(edd) {1.2 1.2 1.2}
    dict set data i(vedd) {-1e-6 -1e-6 -1e-6}
    format %.6g [expr {1e15 * [ulrec::estimate::leakage_energy $data $quarter]}]
} -result 18

test estimate-18 {a leakage sweep that stops short of the active level is refused} -body {
    set data [dict create v(eu) {0 0.5 0.9}]
    foreach name {v(ep) i(veps) v(ey) i(vey) v(ea) i(veas) v(ean) i(veans) v(eyn) i(ven) v(edd) i(vedd)} {
        dict set data $name {0 0 0}
    }
    ulrec::estimate::leakage_energy $data $quarter
} -returnCodes error -result {estimate: the leakage sweep does not run from idle to active}

test estimate-19 {PFAL reads its threshold from VSS, IPFAL from VDD} -body {
    list [ulrec::estimate::threshold [dict create v(evt) {0.5}] low 1.2] \
        [format %.3f [ulrec::estimate::threshold [dict create v(evt) {0.7}] high 1.2]]
} -result {0.5 0.500}

test estimate-20 {a threshold outside the rails, or a missing one, is refused} -body {
    list [catch {ulrec::estimate::threshold [dict create v(evt) {-0.1}] low 1.2} one] $one \
        [catch {ulrec::estimate::threshold [dict create v(evt) {1.3}] high 1.2} two] $two \
        [catch {ulrec::estimate::threshold [dict create v(evx) {0.4}] low 1.2} three] $three
} -result {1 {estimate: threshold -0.1 V lies outside 0 to 1.2 V} 1 {estimate: threshold -0.1 V lies outside 0 to 1.2 V} 1 {measure: the waveform file has no column v(evt)}} -match glob

# Eq. (2): one half C Vth^2 a change of data
test estimate-21 {10 fF at 0.5 V dumps 1.25 fJ a change, 0.625 fJ at a share of one half} -body {
    list [format %.4g [expr {1e15 * [ulrec::estimate::residual_energy 10e-15 0.5 1]}]] \
        [format %.4g [expr {1e15 * [ulrec::estimate::residual_energy 10e-15 0.5 0.5]}]]
} -result {1.25 0.625}

test estimate-22 {MPFAL's residual falls to the diode level: a diode below and above the threshold} -body {
    list [format %.4g [expr {1e15 * [ulrec::estimate::residual_energy 10e-15 0.5 1 0.3]}]] \
        [format %.4g [expr {1e15 * [ulrec::estimate::residual_energy 10e-15 0.3 1 0.5]}]]
} -result {0.8 0}

test estimate-23 {a toggle share outside 0 to 1 is refused} -body {
    ulrec::estimate::residual_energy 10e-15 0.5 1.5
} -returnCodes error -result {estimate: toggle share 1.5 lies outside 0 to 1}

test estimate-24 {the ratio keeps the digits that tell each band edge apart} -body {
    lmap energy {0.9998 1.0002 3.9998 4.0002 1.4998 2.6602} {
        format %.6g [ulrec::estimate::ratio $energy 2.0]
    }
} -result {0.4999 0.5001 1.9999 2.0001 0.7499 1.3301}

test estimate-24b {the ratio is energy over estimate, not the other way round} -body {
    list [format %.6g [ulrec::estimate::ratio 1.0 4.0]] [format %.6g [ulrec::estimate::ratio 4.0 1.0]]
} -result {0.25 4}

test estimate-25 {an estimate that is not positive gives no ratio} -body {
    ulrec::estimate::ratio 0.8 0.0
} -returnCodes error -result {estimate: the estimate 0.0 fJ is not positive}

test estimate-26 {the toggle share of the bench's own stimulus over its judged periods} -body {
    set bits [ulrec::chain::bits]
    set toggles 0
    for {set n 2} {$n < 34} {incr n} {
        incr toggles [expr {[lindex $bits $n] != [lindex $bits $n-1]}]
    }
    list $toggles [ulrec::chain::toggle_share $bits 100e6 [ulrec::chain::energy_window 100e6]]
} -result {20 0.625}

test estimate-27 {a window a quarter late, or one period short of its count, is refused} -body {
    lassign [ulrec::chain::energy_window 100e6] start end count
    set bits [ulrec::chain::bits]
    list [catch {ulrec::chain::toggle_share $bits 100e6 [list [expr {$start + 2.5e-9}] [expr {$end + 2.5e-9}] $count]} late] $late \
        [catch {ulrec::chain::toggle_share $bits 100e6 [list $start [expr {$end - 1e-8}] $count]} short] $short
} -result {1 {chain: the energy window * does not hold 32 whole periods from an evaluation of stage 3} 1 {chain: the energy window * does not hold 32 whole periods from an evaluation of stage 3}} -match glob

test estimate-28 {a window past the stimulus is refused} -body {
    ulrec::chain::toggle_share [lrange [ulrec::chain::bits] 0 20] 100e6 [ulrec::chain::energy_window 100e6]
} -returnCodes error -result {chain: the energy window covers bits 2 to 33 of 21}
