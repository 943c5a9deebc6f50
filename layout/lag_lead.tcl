# ----------------------------------------------------------------------------
# lag_lead.tcl   vz lag-lead, R_e and code-switched C_e sections
# ----------------------------------------------------------------------------
# Five cap_cmim in a row share the top plate e on one TopMetal1 bar. Below
# each switched section sits its hv nmos switch, drain up to the bottom plate
# on a via stack. R_e lies across the top. Ports vss and s0 to s3 leave at
# the bottom edge, vz at the top edge, each as a Metal3 pad.

source [file join [file dirname [file normalize [info script]]] plates.tcl]

namespace eval ::lag_lead {
    variable sides  {11.3 7.1 10.0 14.1 20.0}  ;# CEF, CE0 to CE3
    variable gap    1.2     ;# bottom plate space
    variable pad    2.6     ;# Metal3 pad side
    variable cap_x  2.0     ;# first bottom plate
    variable cap_y  10.0
    variable sw_y   4.0     ;# switch outline bottom
    variable res_x  4.0     ;# R_e lower-left
    variable res_y  33.0
    namespace import ::plates::*
}

# via stack over one area, from cut list
proc ::lag_lead::stack {cuts x1 y1 x2 y2} {
    set layers {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5} via5 {m5 m6}}
    foreach cut $cuts {
        lassign [dict get $layers $cut] lower upper
        via $cut $lower $upper $x1 $y1 $x2 $y2
    }
}

# hv substrate ring inside an outline, 0.5 um wide for TGO.f
proc ::lag_lead::ring {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] \
            $x1 [expr {$y2 - 0.5}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.5}] $y2 \
            [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect hvpsd $a1 $b1 $a2 $b2
        rect m1 [expr {$a1 + 0.1}] [expr {$b1 + 0.1}] [expr {$a2 - 0.1}] [expr {$b2 - 0.1}]
    }
    rect hvpsc [expr {$x1 + 0.4}] [expr {$y1 + 0.17}] [expr {$x2 - 0.4}] [expr {$y1 + 0.33}]
    rect hvpsc [expr {$x1 + 0.4}] [expr {$y2 - 0.33}] [expr {$x2 - 0.4}] [expr {$y2 - 0.17}]
    rect hvpsc [expr {$x1 + 0.17}] [expr {$y1 + 0.4}] [expr {$x1 + 0.33}] [expr {$y2 - 0.4}]
    rect hvpsc [expr {$x2 - 0.33}] [expr {$y1 + 0.4}] [expr {$x2 - 0.17}] [expr {$y2 - 0.4}]
}

# place a generated device with its lower-left at x y
proc ::lag_lead::place {name x y} {
    select cell $name
    move to ${x}um ${y}um
    select clear
}

load lag_lead
select top cell
select area
delete

namespace eval ::lag_lead {
    # capacitors, bottoms aligned
    set names {cef ce0 ce1 ce2 ce3}
    set x $cap_x
    set plates {}
    foreach name $names side $sides {
        box values ${x}um ${cap_y}um ${x}um ${cap_y}um
        magic::gencell sg13g2::cap_cmim $name w $side l $side
        place $name $x $cap_y
        set plate [expr {$side + 1.2}]
        lappend plates [list $x $plate]
        set x [expr {$x + $plate + $gap}]
    }
    set row_right [expr {$x - $gap}]

    # top plate bar, e
    rect m6 [expr {$cap_x + 1.5}] [expr {$cap_y + 2.0}] \
        [expr {$row_right - 1.5}] [expr {$cap_y + 5.0}]

    # R_e, turned to lie along x
    box values ${res_x}um ${res_y}um ${res_x}um ${res_y}um
    magic::gencell sg13g2::rhigh re w 0.5 l 60 guard 0 bar 0 vias 0
    select cell re
    rotate 90
    select clear
    place re $res_x $res_y
    select cell re
    set res_box [box values]
    select clear
    set res_right [lindex $res_box 2]
    set res_mid   [expr {$res_y + 0.25}]

    # outline
    set width  [expr {$row_right + 2.0}]
    set height [expr {$res_y + 5.0}]

    # substrate ring, vss, hv tie
    ring 0.0 0.0 $width $height

    # vz pad, left end of R_e
    set xc [expr {$res_x + 0.15}]
    set p1 [expr {$xc - $pad / 2.0}]
    set p2 [expr {$xc + $pad / 2.0}]
    set py1 [expr {$height - $pad}]
    rect m1 [expr {$xc - 0.25}] [expr {$res_mid - 0.3}] [expr {$xc + 0.25}] [expr {$py1 + 0.6}]
    stack {via1 via2} [expr {$xc - 0.5}] [expr {$py1 + 0.4}] [expr {$xc + 0.5}] [expr {$py1 + 1.4}]
    port_pad vz $p1 $py1 $p2 $height

    # e, right end of R_e up to TopMetal1 and down to ce3
    set xe [expr {$res_right + 2.0}]
    rect m1 [expr {$res_right - 0.4}] [expr {$res_mid - 0.25}] $xe [expr {$res_mid + 0.25}]
    stack {via1 via2 via3 via4 via5} [expr {$xe - 0.6}] [expr {$res_mid - 0.6}] \
        [expr {$xe + 0.6}] [expr {$res_mid + 0.6}]
    rect m6 [expr {$xe - 1.0}] [expr {$cap_y + 16.0}] [expr {$xe + 1.0}] [expr {$res_mid + 1.0}]

    # vss pad under cef, bottom plate and ring
    lassign [lindex $plates 0] px plate
    set xc [expr {$px + $plate / 2.0}]
    set p1 [expr {$xc - $pad / 2.0}]
    set p2 [expr {$xc + $pad / 2.0}]
    rect m1 $p1 0.0 $p2 $pad
    stack {via1 via2 via3 via4} [expr {$p1 + 0.5}] 0.5 [expr {$p2 - 0.5}] [expr {$pad - 0.5}]
    rect m5 [expr {$p1 + 0.1}] 0.1 [expr {$p2 - 0.1}] [expr {$cap_y + 1.0}]
    port_pad vss $p1 0.0 $p2 $pad

    # switches under ce0 to ce3
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $plates [expr {$i + 1}]] px plate
        set sx [expr {$px + 2.0}]
        set name sw$i
        box values ${sx}um ${sw_y}um ${sx}um ${sw_y}um
        magic::gencell sg13g2::sg13_hv_nmos $name w 2 l 0.5 nf 1 guard 1
        place $name $sx $sw_y

        # drain to bottom plate
        set y1 [expr {$sw_y + 1.6}]
        set y2 [expr {$sw_y + 2.0}]
        rect m2 [expr {$sx - 1.2}] $y1 [expr {$sx + 1.07}] $y2
        stack {via2 via3 via4} [expr {$sx - 1.4}] [expr {$y1 - 0.2}] \
            [expr {$sx - 0.6}] [expr {$y2 + 0.2}]
        rect m5 [expr {$sx - 1.8}] [expr {$y1 - 0.6}] [expr {$sx - 0.2}] [expr {$cap_y + 1.0}]

        # source and guard ring to vss ring
        rect m2 [expr {$sx + 1.75}] $y1 [expr {$sx + 3.6}] $y2
        stack {via1} [expr {$sx + 2.9}] [expr {$y1 - 0.3}] [expr {$sx + 3.3}] [expr {$y2 + 0.3}]
        rect m1 [expr {$sx + 2.28}] [expr {$y1 - 0.7}] [expr {$sx + 3.0}] [expr {$y2 + 0.7}]
        rect m1 [expr {$sx + 3.0}] 0.0 [expr {$sx + 3.4}] [expr {$y1 - 0.5}]

        # upper gate contact, Metal2 area (M2.d)
        rect m2 [expr {$sx + 1.27}] [expr {$sw_y + 3.125}] [expr {$sx + 1.55}] [expr {$sw_y + 3.7}]

        # gate to s pad
        set xc [expr {$sx + 1.41}]
        rect m2 [expr {$sx + 1.27}] 1.0 [expr {$sx + 1.55}] [expr {$sw_y + 0.9}]
        stack {via2} [expr {$xc - 0.2}] 1.0 [expr {$xc + 0.2}] 1.6
        port_pad s$i [expr {$xc - $pad / 2.0}] 0.0 [expr {$xc + $pad / 2.0}] $pad
    }
}

select clear
save lag_lead
