# ==============================================================================
# ducq4_phbuf.tcl        CML to CMOS phase buffer layout
# ==============================================================================

# The a half, which carries the output driver, is drawn west of the axis and
# the b half, with the dummy gate load, is its mirror image east of it.
# Positions along x are given as a distance d from the axis, with side s = 1
# for the west half and s = -1 for the east half.

drc off
snap internal
load ducq4_phbuf
box values -100000 -100000 100000 100000
select area
delete
erase *

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------

set axis      20.5
set width     41.0
set height    17.4
set nbottom   2.2
set pbottom   9.2
set vss_top   1.2
set vdd_bot   16.2

# output driver nfet finger width, also drawn in the dummy gate load
# The generator centres each finger on its origin, so a finger width of an odd
# number of 5 nm steps is drawn 5 nm wider. The 2.55 um fingers of the 10.2 um
# driver are drawn as asked.
set driver_wn 2.55

# second stage nfet finger width, in two fingers
set stage_wn  4.0

# slicer devices, low threshold, in two fingers each
set slicer_wn 3.0
set slicer_wp 6.0
set slicer_lp 0.35

# channel tracks on metal2, as {bottom top}
set track_inn  {4.75 5.05}
set track_za   {5.4 5.7}
set track_ap   {6.05 6.35}
set track_an   {6.7 7.0}
set track_zb   {7.35 7.65}
set track_inp  {8.0 8.3}
set track_out  $track_inp
set pin_inn    {6.9 7.5}
set track_tail {1.4 1.7}
set track_vbn  {0.45 0.75}
set link_y     {15.1 15.4}
set drain_link {7.85 8.15}

# columns, as distances from the axis
set d_in_b     0.6
set d_in_a     1.8
set d_load     2.8
set d_dummy    3.2
set d_tail     5.9
set d_res      5.6
set d_cap      5.2
set d_inv1     10.3
set d_inv2     13.1
set d_cross    15.4
set d_driver   17.7
set d_end      19.8

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {return [expr {round($value * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc xpos {s d} {return [expr {$::axis - $s * $d}]}

# rectangle given by distances from the axis
proc hrect {layer s d1 y1 d2 y2} {
    rect $layer [xpos $s $d1] $y1 [xpos $s $d2] $y2
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    foreach layer {metal3 metal4} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical metal1 wire on a strip or gate column
proc column {s d y1 y2} {
    hrect metal1 $s [expr {$d - 0.115}] $y1 [expr {$d + 0.115}] $y2
}

# horizontal metal2 track between two distances from the axis
proc track {s d1 d2 span} {
    lassign $span y1 y2
    hrect metal2 $s $d1 $y1 $d2 $y2
}

proc mid {span} {return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]}

# place a generated cell with its origin at x y
proc place {name def x y {orient ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    if {$orient eq ""} {
        getcell $def child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def $orient child 0 0 parent [um $x] [um $y]
    }
    identify $name
}

proc generate {device name args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    return $def
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# source and drain strip offsets from the device centre, west to east
proc strips {l nf} {
    if {$nf == 1} {return [list [expr {-$l / 2 - 0.145}] [expr {$l / 2 + 0.145}]]}
    set pitch [expr {max($l + 0.29, 0.48)}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {($i - $nf / 2.0) * $pitch}]
    }
    return $result
}

# place a transistor and return its strip distances, inner first
proc mos {name kind s d ybottom w l nf {flavour 01v8}} {
    set def [generate sky130_fd_pr__${kind}_$flavour $name w $w l $l nf $nf guard 0 \
        full_metal 1 topc 1 botc 1 viagate 0]
    place $name $def [xpos $s $d] [expr {$ybottom + $w / 2.0}]
    set result {}
    foreach offset [strips $l $nf] {lappend result [expr {$d + $offset}]}
    return $result
}

# gate straps in local interconnect, tied at column dg by an mcon
# The generator alternates the head of each finger between top and bottom
# when fingers of 0.15 um sit at the minimum pitch, so both rows are strapped
# and joined at dg.
proc gate {kind s d ybottom w l nf dg} {
    set heads {}
    set list [strips $l $nf]
    for {set i 0} {$i < $nf} {incr i} {
        lappend heads [expr {$d + ([lindex $list $i] + [lindex $list [expr {$i + 1}]]) / 2.0}]
    }
    set lo [expr {min([tcl::mathfunc::min {*}$heads] - 0.2, $dg - 0.085)}]
    set hi [expr {max([tcl::mathfunc::max {*}$heads] + 0.2, $dg + 0.085)}]
    set top [expr {$ybottom + $w}]
    set upper [list [expr {$top + 0.19}] [expr {$top + 0.405}]]
    set lower [list [expr {$ybottom - 0.405}] [expr {$ybottom - 0.19}]]
    if {$kind eq "nfet"} {
        set near $upper
        set far  $lower
    } else {
        set near $lower
        set far  $upper
    }
    hrect locali $s $lo [lindex $near 0] $hi [lindex $near 1]
    if {$nf > 1 && $l < 0.3} {
        hrect locali $s $lo [lindex $far 0] $hi [lindex $far 1]
        hrect locali $s [expr {$dg - 0.085}] [lindex $lower 0] [expr {$dg + 0.085}] [lindex $upper 1]
    }
    set y [mid $near]
    mcon [xpos $s $dg] $y
    return $y
}

# dummy with gate, source and drain on its rail
proc dummy {name kind s d w} {
    if {$kind eq "nfet"} {
        set yb $::nbottom
        set sd [mos $name nfet $s $d $yb $w 0.15 1]
        foreach ds $sd {column $s $ds 0.6 $yb}
        set y1 [expr {$yb + $w - 0.1}]
        set y2 [expr {$yb + $w + 0.36}]
    } else {
        set yb $::pbottom
        set sd [mos $name pfet $s $d $yb $w 0.15 1]
        foreach ds $sd {column $s $ds [expr {$yb + $w}] 16.8}
        set y1 [expr {$yb - 0.36}]
        set y2 [expr {$yb + 0.1}]
    }
    set outer [lindex $sd 1]
    hrect locali $s [expr {$outer - 0.085}] $y1 [expr {$outer + 0.085}] $y2
    hrect locali $s [expr {$d - 0.165}] [expr {$kind eq "nfet" ? $y2 - 0.17 : $y1}] \
        [expr {$outer + 0.085}] [expr {$kind eq "nfet" ? $y2 : $y1 + 0.17}]
    return $sd
}

# inverter pair of one column: nfet below, pfet above
# With drains "joined" the drain strips run up the channel and are returned.
# With drains "rail" every strip goes to its own rail, which leaves a gate load.
proc inverter {n p s d wn wp nf dg {gate_top 0} {drains joined}} {
    set yn $::nbottom
    set yp $::pbottom
    set sn [mos $n nfet $s $d $yn $wn 0.15 $nf]
    set sp [mos $p pfet $s $d $yp $wp 0.15 $nf]
    set result {}
    for {set i 0} {$i < [llength $sn]} {incr i} {
        set ds [lindex $sn $i]
        if {$i % 2 == 0 || $drains eq "rail"} {
            column $s $ds 0.6 $yn
            column $s $ds [expr {$yp + $wp}] 16.8
        } else {
            column $s $ds $yn [expr {$yp + $wp}]
            lappend result $ds
        }
    }
    set y1 [gate nfet $s $d $yn $wn 0.15 $nf $dg]
    set y2 [gate pfet $s $d $yp $wp 0.15 $nf $dg]
    column $s $dg $y1 [expr {max($y2, $gate_top)}]
    return $result
}

# slicer inverter of low-threshold devices, two fingers in each row
# Both drains lie on the middle strip, so one column joins them across the
# channel and is returned. The lvtn that the generator draws around the gates
# stands about 1.3 um from the nearest standard gate, well clear of the
# 0.36 um of lvtn.3a.
proc slicer {n p s d dg {gate_top 0}} {
    set yn $::nbottom
    set yp $::pbottom
    set wn $::slicer_wn
    set wp $::slicer_wp
    set lp $::slicer_lp
    set sn [mos $n nfet $s $d $yn $wn 0.15 2 01v8_lvt]
    set sp [mos $p pfet $s $d $yp $wp $lp 2 01v8_lvt]

    foreach i {0 2} {
        column $s [lindex $sn $i] 0.6 $yn
        column $s [lindex $sp $i] [expr {$yp + $wp}] 16.8
    }
    set drain [lindex $sn 1]
    column $s $drain $yn $yp

    set y1 [gate nfet $s $d $yn $wn 0.15 2 $dg]
    set y2 [gate pfet $s $d $yp $wp $lp 2 $dg]
    column $s $dg $y1 [expr {max($y2, $gate_top)}]
    return $drain
}

# inverter with a two-finger nfet under a four-finger pfet
# The nfet drain lies under a pfet source, so the drains meet on a metal1
# link between the rows. Returns the nfet drain, then the pfet drains.
proc stage {n p s d wn wp dg {gate_top 0}} {
    set yn $::nbottom
    set yp $::pbottom
    lassign $::drain_link l1 l2
    set sn [mos $n nfet $s $d $yn $wn 0.15 2]
    set sp [mos $p pfet $s $d $yp $wp 0.15 4]

    foreach i {0 2} {column $s [lindex $sn $i] 0.6 $yn}
    foreach i {0 2 4} {column $s [lindex $sp $i] [expr {$yp + $wp}] 16.8}

    set drain [lindex $sn 1]
    column $s $drain $yn $l2
    foreach i {1 3} {column $s [lindex $sp $i] $l1 $yp}
    hrect metal1 $s [expr {[lindex $sp 1] - 0.115}] $l1 [expr {[lindex $sp 3] + 0.115}] $l2

    set y1 [gate nfet $s $d $yn $wn 0.15 2 $dg]
    set y2 [gate pfet $s $d $yp $wp 0.15 4 $dg]
    column $s $dg $y1 [expr {max($y2, $gate_top)}]
    return [list $drain [lindex $sp 1] [lindex $sp 3]]
}

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width $vss_top
rect psd    0.3 0.3 [expr {$width - 0.3}] 0.9
rect locali 0.3 0.42 [expr {$width - 0.3}] 0.78
rect psc    0.45 0.515 [expr {$width - 0.45}] 0.685
rect mcon   0.45 0.515 [expr {$width - 0.45}] 0.685

# The high-po loads and feedback resistors sit on the substrate, so the well
# is left out of the middle of the row.
rect metal1 0 $vdd_bot $width $height
foreach {x1 x2} [list 0 [expr {$axis - 8.7}] [expr {$axis + 8.7}] $width] {
    rect nwell  $x1 8.4 $x2 $height
    rect nsd    [expr {$x1 + 0.35}] 16.5 [expr {$x2 - 0.35}] 17.1
    rect locali [expr {$x1 + 0.35}] 16.62 [expr {$x2 - 0.35}] 16.98
    rect nsc    [expr {$x1 + 0.5}] 16.715 [expr {$x2 - 0.5}] 16.885
    rect mcon   [expr {$x1 + 0.5}] 16.715 [expr {$x2 - 0.5}] 16.885
}

# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

# Each input device is split into two single fingers, placed A B | B A across
# the axis, with dummies at both ends of the row. The load of ap is in the
# a half and the load of an is its mirror image.
set load [generate sky130_fd_pr__res_high_po_0p69 xrl w 0.69 l 2.6 guard 0]
set y_load 12.4

foreach s {1 -1} side {a b} tag {1 2} {
    foreach d [list $d_in_b $d_in_a] name {2 1} track [list $track_inn $track_inp] \
            out [list $track_an $track_ap] {
        lassign [mos xm$name$side nfet $s $d $nbottom 2 0.15 1] inner outer

        # tail and drain
        column $s $inner 1.36 $nbottom
        via1 [xpos $s $inner] [mid $track_tail]
        column $s $outer $nbottom [mid $out]
        via1 [xpos $s $outer] [mid $out]

        # input gate, taken up over the tail strip
        set ytop [expr {$nbottom + 2}]
        hrect locali $s [expr {$inner - 0.085}] [expr {$ytop + 0.19}] [expr {$d + 0.165}] [expr {$ytop + 0.36}]
        hrect locali $s [expr {$inner - 0.085}] [expr {$ytop + 0.19}] [expr {$inner + 0.085}] 4.95
        mcon [xpos $s $inner] 4.8
        column $s $inner 4.65 [lindex $track 1]
        via1 [xpos $s $inner] [mid $track]
    }

    # load resistor from vdd down to its own drain track
    set drain [expr {$side eq "a" ? $track_ap : $track_an}]
    place xrl$tag $load [xpos $s $d_load] $y_load
    column $s $d_load [mid $drain] [expr {$y_load - 3.2}]
    via1 [xpos $s $d_load] [mid $drain]
    column $s $d_load [expr {$y_load + 3.2}] $vdd_bot

    dummy xdn$side nfet $s $d_dummy 2

    # tail source, half of it on each side
    set sd [mos xmt$side nfet $s $d_tail $nbottom 4 0.5 4]
    foreach ds $sd i {0 1 2 3 4} {
        if {$i % 2 == 0} {
            column $s $ds 0.6 $nbottom
        } else {
            column $s $ds 1.36 $nbottom
            via1 [xpos $s $ds] [mid $track_tail]
        }
    }
    set d_bias [expr {$d_tail + 2.1}]
    hrect locali $s [expr {$d_tail - 1.7}] [expr {$nbottom - 0.405}] [expr {$d_bias + 0.085}] [expr {$nbottom - 0.19}]
    mcon [xpos $s $d_bias] 1.9
    via1 [xpos $s $d_bias] 1.9
    hrect metal2 $s [expr {$d_bias - 0.13}] [lindex $track_vbn 0] [expr {$d_bias + 0.13}] 2.09
}
track 1 [expr {$d_tail + 0.92}] [expr {-$d_tail - 0.92}] $track_tail
rect metal2 [xpos 1 [expr {$d_tail + 2.23}]] [lindex $track_vbn 0] $width [lindex $track_vbn 1]

# inputs from the east edge, inn brought up next to inp at the edge
set d_jog [expr {$d_driver + 1.2}]
track 1 $d_in_a -$axis $track_inp
track 1 $d_in_b -$d_jog $track_inn
hrect metal2 -1 [expr {$d_jog - 0.15}] [lindex $track_inn 0] [expr {$d_jog + 0.15}] [lindex $pin_inn 1]
hrect metal2 -1 [expr {$d_jog - 0.15}] [expr {[mid $pin_inn] - 0.15}] $axis [expr {[mid $pin_inn] + 0.15}]

# ------------------------------------------------------------------------------
# Slicer halves
# ------------------------------------------------------------------------------

set resistor [generate sky130_fd_pr__res_high_po_0p35 xrf w 0.35 l 4 nx 3 guard 0]
set capacitor [generate sky130_fd_pr__cap_mim_m3_1 xcc w 7 l 7]
set y_res 11.3
set y_cap 12.6

foreach s {1 -1} side {a b} {
    set own   [expr {$side eq "a" ? $track_za : $track_zb}]
    set other [expr {$side eq "a" ? $track_zb : $track_za}]
    set input [expr {$side eq "a" ? $track_ap : $track_an}]

    # feedback resistor, three segments in series
    place xrf$side $resistor [xpos $s $d_res] $y_res
    set seg [list [expr {$d_res - 0.83}] $d_res [expr {$d_res + 0.83}]]
    set y_low  [expr {$y_res - 3.8}]
    set y_high [expr {$y_res + 3.3}]
    hrect metal1 $s [expr {[lindex $seg 0] - 0.125}] [expr {$y_low - 0.15}] \
        [expr {[lindex $seg 1] + 0.125}] [expr {$y_low + 0.15}]
    hrect metal1 $s [expr {[lindex $seg 1] - 0.125}] [expr {$y_high - 0.15}] \
        [expr {[lindex $seg 2] + 0.125}] [expr {$y_high + 0.15}]

    # coupling capacitor, bottom plate terminal facing outward
    place xcc$side $capacitor [xpos $s $d_cap] $y_cap [expr {$s == 1 ? "h" : ""}]
    set d_top [expr {$d_cap - 1.0}]
    via2 [xpos $s $d_top] [mid $input]
    via3 [xpos $s $d_top] [mid $input]
    hrect metal4 $s [expr {$d_top - 0.2}] [mid $input] [expr {$d_top + 0.2}] [expr {$y_cap - 3.0}]

    # slicer, input at the resistor and the bottom plate
    # A via2 must stay 0.1 um clear of the top plate, so the bottom plate is
    # reached on its outer margin, beside the plate's via3 column.
    set dg1 [expr {$d_inv1 - 1.4}]
    set y_x 14.3
    set ya [slicer xn1$side xp1$side $s $d_inv1 $dg1 $y_x]
    hrect metal1 $s [expr {[lindex $seg 2] - 0.125}] 8.0 $dg1 8.3
    via1 [xpos $s $dg1] $y_x
    via2 [xpos $s $dg1] $y_x

    # slicer output back to the resistor
    column $s $ya $pbottom [lindex $link_y 1]
    via1 [xpos $s $ya] [mid $link_y]
    via1 [xpos $s [lindex $seg 0]] [mid $link_y]
    column $s [lindex $seg 0] $y_high [mid $link_y]
    track $s [expr {[lindex $seg 0] - 0.13}] [expr {$ya + 0.13}] $link_y

    # second stage
    set dg2 [expr {$d_inv2 - 1.35}]
    lassign [stage xn2$side xp2$side $s $d_inv2 $stage_wn 4 $dg2] z
    hrect metal1 $s [expr {$ya - 0.115}] [lindex $drain_link 0] $dg2 [lindex $drain_link 1]
    via1 [xpos $s $z] [mid $own]

    # cross-coupled inverter, driving the other half
    set dgk [expr {$d_cross - 0.85}]
    lassign [inverter xnk$side xpk$side $s $d_cross 1.6 4 2 $dgk] zother
    via1 [xpos $s $dgk] [mid $own]
    via1 [xpos $s $zother] [mid $other]

    # output driver on the a half, its dummy gate load on the b half
    set dgd [expr {$d_driver - 1.45}]
    if {$side eq "a"} {
        lassign [inverter xn3 xp3 $s $d_driver $::driver_wn 4.5 4 $dgd] o1 o2
        via1 [xpos $s $o1] [mid $track_out]
        via1 [xpos $s $o2] [mid $track_out]
        track $s [expr {$o1 - 0.13}] $axis $track_out
    } else {
        inverter xn3d xp3d $s $d_driver $::driver_wn 4.5 4 $dgd 0 rail
    }
    via1 [xpos $s $dgd] [mid $own]
    track $s $dgd [expr {-$zother}] $own

    # row end dummies
    dummy xdne$side nfet $s $d_end 2
    dummy xdpe$side pfet $s $d_end 4.5
}

# the an track is drawn as long as the ap track
track 1 [expr {$d_in_a + 0.35}] [expr {-$d_cap + 1.0}] $track_an
track 1 [expr {$d_cap - 1.0}] [expr {-$d_in_a - 0.35}] $track_ap

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

pin vdd     metal1 0 $vdd_bot $width $height
pin vss     metal1 0 0 $width $vss_top
pin inp     metal2 [expr {$width - 0.6}] [expr {[mid $track_inp] - 0.3}] $width [expr {[mid $track_inp] + 0.3}]
pin inn     metal2 [expr {$width - 0.6}] [lindex $pin_inn 0] $width [lindex $pin_inn 1]
pin out     metal2 0 [expr {[mid $track_out] - 0.3}] 0.6 [expr {[mid $track_out] + 0.3}]
pin vbn_buf metal2 [expr {$width - 0.6}] 0.3 $width 0.9

select top cell
writeall force
quit -noprompt
