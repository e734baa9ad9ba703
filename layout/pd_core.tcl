# ---------------------------------------------------------------------------
# pd_core.tcl : layout of the retiming flop and detector core
# ---------------------------------------------------------------------------
foreach leaf {cml_latch delay_rep q_buf sxor} {
    source $env(LAYOUT)/$leaf.tcl
}

# ---------------------------------------------------------------------------
# Leaf sizes and pin centres, in each leaf's own coordinates
# ---------------------------------------------------------------------------
array set size {
    cml_latch {26.8 35.57}
    delay_rep {44.4 30.9}
    q_buf     {14.6 26.0}
    sxor      {88.2 31.3}
}
array set leafpin {
    cml_latch,d_p   {1.3   25.88}   cml_latch,d_n   {25.5  25.88}
    cml_latch,q_n   {6.7   29.03}   cml_latch,q_p   {20.1  29.03}
    cml_latch,ck_p  {10.4  15.215}  cml_latch,ck_n  {16.4  15.215}
    cml_latch,nbias {13.4  8.0}
    delay_rep,in_p  {1.3   19.34}   delay_rep,in_n  {43.1  19.34}
    delay_rep,out_n {12.15 23.5}    delay_rep,out_p {32.25 23.5}
    delay_rep,nbias {22.2  3.05}    delay_rep,qbias {22.2  11.6}
    q_buf,in_p      {0.4   16.15}   q_buf,in_n      {14.2  16.15}
    q_buf,out_n     {3.95  19.8}    q_buf,out_p     {10.65 19.8}
    q_buf,qbias     {1.6   9.04}
    sxor,a_p        {5.975 19.7}    sxor,a_n        {14.525 19.7}
    sxor,b_n        {73.675 19.7}   sxor,b_p        {82.225 19.7}
    sxor,y_p        {37.6  26.21}   sxor,y_n        {50.6  26.21}
    sxor,nbias      {44.1  2.51}    sxor,qbias      {44.1  1.3}
}

# The tables are checked against the leaves as drawn, and a leaf that has
# moved stops the build before any GDS is written.
proc stale {message} {
    puts stderr "pd_core.tcl: $message"
    quit -noprompt
}
foreach cell [array names size] {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {abs($x2 - $x1 - [lindex $size($cell) 0]) > 0.001 || abs($y2 - $y1 - [lindex $size($cell) 1]) > 0.001} {
        stale "$cell is [expr {$x2 - $x1}] by [expr {$y2 - $y1}] um, not $size($cell)"
    }
}
foreach key [lsort [array names leafpin]] {
    lassign [split $key ,] cell name
    load $cell
    box -1um -1um -1um -1um
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    lassign $leafpin($key) x y
    if {abs(($x1 + $x2) / 2 - $x) > 0.001 || abs(($y1 + $y2) / 2 - $y) > 0.001} {
        stale "pin $name of $cell is not at $x $y"
    }
}
select clear
load pd_core

# ---------------------------------------------------------------------------
# Floorplan (um); x is measured from the axis of symmetry
# ---------------------------------------------------------------------------
set axis     191.2
set width    [expr {2 * $axis}]
set yLatch   6.0
set yDelay   [expr {$yLatch + 6.54}]
set yXor     [expr {$yLatch + 49.57}]
set yTop     [expr {$yXor + [lindex $size(sxor) 1]}]
set height   [expr {$yTop + 6.0}]

# M3 tracks
set yNbias   [expr {$yLatch + 4.5}]
set yCkN     [expr {$yLatch + 13.215}]
set yCkP     [expr {$yLatch + 17.215}]
set yData1   [expr {$yLatch + 23.2}]
set yData2   [expr {$yLatch + 24.4}]
set yRow1    [expr {$yLatch + 26.75}]
set yRow2    [expr {$yLatch + 27.45}]
set yRow3    [expr {$yLatch + 28.15}]
set yChanP   [expr {$yLatch + 41.3}]
set yChanN   [expr {$yLatch + 43.3}]
set yJog     3.0
set midExtra 14.9
set qExtra   4.0

# Instances: cell, left edge, bottom, mirrored
array set inst [list \
    xddel_buf   [list q_buf     -121.2 $yLatch 1] \
    xddel_latch [list cml_latch -103.0 $yLatch 1] \
    xdelay      [list delay_rep -74.2  $yDelay 0] \
    xmaster     [list cml_latch -27.8  $yLatch 0] \
    xslave      [list cml_latch 1.0    $yLatch 1] \
    xhalf       [list cml_latch 38.6   $yLatch 1] \
    xhalf_latch [list cml_latch 76.2   $yLatch 0] \
    xhalf_buf   [list q_buf     106.6  $yLatch 0] \
    xddel_xor   [list sxor      -179.4 $yXor   1] \
    xprop       [list sxor      -89.2  $yXor   0] \
    xref        [list sxor      1.0    $yXor   0] \
    xhalf_xor   [list sxor      91.2   $yXor   0]]

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc r {layer x1 y1 x2 y2} {
    global axis
    centred $axis $layer $x1 $y1 $x2 $y2
}

proc rpin {name layer x1 y1 x2 y2} {
    global axis
    pin $name $layer [expr {$axis + $x1}] $y1 [expr {$axis + $x2}] $y2
}

# rectangle and its mirror image
proc both {layer x1 y1 x2 y2} {
    global axis
    mirrored $axis $layer $x1 $y1 $x2 $y2
}

proc pinx {name pin} {
    global inst size leafpin
    lassign $inst($name) cell left bottom flip
    set x [lindex $leafpin($cell,$pin) 0]
    if {$flip} {
        return [expr {$left + [lindex $size($cell) 0] - $x}]
    }
    return [expr {$left + $x}]
}

proc piny {name pin} {
    global inst leafpin
    lassign $inst($name) cell left bottom flip
    return [expr {$bottom + [lindex $leafpin($cell,$pin) 1]}]
}

# M3 track, 0.4 um wide, ends 0.2 um past the last via
proc track {x1 x2 y} {
    r metal3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# M4 drop, 0.4 um wide
proc drop {x y1 y2} {
    r metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# Metal1 and Metal2 joined by a Via1 array set 0.1 um inside the metal
proc plate {x1 y1 x2 y2} {
    r metal1 $x1 $y1 $x2 $y2
    r metal2 $x1 $y1 $x2 $y2
    r via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc via {layer x y} {
    r $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Via2 onto a leaf pin under a 0.8 um M3 pad
proc pad {name pin} {
    set x [pinx $name $pin]
    set y [piny $name $pin]
    r metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via via2 $x $y
}

# Leaf pin to a track: pad, via stack and an M4 drop
proc tap {name pin y} {
    set x [pinx $name $pin]
    pad $name $pin
    via via3 $x [piny $name $pin]
    drop $x [piny $name $pin] $y
    via via3 $x $y
}

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------
foreach name [lsort [array names inst]] {
    lassign $inst($name) cell left bottom flip
    if {$flip} {
        place $name $cell [expr {$axis + $left + [lindex $size($cell) 0]}] $bottom h
    } else {
        place $name $cell [expr {$axis + $left}] $bottom
    }
}

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------
# vss: bottom band, side trunks beside the latch row, band under the XOR row
pin vss metal1 0 0 $width $yLatch
both metal1 124.6 0 144.6 [expr {$yXor - 5}]
plate -179.4 [expr {$yXor - 5}] 179.4 $yXor

# delay_rep sits higher, so that its inputs line up with the latch inputs
foreach x {-73.6 -63.0 -52.4 -41.8 -34.2} {
    r metal1 $x $yLatch [expr {$x + 3.8}] [expr {$yDelay + 1}]
}

# vcc: top band and trunks at the cell edges, band over the latch row
set yBand [expr {$yLatch + 35.57}]
r    metal1 -$axis $yTop $axis $height
plate -$axis $yTop $axis [expr {$height - 1}]
pin  vcc metal1 0 [expr {$height - 1}] $width $height
both metal1 181.4 [expr {$yBand - 4.8}] $axis $yTop
plate 181.4 [expr {$yBand - 4.8}] $axis [expr {$yBand + 5}]
plate -$axis [expr {$yBand - 4.8}] -181.4 [expr {$yBand + 5}]
both metal2 122.6 [expr {$yBand - 4.8}] 181.4 [expr {$yBand + 5}]
plate -122.6 $yBand 122.6 [expr {$yBand + 5}]

# q_buf rails sit lower than the latch rails
foreach x {106.6 111.7 116.8} {
    both metal1 $x [expr {$yLatch + 24}] [expr {$x + 4}] $yBand
}

# ---------------------------------------------------------------------------
# Clock spine and branches
# ---------------------------------------------------------------------------
# ck_p and ck_n rise as a pair about the axis. Both spines run up to the upper
# branch, so each crosses the other's branch once.
rpin ck_p metal4 1.1  0 1.9  1.0
rpin ck_n metal4 -1.9 0 -1.1 1.0
drop 1.5  0.2 $yCkP
drop -1.5 0.2 $yCkP
via via3 1.5  $yCkP
via via3 -1.5 $yCkN

set xClock [expr {max([pinx xhalf_latch ck_p], [pinx xhalf_latch ck_n])}]
track -$xClock $xClock $yCkP
track -$xClock $xClock $yCkN

# xmaster and xhalf take ck_n on their ck_p pin
foreach {name pin y} [list \
    xmaster ck_n $yCkP  xmaster ck_p $yCkN \
    xslave ck_p $yCkP   xslave ck_n $yCkN \
    xhalf ck_n $yCkP    xhalf ck_p $yCkN \
    xddel_latch ck_p $yCkP  xddel_latch ck_n $yCkN \
    xhalf_latch ck_p $yCkP  xhalf_latch ck_n $yCkN] {
    tap $name $pin $y
}

# ---------------------------------------------------------------------------
# Data to xmaster and xdelay
# ---------------------------------------------------------------------------
# Each data net lands on its track midway between its two loads, so both
# branches have the same length. The bottom jogs make data_p and data_n equal.
foreach {net track far near xPin} [list \
    data_p $yData1 {xdelay in_p} {xmaster d_p} -43.2 \
    data_n $yData2 {xdelay in_n} {xmaster d_n} -42.0] {
    set x1 [pinx {*}$far]
    set x2 [pinx {*}$near]
    set xMid [expr {($x1 + $x2) / 2}]
    rpin $net metal4 [expr {$xPin - 0.4}] 0 [expr {$xPin + 0.4}] 1.0
    drop $xPin 0.2 $yJog
    via via3 $xPin $yJog
    track $xPin $xMid $yJog
    via via3 $xMid $yJog
    drop $xMid $yJog $track
    via via3 $xMid $track
    track $x1 $x2 $track
    tap {*}$far $track
    tap {*}$near $track
}

# ---------------------------------------------------------------------------
# mid: xmaster to xslave
# ---------------------------------------------------------------------------
# mid_p leaves the row between the pads at the axis and runs under the
# xslave inputs, clear of the Q tracks. mid_n runs on to its length.
set yLow [expr {$yLatch + 23.8}]
tap xmaster q_n $yRow1
tap xslave  d_n $yRow1
track [expr {[pinx xmaster q_n] - $midExtra}] [pinx xslave d_n] $yRow1
net mid_n metal3 [expr {$axis - 12}] [expr {$yRow1 - 0.2}] [expr {$axis - 10}] [expr {$yRow1 + 0.2}]
tap xmaster q_p $yRow2
tap xslave  d_p $yLow
track [pinx xmaster q_p] 0.5 $yRow2
via via3 0.5 $yRow2
drop 0.5 $yRow2 $yLow
via via3 0.5 $yLow
track 0.5 [pinx xslave d_p] $yLow
net mid_p metal3 [expr {$axis + 8}] [expr {$yLow - 0.2}] [expr {$axis + 10}] [expr {$yLow + 0.2}]

# ---------------------------------------------------------------------------
# Q: xslave to both XORs, xhalf and the q ports
# ---------------------------------------------------------------------------
foreach {net track row} [list q_p $yChanP $yRow3 q_n $yChanN $yRow1] {
    set x [pinx xslave $net]
    tap xslave $net $track
    drop $x [piny xslave $net] $row
    via via3 $x $row
}
foreach {side track} [list p $yChanP n $yChanN] {
    tap xprop b_$side $track
    tap xref  a_$side $track
    track [pinx xprop b_$side] [expr {max([pinx xref a_$side], [pinx xslave q_$side])}] $track
}

# q ports beside the axis at the top edge, 6 um apart to keep their
# coupling low
rpin q_p metal4 2.6  [expr {$height - 1}] 3.4  $height
rpin q_n metal4 -3.4 [expr {$height - 1}] -2.6 $height
drop 3.0  $yChanP [expr {$height - 0.2}]
drop -3.0 $yChanN [expr {$height - 0.2}]
via via3 3.0  $yChanP
via via3 -3.0 $yChanN

# xhalf inputs from the latch row. q_p runs on past its pad, so that Q with
# the outside q_buf input loads as half and ddel do.
tap xhalf d_p $yRow3
tap xhalf d_n $yRow1
track [pinx xslave q_p] [expr {[pinx xhalf d_p] + $qExtra}] $yRow3
track [pinx xslave q_n] [pinx xhalf d_n] $yRow1

# ---------------------------------------------------------------------------
# ddel and half: mirror images
# ---------------------------------------------------------------------------
# The tracks are exact mirrors. The delay_rep outputs sit 1.01 um above the
# latch outputs, so their drops run on below the pins by that much.
foreach {ddel half track} [list p p $yChanP n n $yChanN] {
    tap xdelay      out_$ddel $track
    tap xprop       a_$ddel   $track
    tap xddel_xor   a_$ddel   $track
    tap xddel_latch d_$ddel   $track
    tap xddel_buf   in_$ddel  $track
    set x [pinx xdelay out_$ddel]
    drop $x [piny xdelay out_$ddel] [piny xhalf q_$half]

    tap xhalf       q_$half   $track
    tap xref        b_$half   $track
    tap xhalf_xor   a_$half   $track
    tap xhalf_latch d_$half   $track
    tap xhalf_buf   in_$half  $track
}
foreach {side track} [list p $yChanP n $yChanN] {
    set outer 0
    set inner $axis
    foreach {name pin} [list xdelay out xprop a xddel_xor a xddel_latch d xddel_buf in] {
        set x [expr {abs([pinx $name ${pin}_$side])}]
        set outer [expr {max($outer, $x)}]
        set inner [expr {min($inner, $x)}]
    }
    set inner [expr {min($inner, abs([pinx xhalf q_$side]))}]
    track -$outer -$inner $track
    track $inner $outer $track
}
net ddel_p metal3 [expr {$axis - 90}] [expr {$yChanP - 0.2}] [expr {$axis - 88}] [expr {$yChanP + 0.2}]
net ddel_n metal3 [expr {$axis - 90}] [expr {$yChanN - 0.2}] [expr {$axis - 88}] [expr {$yChanN + 0.2}]
net half_p metal3 [expr {$axis + 88}] [expr {$yChanP - 0.2}] [expr {$axis + 90}] [expr {$yChanP + 0.2}]
net half_n metal3 [expr {$axis + 88}] [expr {$yChanN - 0.2}] [expr {$axis + 90}] [expr {$yChanN + 0.2}]

# Dummy latch outputs, labelled for the benches
foreach {name label} {xhalf_latch duml1 xddel_latch duml2} {
    foreach side {p n} {
        set x [expr {$axis + [pinx $name q_$side]}]
        set y [piny $name q_$side]
        rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        net ${label}_$side metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# ---------------------------------------------------------------------------
# Dummy XOR B inputs to vcc
# ---------------------------------------------------------------------------
# Each jogs 2 um away from its MIM column before rising to the top band.
foreach name {xddel_xor xhalf_xor} {
    foreach pin {b_p b_n} {
        set x [pinx $name $pin]
        set y [piny $name $pin]
        set xRise [expr {$x > 0 ? $x - 2 : $x + 2}]
        pad $name $pin
        track $x $xRise $y
        via via3 $xRise $y
        drop $xRise $y [expr {$yTop + 2.5}]
        via via3 $xRise [expr {$yTop + 2.5}]
        via via2 $xRise [expr {$yTop + 2.5}]
        r metal3 [expr {$xRise - 0.4}] [expr {$yTop + 2.1}] [expr {$xRise + 0.4}] [expr {$yTop + 2.9}]
    }
}

# ---------------------------------------------------------------------------
# prop and ref outputs to the top edge
# ---------------------------------------------------------------------------
foreach {name net} {xprop prop xref ref} {
    foreach side {p n} {
        set x [pinx $name y_$side]
        set y [piny $name y_$side]
        pad $name y_$side
        via via3 $x $y
        drop $x $y [expr {$height - 0.2}]
        rpin ${net}_$side metal4 [expr {$x - 0.4}] [expr {$height - 1}] [expr {$x + 0.4}] $height
    }
}

# ---------------------------------------------------------------------------
# Bias buses
# ---------------------------------------------------------------------------
# The latch row keeps its bias lines more than 8 um from the clock branches,
# the coupling range of the extraction, so the branches load alike. Both
# nets rise at the ends of the latch row to buses along the foot of the XOR
# row. nbias leaves at the left edge and qbias at the right edge.
set yXorQ [piny xprop qbias]
set yXorN [piny xprop nbias]
track [pinx xddel_xor nbias] [pinx xhalf_xor nbias] $yXorN
track [pinx xddel_xor qbias] [pinx xhalf_xor qbias] $yXorQ
foreach name {xddel_xor xprop xref xhalf_xor} {
    pad $name nbias
    pad $name qbias
}

r metal3 -$axis [expr {$yNbias - 0.2}] 123.5 [expr {$yNbias + 0.2}]
pin nbias metal3 0 [expr {$yNbias - 0.4}] 1.0 [expr {$yNbias + 0.4}]
foreach name {xddel_latch xmaster xslave xhalf xhalf_latch xdelay} {
    tap $name nbias $yNbias
}

set yBuf [piny xddel_buf qbias]
pad xddel_buf qbias
pad xhalf_buf qbias
track [pinx xddel_buf qbias] -124.1 $yBuf
r metal3 [pinx xhalf_buf qbias] [expr {$yBuf - 0.2}] $axis [expr {$yBuf + 0.2}]
pin qbias metal3 [expr {$width - 1.0}] [expr {$yBuf - 0.4}] $width [expr {$yBuf + 0.4}]

foreach {x y1 y2} [list 123.3 $yNbias $yXorN 124.1 $yBuf $yXorQ] {
    foreach side {-1 1} {
        drop [expr {$side * $x}] $y1 $y2
        via via3 [expr {$side * $x}] $y1
        via via3 [expr {$side * $x}] $y2
    }
}

# delay_rep reaches the XOR row qbias bus clear of the ddel tracks
set xRise -38.0
set yRise [expr {$yLatch + 21.0}]
set x [pinx xdelay qbias]
tap xdelay qbias $yRise
track $x $xRise $yRise
via via3 $xRise $yRise
drop $xRise $yRise $yXorQ
via via3 $xRise $yXorQ
