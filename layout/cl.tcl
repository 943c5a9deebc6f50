# ----------------------------------------------------------------------------
# cl.tcl   C_L, a 4 x 4 array of cap_cmim units
# ----------------------------------------------------------------------------
# Sixteen units of one net need no dummies. Top plates (x) are bridged on
# TopMetal1, bottom plates (vss) on Metal5. Port x leaves at the top edge,
# vss at the bottom edge, each as a Metal3 pad on a via stack.

source [file join [file dirname [file normalize [info script]]] plates.tcl]

namespace eval ::cl {
    variable unit   20.4    ;# cap_cmim side
    variable plate  21.6    ;# Metal5 bottom plate side
    variable pitch  22.2    ;# plate pitch, 0.6 um apart
    variable bridge 3.0     ;# bridge width
    variable pad    2.6     ;# Metal3 pad side
    namespace import ::plates::*
}

load cl
select top cell
select area
delete

namespace eval ::cl {
    # outline
    set width   [expr {4 * $pitch - 0.6 + 2 * 3.4}]
    set height  [expr {4 * $pitch - 0.6 + 3.4 + 6.2}]
    set array_x 3.4
    set array_y 3.4
    set half    [expr {($plate - $unit) / 2.0}]

    # units
    box values ${array_x}um ${array_y}um ${array_x}um ${array_y}um
    magic::gencell sg13g2::cap_cmim units w $unit l $unit nx 4 ny 4 \
        tconnect 0 bconnect 0
    # the generator aligns its last unit to the box
    select cell units
    move to ${array_x}um ${array_y}um
    select clear

    # bridges between units
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            set x0 [expr {$array_x + $i * $pitch}]
            set y0 [expr {$array_y + $j * $pitch}]
            set xc [expr {$x0 + $plate / 2.0}]
            set yc [expr {$y0 + $plate / 2.0}]
            set b  [expr {$bridge / 2.0}]
            if {$i < 3} {
                rect m6 [expr {$x0 + $plate - 2.0}] [expr {$yc - $b}] \
                    [expr {$x0 + $pitch + 2.0}] [expr {$yc + $b}]
                rect m5 [expr {$x0 + $plate - 0.3}] [expr {$y0 + 0.3}] \
                    [expr {$x0 + $pitch + 0.3}] [expr {$y0 + 0.3 + $bridge}]
            }
            if {$j < 3} {
                rect m6 [expr {$xc - $b}] [expr {$y0 + $plate - 2.0}] \
                    [expr {$xc + $b}] [expr {$y0 + $pitch + 2.0}]
                rect m5 [expr {$x0 + 0.3}] [expr {$y0 + $plate - 0.3}] \
                    [expr {$x0 + 0.3 + $bridge}] [expr {$y0 + $pitch + 0.3}]
            }
        }
    }

    # substrate ring, vss
    box values 0.15um 0.15um [expr {$width - 0.15}]um [expr {$height - 0.15}]um
    sg13g2::subconn_guard_draw

    # vss pad, bottom edge
    set px1 [expr {$array_x + $pitch + $plate / 2.0 - $pad / 2.0}]
    set px2 [expr {$px1 + $pad}]
    rect m1 $px1 0.0 $px2 $pad
    via via1 m1 m2 [expr {$px1 + 0.5}] 0.5 [expr {$px2 - 0.5}] [expr {$pad - 0.5}]
    via via2 m2 m3 [expr {$px1 + 0.5}] 0.5 [expr {$px2 - 0.5}] [expr {$pad - 0.5}]
    via via3 m3 m4 [expr {$px1 + 0.5}] 0.5 [expr {$px2 - 0.5}] [expr {$pad - 0.5}]
    via via4 m4 m5 [expr {$px1 + 0.5}] 0.5 [expr {$px2 - 0.5}] [expr {$pad - 0.5}]
    rect m5 $px1 0.1 $px2 [expr {$array_y + 1.0}]
    port_pad vss $px1 0.0 $px2 $pad

    # x pad, top edge
    set top [expr {$array_y + 4 * $pitch - 0.6}]
    set py2 $height
    set py1 [expr {$py2 - $pad}]
    via via3 m3 m4 [expr {$px1 + 0.5}] [expr {$py1 + 0.5}] [expr {$px2 - 0.5}] [expr {$py2 - 0.5}]
    via via4 m4 m5 [expr {$px1 + 0.5}] [expr {$py1 + 0.5}] [expr {$px2 - 0.5}] [expr {$py2 - 0.5}]
    via via5 m5 m6 [expr {$px1 + 0.5}] [expr {$py1 + 0.5}] [expr {$px2 - 0.5}] [expr {$py2 - 0.5}]
    set b [expr {$bridge / 2.0}]
    set xc [expr {($px1 + $px2) / 2.0}]
    rect m6 [expr {$xc - $b}] [expr {$top - $half - 2.0}] [expr {$xc + $b}] [expr {$py2 - 0.1}]
    port_pad x $px1 $py1 $px2 $py2
}

select clear
save cl
