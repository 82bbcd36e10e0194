# ==============================================================================
# ducq4_fbbuf.tcl        feed buffer leaf layout
# ==============================================================================

snap internal
load ducq4_fbbuf
select top cell
erase *

proc u {value} {return [expr {round($value * 200)}]}

proc rect {layer x0 y0 x1 y1} {
    box [u $x0] [u $y0] [u $x1] [u $y1]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via234 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# Place a generated device with the centre of its given layer at x, y.
proc place {name device layer x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    load $def
    select top cell
    select area $layer
    lassign [select bbox] x0 y0 x1 y1
    load ducq4_fbbuf
    set cx [expr {($x0 + $x1) / 2}]
    set cy [expr {($y0 + $y1) / 2}]
    box [u $x] [u $y] [u $x] [u $y]
    getcell $def child $cx $cy parent [u $x] [u $y]
    identify $name
    select clear
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc tapstrip {diff contact x0 x1 yc} {
    rect $diff    $x0 [expr {$yc - 0.2}] $x1 [expr {$yc + 0.2}]
    rect $contact [expr {$x0 + 0.15}] [expr {$yc - 0.085}] [expr {$x1 - 0.15}] [expr {$yc + 0.085}]
    rect locali   [expr {$x0 + 0.07}] [expr {$yc - 0.17}] [expr {$x1 - 0.07}] [expr {$yc + 0.17}]
    rect viali    [expr {$x0 + 0.15}] [expr {$yc - 0.085}] [expr {$x1 - 0.15}] [expr {$yc + 0.085}]
}

proc pin {name index layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box [u $x0] [u $y0] [u $x1] [u $y1]
    label $name FreeSans 60 0 0 0 c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set height 11.8
set top    [expr {$height - 1.0}]

set xinv3  1.2
set xinv2  2.5
set xinv1  4.6
set xgate  [expr {$xinv1 + 1.4}]
set xwell  [expr {$xinv1 + 1.5}]
set yn     2.4
set yp     8.0
set xres   10.1
set yres   5.7
set xload  16.0
set xeast  22.4
set width  [expr {$xeast + 4.4}]
set ytail  2.8
set ypair  7.1
set yan    8.4
set pitch  1.2

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set mos  {l 0.15 nf 1 guard 0 full_metal 1}
set wn1  1.4
set wp1  3.2
set nf1  4

# ------------------------------------------------------------------------------
# Rails and taps
# ------------------------------------------------------------------------------

rect metal1 0 0 $width 1.0
rect metal1 0 $top $width $height
tapstrip psd psc 0.3 [expr {$width - 0.3}] 0.4
rect nwell 0 5.5 $xwell $height
tapstrip nsd nsc 0.3 [expr {$xwell - 0.3}] 11.3

# ------------------------------------------------------------------------------
# Slicer, second stage and output driver
# ------------------------------------------------------------------------------

place xn3 $nfet ndiff $xinv3 $yn w 1.6 {*}$mos botc 0
place xp3 $pfet pdiff $xinv3 $yp w 3.6 {*}$mos topc 0
place xn2 $nfet ndiff $xinv2 $yn w 1.6 {*}$mos botc 0
place xp2 $pfet pdiff $xinv2 $yp w 3.6 {*}$mos topc 0

# sources to the rails
foreach x [list $xinv3 $xinv2] {
    set x [expr {$x + 0.22}]
    rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] $yn
    rect metal1 [expr {$x - 0.115}] $yp [expr {$x + 0.115}] $height
}

# gates, from the nfet's top contact to the pfet's bottom one
foreach x [list $xinv3 $xinv2] wn {1.6 1.6} wp {3.6 3.6} {
    set y0 [expr {$yn + $wn / 2 + 0.16}]
    set y1 [expr {$yp - $wp / 2 - 0.205}]
    rect metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
}

# out, drains of the driver
set xout [expr {$xinv3 - 0.22}]
via1 $xout $yn
via1 $xout $yp
rect metal2 [expr {$xout - 0.13}] $yn [expr {$xout + 0.13}] $yp
rect metal2 0 4.9 $xout 5.5

# z, drains of the second stage to the driver gate
set xz [expr {$xinv2 - 0.22}]
via1 $xz $yn
via1 $xz $yp
rect metal2 [expr {$xz - 0.13}] $yn [expr {$xz + 0.13}] $yp
rect metal1 $xinv3 4.175 [expr {$xinv3 + 0.68}] 4.425
via1 [expr {$xinv3 + 0.55}] 4.3
rect metal2 [expr {$xinv3 + 0.55}] 4.17 $xz 4.43

# slicer, S D S D S in each row
# At l = 0.15 um the generator alternates the fingers' gate heads between
# top and bottom, so both rows are strapped in li and tied beside the device
# at xgate, where the gate leaves in metal1.
foreach {name device diff y w} [list xn1 $nfet ndiff $yn $wn1 xp1 $pfet pdiff $yp $wp1] {
    place $name $device $diff $xinv1 $y w $w l 0.15 nf $nf1 guard 0 full_metal 1 \
        topc 1 botc 1 viagate 0
    set low  [expr {$y - $w / 2}]
    set high [expr {$y + $w / 2}]
    set lower [list [expr {$low - 0.405}] [expr {$low - 0.19}]]
    set upper [list [expr {$high + 0.19}] [expr {$high + 0.405}]]
    set west [expr {$xinv1 - ($nf1 / 2.0 - 0.5) * 0.48 - 0.2}]
    foreach row [list $lower $upper] {
        rect locali $west [lindex $row 0] [expr {$xgate + 0.085}] [lindex $row 1]
    }
    rect locali [expr {$xgate - 0.085}] [lindex $lower 0] [expr {$xgate + 0.085}] [lindex $upper 1]
    set near [expr {$diff eq "ndiff" ? $upper : $lower}]
    set ygate($name) [expr {([lindex $near 0] + [lindex $near 1]) / 2}]
    mcon $xgate $ygate($name)
}
rect metal1 [expr {$xgate - 0.115}] $ygate(xn1) [expr {$xgate + 0.115}] $ygate(xp1)

# sources to the rails, drains joined between the rows
set sources {}
set drains {}
for {set i 0} {$i <= $nf1} {incr i} {
    set x [expr {$xinv1 + ($i - $nf1 / 2.0) * 0.48}]
    if {$i % 2 == 0} {lappend sources $x} else {lappend drains $x}
}
foreach x $sources {
    rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] $yn
    rect metal1 [expr {$x - 0.115}] $yp [expr {$x + 0.115}] $height
}
foreach x $drains {
    rect metal1 [expr {$x - 0.115}] $yn [expr {$x + 0.115}] $yp
}
set drain_west [lindex $drains 0]
set drain_east [lindex $drains end]
rect metal1 [expr {$drain_west - 0.115}] 4.15 [expr {$drain_east + 0.115}] 4.45

# y to the second stage gate, and up the east drain to the resistor
rect metal1 $xinv2 4.175 [expr {$xinv2 + 0.68}] 4.425
via1 [expr {$xinv2 + 0.55}] 4.3
via1 $drain_west 4.3
rect metal2 [expr {$xinv2 + 0.55}] 4.17 $drain_west 4.43
rect metal1 [expr {$drain_east - 0.115}] $yp [expr {$drain_east + 0.115}] 10.16

# ------------------------------------------------------------------------------
# Feedback resistor and coupling capacitor
# ------------------------------------------------------------------------------

place xrf sky130_fd_pr__res_high_po_0p35 ppolyres $xres $yres w 0.35 l 5 nx 8 guard 0
set segments {}
for {set i 0} {$i < 8} {incr i} {lappend segments [expr {$xres + ($i - 3.5) * 0.83}]}
set rtop [expr {$yres + 4.3}]
set rbot [expr {$yres - 4.3}]

# segments in series
foreach {a b} {0 1 2 3 4 5 6 7} {
    rect metal1 [lindex $segments $a] [expr {$rbot - 0.125}] [lindex $segments $b] [expr {$rbot + 0.125}]
}
foreach {a b} {1 2 3 4 5 6} {
    rect metal1 [lindex $segments $a] [expr {$rtop - 0.125}] [lindex $segments $b] [expr {$rtop + 0.125}]
}

# y at the west end
set xseg0 [lindex $segments 0]
via1 $xseg0 $rtop
via1 $drain_east $rtop
rect metal2 $drain_east [expr {$rtop - 0.13}] $xseg0 [expr {$rtop + 0.13}]

# x at the east end, to the slicer gates and the bottom plate
set xseg7 [lindex $segments 7]
via1 $xseg7 $rtop
via1 $xgate 5.0
rect metal2 $xgate 4.87 $xseg7 5.13
rect metal2 [expr {$xseg7 - 0.13}] 4.87 [expr {$xseg7 + 0.13}] $rtop

place xcc sky130_fd_pr__cap_mim_m3_1 mimcap [expr {$xres - 0.5}] 5.9 w 5 l 5 bconnect 0
rect metal2 [expr {$xseg7 - 0.2}] 5.8 [expr {$xseg7 + 0.2}] 6.2
rect via2   [expr {$xseg7 - 0.14}] 5.86 [expr {$xseg7 + 0.14}] 6.14
rect metal3 [expr {$xseg7 - 0.25}] 5.75 [expr {$xseg7 + 0.25}] 6.25

# ------------------------------------------------------------------------------
# Input stage
# ------------------------------------------------------------------------------

place xmt $nfet ndiff $xeast $ytail w 3 l 0.5 nf 4 guard 0 full_metal 1 botc 0

# pair, dummy A B B A dummy
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$xeast + ($i - 2.5) * $pitch}]
    place xmp$i $nfet ndiff $x $ypair w 1 {*}$mos topc 0
}

# tail sources to vss, gate strap to vbn_buf
foreach dx {-1.58 0 1.58} {
    set x [expr {$xeast + $dx}]
    rect metal1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] $ytail
}
set ystrap [expr {$ytail + 1.775}]
rect metal1 [expr {$xeast - 1.415}] [expr {$ystrap - 0.115}] [expr {$xeast + 1.415}] [expr {$ystrap + 0.115}]
via1 [expr {$xeast + 1.185}] $ystrap
rect metal2 [expr {$xeast + 1.185}] [expr {$ystrap - 0.13}] [expr {$xeast + 2.33}] [expr {$ystrap + 0.13}]
rect metal2 [expr {$xeast + 2.07}] 2.3 [expr {$xeast + 2.33}] $ystrap
rect metal2 [expr {$xeast + 2.07}] 2.0 $width 2.6

# tail drains up to the pair sources
foreach dx {-0.79 0.79} {via1 [expr {$xeast + $dx}] $ytail}
rect metal2 [expr {$xeast - 1.74}] [expr {$ytail - 0.13}] [expr {$xeast + 0.95}] [expr {$ytail + 0.13}]
set ysrc [expr {$ypair - 0.25}]
rect metal2 [expr {$xeast - 1.74}] $ytail [expr {$xeast - 0.66}] $ysrc
foreach dx {-1.58 -0.82 0.82 1.58} {via1 [expr {$xeast + $dx}] $ysrc}
rect metal2 [expr {$xeast - 1.74}] [expr {$ysrc - 0.13}] [expr {$xeast + 1.74}] [expr {$ysrc + 0.13}]

# ap, outer drains, on metal2
set yap [expr {$ypair + 0.25}]
foreach dx {-2.02 2.02} {via1 [expr {$xeast + $dx}] $yap}
rect metal2 [expr {$xload + 0.585}] [expr {$yap - 0.13}] [expr {$xeast + 2.18}] [expr {$yap + 0.13}]

# an, inner drains, on metal1 over the pair
foreach dx {-0.38 0.38} {
    set x [expr {$xeast + $dx}]
    rect metal1 [expr {$x - 0.115}] $ypair [expr {$x + 0.115}] $yan
}
rect metal1 [expr {$xload + 1.755}] [expr {$yan - 0.16}] [expr {$xeast + 0.495}] [expr {$yan + 0.16}]

# gates of the pair, inn inside and inp outside
set ypad [expr {$ypair - 0.775}]
rect metal1 [expr {$xeast - 0.745}] [expr {$ypad - 0.115}] [expr {$xeast + 0.745}] [expr {$ypad + 0.115}]
set yinp [expr {$ypair - 1.295}]
foreach dx {-1.8 1.8} {
    set x [expr {$xeast + $dx}]
    rect metal1 [expr {$x - 0.145}] [expr {$yinp - 0.125}] [expr {$x + 0.145}] $ypad
}
rect metal1 [expr {$xeast - 1.945}] [expr {$yinp - 0.125}] [expr {$xeast + 1.945}] [expr {$yinp + 0.125}]
via1 $xeast $ypad
set yinn 5.15
rect metal2 [expr {$xeast - 0.13}] $yinn [expr {$xeast + 0.13}] $ypad
rect metal2 $xeast [expr {$yinn - 0.13}] $width [expr {$yinn + 0.13}]
via1 [expr {$xeast + 1.8}] $yinp
rect metal2 [expr {$xeast + 1.8}] [expr {$yinp - 0.13}] [expr {$xeast + 2.73}] [expr {$yinp + 0.13}]
rect metal2 [expr {$xeast + 2.47}] $yinp [expr {$xeast + 2.73}] 7.5
rect metal2 [expr {$xeast + 2.47}] 6.9 $width 7.5

# dummies tied to vss
foreach i {0 5} {
    set x [expr {$xeast + ($i - 2.5) * $pitch}]
    rect metal1 [expr {$x - 0.335}] 0.5 [expr {$x + 0.335}] [expr {$ypair - 0.5}]
}

# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
# Two segments each, A B B A with A the an load. Both loads take vdd at
# their first segment's top and are linked at the bottom, A in metal2 over
# B's metal1 link.

place xrl sky130_fd_pr__res_high_po_0p69 ppolyres $xload $yres w 0.69 l 4.45 nx 4 guard 0
set loads {}
for {set i 0} {$i < 4} {incr i} {lappend loads [expr {$xload + ($i - 1.5) * 1.17}]}
lassign $loads xa1 xb1 xb2 xa2
set lhigh [expr {$yres + 3.3}]
set llow  [expr {$yres - 3.3}]

foreach x [list $xa1 $xb1] {
    rect metal1 [expr {$x - 0.295}] $lhigh [expr {$x + 0.295}] $height
}
rect metal1 $xb1 [expr {$llow - 0.15}] $xb2 [expr {$llow + 0.15}]
foreach x [list $xa1 $xa2] {via1 $x $llow}
rect metal2 $xa1 [expr {$llow - 0.13}] $xa2 [expr {$llow + 0.13}]

# ap up to its load
via1 $xb2 8.3
rect metal2 [expr {$xb2 - 0.13}] $yap [expr {$xb2 + 0.13}] 8.3

# an to the top plate of the coupling capacitor
set ycap 9.25
via1 $xa2 8.75
rect metal2 [expr {$xa2 - 0.13}] 8.75 [expr {$xa2 + 0.13}] $ycap
via234 $xa2 $ycap
rect metal4 [expr {$xres + 0.6}] [expr {$ycap - 0.2}] $xa2 [expr {$ycap + 0.2}]
rect metal4 [expr {$xres + 0.6}] 7.8 [expr {$xres + 1.0}] [expr {$ycap + 0.2}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vdd     1 metal1 0 $top $width $height
pin vss     2 metal1 0 0 $width 1.0
pin inp     3 metal2 [expr {$width - 0.6}] 6.9 $width 7.5
pin inn     4 metal2 [expr {$width - 0.6}] [expr {$yinn - 0.3}] $width [expr {$yinn + 0.3}]
pin out     5 metal2 0 4.9 0.6 5.5
pin vbn_buf 6 metal2 [expr {$width - 0.6}] 2.0 $width 2.6

select top cell
writeall force
quit -noprompt
