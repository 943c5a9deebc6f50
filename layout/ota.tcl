# ----------------------------------------------------------------------------
# ota.tcl   OTA3, pair over tail, mirror on top
# ----------------------------------------------------------------------------
# Rows from the bottom: the tail sinks side by side, the input pair and the
# mirror, each common-centroid with dummies. Devices leave on Metal2 into
# channels of Metal3 tracks. ib and vss pads sit on the bottom edge, the
# others on the top edge. Units are um.

source [file join [file dirname [file normalize [info script]]] guarded_mos.tcl]

load ota
box values -1000um -1000um 1000um 1000um
select area
delete

namespace eval ota {

namespace import ::guarded::*

# port pad, lower edge at y0, fed on Metal2
proc pad {name xc y0} {
    rect m3 [expr {$xc-1.1}] $y0 [expr {$xc+1.1}] [expr {$y0+2.2}]
    box values [expr {$xc-0.1}]um [expr {$y0+1.0}]um [expr {$xc+0.1}]um [expr {$y0+1.2}]um
    label $name c m3
    via2 $xc [expr {$y0+1.1}]
}

# p+ substrate ring 0.4 um wide, centre line given
# 0.4 um keeps its thick-oxide marker over TGO.f
proc ring {x0 y0 x1 y1} {
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect hvpsd [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
        rect m1 [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
        rect hvpsc [expr {$a+0.3}] [expr {$b-0.08}] [expr {$c-0.3}] [expr {$d+0.08}]
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect hvpsd [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
        rect m1 [expr {$a-0.2}] [expr {$b-0.2}] [expr {$c+0.2}] [expr {$d+0.2}]
        rect hvpsc [expr {$a-0.08}] [expr {$b+0.3}] [expr {$c+0.08}] [expr {$d-0.3}]
    }
}


# namespace variables, so that no global of the session is touched
foreach v {yt yp ym ytop xring x name g0 g1 ibtrack} {
    variable $v
}

# floor plan
set yt    5.0
set yp    10.6
set ym    23.6
set ytop  31.0
set xring 87.6
proc tp {k} { expr {8.5+($k-1)*0.7} }
proc pm {k} { expr {20.8+($k-1)*0.7} }
set ibtrack 3.5

# tail sinks side by side, sources on the ring
mos XMN0 nmos 1 40 2.5 $yt
mos XMN1 nmos 1 40 43.9 $yt
foreach name {XMN0 XMN1} { tie $name S }
stub XMN0 D down $ibtrack
stub XMN0 G down $ibtrack
stub XMN1 G down $ibtrack
stub XMN1 D up [tp 1]

# input pair, common centroid with dummies
set x 28.0
foreach name {XM1D0 XM1a XM2a XM2b XM1b XM1D1} {
    mos $name nmos 8 4 $x $yp
    set x [expr {$x+5.4}]
}
foreach name {XM1D0 XM1D1} { dummy $name }
# inp on the top pads, inn on the bottom pads
set g0 [gvia XM1a]
set g1 [gvia XM1b]
track [lindex [gtop XM1a] 1] $g0 $g1
set g0 [gvia XM2a bottom]
set g1 [gvia XM2b bottom]
track [expr {$yp+0.37}] $g0 $g1
foreach name {XM1a XM2a XM2b XM1b} { stub $name S down [tp 1] }
stub XM1a D up [pm 1]
stub XM2a D up [pm 2]
stub XM2b D up [pm 2]
stub XM1b D up [pm 1]
stub XM1a G up [pm 3]
stub XM2a G down [tp 2]

# mirror, common centroid with dummies, sources on the vdd ring
set x 12.0
foreach name {XMPD0 XMP1a XMP2a XMP2b XMP1b XMPD1} {
    mos $name pmos 2 8 $x $ym
    set x [expr {$x+9.4}]
}
foreach name {XMPD0 XMPD1} { dummy $name }
foreach name {XMP1a XMP2a XMP2b XMP1b} { tie $name S }
set g0 [gvia XMP1a bottom]
foreach name {XMP2a XMP2b} { gvia $name bottom }
set g1 [gvia XMP1b bottom]
track [expr {$ym+0.37}] $g0 $g1
stub XMP1a G down [pm 1]
stub XMP1a D down [pm 1]
stub XMP2a D down [pm 2]
stub XMP2b D down [pm 2]
stub XMP1b D down [pm 1]

# channel tracks
track $ibtrack 2.96 64.6
track [tp 1] 38.34 54.54
track [tp 2] 41.5 79.8
track [pm 1] 21.86 50.06
track [pm 2] 31.26 73.0
track [pm 3] 36.1 76.4

# guard ring and its ties to the row rings
ring 0.2 0.2 $xring [expr {$ytop-0.2}]
rect m1 0.2 [expr {$yt+0.85}] 2.5 [expr {$yt+1.15}]
rect m1 85.3 [expr {$yt+0.85}] $xring [expr {$yt+1.15}]
rect m1 60.4 [expr {$yp+0.85}] $xring [expr {$yp+1.15}]

# ports
pad ib 10.0 0.0
riser 10.0 1.1 $ibtrack
via2 10.0 $ibtrack
pad vss 40.0 0.0
riser 40.0 0.2 1.1
via1 40.0 0.2
pad vdd 12.0 [expr {$ytop-2.2}]
riser 12.0 [expr {$ym+3.18}] [expr {$ytop-1.1}]
via1 12.0 [expr {$ym+3.18}]
pad out 73.0 [expr {$ytop-2.2}]
riser 73.0 [pm 2] [expr {$ytop-1.1}]
via2 73.0 [pm 2]
pad inp 76.4 [expr {$ytop-2.2}]
riser 76.4 [pm 3] [expr {$ytop-1.1}]
via2 76.4 [pm 3]
pad inn 79.8 [expr {$ytop-2.2}]
riser 79.8 [tp 2] [expr {$ytop-1.1}]
via2 79.8 [tp 2]

}

save ota
