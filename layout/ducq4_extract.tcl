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
set out {}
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
    lappend out $line
}

# series resistor segments
# A long resistor is drawn as equal segments in series, and their inner nodes
# slowed the oscillator's runs about twice over. A chain of ten or more
# res_high_po segments whose inner nets reach no other device is written as
# one resistor of the summed length, which drops the inner contact heads (2.4%
# of a 50-segment filter resistor), and the capacitance on its inner nets
# moves to the chain's first end. Shorter chains, such as the phase buffers'
# split loads, stay as drawn, since a head is a larger share of them.
proc device_nets {fields} {
    set model [lsearch -glob $fields sky130_*]
    if {![string match X* [lindex $fields 0]] || $model < 2} {return {}}
    return [lrange $fields 1 [expr {$model - 1}]]
}

proc is_segment {fields} {
    expr {[string match X* [lindex $fields 0]] && [llength $fields] >= 6
          && [string match sky130_fd_pr__res_high_po* [lindex $fields 4]]}
}

foreach line $out {
    set fields [regexp -all -inline {\S+} $line]
    foreach net [device_nets $fields] {incr uses($net)}
    if {[is_segment $fields]} {
        foreach net [lrange $fields 1 2] {lappend ends_at($net) [lindex $fields 0]}
        set segment([lindex $fields 0]) $fields
    }
}

proc chain_root {name} {
    global parent
    while {$parent($name) ne $name} {set name $parent($name)}
    return $name
}
foreach name [array names segment] {set parent($name) $name}
foreach net [array names ends_at] {
    if {![string match a_* $net] || $uses($net) != 2 || [llength $ends_at($net)] != 2} continue
    lassign $ends_at($net) first second
    if {[lrange $segment($first) 3 4] ne [lrange $segment($second) 3 4]} continue
    set inner($net) 1
    set parent([chain_root $first]) [chain_root $second]
}

foreach name [lsort -dictionary [array names segment]] {
    set root [chain_root $name]
    lappend members($root) $name
    foreach net [lrange $segment($name) 1 2] {
        if {![info exists inner($net)]} {lappend chain_ends($root) $net}
    }
}
foreach root [array names members] {
    if {[llength $members($root)] < 10} continue
    if {[llength $chain_ends($root)] != 2} {
        error "ducq4_extract: resistor chain of $root has ends $chain_ends($root)"
    }
    set length 0
    foreach name $members($root) {
        set values [parameters [linsert $segment($name) 5 -]]
        if {[dict exists $values w]} {error "ducq4_extract: segment $name has a width of its own"}
        set length [expr {$length + [dict get $values l]}]
    }
    set first [lindex $members($root) 0]
    lassign $segment($first) - - - sub model
    lassign $chain_ends($root) end other
    set chain_line($first) "$first $end $other $sub $model l=[format %.6g $length]"
    foreach name $members($root) {
        set chain_of($name) $first
        foreach net [lrange $segment($name) 1 2] {
            if {[info exists inner($net)]} {set moved($net) $end}
        }
    }
}

set sink [open ${cell}_sim.spice w]
puts $sink "* $cell, extracted from build/layout by layout/ducq4_extract.tcl"
foreach line $out {
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    if {[info exists chain_of($name)]} {
        if {[info exists chain_line($name)]} {puts $sink $chain_line($name)}
        continue
    }
    if {[string match C* $name] && [llength $fields] >= 4} {
        lassign $fields - a b
        if {[info exists moved($a)]} {set a $moved($a)}
        if {[info exists moved($b)]} {set b $moved($b)}
        if {$a eq $b} continue
        set line [join [lreplace $fields 1 2 $a $b]]
    }
    puts $sink $line
}
close $sink

quit -noprompt
