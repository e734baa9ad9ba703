# ---------------------------------------------------------------------------
# sxor.tcl : symmetrical Gilbert-cell XOR, A and B halves mirrored
# ---------------------------------------------------------------------------
load sxor

# The A half is drawn left of the centre line x0 and the B half is its
# mirror image. The loads, rails and bias lines straddle the centre line,
# and only the crossing of the follower outputs under it is drawn once.

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------
set x0       44.1
set height   31.3
set width    [expr {2 * $x0}]

# columns: followers (p outside, n inside), quads, lower pairs
set colOut   4.475
set colIn    13.025
set c1       20.65
set c2       27.35
set c3       34.05
set c4       40.75
set low1     24.0
set low2     37.4
set middle   [expr {($c2 + $c3) / 2}]

# slot beside the quads: a_p riser, al_p and al_n drops
set riser    17.8
set dropP    18.8
set dropN    19.6

# rows, as npn13G2 origins except for the tail nmos, resistors and MIMs
set yTail    3.0
set yLow     13.2
set yQuad    20.31
set ySink    10.2
set yFollow  17.31
set ySinkR   2.3
set yCap     21.6
set yLoadLow  24.6
set yLoadHigh 27.5

# npn13G2 pins relative to the origin: base strip bottom, collector strip
# bottom, emitter Metal2 bottom and top
set base     -1.26
set coll     1.01
set emitLo   -0.785
set emitHi   0.77

# follower output tracks under the lower pairs, 0.3 wide
set t1       11.0
set t2       10.1
set t3       9.2
set t4       8.3

# output buses, 1.1 wide for the 1.1 mA of one core
set busLow   [expr {$yQuad + $coll + 0.8}]
set busHigh  [expr {$yQuad + $coll + 2.89}]

proc mx {x} {
    global x0
    return [format %.3f [expr {2 * $x0 - $x}]]
}

# rectangle and its mirror image
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mx $x2] $y1 [mx $x1] $y2
}

# device and its mirror image
proc pair {nameA nameB cell x y} {
    device $nameA $cell $x $y
    device $nameB $cell [mx $x] $y h
}

proc pinpair {nameA nameB layer x1 y1 x2 y2} {
    pin $nameA $layer $x1 $y1 $x2 $y2
    pin $nameB $layer [mx $x2] $y1 [mx $x1] $y2
}

proc netpair {nameA nameB layer x1 y1 x2 y2} {
    net $nameA $layer $x1 $y1 $x2 $y2
    net $nameB $layer [mx $x2] $y1 [mx $x1] $y2
}

# ---------------------------------------------------------------------------
# Rails and substrate ties
# ---------------------------------------------------------------------------
pin vss metal1 0 0 $width 2
pin vcc metal1 0 [expr {$height - 2}] $width $height
foreach {nameA nameB x} [list TP1 TP2 $colOut TN1 TN2 $colIn TL1 TL2 $low1 TL3 TL4 $low2] {
    pair $nameA $nameB ptap1_w4 [expr {$x - 2}] 0.3
}

# ---------------------------------------------------------------------------
# Loads, R1 (y_p) under R2 (y_n) on the centre line
# ---------------------------------------------------------------------------
device R1 rppd_w4_l1p68 [expr {$x0 - 2}] $yLoadLow
device R2 rppd_w4_l1p68 [expr {$x0 - 2}] $yLoadHigh
set topLow [expr {$yLoadLow + 1.81}]
set bottomHigh [expr {$yLoadHigh - 0.43}]

# vcc down both sides of R2 to the top contact of R1
both metal1 [expr {$x0 - 3.4}] [expr {$yLoadLow + 1.0}] [expr {$x0 - 2.3}] [expr {$height - 2}]
both metal1 [expr {$x0 - 3.4}] [expr {$yLoadLow + 1.0}] [expr {$x0 - 2.0}] [expr {$topLow + 0.3}]
both metal1 [expr {$x0 - 3.4}] $topLow $x0 [expr {$topLow + 0.3}]

# y_p from the bottom contact of R1 down to its bus
both metal1 [expr {$x0 - 1.1}] [expr {$busLow + 1.1}] $x0 [expr {$yLoadLow - 0.13}]

# y_n from the bottom contact of R2 out and down to the two half buses
both via1   [expr {$x0 - 1.8}] $bottomHigh $x0 [expr {$bottomHigh + 0.3}]
both metal2 [expr {$x0 - 4.8}] [expr {$bottomHigh - 0.17}] $x0 [expr {$bottomHigh + 0.93}]
both metal2 [expr {$x0 - 4.8}] $busHigh [expr {$x0 - 3.7}] [expr {$bottomHigh + 0.93}]

# ---------------------------------------------------------------------------
# Output buses: y_p on metal1 over the quads, y_n on metal2 above it
# ---------------------------------------------------------------------------
set collector [expr {$yQuad + $coll}]
both metal1 [expr {$c1 - 0.55}] $busLow $x0 [expr {$busLow + 1.1}]
both metal2 [expr {$c2 - 0.55}] $busHigh [expr {$x0 - 3.7}] [expr {$busHigh + 1.1}]
foreach c [list $c1 $c3] {
    both metal1 [expr {$c - 0.55}] $collector [expr {$c + 0.55}] $busLow
}
foreach c [list $c2 $c4] {
    both metal2 [expr {$c - 0.55}] $collector [expr {$c + 0.55}] $busHigh
    both via1   [expr {$c - 0.8}] $collector [expr {$c + 0.8}] [expr {$collector + 0.24}]
}

# output pins, mirror images on short tabs
set pinY [expr {$busHigh + 1.6}]
rect metal1 [expr {$x0 - 6.7}] [expr {$busLow + 1.1}] [expr {$x0 - 6.3}] [expr {$pinY + 0.6}]
rect via1   [expr {$x0 - 6.65}] [expr {$pinY + 0.25}] [expr {$x0 - 6.35}] [expr {$pinY + 0.55}]
pin y_p metal2 [expr {$x0 - 6.9}] $pinY [expr {$x0 - 6.1}] [expr {$pinY + 0.8}]
rect metal2 [expr {$x0 + 6.3}] [expr {$busHigh + 1.1}] [expr {$x0 + 6.7}] $pinY
pin y_n metal2 [expr {$x0 + 6.1}] $pinY [expr {$x0 + 6.9}] [expr {$pinY + 0.8}]

# ---------------------------------------------------------------------------
# Gilbert cores: quads QUA4 QUA3 QUA1 QUA2 over the lower pair QLA2 QLA1
# ---------------------------------------------------------------------------
pair QUA4 QUB4 npn13G2_nx1 $c1 $yQuad
pair QUA3 QUB3 npn13G2_nx1 $c2 $yQuad
pair QUA1 QUB1 npn13G2_nx1 $c3 $yQuad
pair QUA2 QUB2 npn13G2_nx1 $c4 $yQuad
pair QLA2 QLB2 npn13G2_nx1 $low1 $yLow
pair QLA1 QLB1 npn13G2_nx1 $low2 $yLow

# emitter nodes uA2 and uA1, quad emitters down to the lower collectors
set lowCollector [expr {$yLow + $coll}]
set linkY [expr {$lowCollector + 0.14}]
foreach {ca cb low} [list $c1 $c2 $low1 $c3 $c4 $low2] {
    both metal1 [expr {$low - 0.925}] $lowCollector [expr {$low + 0.925}] [expr {$lowCollector + 0.69}]
    both via1   [expr {$low - 0.8}] [expr {$lowCollector + 0.19}] [expr {$low + 0.8}] [expr {$lowCollector + 0.64}]
    both metal2 [expr {$ca - 0.55}] $linkY [expr {$cb + 0.55}] [expr {$linkY + 1.1}]
    foreach c [list $ca $cb] {
        both metal2 [expr {$c - 0.55}] [expr {$linkY + 1.1}] [expr {$c + 0.55}] [expr {$yQuad + $emitLo + 0.1}]
    }
}
netpair uA2 uB2 metal2 [expr {$c1 + 0.6}] $linkY [expr {$c1 + 1.0}] [expr {$linkY + 1.1}]
netpair uA1 uB1 metal2 [expr {$c3 + 0.6}] $linkY [expr {$c3 + 1.0}] [expr {$linkY + 1.1}]

# a_p bridges the bases of QUA3 and QUA1, a_n reaches QUA4 and QUA2 from below
set quadBase [expr {$yQuad + $base}]
set trackAP [expr {$yFollow + $base - 0.06}]
set trackAN [expr {$quadBase - 1.45}]
both metal1 [expr {$c2 + 0.9}] [expr {$quadBase - 0.03}] [expr {$c3 - 0.9}] [expr {$quadBase + 0.27}]
both metal2 [expr {$middle - 0.2}] $trackAP [expr {$middle + 0.2}] [expr {$quadBase + 0.27}]
both via1   [expr {$middle - 0.15}] [expr {$quadBase - 0.03}] [expr {$middle + 0.15}] [expr {$quadBase + 0.27}]
both via1   [expr {$middle - 0.15}] [expr {$trackAP + 0.02}] [expr {$middle + 0.15}] [expr {$trackAP + 0.32}]
both metal1 $riser $trackAP [expr {$middle + 0.2}] [expr {$trackAP + 0.33}]
both metal1 [expr {$colIn + 1.3}] $trackAN [expr {$c4 + 0.95}] [expr {$trackAN + 0.4}]
foreach c [list $c1 $c4] {
    both metal1 [expr {$c + 0.6}] $trackAN [expr {$c + 0.95}] [expr {$quadBase + 0.05}]
}

# ---------------------------------------------------------------------------
# Tails: one nmos under each lower pair, both on tailA
# ---------------------------------------------------------------------------
foreach {nameA nameB low} [list MA1 MB1 $low1 MA2 MB2 $low2] {
    set x [expr {$low - 0.83}]
    pair $nameA $nameB nmos_w10_l0p3_ng2 $x $yTail

    # sources to vss, drain strapped on metal2
    both metal1 [expr {$x - 0.02}] 2 [expr {$x + 0.28}] [expr {$yTail + 5}]
    both metal1 [expr {$x + 1.38}] 2 [expr {$x + 1.68}] [expr {$yTail + 5}]
    both metal1 [expr {$x + 0.68}] $yTail [expr {$x + 0.98}] [expr {$yTail + 5}]
    both metal2 [expr {$x + 0.53}] $yTail [expr {$x + 1.13}] [expr {$yTail + 4.9}]
    both via1   [expr {$x + 0.68}] [expr {$yTail + 0.05}] [expr {$x + 0.98}] [expr {$yTail + 4.95}]

    # gates joined below the active and contacted to nbias
    both poly   [expr {$x + 0.34}] [expr {$yTail - 0.7}] [expr {$x + 1.32}] [expr {$yTail - 0.18}]
    both pc     [expr {$x + 0.68}] [expr {$yTail - 0.64}] [expr {$x + 0.98}] [expr {$yTail - 0.34}]
    both metal1 [expr {$x + 0.63}] [expr {$yTail - 0.69}] [expr {$x + 1.03}] [expr {$yTail - 0.29}]
    both via1   [expr {$x + 0.68}] [expr {$yTail - 0.64}] [expr {$x + 0.98}] [expr {$yTail - 0.34}]

    # lower pair emitter down to the drain strap
    both metal2 [expr {$low - 0.55}] [expr {$yTail + 4.4}] [expr {$low + 0.55}] [expr {$yLow + $emitLo + 0.2}]
}
both metal2 [expr {$low1 - 0.55}] [expr {$yTail + 4.4}] [expr {$low2 + 0.55}] [expr {$yTail + 4.9}]
netpair tailA tailB metal2 [expr {$low1 + 1.0}] [expr {$yTail + 4.4}] [expr {$low1 + 2.0}] [expr {$yTail + 4.9}]

# nbias line under the tails
both metal2 [expr {$low1 - 0.2}] [expr {$yTail - 0.74}] $x0 [expr {$yTail - 0.24}]
pin nbias metal2 [expr {$x0 - 0.4}] [expr {$yTail - 0.89}] [expr {$x0 + 0.4}] [expr {$yTail - 0.09}]

# ---------------------------------------------------------------------------
# Followers: QF over QS over RS, peaking capacitor above QF
# ---------------------------------------------------------------------------
set sinkBase [expr {$ySink + $base}]
set sinkCollector [expr {$ySink + 1.02}]
set followBase [expr {$yFollow + $base}]
set followCollector [expr {$yFollow + $coll}]
set sinkTop [expr {$ySinkR + 3.73}]
foreach {side col} [list p $colOut n $colIn] {
    pair QFa_$side QFb_$side npn13G2_nx1 $col $yFollow
    pair QSa_$side QSb_$side npn13G2_nx2 [expr {$col - 0.925}] $ySink
    pair RSa_$side RSb_$side rppd_w4_l3p6 [expr {$col - 2}] $ySinkR
    pair CPa_$side CPb_$side cmim_w1p5_l1p5 [expr {$col - 0.75}] $yCap

    # collector of QF up to vcc
    both metal1 [expr {$col - 1.9}] $followCollector [expr {$col + 0.925}] [expr {$followCollector + 0.58}]
    both metal1 [expr {$col - 1.9}] $followCollector [expr {$col - 0.9}] [expr {$height - 2}]

    # emitter of QF down to the collector of QS
    both metal2 [expr {$col - 0.5}] [expr {$sinkCollector + 0.07}] [expr {$col + 0.5}] [expr {$yFollow + $emitLo + 0.08}]
    both via1   [expr {$col - 0.5}] [expr {$sinkCollector + 0.07}] [expr {$col + 0.5}] [expr {$sinkCollector + 0.37}]

    # emitter of QS down to RS
    both metal2 [expr {$col - 0.6}] $sinkTop [expr {$col + 0.6}] [expr {$ySink + $emitLo + 0.08}]
    both via1   [expr {$col - 0.6}] $sinkTop [expr {$col + 0.6}] [expr {$sinkTop + 0.3}]

    # base of QS out to the qbias riser
    both metal1 [expr {$col + 1.8}] [expr {$sinkBase - 0.03}] [expr {$col + 2.9}] [expr {$sinkBase + 0.27}]
    both via1   [expr {$col + 2.5}] [expr {$sinkBase - 0.03}] [expr {$col + 2.8}] [expr {$sinkBase + 0.27}]
    both metal2 [expr {$col + 2.45}] 1.1 [expr {$col + 2.85}] [expr {$sinkBase + 0.27}]

    # base of QF out to the input riser
    both metal1 [expr {$col + 0.9}] [expr {$followBase - 0.06}] [expr {$col + 1.7}] [expr {$followBase + 0.27}]
    both via1   [expr {$col + 1.35}] [expr {$followBase - 0.03}] [expr {$col + 1.65}] [expr {$followBase + 0.27}]
    both metal2 [expr {$col + 1.3}] [expr {$followBase - 0.03}] [expr {$col + 1.7}] [expr {$yCap + 2.83}]

    # bottom plate of the capacitor down to the QF emitter
    set plate [expr {$yCap - 0.55}]
    both metal2 [expr {$col - 0.2}] [expr {$yFollow + $emitHi - 0.1}] [expr {$col + 0.2}] [expr {$plate + 0.45}]
    foreach via {via2 via3 via4} {
        both $via [expr {$col - 0.25}] $plate [expr {$col + 0.25}] [expr {$plate + 0.45}]
    }

    # TopMetal1 of the top plate out to its own Metal5 island and down
    set island [expr {$yCap + 2.32}]
    both metal6 [expr {$col - 0.82}] [expr {$yCap - 0.07}] [expr {$col + 0.82}] [expr {$yCap + 3.36}]
    both via5   [expr {$col - 0.31}] $island [expr {$col + 0.31}] [expr {$island + 0.62}]
    foreach via {via4 via3 via2} {
        both $via [expr {$col - 0.25}] [expr {$island + 0.06}] [expr {$col + 0.25}] [expr {$island + 0.56}]
    }
    both metal2 [expr {$col - 0.25}] [expr {$island + 0.11}] [expr {$col + 1.7}] [expr {$island + 0.51}]
}
set pinA [expr {$followCollector + 0.98}]
pinpair a_p b_p metal2 [expr {$colOut + 1.1}] $pinA [expr {$colOut + 1.9}] [expr {$pinA + 0.8}]
pinpair a_n b_n metal2 [expr {$colIn + 1.1}] $pinA [expr {$colIn + 1.9}] [expr {$pinA + 0.8}]

# qbias line along the bottom
both metal2 [expr {$colOut + 2.45}] 1.1 $x0 1.5
pin qbias metal2 [expr {$x0 - 0.4}] 0.9 [expr {$x0 + 0.4}] 1.7

# a_n up to its track beside QFa_n, a_p under the n column and up
both metal1 [expr {$colIn + 1.3}] [expr {$followBase - 0.06}] [expr {$colIn + 1.7}] [expr {$trackAN + 0.4}]
set crossAP 14.0
both metal1 [expr {$colOut + 1.3}] $crossAP [expr {$colOut + 1.7}] [expr {$followBase + 0.27}]
both metal1 [expr {$colOut + 1.3}] $crossAP [expr {$riser + 0.4}] [expr {$crossAP + 0.4}]
both metal2 $riser $crossAP [expr {$riser + 0.4}] [expr {$trackAP + 0.33}]
both via1   [expr {$riser + 0.05}] [expr {$crossAP + 0.05}] [expr {$riser + 0.35}] [expr {$crossAP + 0.35}]
both via1   [expr {$riser + 0.05}] [expr {$trackAP + 0.02}] [expr {$riser + 0.35}] [expr {$trackAP + 0.32}]

# ---------------------------------------------------------------------------
# Follower outputs to the lower pairs of the other core
# ---------------------------------------------------------------------------
# al leaves between QS and QF, drops beside the core and runs under it
set outN 12.9
set outP 12.0
both metal1 [expr {$colIn - 0.15}] $outN [expr {$dropN + 0.3}] [expr {$outN + 0.3}]
both via1   [expr {$colIn - 0.15}] $outN [expr {$colIn + 0.15}] [expr {$outN + 0.3}]
both metal1 $dropN $t1 [expr {$dropN + 0.3}] [expr {$outN + 0.3}]
both metal1 [expr {$colOut - 0.15}] $outP [expr {$dropP + 0.3}] [expr {$outP + 0.3}]
both via1   [expr {$colOut - 0.15}] $outP [expr {$colOut + 0.15}] [expr {$outP + 0.3}]
both metal1 $dropP $t3 [expr {$dropP + 0.3}] [expr {$outP + 0.3}]
netpair al_n bl_n metal1 [expr {$colIn + 1.0}] $outN [expr {$colIn + 2.0}] [expr {$outN + 0.3}]
netpair al_p bl_p metal1 [expr {$colIn + 1.0}] $outP [expr {$colIn + 2.0}] [expr {$outP + 0.3}]

# left of the centre: al_n on t1, bl_n on t2, al_p on t3, bl_p on t4
set edge [expr {$x0 - 1.6}]
both metal1 $dropN $t1 $edge [expr {$t1 + 0.3}]
both metal1 [expr {$low1 + 1.2}] $t2 $edge [expr {$t2 + 0.3}]
both metal1 $dropP $t3 $edge [expr {$t3 + 0.3}]
both metal1 [expr {$low2 + 1.2}] $t4 $edge [expr {$t4 + 0.3}]

# base stubs of the lower pairs
set lowBase [expr {$yLow + $base}]
foreach {low track} [list $low1 $t2 $low2 $t4] {
    both metal1 [expr {$low + 0.9}] [expr {$lowBase - 0.03}] [expr {$low + 1.6}] [expr {$lowBase + 0.27}]
    both via1   [expr {$low + 1.25}] [expr {$lowBase - 0.03}] [expr {$low + 1.55}] [expr {$lowBase + 0.27}]
    both metal2 [expr {$low + 1.2}] $track [expr {$low + 1.6}] [expr {$lowBase + 0.27}]
    both via1   [expr {$low + 1.25}] $track [expr {$low + 1.55}] [expr {$track + 0.3}]
}

# Crossing under the centre: each output moves to the track of its mirror
# net. In the n pair al_n stays on metal1 and bl_n takes metal2 over the
# same length, and the p pair is the mirror image with al_p on metal2.
proc crossing {top bottom sign} {
    global x0
    set topEnd [expr {$top + 0.3}]
    set bottomEnd [expr {$bottom + 0.3}]
    foreach {layer xa ya xb yb} [list \
        metal1 -1.75 $top    -0.85 $topEnd \
        metal1 -1.15 $bottom -0.85 $topEnd \
        metal1 -1.15 $bottom  1.75 $bottomEnd \
        metal1  0.85 $top     1.75 $topEnd \
        via1    0.85 $top     1.15 $topEnd \
        metal2  0.85 $bottom  1.15 $topEnd \
        metal2 -1.75 $bottom  1.15 $bottomEnd \
        via1   -1.75 $bottom -1.45 $bottomEnd] {
        set u [expr {$x0 + $sign * $xa}]
        set v [expr {$x0 + $sign * $xb}]
        rect $layer [expr {min($u, $v)}] $ya [expr {max($u, $v)}] $yb
    }
}
crossing $t1 $t2 1
crossing $t3 $t4 -1
