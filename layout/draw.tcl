# ---------------------------------------------------------------------------
# draw.tcl : placing and painting helpers for the Magic layouts
# ---------------------------------------------------------------------------
# Coordinates are in um. Device cells come from build/layout/devices.gds.

# device placed with its own origin at (x, y); orient as Magic's getcell,
# whose 90 turns clockwise
proc device {name cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
}

# leaf cell placed with its own origin at (x, y)
proc place {name cell x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# rectangle with x measured from the centre line at x = centre
proc centred {centre layer x1 y1 x2 y2} {
    rect $layer [expr {$centre + $x1}] $y1 [expr {$centre + $x2}] $y2
}

# the same rectangle and its mirror image about the centre line
proc mirrored {centre layer x1 y1 x2 y2} {
    centred $centre $layer $x1 $y1 $x2 $y2
    centred $centre $layer [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# device with x measured from the centre line
proc centred_device {centre name cell x y {orient 0}} {
    device $name $cell [expr {$centre + $x}] $y $orient
}

# labelled port on a drawn rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# labelled inner net, for probes of the extracted netlist
proc net {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
