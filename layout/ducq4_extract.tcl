# ==============================================================================
# ducq4_extract.tcl        group netlist for simulation, fingers merged
# ==============================================================================

# The group's fingers are drawn one by one, so a plain extraction holds about
# 380 transistors and slows the closed loop several times over the schematic.
# Fingers in parallel are merged into one device with m, and mult carries the
# count into the kit's mismatch formula, so a merged device keeps the sigma of
# its fingers averaged. Dummies with every terminal on one net are dropped.

load ducq4_quad
select top cell
flatten ducq4_quad_flat
load ducq4_quad_flat
select top cell

extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o ducq4_quad_flat.spice

# netlist as the group
set source [open ducq4_quad_flat.spice r]
set lines [split [read $source] "\n"]
close $source

# A transistor line that ext2spice wrapped would lose its m or leave a
# dropped dummy's tail behind, so it stops the script.
set sink [open ducq4_quad_sim.spice w]
puts $sink "* ducq4_quad, extracted from build/layout by layout/ducq4_extract.tcl"
set transistor 0
foreach line $lines {
    if {$transistor && [string match +* $line]} {
        error "ducq4_extract: a transistor line continues: $line"
    }
    set line [string map {ducq4_quad_flat ducq4_quad} $line]
    set fields [regexp -all -inline {\S+} $line]
    set transistor [expr {[string match X* $line] && [llength $fields] > 5
                          && [string match *fet* [lindex $fields 5]]}]
    if {$transistor} {
        if {[llength [lsort -unique [lrange $fields 1 4]]] == 1} continue
        if {[regexp {\sM=(\d+)} $line -> count]} {append line " mult=$count"}
    }
    puts $sink $line
}
close $sink

quit -noprompt
