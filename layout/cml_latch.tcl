# ---------------------------------------------------------------------------
# cml_latch.tcl : layout of the HBT CML latch
# ---------------------------------------------------------------------------
# Rows and centre line, kept in the namespace cml_latch with the helpers
# below. The other leaf scripts set globals and procs of the same names
# (width, c, both, mid), and pd_core may draw a latch after sourcing them.
namespace eval cml_latch {
    variable width   26.8
    variable c       [expr {$width / 2}]
    variable y_sink  2.3
    variable y_clk   12.8
    variable y_hold  19.91
    variable y_pair  27.02
    variable y_load  31.27
    variable height  [expr {$y_load + 4.3}]
}

# Right-half rectangle and its mirror image; x is measured from the centre line
proc cml_latch::both {layer x1 y1 x2 y2} {
    variable c
    ::mirrored $c $layer $x1 $y1 $x2 $y2
}

# Rectangle in centre-line coordinates
proc cml_latch::mid {layer x1 y1 x2 y2} {
    variable c
    ::centred $c $layer $x1 $y1 $x2 $y2
}

# Single Via1 cut with its metal ends
proc cml_latch::cut {x y} {
    mid metal1 [expr {$x - 0.16}] [expr {$y - 0.11}] [expr {$x + 0.16}] [expr {$y + 0.11}]
    mid metal2 [expr {$x - 0.11}] [expr {$y - 0.16}] [expr {$x + 0.11}] [expr {$y + 0.16}]
    mid via1   [expr {$x - 0.1}]  [expr {$y - 0.1}]  [expr {$x + 0.1}]  [expr {$y + 0.1}]
}

# Unit letters of parallel devices: a, b, c, ...
proc cml_latch::letter {index} {
    return [format %c [expr {97 + $index}]]
}

# Latch cell of the given name and units (2 or 4), the m of its tail and of
# each load. The HBTs and every pin keep their places at either count, so a
# units=2 cell drops in where cml_latch is placed.
proc cml_latch::draw {cell units} {
    foreach name {width c y_sink y_clk y_hold y_pair y_load height} {
        variable $name
    }
    if {$units ni {2 4}} {
        error "cml_latch::draw $cell: units $units is not 2 or 4"
    }
    load $cell

    # Rails and substrate ties
    pin vss metal1 0 0 $width 2
    pin vcc metal1 0 [expr {$height - 2}] $width $height
    foreach {name x} {tap_1 -12 tap_2 -5 tap_3 1 tap_4 8} {
        device $name ptap1_w4 [expr {$c + $x}] 0.61
    }

    # Tail: units/2 nmos a side, gates strapped on the outer side of each
    set half [expr {$units / 2}]
    for {set i 0} {$i < $half} {incr i} {
        set x [expr {0.37 + 2.4 * $i}]
        device XM1[letter [expr {$half + $i}]]     nmos_w10_l0p3_ng2 [expr {$c + $x}] $y_sink
        device XM1[letter [expr {$half - 1 - $i}]] nmos_w10_l0p3_ng2 [expr {$c - $x - 1.66}] $y_sink
        both metal1 [expr {$x - 0.1}]  1.9 [expr {$x + 0.23}] [expr {$y_sink + 0.3}]
        both metal1 [expr {$x + 1.43}] 1.9 [expr {$x + 1.76}] [expr {$y_sink + 0.3}]
        both metal1 [expr {$x + 0.5}]  [expr {$y_sink + 5}]    [expr {$x + 1.16}] [expr {$y_sink + 6.5}]
        both poly   [expr {$x + 0.34}] [expr {$y_sink + 5.1}]  [expr {$x + 2.03}] [expr {$y_sink + 5.65}]
        both metal1 [expr {$x + 1.68}] [expr {$y_sink + 5.3}]  [expr {$x + 2.08}] [expr {$y_sink + 6}]
        both pc     [expr {$x + 1.8}]  [expr {$y_sink + 5.38}] [expr {$x + 1.96}] [expr {$y_sink + 5.54}]
        both via1   [expr {$x + 1.78}] [expr {$y_sink + 5.66}] [expr {$x + 1.98}] [expr {$y_sink + 5.86}]
    }

    # nbias strap and tail bar out to the outer units
    set strap [expr {$x + 2.13}]
    set bar   [expr {$x + 1.23}]
    mid metal2 -$strap [expr {$y_sink + 5.55}] $strap [expr {$y_sink + 5.97}]
    pin nbias metal2 [expr {$c - 0.4}] [expr {$y_sink + 5.3}] [expr {$c + 0.4}] [expr {$y_sink + 6.1}]
    mid metal1 -$bar [expr {$y_sink + 6.3}] $bar [expr {$y_sink + 7.5}]
    net tail metal1 [expr {$c - $bar}] [expr {$y_sink + 6.3}] [expr {$c + $bar}] [expr {$y_sink + 7.5}]

    # Clock pair, track device under hold device, tail spine through both emitters
    device XQ5 npn13G2_nx2 [expr {$c - 0.925}] $y_clk
    device XQ6 npn13G2_nx2 [expr {$c - 0.925}] $y_hold
    mid metal2 -1.275 [expr {$y_sink + 6.4}] 1.275 [expr {$y_hold + 0.77}]
    mid via1   -1.175 [expr {$y_sink + 6.5}] 1.175 [expr {$y_sink + 7.3}]

    # Clock inputs: base strips out to pins of equal wire length
    set y_ck [expr {($y_clk + $y_hold) / 2 - 1.14}]
    mid metal1 -3.16 [expr {$y_clk - 1.26}] -1.9 [expr {$y_clk - 1.02}]
    cut -3.0 [expr {$y_clk - 1.14}]
    mid metal2 -3.15 [expr {$y_clk - 1.14}] -2.85 $y_ck
    pin ck_p metal2 [expr {$c - 3.4}] [expr {$y_ck - 0.4}] [expr {$c - 2.6}] [expr {$y_ck + 0.4}]
    mid metal1 1.9 [expr {$y_hold - 1.26}] 3.16 [expr {$y_hold - 1.02}]
    cut 3.0 [expr {$y_hold - 1.14}]
    mid metal2 2.85 $y_ck 3.15 [expr {$y_hold - 1.14}]
    pin ck_n metal2 [expr {$c + 2.6}] [expr {$y_ck - 0.4}] [expr {$c + 3.4}] [expr {$y_ck + 0.4}]

    # Track and hold buses on the clock collectors. Bus and emitter wires are
    # 2.5 um wide, because the tail reaches 2.44 mA at fast_cold.
    mid metal1 -11.3 [expr {$y_clk + 1.02}] 11.3 [expr {$y_clk + 3.52}]
    net track metal1 [expr {$c - 8}] [expr {$y_clk + 1.02}] [expr {$c - 6}] [expr {$y_clk + 3.52}]
    mid metal1 -4.6 [expr {$y_hold + 1.02}] 4.6 [expr {$y_hold + 3.52}]
    net hold metal1 [expr {$c - 1}] [expr {$y_hold + 1.02}] [expr {$c + 1}] [expr {$y_hold + 3.52}]

    # Upper pairs: Q1 Q3 | Q4 Q2, q_n on the left, q_p on the right
    device XQ1 npn13G2_nx1 [expr {$c - 10.05}] $y_pair
    device XQ3 npn13G2_nx1 [expr {$c - 3.35}]  $y_pair
    device XQ4 npn13G2_nx1 [expr {$c + 3.35}]  $y_pair
    device XQ2 npn13G2_nx1 [expr {$c + 10.05}] $y_pair

    # Emitters down to the track and hold buses
    both metal2 8.8 [expr {$y_clk + 1.02}]  11.3 [expr {$y_pair - 0.585}]
    both via1   8.9 [expr {$y_clk + 1.12}]  11.2 [expr {$y_clk + 3.42}]
    both metal2 2.1 [expr {$y_hold + 1.02}] 4.6  [expr {$y_pair - 0.585}]
    both via1   2.2 [expr {$y_hold + 1.12}] 4.5  [expr {$y_hold + 3.42}]

    # Output buses on the upper collectors. 2 um is enough here, because the
    # collector that conducts draws at most three load units along the bus.
    both metal1 0.45 [expr {$y_pair + 1.01}] 10.975 [expr {$y_pair + 3.01}]
    pin q_n metal2 [expr {$c - 7.1}] [expr {$y_pair + 1.61}] [expr {$c - 6.3}] [expr {$y_pair + 2.41}]
    pin q_p metal2 [expr {$c + 6.3}] [expr {$y_pair + 1.61}] [expr {$c + 7.1}] [expr {$y_pair + 2.41}]
    both via1 6.6 [expr {$y_pair + 1.91}] 6.8 [expr {$y_pair + 2.11}]

    # Cross-coupled bases: the q_p crossing runs 0.8 um above the q_n crossing,
    # so that both nets carry the same lengths of Metal1 and Metal2
    set y_a [expr {$y_pair + 0.3}]
    set y_b [expr {$y_pair - 0.5}]
    mid metal1 0.45 $y_a 0.75 [expr {$y_pair + 1.01}]
    mid metal2 -1.4 [expr {$y_a - 0.15}] 0.6 [expr {$y_a + 0.15}]
    mid metal1 -1.55 [expr {$y_pair - 1.26}] -1.25 $y_a
    mid metal1 -2.375 [expr {$y_pair - 1.26}] -1.25 [expr {$y_pair - 1.02}]
    cut 0.6 $y_a
    cut -1.4 $y_a
    mid metal1 -0.75 $y_b -0.45 [expr {$y_pair + 1.01}]
    mid metal2 -0.6 [expr {$y_b - 0.15}] 1.4 [expr {$y_b + 0.15}]
    mid metal1 1.25 [expr {$y_pair - 1.26}] 1.55 $y_b
    mid metal1 1.25 [expr {$y_pair - 1.26}] 2.375 [expr {$y_pair - 1.02}]
    cut -0.6 $y_b
    cut 1.4 $y_b

    # Data inputs from the outer base strips
    both metal1 11.025 [expr {$y_pair - 1.26}] 12.26 [expr {$y_pair - 1.02}]
    pin d_p metal2 [expr {$c - 12.5}] [expr {$y_pair - 1.54}] [expr {$c - 11.7}] [expr {$y_pair - 0.74}]
    pin d_n metal2 [expr {$c + 11.7}] [expr {$y_pair - 1.54}] [expr {$c + 12.5}] [expr {$y_pair - 0.74}]
    cut -12.1 [expr {$y_pair - 1.14}]
    cut 12.1 [expr {$y_pair - 1.14}]

    # Loads: units rppd a side between the output bus and vcc
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {2.5 + 2 * $i}]
        device XR1[letter $i] rppd_w1_l1p68 [expr {$c + $x}] $y_load
        device XR2[letter $i] rppd_w1_l1p68 [expr {$c - $x - 1}] $y_load
        both metal1 [expr {$x + 0.02}] [expr {$y_pair + 2.9}] [expr {$x + 0.98}] [expr {$y_load - 0.13}]
        both metal1 [expr {$x + 0.02}] [expr {$y_load + 1.81}] [expr {$x + 0.98}] [expr {$height - 1.9}]
    }
}

cml_latch::draw cml_latch 4
