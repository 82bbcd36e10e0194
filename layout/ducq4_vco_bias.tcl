# ==============================================================================
# ducq4_vco_bias.tcl        oscillator bias taps, filters and bypass
# ==============================================================================

# Outline 0 0 184 68 um. Pins, in the cell's own um:
#
#   pin      layer  x0       y0     x1       y1
#   vdd      met2   0        8.0    184      9.7
#   vss      met2   0        0      184      1.6
#   vss      met2   0        15.9   184      17.7
#   vbp_vco  met2   0        18.2   0.6      18.8
#   vvar     met2   0        19.0   0.6      19.6
#   hold     met2   0        15.28  0.6      15.76
#   vbp_f    met3   46.035   67.2   46.635   68.0
#   vvar_f   met3   90.035   67.2   90.635   68.0
#   vlo_f    met3   134.035  67.2   134.635  68.0
#   vhi_f    met3   178.035  67.2   178.635  68.0

drc off
load ducq4_vco_bias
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

proc vline {layer x y1 y2 {w 0.3}} {rect $layer [expr {$x-$w/2}] [expr {min($y1,$y2)}] [expr {$x+$w/2}] [expr {max($y1,$y2)}]}
proc hline {layer y x1 x2 {w 0.3}} {rect $layer [expr {min($x1,$x2)}] [expr {$y-$w/2}] [expr {max($x1,$x2)}] [expr {$y+$w/2}]}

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

set W      184.0
set H      68.0
set pitch  44.0
set tiles  [lmap k {0 1 2 3} {expr {26.0 + $k*$pitch}}]

set rows   {2.6 3.77 4.94}
set yvdd   {8.0 9.7}
set yp     11.3
set yjog   13.3
set yn     14.9
set yhold  [expr {$yn + 0.62}]
set yhb    [expr {$yp - 1.14}]
set yvss   {15.9 17.7}
set tracks {18.5 19.3 20.1 20.9}
set ty     44.0
set ylink  [expr {$ty - 21.86}]
set cy     [expr {$ty + 2.4}]
set ypin   {67.2 68.0}

set xhold  10.0
set xlo    173.0
set xhi    177.0

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------

set phold  [device sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0 botc 1]
set pgate  [device sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 0 topc 0 botc 1]
set ngate  [device sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set nhold  [device sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 1 botc 0]
set psrc1  [device sky130_fd_pr__pfet_01v8 w 1.6 l 0.5 nf 1 guard 0 topc 0 botc 1]
set psrc4  [device sky130_fd_pr__pfet_01v8 w 1.6 l 0.5 nf 4 guard 0 topc 0 botc 1]
set rfilt  [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 40.12 nx 50 guard 0]
set rlot   [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 84.24 nx 1 guard 0]
set rlob   [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 27.09 nx 1 guard 0]
set rhit   [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 56.27 nx 1 guard 0]
set rhib   [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 161.27 nx 1 guard 0]

# The generator clips MiM plates to 30 um, and its limits are raised here for
# the 38.73 um filter caps.
set cfilt  [device sky130_fd_pr__cap_mim_m3_1 w 38.73 l 38.73 wmax 40 lmax 40]

# ------------------------------------------------------------------------------
# Supply straps and taps
# ------------------------------------------------------------------------------

proc strap {y0 y1 diff cont} {
    set yc [expr {($y0 + $y1) / 2}]
    rect m1   0 $y0 $::W $y1
    rect m2   0 $y0 $::W $y1
    rect via1 0.5 [expr {$yc-0.13}] [expr {$::W-0.5}] [expr {$yc+0.13}]
    rect $diff 0.3 [expr {$yc-0.3}] [expr {$::W-0.3}] [expr {$yc+0.3}]
    rect li   0.4 [expr {$yc-0.17}] [expr {$::W-0.4}] [expr {$yc+0.17}]
    rect $cont 0.45 [expr {$yc-0.085}] [expr {$::W-0.45}] [expr {$yc+0.085}]
    rect mcon 0.45 [expr {$yc-0.085}] [expr {$::W-0.45}] [expr {$yc+0.085}]
}

strap 0 1.6 psd psc
strap {*}$yvdd nsd nsc
strap {*}$yvss psd psc
rect nwell 0 7.6 $W [expr {$yp + 1.9}]

# Both vss straps are tied at the cell's ends in metal3.
foreach x [list 0.8 [expr {$W - 0.8}]] {
    rect m3 [expr {$x-0.5}] 0.3 [expr {$x+0.5}] 17.4
    foreach y [list 0.8 [expr {([lindex $yvss 0] + [lindex $yvss 1]) / 2}]] {
        rect via2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    }
}

# ------------------------------------------------------------------------------
# Tap dividers
# ------------------------------------------------------------------------------
# Resistors run along x, each placed by the west end of its poly. Head points
# are the contact centres at each end.

proc divider {def l x0 y} {
    set xc [expr {$x0 + $l/2 + 2.08}]
    place $def $xc $y 90
    return [list [expr {$xc - $l/2 - 1.8}] [expr {$xc + $l/2 + 1.8}]]
}

lassign $rows y1 y2 y3
lassign [divider $rhib 161.27 2.0 $y1] hib_w hib_e
lassign [divider $rlob 27.09 2.0 $y2] lob_w lob_e
lassign [divider $rlot 84.24 [expr {$lob_e - 0.68}] $y3] lot_w lot_e
lassign [divider $rhit 56.27 122.5 $y2] hit_w hit_e

# vss at the west heads of xrhib and xrlob
vline m1 $hib_w 1.0 $y2

# vvar_lo, xrlob to xrlot, up to T3
vline m1 $lob_e $y2 $y3
stack $lob_e [expr {($y2 + $y3) / 2}]
vline m3 $lob_e [expr {($y2 + $y3) / 2}] [lindex $tracks 2]

# vvar_hi, xrhib east head to xrhit east head, up to T4
set xhigh 179.0
hline m1 $y1 $hib_e $hit_e
vline m1 $hit_e $y1 $y2
stack $xhigh $y1
vline m3 $xhigh $y1 [lindex $tracks 3]

# vdd at the east head of xrlot and the west head of xrhit
vline m1 $lot_e $y3 [lindex $yvdd 0]
vline m1 $hit_w $y2 [lindex $yvdd 0]

# ------------------------------------------------------------------------------
# Hold inverter and bypass gates
# ------------------------------------------------------------------------------

# gate bars, holdb under the pfets and hold over the nfets
set xbar [expr {[lindex $tiles 3] + 10.3}]
rect li [expr {$xhold+0.6}] [expr {$yhb-0.085}] $xbar [expr {$yhb+0.085}]
rect m1 [expr {$xhold+0.6}] [expr {$yhb-0.115}] $xbar [expr {$yhb+0.115}]
rect li [expr {$xhold-1.2}] [expr {$yhold-0.085}] $xbar [expr {$yhold+0.085}]
rect m1 [expr {$xhold-1.15}] [expr {$yhold-0.115}] $xbar [expr {$yhold+0.115}]

# channel strips from the pfet's top to the nfet's bottom
proc channel {x pdx ndx} {
    foreach side {-1 1} {
        vline m1 [expr {$x+$side*$pdx}] [expr {$::yp+1.1}] [expr {$::yjog+0.15}] 0.23
        vline m1 [expr {$x+$side*$ndx}] [expr {$::yjog-0.15}] [expr {$::yn-0.6}] 0.23
    }
}

# hold inverter: sources through metal2 over the gate pads
place $phold $xhold $yp
place $nhold $xhold $yn
vline m1 [expr {$xhold+0.22}] [expr {$yp+1.1}] [expr {$yn-0.6}] 0.23
via1 [expr {$xhold-0.22}] [expr {$yp+0.2}]
vline m2 [expr {$xhold-0.22}] [lindex $yvdd 1] [expr {$yp+0.2}] 0.26
via1 [expr {$xhold-0.22}] [expr {$yn-0.2}]
vline m2 [expr {$xhold-0.22}] [expr {$yn-0.2}] [lindex $yvss 0] 0.26

# holdb from the drains down to its bar
hline m1 $yjog [expr {$xhold+0.1}] [expr {$xhold+1.13}]
vline m1 [expr {$xhold+1.0}] $yhb $yjog 0.26

# hold to the pfet gate and the west edge
rect li [expr {$xhold-1.2}] [expr {$yhb-0.085}] [expr {$xhold+0.1}] [expr {$yhb+0.085}]
mcon [expr {$xhold-1.0}] $yhb
rect m1 [expr {$xhold-1.15}] [expr {$yhb-0.115}] [expr {$xhold+0.145}] [expr {$yhb+0.115}]
vline m1 [expr {$xhold-1.0}] $yhb $yhold 0.26
via1 [expr {$xhold-1.0}] $yhold
hline m2 $yhold 0 [expr {$xhold-1.0}] 0.26
pin hold m2 0 [expr {$yhold-0.24}] 0.6 [expr {$yhold+0.24}] 5

# transmission gates, input west and output east of the channel strips
foreach tx $tiles {
    set xg [expr {$tx + 10.0}]
    place $pgate $xg $yp
    place $ngate $xg $yn
    channel $xg 0.32 0.22
    hline m1 $yjog [expr {$xg-1.33}] [expr {$xg-0.105}]
    hline m1 $yjog [expr {$xg+0.105}] [expr {$xg+1.33}]
    stack [expr {$xg-1.2}] $yjog
    stack [expr {$xg+1.2}] $yjog
}

# tap sources: sources down to vdd, gate and drains up to the tracks
# Each returns the x of its gate riser and of its drain riser.
proc source {def x fingers} {
    place $def $x $::yp
    set drains {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set xs [expr {$x + ($i - $fingers/2.0)*0.79}]
        if {$i % 2 == 0} {
            via1 $xs [expr {$::yp+0.2}]
            vline m2 $xs [lindex $::yvdd 1] [expr {$::yp+0.2}] 0.26
        } else {
            vline m1 $xs [expr {$::yp+0.9}] $::yjog 0.23
            lappend drains $xs
        }
    }
    set xgate [expr {$x - $fingers*0.395 - 0.92}]
    set xend  [expr {$x + $fingers*0.395 - 0.165}]
    rect m1 [expr {$xgate-0.13}] [expr {$::yp-1.055}] $xend [expr {$::yp-0.825}]
    vline m1 $xgate [expr {$::yp-0.94}] $::yjog 0.26
    stack $xgate $::yjog
    hline m1 $::yjog [expr {[lindex $drains 0]-0.115}] [expr {[lindex $drains end]+0.115}]
    set xdrain [expr {([lindex $drains 0] + [lindex $drains end]) / 2}]
    stack $xdrain $::yjog
    return [list $xgate $xdrain]
}

lassign [source $psrc4 $xlo 4] lo_gate lo_drain
lassign [source $psrc1 $xhi 1] hi_gate hi_drain
foreach x [list $lo_gate $lo_drain $hi_gate $hi_drain] t [list [lindex $tracks 0] [lindex $tracks 2] [lindex $tracks 0] [lindex $tracks 3]] {
    vline m3 $x $yjog $t
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# T1 vbp_vco, T2 vvar, T3 vvar_lo, T4 vvar_hi, joined to their risers by via2.

lassign $tracks t1 t2 t3 t4
lassign $tiles x0 x1 x2 x3
hline m2 $t1 0 $hi_gate
hline m2 $t2 0 [expr {$x1+8.8}]
hline m2 $t3 $lob_e $lo_drain
hline m2 $t4 [expr {$x3-20.335}] $xhigh

foreach {x t} [list \
        [expr {$x0+8.8}] $t1 $lo_gate $t1 $hi_gate $t1 \
        [expr {$x1+8.8}] $t2 \
        $lob_e $t3 [expr {$x2+8.8}] $t3 $lo_drain $t3 \
        [expr {$x3+8.8}] $t4 $hi_drain $t4 $xhigh $t4] {
    via2 $x $t
}

pin vbp_vco m2 0 [expr {$t1-0.3}] 0.6 [expr {$t1+0.3}] 3
pin vvar    m2 0 [expr {$t2-0.3}] 0.6 [expr {$t2+0.3}] 4

# ------------------------------------------------------------------------------
# Filters
# ------------------------------------------------------------------------------
# Each resistor is 50 segments of 40.12 um in series, both ends at the south.
# The cap's bottom plate faces the resistor and goes to its supply by a
# metal3 tab on the tile's axis.

set inputs [list $t1 $t2 $t3 $t4]
set names  {vbp_f vvar_f vlo_f vhi_f}
foreach tx $tiles input $inputs name $names index {6 7 8 9} k {0 1 2 3} {
    place $rfilt $tx $ty
    for {set i 0} {$i < 49} {incr i} {
        set xa [expr {$tx + ($i-24.5)*0.83}]
        set xb [expr {$xa + 0.83}]
        set y  [expr {$i % 2 == 0 ? $ty + 21.86 : $ylink}]
        rect m1 [expr {$xa-0.125}] [expr {$y-0.15}] [expr {$xb+0.125}] [expr {$y+0.15}]
    }
    set xin  [expr {$tx - 20.335}]
    set xout [expr {$tx + 20.335}]
    set xg   [expr {$tx + 10.0}]

    # input end down to its track, gate input up to it
    stack $xin $ylink
    vline m3 $xin $ylink $input
    via2 $xin $input
    vline m3 [expr {$xg-1.2}] $yjog $input

    # output end: down to the gate, up to the pin
    stack $xout $ylink
    vline m3 [expr {$xg+1.2}] $yjog [expr {$ylink+0.15}]
    hline m3 $ylink [expr {$xg+1.05}] $xout
    vline m2 $xout $ylink [expr {[lindex $ypin 0]+0.4}]
    via2 $xout [expr {[lindex $ypin 0]+0.4}]

    # cap, top plate to the pin through a metal4 tab
    place $cfilt $tx $cy
    set ytab [expr {[lindex $ypin 0]+0.4}]
    rect m4 [expr {$tx+16.6}] [expr {$cy+18.0}] [expr {$tx+17.4}] [expr {$ytab+0.3}]
    rect m4 [expr {$tx+16.6}] [expr {$ytab-0.3}] [expr {$xout+0.23}] [expr {$ytab+0.3}]
    via3 $xout $ytab
    pin $name m3 [expr {$xout-0.3}] [lindex $ypin 0] [expr {$xout+0.3}] [lindex $ypin 1] $index

    # bottom plate to vdd for the tail line, to vss for the others
    set ystrap [expr {$k == 0 ? [lindex $yvdd 0] : [lindex $yvss 0]}]
    rect m3 [expr {$tx-1.0}] [expr {$ystrap+0.3}] [expr {$tx+1.0}] [expr {$cy-19.4}]
    rect via2 [expr {$tx-0.8}] [expr {$ystrap+0.5}] [expr {$tx+0.8}] [expr {$ystrap+1.2}]
}

# ------------------------------------------------------------------------------
# Supply pins
# ------------------------------------------------------------------------------

pin vdd m2 0 [lindex $yvdd 0] $W [lindex $yvdd 1] 1
pin vss m2 0 0 $W 1.6 2
box values 0um [lindex $yvss 0]um ${W}um [lindex $yvss 1]um
label vss c m2
port make 2

select top cell
writeall force
quit -noprompt
