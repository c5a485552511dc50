# Datasheets of the cells: readers of their sources and the text of each sheet

namespace eval ulrec::datasheet {
    # The study grid that every adiabatic sheet needs.  sg13g2_inv_1 is the
    # static chain of the energy tables.
    variable study [dict create \
        reference   sg13g2_inv_1 \
        corners     {tt ss} \
        temps       {-40 27 125} \
        fanouts     {1 10} \
        frequencies {1e6 3e6 1e7 3e7 1e8 3e8 5e8 1e9} \
        wired       {fanouts {1 10}} \
        mismatch    {corners {tt ss} temps {-40 27} fanouts {1 10}} \
    ]

    # Liberty points of the sheets: a PWR transition of 1.5 ns is the
    # trapezoid of 100 MHz, 8 fF about one inverter's input
    variable points [dict create transition 1.5 loads {0.008 0.04} clock 1.5 data 1.5]

    # nearest kit cell; the tap's is looked for in the kit's LEF by its class
    variable kit_cells [dict create \
        ulrec_pfal_inv_1  sg13g2_inv_1 \
        ulrec_ipfal_inv_1 sg13g2_inv_1 \
        ulrec_mpfal_inv_1 sg13g2_inv_1 \
        ulrec_fill_1      sg13g2_fill_1 \
        ulrec_fill_2      sg13g2_fill_2 \
        ulrec_fill_4      sg13g2_fill_4 \
        ulrec_tiehi_1     sg13g2_tiehi \
        ulrec_tielo_1     sg13g2_tielo \
    ]

    # columns of each CSV source and the kind of value each holds
    variable columns [dict create \
        values {row text where text value number unit any netlist text} \
        energy {cell text chain chain corner text temp number fanout number freq_hz number
            energy_fj number errors number all_stage_errors number hold_high_pct hold
            hold_low_pct hold stage5_hold_high_pct hold stage5_hold_low_pct hold works flag} \
        operating {cell text chain chain corner text temp number fanout number
            lowest_hz frequency highest_hz frequency first_fail_hz frequency
            failing_between_hz frequencies static_cheaper_above_hz crossover
            static_cheaper_below_hz crossover} \
        mismatch {cell text corner text temp number fanout number draws count working count
            yield_pct number worst_seed count worst_hold_high_pct number worst_hold_low_pct number
            worst_stage5_hold_high_pct number worst_stage5_hold_low_pct number
            worst_all_stage_errors number} \
    ]
    variable kinds [dict create \
        text "a name" any "any text" number "a number" count "a count" flag "0 or 1" \
        chain "plain or wired" hold "a number or -" frequency "a number or none" \
        frequencies "none or numbers joined by ;" crossover "a number, none, all or -" \
    ]
    variable stamp {^# written by tclsh tcl/study\.tcl at commit (\S+); make study$}

    # chain figures: heading, decimals and name in a sentence
    variable figures [dict create \
        errors               {errors 0 errors} \
        hold_high_pct        {"hold_high (%)" 1 hold_high} \
        hold_low_pct         {"hold_low (%)" 2 hold_low} \
        all_stage_errors     {"all-stage errors" 0 "all-stage errors"} \
        stage5_hold_high_pct {"stage 5 hold_high (%)" 1 "stage 5 hold_high"} \
        stage5_hold_low_pct  {"stage 5 hold_low (%)" 2 "stage 5 hold_low"} \
        energy_ratio         {energy_ratio 2 "the energy ratio"} \
    ]

    variable pins [dict create \
        A    "data from the previous phase, true rail" \
        A_N  "data from the previous phase, complementary rail" \
        Y    "result, true rail, valid in this stage's hold quarter" \
        Y_N  "result, complementary rail" \
        PWR  "this stage's power clock" \
        VDD  "supply rail on the top edge" \
        VSS  "ground rail on the bottom edge" \
        L_HI "constant high level" \
        L_LO "constant low level" \
    ]

    variable families [dict create \
        pfal {
            name PFAL
            circuit {Its latch is a pair of cross-coupled inverters with the PMOS sources on PWR and the NMOS sources on VSS, and an NMOS evaluation device runs from PWR to each output.}
            idle "0 V" one high
        } \
        ipfal {
            name IPFAL
            circuit {Its latch is a pair of cross-coupled inverters with the NMOS sources on PWR and the PMOS sources on VDD, and a PMOS evaluation device runs from PWR to each output.}
            idle VDD one low
        } \
        mpfal {
            name MPFAL
            circuit {It is PFAL with the latch NMOS sources joined at node X, which one diode-connected NMOS ties to VSS. The latch clamps to node X rather than VSS, so the complementary output in hold sits at the diode's level and MPFAL is a reduced-swing family.}
            idle "0 V" one high
        } \
    ]
}

# Readers

# A decimal number; Tcl alone would also take nan, inf and padded text
proc ulrec::datasheet::numeric {value} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && abs(double($value)) < 1e300}
}

proc ulrec::datasheet::read_text {path what} {
    if {![file isfile $path]} {
        error "datasheet: no $what $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc ulrec::datasheet::check_commit {commit path} {
    if {![regexp {^[0-9a-f]{40}(-dirty)?$} $commit]} {
        error "datasheet: $path names commit '$commit', not 40 hex digits"
    }
}

# The record that make test writes at its start
proc ulrec::datasheet::read_run {path} {
    set text [read_text $path "record of the make test run"]
    set lines [lmap line [split [string trim $text] \n] { string trim $line }]
    if {[llength $lines] != 2 || ![regexp {^commit (\S+)$} [lindex $lines 0] -> commit]
            || ![regexp {^command (.+)$} [lindex $lines 1] -> command]} {
        error "datasheet: $path is not the two lines 'commit SHA' and 'command make test'"
    }
    check_commit $commit $path
    if {![regexp {^make test(\s|$)} $command]} {
        error "datasheet: $path names the command '$command', not a full make test"
    }
    dict create commit $commit command $command
}

# One CSV line, with quoted fields as Python's csv module writes them
proc ulrec::datasheet::split_csv {line path number} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } else {
                set quoted 0
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "datasheet: $path line $number ends inside a quoted field"
    }
    lappend fields $field
    return $fields
}

proc ulrec::datasheet::check_field {kind value} {
    switch -- $kind {
        text        { expr {$value ne ""} }
        any         { return 1 }
        number      { numeric $value }
        count       { regexp {^[0-9]+$} $value }
        flag        { expr {$value in {0 1}} }
        chain       { expr {$value in {plain wired}} }
        hold        { expr {$value eq "-" || [numeric $value]} }
        frequency   { expr {$value eq "none" || [numeric $value]} }
        crossover   { expr {$value in {none all -} || [numeric $value]} }
        frequencies {
            if {$value eq "none"} { return 1 }
            foreach item [split $value ";"] {
                if {![numeric $item]} { return 0 }
            }
            return 1
        }
        default     { error "datasheet: no column kind $kind" }
    }
}

# Rows of a CSV file as dicts by column, each with its line number.  stamp,
# where given, is the pattern of the first line and catches its commit.
proc ulrec::datasheet::read_csv {path what columns {stamp ""}} {
    variable kinds
    set text [read_text $path $what]
    set lines [lmap line [split [string trimright $text \r\n] \n] { string trimright $line \r }]
    set commit ""
    set number 1
    if {$stamp ne ""} {
        if {![regexp $stamp [lindex $lines 0] -> commit]} {
            error "datasheet: $path line 1 is not the study's stamp: [lindex $lines 0]"
        }
        check_commit $commit $path
        set lines [lrange $lines 1 end]
        incr number
    }

    set names [dict keys $columns]
    if {[lindex $lines 0] ne [join $names ,]} {
        error "datasheet: $path line $number is '[lindex $lines 0]', not the header '[join $names ,]'"
    }

    set rows {}
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split_csv $line $path $number]
        if {[llength $fields] != [llength $names]} {
            error "datasheet: $path line $number has [llength $fields] fields, not [llength $names]"
        }
        set row [dict create line $number]
        foreach name $names value $fields {
            set kind [dict get $columns $name]
            if {![check_field $kind $value]} {
                error "datasheet: $path line $number: $name holds '$value', not [dict get $kinds $kind]"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "datasheet: $path holds no rows"
    }
    dict create commit $commit rows $rows
}

# Corner, settings and sample of a where field of signoff's values
proc ulrec::datasheet::place {where} {
    set place [dict create where $where corner "" settings {} sample "" samples ""]
    if {[regexp {^(.*), 3sigma of ([0-9]+) samples$} $where -> where count]} {
        dict set place samples $count
    }
    set words [regexp -all -inline {\S+} $where]
    dict set place corner [lindex $words 0]
    set rest [lrange $words 1 end]
    while {[llength $rest]} {
        set rest [lassign $rest word]
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set place settings $key $value
        } elseif {$word eq "sample" && [regexp {^[0-9]+$} [lindex $rest 0]]} {
            set rest [lassign $rest index]
            dict set place sample $index
        }
    }
    return $place
}

# signoff's spec/values.csv, by row name
proc ulrec::datasheet::read_values {path} {
    variable columns
    set table [read_csv $path "spec values" [dict get $columns values]]
    set rows [dict create]
    foreach row [dict get $table rows] {
        set place [place [dict get $row where]]
        dict set place value [dict get $row value]
        dict lappend rows [dict get $row row] $place
    }
    return $rows
}

proc ulrec::datasheet::parse_at {text path name} {
    if {![regexp {^\{(.*)\}$} [string trim $text] -> inner]} {
        error "datasheet: spec row $name of $path has an unreadable at: $text"
    }
    set at [dict create]
    foreach {whole key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|[^,\[\]]+)} $inner] {
        set items [lmap item [split [string trim $value " \[\]"] ,] { string trim $item }]
        foreach item $items {
            if {![numeric $item]} {
                error "datasheet: spec row $name of $path sets $key to '$item', not a number"
            }
        }
        dict set at $key $items
    }
    return $at
}

# Corners and [[spec]] rows of the limits file, each row with its figure
# split into bench and measure and its conditions spelled out
proc ulrec::datasheet::read_spec {path} {
    set corners [ulrec::char::corners $path]
    set rows {}
    foreach block [ulrec::limits::blocks $path spec] {
        foreach key {name figure} {
            if {![dict exists $block $key]} {
                error "datasheet: a spec row of $path has no $key"
            }
        }
        set name [dict get $block name]
        if {![regexp {^(\w+)\.(\w+)$} [dict get $block figure] -> bench measure]} {
            error "datasheet: spec row $name of $path has an unreadable figure"
        }
        set row [dict create name $name figure [dict get $block figure] bench $bench \
            measure $measure min "" max "" unit "" samples "" at {} corners [dict keys $corners] \
            stretch [expr {[dict exists $block stretch] && [dict get $block stretch] eq "true"}]]
        if {[dict exists $block unit]} {
            dict set row unit [dict get $block unit]
        }
        foreach key {min max} {
            if {[dict exists $block $key]} {
                if {![numeric [dict get $block $key]]} {
                    error "datasheet: spec row $name of $path has $key '[dict get $block $key]'"
                }
                dict set row $key [dict get $block $key]
            }
        }
        if {[dict exists $block samples]} {
            if {![regexp {^[0-9]+$} [dict get $block samples]]} {
                error "datasheet: spec row $name of $path has samples '[dict get $block samples]'"
            }
            dict set row samples [dict get $block samples]
        }
        if {[dict exists $block corners]} {
            set names [lmap item [split [string trim [dict get $block corners] " \[\]"] ,] {
                string trim $item " \""
            }]
            foreach corner $names {
                if {![dict exists $corners $corner]} {
                    error "datasheet: spec row $name of $path names corner '$corner', which is not one of its corners"
                }
            }
            dict set row corners $names
        }
        if {[dict exists $block at]} {
            dict set row at [parse_at [dict get $block at] $path $name]
        }
        lappend rows $row
    }
    dict create corners $corners rows $rows
}

# A study's CSV file, its rows by key
proc ulrec::datasheet::read_study {path kind} {
    variable columns
    variable stamp
    variable study
    set table [read_csv $path "study results" [dict get $columns $kind] $stamp]
    set rows [dict create]
    foreach row [dict get $table rows] {
        set line [dict get $row line]
        set cell [dict get $row cell]
        switch -- $kind {
            energy {
                set key [list $cell [dict get $row chain] [dict get $row corner] \
                    [norm [dict get $row temp]] [norm [dict get $row fanout]] [norm [dict get $row freq_hz]]]
                foreach column {hold_high_pct hold_low_pct stage5_hold_high_pct stage5_hold_low_pct} {
                    if {[dict get $row $column] eq "-" && $cell ne [dict get $study reference]} {
                        error "datasheet: $path line $line: $column of $cell holds '-', not a number"
                    }
                }
            }
            operating {
                set key [list $cell [dict get $row chain] [dict get $row corner] \
                    [norm [dict get $row temp]] [norm [dict get $row fanout]]]
                set wired [expr {[dict get $row chain] eq "wired"}]
                foreach column {static_cheaper_above_hz static_cheaper_below_hz} {
                    if {$wired != ([dict get $row $column] eq "-")} {
                        error "datasheet: $path line $line: $column holds '[dict get $row $column]', where - stands on wired rows only"
                    }
                }
            }
            mismatch {
                set key [list $cell [dict get $row corner] [norm [dict get $row temp]] [norm [dict get $row fanout]]]
                if {[dict get $row working] > [dict get $row draws]} {
                    error "datasheet: $path line $line has more working draws than draws"
                }
            }
        }
        if {[dict exists $rows $key]} {
            error "datasheet: $path line $line repeats line [dict get $rows $key line]"
        }
        dict set rows $key $row
    }
    dict create commit [dict get $table commit] rows $rows path $path
}

proc ulrec::datasheet::norm {value} {
    format %.6g [expr {double($value)}]
}

# Sites and macros of a LEF file: class, size and pins with direction and use
proc ulrec::datasheet::read_lef {path} {
    set text [read_text $path LEF]
    set sites [dict create]
    set macros [dict create]
    set site ""
    set macro ""
    set pin ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$site ne ""} {
            if {[regexp {^SIZE\s+(\S+)\s+BY\s+(\S+)\s*;$} $line -> width height]} {
                dict set sites $site [list $width $height]
            } elseif {$line eq "END $site"} {
                set site ""
            }
        } elseif {$macro eq ""} {
            if {[regexp {^MACRO\s+(\S+)$} $line -> macro]} {
                set record [dict create class "" size "" pins {}]
            } else {
                regexp {^SITE\s+(\S+)$} $line -> site
            }
        } elseif {$pin ne ""} {
            if {[regexp {^(DIRECTION|USE)\s+(\w+)\s*;$} $line -> key value]} {
                dict set record pins $pin [string tolower $key] [string tolower $value]
            } elseif {$line eq "END $pin"} {
                set pin ""
            }
        } elseif {[regexp {^CLASS\s+(.*?)\s*;$} $line -> class]} {
            dict set record class [regsub -all {\s+} $class " "]
        } elseif {[regexp {^SIZE\s+(.*?)\s*;$} $line -> size]} {
            if {![regexp {^(\S+)\s+BY\s+(\S+)$} $size -> width height] || ![numeric $width] || ![numeric $height]} {
                error "datasheet: $path line $number has an unreadable SIZE"
            }
            dict set record size [list $width $height]
        } elseif {[regexp {^PIN\s+(\S+)$} $line -> pin]} {
            dict set record pins $pin [dict create direction "" use ""]
        } elseif {$line eq "END $macro"} {
            dict set macros $macro $record
            set macro ""
        }
    }
    if {$macro ne "" || $site ne ""} {
        error "datasheet: $path ends inside [expr {$macro ne "" ? "MACRO $macro" : "SITE $site"}]"
    }
    dict create path $path sites $sites macros $macros
}

proc ulrec::datasheet::macro {lef name} {
    if {![dict exists $lef macros $name]} {
        error "datasheet: no MACRO $name in [dict get $lef path]"
    }
    set record [dict get $lef macros $name]
    if {[dict get $record size] eq ""} {
        error "datasheet: MACRO $name in [dict get $lef path] has no SIZE"
    }
    return $record
}

# A Liberty file of ours and the command that wrote it
proc ulrec::datasheet::read_library {path} {
    set text [read_text $path Liberty]
    if {![regexp {^/\* written by (.+?) from } $text -> generator]} {
        error "datasheet: $path does not name its writer on its first line"
    }
    if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {
        error "datasheet: $path does not state capacitance in pF"
    }
    if {[catch {ulrec::char::read_liberty $text} library]} {
        error "datasheet: $path: $library"
    }
    foreach {key unit} {time_unit 1ns voltage_unit 1V leakage_power_unit 1pW} {
        if {![dict exists $library attributes $key] || [dict get $library attributes $key] ne $unit} {
            error "datasheet: $path does not give $key as $unit"
        }
    }
    dict create path $path generator $generator library $library
}

# Source paths of a make test run's build folder, relative to the project
proc ulrec::datasheet::paths {build kit} {
    dict create \
        run       [file join $build run.txt] \
        values    [file join $build signoff ulrec spec values.csv] \
        spec      [file join signoff ulrec.limits.toml] \
        energy    [file join doc studies energy_frequency.csv] \
        operating [file join doc studies operating_limits.csv] \
        mismatch  [file join doc studies mismatch.csv] \
        lef       [file join lef ulrec.lef] \
        kit       $kit \
        schematics cells \
        liberty   lib
}

# Every source of the sheets, read and checked
proc ulrec::datasheet::read_sources {paths} {
    set sources [dict create paths $paths]
    dict set sources run [read_run [dict get $paths run]]
    dict set sources values [read_values [dict get $paths values]]

    # make test writes the run record at its start, signoff the values at its end
    if {[file mtime [dict get $paths values]] < [file mtime [dict get $paths run]]} {
        error "datasheet: [dict get $paths values] is older than [dict get $paths run], so it is not from that run"
    }

    dict set sources spec [read_spec [dict get $paths spec]]
    foreach kind {energy operating mismatch} {
        dict set sources $kind [read_study [dict get $paths $kind] $kind]
    }
    dict set sources lef [read_lef [dict get $paths lef]]
    dict set sources kit [read_lef [dict get $paths kit]]
    foreach corner [dict keys [dict get $sources spec corners]] {
        dict set sources liberty $corner \
            [read_library [file join [dict get $paths liberty] ulrec_$corner.lib]]
    }
    return $sources
}

# Picks

# Items {label value} with the least value, and that value.  A value that is
# not a number (none) ranks below every number.
proc ulrec::datasheet::least {items} {
    set best ""
    set labels {}
    foreach item $items {
        lassign $item label value
        set rank [expr {[numeric $value] ? double($value) : "-Inf"}]
        if {$best eq "" || $rank < $best} {
            set best $rank
            set found $value
            set labels [list $label]
        } elseif {$rank == $best} {
            lappend labels $label
        }
    }
    if {$best eq ""} {
        error "datasheet: nothing to pick from"
    }
    list $found $labels
}

# least to greatest of some values
proc ulrec::datasheet::span {values decimals} {
    set sorted [lsort -real $values]
    set low [fixed [lindex $sorted 0] $decimals]
    set high [fixed [lindex $sorted end] $decimals]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

# Formats

proc ulrec::datasheet::fixed {value decimals} {
    set text [format %.${decimals}f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

# a path under the OpenROAD flow as the sheets name it, from FLOW_HOME
proc ulrec::datasheet::flow_path {path} {
    if {[info exists ::env(FLOW_HOME)] && [string first "$::env(FLOW_HOME)/" $path] == 0} {
        return "\$FLOW_HOME/[string range $path [string length $::env(FLOW_HOME)/] end]"
    }
    return $path
}

proc ulrec::datasheet::megahertz {value} {
    if {$value in {none all}} { return $value }
    format %.4g [expr {$value / 1e6}]
}

proc ulrec::datasheet::femtojoules {value} {
    set size [expr {abs($value)}]
    fixed $value [expr {$size >= 100 ? 0 : $size >= 10 ? 1 : $size >= 1 ? 2 : 3}]
}

proc ulrec::datasheet::words {items {conjunction and}} {
    switch -- [llength $items] {
        0 { return "" }
        1 { return [lindex $items 0] }
        2 { return "[lindex $items 0] $conjunction [lindex $items 1]" }
        default { return "[join [lrange $items 0 end-1] {, }] $conjunction [lindex $items end]" }
    }
}

# where a pick holds: up to three places by name, more by their count
proc ulrec::datasheet::places {labels} {
    if {[llength $labels] > 3} {
        return "[llength $labels] of the conditions in the table"
    }
    words $labels
}

proc ulrec::datasheet::limit_text {row} {
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    }
    return "at most $max"
}

proc ulrec::datasheet::within {row value} {
    expr {([dict get $row min] eq "" || $value >= [dict get $row min])
        && ([dict get $row max] eq "" || $value <= [dict get $row max])}
}

# A Markdown table; every cell must hold something
proc ulrec::datasheet::table {headings rows} {
    set text "| [join $headings { | }] |\n|[string repeat ---| [llength $headings]]\n"
    foreach row $rows {
        if {[llength $row] != [llength $headings]} {
            error "datasheet: a table row has [llength $row] cells under [llength $headings] headings"
        }
        foreach item $row heading $headings {
            if {$item eq ""} {
                error "datasheet: a table cell under '$heading' is empty"
            }
        }
        append text "| [join [lmap item $row { string map {| \\|} $item }] { | }] |\n"
    }
    return $text
}

proc ulrec::datasheet::corner_label {sources corner} {
    set record [dict get $sources spec corners $corner]
    format "%s, %.2f V" [dict get $record process] [dict get $record vdd]
}

# The label of a study corner (tt, ss), from the corner of that process
proc ulrec::datasheet::process_label {sources process} {
    dict for {name record} [dict get $sources spec corners] {
        if {[dict get $record process] eq $process} {
            return [corner_label $sources $name]
        }
    }
    error "datasheet: no corner of process $process in [dict get $sources paths spec]"
}

proc ulrec::datasheet::condition_text {condition} {
    set text [dict get $condition corner]
    dict for {key value} $condition {
        if {$key ne "corner"} { append text " $key=$value" }
    }
    return $text
}

proc ulrec::datasheet::commits {sources} {
    set commits [lsort -unique [lmap kind {energy operating mismatch} {
        dict get $sources $kind commit
    }]]
    if {[llength $commits] == 1} {
        return "commit [lindex $commits 0]"
    }
    return "commits [dict get $sources energy commit] (energy), [dict get $sources operating commit] (operating limits) and [dict get $sources mismatch commit] (mismatch)"
}

proc ulrec::datasheet::first_line {sources} {
    return "<!-- written by tclsh tcl/datasheets.tcl from the make test run at commit [dict get $sources run commit] and the study at [commits $sources] -->"
}

# Values of signoff's spec rows

proc ulrec::datasheet::same {first second} {
    if {[numeric $first] && [numeric $second]} {
        return [expr {abs($first - $second) <= 1e-9 * max(abs($first), abs($second))}]
    }
    expr {$first eq $second}
}

# Conditions of a spec row, corner by corner, the first setting outermost
proc ulrec::datasheet::conditions {row} {
    set found {}
    foreach corner [dict get $row corners] {
        set partial [list [dict create corner $corner]]
        dict for {key values} [dict get $row at] {
            set next {}
            foreach condition $partial {
                foreach value $values {
                    lappend next [dict replace $condition $key $value]
                }
            }
            set partial $next
        }
        lappend found {*}$partial
    }
    return $found
}

proc ulrec::datasheet::matching {sources name condition} {
    set found {}
    if {![dict exists $sources values $name]} {
        return $found
    }
    foreach place [dict get $sources values $name] {
        if {[dict get $place corner] ne [dict get $condition corner]} { continue }
        set fits 1
        dict for {key value} $condition {
            if {$key eq "corner"} { continue }
            if {![dict exists $place settings $key] || ![same [dict get $place settings $key] $value]} {
                set fits 0
                break
            }
        }
        if {$fits} { lappend found $place }
    }
    return $found
}

proc ulrec::datasheet::missing {sources cell row condition {detail ""}} {
    error "datasheet: $cell: no value of [dict get $row name] ([dict get $row figure]) at [condition_text $condition]$detail in [dict get $sources paths values]"
}

proc ulrec::datasheet::spec_value {sources cell row condition} {
    set found [matching $sources [dict get $row name] $condition]
    if {![llength $found]} {
        missing $sources $cell $row $condition
    }
    if {[llength $found] > 1} {
        error "datasheet: $cell: [llength $found] values of [dict get $row name] at [condition_text $condition] in [dict get $sources paths values]"
    }
    dict get [lindex $found 0] value
}

# The values of a mismatch row: one a sample, or the mean less and plus
# three sigma.  Returns the kind and the values.
proc ulrec::datasheet::sample_values {sources cell row condition} {
    set found [matching $sources [dict get $row name] $condition]
    set count [dict get $row samples]
    if {![llength $found]} {
        missing $sources $cell $row $condition
    }
    set sigma [lmap place $found { if {[dict get $place samples] eq ""} continue; set place }]
    if {[llength $sigma]} {
        if {[llength $sigma] != 2 || [llength $sigma] != [llength $found]} {
            error "datasheet: $cell: [dict get $row name] at [condition_text $condition] in [dict get $sources paths values] holds [llength $found] values, not a mean less and plus three sigma"
        }
        return [list sigma [lmap place $sigma { dict get $place value }]]
    }
    set values {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        set hits [lmap place $found { if {[dict get $place sample] ne $sample} continue; set place }]
        if {[llength $hits] != 1} {
            missing $sources $cell $row $condition ", sample $sample"
        }
        lappend values [dict get [lindex $hits 0] value]
    }
    list samples $values
}

# Spec rows of a family's chain benches, sorted into the plain, energy,
# wired and mismatch sets, each a dict of measure to rows
proc ulrec::datasheet::chain_rows {sources family} {
    set sets [dict create plain {} energy {} wired {} mismatch {}]
    foreach row [dict get $sources spec rows] {
        set bench [dict get $row bench]
        if {$bench ni [list chain_$family chain_${family}_wired]} { continue }
        if {[dict get $row samples] ne ""} {
            set set mismatch
        } elseif {$bench eq "chain_${family}_wired"} {
            set set wired
        } elseif {[dict get $row measure] eq "energy_ratio"} {
            set set energy
        } else {
            set set plain
        }
        set measures [dict get $sets $set]
        dict lappend measures [dict get $row measure] $row
        dict set sets $set $measures
    }
    return $sets
}

proc ulrec::datasheet::figure_heading {measure} {
    variable figures
    expr {[dict exists $figures $measure] ? [lindex [dict get $figures $measure] 0] : $measure}
}

proc ulrec::datasheet::figure_name {measure} {
    variable figures
    if {[dict exists $figures $measure]} {
        return [lindex [dict get $figures $measure] 2]
    }
    return $measure
}

proc ulrec::datasheet::figure_text {measure value} {
    variable figures
    if {[dict exists $figures $measure]} {
        return [fixed $value [lindex [dict get $figures $measure] 1]]
    }
    format %.4g $value
}

proc ulrec::datasheet::unit_text {row} {
    if {[dict get $row unit] eq ""} {
        return ""
    }
    return " [dict get $row unit]"
}

proc ulrec::datasheet::missed_text {measure row} {
    set text "[figure_name $measure] [limit_text $row][unit_text $row]"
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# One chain table: a row for each condition of the set's spec rows, a column
# for each measure, and the limits that the row misses
proc ulrec::datasheet::chain_table {sources cell measures keys} {
    set order {}
    dict for {measure rows} $measures {
        foreach row $rows {
            foreach condition [conditions $row] {
                set key [lmap name $keys { dict get $condition $name }]
                if {$key ni $order} { lappend order $key }
            }
        }
    }

    set headings {corner}
    foreach name [lrange $keys 1 end] {
        lappend headings [dict get {temp "temp (C)" fanout fanout wire "wire (fF)"} $name]
    }
    foreach measure [dict keys $measures] {
        lappend headings [figure_heading $measure]
    }
    lappend headings "limits missed"

    set lines {}
    foreach key $order {
        set line [list [corner_label $sources [lindex $key 0]]]
        foreach name [lrange $keys 1 end] value [lrange $key 1 end] {
            lappend line [expr {$name eq "wire" ? [format %g [expr {$value * 1e15}]] : [format %g $value]}]
        }
        set missed {}
        dict for {measure rows} $measures {
            set shown ""
            foreach row $rows {
                foreach condition [conditions $row] {
                    if {[lmap name $keys { dict get $condition $name }] ne $key} { continue }
                    set value [spec_value $sources $cell $row $condition]
                    if {$shown eq ""} { set shown [figure_text $measure $value] }
                    if {![within $row $value]} { lappend missed [missed_text $measure $row] }
                }
            }
            if {$shown eq ""} { set shown "no row" }
            lappend line $shown
        }
        lappend line [expr {[llength $missed] ? [join $missed "; "] : "none"}]
        lappend lines $line
    }
    table $headings $lines
}

proc ulrec::datasheet::limits_sentence {measures} {
    set parts {}
    dict for {measure rows} $measures {
        set limits {}
        foreach row $rows {
            set notes {}
            if {[llength $rows] > 1} { lappend notes "row [dict get $row name]" }
            if {[dict get $row stretch]} { lappend notes stretch }
            set text "[limit_text $row][unit_text $row]"
            if {[llength $notes]} { append text " ([join $notes {, }])" }
            lappend limits $text
        }
        lappend parts "[figure_name $measure] [words $limits]"
    }
    return "The specification's limits are [words $parts]."
}

proc ulrec::datasheet::chain_section {sources cell family} {
    variable figures
    set sets [chain_rows $sources $family]
    if {![dict size [dict get $sets plain]]} {
        error "datasheet: $cell: no spec row of chain_$family in [dict get $sources paths spec]"
    }
    set values [dict get $sources paths values]
    set first [lindex [dict values [dict get $sets plain]] 0 0]
    set speed ""
    if {[dict exists $first at freq]} {
        set speed " at [megahertz [lindex [dict get $first at freq] 0]] MHz"
    }

    set text "## Chain figures\n\n"
    append text "The cell runs as stage 3 of the five-stage chain bench$speed. Stages 4 and 5 are its load, "
    append text "with the fanout as their multiplier, and stage 5 is set up as a block output (Chain bench, Figures). "
    append text "The figures are signoff's, from $values, and holds are in % of the PWR amplitude. "
    append text "[limits_sentence [dict get $sets plain]]"
    set absent [lmap measure {all_stage_errors stage5_hold_high_pct stage5_hold_low_pct} {
        if {[dict exists $sets plain $measure]} continue
        figure_name $measure
    }]
    if {[llength $absent]} {
        append text " The specification has no [words $absent or] rows for this cell."
    }
    append text "\n\n"
    append text [chain_table $sources $cell [dict get $sets plain] {corner temp fanout}]

    if {[dict size [dict get $sets energy]]} {
        append text "\nThe energy ratio is what stage 3 dissipates over the estimate of Eq. (1) plus Eq. (2) plus leakage "
        append text "(Energy per cycle and its estimate). It is stated at typical process only. "
        append text "[limits_sentence [dict get $sets energy]]\n\n"
        append text [chain_table $sources $cell [dict get $sets energy] {corner temp fanout}]
    }

    if {[dict size [dict get $sets wired]]} {
        append text "\n### With routed wire\n\n"
        append text "The wired chain puts a capacitor from each rail of every net between two stages to VSS "
        append text "(Chain bench, Wired chain). Its limits are those of the plain chain.\n\n"
        append text [chain_table $sources $cell [dict get $sets wired] {corner temp fanout wire}]
    }

    if {[dict size [dict get $sets mismatch]]} {
        append text "\n### Under mismatch\n\n"
        append text "These rows run the plain chain under the kit's local mismatch models. "
        append text "Errors are read in every sample, and hold levels as their mean less and plus three sigma, "
        append text "each given from least to greatest.\n\n"
        set lines {}
        dict for {measure rows} [dict get $sets mismatch] {
            foreach row $rows {
                foreach condition [conditions $row] {
                    lassign [sample_values $sources $cell $row $condition] kind found
                    set decimals [expr {[dict exists $figures $measure] ? [lindex [dict get $figures $measure] 1] : 3}]
                    set met [expr {[within $row [tcl::mathfunc::min {*}$found]] && [within $row [tcl::mathfunc::max {*}$found]]}]
                    lappend lines [list [figure_heading $measure] [corner_label $sources [dict get $condition corner]] \
                        [format %g [dict get $condition temp]] [format %g [dict get $condition fanout]] \
                        [dict get $row samples] [expr {$kind eq "sigma" ? "mean less and plus 3 sigma" : "every sample"}] \
                        [span $found $decimals] [limit_text $row] \
                        "[expr {$met ? "met" : "missed"}][expr {[dict get $row stretch] ? " (stretch)" : ""}]"]
                }
            }
        }
        append text [table {figure corner "temp (C)" fanout samples "read as" values limit status} $lines]
    }
    return $text
}

# Study tables

proc ulrec::datasheet::study_row {sources kind cell what key} {
    if {![dict exists $sources $kind rows $key]} {
        error "datasheet: $cell: no $what in [dict get $sources $kind path]"
    }
    dict get $sources $kind rows $key
}

proc ulrec::datasheet::point_text {sources process temp fanout {freq ""}} {
    set text "[process_label $sources $process], $temp C, fanout $fanout"
    if {$freq ne ""} { append text ", [megahertz $freq] MHz" }
    return $text
}

proc ulrec::datasheet::energy_section {sources name family} {
    variable study
    variable families
    set reference [dict get $study reference]
    set label [dict get $families $family name]
    set path [dict get $sources energy path]

    set text "## Energy against frequency\n\n"
    append text "Energy is what stage 3 of the plain chain dissipates in a cycle, in fJ, from $path. "
    append text "$reference is the same chain built of the kit's static inverter. "
    append text "A point marked \"fails\" lost data in some stage of its chain.\n"
    foreach process [dict get $study corners] {
        foreach fanout [dict get $study fanouts] {
            append text "\n### [process_label $sources $process], fanout $fanout\n\n"
            set headings {"frequency (MHz)"}
            foreach temp [dict get $study temps] {
                lappend headings "$label, $temp C" "$reference, $temp C"
            }
            set lines {}
            foreach freq [dict get $study frequencies] {
                set line [list [megahertz $freq]]
                foreach temp [dict get $study temps] {
                    foreach cell [list $name $reference] {
                        set key [list $cell plain $process [norm $temp] [norm $fanout] [norm $freq]]
                        set row [study_row $sources energy $name \
                            "energy_fj of $cell on the plain chain at [point_text $sources $process $temp $fanout $freq]" $key]
                        set value [femtojoules [dict get $row energy_fj]]
                        if {![dict get $row works]} { append value " (fails)" }
                        lappend line $value
                    }
                }
                lappend lines $line
            }
            append text [table $headings $lines]
        }
    }
    return $text
}

proc ulrec::datasheet::frequency_list {value} {
    if {$value eq "none"} { return none }
    join [lmap item [split $value ";"] { megahertz $item }] ", "
}

proc ulrec::datasheet::operating_section {sources name} {
    variable study
    set reference [dict get $study reference]
    set path [dict get $sources operating path]
    set first [lindex [dict get $study frequencies] 0]

    set text "## Operating limits\n\n"
    append text "The study sweeps each chain from [megahertz $first] MHz to [megahertz [lindex [dict get $study frequencies] end]] MHz "
    append text "and refines between the points, from $path. Frequencies are in MHz, \"none\" means that no frequency of the sweep qualifies and \"all\" that every one does. "
    append text "The crossover columns give the frequencies above and below which the $reference chain costs less energy a cycle "
    append text "at the same corner, temperature and fanout.\n\n"

    foreach chain {plain wired} {
        set fanouts [expr {$chain eq "plain" ? [dict get $study fanouts] : [dict get $study wired fanouts]}]
        set lines {}
        set highest {}
        set lowest {}
        set above {}
        set below {}
        foreach process [dict get $study corners] {
            foreach temp [dict get $study temps] {
                foreach fanout $fanouts {
                    set point [point_text $sources $process $temp $fanout]
                    set key [list $name $chain $process [norm $temp] [norm $fanout]]
                    set row [study_row $sources operating $name "operating limits of the $chain chain at $point" $key]
                    set line [list [process_label $sources $process] $temp $fanout]
                    foreach column {lowest_hz highest_hz first_fail_hz} {
                        lappend line [megahertz [dict get $row $column]]
                    }
                    lappend line [frequency_list [dict get $row failing_between_hz]]
                    if {$chain eq "plain"} {
                        lappend line [megahertz [dict get $row static_cheaper_above_hz]] \
                            [megahertz [dict get $row static_cheaper_below_hz]]
                        lappend above [list $point [dict get $row static_cheaper_above_hz]]
                        set cheaper_below [dict get $row static_cheaper_below_hz]
                        if {$cheaper_below eq "all"} {
                            lappend below "at every frequency at $point"
                        } elseif {$cheaper_below ne "none"} {
                            lappend below "below [megahertz $cheaper_below] MHz at $point"
                        }
                    }
                    lappend lines $line
                    lappend highest [list $point [dict get $row highest_hz]]
                    set low [dict get $row lowest_hz]
                    if {[numeric $low] && $low > $first * (1 + 1e-9)} {
                        lappend lowest "from [megahertz $low] MHz at $point"
                    }
                }
            }
        }

        set headings {corner "temp (C)" fanout lowest highest "first failure" "failing between"}
        if {$chain eq "plain"} {
            lappend headings "$reference cheaper above" "$reference cheaper below"
            append text "On the plain chain:\n\n"
        } else {
            append text "\nOn the wired chain, with 5 fF of wire on each rail of every net between stages:\n\n"
        }
        append text [table $headings $lines]

        lassign [least $highest] value points
        if {$value eq "none"} {
            append text "\nOn the $chain chain the cell works at no frequency of the sweep at [places $points]."
        } else {
            append text "\nOn the $chain chain the lowest of its highest working frequencies is [megahertz $value] MHz, at [places $points]."
        }
        if {[llength $lowest]} {
            append text " Low frequencies fail too, and it works only [words $lowest]."
        }
        if {$chain eq "plain"} {
            set numbers [lmap item $above { if {![numeric [lindex $item 1]]} continue; set item }]
            if {[llength $numbers]} {
                lassign [least $numbers] value points
                append text " The lowest crossover lies at [megahertz $value] MHz, at [places $points], above which $reference costs less a cycle than the cell."
            } else {
                append text " At no condition does $reference cost less a cycle than the cell above a frequency of the sweep."
            }
            if {[llength $below]} {
                append text " It also costs less [words $below]."
            }
        }
        append text "\n"
    }
    return $text
}

proc ulrec::datasheet::mismatch_section {sources name} {
    variable study
    set path [dict get $sources mismatch path]
    set grid [dict get $study mismatch]

    set text "## Mismatch yield\n\n"
    append text "The study runs the plain chain at 100 MHz over its own draws of the kit's local mismatch models, apart from signoff's samples, "
    append text "and counts the draws that keep every stage's data, from $path. "
    append text "The worst columns give the worst level over the draws, in % of the PWR amplitude, and the worst seed is the draw with the worst hold.\n\n"
    set lines {}
    set yields {}
    foreach process [dict get $grid corners] {
        foreach temp [dict get $grid temps] {
            foreach fanout [dict get $grid fanouts] {
                set point [point_text $sources $process $temp $fanout]
                set key [list $name $process [norm $temp] [norm $fanout]]
                set row [study_row $sources mismatch $name "mismatch yield at $point" $key]
                lappend lines [list [process_label $sources $process] $temp $fanout \
                    [dict get $row draws] [dict get $row working] [fixed [dict get $row yield_pct] 1] \
                    [dict get $row worst_seed] [fixed [dict get $row worst_hold_high_pct] 1] \
                    [fixed [dict get $row worst_hold_low_pct] 2] [fixed [dict get $row worst_stage5_hold_high_pct] 1] \
                    [fixed [dict get $row worst_stage5_hold_low_pct] 2] [fixed [dict get $row worst_all_stage_errors] 0]]
                lappend yields [list "$point ([dict get $row working] of [dict get $row draws] draws)" [dict get $row yield_pct]]
            }
        }
    }
    append text [table {corner "temp (C)" fanout draws working "yield (%)" "worst seed" \
        "worst hold_high" "worst hold_low" "worst stage 5 hold_high" "worst stage 5 hold_low" \
        "worst all-stage errors"} $lines]
    lassign [least $yields] value points
    append text "\nThe lowest yield is [fixed $value 1] %, at [places $points].\n"
    return $text
}

# Views

proc ulrec::datasheet::schematic {sources name} {
    set path [file join [dict get $sources paths schematics] $name.spice]
    set record [ulrec::load::read_schematic $path]
    set role [ulrec::load::role $record]
    set devices {}
    foreach device [ulrec::estimate::devices $path] {
        lassign $device device_name drain gate source bulk model parameters
        foreach key {w l ng m} {
            if {![dict exists $parameters $key]} {
                error "datasheet: $name: device $device_name has no $key in $path"
            }
        }
        set width [expr {[ulrec::estimate::number [dict get $parameters w]] * 1e6}]
        set length [expr {[ulrec::estimate::number [dict get $parameters l]] * 1e6}]
        lappend devices [dict create name $device_name drain $drain gate $gate source $source bulk $bulk \
            model $model width $width length $length fingers [dict get $parameters ng] \
            multiplier [dict get $parameters m]]
    }
    dict create path $path ports [dict get $record ports] role $role devices $devices
}

proc ulrec::datasheet::device_role {device role} {
    set gate [dict get $device gate]
    if {$gate in [dict get $role inputs] && "PWR" in [list [dict get $device drain] [dict get $device source]]} {
        return evaluation
    } elseif {$gate in [dict get $role outputs] && [dict get $role adiabatic]} {
        return latch
    } elseif {$gate in [list [dict get $device drain] [dict get $device source]]} {
        return diode
    }
    return output
}

proc ulrec::datasheet::device_type {model} {
    if {[regexp -nocase {nmos$} $model]} { return NMOS }
    if {[regexp -nocase {pmos$} $model]} { return PMOS }
    return $model
}

proc ulrec::datasheet::devices_section {schematic} {
    set role [dict get $schematic role]
    set lines {}
    foreach device [dict get $schematic devices] {
        set fingers [dict get $device fingers]
        set width [format %.2f [dict get $device width]]
        if {$fingers > 1} {
            append width " ($fingers x [format %.2f [expr {[dict get $device width] / $fingers}]])"
        }
        lappend lines [list [dict get $device name] [device_role $device $role] [dict get $device model] \
            [dict get $device drain] [dict get $device gate] [dict get $device source] [dict get $device bulk] \
            $width [format %.2f [dict get $device length]] [dict get $device multiplier]]
    }
    set text "## Devices\n\n"
    append text "From the schematic, [dict get $schematic path]. Widths and lengths are in um, and a width is the sum over its fingers.\n\n"
    append text [table {device role model drain gate source bulk "W (um)" "L (um)" m} $lines]
    return $text
}

proc ulrec::datasheet::pins_section {sources name schematic {note ""}} {
    variable pins
    set record [macro [dict get $sources lef] $name]
    set lef_pins [dict keys [dict get $record pins]]
    if {[lsort $lef_pins] ne [lsort [dict get $schematic ports]]} {
        error "datasheet: $name: the pins of [dict get $sources paths lef] ([lsort $lef_pins]) are not the ports of [dict get $schematic path] ([lsort [dict get $schematic ports]])"
    }
    set lines {}
    foreach pin $lef_pins {
        set meaning [expr {[dict exists $pins $pin] ? [dict get $pins $pin] : "see the schematic"}]
        if {$pin eq "PWR" && ![dict get $schematic role adiabatic]} {
            set meaning "the row's power clock, which passes through and joins no device"
        }
        foreach key {direction use} {
            if {[dict get $record pins $pin $key] eq ""} {
                error "datasheet: $name: pin $pin has no [string toupper $key] in [dict get $sources paths lef]"
            }
        }
        lappend lines [list $pin [dict get $record pins $pin direction] [dict get $record pins $pin use] $meaning]
    }
    set text "## Pins\n\n"
    append text "From [dict get $sources paths lef].\n\n"
    append text [table {pin direction use meaning} $lines]
    if {$note ne ""} {
        append text "\n$note\n"
    }
    return $text
}

proc ulrec::datasheet::sites {sources record} {
    set lef [dict get $sources lef]
    if {![dict exists $lef sites CoreSite]} {
        error "datasheet: [dict get $lef path] defines no SITE CoreSite"
    }
    set width [lindex [dict get $record size] 0]
    set site [lindex [dict get $lef sites CoreSite] 0]
    set count [expr {round($width / $site)}]
    if {abs($count * $site - $width) > 1e-6} {
        error "datasheet: a width of $width um is no whole number of sites"
    }
    return $count
}

proc ulrec::datasheet::size_section {sources name {more ""}} {
    variable kit_cells
    set record [macro [dict get $sources lef] $name]
    lassign [dict get $record size] width height
    set area [expr {$width * $height}]
    set lines [list [list $name [dict get $record class] [sites $sources $record] \
        [format %.2f $width] [format %.2f $height] [format %.2f $area]]]

    set kit [dict get $sources kit]
    if {[dict exists $kit_cells $name]} {
        set nearest [dict get $kit_cells $name]
    } else {
        set nearest [lindex [lsort [dict keys [dict filter [dict get $kit macros] script {key value} {
            expr {[dict get $value class] eq "CORE WELLTAP"}
        }]]] 0]
    }

    set text "## Size\n\n"
    append text "From [dict get $sources paths lef] and the kit's LEF, [flow_path [dict get $sources paths kit]].\n\n"
    if {$nearest ne ""} {
        set kit_record [macro $kit $nearest]
        lassign [dict get $kit_record size] kit_width kit_height
        set kit_area [expr {$kit_width * $kit_height}]
        lappend lines [list $nearest [dict get $kit_record class] [sites $sources $kit_record] \
            [format %.2f $kit_width] [format %.2f $kit_height] [format %.2f $kit_area]]
        append text [table {cell class sites "width (um)" "height (um)" "area (um2)"} $lines]
        append text "\n$name takes [format %.2f [expr {$area / $kit_area}]] times the area of $nearest, its nearest kit cell.$more\n"
    } else {
        append text [table {cell class sites "width (um)" "height (um)" "area (um2)"} $lines]
        append text "\nThere is no kit tap cell: the kit's LEF holds no macro of class CORE WELLTAP.$more\n"
    }
    return $text
}

# signoff's area row of a cell: the bounding box with well and rail overhang
proc ulrec::datasheet::area_sentence {sources name} {
    foreach row [dict get $sources spec rows] {
        if {[dict get $row figure] ne "$name.area_um2"} { continue }
        if {![dict exists $sources values [dict get $row name]]} {
            error "datasheet: $name: no value of [dict get $row name] ([dict get $row figure]) in [dict get $sources paths values]"
        }
        set found [dict get $sources values [dict get $row name]]
        if {[llength $found] != 1} {
            error "datasheet: $name: [llength $found] values of [dict get $row name] in [dict get $sources paths values]"
        }
        set value [dict get [lindex $found 0] value]
        set status [expr {[within $row $value] ? "meets" : "misses"}]
        set kind [expr {[dict get $row stretch] ? "stretch limit" : "limit"}]
        return " Signoff reads the area as the bounding box with the well and rail overhang, [format %.2f $value] um2, which $status the specification's $kind of [limit_text $row] um2."
    }
    return ""
}

# Liberty

proc ulrec::datasheet::table_entry {library table first second} {
    set template_name [dict get $table name]
    set templates [concat [ulrec::char::groups $library lu_table_template $template_name] \
        [ulrec::char::groups $library power_lut_template $template_name]]
    if {[llength $templates] != 1} {
        error "no single template $template_name"
    }
    set template [lindex $templates 0]
    set row [lsearch -real [lindex [ulrec::char::attribute $template index_1] 0] $first]
    set column [lsearch -real [lindex [ulrec::char::attribute $template index_2] 0] $second]
    if {$row < 0 || $column < 0} {
        error "template $template_name has no point $first, $second"
    }
    set rows [ulrec::char::attribute $table values]
    if {$row >= [llength $rows] || $column >= [llength [lindex $rows $row]]} {
        error "[dict get $table type] has no entry $row $column"
    }
    lindex $rows $row $column
}

proc ulrec::datasheet::capacitance {library name pin} {
    expr {[ulrec::char::attribute [ulrec::char::group [ulrec::char::group $library cell $name] pin $pin] capacitance] * 1e3}
}

# Arcs, constraints, capacitances, energy and leakage of a stage at each corner
proc ulrec::datasheet::stage_liberty {sources name family} {
    variable points
    set edge [dict get [ulrec::char::family $family] edge]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set suffix [expr {$edge eq "rise" ? "rising" : "falling"}]
    set transition [dict get $points transition]
    lassign [dict get $points loads] small large
    set clock [dict get $points clock]
    set data [dict get $points data]

    set arcs {}
    set constraints {}
    set others {}
    set files {}
    set generators {}
    dict for {corner entry} [dict get $sources liberty] {
        set library [dict get $entry library]
        set label [corner_label $sources $corner]
        lappend files [dict get $entry path]
        lappend generators [dict get $entry generator]
        if {[catch {
            foreach output {Y Y_N} {
                set timing [ulrec::char::timing $library $name $output combinational]
                foreach sense [list $edge $other] phase {evaluate recover} {
                    set delay [ulrec::char::group $timing cell_$sense]
                    set slew [ulrec::char::group $timing ${sense}_transition]
                    lappend arcs [list $label $output "$sense ($phase)" \
                        [format %.1f [expr {[table_entry $library $delay $transition $small] * 1e3}]] \
                        [format %.1f [expr {[table_entry $library $delay $transition $large] * 1e3}]] \
                        [format %.3f [table_entry $library $slew $transition $small]] \
                        [format %.3f [table_entry $library $slew $transition $large]]]
                }
            }
            foreach pin {A A_N} {
                set line [list $label $pin]
                foreach kind {setup hold} {
                    set timing [ulrec::char::timing $library $name $pin ${kind}_$suffix]
                    foreach sense {rise fall} {
                        set table [ulrec::char::group $timing ${sense}_constraint]
                        lappend line [format %.3f [table_entry $library $table $clock $data]]
                    }
                }
                lappend constraints $line
            }
            set cell [ulrec::char::group $library cell $name]
            set energy {}
            foreach output {Y Y_N} {
                set power [ulrec::char::group [ulrec::char::group $cell pin $output] internal_power]
                set table [ulrec::char::group $power ${edge}_power]
                lappend energy [format %.2f [expr {[table_entry $library $table $transition $small] * 1e3}]]
            }
            lappend others [list $label [format %.2f [capacitance $library $name A]] \
                [format %.2f [capacitance $library $name A_N]] [format %.2f [capacitance $library $name PWR]] \
                [join $energy " / "] [format %.1f [ulrec::char::attribute $cell cell_leakage_power]]]
        } message]} {
            error "datasheet: $name: Liberty [dict get $entry path]: $message"
        }
    }

    set small_text "[format %g [expr {$small * 1e3}]] fF"
    set large_text "[format %g [expr {$large * 1e3}]] fF"
    set text "## Liberty\n\n"
    append text "From [words $files], written by [words [lsort -unique $generators]]. "
    append text "Each table is read at a PWR transition of $transition ns, the trapezoid of 100 MHz "
    append text "(Liberty and Verilog timing, Grid and thresholds). The stage evaluates on the $edge of PWR "
    append text "and recovers on its $other, and its outputs have no other arcs.\n\n"
    append text [table [list corner output "PWR edge" "delay at $small_text (ps)" "delay at $large_text (ps)" \
        "transition at $small_text (ns)" "transition at $large_text (ns)"] $arcs]
    append text "\nSetup and hold of the data pins against the ${edge} of PWR, in ns, for rising and falling data, "
    if {$clock == $data} {
        append text "at PWR and data transitions of $clock ns. "
    } else {
        append text "at a PWR transition of $clock ns and a data transition of $data ns. "
    }
    append text "A negative setup means that data arriving after the mid point of the edge are still taken.\n\n"
    append text [table {corner pin "setup, rise" "setup, fall" "hold, rise" "hold, fall"} $constraints]
    append text "\nThe energy a cycle is booked on the evaluating edge of the output that evaluates, "
    append text "read here with $small_text of load, and the leakage is the mean of the four data and PWR states.\n\n"
    append text [table [list corner "A (fF)" "A_N (fF)" "PWR (fF)" "energy, Y / Y_N (fJ)" "leakage (pW)"] $others]
    return $text
}

proc ulrec::datasheet::static_liberty {sources name} {
    set lines {}
    set files {}
    set generators {}
    set tie 0
    dict for {corner entry} [dict get $sources liberty] {
        lappend files [dict get $entry path]
        lappend generators [dict get $entry generator]
        if {[catch {
            set cell [ulrec::char::group [dict get $entry library] cell $name]
            set marks [lmap key {dont_use dont_touch is_filler_cell} {
                if {![dict exists $cell attributes $key] || [dict get $cell attributes $key] ne "true"} continue
                set key
            }]
            set line [list [corner_label $sources $corner] [format %.2f [ulrec::char::attribute $cell area]] \
                [format %.1f [ulrec::char::attribute $cell cell_leakage_power]] \
                [format %.3f [capacitance [dict get $entry library] $name PWR]] \
                [expr {[llength $marks] ? [join $marks ", "] : "none"}]]
            set outputs {}
            foreach pin [ulrec::char::groups $cell pin] {
                if {[ulrec::char::attribute $pin direction] ne "output"} { continue }
                lappend outputs "[dict get $pin name] = \"[ulrec::char::attribute $pin function]\", [ulrec::char::attribute $pin driver_type]"
            }
            if {[llength $outputs]} {
                lappend line [join $outputs "; "]
                set tie 1
            }
            lappend lines $line
        } message]} {
            error "datasheet: $name: Liberty [dict get $entry path]: $message"
        }
    }
    set headings {corner "area (um2)" "leakage (pW)" "PWR (fF)" marks}
    if {$tie} { lappend headings output }
    set text "## Liberty\n\n"
    append text "From [words $files], written by [words [lsort -unique $generators]]. "
    append text "A static cell of ours has no arcs. The Liberty gives its area, the leakage of one DC operating point, "
    append text "the capacitance of the PWR line that passes through it, and its marks for the placer.\n\n"
    append text [table $headings $lines]
    return $text
}

# Sheets

proc ulrec::datasheet::function_section {sources name family} {
    variable families
    set info [dict get $families $family]
    set edge [dict get [ulrec::char::family $family] edge]
    set evaluate [expr {$edge eq "rise" ? "up" : "down"}]
    set recover [expr {$edge eq "rise" ? "down" : "up"}]

    set typical [lindex [dict keys [dict get $sources liberty]] 0]
    set entry [dict get $sources liberty $typical]
    if {[catch {
        set cell [ulrec::char::group [dict get $entry library] cell $name]
        set register [ulrec::char::group $cell ff]
        set clocked [ulrec::char::attribute $register clocked_on]
        set next [ulrec::char::attribute $register next_state]
        set y [ulrec::char::attribute [ulrec::char::group $cell pin Y] function]
        set y_n [ulrec::char::attribute [ulrec::char::group $cell pin Y_N] function]
    } message]} {
        error "datasheet: $name: Liberty [dict get $entry path]: $message"
    }
    switch -- $next {
        A_N { set lines {{high low low high} {low high high low}} }
        A   { set lines {{high low high low} {low high low high}} }
        default { error "datasheet: $name: next_state '$next' in [dict get $entry path] is neither A nor A_N" }
    }

    set text "## Function\n\n"
    append text "A stage evaluates its inputs while PWR ramps $evaluate, holds the result through the next quarter of the PWR period, "
    append text "returns its charge to PWR as PWR ramps $recover, and idles for the last quarter. "
    append text "The next stage, on the next phase, evaluates while this one holds, so a chain of stages is a pipeline with one stage per phase. "
    append text "The table gives input levels during evaluation and output levels in hold, as voltages.\n\n"
    append text [table {A A_N "Y in hold" "Y_N in hold"} $lines]
    append text "\nWhile PWR idles, both outputs sit at [dict get $info idle]. "
    if {[dict get $info one] eq "low"} {
        append text "In [dict get $info name] a low voltage is logic 1, so the table reads in volts and the cell still inverts in logic terms. "
    }
    append text "The Liberty describes the stage as a register clocked on \"$clocked\" with next_state \"$next\", Y = \"$y\" and Y_N = \"$y_n\" "
    append text "(Liberty and Verilog timing, The stage as a register).\n"
    return $text
}

proc ulrec::datasheet::load_section {schematic} {
    set top [dict get $schematic role top]
    set text "## Load rules\n\n"
    append text "- Every adiabatic output (Y and Y_N) must drive at least one top device of an adiabatic cell of the next phase. "
    append text "A top device has its drain or source on PWR and an input pin on its gate, and in this cell [words $top] "
    append text "[expr {[llength $top] == 1 ? "is a top pin" : "are top pins"}]. "
    append text "After recovery the output that was high keeps about |Vtp|, and what pulls it down is the next stage's evaluation gate, "
    append text "coupled to a power clock that ramps down a quarter later. A plain capacitance does not do that.\n"
    append text "- A pipeline end that must feed static logic or leave the block keeps a next-phase stage on that net as well, "
    append text "with the outputs of that stage left open, and the block flow refuses a netlist that breaks the rule. "
    append text "Such a closing stage holds late at the cold slow corner, so a block output that must meet the hold limits there "
    append text "needs two next-phase stages behind it (Row template, Load rule).\n"
    append text "- The cell must hold its data with routed wire on its nets, not only in an abutted chain. "
    append text "The wired chain carries 5 fF on each rail of every net between stages, about the wire of a long net in a 4-bit adder.\n"
    append text "- Wire between the two rails of a pair costs more margin than the same wire to ground, because it couples the rising output "
    append text "into the one the latch must keep low. At the cold slow corner a long Y and Y_N pair must not run side by side at the "
    append text "minimum spacing (Energy against frequency, Wire between the rails).\n"
    return $text
}

proc ulrec::datasheet::stage_sheet {sources name family} {
    variable families
    set info [dict get $families $family]
    set run [dict get $sources run]
    set schematic [schematic $sources $name]
    set record [macro [dict get $sources lef] $name]

    set text "[first_line $sources]\n# $name\n\n"
    append text "Chain figures are from signoff's spec values of the `[dict get $run command]` run at commit [dict get $run commit], "
    append text "and the energy, operating limits and mismatch yield from `make study` at [commits $sources].\n\n"
    append text "$name is the dual-rail inverter of the [dict get $info name] family, [sites $sources $record] sites wide, "
    append text "with [llength [dict get $schematic devices]] devices. [dict get $info circuit] "
    append text "PWR idles at [dict get $info idle], and a [dict get $info one] output is logic 1.\n\n"
    append text [function_section $sources $name $family]
    set note ""
    if {[dict get $info one] eq "low"} {
        set note "The pins are named by voltage, as in the Verilog and the Liberty, because in [dict get $info name] a low voltage is logic 1."
    }
    append text \n[pins_section $sources $name $schematic $note]
    append text \n[devices_section $schematic]
    append text \n[size_section $sources $name [area_sentence $sources $name]]
    append text \n[chain_section $sources $name $family]
    append text \n[energy_section $sources $name $family]
    append text \n[operating_section $sources $name]
    append text \n[mismatch_section $sources $name]
    append text \n[load_section $schematic]
    append text \n[stage_liberty $sources $name $family]
    return $text
}

# What a static cell is for, from the Row template and its schematic
proc ulrec::datasheet::static_text {sources name cell schematic} {
    set record [macro [dict get $sources lef] $name]
    set count [sites $sources $record]
    switch -- [dict get $cell kind] {
        tap {
            set text "$name ties the NWell to VDD and the substrate to VSS. It carries a substrate tie strip under the VSS rail "
            append text "and a well tie strip under the VDD rail, across the full width of its $count sites. Our logic cells hold no ties, "
            append text "so a row needs a tap at each end and taps at most 38 um apart, because LU.a allows 20 um from any P+ active "
            append text "in the NWell to a tie. Our blocks place them at most 20 um apart, since the PWR via stacks of a block sit on the taps "
            append text "(Row template, Rows in a block)."
            if {![llength [dict get $schematic devices]]} {
                append text " Its schematic holds no devices, because LVS takes the ties as wires."
            }
        }
        fill {
            set text "$name is a filler of $count [expr {$count == 1 ? "site" : "sites"}]. It holds the rails, the NWell and the PWR line and nothing else, "
            append text "so that a gap in one of our rows keeps its PWR net whole. Kit cells have no PWR line, "
            append text "so gaps in our rows take our fill cells, never the platform's."
            if {![llength [dict get $schematic devices]]} {
                append text " Its schematic holds no devices."
            }
        }
        tie {
            set level [dict get $cell level]
            set devices [dict get $schematic devices]
            set diodes [lmap device $devices { if {[device_role $device [dict get $schematic role]] ne "diode"} continue; set device }]
            set drivers [lmap device $devices { if {[device_role $device [dict get $schematic role]] ne "output"} continue; set device }]
            if {[llength $diodes] != 1 || [llength $drivers] != 1} {
                error "datasheet: $name: [dict get $schematic path] holds no single diode and output device"
            }
            set diode [lindex $diodes 0]
            set driver [lindex $drivers 0]
            set gate [dict get $driver gate]
            set rest [expr {[dict get $diode drain] eq $gate ? [dict get $diode source] : [dict get $diode drain]}]
            set text "$name drives a constant [expr {$level eq "hi" ? "high" : "low"}] level into a static input that must not float, or into a block output. "
            append text "Its output pin [dict get $driver drain] reaches the drain of one device and never a gate, "
            append text "so a spike on the net that it drives cannot break a gate oxide. "
            append text "A diode-connected [device_type [dict get $diode model]] holds node $gate near $rest, "
            append text "and $gate turns on the output [device_type [dict get $driver model]] that pulls [dict get $driver drain] to [dict get $driver source]. "
            append text "The tie is not adiabatic, so its output is free of the load rule (Row template, Load rule)."
        }
        default {
            error "datasheet: $name: no sheet for a cell of kind [dict get $cell kind]"
        }
    }
    append text " The PWR line passes through it, as through every cell of ours, so that a row of abutted cells is one PWR net.\n"
    return $text
}

proc ulrec::datasheet::static_sheet {sources name cell} {
    set run [dict get $sources run]
    set schematic [schematic $sources $name]
    if {[dict get $schematic role adiabatic] || "PWR" ni [dict get $schematic ports]} {
        error "datasheet: $name: [dict get $schematic path] must carry PWR as a port that no device joins"
    }

    set text "[first_line $sources]\n# $name\n\n"
    append text "This sheet was written with the others from the `[dict get $run command]` run at commit [dict get $run commit]. "
    append text "The cell has no chain or study figures, so its tables read only the LEF, the schematic and the Liberty files.\n\n"
    append text [static_text $sources $name $cell $schematic]
    append text \n[pins_section $sources $name $schematic]
    if {[llength [dict get $schematic devices]]} {
        append text \n[devices_section $schematic]
    }
    append text \n[size_section $sources $name]
    append text \n[static_liberty $sources $name]
    return $text
}

proc ulrec::datasheet::sheet {sources name} {
    set cell [ulrec::library::cell $name]
    if {[dict get $cell kind] eq "stage"} {
        return [stage_sheet $sources $name [dict get $cell family]]
    }
    static_sheet $sources $name $cell
}

# Every sheet is made before any is written, so a failure leaves the old ones
proc ulrec::datasheet::write_sheets {paths names folder} {
    set sources [read_sources $paths]
    set texts [dict create]
    foreach name $names {
        dict set texts $name [sheet $sources $name]
    }
    file mkdir $folder
    dict for {name text} $texts {
        set out [open [file join $folder $name.md] w]
        puts -nonewline $out $text
        close $out
    }
    dict keys $texts
}
