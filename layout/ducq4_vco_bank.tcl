# ==============================================================================
# ducq4_vco_bank.tcl        oscillator 4-bit band bank
# ==============================================================================

# Outline 0 0 201 47.6 um. Pins, in the cell's own um:
#
#   pin      layer  x0       y0     x1       y1
#   vdd      met2   0        0      201      1.6
#   vss      met2   0        7.9    201      9.7
#   band0    met3   94.7     0      95.3     0.6
#   band1    met3   97.7     0      98.3     0.6
#   band2    met3   100.7    0      101.3    0.6
#   band3    met3   103.7    0      104.3    0.6
#   lp       met3   82.5     46.8   83.5     47.6
#   ln       met3   117.5    46.8   118.5    47.6

drc off
load ducq4_vco_bank
snap internal
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc mcon {x y} {
    rect li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect m1   [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

proc via1 {x y} {
    rect m1   [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    rect m2   [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m3   [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3   [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    rect m4   [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc stack {x y} {via1 $x $y; via2 $x $y}

proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc hline {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}

proc device {kind args} {
    box values 0 0 0 0
    set name gen[incr ::gen]
    magic::gencell sky130::$kind $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    return $def
}

proc place {def x y {orient ""}} {
    if {$orient eq ""} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The lp half is drawn west of the axis xc and the ln half is its mirror image.
# A position d from the axis on side s (1 west, -1 east) is at xc - s*d.

set W      201.0
set H      47.6
set xc     100.5
set yp     3.3
set yjog   5.3
set yn     6.9
set yvss   {7.9 9.7}
set pitch  9.0
set ybase  10.2

set lengths {5.46 11.07 22.29 44.73}
set halves  {2 4 8 16}
set inner   7.6
set dbus    17.5
set dcap    19.3
set dtap    6.5

proc at {s d} {expr {$::xc - $s*$d}}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

set pinv   [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set ninv   [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]

# res_high_po at w = 1 has no generator of its own, so the 0.69 um one draws
# it with its width limit raised. It extracts as the plain res_high_po.
set bias   [device sky130_fd_pr__res_high_po_0p69 w 1 l 30 nx 1 guard 0 wmax 1]

# Each switch is split into two mirrored halves of half the fingers. The
# generator clips MiM plates to 30 um, and its limit is raised for bit 3.
foreach k {0 1 2 3} length $lengths half $halves {
    set switch($k) [device sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf $half guard 0 topc 1 botc 1]
    set cap($k)    [device sky130_fd_pr__cap_mim_m3_1 w 5.46 l $length lmax 50]
}

# ------------------------------------------------------------------------------
# Supply straps and taps
# ------------------------------------------------------------------------------

proc strap {y0 y1 diff cont x0 x1} {
    set yc [expr {($y0 + $y1) / 2}]
    rect m1   0 $y0 $::W $y1
    rect m2   0 $y0 $::W $y1
    rect via1 0.5 [expr {$yc-0.13}] [expr {$::W-0.5}] [expr {$yc+0.13}]
    rect $diff $x0 [expr {$yc-0.3}] $x1 [expr {$yc+0.3}]
    rect li   [expr {$x0+0.1}] [expr {$yc-0.17}] [expr {$x1-0.1}] [expr {$yc+0.17}]
    rect $cont [expr {$x0+0.15}] [expr {$yc-0.085}] [expr {$x1-0.15}] [expr {$yc+0.085}]
    rect mcon [expr {$x0+0.15}] [expr {$yc-0.085}] [expr {$x1-0.15}] [expr {$yc+0.085}]
}

strap 0 1.6 nsd nsc [expr {$xc-7.2}] [expr {$xc+7.2}]
strap {*}$yvss psd psc 0.3 [expr {$W-0.3}]
rect nwell [expr {$xc-7.5}] 0 [expr {$xc+7.5}] [expr {$yp+1.9}]

# row taps, tied to vss by a metal3 column each side of the axis
foreach s {1 -1} {
    vline m3 [at $s $dtap] [lindex $yvss 0] [expr {$ybase + 3*$pitch + 0.7}]
    via2 [at $s $dtap] [expr {([lindex $yvss 0] + [lindex $yvss 1]) / 2}]
}

# ------------------------------------------------------------------------------
# Inverters
# ------------------------------------------------------------------------------
# One per bit, west to east. band climbs from its pin in a metal3 column on
# the west of each inverter and bandb from its output on the east.

set yhb   [expr {$yp - 1.14}]
set yhold [expr {$yn + 0.62}]
foreach k {0 1 2 3} {
    set xh [expr {$xc + ($k - 1.5)*3.0}]
    place $pinv $xh $yp
    place $ninv $xh $yn
    vline m1 [expr {$xh+0.22}] [expr {$yp+1.1}] [expr {$yn-0.6}] 0.23

    # sources through metal2 over the gate pads
    via1 [expr {$xh-0.22}] [expr {$yp+0.2}]
    vline m2 [expr {$xh-0.22}] 1.6 [expr {$yp+0.2}] 0.26
    via1 [expr {$xh-0.22}] [expr {$yn-0.2}]
    vline m2 [expr {$xh-0.22}] [expr {$yn-0.2}] [lindex $yvss 0] 0.26

    # gates joined west of the devices
    rect li [expr {$xh-1.2}] [expr {$yhb-0.085}] [expr {$xh+0.1}] [expr {$yhb+0.085}]
    mcon [expr {$xh-1.0}] $yhb
    rect m1 [expr {$xh-1.15}] [expr {$yhb-0.115}] [expr {$xh+0.145}] [expr {$yhb+0.115}]
    vline m1 [expr {$xh-1.0}] $yhb $yhold 0.26
    rect li [expr {$xh-1.2}] [expr {$yhold-0.085}] [expr {$xh+0.1}] [expr {$yhold+0.085}]
    rect m1 [expr {$xh-1.15}] [expr {$yhold-0.115}] [expr {$xh+0.145}] [expr {$yhold+0.115}]
    mcon [expr {$xh-1.0}] $yhold

    # band in, bandb out
    set column(band,$k)  [expr {$xh-1.0}]
    set column(bandb,$k) [expr {$xh+1.0}]
    vline m3 $column(band,$k) 0 $yjog
    stack $column(band,$k) $yjog
    hline m1 $yjog [expr {$xh+0.1}] [expr {$xh+1.13}]
    stack $column(bandb,$k) $yjog
    pin band$k m3 [expr {$column(band,$k)-0.3}] 0 [expr {$column(band,$k)+0.3}] 0.6 [expr {3 + $k}]
}

# ------------------------------------------------------------------------------
# Bits
# ------------------------------------------------------------------------------
# Row k, south to north: tap, bandb track, switch between its gate bars, cap
# and bias resistor on each side. Each half's strips alternate, inner strip
# first: sbp, sbn in the west half and sbn, sbp in the east half. Over the
# fingers, own-side strips (sbp west, sbn east) take the upper track to their
# cap. The other strips take the middle track, turn down at the axis and
# cross to the far cap on the lower track, the west-going one under the other
# in metal1.

set a 5.9
set b 6.7
foreach k {0 1 2 3} length $lengths half $halves {
    set yb  [expr {$ybase + $k*$pitch}]
    set ysw [expr {$yb + 4.6}]
    set outer [expr {$inner + $half*0.48}]
    set ybandb [expr {$ysw - 3.2}]

    # row tap
    set dtapend [expr {$outer + 0.8}]
    rect psd  [at 1 $dtapend] [expr {$yb+0.2}] [at -1 $dtapend] [expr {$yb+0.8}]
    rect li   [at 1 [expr {$dtapend-0.1}]] [expr {$yb+0.33}] [at -1 [expr {$dtapend-0.1}]] [expr {$yb+0.67}]
    rect psc  [at 1 [expr {$dtapend-0.15}]] [expr {$yb+0.415}] [at -1 [expr {$dtapend-0.15}]] [expr {$yb+0.585}]
    rect mcon [at 1 [expr {$dtapend-0.15}]] [expr {$yb+0.415}] [at -1 [expr {$dtapend-0.15}]] [expr {$yb+0.585}]
    rect m1   [at 1 [expr {$dtapend-0.1}]] [expr {$yb+0.33}] [at -1 [expr {$dtapend-0.1}]] [expr {$yb+0.67}]
    foreach s {1 -1} {stack [at $s $dtap] [expr {$yb+0.5}]}

    # switch halves and gate bars, band from its column
    place $switch($k) [at 1 [expr {$inner + $half*0.24}]] $ysw
    place $switch($k) [at -1 [expr {$inner + $half*0.24}]] $ysw h
    foreach dy {-2.275 2.275} {
        hline m1 [expr {$ysw+$dy}] [at 1 [expr {$outer+0.63}]] [at -1 [expr {$outer+0.63}]] 0.23
    }
    foreach s {1 -1} {
        vline m1 [at $s [expr {$outer+0.5}]] [expr {$ysw-2.39}] [expr {$ysw+2.39}] 0.26
    }
    vline m3 $column(band,$k) $yjog [expr {$ysw-2.275}]
    stack $column(band,$k) [expr {$ysw-2.275}]

    # strips to the tracks
    for {set i 0} {$i <= $half} {incr i} {
        set d [expr {$inner + $i*0.48}]
        foreach s {1 -1} {
            via1 [at $s $d] [expr {$i % 2 == 0 ? $ysw + 1.2 : $ysw}]
        }
    }
    foreach s {1 -1} {
        hline m2 [expr {$ysw+1.2}] [at $s [expr {$inner-0.18}]] [at $s [expr {$outer+1.09}]]
        hline m2 $ysw [at $s [expr {$outer-0.3}]] [at $s $a]
    }

    # crossing: the west half's sbn in metal2, the east half's sbp under it
    vline m2 [at 1 $a] [expr {$ysw-1.2}] $ysw
    hline m2 [expr {$ysw-1.2}] [at 1 [expr {$a+0.15}]] [at -1 [expr {$outer+1.09}]]
    via1 [at -1 $a] $ysw
    vline m1 [at -1 $a] [expr {$ysw-1.2}] $ysw 0.26
    hline m1 [expr {$ysw-1.2}] [at -1 [expr {$a+0.13}]] [at 1 [expr {$b+0.13}]] 0.26
    via1 [at 1 $b] [expr {$ysw-1.2}]
    hline m2 [expr {$ysw-1.2}] [at 1 $b] [at 1 [expr {$outer+1.09}]]

    # caps: bottom plate tab to the tracks, top plate to the lp or ln bus
    set dcx [expr {$dcap + ($length + 0.4)/2}]
    place $cap($k) [at 1 $dcx] $ysw 270
    place $cap($k) [at -1 $dcx] $ysw 270h
    foreach s {1 -1} {
        rect m3 [at $s [expr {$outer+0.6}]] [expr {$ysw-1.6}] [at $s [expr {$dcap+0.5}]] [expr {$ysw+1.6}]
        via2 [at $s [expr {$outer+0.9}]] [expr {$ysw+1.2}]
        via2 [at $s [expr {$outer+0.9}]] [expr {$ysw-1.2}]
        rect m4 [at $s [expr {$dbus-0.6}]] [expr {$ysw+0.33}] [at $s [expr {$dcap+1.5}]] [expr {$ysw+1.13}]
    }

    # bias resistors from the plates' outer ends to bandb
    set dres [expr {$dcap + $length + 0.4 + 1.0 + 17.08}]
    set dhead [expr {$dres - 16.8}]
    set dfar  [expr {$dres + 16.8}]
    foreach s {1 -1} {
        place $bias [at $s $dres] $ysw 90
        rect m3 [at $s [expr {$dcap+$length}]] [expr {$ysw-0.4}] [at $s [expr {$dhead+0.3}]] [expr {$ysw+0.4}]
        stack [at $s $dhead] $ysw
        via1 [at $s $dfar] $ysw
        vline m2 [at $s $dfar] $ybandb $ysw
    }
    hline m2 $ybandb [at 1 [expr {$dfar+0.15}]] [at -1 [expr {$dfar+0.15}]]
    vline m3 $column(bandb,$k) $yjog $ybandb
    via2 $column(bandb,$k) $ybandb

    # Named switch nodes let bench bandhold set each band's switches in its
    # operating point guess.
    foreach s {1 -1} name [list sbp$k sbn$k] {
        set x [at $s [expr {$outer+0.9}]]
        box values ${x}um ${ysw}um ${x}um ${ysw}um
        label $name c m3
    }
    box values $column(bandb,$k)um ${ybandb}um $column(bandb,$k)um ${ybandb}um
    label bandb$k c m2
}

# ------------------------------------------------------------------------------
# Tank buses and pins
# ------------------------------------------------------------------------------

set ycap0 [expr {$ybase + 4.6 + 0.33}]
foreach s {1 -1} name {lp ln} index {1 2} {
    rect m4 [at $s [expr {$dbus-0.6}]] $ycap0 [at $s [expr {$dbus+0.6}]] [expr {$H-0.1}]
    via3 [at $s $dbus] [expr {$H-0.4}]
    set x1 [at $s [expr {$dbus-0.5}]]
    set x2 [at $s [expr {$dbus+0.5}]]
    pin $name m3 [expr {min($x1,$x2)}] [expr {$H-0.8}] [expr {max($x1,$x2)}] $H $index
}

pin vdd m2 0 0 $W 1.6 7
pin vss m2 0 [lindex $yvss 0] $W [lindex $yvss 1] 8

select top cell
writeall force
quit -noprompt
