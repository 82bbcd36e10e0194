# ==============================================================================
# ducq4_quad.tcl        divider group placed and wired
# ==============================================================================

snap internal

proc u {value} {return [expr {round($value * 200)}]}
proc um {value} {return [expr {$value / 200.0}]}

proc rect {layer x0 y0 x1 y1} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# ------------------------------------------------------------------------------
# Leaf outlines and pins, in each leaf's own um
# ------------------------------------------------------------------------------

proc outline {cell} {
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    return [list [um $x1] [um $y1]]
}

proc pin {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    lassign [box values] x0 y0 x1 y1
    if {$x0 == 0 && $y0 == 0 && $x1 == 0 && $y1 == 0} {
        error "$cell has no label $name"
    }
    return [list [um [expr {($x0 + $x1) / 2.0}]] [um [expr {($y0 + $y1) / 2.0}]]]
}

set leaves {ducq4_div2 ducq4_phbuf ducq4_fbbuf}
foreach cell $leaves {set size($cell) [outline $cell]}
foreach name {ip in qp qn lp ln vbn_div} {set at(div2,$name) [pin ducq4_div2 $name]}
foreach cell {ducq4_phbuf ducq4_fbbuf} {
    foreach name {inp inn vbn_buf out} {set at($cell,$name) [pin $cell $name]}
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# West column, north to south: phase_i, phase_ib, feed. The east column is its
# mirror image, so I and Q latch outputs see the same buffers and wires.
set gap      2.0
set outer    8.0
set channel  6.0
set south    8.0
set north    4.0

lassign $size(ducq4_div2)  div2_w div2_h
lassign $size(ducq4_phbuf) phbuf_w phbuf_h
lassign $size(ducq4_fbbuf) fbbuf_w fbbuf_h

set column_w  [expr {max($phbuf_w, $fbbuf_w)}]
set column_h  [expr {2 * $phbuf_h + $fbbuf_h + 2 * $gap}]
set west_edge [expr {$outer + $column_w}]
set div2_x    [expr {$west_edge + $channel}]
set east_edge [expr {$div2_x + $div2_w + $channel}]
set width     [expr {$east_edge + $column_w + $outer}]
set height    [expr {$south + $column_h + $north}]

# lower y of each column slot
set slot(0) $south
set slot(1) [expr {$south + $fbbuf_h + $gap}]
set slot(2) [expr {$slot(1) + $phbuf_h + $gap}]

# The divider's in pin stays level with phase_i's inn pin, so each latch
# output keeps its line length however tall the divider grows. The divider
# then reaches below the column, and south keeps it clear of the vbn_buf bus.
set div2_y [expr {$slot(2) + [lindex $at(ducq4_phbuf,inn) 1] - [lindex $at(div2,in) 1]}]

# leaf cell, role and slot, counted from the south
set column {
    ducq4_phbuf  i   2
    ducq4_phbuf  ib  1
    ducq4_fbbuf  fb  0
}

# A run over an earlier group starts from an empty cell.
load ducq4_quad
select top cell
select area
delete

proc place {cell name x y {flip 0}} {
    box [u $x] [u $y] [u $x] [u $y]
    if {$flip} {getcell $cell h} else {getcell $cell}
    identify $name
    select clear
}

place ducq4_div2 xdiv2 $div2_x $div2_y

set names(west,i)  xphase_i
set names(west,ib) xphase_ib
set names(west,fb) xfeed
set names(east,i)  xphase_q
set names(east,ib) xphase_qb
set names(east,fb) xdummy

foreach {cell role position} $column {
    lassign $size($cell) w h
    set y $slot($position)
    set leaf_x(west,$role) [expr {$west_edge - $w}]
    set leaf_x(east,$role) $east_edge
    place $cell $names(west,$role) $leaf_x(west,$role) $y
    place $cell $names(east,$role) $leaf_x(east,$role) $y 1
    set leaf_y($role) $y
}

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

# pin of a placed leaf, in the group's um
proc leaf_pin {cell name x y flip} {
    global at size
    lassign $at($cell,$name) px py
    lassign $size($cell) w h
    if {$flip} {set px [expr {$w - $px}]}
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

proc via12 {x y} {
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via1   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2   [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via13 {x y} {
    via12 [expr {$x - 0.5}] $y
    rect metal2 [expr {$x - 0.8}] [expr {$y - 0.3}] [expr {$x + 0.8}] [expr {$y + 0.3}]
    via23 [expr {$x + 0.5}] $y
}

# met2 stub from a pin to a met3 line at x
proc stub {pin x} {
    lassign $pin px py
    rect metal2 $px [expr {$py - 0.3}] $x [expr {$py + 0.3}]
    via23 $x $py
}

proc label_at {name layer x0 y0 x1 y1 {index 0}} {
    box [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    label $name FreeSans 60 0 0 0 c $layer
    if {$index > 0} {port make $index}
}

# ------------------------------------------------------------------------------
# Latch outputs to the buffers
# ------------------------------------------------------------------------------

# Each side has three met3 lines in its channel, the latch's two outputs with
# vbn_buf between them. The bias line then couples equally to both outputs,
# which it did not beside one of them. The buffers of one side take the lines
# in the order of their own inputs, so phase_ib crosses its pair here.
set side(west) [list $west_edge  1 0 ip in]
set side(east) [list $east_edge -1 1 qp qn]
set inputs(i)  {inp inn}
set inputs(ib) {inn inp}
set inputs(fb) {inp inn}

foreach s {west east} {
    lassign $side($s) edge sense flip positive negative
    set line($positive) [expr {$edge + $sense * 0.8}]
    set line(vbn_buf) [expr {$edge + $sense * 2.0}]
    set line($negative) [expr {$edge + $sense * 3.2}]
    foreach net [list vbn_buf $positive $negative] {set reach($net) {}}

    foreach {cell role position} $column {
        set x $leaf_x($s,$role)
        set y $leaf_y($role)
        lassign $inputs($role) to_positive to_negative
        foreach {name net} [list $to_positive $positive $to_negative $negative vbn_buf vbn_buf] {
            set p [leaf_pin $cell $name $x $y $flip]
            stub $p $line($net)
            lappend reach($net) [lindex $p 1]
        }
    }

    foreach {name net} [list ip $positive in $negative] {
        if {$s eq "east"} {set name [expr {$name eq "ip" ? "qp" : "qn"}]}
        lassign $at(div2,$name) px py
        set p [list [expr {$div2_x + $px}] [expr {$div2_y + $py}]]
        stub $p $line($net)
        lappend reach($net) [lindex $p 1]
    }

    foreach net [list $positive $negative] {
        set low  [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
        rect metal3 [expr {$line($net) - 0.3}] $low [expr {$line($net) + 0.3}] $high
        label_at $net metal3 [expr {$line($net) - 0.3}] $low [expr {$line($net) + 0.3}] [expr {$low + 0.6}]
    }

    # vbn_buf line runs down to the bus under the divider
    set high [expr {[tcl::mathfunc::max {*}$reach(vbn_buf)] + 0.3}]
    rect metal3 [expr {$line(vbn_buf) - 0.3}] 3.2 [expr {$line(vbn_buf) + 0.3}] $high
    set bias_x($s) $line(vbn_buf)
}

# ------------------------------------------------------------------------------
# Bias, clock and outputs to the group's edges
# ------------------------------------------------------------------------------

rect metal3 [expr {$bias_x(west) - 0.3}] 3.2 [expr {$bias_x(east) + 0.3}] 3.8
label_at vbn_buf metal3 [expr {$div2_x + $div2_w / 2 - 0.3}] 3.2 [expr {$div2_x + $div2_w / 2 + 0.3}] 3.8 6

# clock shields
# The divider's clock coupling caps lie near its west and east edges, where
# they couple to the nearer output line of each channel only (in and qn).
# A vss strip in met3 between that line and the divider, tied to the
# divider's own vss rail above the vbn_buf bus, screens them. It keeps the
# 1.34 um that the cap plates need from unrelated met3.
set shield_y [expr {$div2_y + 0.6}]
foreach x [list [expr {$div2_x - 1.6}] [expr {$div2_x + $div2_w + 1.6}]] \
        rail [list [expr {$div2_x + 0.5}] [expr {$div2_x + $div2_w - 0.5}]] {
    rect metal1 [expr {min($x, $rail) - 0.3}] [expr {$shield_y - 0.4}] \
        [expr {max($x, $rail) + 0.3}] [expr {$shield_y + 0.4}]
    via12 $x $shield_y
    via23 $x $shield_y
    rect metal3 [expr {$x - 0.2}] [expr {$shield_y - 0.3}] [expr {$x + 0.2}] [expr {$div2_y + 13.0}]
}

# lp, ln and vbn_div drop from the divider's south edge to the group's
foreach {name index} {lp 3 ln 4 vbn_div 5} {
    lassign $at(div2,$name) px py
    set x [expr {$div2_x + $px}]
    rect metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] [expr {$div2_y + 0.6}]
    label_at $name metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.6 $index
}

set outputs(west,i)  {clk_i 7}
set outputs(west,ib) {clk_ib 9}
set outputs(west,fb) {fbclk 11}
set outputs(east,i)  {clk_q 8}
set outputs(east,ib) {clk_qb 10}
set outputs(east,fb) {dummyclk 12}

foreach s {west east} {
    lassign $side($s) edge sense flip
    foreach {cell role position} $column {
        set x $leaf_x($s,$role)
        lassign [leaf_pin $cell out $x $leaf_y($role) $flip] px py
        set boundary [expr {$flip ? $width : 0}]
        set inner [expr {$flip ? $boundary - 0.6 : 0.6}]
        rect metal2 $boundary [expr {$py - 0.3}] $px [expr {$py + 0.3}]
        lassign $outputs($s,$role) name index
        label_at $name metal2 $boundary [expr {$py - 0.3}] $inner [expr {$py + 0.3}] $index
    }
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# met3 straps in the outer channels and rails along the group's north and
# south edges. Leaf rails reach the straps in met1, under the other strap.
set vss_rail [list 0.4 2.4]
set vdd_rail [list [expr {$height - 2.4}] [expr {$height - 0.4}]]
set strap(west,vss) 2.0
set strap(west,vdd) 5.5
set strap(east,vss) [expr {$width - 2.0}]
set strap(east,vdd) [expr {$width - 5.5}]

rect metal3 1.0 {*}[lindex $vss_rail 0] [expr {$width - 1.0}] [lindex $vss_rail 1]
rect metal3 4.5 {*}[lindex $vdd_rail 0] [expr {$width - 4.5}] [lindex $vdd_rail 1]
label_at vdd metal3 4.5 {*}[lindex $vdd_rail 0] 5.5 [lindex $vdd_rail 1] 1
label_at vss metal3 1.0 {*}[lindex $vss_rail 0] 2.0 [lindex $vss_rail 1] 2

foreach s {west east} {
    lassign $side($s) edge sense flip
    set lowest_vdd $height
    set highest_vss 0
    foreach {cell role position} $column {
        lassign $size($cell) w h
        set y $leaf_y($role)
        set near [expr {$flip ? $edge + $w : $edge - $w}]
        set vss_y [expr {$y + 0.5}]
        set vdd_y [expr {$y + $h - 0.5}]
        foreach net {vss vdd} {
            set far [expr {$strap($s,$net) - $sense * 1.0}]
            set rail_y [set ${net}_y]
            rect metal1 $far [expr {$rail_y - 0.4}] $near [expr {$rail_y + 0.4}]
        }
        via13 $strap($s,vss) $vss_y
        via13 $strap($s,vdd) $vdd_y
        set lowest_vdd [expr {min($lowest_vdd, $vdd_y)}]
        set highest_vss [expr {max($highest_vss, $vss_y)}]
    }
    rect metal3 [expr {$strap($s,vss) - 1.0}] [lindex $vss_rail 0] \
        [expr {$strap($s,vss) + 1.0}] [expr {$highest_vss + 0.6}]
    rect metal3 [expr {$strap($s,vdd) - 1.0}] [expr {$lowest_vdd - 0.6}] \
        [expr {$strap($s,vdd) + 1.0}] [lindex $vdd_rail 1]
}

# divider rails drop to the group's rails at both ends
foreach dx [list 1.0 [expr {$div2_w - 1.0}]] {
    set x [expr {$div2_x + $dx}]
    rect metal1 [expr {$x - 0.4}] 0.8 [expr {$x + 0.4}] [expr {$div2_y + 0.8}]
    via13 $x 1.4
    rect metal1 [expr {$x - 0.4}] [expr {$div2_y + $div2_h - 0.8}] [expr {$x + 0.4}] [expr {$height - 0.8}]
    via13 $x [expr {$height - 1.4}]
}

select top cell
save ducq4_quad
quit -noprompt
