# ----------------------------------------------------------------------------
# plates.tcl   rectangles, via areas and port pads for the MIM blocks
# ----------------------------------------------------------------------------
# Shared by cl.tcl, lag_lead.tcl and damper.tcl, whose namespaces import
# these procs. Units are um.

namespace eval ::plates {
    namespace export rect via port_pad
}

# rectangle
proc ::plates::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via area with metals 0.4 um wider
# Magic's IHP contacts carry no metal surround, so it is painted here.
proc ::plates::via {cut lower upper x1 y1 x2 y2} {
    rect $lower [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect $upper [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
    rect $cut $x1 $y1 $x2 $y2
}

# Metal3 port pad
proc ::plates::port_pad {name x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m3
    port make
}
