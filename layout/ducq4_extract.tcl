# ==============================================================================
# ducq4_extract.tcl        drawn block netlist for simulation, fingers merged
# ==============================================================================

# The fingers are drawn one by one, so a plain extraction of the divider group
# holds about 380 transistors and slows the closed loop several times over the
# schematic.
# Fingers in parallel are merged into one device with m, and mult carries the
# count into the kit's mismatch formula, so a merged device keeps the sigma of
# its fingers averaged. Dummies with every terminal on one net are dropped.

# The block comes from the environment (make layout sets it), for example
# CELL=ducq4_vco, and is written to build/layout/CELL_sim.spice.
if {![info exists env(CELL)]} {error "ducq4_extract: set CELL to the block to extract"}
set cell $env(CELL)

load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o ${cell}_fingers.spice
ext2spice merge conservative
ext2spice -o ${cell}_flat.spice

proc spice_lines {path} {
    set source [open $path r]
    set lines [split [read $source] "\n"]
    close $source
    return $lines
}

proc is_transistor {fields} {
    expr {[string match X* [lindex $fields 0]] && [llength $fields] > 5
          && [string match *fet* [lindex $fields 5]]}
}

proc parameters {fields} {
    set values {}
    foreach field [lrange $fields 6 end] {
        lassign [split $field =] name value
        if {[regexp {^(.*)k$} $value -> mantissa]} {set value [expr {$mantissa * 1e3}]}
        dict set values [string tolower $name] $value
    }
    return $values
}

# Fingers in parallel share model, gate, bulk, w, l and the pair of channel
# nets, either way round.
proc parallel_key {fields values} {
    lassign $fields - drain gate source bulk model
    list $model $gate $bulk [dict get $values w] [dict get $values l] [lsort [list $drain $source]]
}

# junction areas of the fingers
# ext2spice keeps one finger's areas for a merged device and scales them by m.
# End fingers hold their whole outer diffusion and inner ones half of each
# shared strip, so a net's junction depended on which finger was kept, and
# mirror nets such as tm and ts parted by 7 um2. A merged device takes instead
# its fingers' sums on each net from the unmerged netlist, spread over m.
foreach line [spice_lines ${cell}_fingers.spice] {
    set fields [regexp -all -inline {\S+} $line]
    if {![is_transistor $fields]} continue
    set values [parameters $fields]
    set key [parallel_key $fields $values]
    incr fingers($key)
    foreach {net area perimeter} [list [lindex $fields 1] ad pd [lindex $fields 3] as ps] {
        set index [list {*}$key $net]
        if {![info exists junction($index)]} {set junction($index) {0 0}}
        lassign $junction($index) a p
        set junction($index) [list [expr {$a + [dict get $values $area]}] \
                                   [expr {$p + [dict get $values $perimeter]}]]
    }
}

# netlist as the block
set lines [spice_lines ${cell}_flat.spice]

# A transistor line that ext2spice wrapped would lose its m or leave a
# dropped dummy's tail behind, so it stops the script.
set sink [open ${cell}_sim.spice w]
puts $sink "* $cell, extracted from build/layout by layout/ducq4_extract.tcl"
set transistor 0
foreach line $lines {
    if {$transistor && [string match +* $line]} {
        error "ducq4_extract: a transistor line continues: $line"
    }
    set line [string map [list ${cell}_flat $cell] $line]
    set fields [regexp -all -inline {\S+} $line]
    set transistor [is_transistor $fields]
    if {$transistor} {
        if {[llength [lsort -unique [lrange $fields 1 4]]] == 1} continue
        set values [parameters $fields]
        set count [expr {[dict exists $values m] ? [dict get $values m] : 1}]
        set key [parallel_key $fields $values]
        if {[info exists merged($key)] || $fingers($key) != $count} {
            error "ducq4_extract: [lindex $fields 0] does not match its $fingers($key) unmerged fingers"
        }
        set merged($key) 1
        lassign $fields - drain - source
        set shares [expr {$drain eq $source ? 2*$count : $count}]
        set own [dict create]
        foreach {net area perimeter} [list $drain ad pd $source as ps] {
            lassign $junction([list {*}$key $net]) a p
            dict set own $area [format %.6g [expr {$a / $shares}]]
            dict set own $perimeter [format %.6g [expr {$p / $shares}]]
        }
        set line [join [lmap field $fields {
            if {[regexp {^(ad|pd|as|ps)=} $field -> name]} {
                set field $name=[dict get $own $name]
            }
            set field
        }]]
        if {[regexp {\sM=(\d+)} $line -> count]} {append line " mult=$count"}
    }
    puts $sink $line
}
close $sink

quit -noprompt
