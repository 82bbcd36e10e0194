# ==============================================================================
# ducq4_vco.tcl        oscillator core, tank devices and subcells
# ==============================================================================

drc off
snap internal

proc u {value} {return [expr {round($value * 200)}]}
proc um {value} {return [expr {$value / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# contact of any size with both metals around it
proc contact {type below above x0 y0 x1 y1 {rim 0.07}} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    foreach layer [list $below $above] {
        rect $layer [expr {$xa - $rim}] [expr {$ya - $rim}] [expr {$xb + $rim}] [expr {$yb + $rim}]
    }
    rect $type $xa $ya $xb $yb
}

proc via12 {x y {dx 0.13} {dy 0.13}} {
    contact via1 m1 m2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc via23 {x y {dx 0.14} {dy 0.14}} {
    contact via2 m2 m3 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc via34 {x y {dx 0.16} {dy 0.16}} {
    contact via3 m3 m4 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}
proc mcon {x y} {
    rect li [expr {$x - 0.125}] [expr {$y - 0.125}] [expr {$x + 0.125}] [expr {$y + 0.125}]
    contact mcon li m1 [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] 0.06
}

# gate bar or strap to metal3
proc via13 {x y} {
    via12 $x $y
    via23 $x $y
}

proc label_at {name layer x0 y0 x1 y1 {index 0}} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    label $name FreeSans 60 0 0 0 c $layer
    if {$index > 0} {port make $index}
}

# Every device cell is generated once and placed by its origin.
proc device {kind args} {
    box values 0 0 0 0
    set name gen[incr ::generated]
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    return $def
}

proc place {def name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $def child 0 0 parent [u $x] [u $y]
    } else {
        getcell $def $orient child 0 0 parent [u $x] [u $y]
    }
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Subcell outlines and pins, in each cell's own um
# ------------------------------------------------------------------------------

proc outline {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [list [um $x0] [um $y0] [um $x1] [um $y1]]
}

proc pin {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    if {$x0 == 0 && $y0 == 0 && $x1 == 0 && $y1 == 0} {
        error "$cell has no label $name"
    }
    return [list [um $x0] [um $y0] [um $x1] [um $y1]]
}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

# Subcell outlines are read first, since load moves to each cell.
foreach cell {ducq4_vco_bias ducq4_vco_bank} {set bounds($cell) [outline $cell]}
foreach name {vdd vss vbp_vco vvar hold vbp_f vvar_f vlo_f vhi_f} {
    set at_bias($name) [pin ducq4_vco_bias $name]
}
foreach name {lp ln band0 band1 band2 band3 vdd vss} {
    set at_bank($name) [pin ducq4_vco_bank $name]
}

# A run over an earlier core starts from an empty cell.
load ducq4_vco
select top cell
select area
delete

set pitch_short 0.48
set pitch_long  0.79
set mos         {guard 1 topc 1 botc 1 full_metal 1}

set pair_cell [device sky130_fd_pr__pfet_01v8 w 5 l 0.15 nf 24 {*}$mos]
set tail_w    7.5
set tail_cell [device sky130_fd_pr__pfet_01v8 w $tail_w l 0.5 nf 12 {*}$mos]
foreach group {lo mid hi} fingers {14 16 18} {
    set varactor_fingers($group) $fingers
    set varactor_cell($group) [device sky130_fd_pr__pfet_01v8 w 5 l 0.5 nf $fingers {*}$mos]
}
foreach group {lo mid hi} side {20.58 22 23.33} {
    set coupling_side($group) $side
    set coupling_cell($group) [device sky130_fd_pr__cap_mim_m3_1 w $side l $side]
}
set fixed_side 9.4
set fixed_cell [device sky130_fd_pr__cap_mim_m3_1 w $fixed_side l $fixed_side]
# The kit has no generator for a 1 um res_high_po, so the 0.69 um one is
# widened. Magic extracts it as the generic device the schematic uses.
set gate_resistor [device sky130_fd_pr__res_high_po_0p69 w 1.0 l 18 wmax 1.0 guard 0]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The tank lines lp and ln are metal4 buses either side of the axis. The pair
# and tail sit between them, and each side's varactors face its bus across
# their coupling caps. Everything west of the axis is mirrored east of it.
set bus_inner 15.2
set bus_outer 18.2
set cap_edge  19.5

# The bias section sits at the south edge, the bank on the axis above it and
# the core above the bank. The filtered lines rise in metal3 columns outside
# the bank, between channels under and over it, and the supplies in the
# outermost columns.
foreach cell {ducq4_vco_bias ducq4_vco_bank} {
    lassign $bounds($cell) x0 y0 x1 y1
    set size_x($cell) [expr {$x1 - $x0}]
    set size_y($cell) [expr {$y1 - $y0}]
}
set column(vss)    2.1
set column(vdd)    3.9
set column(vhi_f)  5.4
set column(vlo_f)  6.6
set column(vvar_f) 7.8
set column(vbp_f)  9.0
set bank_x   10.2
set axis     [expr {$bank_x + $size_x(ducq4_vco_bank) / 2}]
set width    [expr {2 * $axis}]
set bias_x   [expr {$axis - $size_x(ducq4_vco_bias) / 2}]
set bias_y   2.0
set lower_y  [expr {$bias_y + $size_y(ducq4_vco_bias) + 1.0}]
set bank_y   [expr {$lower_y + 10.0}]
set upper_y  [expr {$bank_y + $size_y(ducq4_vco_bank) + 1.5}]
set core_y   [expr {$upper_y + 7.0 + 3.8}]

proc west {d} {expr {$::axis - $d}}
proc east {d} {expr {$::axis + $d}}

set tail_column 6.6
set pair_column 6.9
for {set k 0} {$k < 3} {incr k} {set tail_y($k) [expr {$core_y + 6.5 + 12.8 * $k}]}
set pair_y(0) [expr {$core_y + 42.5}]
set pair_y(1) [expr {$pair_y(0) + 7.6}]

set fixed_y   [expr {$pair_y(1) + 3.415 + 1.8 + $fixed_side / 2 + 0.2}]
set core_top  [expr {$fixed_y + $fixed_side / 2 + 0.2}]

# ------------------------------------------------------------------------------
# Tail
# ------------------------------------------------------------------------------

# Six blocks of 12 fingers, two columns of three rows. Drains on the odd
# strips, sources and the guard ring on vdd.
set tail_half [expr {6 * $pitch_long}]
foreach s {-1 1} {
    set c [expr {$axis + $s * $tail_column}]
    for {set k 0} {$k < 3} {incr k} {
        set y $tail_y($k)
        place $tail_cell xmtail_$k[expr {$s < 0 ? "w" : "e"}] $c $y
        for {set j 0} {$j <= 12} {incr j} {
            set x [expr {$c + ($j - 6) * $pitch_long}]
            set strap [expr {$j % 2 ? $y + 2.5 : $y - 2.5}]
            via12 $x $strap 0.13 0.8
        }

        # drain strap to the axis, source strap to the inner ring tie
        rect m2 [expr {$c + $s * ($tail_half + 0.3)}] [expr {$y + 1.5}] $axis [expr {$y + 3.5}]
        set ring [expr {$c - $s * ($tail_half + 0.57)}]
        rect m2 $ring [expr {$y - 3.5}] [expr {$c + $s * ($tail_half + 0.3)}] [expr {$y - 1.5}]
        mcon $ring [expr {$y - 2.5}]
        via12 $ring [expr {$y - 2.5}]
        contact via2 m2 m3 [expr {$c - 0.85}] [expr {$y - 3.3}] [expr {$c + 0.85}] [expr {$y - 1.7}]

        # gate bar, its via at the outer end
        set bar [expr {$y + $tail_w / 2 + 0.32}]
        rect m1 [expr {$c - $s * ($tail_half - 0.3)}] [expr {$bar - 0.115}] \
                [expr {$c + $s * ($tail_half + 0.76)}] [expr {$bar + 0.115}]
        via13 [expr {$c + $s * ($tail_half + 0.56)}] $bar
    }
    set tail_gate_x($s) [expr {$c + $s * ($tail_half + 0.56)}]
    set tail_vdd_x($s)  $c
}

# ------------------------------------------------------------------------------
# Cross-coupled pair
# ------------------------------------------------------------------------------

# Two rows of two 24-finger blocks, A (xmpp) and B (xmpn) crossed, so both
# devices share one centroid on the axis. Sources on the even strips.
set pair_half [expr {12 * $pitch_short}]
set pair_rows {0 {B A} 1 {A B}}
foreach {r devices} $pair_rows {
    set y $pair_y($r)
    foreach s {-1 1} device $devices {
        set c [expr {$axis + $s * $pair_column}]
        place $pair_cell xmp[expr {$device eq "A" ? "p" : "n"}]_$r $c $y
        set drain [expr {$device eq "A" ? $y + 1.5 : $y - 1.5}]
        for {set j 0} {$j <= 24} {incr j} {
            set x [expr {$c + ($j - 12) * $pitch_short}]
            via12 $x [expr {$j % 2 ? $drain : $y}] 0.13 0.3
        }

        # source strap to the axis, drain strap under its tank line
        rect m2 [expr {$c + $s * ($pair_half + 0.2)}] [expr {$y - 0.4}] $axis [expr {$y + 0.4}]
        set first [expr {$c - 11 * $pitch_short}]
        set last  [expr {$c + 11 * $pitch_short}]
        rect m2 [expr {$first - 0.2}] [expr {$drain - 0.4}] [expr {$last + 0.2}] [expr {$drain + 0.4}]
        contact via2 m2 m3 $first [expr {$drain - 0.2}] $last [expr {$drain + 0.2}]

        # Gate contacts alternate top and bottom at this length, so both bars
        # are joined at the outer end.
        foreach bar [list [expr {$y + 2.82}] [expr {$y - 2.82}]] {
            rect m1 [expr {$c - $s * ($pair_half - 0.04)}] [expr {$bar - 0.115}] \
                    [expr {$c + $s * ($pair_half + 0.74)}] [expr {$bar + 0.115}]
        }
        set jumper [expr {$c + $s * ($pair_half + 0.59)}]
        rect m1 [expr {$jumper - 0.15}] [expr {$y - 2.935}] [expr {$jumper + 0.15}] [expr {$y + 2.935}]
        via13 $jumper [expr {$device eq "A" ? $y - 2.82 : $y + 2.82}]
    }

    # tank lines of the row
    set reach [expr {$pair_column + $pair_half + 0.9}]
    rect m3 [west $bus_outer] [expr {$y + 0.9}] [east $reach] [expr {$y + 3.25}]
    rect m3 [west $reach] [expr {$y - 3.25}] [east $bus_outer] [expr {$y - 0.9}]
    contact via3 m3 m4 [west [expr {$bus_outer - 0.3}]] [expr {$y + 1.15}] [west [expr {$bus_inner + 0.3}]] [expr {$y + 3.0}]
    contact via3 m3 m4 [east [expr {$bus_inner + 0.3}]] [expr {$y - 3.0}] [east [expr {$bus_outer - 0.3}]] [expr {$y - 1.15}]
}

# tail node on the axis
rect m2 [west 0.6] [expr {$tail_y(0) + 1.5}] [east 0.6] [expr {$pair_y(1) + 0.4}]

# one well for the tail and pair
rect nwell [west 13.6] [expr {$tail_y(0) - 6.1}] [east 13.6] [expr {$pair_y(1) + 3.6}]

# ------------------------------------------------------------------------------
# Fixed capacitor
# ------------------------------------------------------------------------------

# Top plate to lp, bottom plate, whose via column the generator puts east, to ln.
set fixed_x [east 0.3]
place $fixed_cell xcfix $fixed_x $fixed_y
set half [expr {$fixed_side / 2}]
rect m4 [west $bus_inner] [expr {$fixed_y - $half + 0.5}] \
        [expr {$fixed_x - $half - 0.3}] [expr {$fixed_y + $half - 0.5}]
rect m4 [expr {$fixed_x + $half + 0.6}] [expr {$fixed_y - $half + 0.5}] \
        [east $bus_inner] [expr {$fixed_y + $half - 0.5}]

# ------------------------------------------------------------------------------
# Varactors, coupling caps and gate resistors
# ------------------------------------------------------------------------------

# Distances are taken from the axis, outward on side s (-1 west, 1 east).
# West caps are flipped so that each top plate faces its bus.
proc at {s d} {expr {$::axis + $s * $d}}

set gate_distance 0
foreach group {hi mid lo} {
    set side $coupling_side($group)
    set plate($group) [expr {$cap_edge + $side + 1.86}]
    set varactor_half($group) [expr {$varactor_fingers($group) / 2 * $pitch_long}]
    set varactor_d($group) [expr {$plate($group) + 1.0 + $varactor_half($group) + 0.835}]
    set gate_distance [expr {max($gate_distance, $varactor_d($group) + $varactor_half($group) + 0.835)}]
}
set resistor_d [expr {$gate_distance + 2.0}]
set line_d(lo)  [expr {$resistor_d + 2.0}]
set line_d(mid) [expr {$resistor_d + 3.4}]
set line_d(hi)  [expr {$resistor_d + 4.8}]
set vbp_d       [expr {$resistor_d + 6.2}]
set vctrl_d     [expr {$resistor_d + 7.6}]

set top $core_top
foreach group {hi mid lo} {
    set side $coupling_side($group)
    set cap_y [expr {$top - $side / 2 - 0.2}]
    set var_y [expr {$top - 3.6}]
    set bar   [expr {$var_y + 2.82}]
    set half  $varactor_half($group)
    set fingers $varactor_fingers($group)
    foreach s {-1 1} tag {p n} {
        set cap_x [at $s [expr {$cap_edge + $side / 2 + 0.93}]]
        place $coupling_cell($group) xcc$tag[string index $group 0] $cap_x $cap_y [expr {$s < 0 ? "h" : ""}]
        rect m4 [at $s [expr {$cap_edge + 1.0}]] [expr {$cap_y - $side / 2 + 0.5}] \
                [at $s $bus_inner] [expr {$cap_y + $side / 2 - 0.5}]

        set c [at $s $varactor_d($group)]
        place $varactor_cell($group) xmv$tag[string index $group 0] $c $var_y
        for {set j 0} {$j <= $fingers} {incr j} {
            via12 [expr {$c + ($j - $fingers / 2) * $pitch_long}] $var_y 0.13 0.6
        }

        # channel and well to vctrl
        set ring [expr {$c + $s * ($half + 0.57)}]
        mcon $ring $var_y
        via12 $ring $var_y
        rect m2 [expr {$c - $s * ($half + 0.2)}] [expr {$var_y - 0.8}] [at $s [expr {$vctrl_d + 0.5}]] [expr {$var_y + 0.8}]

        # gate from the cap's bottom plate to the resistor
        set gate [expr {$c - $s * ($half + 0.56)}]
        via13 $gate $bar
        rect m3 [at $s [expr {$plate($group) - 0.1}]] [expr {$bar - 0.3}] [expr {$gate + $s * 0.25}] [expr {$bar + 0.3}]
        rect m1 [expr {$gate - $s * 0.2}] [expr {$bar - 0.115}] [at $s [expr {$resistor_d + 0.45}]] [expr {$bar + 0.115}]
        place $gate_resistor xrv$tag[string index $group 0] [at $s $resistor_d] [expr {$bar - 10.0}]

        # resistor foot to its filtered line
        set foot [expr {$bar - 20.0}]
        via12 [at $s $resistor_d] $foot 0.13 0.5
        rect m2 [at $s [expr {$resistor_d - 0.3}]] [expr {$foot - 0.4}] [at $s [expr {$line_d($group) + 0.3}]] [expr {$foot + 0.4}]
        via23 [at $s $line_d($group)] $foot
        set foot_y($group) $foot
    }
    set top [expr {$cap_y - $side / 2 - 0.2 - 1.6}]
}
set core_bottom [expr {$foot_y(lo) - 1.2}]

# ------------------------------------------------------------------------------
# Tank buses and core lines
# ------------------------------------------------------------------------------

set north [expr {$core_top + 2.6}]
foreach s {-1 1} {
    rect m4 [at $s $bus_inner] [expr {$upper_y - 0.5}] [at $s $bus_outer] $north
    rect m2 [at $s [expr {$vctrl_d - 0.5}]] [expr {$var_y - 0.8}] [at $s [expr {$vctrl_d + 0.5}]] [expr {$core_top + 1.4}]
}
rect m2 [at -1 [expr {$vctrl_d + 0.5}]] [expr {$core_top + 0.6}] [at 1 [expr {$vctrl_d + 0.5}]] [expr {$core_top + 1.4}]


# ------------------------------------------------------------------------------
# Subcells
# ------------------------------------------------------------------------------

# placed pin, as {x0 y0 x1 y1} in the core's um
proc moved {pin dx dy} {
    lassign $pin x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}
proc centre_x {pin} {
    lassign $pin x0 - x1
    expr {($x0 + $x1) / 2}
}

proc subcell {cell name x y} {
    global bounds
    set dx [expr {$x - [lindex $bounds($cell) 0]}]
    set dy [expr {$y - [lindex $bounds($cell) 1]}]
    box [u $dx] [u $dy] [u $dx] [u $dy]
    getcell $cell
    identify $name
    select clear
    return [list $dx $dy]
}

lassign [subcell ducq4_vco_bias xbias $bias_x $bias_y] dx dy
foreach name [array names at_bias] {set bias_pin($name) [moved $at_bias($name) $dx $dy]}
lassign [subcell ducq4_vco_bank xbank $bank_x $bank_y] dx dy
foreach name [array names at_bank] {set bank_pin($name) [moved $at_bank($name) $dx $dy]}

# bank taps to the tank buses
foreach name {lp ln} s {-1 1} {
    lassign $bank_pin($name) x0 y0 x1 y1
    rect m3 $x0 $y0 $x1 [expr {$y1 + 1.8}]
    contact via3 m3 m4 [expr {$x0 + 0.1}] [expr {$y1 + 0.9}] [expr {$x1 - 0.1}] [expr {$y1 + 1.7}]
    rect m4 [expr {min($x0, [at $s $bus_outer])}] [expr {$y1 + 0.8}] \
            [expr {max($x1, [at $s $bus_inner])}] [expr {$upper_y - 0.2}]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# Under the bank: the bias outputs out to their columns and the band bits out
# to the west edge. Over it: vdd and the filtered lines in to the core.
set lower(vbp_f)  [expr {$lower_y + 0.5}]
set lower(vvar_f) [expr {$lower_y + 1.7}]
set lower(vlo_f)  [expr {$lower_y + 2.9}]
set lower(vhi_f)  [expr {$lower_y + 4.1}]
set index 0
foreach bit {band0 band1 band2 band3} {
    set lower($bit) [expr {$lower_y + 5.3 + 1.2 * $index}]
    incr index
}
set rail_vdd [list [expr {$upper_y + 0.4}] [expr {$upper_y + 2.4}]]
set upper(vbp_f)  [expr {$upper_y + 3.3}]
set upper(vvar_f) [expr {$upper_y + 4.5}]
set upper(vlo_f)  [expr {$upper_y + 5.7}]
set upper(vhi_f)  [expr {$upper_y + 6.9}]

proc track {y x0 x1} {
    rect m2 [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.3}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.3}]
}
proc column_line {x y0 y1 {half 0.3}} {
    rect m3 [expr {$x - $half}] [expr {min($y0, $y1) - 0.3}] [expr {$x + $half}] [expr {max($y0, $y1) + 0.3}]
}

foreach name {vbp_f vvar_f vlo_f vhi_f} {
    set west_x $column($name)
    set east_x [expr {$width - $column($name)}]
    set x [centre_x $bias_pin($name)]
    column_line $x [lindex $bias_pin($name) 1] $lower($name)
    track $lower($name) $west_x $east_x
    track $upper($name) $west_x $east_x
    foreach column_x [list $west_x $east_x] {
        column_line $column_x $lower($name) $upper($name)
        via23 $column_x $lower($name)
        via23 $column_x $upper($name)
    }
    via23 $x $lower($name)
}

# filtered lines up to the resistor feet
foreach group {lo mid hi} name {vlo_f vvar_f vhi_f} {
    foreach s {-1 1} {
        set x [at $s $line_d($group)]
        column_line $x $upper($name) $foot_y($group)
        via23 $x $upper($name)
    }
}

# vbp_f to the tail gates and vdd to the tail sources
foreach s {-1 1} {
    set x $tail_gate_x($s)
    column_line $x $upper(vbp_f) [expr {$tail_y(2) + $tail_w / 2 + 0.32}]
    via23 $x $upper(vbp_f)
    set x $tail_vdd_x($s)
    column_line $x [expr {[lindex $rail_vdd 0] + 0.3}] [expr {$tail_y(2) - 1.8}] 0.9
    contact via2 m2 m3 [expr {$x - 0.75}] [expr {[lindex $rail_vdd 0] + 0.2}] [expr {$x + 0.75}] [expr {[lindex $rail_vdd 1] - 0.2}]
}

# band bits to the west edge
foreach bit {band0 band1 band2 band3} {
    set x [centre_x $bank_pin($bit)]
    column_line $x $lower($bit) [lindex $bank_pin($bit) 3]
    via23 $x $lower($bit)
    track $lower($bit) 0.3 $x
}

# ------------------------------------------------------------------------------
# Supplies and substrate ring
# ------------------------------------------------------------------------------

set north [expr {$core_top + 2.6}]
rect m2 $column(vdd) {*}[lrange $rail_vdd 0 0] [expr {$width - $column(vdd)}] [lindex $rail_vdd 1]

foreach s {-1 1} {
    foreach net {vss vdd} {
        set x [expr {$s < 0 ? $column($net) : $width - $column($net)}]
        set top [expr {$net eq "vss" ? $north - 1.0 : [lindex $rail_vdd 1] - 0.3}]
        column_line $x 1.0 $top 0.6
        set supply_x($net,$s) $x

        # subcell straps out to the columns
        foreach strap [list $bias_pin($net) $bank_pin($net)] {
            lassign $strap x0 y0 x1 y1
            rect m2 [expr {min($x, $x0)}] $y0 [expr {max($x, $x1)}] $y1
            contact via2 m2 m3 [expr {$x - 0.45}] [expr {$y0 + 0.2}] [expr {$x + 0.45}] [expr {$y1 - 0.2}]
        }
    }
    set x $supply_x(vdd,$s)
    contact via2 m2 m3 [expr {$x - 0.45}] [expr {[lindex $rail_vdd 0] + 0.2}] [expr {$x + 0.45}] [expr {[lindex $rail_vdd 1] - 0.2}]

    # ring to the vss column at both ends
    set x $supply_x(vss,$s)
    set edge [expr {$s < 0 ? 0.3 : $width - 0.3}]
    foreach y [list 1.0 [expr {$north - 1.6}]] {
        rect m1 $edge [expr {$y - 0.3}] [expr {$x - $s * 0.35}] [expr {$y + 0.3}]
        via12 $x $y
        via23 $x $y
    }
}

# substrate ring on the outline
proc ring {layer inset half} {
    global width north
    set a [expr {$inset - $half}]
    set b [expr {$inset + $half}]
    rect $layer $a $a [expr {$width - $a}] $b
    rect $layer $a [expr {$north - $b}] [expr {$width - $a}] [expr {$north - $a}]
    rect $layer $a $a $b [expr {$north - $a}]
    rect $layer [expr {$width - $b}] $a [expr {$width - $a}] [expr {$north - $a}]
}
ring psd  0.6 0.25
ring li   0.6 0.17
ring m1   0.6 0.15
ring psc  0.6 0.085
ring mcon 0.6 0.085

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

foreach {name index} {vbp_vco 11 vvar 4 hold 12} {
    lassign $bias_pin($name) x0 y0 x1 y1
    rect m2 0 $y0 $x1 $y1
    label_at $name m2 0 $y0 0.6 $y1 $index
}
foreach {bit index} {band0 5 band1 6 band2 7 band3 8} {
    label_at $bit m2 0 [expr {$lower($bit) - 0.3}] 0.6 [expr {$lower($bit) + 0.3}] $index
}
label_at vdd   m3 [expr {$column(vdd) - 0.6}] 1.0 [expr {$column(vdd) + 0.6}] 1.6 1
label_at vss   m3 [expr {$column(vss) - 0.6}] 1.0 [expr {$column(vss) + 0.6}] 1.6 2
label_at vctrl m2 [west 0.3] [expr {$core_top + 0.6}] [east 0.3] [expr {$core_top + 1.4}] 3
label_at lp    m4 [west $bus_outer] [expr {$north - 0.6}] [west $bus_inner] $north 9
label_at ln    m4 [east $bus_inner] [expr {$north - 0.6}] [east $bus_outer] $north 10

# Only this cell and its own device cells are written. Written again from
# here, the subcells' device cells lost their half-lambda geometry (an lvt
# nfet came out at w=0.99, l=0.14).
set own [list ducq4_vco $pair_cell $tail_cell $fixed_cell $gate_resistor]
foreach group {lo mid hi} {lappend own $varactor_cell($group) $coupling_cell($group)}
select top cell
writeall force {*}$own
quit -noprompt
