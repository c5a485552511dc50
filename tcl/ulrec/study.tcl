# Energy-versus-frequency and mismatch-yield studies: reading signoff's run
# folders, judging each run, the working range, the crossover against the
# static chain and the yield over mismatch draws.

namespace eval ulrec::study {
    variable values [dict create \
        frequencies {1e6 3e6 1e7 3e7 1e8 3e8 5e8 1e9} \
        finer_step  1.25 \
        temperatures {-40 27 125} \
        fanouts     {1 10} \
        wire        5e-15 \
        mismatch_seeds {101 130} \
        mismatch_temperatures {-40 27} \
        mismatch_freq 1e8 \
        static_cell sg13g2_inv_1 \
    ]

    # columns of the result files, which the datasheets read too
    variable headers [dict create \
        energy {cell chain corner temp fanout freq_hz energy_fj errors all_stage_errors hold_high_pct
            hold_low_pct stage5_hold_high_pct stage5_hold_low_pct works} \
        operating {cell chain corner temp fanout lowest_hz highest_hz first_fail_hz failing_between_hz
            static_cheaper_above_hz static_cheaper_below_hz} \
        mismatch {cell corner temp fanout draws working yield_pct worst_seed worst_hold_high_pct
            worst_hold_low_pct worst_stage5_hold_high_pct worst_stage5_hold_low_pct worst_all_stage_errors} \
    ]

    # figures that every chain run must print, and those of the static chain
    variable chain_figures {errors all_stage_errors hold_high_pct hold_low_pct
        stage5_hold_high_pct stage5_hold_low_pct energy_fj}
    variable static_figures {errors all_stage_errors energy_fj}
}

proc ulrec::study::get {key} {
    variable values
    if {![dict exists $values $key]} {
        error "study: no value for '$key'"
    }
    return [dict get $values $key]
}

proc ulrec::study::header {kind} {
    variable headers
    if {![dict exists $headers $kind]} {
        error "study: no result file of kind '$kind'"
    }
    dict get $headers $kind
}

proc ulrec::study::number {value what} {
    if {![ulrec::measure::finite $value]} {
        error "study: $what '$value' is not a number"
    }
    return $value
}

# Run folders

# Settings of one run from the header that signoff writes into run.sp: the
# process from its first line, then .option seed, .temp and each .param up
# to the deck's own text
proc ulrec::study::run_settings {folder} {
    set path [file join $folder run.sp]
    if {![file exists $path]} {
        error "study: no deck $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    if {![regexp {^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C$} [lindex $lines 0] -> process vdd temp]} {
        error "study: $path does not start with signoff's header line"
    }
    set settings [dict create process $process vdd [number $vdd "vdd of $path"] temp [number $temp "temperature of $path"]]
    foreach line [lrange $lines 1 end] {
        if {[string match ".include cells.spice" $line]} {
            break
        }
        if {[regexp {^\.option seed=(\d+)} $line -> seed]} {
            dict set settings seed $seed
        } elseif {[regexp {^\.param (\w+)=(\S+)$} $line -> name value]} {
            dict set settings $name [number $value "$name of $path"]
        }
    }
    foreach name {seed freq} {
        if {![dict exists $settings $name]} {
            error "study: $path sets no $name before its cells"
        }
    }
    return $settings
}

# Figures of one run from its post.log, "name = number" a line.  The chain's
# note that it could not make its energy estimate is the one other line
# allowed, since the studies read no estimate.
proc ulrec::study::run_figures {folder names} {
    set path [file join $folder post.log]
    if {![file exists $path]} {
        error "study: no figures $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [ulrec::measure::finite $value]} {
            dict set figures $name $value
        } elseif {![string match "chain_figures: no estimate: *" $line]} {
            error "study: unreadable line in $path: $line"
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "study: $path has no $name"
        }
    }
    return $figures
}

# Every run folder under a signoff sim output folder, for one bench
proc ulrec::study::run_folders {out bench} {
    set folders [lsort [glob -nocomplain -type d -directory [file join $out spec $bench] *]]
    if {![llength $folders]} {
        error "study: no runs of $bench under $out"
    }
    return $folders
}

# Judging

# Limits of the hold rows from the specification, the same for stage 3 and
# stage 5: {high_min low_max}
proc ulrec::study::hold_limits {path family} {
    set high [ulrec::limits::spec $path ${family}_hold_high]
    set low [ulrec::limits::spec $path ${family}_hold_low]
    if {![dict exists $high min] || ![dict exists $low max]} {
        error "study: the hold rows of $family have no min and max"
    }
    list [number [dict get $high min] "${family}_hold_high min"] [number [dict get $low max] "${family}_hold_low max"]
}

# A chain run works when every stage keeps its data and stage 3 and stage 5
# meet the hold limits; the static chain when every stage is right
proc ulrec::study::works {figures limits} {
    if {$limits eq "static"} {
        return [expr {[dict get $figures all_stage_errors] == 0}]
    }
    lassign $limits high low
    expr {[dict get $figures all_stage_errors] == 0
        && [dict get $figures hold_high_pct] >= $high && [dict get $figures hold_low_pct] <= $low
        && [dict get $figures stage5_hold_high_pct] >= $high && [dict get $figures stage5_hold_low_pct] <= $low}
}

# Working range over a list of {freq works} points, in any order.  Every
# frequency of expected must be there and none twice.  Returns lowest and
# highest working frequency, the first failing one above the highest and the
# failing ones between, each none where there is none.
proc ulrec::study::range {points expected} {
    set seen [dict create]
    foreach point $points {
        lassign $point freq works
        number $freq "frequency"
        if {$works ni {0 1}} {
            error "study: point at $freq Hz is judged '$works', not 0 or 1"
        }
        foreach known [dict keys $seen] {
            if {abs($known - $freq) <= 1e-9 * $freq} {
                error "study: two runs at $freq Hz"
            }
        }
        dict set seen $freq $works
    }
    foreach freq $expected {
        set found 0
        foreach known [dict keys $seen] {
            if {abs($known - $freq) <= 1e-9 * $freq} {
                set found 1
            }
        }
        if {!$found} {
            error "study: no run at $freq Hz"
        }
    }
    set sorted [lsort -real [dict keys $seen]]
    set passing {}
    foreach freq $sorted {
        if {[dict get $seen $freq]} {
            lappend passing $freq
        }
    }
    if {![llength $passing]} {
        return [dict create lowest none highest none first_fail [lindex $sorted 0] failing_between none]
    }
    set lowest [lindex $passing 0]
    set highest [lindex $passing end]
    set first_fail none
    set between {}
    foreach freq $sorted {
        if {[dict get $seen $freq]} { continue }
        if {$freq > $highest && $first_fail eq "none"} {
            set first_fail $freq
        } elseif {$freq > $lowest && $freq < $highest} {
            lappend between $freq
        }
    }
    if {![llength $between]} {
        set between none
    }
    dict create lowest $lowest highest $highest first_fail $first_fail failing_between $between
}

# Frequencies in steps of finer_step above the last pass and below the first
# fail, rounded to four digits
proc ulrec::study::finer {pass fail} {
    number $pass "passing frequency"
    number $fail "failing frequency"
    if {$fail <= $pass} {
        error "study: the first fail $fail Hz lies at or below the last pass $pass Hz"
    }
    set step [get finer_step]
    set found {}
    for {set freq [expr {$pass * $step}]} {$freq < $fail * (1 - 1e-6)} {set freq [expr {$freq * $step}]} {
        lappend found [format %.4g $freq]
    }
    return $found
}

# Crossings of the cell's energy a cycle with the static chain's, each
# interpolated linearly in log frequency between the two points around it.
# Both take a dict of frequency to energy over the same frequencies.  Returns
# a list of {freq direction}: above where the static chain is the cheaper one
# above the crossing, below where it is the cheaper one below it.
proc ulrec::study::crossings {cell static} {
    if {[dict size $cell] < 2} {
        error "study: fewer than two energies to compare"
    }
    if {[lsort -real [dict keys $cell]] ne [lsort -real [dict keys $static]]} {
        error "study: the cell's frequencies [lsort -real [dict keys $cell]] differ from the static chain's [lsort -real [dict keys $static]]"
    }
    set found {}
    set previous ""
    foreach freq [lsort -real [dict keys $cell]] {
        set difference [expr {[number [dict get $cell $freq] "energy at $freq Hz"] - [number [dict get $static $freq] "static energy at $freq Hz"]}]
        if {$previous ne ""} {
            lassign $previous low low_difference
            if {($low_difference <= 0) != ($difference <= 0)} {
                set share [expr {$low_difference / ($low_difference - $difference)}]
                set at [expr {$low * pow($freq / $low, $share)}]
                lappend found [list $at [expr {$difference > 0 ? "above" : "below"}]]
            }
        }
        set previous [list $freq $difference]
    }
    return $found
}

# The frequency above which the static chain costs less, and the one below
# which it does: none where it does not, all where it costs less at every
# frequency
proc ulrec::study::cheaper {cell static} {
    set found [crossings $cell $static]
    set sorted [lsort -real [dict keys $cell]]
    set top [lindex $sorted end]
    set bottom [lindex $sorted 0]
    set dearer_top [expr {[dict get $cell $top] > [dict get $static $top]}]
    set dearer_bottom [expr {[dict get $cell $bottom] > [dict get $static $bottom]}]
    if {![llength $found]} {
        set word [expr {$dearer_top ? "all" : "none"}]
        return [list $word $word]
    }
    set above none
    set below none
    if {$dearer_top} {
        set above [lindex $found end 0]
    }
    if {$dearer_bottom} {
        set below [lindex $found 0 0]
    }
    list $above $below
}

# Margin of a run to the hold limits, in points of the PWR amplitude: the
# least of the four distances, negative where a limit is missed
proc ulrec::study::margin {figures limits} {
    lassign $limits high low
    expr {min([dict get $figures hold_high_pct] - $high, $low - [dict get $figures hold_low_pct],
        [dict get $figures stage5_hold_high_pct] - $high, $low - [dict get $figures stage5_hold_low_pct])}
}

# Yield over mismatch draws, each {seed figures}.  The worst draw is the one
# with the most wrong holds over every stage, then the least margin, then the
# lowest seed.
proc ulrec::study::yield {draws limits} {
    if {![llength $draws]} {
        error "study: no mismatch draws"
    }
    set working 0
    set worst ""
    foreach draw $draws {
        lassign $draw seed figures
        incr working [works $figures $limits]
        set key [list [dict get $figures all_stage_errors] [expr {-[margin $figures $limits]}] [expr {-$seed}]]
        if {$worst eq "" || [worse $key [lindex $worst 0]]} {
            set worst [list $key $seed $figures]
        }
    }
    lassign $worst - seed figures
    dict create draws [llength $draws] working $working \
        yield_pct [expr {100.0 * $working / [llength $draws]}] worst_seed $seed worst $figures
}

proc ulrec::study::worse {key other} {
    foreach a $key b $other {
        if {$a > $b} { return 1 }
        if {$a < $b} { return 0 }
    }
    return 0
}

# CSV

proc ulrec::study::csv {stamp header rows} {
    set lines [list "# $stamp" [join $header ,]]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "study: row '$row' has [llength $row] fields against [llength $header]"
        }
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

# A frequency as it stands in tables: Hz in engineering form
proc ulrec::study::hertz {value} {
    if {$value in {none all -}} {
        return $value
    }
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$value >= $scale} {
            return "[format %.4g [expr {$value / $scale}]] $unit"
        }
    }
    return "[format %.4g $value] Hz"
}

# Plots

# An SVG chart of energy against frequency, both on log axes.  Each series
# is {label colour dash points}, each point {freq energy works}; a point
# that does not work is drawn hollow.
proc ulrec::study::svg {title xrange yrange series} {
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    foreach value [list $xlow $xhigh $ylow $yhigh] {
        if {![string is double -strict $value] || $value <= 0} {
            error "study: plot range '$xrange' '$yrange' is not positive"
        }
    }
    set left 70
    set top 40
    set width 560
    set height 360
    set x [list apply {{value low high left width} {
        expr {$left + $width * log($value / $low) / log($high / $low)}
    }}]
    set y [list apply {{value low high top height} {
        expr {$top + $height * (1 - log($value / $low) / log($high / $low))}
    }}]
    set lines {}
    lappend lines "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"[expr {$left + $width + 220}]\" height=\"[expr {$top + $height + 60}]\" font-family=\"sans-serif\" font-size=\"12\">"
    lappend lines "<text x=\"$left\" y=\"24\" font-size=\"14\">$title</text>"
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\" fill=\"none\" stroke=\"black\"/>"

    # decades
    foreach value [decades $xlow $xhigh] {
        set at [format %.1f [{*}$x $value $xlow $xhigh $left $width]]
        lappend lines "<line x1=\"$at\" y1=\"$top\" x2=\"$at\" y2=\"[expr {$top + $height}]\" stroke=\"#ddd\"/>"
        lappend lines "<text x=\"$at\" y=\"[expr {$top + $height + 16}]\" text-anchor=\"middle\">[hertz $value]</text>"
    }
    foreach value [decades $ylow $yhigh] {
        set at [format %.1f [{*}$y $value $ylow $yhigh $top $height]]
        lappend lines "<line x1=\"$left\" y1=\"$at\" x2=\"[expr {$left + $width}]\" y2=\"$at\" stroke=\"#ddd\"/>"
        lappend lines "<text x=\"[expr {$left - 6}]\" y=\"$at\" text-anchor=\"end\">[format %g $value] fJ</text>"
    }

    set row 0
    foreach item $series {
        lassign $item label colour dash points
        set coordinates {}
        set marks {}
        foreach point [lsort -real -index 0 $points] {
            lassign $point freq energy works
            if {![string is double -strict $energy] || $energy <= 0} {
                error "study: $label has energy '$energy' at $freq Hz, which a log axis cannot show"
            }
            set px [format %.1f [{*}$x $freq $xlow $xhigh $left $width]]
            set py [format %.1f [{*}$y $energy $ylow $yhigh $top $height]]
            lappend coordinates $px,$py
            set fill [expr {$works ? $colour : "white"}]
            lappend marks "<circle cx=\"$px\" cy=\"$py\" r=\"3\" fill=\"$fill\" stroke=\"$colour\"/>"
        }
        lappend lines "<polyline points=\"[join $coordinates]\" fill=\"none\" stroke=\"$colour\" stroke-dasharray=\"$dash\"/>" {*}$marks
        set key [expr {$top + 10 + 16 * $row}]
        lappend lines "<line x1=\"[expr {$left + $width + 12}]\" y1=\"$key\" x2=\"[expr {$left + $width + 36}]\" y2=\"$key\" stroke=\"$colour\" stroke-dasharray=\"$dash\"/>"
        lappend lines "<text x=\"[expr {$left + $width + 42}]\" y=\"[expr {$key + 4}]\">$label</text>"
        incr row
    }
    lappend lines "</svg>"
    return "[join $lines \n]\n"
}

# Powers of ten from low to high
proc ulrec::study::decades {low high} {
    set found {}
    for {set decade [expr {ceil(log10($low) - 1e-9)}]} {10 ** $decade <= $high * (1 + 1e-9)} {set decade [expr {$decade + 1}]} {
        lappend found [expr {10 ** $decade}]
    }
    return $found
}

# Rows of a study CSV as dicts, after its stamp line and header; a row with
# another number of fields fails
proc ulrec::study::read_csv {path header} {
    if {![file exists $path]} {
        error "study: no results $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {![string match "# written by tclsh tcl/study.tcl at commit *" [lindex $lines 0]]} {
        error "study: $path does not start with the study's stamp"
    }
    if {[lindex $lines 1] ne [join $header ,]} {
        error "study: $path has the header '[lindex $lines 1]', not '[join $header ,]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "study: $path line $number has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach key $header value $fields {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}
