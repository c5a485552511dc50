# Extracts a routed block of blocks/ with OpenRCX and writes its SPEF.
# Called as: openroad -exit -no_init tcl/extract_block.tcl; ULREC_BLOCK names
# the block (showcase), ULREC_BUILD the build folder (build) and
# ULREC_COUPLING the folder of the SPEF (build/study/coupling).

proc fail {message} {
    foreach line [split $message \n] {
        puts stderr "extract_block: $line"
    }
    exit 1
}

proc need_file {path what} {
    if {![file isfile $path]} {
        fail "no $what at $path"
    }
    return $path
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
set name [setting ULREC_BLOCK showcase]
set build [setting ULREC_BUILD [file join $root build]]
set out [setting ULREC_COUPLING [file join $build study coupling]]
set odb [need_file [file join $build block $name $name.odb] "routed block (make block writes it)"]
set rules [need_file [file join $env(FLOW_HOME) platforms ihp-sg13g2 rcx_patterns.rules] "OpenRCX rules"]
file mkdir $out

# design
# The odb holds the technology and the cell masters as the router saw them,
# so no LEF is read again.
read_db $odb
set top [[[ord::get_db] getChip] getBlock]
set routed 0
foreach net [$top getNets] {
    if {[$net getWire] ne "NULL"} { incr routed }
}
if {!$routed} {
    fail "$odb has no routed signal net"
}

# extraction
# OpenRCX grounds any coupling under -coupling_threshold, 0.1 fF by default.
# We keep every one, since a single run between the rails of a pair can come
# out near that size (0.07 fF at ipfal_3 of the showcase).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules -coupling_threshold 0

set spef [file join $out $name.spef]
file delete $spef
write_spef $spef
need_file $spef "SPEF after write_spef"
puts "extract_block: $routed routed nets of $name, SPEF at $spef"
