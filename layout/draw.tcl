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
