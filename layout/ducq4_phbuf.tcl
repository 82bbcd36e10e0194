# ==============================================================================
# ducq4_phbuf.tcl        CML to CMOS phase buffer layout
# ==============================================================================

# The b half, which carries the driver, is drawn west of the axis.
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

set axis      21.6
set width     43.2
set height    17.4
set nbottom   2.2
set pbottom   9.2
set vss_top   1.2
set vdd_bot   16.2

# channel tracks on metal2, as {bottom top}
set track_za      {4.85 5.15}
set track_inn     {5.55 5.85}
set track_inp     {6.45 6.75}
set track_zb      {7.2 7.5}
set track_ap_out  {7.85 8.15}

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
proc mos {name kind s d ybottom w l nf} {
    set def [generate sky130_fd_pr__${kind}_01v8 $name w $w l $l nf $nf guard 0 \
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

# inverter pair of one column: nfet below, pfet above, drains joined
# Returns the drain strips; sources go to their rails.
proc inverter {tag s d wn wp nf dg {gate_top 0}} {
    set yn $::nbottom
    set yp $::pbottom
    set sn [mos xn$tag nfet $s $d $yn $wn 0.15 $nf]
    set sp [mos xp$tag pfet $s $d $yp $wp 0.15 $nf]
    set drains {}
    for {set i 0} {$i < [llength $sn]} {incr i} {
        set ds [lindex $sn $i]
        if {$i % 2 == 0} {
            column $s $ds 0.6 $yn
            column $s $ds [expr {$yp + $wp}] 16.8
        } else {
            column $s $ds $yn [expr {$yp + $wp}]
            lappend drains $ds
        }
    }
    set y1 [gate nfet $s $d $yn $wn 0.15 $nf $dg]
    set y2 [gate pfet $s $d $yp $wp 0.15 $nf $dg]
    column $s $dg $y1 [expr {max($y2, $gate_top)}]
    return $drains
}

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width $vss_top
rect psd    0.3 0.3 [expr {$width - 0.3}] 0.9
rect locali 0.3 0.42 [expr {$width - 0.3}] 0.78
rect psc    0.45 0.515 [expr {$width - 0.45}] 0.685
rect mcon   0.45 0.515 [expr {$width - 0.45}] 0.685

rect metal1 0 $vdd_bot $width $height
foreach {x1 x2} [list 0 [expr {$axis - 10.95}] [expr {$axis - 3.0}] [expr {$axis + 3.0}] \
        [expr {$axis + 10.95}] $width] {
    rect nwell  $x1 8.4 $x2 $height
    rect nsd    [expr {$x1 + 0.35}] 16.5 [expr {$x2 - 0.35}] 17.1
    rect locali [expr {$x1 + 0.35}] 16.62 [expr {$x2 - 0.35}] 16.98
    rect nsc    [expr {$x1 + 0.5}] 16.715 [expr {$x2 - 0.5}] 16.885
    rect mcon   [expr {$x1 + 0.5}] 16.715 [expr {$x2 - 0.5}] 16.885
}

# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

set tail {1.4 1.7}
set vbn  {0.45 0.75}
foreach s {1 -1} tag {2 1} side {a b} {
    lassign [mos xm$tag nfet $s 0.6 $nbottom 2 0.15 1] inner outer
    lassign [mos xml$tag pfet $s 0.6 $pbottom 1.6 0.15 1] pinner pouter

    # tail and drain
    column $s $inner 1.36 $nbottom
    via1 [xpos $s $inner] [mid $tail]
    column $s $outer $nbottom $pbottom
    via1 [xpos $s $outer] [mid $track_ap_out]
    column $s $pinner 10.8 16.8

    # input gate, taken up beside the axis
    set ytop [expr {$nbottom + 2}]
    hrect locali $s 0.295 [expr {$ytop + 0.19}] 0.765 [expr {$ytop + 0.36}]
    hrect locali $s 0.295 [expr {$ytop + 0.19}] 0.465 4.9
    mcon [xpos $s 0.38] 4.75
    set span [expr {$s == 1 ? $track_inn : $track_inp}]
    column $s 0.38 4.6 [lindex $span 1]
    via1 [xpos $s 0.38] [mid $span]
    track $s [expr {$s == 1 ? 0.38 : -0.38}] [expr {$s == 1 ? -$axis : $axis}] $span

    # load gate to vss through the nfet dummy
    dummy xdn$side nfet $s 2.0 2
    dummy xdp$side pfet $s 2.0 1.6
    hrect locali $s 0.435 [expr {$pbottom - 0.405}] 1.385 [expr {$pbottom - 0.19}]
    mcon [xpos $s 1.3] 8.9
    hrect locali $s 1.215 [expr {$ytop + 0.19}] 2.165 [expr {$ytop + 0.36}]
    mcon [xpos $s 1.3] [expr {$ytop + 0.275}]
    column $s 1.3 [expr {$ytop + 0.275}] 8.9

    # tail source, half of it on each side
    set sd [mos xmt$side nfet $s 4.5 $nbottom 2 0.5 4]
    foreach ds $sd i {0 1 2 3 4} {
        if {$i % 2 == 0} {
            column $s $ds 0.6 $nbottom
        } else {
            column $s $ds 1.36 $nbottom
            via1 [xpos $s $ds] [mid $tail]
        }
    }
    hrect locali $s 3.1 [expr {$nbottom - 0.405}] 6.685 [expr {$nbottom - 0.19}]
    mcon [xpos $s 6.6] 1.9
    via1 [xpos $s 6.6] 1.9
    hrect metal2 $s 6.47 [lindex $vbn 0] 6.73 2.09
}
track 1 5.42 -5.42 $tail
rect metal2 [xpos 1 6.73] [lindex $vbn 0] $width [lindex $vbn 1]

# ------------------------------------------------------------------------------
# Slicer halves
# ------------------------------------------------------------------------------

set resistor [generate sky130_fd_pr__res_high_po_0p35 xrf w 0.35 l 10 nx 4 guard 0]
set capacitor [generate sky130_fd_pr__cap_mim_m3_1 xcc w 5 l 5]

foreach s {1 -1} side {b a} {
    # feedback resistor, four segments in series
    place xrf$side $resistor [xpos $s 8.845] 8.68
    set seg {7.6 8.43 9.26 10.09}
    foreach {i j y} {0 1 1.9 2 3 1.9 1 2 15.05} {
        hrect metal1 $s [expr {[lindex $seg $i] - 0.125}] [expr {$y - 0.15}] \
            [expr {[lindex $seg $j] + 0.125}] [expr {$y + 0.15}]
    }

    # coupling capacitor, bottom plate terminal facing the axis
    place xcc$side $capacitor [xpos $s 8.6] 12.5 [expr {$s == 1 ? "" : "h"}]
    via2 [xpos $s 7.2] [mid $track_ap_out]
    via3 [xpos $s 7.2] [mid $track_ap_out]
    hrect metal4 $s 7.0 [mid $track_ap_out] 7.4 10.4
    track $s 0.82 7.34 $track_ap_out

    # slicer input node
    # The via2 to the bottom plate must clear the cap's top plate, so the
    # plate is reached just beyond its outer edge.
    via1 [xpos $s 10.09] 14.3
    hrect metal2 $s 10.09 14.11 12.25 14.49
    via2 [xpos $s 12.25] 14.3
    hrect metal3 $s 11.9 14.05 12.25 14.55
    hrect metal1 $s 10.09 14.15 10.85 14.45

    # first inverter, output back to the resistor
    lassign [inverter 1$side $s 11.5 1.4 3.4 1 10.85 14.3] ya
    column $s $ya $pbottom 15.6
    via1 [xpos $s $ya] 15.45
    via1 [xpos $s 7.6] 15.45
    track $s 7.47 [expr {$ya + 0.13}] {15.3 15.6}

    # second inverter
    lassign [inverter 2$side $s 13.2 1.2 2.9 2 12.3] z
    hrect metal1 $s $ya 5.1 12.3 5.4
    set own   [expr {$side eq "a" ? $track_za : $track_zb}]
    set other [expr {$side eq "a" ? $track_zb : $track_za}]
    via1 [xpos $s $z] [mid $own]

    # cross-coupled inverter, driving the other half
    lassign [inverter k$side $s 14.8 0.42 1.0 1 14.18] zother
    via1 [xpos $s 14.18] [mid $own]
    via1 [xpos $s $zother] [mid $other]

    # third inverter
    lassign [inverter 3$side $s 16.4 1.3 2.75 2 15.47] w
    via1 [xpos $s 15.47] [mid $own]
    track $s 15.47 [expr {-$zother}] $own

    # output driver on the west half only
    if {$s == 1} {
        lassign [inverter 4 $s 19.0 2 4.7 4 17.5] d1 d2
        via1 [xpos $s $w] 4.7
        via1 [xpos $s 17.5] 4.7
        track $s $w 17.5 {4.57 4.83}
        hrect metal1 $s $d1 [lindex $track_ap_out 0] $d2 [lindex $track_ap_out 1]
        via1 [xpos $s $d1] [mid $track_ap_out]
        track $s $d1 $axis $track_ap_out
    }

    # row end dummies
    dummy xdne$side nfet $s 21.0 2
    dummy xdpe$side pfet $s 21.0 4.5
}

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
pin inn     metal2 [expr {$width - 0.6}] [expr {[mid $track_inn] - 0.3}] $width [expr {[mid $track_inn] + 0.3}]
pin out     metal2 0 [expr {[mid $track_ap_out] - 0.3}] 0.6 [expr {[mid $track_ap_out] + 0.3}]
pin vbn_buf metal2 [expr {$width - 0.6}] 0.3 $width 0.9

select top cell
writeall force
quit -noprompt
