# ---------------------------------------------------------------------------
# q_buf.tcl : layout of the buffer from Q to the demux
# ---------------------------------------------------------------------------
load q_buf

# Rows and centre line
set width   14.6
set height  26.0
set c       [expr {$width / 2}]
set y_sink  2.2
set y_tail  10.1
set y_pair  17.21
set y_load  22.0

# Rails and substrate ties
pin vss metal1 0 0 $width 2
pin vcc metal1 0 [expr {$height - 2}] $width $height
foreach {name x} {tap_1 -7 tap_2 -2 tap_3 3} {
    centred_device $c $name ptap1_w4 $x 0.2
}

# Tail: Q3 over its emitter resistor R3
centred_device $c XR3 rppd_w8_l3p6 -4.0   $y_sink
centred_device $c XQ3 npn13G2_nx4  -2.775 $y_tail
centred $c metal2 -3.7 5.9  3.7 [expr {$y_tail + 0.77}]
centred $c via1   -3.6 5.98 3.6 6.18

# qbias from the tail base strip
set y_bias [expr {$y_tail - 1.26}]
mirrored $c metal1 -6.1 [expr {$y_bias - 0.16}] -3.7 [expr {$y_bias + 0.24}]
centred $c  via1   -6.0 [expr {$y_bias - 0.11}] -5.4 [expr {$y_bias + 0.19}]
pin qbias metal2 [expr {$c - 6.1}] [expr {$y_bias - 0.2}] [expr {$c - 5.3}] [expr {$y_bias + 0.6}]

# Pair Q1 Q2, emitters down to the tail collector
set y_collector [expr {$y_tail + 1.02}]
centred_device $c XQ1 npn13G2_nx1 -3.35 $y_pair
centred_device $c XQ2 npn13G2_nx1  3.35 $y_pair
mirrored $c metal2 -4.45 $y_collector                -2.25 [expr {$y_pair + 0.77}]
mirrored $c via1   -3.6  [expr {$y_collector + 0.07}] -2.35 [expr {$y_collector + 0.37}]

# Inputs from the pair base strips
set y_in [expr {$y_pair - 1.26}]
mirrored $c metal1 -7.3 [expr {$y_in - 0.16}] -3.35 [expr {$y_in + 0.24}]
mirrored $c via1   -7.2 [expr {$y_in - 0.11}] -6.6  [expr {$y_in + 0.19}]
pin in_p metal2 [expr {$c - 7.3}] [expr {$y_in - 0.2}] [expr {$c - 6.5}] [expr {$y_in + 0.6}]
pin in_n metal2 [expr {$c + 6.5}] [expr {$y_in - 0.2}] [expr {$c + 7.3}] [expr {$y_in + 0.6}]

# Loads: R2 over Q1 (out_n), R1 over Q2 (out_p)
centred_device $c XR2 rppd_w4_l1p935 -5.35 $y_load
centred_device $c XR1 rppd_w4_l1p935  1.35 $y_load
mirrored $c metal1 -4.45 [expr {$y_pair + 1.01}] -2.25 [expr {$y_load - 0.13}]
mirrored $c via1   -3.65 19.5 -3.05 20.1
pin out_n metal2 [expr {$c - 3.75}] 19.4 [expr {$c - 2.95}] 20.2
pin out_p metal2 [expr {$c + 2.95}] 19.4 [expr {$c + 3.75}] 20.2
