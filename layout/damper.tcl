# ----------------------------------------------------------------------------
# damper.tcl   damper, folded rppd in series with cap_cmim
# ----------------------------------------------------------------------------
# The rppd folds into five straight fingers of 76 um in series, joined on
# Metal1 at alternate ends. Magic's snake generator leaves a gap in the poly
# at the far end, so the fingers are separate devices that LVS merges back
# into one l = 380 um. The far end (m) reaches the top plate on TopMetal1.
# Ports t1, t2 and vss leave at the bottom edge as Metal3 pads.

source [file join [file dirname [file normalize [info script]]] plates.tcl]

namespace eval ::damper {
    variable finger 76.0    ;# rppd finger, five in series for 380 um
    variable gap    0.7     ;# finger gap, EXTBlock grown 0.18 needs 0.31 (EXTB.b)
    variable pitch  2.7     ;# finger pitch
    variable side   73.0    ;# cap_cmim side
    variable pad    2.6     ;# Metal3 pad side
    variable res_x  2.3     ;# rppd lower-left
    variable res_y  4.0
    namespace import ::plates::*
}

# place a generated device with its lower-left at x y
proc ::damper::place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select clear
}

load damper
select top cell
select area
delete

namespace eval ::damper {
    # rppd fingers
    box values ${res_x}um ${res_y}um ${res_x}um ${res_y}um
    magic::gencell sg13g2::rppd rd w 2 l $finger nx 5 guard 0 bar 0 vias 0 \
        res_spacing $gap
    place rd $res_x $res_y
    select cell rd
    set res_box [box values]
    select clear
    set res_right [lindex $res_box 2]
    set res_top   [lindex $res_box 3]

    # series joints, alternate ends
    set low  [expr {$res_y + 0.15}]
    set high [expr {$res_top - 0.15}]
    for {set i 0} {$i < 4} {incr i} {
        set x1 [expr {$res_x + 0.1 + $i * $pitch}]
        set x2 [expr {$x1 + $pitch + 1.8}]
        if {$i % 2 == 0} {
            rect m1 $x1 [expr {$high - 0.2}] $x2 [expr {$high + 0.2}]
        } else {
            rect m1 $x1 [expr {$low - 0.2}] $x2 [expr {$low + 0.2}]
        }
    }

    # cap_cmim, bottom plate t2, top plate m
    set cap_x [expr {$res_right + 2.0}]
    set cap_y $res_y
    box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
    # the generator clamps cap_cmim to 30 um unless told the kit's 75 um
    magic::gencell sg13g2::cap_cmim cd w $side l $side lmax 75 wmax 75
    place cd $cap_x $cap_y
    select cell cd
    set cap_box [box values]
    select clear
    set plate_right [lindex $cap_box 2]
    set plate_top   [lindex $cap_box 3]

    # outline
    set width  [expr {$plate_right + 2.3}]
    set height [expr {$res_top + 6.0}]

    # substrate ring, vss
    box values 0.15um 0.15um [expr {$width - 0.15}]um [expr {$height - 0.15}]um
    sg13g2::subconn_guard_draw

    # t1 pad, first rppd end
    set xc [expr {$res_x + 1.0}]
    set p1 [expr {$xc - $pad / 2.0}]
    set p2 [expr {$xc + $pad / 2.0}]
    via via1 m1 m2 [expr {$p1 + 0.5}] 1.0 [expr {$p2 - 0.5}] 2.0
    via via2 m2 m3 [expr {$p1 + 0.5}] 1.0 [expr {$p2 - 0.5}] 2.0
    rect m1 [expr {$xc - 0.9}] 1.0 [expr {$xc + 0.9}] [expr {$res_y + 0.4}]
    port_pad t1 $p1 0.0 $p2 $pad

    # m, far rppd end to the top plate
    set xc [expr {$res_right - 1.0}]
    set yv [expr {$res_top + 1.2}]
    rect m1 [expr {$xc - 0.9}] [expr {$res_top - 0.4}] [expr {$xc + 0.9}] [expr {$yv + 1.0}]
    via via1 m1 m2 [expr {$xc - 0.6}] $yv [expr {$xc + 0.6}] [expr {$yv + 1.2}]
    via via2 m2 m3 [expr {$xc - 0.6}] $yv [expr {$xc + 0.6}] [expr {$yv + 1.2}]
    via via3 m3 m4 [expr {$xc - 0.6}] $yv [expr {$xc + 0.6}] [expr {$yv + 1.2}]
    via via4 m4 m5 [expr {$xc - 0.6}] $yv [expr {$xc + 0.6}] [expr {$yv + 1.2}]
    via via5 m5 m6 [expr {$xc - 0.6}] $yv [expr {$xc + 0.6}] [expr {$yv + 1.2}]
    rect m6 [expr {$xc - 1.0}] [expr {$yv - 0.4}] [expr {$cap_x + 6.0}] [expr {$yv + 1.6}]
    rect m6 [expr {$cap_x + 3.0}] [expr {$plate_top - 3.0}] [expr {$cap_x + 6.0}] [expr {$yv + 1.6}]

    # t2 pad, bottom plate
    set xc [expr {$cap_x + 20.0}]
    set p1 [expr {$xc - $pad / 2.0}]
    set p2 [expr {$xc + $pad / 2.0}]
    via via3 m3 m4 [expr {$p1 + 0.5}] 1.0 [expr {$p2 - 0.5}] 2.0
    via via4 m4 m5 [expr {$p1 + 0.5}] 1.0 [expr {$p2 - 0.5}] 2.0
    rect m5 $p1 0.6 $p2 [expr {$cap_y + 1.0}]
    port_pad t2 $p1 0.0 $p2 $pad

    # vss pad, on the ring
    set xc [expr {$cap_x + 50.0}]
    set p1 [expr {$xc - $pad / 2.0}]
    set p2 [expr {$xc + $pad / 2.0}]
    rect m1 $p1 0.0 $p2 $pad
    via via1 m1 m2 [expr {$p1 + 0.5}] 0.5 [expr {$p2 - 0.5}] [expr {$pad - 0.5}]
    via via2 m2 m3 [expr {$p1 + 0.5}] 0.5 [expr {$p2 - 0.5}] [expr {$pad - 0.5}]
    port_pad vss $p1 0.0 $p2 $pad
}

select clear
save damper
