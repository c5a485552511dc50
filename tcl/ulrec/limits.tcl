# Rows of the specification's limits file, read for the checks that stand in
# where signoff's own reading does not serve (see signoff/pending, tool rows).

namespace eval ulrec::limits {}

# Flat key = value lines of each [[kind]] block of a limits file, as dicts.
# A line of a block that is neither fails.
proc ulrec::limits::blocks {path kind} {
    if {![file exists $path]} {
        error "limits: no file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set found {}
    foreach block [lrange [split [string map [list "\[\[$kind\]\]" \x01] $text] \x01] 1 end] {
        set row [dict create]
        foreach line [split $block \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} { continue }
            if {[string index $line 0] eq "\["} { break }
            if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
                error "limits: unreadable line in $path: $line"
            }
            dict set row $key [string trim $value {"}]
        }
        lappend found $row
    }
    return $found
}

# Keys of one [[spec]] row, by its name
proc ulrec::limits::spec {path name} {
    foreach row [blocks $path spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return $row
        }
    }
    error "limits: no row $name in $path"
}

# Boundary area of a drawn cell against the max of its area row
proc ulrec::limits::area {record path} {
    set name [dict get $record name]
    set row [spec $path ${name}_area]
    if {![dict exists $row max] || ![string is double -strict [dict get $row max]]} {
        error "limits: row ${name}_area has no numeric max"
    }
    set area [expr {[dict get $record width] * [dict get $record height]}]
    set max [dict get $row max]
    return [list [format %.4f $area] $max [expr {$area <= $max + 1e-9}]]
}
