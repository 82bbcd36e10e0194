# ==============================================================================
# ducq4_div2.tcl        CML divide-by-2 leaf, drawn in Magic
# ==============================================================================

load ducq4_div2
snap internal
box 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers (um)
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc mcon {x y} {
    rect m1   [expr {$x-0.145}] [expr {$y-0.145}] [expr {$x+0.145}] [expr {$y+0.145}]
    rect li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# Orientation v keeps metal1 along a vertical strip and metal2 along a
# horizontal strap; h does the reverse.
proc via1 {x y {orient v}} {
    if {$orient eq "v"} {set e1 {0.13 0.18}; set e2 {0.18 0.13}} else {set e1 {0.18 0.13}; set e2 {0.13 0.18}}
    lassign $e1 dx dy
    rect m1 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    lassign $e2 dx dy
    rect m2 [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    rect m4 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc hline {layer y x1 x2 {w 0.3}} {rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}

# Every device cell is generated once and then placed by its origin.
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

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Everything above the tails sits rise higher for the 12 um tail fingers, and
# everything above the clock rows a further 0.3 um for the clock shield and
# grow for the 8 um clock fingers.
set rise  4.0
set fc    8.0
set grow  [expr {$fc - 2.0}]
set lift  [expr {0.3 + $rise + $grow}]
set W     30.4
set H     [expr {43.8 + $lift}]
set xc    15.2
set xm    9.52
set pitch 0.44

set yres  7.6
set ytap  14.25
set ytail 15.0
set yc    [expr {25.0 + $rise}]
set yd    [expr {28.18 + $lift}]
set tracks [lmap y {31.05 32.05 33.35 34.35} {expr {$y + $lift}}]
set west  {ip 0 qp 1 in 2 qn 3}
set east  {qp 0 in 1 qn 2 ip 3}
set yh    [expr {35.32 + $lift}]
set ymid  [expr {38.3 + $lift}]
set yl    [expr {39.6 + $lift}]

proc mx {x} {expr {2*$::xc - $x}}

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

set nfin  [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 0 viagate 0]
set ndum  [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
set clockfin [device sky130_fd_pr__nfet_01v8 w $fc l 0.15 nf 1 guard 0 topc 0 botc 0 viagate 0]
set clockdum [device sky130_fd_pr__nfet_01v8 w $fc l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
set pfin  [device sky130_fd_pr__pfet_01v8 w 2.2 l 0.15 nf 1 guard 0 topc 0 botc 0 viagate 0]
set pdum  [device sky130_fd_pr__pfet_01v8 w 2.2 l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
set tail  [device sky130_fd_pr__nfet_01v8 w 12 l 0.5 nf 24 guard 0 topc 1 botc 0 viagate 0]
set tdum  [device sky130_fd_pr__nfet_01v8 w 12 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 0]
set res7  [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 7 nx 1 guard 0]
set res75 [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 7.5 nx 1 guard 0]
set clockcap [device sky130_fd_pr__cap_mim_m3_1 w 8.5 l 8.5]
set cap10 [device sky130_fd_pr__cap_mim_m3_1 w 10 l 10]

# ------------------------------------------------------------------------------
# Pair row
# ------------------------------------------------------------------------------
# Pairs of fingers share a drain and alternate A B B A, so both devices of a
# row have one centroid. A gates are strapped above the row, B gates below.
# Regions: even ones are the common source, odd ones a pair's drain. Rows of
# clock fingers (fw fc) take their own device cells.

proc pair_row {x0 y0 pairs straps {dummy tap} {fw 2}} {
    global pitch
    if {$fw == 2} {
        set fin $::nfin; set dum $::ndum
    } else {
        set fin $::clockfin; set dum $::clockdum
    }
    set pat {A B B A}
    set xe [expr {$x0 + 2*$pairs*$pitch}]
    for {set i 0} {$i < 2*$pairs} {incr i} {
        place $fin [expr {$x0 + ($i+0.5)*$pitch}] [expr {$y0 + $fw/2.0}]
    }

    # gate pads, one a pair
    for {set p 0} {$p < $pairs} {incr p} {
        set xd [expr {$x0 + (2*$p+1)*$pitch}]
        if {[lindex $pat [expr {$p % 4}]] eq "A"} {
            rect poly [expr {$xd-0.295}] [expr {$y0+$fw+0.08}] [expr {$xd+0.295}] [expr {$y0+$fw+0.46}]
            rect li   [expr {$xd-0.165}] [expr {$y0+$fw+0.21}] [expr {$xd+0.165}] [expr {$y0+$fw+0.38}]
            rect pc   [expr {$xd-0.085}] [expr {$y0+$fw+0.21}] [expr {$xd+0.085}] [expr {$y0+$fw+0.38}]
            mcon $xd [expr {$y0+$fw+0.295}]
        } else {
            rect poly [expr {$xd-0.295}] [expr {$y0-0.46}] [expr {$xd+0.295}] [expr {$y0-0.08}]
            rect li   [expr {$xd-0.165}] [expr {$y0-0.38}] [expr {$xd+0.165}] [expr {$y0-0.21}]
            rect pc   [expr {$xd-0.085}] [expr {$y0-0.38}] [expr {$xd+0.085}] [expr {$y0-0.21}]
            mcon $xd [expr {$y0-0.295}]
        }
    }

    # straps: source low, A drains and B drains at their given heights
    lassign $straps ya yb sx1 sx2 ax1 ax2 bx1 bx2
    hline m2 [expr {$y0+0.35}] $sx1 $sx2
    hline m2 [expr {$y0+$ya}] $ax1 $ax2
    hline m2 [expr {$y0+$yb}] $bx1 $bx2
    for {set j 0} {$j <= 2*$pairs} {incr j} {
        set x [expr {$x0 + $j*$pitch}]
        if {$j % 2 == 0} {
            via1 $x [expr {$y0+0.35}]
        } elseif {[lindex $pat [expr {(($j-1)/2) % 4}]] eq "A"} {
            via1 $x [expr {$y0+$ya}]
        } else {
            via1 $x [expr {$y0+$yb}]
        }
    }

    # end dummies with their own substrate ties
    foreach side {-1 1} edge [list $x0 $xe] {
        set xg [expr {$edge + $side*0.78}]
        place $dum $xg [expr {$y0 + $fw/2.0 + 0.155}]
        set xa [expr {$edge + $side*0.475}]
        set xb [expr {$edge + $side*1.75}]
        rect li [expr {min($xa,$xb)}] [expr {$y0+0.3}] [expr {max($xa,$xb)}] [expr {$y0+$fw+0.36}]
        if {$dummy eq "tap"} {
            set xt1 [expr {$edge + $side*1.415}]
            set xt2 [expr {$edge + $side*1.915}]
            rect psd [expr {min($xt1,$xt2)}] [expr {$y0+0.2}] [expr {max($xt1,$xt2)}] [expr {$y0+$fw-0.2}]
            set xt [expr {$edge + $side*1.665}]
            rect psc [expr {$xt-0.085}] [expr {$y0+0.4}] [expr {$xt+0.085}] [expr {$y0+$fw-0.4}]
        } else {
            rect li [expr {min($xa,$xb)}] [expr {$y0+$fw}] [expr {max($xa,$xb)}] [expr {$y0+$dummy}]
        }
    }
}

# Gate bars: top bar over A pads, bottom bar under B pads, each run to x.
proc bars {x0 y0 pairs xtop xbot {fw 2}} {
    global pitch
    set x1 [expr {$x0 + $pitch - 0.3}]
    set x2 [expr {$x0 + (2*$pairs-1)*$pitch + 0.3}]
    rect m1 [expr {min($x1,$xtop-0.2)}] [expr {$y0+$fw+0.15}] [expr {max($x2,$xtop+0.2)}] [expr {$y0+$fw+0.44}]
    rect m1 [expr {min($x1,$xbot-0.2)}] [expr {$y0-0.44}] [expr {max($x2,$xbot+0.2)}] [expr {$y0-0.15}]
}

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect m1   0 0 $W 1.2
rect psd  0.4 0.3 [expr {$W-0.4}] 0.9
rect psc  0.6 0.515 [expr {$W-0.6}] 0.685
rect li   0.6 0.4 [expr {$W-0.6}] 0.8
rect mcon 0.8 0.515 [expr {$W-0.8}] 0.685

rect nwell 4.0 [expr {$ymid+0.6}] [expr {$W-4.0}] $H
rect m1   0 [expr {$H-1.2}] $W $H
rect nsd  4.4 [expr {$H-0.9}] [expr {$W-4.4}] [expr {$H-0.4}]
rect nsc  4.6 [expr {$H-0.735}] [expr {$W-4.6}] [expr {$H-0.565}]
rect li   4.6 [expr {$H-0.8}] [expr {$W-4.6}] [expr {$H-0.5}]
rect mcon 4.8 [expr {$H-0.735}] [expr {$W-4.8}] [expr {$H-0.565}]

# tie strip under the tails, and the one under the loads
rect psd  3.6 [expr {$ytap-0.25}] [expr {$W-3.6}] [expr {$ytap+0.25}]
rect psc  3.8 [expr {$ytap-0.085}] [expr {$W-3.8}] [expr {$ytap+0.085}]
rect li   3.8 [expr {$ytap-0.15}] [expr {$W-3.8}] [expr {$ytap+0.15}]
foreach x [list 3.9 [mx 3.9]] {
    rect mcon [expr {$x-0.085}] [expr {$ytap-0.085}] [expr {$x+0.085}] [expr {$ytap+0.085}]
}
rect m1 2.7 [expr {$ytap-0.15}] 4.05 [expr {$ytap+0.15}]
rect m1 [mx 4.05] [expr {$ytap-0.15}] [mx 2.7] [expr {$ytap+0.15}]
rect psd  3.6 [expr {$ymid-0.2}] [expr {$W-3.6}] [expr {$ymid+0.2}]
rect psc  3.8 [expr {$ymid-0.085}] [expr {$W-3.8}] [expr {$ymid+0.085}]
rect li   3.8 [expr {$ymid-0.15}] [expr {$W-3.8}] [expr {$ymid+0.15}]
rect mcon 4.0 [expr {$ymid-0.085}] [expr {$W-4.0}] [expr {$ymid+0.085}]
rect m1   2.5 [expr {$ymid-0.25}] [expr {$W-2.5}] [expr {$ymid+0.25}]

# supply columns, vdd outside vss on both sides
foreach x {2.9 27.5} {vline m2 $x 0.3 [expr {$ymid+0.3}] 0.8}
foreach x {1.95 28.45} {vline m2 $x 1.7 [expr {$H-0.3}] 0.5}
foreach x {2.9 27.5} {
    foreach y [list 0.6 $ytap $ymid] {via1 $x $y h}
}
foreach x {1.95 28.45} {via1 $x [expr {$H-0.6}] h}

# ------------------------------------------------------------------------------
# Tails, one common-centroid row for both latches
# ------------------------------------------------------------------------------
# Drains of the master tail (tm) and slave tail (ts) alternate by pairs
# A B B A; sources between pairs go to vss.

set tp 0.79
set ttop [expr {$ytail + 12.0}]
place $tail $xc [expr {$ytail + 6.155}]
proc treg {j} {expr {$::xc + ($j-12)*$::tp}}

foreach side {-1 1} j {0 24} {
    set x0 [treg $j]
    place $tdum [expr {$x0 + $side*0.395}] [expr {$ytail + 6.155}]
    set xo [expr {$x0 + $side*0.875}]
    set xi [expr {$x0 - $side*0.085}]
    rect li [expr {min($xo,$xi)}] [expr {$ttop-1.0}] [expr {max($xo,$xi)}] [expr {$ttop+0.02}]
    set xi [expr {$x0 + $side*0.145}]
    rect li [expr {min($xo,$xi)}] [expr {$ttop-1.0}] [expr {max($xo,$xi)}] [expr {$ttop+0.36}]
    via1 [expr {$x0 + $side*0.79}] [expr {$ytail+1.1}]
}

# bias bar over the gate pads
rect li [expr {[treg 0]+0.145}] [expr {$ttop+0.19}] [expr {[treg 24]-0.145}] [expr {$ttop+0.36}]

# straps: vss, tm, ts
hline m2 [expr {$ytail+1.1}] 2.5 [expr {$W-2.5}] 1.0
hline m2 [expr {$ytail+3.5}] [expr {[treg 1]-0.2}] [expr {[treg 23]+0.2}]
hline m2 [expr {$ytail+5.5}] [expr {[treg 3]-0.2}] [expr {[treg 21]+0.2}]
set tpat {A B B A}
for {set j 0} {$j <= 24} {incr j} {
    if {$j % 2 == 0} {
        via1 [treg $j] [expr {$ytail+1.1}]
    } elseif {[lindex $tpat [expr {(($j-1)/2) % 4}]] eq "A"} {
        via1 [treg $j] [expr {$ytail+3.5}]
    } else {
        via1 [treg $j] [expr {$ytail+5.5}]
    }
}

# tail drains up to the clock pairs
foreach j {7 19} {
    set x [treg $j]
    rect m1 [expr {$x-0.115}] [expr {$ttop-0.5}] [expr {$x+0.115}] [expr {$ttop+0.95}]
    via1 $x [expr {$ttop+0.95}]
    vline m2 $x [expr {$ttop+0.95}] [expr {$yc+0.5}]
}

# ------------------------------------------------------------------------------
# Latch rows
# ------------------------------------------------------------------------------
# Master in the west half, slave in the east half. Slave pins and risers sit
# at the mirror image of the master's.

set xcl [expr {$xm - 6*$pitch}]
set xdl [expr {$xm - 8*$pitch}]
set xcs [mx [expr {$xm + 6*$pitch}]]
set xds [mx [expr {$xm + 8*$pitch}]]
set ce  [expr {$xcl + 12*$pitch}]
set de  [expr {$xdl + 16*$pitch}]
set cse [expr {$xcs + 12*$pitch}]
set dse [expr {$xds + 16*$pitch}]

# clock pairs: master A = xmc1 (sm, top), B = xmc2 (hm, middle)
# slave A = xsc1 (ss, top), B = xsc2 (hs, middle)
# The gate bars cross at the centre, so ckp runs above the master row and
# below the slave row, and each clock lies beside the data bar of one latch.
pair_row $xcl $yc 6 [list 1.65 1.0 [expr {$xcl-0.2}] [expr {$ce+0.2}] [expr {$xcl-0.2}] [expr {$ce+0.2}] 4.55 [expr {$ce+0.2}]] tap $fc
pair_row $xcs $yc 6 [list 1.65 1.0 [expr {$xcs-0.2}] [expr {$cse+0.2}] [expr {$xcs-0.2}] [expr {$cse+0.2}] [expr {$xcs-0.2}] [mx 4.55]] tap $fc
bars $xcl $yc 6 14.805 15.495 $fc
bars $xcs $yc 6 15.695 16.05 $fc

# data pairs: master A = xmd1 (in, top), B = xmd2 (ip, middle)
# Each row puts the other output next to its source strap (ip here, in in
# the hold row), so both outputs couple equally to the latch's sources.
pair_row $xdl $yd 8 [list 1.65 1.0 [expr {$xdl-0.2}] [expr {$de+0.2}] 5.05 [expr {$de+0.2}] [expr {$xdl-0.2}] 13.69]
pair_row $xds $yd 8 [list 1.65 1.0 [expr {$xds-0.2}] [expr {$dse+0.2}] [expr {$xds-0.2}] [mx 5.05] [mx 13.69] [expr {$dse+0.2}]]
bars $xdl $yd 8 3.7 14.04
bars $xds $yd 8 [mx 3.7] [mx 14.04]

# hold pairs: master A = xmh1 (in, top), B = xmh2 (ip, middle)
set tie [expr {$ymid - $yh - 0.15}]
pair_row $xcl $yh 6 [list 1.65 1.0 4.55 [expr {$ce+0.2}] 4.05 [expr {$ce+0.2}] [expr {$xcl-0.2}] 14.69] $tie
pair_row $xcs $yh 6 [list 1.65 1.0 [expr {$xcs-0.2}] [mx 4.55] [expr {$xcs-0.2}] [mx 4.05] [mx 14.69] [expr {$cse+0.2}]] $tie
bars $xcl $yh 6 13.54 4.2
bars $xcs $yh 6 [mx 13.54] [mx 4.2]

# clock shield
# The top clock bar of each latch faces one data gate bar only (qp in the
# master, in in the slave), which skews both latches the same way. A vss
# line between the rows removes that coupling.
set yshield [expr {($yc + $fc + 0.44 + $yd - 0.44) / 2}]
hline m1 $yshield 2.6 27.8 0.26
foreach x {2.9 27.5} {via1 $x $yshield h}

# source links, clock pairs to data and hold pairs
foreach x {8.0 11.0} {
    vline m2 $x [expr {$yc+1.65}] [expr {$yd+0.35}]
    vline m2 [mx $x] [expr {$yc+1.65}] [expr {$yd+0.35}]
}
vline m2 4.7 [expr {$yc+1.0}] [expr {$yh+0.35}]
vline m2 [mx 4.7] [expr {$yc+1.0}] [expr {$yh+0.35}]

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
# Fingers A B B A A B B A between drains in, vdd, ip, vdd, in, vdd, ip, vdd,
# in; all gates on one bar.

foreach x0 [list [expr {$xm - 4*$pitch}] [mx [expr {$xm + 4*$pitch}]]] {
    set xe [expr {$x0 + 8*$pitch}]
    for {set i 0} {$i < 8} {incr i} {
        place $pfin [expr {$x0 + ($i+0.5)*$pitch}] [expr {$yl + 1.1}]
    }
    rect poly [expr {$x0+0.145}] [expr {$yl-0.49}] [expr {$xe-0.145}] [expr {$yl-0.1}]
    set xg [expr {$x0 + 4*$pitch}]
    rect pc [expr {$xg-0.085}] [expr {$yl-0.405}] [expr {$xg+0.085}] [expr {$yl-0.235}]
    rect li [expr {$xg-0.165}] $ymid [expr {$xg+0.165}] [expr {$yl-0.235}]
    foreach j {1 3 5 7} {
        set x [expr {$x0 + $j*$pitch}]
        rect m1 [expr {$x-0.115}] [expr {$yl+1.5}] [expr {$x+0.115}] [expr {$H-0.6}]
    }
    foreach side {-1 1} edge [list $x0 $xe] {
        place $pdum [expr {$edge + $side*0.78}] [expr {$yl + 1.28}]
        set xa [expr {$edge + $side*0.475}]
        set xb [expr {$edge + $side*1.2}]
        rect li [expr {min($xa,$xb)}] [expr {$yl+0.3}] [expr {max($xa,$xb)}] [expr {$H-0.5}]
    }
}
set xl0 [expr {$xm - 4*$pitch}]
set xs0 [mx [expr {$xm + 4*$pitch}]]
hline m2 [expr {$yl+0.6}] 4.05 [expr {$xl0+8*$pitch+0.2}]
hline m2 [expr {$yl+1.9}] [expr {$xl0+2*$pitch-0.2}] 14.69
hline m2 [expr {$yl+0.6}] [expr {$xs0-0.2}] [mx 4.05]
hline m2 [expr {$yl+1.9}] [mx 14.69] [expr {$xs0+6*$pitch+0.2}]
foreach x0 [list $xl0 $xs0] {
    foreach j {0 4 8} {via1 [expr {$x0 + $j*$pitch}] [expr {$yl+0.6}]}
    foreach j {2 6} {via1 [expr {$x0 + $j*$pitch}] [expr {$yl+1.9}]}
}

# ------------------------------------------------------------------------------
# Output buses and risers
# ------------------------------------------------------------------------------
# Each output runs the full width once. The track order turns by one place
# at the centre (ip qp in qn in the west, qp in qn ip in the east), so the
# slave half is the image of the master half, and the charge that either
# latch's outputs couple into the other latch's outputs cancels.

proc track {net x} {
    set order [expr {$x < $::xc ? $::west : $::east}]
    lindex $::tracks [dict get $order $net]
}
lassign $tracks t1 t2 t3 t4
set xend [expr {$W-0.12}]

# turn: ip climbs in metal2, the others step down one track
hline m1 $t1 0.12   13.72  0.26
hline m1 $t1 13.86  $xend  0.26
hline m1 $t2 0.12   14.22  0.26
hline m1 $t2 14.37  $xend  0.26
hline m1 $t3 0.12   14.63  0.26
hline m1 $t3 14.77  $xend  0.26
hline m1 $t4 0.12   15.03  0.26
hline m1 $t4 15.17  $xend  0.26
vline m1 14.5 [expr {$t2-0.13}] [expr {$t3+0.13}] 0.26
vline m1 14.9 [expr {$t3-0.13}] [expr {$t4+0.13}] 0.26
hline m2 [expr {33.85 + $lift}] 13.39 15.5
vline m2 15.35 [expr {33.85 + $lift}] $t4
via1 15.35 $t4 h
via1 14.04 $t1 h

# riser: x, bottom, top, net of the track it lands on, extra via heights
proc riser {x y1 y2 net vias} {
    vline m2 $x $y1 $y2
    via1 $x [track $net $x] h
    foreach y $vias {via1 $x $y h}
}
riser 3.7        [expr {$yd+2.295}] [track qn 0]      qn [expr {$yd+2.295}]
riser [mx 3.7]   [expr {$yd+2.295}] [track ip $W]     ip [expr {$yd+2.295}]
riser 4.2        [track in 0]       [expr {$yl+0.75}] in [expr {$yh-0.295}]
riser [mx 4.2]   [track qn $W]      [expr {$yl+0.75}] qn [expr {$yh-0.295}]
riser 5.9        [expr {$yd+1.5}]   [track in 0]      in {}
riser [mx 5.9]   [expr {$yd+1.5}]   [track qn $W]     qn {}
riser 13.54      [expr {$yd+0.85}]  [expr {$yl+2.05}] ip [expr {$yh+2.295}]
riser [mx 13.54] [expr {$yd+0.85}]  [expr {$yl+2.05}] qp [expr {$yh+2.295}]
riser 14.04      [expr {$yd-0.295}] [track qp 0]      qp [expr {$yd-0.295}]
riser [mx 14.04] [expr {$yd-0.295}] [track in $W]     in [expr {$yd-0.295}]

# ------------------------------------------------------------------------------
# Clock and bias feeds
# ------------------------------------------------------------------------------
# ckn climbs in metal1 from the master's lower bar to the slave's upper one,
# and ckp crosses it in metal2.

set xckp [expr {$xc - 0.395}]
set xckn [expr {$xc + 0.395}]
set xvbn [expr {$xc - 1.185}]
set ycl  12.5

vline m2 $xckp $ycl [expr {$ytail-0.25}] 0.2
vline m2 $xckn $ycl [expr {$ytail-0.25}] 0.2
via1 $xckp [expr {$ytail-0.25}]
via1 $xckn [expr {$ytail-0.25}]
vline m1 $xckp [expr {$ytail-0.25}] [expr {$ttop+0.95}] 0.2
vline m1 $xckn [expr {$ytail-0.25}] [expr {$yc+$fc+0.44}] 0.2
via1 $xckp [expr {$ttop+0.95}]
vline m2 $xckp [expr {$ttop+0.95}] [expr {$yc+$fc+0.295}]
via1 $xckp [expr {$yc+$fc+0.295}] h
hline m2 [expr {$yc-0.295}] $xckp 16.05 0.26
via1 16.05 [expr {$yc-0.295}] h

vline m2 $xc 0 14.0 0.2
via1 $xc 14.0 h
hline m1 14.0 [expr {$xvbn-0.1}] $xc 0.26
vline m1 $xvbn 14.0 [expr {$ttop+0.275}] 0.2
mcon $xvbn [expr {$ttop+0.275}]

# ------------------------------------------------------------------------------
# Clock coupling, common mode and bias resistors
# ------------------------------------------------------------------------------

# Caps turn a quarter, which puts each bottom plate's via3 column along its
# top edge and keeps the clock caps 8.9 um wide. Between the 8.5 um clock caps
# there is no room for the decoupling cap within the 1.34 um capm.11 spacing,
# so it sits over the middle of the tail row, its vss plate facing down.
set xcp   4.65
set ydec  20.8
place $clockcap $xcp $yres 270
place $clockcap [mx $xcp] $yres 270h
place $cap10 $xc $ydec 270

# resistor segments, each list from the end that is wired first
set rbp  [list 4.1 4.93 5.76]
set rbn  [list [mx 4.1] [mx 4.93] [mx 5.76]]
set rcmt {}
set rcmb {}
for {set k 0} {$k < 12} {incr k} {
    set x [expr {$xc + ($k-5.5)*0.83}]
    if {$k < 4} {lappend rcmt $x} else {lappend rcmb $x}
}
foreach x [concat $rbp $rbn $rcmb] {place $res7 $x $yres}
foreach x $rcmt {place $res75 $x $yres}

# series links alternate top and bottom
proc chain {xs} {
    for {set i 0} {$i < [llength $xs]-1} {incr i} {
        set a [lindex $xs $i]
        set b [lindex $xs [expr {$i+1}]]
        if {$i % 2 == 0} {set y 12.0} else {set y 2.6}
        rect m1 [expr {min($a,$b)-0.125}] $y [expr {max($a,$b)+0.125}] [expr {$y+0.3}]
    }
}
chain $rbp
chain $rbn
chain $rcmt
chain $rcmb

# vcm node
rect m1 3.975 1.4 [mx 3.975] 1.64
foreach x [list [lindex $rbp 0] [lindex $rbn 0] [lindex $rcmt end] [lindex $rcmb 0]] {
    rect m1 [expr {$x-0.125}] 1.4 [expr {$x+0.125}] 2.3
}
via1 9.8 1.52 h
vline m2 9.8 0.7 1.52
via2 9.8 0.7
via3 9.8 0.7
rect m3 9.5 0.4 10.1 1.0

# vcm climbs to the decoupling cap in metal4 on the centre line, where it
# lies equally near both clock feeds.
rect m4 9.5 0.4 [expr {$xc+0.2}] 1.0
vline m4 $xc 0.4 [expr {$ydec-5.2}] 0.4

# vdd to the top of the divider, below the clock cap's plate
via1 [lindex $rcmt 0] 2.0
hline m2 2.0 3.6 [lindex $rcmt 0]
via1 3.6 2.0 h
hline m1 2.0 1.95 3.6 0.26
via1 1.95 2.0 h

# vss at the bottom of the divider
set xv [lindex $rcmb end]
via1 $xv 3.0
vline m2 $xv 0.6 3.0
via1 $xv 0.6 h

# decoupling cap plate to the tails' vss strap
# Wings widen the plate to cover tail drains 5 to 19, four of tm and four of
# ts, where the plate alone covers four of tm and two of ts.
foreach x [list 9.6 [mx 9.6]] {
    rect m3 [expr {$x-0.4}] [expr {$ydec-5.93}] [expr {$x+0.4}] [expr {$ydec+5.93}]
    via2 $x [expr {$ytail+1.1}]
}

# clock nodes: coupling cap bottom plate, bias resistor and feed
foreach side {1 -1} r [list [lindex $rbp end] [lindex $rbn end]] xf [list $xckp $xckn] {
    set xt [expr {$side > 0 ? 7.78 : [mx 7.78]}]
    via2 $xt $ycl
    via1 $r $ycl
    hline m2 $ycl [expr {min($r,$xf)}] [expr {max($r,$xf)}]
}

# tank inputs to the top plates
foreach x [list 5.6 [mx 5.6]] {
    vline m2 $x 0 1.0 0.4
    via2 $x 0.7
    via3 $x 0.7
    rect m3 [expr {$x-0.3}] 0.4 [expr {$x+0.3}] 1.0
    rect m4 [expr {$x-0.3}] 0.4 [expr {$x+0.3}] 5.2
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

foreach net {ip in} {via1 0.3 [track $net 0] h}
foreach net {qp qn} {via1 [expr {$W-0.3}] [track $net $W] h}
pin vdd     m1 0 [expr {$H-1.2}] $W $H 1
pin vss     m1 0 0 $W 1.2 2
pin lp      m2 5.3 0 5.9 0.6 3
pin ln      m2 [mx 5.9] 0 [mx 5.3] 0.6 4
pin ip      m2 0 [expr {$t1-0.15}] 0.6 [expr {$t2+0.15}] 5
pin in      m2 0 [expr {$t3-0.15}] 0.6 [expr {$t4+0.15}] 6
pin qp      m2 [expr {$W-0.6}] [expr {$t1-0.15}] $W [expr {$t2+0.15}] 7
pin qn      m2 [expr {$W-0.6}] [expr {$t3-0.15}] $W [expr {$t4+0.15}] 8
pin vbn_div m2 [expr {$xc-0.3}] 0 [expr {$xc+0.3}] 0.6 9

select top cell
writeall force
quit -noprompt
