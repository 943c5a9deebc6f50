# ----------------------------------------------------------------------------
# cccii.tcl   class-AB conveyor, drawn rows over folded rhigh
# ----------------------------------------------------------------------------
# Rows from the bottom: the four rhigh sources as eight folded halves
# (RP0 RP1 RP1 RP0 RN0 RN1 RN1 RN0), the Z mirrors, the X stage with the
# follower, the bias sinks. Devices leave on Metal2 into channels of Metal3
# tracks. Ports are Metal3 pads on the top edge. Four cap_cmim source
# bypasses lie over the rhigh halves, each pair mirrored about an axis, and
# reach their tracks on Metal4. Units are um.

source [file join [file dirname [file normalize [info script]]] guarded_mos.tcl]

load cccii
box values -1000um -1000um 1000um 1000um
select area
delete

namespace eval cccii {

namespace import ::guarded::*

# via area of side a with both metals 0.4 um wider, as in the MIM blocks
proc stack {cut lower upper x y a} {
    set h [expr {$a/2.0}]
    set m [expr {$h+0.4}]
    rect $lower [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect $upper [expr {$x-$m}] [expr {$y-$m}] [expr {$x+$m}] [expr {$y+$m}]
    rect $cut [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}

# Via3 on a Metal3 track, Metal4 landing
# no Metal3 square, since one beside a Via2 landing leaves a notch
proc via3 {x y} {
    rect m4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# Metal4 line along y
proc line4 {x y0 y1} {
    rect m4 [expr {$x-0.3}] [expr {min($y0,$y1)}] [expr {$x+0.3}] [expr {max($y0,$y1)}]
}

# cap_cmim pair mirrored about x = axis, plates from y = ybot
# Bottom plates are bridged on Metal5 and drop to the rail track on the
# axis. Each top plate leaves on TopMetal1 at its inner edge and drops to its
# own track on Metal4.
proc bypass {left right axis ybot rail yleft yright} {
    set plate 11.2
    set xl [expr {$axis-0.5-$plate}]
    set xr [expr {$axis+0.5}]
    foreach {name x} [list $left $xl $right $xr] {
        box values ${x}um ${ybot}um ${x}um ${ybot}um
        magic::gencell sg13g2::cap_cmim $name w 10 l 10
    }
    set ytop [expr {$ybot+$plate}]
    # plates bridged, rail drop
    rect m5 [expr {$axis-0.6}] $ybot [expr {$axis+0.6}] $ytop
    stack via4 m4 m5 $axis [expr {$ytop-0.8}] 0.62
    line4 $axis [expr {$ytop-0.8}] $rail
    via3 $axis $rail
    # top plate straps to islands over the plate edge
    set yi [expr {$ytop+1.51}]
    foreach {x ytrack} [list [expr {$axis-2.3}] $yleft [expr {$axis+2.3}] $yright] {
        rect m6 [expr {$x-1.0}] [expr {$ytop-1.5}] [expr {$x+1.0}] [expr {$yi+0.71}]
        stack via5 m5 m6 $x $yi 0.62
        stack via4 m4 m5 $x $yi 0.62
        line4 $x $yi $ytrack
        via3 $x $ytrack
    }
}

# folded rhigh half: n fingers of full length h, both ends on top
proc snake {cell x0 ybot n h} {
    load $cell
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    set w 0.5
    set pitch 0.98
    set ytop [expr {$ybot+$h}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$x0+$i*$pitch}]
        rect xres $x $ybot [expr {$x+$w}] $ytop
        if {$i < $n-1} {
            if {$i % 2 == 0} {
                rect xres $x $ybot [expr {$x+$pitch+$w}] [expr {$ybot+$w}]
            } else {
                rect xres $x [expr {$ytop-$w}] [expr {$x+$pitch+$w}] $ytop
            }
        }
    }
    foreach x [list $x0 [expr {$x0+($n-1)*$pitch}]] {
        rect poly $x $ytop [expr {$x+$w}] [expr {$ytop+0.43}]
        rect polycont [expr {$x+0.07}] [expr {$ytop+0.2}] [expr {$x+0.43}] [expr {$ytop+0.36}]
        rect m1 [expr {$x+0.02}] [expr {$ytop+0.13}] [expr {$x+0.48}] [expr {$ytop+0.63}]
    }
    # EXTBlock over the whole fold, so the fingers' blocks do not leave notches
    set xlast [expr {$x0+($n-1)*$pitch+$w}]
    set units [units]
    units microns
    property MASKHINTS_EXTBLOCK "[expr {$x0-0.18}] [expr {$ybot-0.18}] [expr {$xlast+0.18}] [expr {$ytop+0.61}]"
    units {*}$units
    save $cell
    load cccii
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
}

# port pad on the top edge, fed from below on Metal2
proc pad {name xc ytop} {
    rect m3 [expr {$xc-1.1}] [expr {$ytop-2.2}] [expr {$xc+1.1}] $ytop
    box values [expr {$xc-0.1}]um [expr {$ytop-1.2}]um [expr {$xc+0.1}]um [expr {$ytop-1.0}]um
    label $name c m3
    via2 $xc [expr {$ytop-1.1}]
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
foreach v {rtop ya yb yc ytop xring xh hp hn cell n h width left right \
        x y k name net g0 g1 ibtrack ybypass} {
    variable $v
}

# floor plan
set rtop  70.33
set ya    [expr {$rtop+9.0}]
set yb    [expr {$ya+9.8}]
set yc    [expr {$yb+13.0}]
set ytop  [expr {$yc+6.7}]
set xring 78.9
proc ra {k} { variable rtop; expr {$rtop+1.5+($k-1)*0.7} }
proc ab {k} { variable ya;   expr {$ya+6.2+($k-1)*0.7} }
proc bc {k} { variable yb;   expr {$yb+7.6+($k-1)*0.7} }

# rhigh halves, 1330 um as two 665 um, 1100 um as two 550 um
# extracted l is area over width: n h + (n - 1) 0.48
set hp 66.07
set hn 68.33
set xh 2.0
foreach {cell n h} [list rhigh_cccii_p0a 10 $hp rhigh_cccii_p1a 10 $hp \
        rhigh_cccii_p1b 10 $hp rhigh_cccii_p0b 10 $hp \
        rhigh_cccii_n0a 8 $hn rhigh_cccii_n1a 8 $hn \
        rhigh_cccii_n1b 8 $hn rhigh_cccii_n0b 8 $hn] {
    snake $cell $xh [expr {$rtop-$h}] $n $h
    set width [expr {($n-1)*0.98+0.5}]
    set left($cell)  [expr {$xh+0.25}]
    set right($cell) [expr {$xh+$width-0.25}]
    set xh [expr {$xh+$width+1.2}]
}

# resistor ends to channel tracks
proc rend {x k} {
    variable rtop
    via1 $x [expr {$rtop+0.42}]
    riser $x [expr {$rtop+0.42}] [ra $k]
    via2 $x [ra $k]
}
rend $left(rhigh_cccii_p0a)  5
rend $right(rhigh_cccii_p0a) 1
rend $left(rhigh_cccii_p1a)  5
rend $right(rhigh_cccii_p1a) 2
rend $left(rhigh_cccii_p1b)  2
rend $right(rhigh_cccii_p1b) 8
rend $left(rhigh_cccii_p0b)  1
rend $right(rhigh_cccii_p0b) 7
rend $left(rhigh_cccii_n0a)  9
rend $right(rhigh_cccii_n0a) 3
rend $left(rhigh_cccii_n1a)  10
rend $right(rhigh_cccii_n1a) 4
rend $left(rhigh_cccii_n1b)  4
rend $right(rhigh_cccii_n1b) 6
rend $left(rhigh_cccii_n0b)  3
rend $right(rhigh_cccii_n0b) 6

# row A: Z mirrors, common centroid with dummies
set x 4.0
foreach name {XMPZD0 XMPZ0a XMPZ1a XMPZ1b XMPZ0b XMPZD1} {
    mos $name pmos 1 4 $x $ya
    set x [expr {$x+5.4}]
}
set x 40.0
foreach name {XMNZD0 XMNZ0a XMNZ1a XMNZ1b XMNZ0b XMNZD1} {
    mos $name nmos 4 1 $x $ya
    set x [expr {$x+2.4}]
}
foreach name {XMPZD0 XMPZD1 XMNZD0 XMNZD1} { dummy $name }

# mirror gates joined on Metal3
set g0 [gvia XMPZ0a]
foreach name {XMPZ1a XMPZ1b} { gvia $name }
set g1 [gvia XMPZ0b]
track [lindex [gtop XMPZ0a] 1] $g0 $g1
set g0 [gvia XMNZ0a]
foreach name {XMNZ1a XMNZ1b} { gvia $name }
set g1 [gvia XMNZ0b]
track [lindex [gtop XMNZ0a] 1] $g0 $g1

# row A stubs: sources down, drains and gate up
foreach {name net} {XMPZ0a 7 XMPZ1a 8 XMPZ1b 8 XMPZ0b 7 \
        XMNZ0a 9 XMNZ1a 10 XMNZ1b 10 XMNZ0b 9} {
    stub $name S down [ra $net]
}
stub XMPZ0a D up [ab 4]
stub XMPZ0a G up [ab 4]
stub XMPZ1a D up [ab 1]
stub XMPZ1b D up [ab 1]
stub XMPZ0b D up [ab 4]
stub XMNZ0a D up [ab 2]
stub XMNZ0a G up [ab 2]
stub XMNZ1a D up [ab 1]
stub XMNZ1b D up [ab 1]
stub XMNZ0b D up [ab 2]

# mirror ring at vdd, from its lower-left corner
via1 4.0 $ya
riser 4.0 [ra 5] $ya
via2 4.0 [ra 5]

# row B: bias sources, follower, X stage and replica
mos XMP0 pmos 1 10 3.0 $yb
mos XMP1 pmos 1 10 14.4 $yb
mos XM2 pmos 5 1 29.4 $yb
mos XM6 pmos 5 1 35.4 $yb
mos XM4 pmos 5 1 41.4 $yb
mos XM3 nmos 5 1 47.4 $yb
mos XM1 nmos 5 1 49.8 $yb
# sources on their rings: vdd, b, a, x
foreach name {XMP0 XMP1 XM2 XM6 XM4} { tie $name S }

stub XMP0 D up [bc 7]
stub XMP0 G up [bc 7]
stub XMP1 D up [bc 2]
stub XMP1 G up [bc 7]
stub XM2 G up [bc 5]
stub XM2 D down [ab 3]
stub XM6 D up [bc 6]
stub XM6 G up [bc 6]
stub XM4 G up [bc 6]
stub XM4 D down [ab 2]
stub XM3 G up [bc 2]
stub XM3 D down [ab 4]
stub XM3 S up [bc 4]
stub XM1 D up [bc 1]
stub XM1 G up [bc 2]
stub XM1 S up [bc 3]

# wells: vdd, b, a, x from the rings' upper-right corners
foreach {x y k} [list 25.8 [expr {$yb+2.18}] 1  31.8 [expr {$yb+6.18}] 2 \
        37.8 [expr {$yb+6.18}] 3  43.8 [expr {$yb+6.18}] 4] {
    via1 $x $y
    riser $x $y [bc $k]
    via2 $x [bc $k]
}

# row C: bias sinks, sources on the ring
mos XMN0 nmos 1 20 2.5 $yc
mos XMN1 nmos 1 20 23.9 $yc
mos XMN2 nmos 1 20 45.3 $yc
foreach name {XMN0 XMN1 XMN2} { tie $name S }
set g0 [gvia XMN0]
gvia XMN1
set g1 [gvia XMN2]
track [lindex [gtop XMN0] 1] $g0 $g1
set ibtrack [expr {$yc+3.2}]
stub XMN0 D up $ibtrack
stub XMN0 G up $ibtrack
stub XMN1 D down [bc 6]
stub XMN2 D down [bc 7]

# channel tracks
track [ra 1] 11.07 33.81
track [ra 2] 21.59 23.29
track [ra 3] 51.19 70.01
track [ra 4] 59.75 61.45
track [ra 5] 1.6 12.77
track [ra 6] 68.31 $xring
track [ra 7] 14.34 42.63
track [ra 8] 19.74 32.11
track [ra 9] 44.33 51.54
track [ra 10] 46.74 52.89
track [ab 1] 15.26 69.9
track [ab 2] 41.86 50.06
track [ab 3] 29.86 $xring
track [ab 4] 9.86 47.86
track [bc 1] 1.6 50.26
track [bc 2] 14.86 51.0
track [bc 3] 37.7 51.74
track [bc 4] 43.8 73.3
track [bc 5] 30.6 76.7
track [bc 6] 24.36 42.6
track [bc 7] 3.46 45.76
track $ibtrack 2.96 13.2

# source bypasses over the rhigh halves, tracks lengthened to the axes
set ybypass 56.8
bypass XCP1 XCP0 22.94 $ybypass [ra 5] [ra 8] [ra 7]
bypass XCN1 XCN0 60.6 $ybypass [ra 6] [ra 10] [ra 9]
track [ra 5] 12.77 22.94
track [ra 6] 60.6 68.31
track [ra 9] 51.54 62.9
track [ra 10] 52.89 58.3

# guard ring and its ties to the row rings
ring 0.2 0.2 $xring [expr {$ytop-0.2}]
foreach y [list [ra 6] [ab 3]] {
    rect m2 [expr {$xring-0.2}] [expr {$y-0.2}] [expr {$xring+0.2}] [expr {$y+0.2}]
    via1 $xring $y
    via2 $xring $y
}
rect m1 54.4 [expr {$ya+2.35}] $xring [expr {$ya+2.65}]
rect m1 52.2 [expr {$yb+2.85}] $xring [expr {$yb+3.15}]
rect m1 0.2 [expr {$yc+0.85}] 2.5 [expr {$yc+1.15}]
rect m1 66.7 [expr {$yc+0.85}] $xring [expr {$yc+1.15}]

# ports
pad vdd 1.6 $ytop
riser 1.6 [ra 5] [expr {$ytop-1.1}]
via2 1.6 [ra 5]
via2 1.6 [bc 1]
pad ib 8.0 $ytop
riser 8.0 $ibtrack [expr {$ytop-1.1}]
via2 8.0 $ibtrack
pad vss 30.0 $ytop
riser 30.0 [expr {$ytop-1.1}] [expr {$ytop-0.2}]
via1 30.0 [expr {$ytop-0.2}]
pad z 69.9 $ytop
riser 69.9 [ab 1] [expr {$ytop-1.1}]
via2 69.9 [ab 1]
pad x 73.3 $ytop
riser 73.3 [bc 4] [expr {$ytop-1.1}]
via2 73.3 [bc 4]
pad y 76.7 $ytop
riser 76.7 [bc 5] [expr {$ytop-1.1}]
via2 76.7 [bc 5]

}

save cccii
