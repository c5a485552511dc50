# The threshold bench through signoff sim, at both corners and three temperatures

set threshold_corners {typ_1p20V_25C slow_1p08V_125C}
set threshold_temps {-40 27 125}
set threshold_lengths {0p13 0p18 0p25 0p35 0p50}
set threshold_names {ceiling_n floor_p vtn vtp}
foreach type {vtn vtp ceiling_n floor_p} {
    foreach length $threshold_lengths {
        lappend threshold_names ${type}_l$length
    }
}

# signoff sim empties the bench's run folders on every call, so the ss runs
# must come last for their sweep to be read.  The sweep is deleted first as
# well, so that the second reading can only come from a file this run wrote.
set threshold_sweep [file join $::root build signoff ulrec.sim.threshold spec threshold \
    slow_1p08V_125C_temp_-40.0 threshold_sweep.dat]
file delete $threshold_sweep

# figures by corner and temperature
proc threshold_runs {} {
    set runs [dict create]
    foreach corner $::threshold_corners {
        foreach record [simulate threshold --corner $corner --at temp=[join $::threshold_temps ,]] {
            lassign $record bench run_corner at figures
            if {$bench eq "threshold" && [dict exists $at temp]} {
                dict set runs $run_corner [expr {round([dict get $at temp])}] $figures
            }
        }
    }
    return $runs
}

proc threshold_figures {runs corner temp} {
    if {![dict exists $runs $corner $temp]} {
        return {}
    }
    dict get $runs $corner $temp
}

# every corner and temperature
proc threshold_missing {runs names} {
    set missing {}
    foreach corner $::threshold_corners {
        foreach temp $::threshold_temps {
            foreach name $names {
                if {![dict exists $runs $corner $temp $name]} {
                    lappend missing "$corner $temp $name"
                }
            }
        }
    }
    return $missing
}

# Every step to a longer channel where the threshold fails to fall, and every
# length whose figure is missing.  A missing figure breaks the chain, so the
# next one is compared with the last figure found.
proc threshold_rises {runs} {
    set found {}
    foreach corner $::threshold_corners {
        foreach temp $::threshold_temps {
            foreach type {vtn vtp} {
                set previous ""
                foreach length $::threshold_lengths {
                    set name ${type}_l$length
                    if {![dict exists $runs $corner $temp $name]} {
                        lappend found "$corner $temp $name missing"
                        continue
                    }
                    set value [dict get $runs $corner $temp $name]
                    if {$previous ne "" && $value >= $previous} {
                        lappend found "$corner $temp $name $value after $previous"
                    }
                    set previous $value
                }
            }
        }
    }
    return $found
}

# Gate voltage at which the current delivered by a drain or source supply
# first reaches target.  ngspice counts a supply's delivered current as
# negative, so a supply drawn the wrong way never reaches the target.  The
# crossing is interpolated on the log of the current, which is exact where
# the current is exponential in the gate voltage.
proc threshold_crossing {data column target} {
    set gates [ulrec::measure::column $data v-sweep]
    set currents [ulrec::measure::column $data $column]
    set last_gate ""
    foreach gate $gates current $currents {
        set current [expr {-$current}]
        if {$current >= $target} {
            if {$last_gate eq ""} {
                error "threshold: $column delivers $current A at the start of the sweep, past $target A"
            }
            if {$last_current <= 0} {
                error "threshold: $column delivers no current below its crossing of $target A"
            }
            set share [expr {log($target / $last_current) / log($current / $last_current)}]
            return [expr {$last_gate + $share * ($gate - $last_gate)}]
        }
        set last_gate $gate
        set last_current $current
    }
    error "threshold: $column never delivers $target A"
}

# threshold current, 100 nA a square
proc threshold_reading {path column width length} {
    threshold_crossing [ulrec::measure::read_data $path v-sweep] $column [expr {100e-9 * $width / $length}]
}

proc threshold_agree {first second} {
    expr {abs($first - $second) < 0.002}
}

# a current of 1 nA at 0 V rising a decade every 100 mV
proc threshold_exponential {} {
    set gates {}
    set currents {}
    for {set step 0} {$step <= 10} {incr step} {
        set gate [expr {0.05 * $step}]
        lappend gates $gate
        lappend currents [expr {-1e-9 * 10 ** ($gate / 0.1)}]
    }
    dict create v-sweep $gates i(vdn) $currents
}

set runs [threshold_runs]
set figures [threshold_figures $runs typ_1p20V_25C 27]

# levels at tt, 27 C

test threshold-1 {the bench prints its four levels and the ten thresholds against length} -body {
    lsort [dict keys $figures]
} -result [lsort $threshold_names]

# A follower's source sits a threshold from its gate, and the body effect
# makes that threshold larger than the one with source on the rail
test threshold-2 {the NMOS follower stops short of vdd - vtn, by less than 0.25 V} -body {
    set gap [expr {1.2 - [dict get $figures vtn] - [dict get $figures ceiling_n]}]
    expr {$gap > 0 && $gap < 0.25}
} -result 1

test threshold-3 {the PMOS follower stops above vtp, by less than 0.25 V} -body {
    set gap [expr {[dict get $figures floor_p] - [dict get $figures vtp]}]
    expr {$gap > 0 && $gap < 0.25}
} -result 1

test threshold-4 {both thresholds lie between 0.2 and 0.6 V} -body {
    list [expr {[dict get $figures vtn] > 0.2 && [dict get $figures vtn] < 0.6}] \
        [expr {[dict get $figures vtp] > 0.2 && [dict get $figures vtp] < 0.6}]
} -result {1 1}

# thresholds against length

test threshold-5 {every figure is printed at both corners and three temperatures} -body {
    threshold_missing $runs $threshold_names
} -result {}

test threshold-6 {a run without a figure is seen} -body {
    set cut $runs
    dict unset cut slow_1p08V_125C 125 vtp_l0p35
    threshold_missing $cut $threshold_names
} -result {{slow_1p08V_125C 125 vtp_l0p35}}

# The kit's devices show the reverse short-channel effect, so the threshold
# is highest at the shortest channel
test threshold-7 {both thresholds fall with every step in L, at both corners and three temperatures} -body {
    threshold_rises $runs
} -result {}

test threshold-8 {a flat step and a missing length are seen} -body {
    set flat $runs
    dict set flat typ_1p20V_25C -40 vtn_l0p25 [dict get $runs typ_1p20V_25C -40 vtn_l0p18]
    dict unset flat slow_1p08V_125C 27 vtp_l0p50
    threshold_rises $flat
} -match glob -result {{typ_1p20V_25C -40 vtn_l0p25 * after *} {slow_1p08V_125C 27 vtp_l0p50 missing}}

# second reading of one point

test threshold-9 {ss, -40 C: vtn at L = 0.25 um from the raw sweep within 2 mV of the measure} -body {
    set reading [threshold_reading $threshold_sweep i(vdn0p25) 0.96 0.25]
    threshold_agree $reading [dict get $runs slow_1p08V_125C -40 vtn_l0p25]
} -result 1

test threshold-10 {readings 2.1 mV apart disagree and 1.9 mV apart agree} -body {
    list [threshold_agree 0.4377 0.4398] [threshold_agree 0.4377 0.4396]
} -result {0 1}

test threshold-11 {the crossing of an exponential current is exact} -body {
    format %.6f [threshold_crossing [threshold_exponential] i(vdn) 100e-9]
} -result 0.200000

test threshold-12 {a target just past the end of the sweep fails} -body {
    threshold_crossing [threshold_exponential] i(vdn) 1.01e-4
} -returnCodes error -result {threshold: i(vdn) never delivers 1.01e-4 A}

test threshold-13 {a target already met at the start of the sweep fails} -body {
    threshold_crossing [threshold_exponential] i(vdn) 0.99e-9
} -returnCodes error -match glob -result {threshold: i(vdn) delivers * A at the start of the sweep, past 0.99e-9 A}

test threshold-14 {a supply drawn the wrong way never reaches the target} -body {
    set data [threshold_exponential]
    dict set data i(vdn) [lmap current [dict get $data i(vdn)] {expr {-$current}}]
    threshold_crossing $data i(vdn) 100e-9
} -returnCodes error -result {threshold: i(vdn) never delivers 100e-9 A}

test threshold-15 {a missing sweep file fails} -body {
    threshold_reading [file join $::root build signoff nokit threshold_sweep.dat] i(vdn0p25) 0.96 0.25
} -returnCodes error -match glob -result {measure: no waveform file *threshold_sweep.dat}

test threshold-16 {a garbled line in the sweep file fails} -setup {
    set out [file tempfile garbled threshold_sweep.dat]
    puts $out "v-sweep i(vdn0p25)\n0.0 -1e-15\n0.001 -1.1e-15 -2e-15\n0.002 -1.2e-15"
    close $out
} -body {
    threshold_reading $garbled i(vdn0p25) 0.96 0.25
} -cleanup {
    file delete $garbled
} -returnCodes error -match glob -result {measure: * line 3 has not 2 fields}

test threshold-17 {a sweep file without the column fails} -body {
    threshold_crossing [threshold_exponential] i(vdn0p25) 384e-9
} -returnCodes error -result {measure: the waveform file has no column i(vdn0p25)}
