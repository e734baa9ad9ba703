# ---------------------------------------------------------------------------
# delay_rep.tcl : layout of the clock-to-Q replica
# ---------------------------------------------------------------------------
load delay_rep

# Rows and centre line
set width   44.4
set height  30.9
set c       [expr {$width / 2}]
set y_sink  3.1
set y_low   13.4
set y_up    20.51
set y_load  27.0
set y_r4    25.8

# Rails and substrate ties
pin vss metal1 0 0 $width 2
pin vcc metal1 0 [expr {$height - 2}] $width $height
foreach {name x} {tap_1 -20 tap_2 -14 tap_3 -8 tap_4 -2 tap_5 4 tap_6 10 tap_7 16} {
    centred_device $c $name ptap1_w4 $x 0.2
}

# Tail: four nmos units, gates strapped on poly below them
foreach {name x} {XM1a -4.43 XM1b -2.03 XM1c 0.37 XM1d 2.77} {
    centred_device $c $name nmos_w10_l0p3_ng2 $x $y_sink
    centred $c metal1 [expr {$x - 0.1}]  2.0  [expr {$x + 0.23}] [expr {$y_sink + 0.3}]
    centred $c metal1 [expr {$x + 1.43}] 2.0  [expr {$x + 1.76}] [expr {$y_sink + 0.3}]
    centred $c metal1 [expr {$x + 0.58}] [expr {$y_sink + 4.95}] [expr {$x + 1.08}] 8.6
    centred $c poly   [expr {$x + 0.34}] 2.6  [expr {$x + 0.64}] 3.0
    centred $c poly   [expr {$x + 1.02}] 2.6  [expr {$x + 1.32}] 3.0
}
centred $c  poly   -5.4   2.4    5.4   2.75
mirrored $c pc     -5.25  2.495 -5.09  2.655
mirrored $c metal1 -5.35  2.4   -4.95  3.25
mirrored $c via1   -5.25  2.95  -5.05  3.15
centred $c  metal2 -5.35  2.9    5.35  3.2
pin nbias metal2 [expr {$c - 0.4}] 2.65 [expr {$c + 0.4}] 3.45
centred $c  metal1 -8.55  8.5    8.55  11.0

# Follower sinks: QS1 QS2 over RS1 RS2
centred_device $c XRS1 rppd_w4_l3p6 -18.75  2.2
centred_device $c XRS2 rppd_w4_l3p6  14.75  2.2
centred_device $c XQS1 npn13G2_nx2  -17.675 $y_low
centred_device $c XQS2 npn13G2_nx2   15.825 $y_low
mirrored $c metal2 -17.35 5.9  -16.15 [expr {$y_low + 0.77}]
mirrored $c via1   -17.25 5.98 -16.25 6.18

# qbias along the foot of the lower row
mirrored $c metal1 -18.6 11.4 -18.2 [expr {$y_low - 1.02}]
centred $c  metal1 -18.6 11.4  18.6 11.8
centred $c  via1   -0.3  11.5  0.3  11.7
pin qbias metal2 [expr {$c - 0.4}] 11.2 [expr {$c + 0.4}] 12.0

# Lower pair Q5 Q6, emitters down to the tail bar
centred_device $c XQ5 npn13G2_nx2 -7.625 $y_low
centred_device $c XQ6 npn13G2_nx2  5.775 $y_low
mirrored $c metal2 -8.55 8.6 -4.85 [expr {$y_low + 0.77}]
mirrored $c via1   -8.45 8.7 -4.95 10.9

# Followers QF1 QF2: emitters to the sink collectors and the lower pair bases
set y_sc [expr {$y_low + 1.02}]
centred_device $c XQF1 npn13G2_nx1 -16.75 $y_up
centred_device $c XQF2 npn13G2_nx1  16.75 $y_up
mirrored $c metal2 -17.35 $y_sc                   -16.15 [expr {$y_up + 0.77}]
mirrored $c via1   -17.25 [expr {$y_sc + 0.07}]   -16.25 [expr {$y_sc + 0.37}]
mirrored $c metal1 -15.0  $y_sc                   -11.4  [expr {$y_sc + 0.44}]
mirrored $c metal1 -11.7  [expr {$y_low - 1.32}]  -11.4  [expr {$y_sc + 0.44}]
mirrored $c metal1 -11.7  [expr {$y_low - 1.32}]  -8.5   [expr {$y_low - 1.02}]
mirrored $c metal1 -17.35 [expr {$y_up + 1.01}]   -16.15 [expr {$height - 2}]

# Inputs from the follower base strips
set y_base [expr {$y_up - 1.32}]
mirrored $c metal1 -21.3 $y_base                  -15.8 [expr {$y_base + 0.3}]
mirrored $c via1   -21.2 [expr {$y_base + 0.05}]  -20.6 [expr {$y_base + 0.25}]
pin in_p metal2 [expr {$c - 21.3}] [expr {$y_base - 0.25}] [expr {$c - 20.5}] [expr {$y_base + 0.55}]
pin in_n metal2 [expr {$c + 20.5}] [expr {$y_base - 0.25}] [expr {$c + 21.3}] [expr {$y_base + 0.55}]

# Upper quad Q1 Q2 | Q4 Q3, emitters down to the track and hold bars
centred_device $c XQ1 npn13G2_nx1 -10.05 $y_up
centred_device $c XQ2 npn13G2_nx1 -3.35  $y_up
centred_device $c XQ4 npn13G2_nx1  3.35  $y_up
centred_device $c XQ3 npn13G2_nx1  10.05 $y_up
mirrored $c metal2 -11.3 $y_sc                 -2.1  [expr {$y_sc + 2.5}]
mirrored $c via1   -8.45 [expr {$y_sc + 0.07}] -4.95 [expr {$y_sc + 0.37}]
mirrored $c metal2 -11.3 [expr {$y_sc + 2.4}]  -8.8  [expr {$y_up + 0.77}]
mirrored $c metal2 -4.6  [expr {$y_sc + 2.4}]  -2.1  [expr {$y_up + 0.77}]

# Upper bases: Q1 Q3 to vcc, Q2 Q4 to static_low on both sides of the centre
mirrored $c metal1 -13.6  $y_base -11.0  [expr {$y_base + 0.3}]
mirrored $c metal1 -13.6  $y_base -13.2  [expr {$height - 2}]
centred $c  metal1 -6.85  $y_base  6.85  [expr {$y_base + 0.3}]
mirrored $c metal1 -6.85  $y_base -6.55  [expr {$y_r4 - 0.3}]
mirrored $c via1   -6.8   [expr {$y_r4 - 0.6}] -6.6 [expr {$y_r4 - 0.4}]

# Loads: R2 over Q1 (out_n), R1 over Q3 (out_p)
set y_collector [expr {$y_up + 1.01}]
centred_device $c XR2 rppd_w4_l1p68 -12.05 $y_load
centred_device $c XR1 rppd_w4_l1p68  8.05  $y_load
mirrored $c metal1 -11.3 $y_collector -8.8 [expr {$y_load - 0.13}]

# Q2 and Q4 carry no DC current (their bases sit on static_low), so their
# collectors reach the far load on narrow tracks. The tracks cross at the
# centre line, out_p on Metal2 over out_n on Metal1, so that each net runs
# one lower and one upper half.
set y1 22.3
set y2 23.3
mirrored $c metal1 -3.55 $y_collector -3.15 [expr {$y1 + 0.4}]
centred $c  via1   -3.45 [expr {$y1 + 0.1}] -3.25 [expr {$y1 + 0.3}]
centred $c  via1    3.25 [expr {$y1 + 0.1}]  3.45 [expr {$y1 + 0.3}]
mirrored $c via1   -10.3 [expr {$y2 + 0.1}] -9.8  [expr {$y2 + 0.3}]

# out_p: lower left, up through the centre, upper right
centred $c metal2 -3.55 $y1 0.2   [expr {$y1 + 0.4}]
centred $c metal2 -0.2  $y1 0.2   [expr {$y2 + 0.4}]
centred $c metal2 -0.2  $y2 10.45 [expr {$y2 + 0.4}]

# out_n: lower right, under out_p on Metal1, upper left
centred $c metal2  0.6   $y1  3.55  [expr {$y1 + 0.4}]
centred $c via1    0.7   [expr {$y1 + 0.1}] 0.9  [expr {$y1 + 0.3}]
centred $c metal1 -0.8   $y1  1.0   [expr {$y1 + 0.4}]
centred $c metal1 -0.8   $y1 -0.4   [expr {$y2 + 0.4}]
centred $c via1   -0.7   [expr {$y2 + 0.1}] -0.5 [expr {$y2 + 0.3}]
centred $c metal2 -10.45 $y2 -0.45  [expr {$y2 + 0.4}]

# Metal1 under out_p's upper track, to match the Metal1 of out_n's crossing
centred $c metal1 1.2 $y2 3.0 [expr {$y2 + 0.4}]
centred $c via1   2.7 [expr {$y2 + 0.1}] 2.9 [expr {$y2 + 0.3}]

pin out_n metal2 [expr {$c - 10.45}] [expr {$y2 - 0.2}] [expr {$c - 9.65}]  [expr {$y2 + 0.6}]
pin out_p metal2 [expr {$c + 9.65}]  [expr {$y2 - 0.2}] [expr {$c + 10.45}] [expr {$y2 + 0.6}]

# static_low divider: R3 from vcc, R4 to vss laid along the cell over a
# static_low line on Metal2
centred_device $c XR4 rppd_w1_l42p4 -21.2 $y_r4 90
centred_device $c XR3 rppd_w1_l5p54 -2.77 28.4  90
centred $c metal2 -21.63 [expr {$y_r4 - 0.7}]  21.63 [expr {$y_r4 - 0.3}]
centred $c via1    21.38 [expr {$y_r4 - 0.6}]  21.58 [expr {$y_r4 - 0.4}]
centred $c metal1  2.9   [expr {$y_r4 - 0.7}]  3.2   28.38
centred $c via1    2.95  [expr {$y_r4 - 0.6}]  3.15  [expr {$y_r4 - 0.4}]
centred $c metal1 -3.2   27.42                -2.9   [expr {$height - 2}]

# vss down both cell edges, on the left from the far end of R4
mirrored $c metal1 -22.1 1.0  -21.7  24.0
centred $c  metal1 -22.1 24.0 -21.33 [expr {$y_r4 - 0.02}]
