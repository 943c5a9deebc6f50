# ----------------------------------------------------------------------------
# ota_dual.tcl   OTA4 layout, sliced pair with two outputs
# ----------------------------------------------------------------------------
# Draws the cell ota_dual of spice/ota_dual.sp from the kit's hv MOS
# generators. Rows from the top: the pmos diodes and copies in one n-well,
# six Metal3 buses, the fifteen unit pairs beside the sinks, the unit
# switches under their pairs, the tail row turned on its side under the
# sinks, and the four 100 um bleeds along the bottom edge under the pads.
# Metal2 runs vertical and Metal3 horizontal, gate rails are Metal1.
# Ports are Metal3 pads on the bottom edge, vdd on the top edge.

namespace eval ota_dual {

# micron argument
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with metal endcaps
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# via2 with metal endcaps
proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# tap strip: diffusion, contact row and Metal1
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect m1 [expr {$x1 + 0.1}] [expr {$yc - 0.2}] [expr {$x2 - 0.1}] [expr {$yc + 0.2}]
        rect $cont [expr {$x1 + 0.2}] [expr {$yc - 0.1}] [expr {$x2 - 0.2}] [expr {$yc + 0.1}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect m1 [expr {$xc - 0.2}] [expr {$y1 + 0.1}] [expr {$xc + 0.2}] [expr {$y2 - 0.1}]
        rect $cont [expr {$xc - 0.1}] [expr {$y1 + 0.2}] [expr {$xc + 0.1}] [expr {$y2 - 0.2}]
    }
}

# tap ring 0.6 um wide
proc ring {diff cont x1 y1 x2 y2} {
    tap $diff $cont $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tap $diff $cont $x1 [expr {$y2 - 0.6}] $x2 $y2
    tap $diff $cont $x1 $y1 [expr {$x1 + 0.6}] $y2
    tap $diff $cont [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# device centred at x y, turned by angle
proc device {name type x y angle args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type $name {*}$args
    select cell $name
    if {$angle != 0} {
        rotate $angle
        select cell $name
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    if {abs($dx) > 0.001} {move e [um $dx]}
    if {abs($dy) > 0.001} {move n [um $dy]}
    select clear
}

# Metal3 port pad, 2 um square
proc pad {name x0 y0} {
    rect m3 $x0 $y0 [expr {$x0 + 2.0}] [expr {$y0 + 2.0}]
    rect m2 [expr {$x0 + 0.4}] [expr {$y0 + 0.4}] [expr {$x0 + 1.6}] [expr {$y0 + 1.6}]
    rect via2 [expr {$x0 + 0.5}] [expr {$y0 + 0.5}] [expr {$x0 + 1.5}] [expr {$y0 + 1.5}]
    box values [um $x0] [um $y0] [um [expr {$x0 + 2.0}]] [um [expr {$y0 + 2.0}]]
    label $name c m3
    select area label
    port make
    select clear
}

# binary group of unit k, spread about the row centre
proc group {k} {
    set position [expr {$k + 1}]
    set bit 3
    while {$position % 2 == 0} {
        set position [expr {$position / 2}]
        incr bit -1
    }
    return $bit
}

# finger and strip x from the row centre in the caller
proc pmos_gate  {g} {upvar xp xp; expr {$xp + ($g - 9.5) * 4.38}}
proc pmos_strip {s} {upvar xp xp; expr {$xp + ($s - 10) * 4.38}}
proc sink_gate  {g} {upvar xs xs; expr {$xs + ($g - 5.5) * 4.38}}
proc sink_strip {s} {upvar xs xs; expr {$xs + ($s - 6) * 4.38}}
proc pair_gate  {f} {upvar xa xa; expr {$xa + ($f - 14.5) * 1.08}}
proc pair_strip {s} {upvar xa xa; expr {$xa + ($s - 15) * 1.08}}

proc draw {} {
    set saved_units [units]
    units microns

    # fresh cell
    # A cell already in memory or on disk is emptied, instances by name:
    # gencell keeps the orientation of an instance name it finds.
    load ota_dual
    foreach instance [cellname list childinst ota_dual] {
        select cell $instance
        delete
    }
    box values -1000um -1000um 1000um 1000um
    select area
    delete
    select clear

    # bleed gate length and row
    set lb 100.0
    set xb 1.4
    set yb 1.6
    set pb 1.22

    # outline
    # The bleeds set the width, their gate between the two rings.
    set width  [expr {$xb + $lb + 2.2}]
    set height 58.7

    # row centres
    set xa 22.0
    set ya 23.8
    set xs 68.65
    set ys 24.8
    set xp 49.2
    set yp 47.4
    set ysw 10.25
    set yt 10.8

    # bus heights
    array set bus [list \
        d2   [expr {$yp - 14.8}] \
        d1   [expr {$yp - 13.7}] \
        n1   [expr {$yp - 12.6}] \
        n2   [expr {$yp - 11.5}] \
        outn [expr {$yp - 10.4}] \
        outp [expr {$yp - 9.3}]]

    # switch rail heights
    array set rail [list \
        tail [expr {$ysw - 2.5}] \
        3    [expr {$ysw - 3.5}] \
        2    [expr {$ysw - 4.5}] \
        1    [expr {$ysw - 5.5}] \
        0    [expr {$ysw - 6.5}]]

    # group source bus heights
    array set gbus [list \
        3 [expr {$ya - 8.6}] \
        2 [expr {$ya - 9.6}] \
        1 [expr {$ya - 10.6}]]

    # ---------------------------------------------------------------- devices

    # unit pairs, 30 fingers ABBA
    device pair sg13_hv_nmos $xa $ya 0 w 14 l 0.7 nf 30 guard 0 viagate 0
    device pair_dummy_left  sg13_hv_nmos [expr {$xa - 17.44}] $ya 0 \
        w 14 l 0.7 nf 1 guard 0 viagate 0
    device pair_dummy_right sg13_hv_nmos [expr {$xa + 17.44}] $ya 0 \
        w 14 l 0.7 nf 1 guard 0 viagate 0

    # unit switches, drain under the unit's source strip
    for {set k 0} {$k < 15} {incr k} {
        set xsw($k) [expr {$xa + ($k - 7) * 2.16 + 0.44}]
        device switch_$k sg13_hv_nmos $xsw($k) $ysw 0 w 2 l 0.5 nf 1 guard 0 viagate 0
    }

    # pmos units: dummy MP3 MP4 MP1a MP2a MP2b MP1b MP5 MP6 dummy
    device pmos sg13_hv_pmos $xp $yp 0 w 12 l 4 nf 20 guard 0 viagate 0

    # sinks: dummy MN3 MN4 MN5 MN2 dummy
    device sink sg13_hv_nmos $xs $ys 0 w 12 l 4 nf 12 guard 0 viagate 0

    # tail on its side: dummy, six MN1 units, MN0, six MN1 units, dummy
    set tail_units 15
    set diode 7
    for {set i 0} {$i < $tail_units} {incr i} {
        set xt($i) [expr {$xs + ($i - $diode) * 2.69}]
        device tail_$i sg13_hv_nmos $xt($i) $yt 270 w 1.35 l 8 nf 1 guard 0 viagate 0
    }
    set tail_last [expr {$tail_units - 2}]

    # bleeds lying along x, drain at the right end
    # The generator's end vias would crowd the inp riser, so they are left
    # out and the drain's via stack is drawn here.
    for {set k 0} {$k < 4} {incr k} {
        set ybl($k) [expr {$yb + $k * $pb}]
        device bleed_$k sg13_hv_nmos [expr {$xb + $lb / 2.0 + 0.34}] $ybl($k) 0 \
            w 0.3 l $lb nf 1 guard 0 viagate 0 viasrc 0 viadrn 0
    }

    # ---------------------------------------------------------------- wells and taps

    # substrate guard ring
    # Its thick-oxide marker grows 0.27 um, so the diffusion sits that far
    # inside the outline and its Metal1 reaches the outline.
    ring hvpsd hvpsc 0.27 0.27 [expr {$width - 0.27}] [expr {$height - 0.27}]
    rect m1 0 0 $width 0.77
    rect m1 0 [expr {$height - 0.77}] $width $height
    rect m1 0 0 0.77 $height
    rect m1 [expr {$width - 0.77}] 0 $width $height

    # pmos n-well and vdd ring
    rect nwell [expr {$xp - 46.25}] [expr {$yp - 8.9}] [expr {$xp + 46.25}] [expr {$yp + 8.9}]
    ring hvnsd hvnsc [expr {$xp - 45.55}] [expr {$yp - 8.2}] [expr {$xp + 45.55}] [expr {$yp + 8.2}]

    # middle tap, down to above the bleeds
    tap hvpsd hvpsc 40.8 [expr {$ybl(3) + 1.1}] 41.4 [expr {$ya + 7.3}]

    # tap under the pair row, left ring to the middle tap
    # The middle of the row lay at the edge of LU.b's reach otherwise.
    tap hvpsd hvpsc 0.27 [expr {$ya - 9.4}] 41.4 [expr {$ya - 8.8}]

    # tap under the sinks to the right ring
    tap hvpsd hvpsc 40.8 [expr {$ys - 8.0}] [expr {$width - 0.27}] [expr {$ys - 7.4}]

    # ---------------------------------------------------------------- pmos row

    set pmos_drain_net {vdd outp outn d1 d2 d2 d1 n2 n1 vdd}
    set pmos_gate_net  {vdd d1 d2 d1 d2 d2 d1 d2 d1 vdd}
    set pmos_diode {3 4 5 6}

    # gate rails, d1 above and d2 below
    rect m1 [expr {[pmos_gate 2] - 1.98}] [expr {$yp + 6.6}] \
        [expr {[pmos_gate 17] + 1.98}] [expr {$yp + 7.1}]
    rect m1 [expr {[pmos_gate 4] - 1.98}] [expr {$yp - 7.1}] \
        [expr {[pmos_gate 15] + 1.98}] [expr {$yp - 6.6}]

    for {set u 0} {$u < 10} {incr u} {
        set g0 [pmos_gate [expr {2 * $u}]]
        set g1 [pmos_gate [expr {2 * $u + 1}]]
        set xd [pmos_strip [expr {2 * $u + 1}]]
        set net [lindex $pmos_drain_net $u]
        set gate [lindex $pmos_gate_net $u]
        if {$gate eq "vdd"} {
            # dummy gate to the vdd ring
            rect m1 [expr {$g0 - 1.98}] [expr {$yp + 6.14}] [expr {$g1 + 1.98}] [expr {$yp + 7.75}]
            continue
        }
        if {$gate eq "d1"} {
            set y1 [expr {$yp + 6.14}]
            set y2 [expr {$yp + 6.7}]
            set yv [expr {$yp + 6.45}]
        } else {
            set y1 [expr {$yp - 6.7}]
            set y2 [expr {$yp - 6.14}]
            set yv [expr {$yp - 6.45}]
        }
        if {$u in $pmos_diode} {
            # diode, gate block on the drain strip
            rect m1 [expr {$g0 - 1.98}] $y1 [expr {$g1 + 1.98}] $y2
            via1 $xd $yv
            rect m2 [expr {$xd - 0.1}] [expr {$yp - 6.0}] [expr {$xd + 0.1}] [expr {$yp + 6.61}]
        } else {
            rect m1 [expr {$g0 - 1.0}] $y1 [expr {$g0 + 1.0}] $y2
            rect m1 [expr {$g1 - 1.0}] $y1 [expr {$g1 + 1.0}] $y2
        }
        # drain down to its bus
        set yb $bus($net)
        rect m2 [expr {$xd - 0.1}] [expr {$yb - 0.16}] [expr {$xd + 0.1}] [expr {$yp - 5.9}]
        via2 $xd $yb
    }

    # sources and dummy drains to the vdd ring
    for {set s 0} {$s <= 20} {incr s} {
        if {$s % 2 == 1 && $s != 1 && $s != 19} {continue}
        set x [pmos_strip $s]
        rect m2 [expr {$x - 0.1}] [expr {$yp + 5.9}] [expr {$x + 0.1}] [expr {$yp + 7.9}]
        via1 $x [expr {$yp + 7.9}]
    }

    # ---------------------------------------------------------------- sink row

    set sink_drain_net {vss outp n1 outn n2 vss}
    set sink_gate_net  {vss n2 n1 n1 n2 vss}
    set sink_diode {2 4}

    # gate rails, n2 above and n1 below
    rect m1 [expr {[sink_gate 2] - 1.98}] [expr {$ys + 6.6}] \
        [expr {[sink_gate 9] + 1.98}] [expr {$ys + 7.1}]
    rect m1 [expr {[sink_gate 4] - 1.98}] [expr {$ys - 7.1}] \
        [expr {[sink_gate 7] + 1.98}] [expr {$ys - 6.6}]

    for {set u 0} {$u < 6} {incr u} {
        set g0 [sink_gate [expr {2 * $u}]]
        set g1 [sink_gate [expr {2 * $u + 1}]]
        set xd [sink_strip [expr {2 * $u + 1}]]
        set net [lindex $sink_drain_net $u]
        set gate [lindex $sink_gate_net $u]
        if {$gate eq "vss"} {
            # dummy gate to the tap below
            rect m1 [expr {$g0 - 1.98}] [expr {$ys - 7.55}] [expr {$g1 + 1.98}] [expr {$ys - 6.14}]
            continue
        }
        if {$gate eq "n2"} {
            set y1 [expr {$ys + 6.14}]
            set y2 [expr {$ys + 6.7}]
            set yv [expr {$ys + 6.45}]
        } else {
            set y1 [expr {$ys - 6.7}]
            set y2 [expr {$ys - 6.14}]
            set yv [expr {$ys - 6.45}]
        }
        if {$u in $sink_diode} {
            rect m1 [expr {$g0 - 1.98}] $y1 [expr {$g1 + 1.98}] $y2
            via1 $xd $yv
            rect m2 [expr {$xd - 0.1}] [expr {$ys - 6.61}] [expr {$xd + 0.1}] [expr {$ys + 6.0}]
        } else {
            rect m1 [expr {$g0 - 1.0}] $y1 [expr {$g0 + 1.0}] $y2
            rect m1 [expr {$g1 - 1.0}] $y1 [expr {$g1 + 1.0}] $y2
        }
        # drain up to its bus
        set yb $bus($net)
        rect m2 [expr {$xd - 0.1}] [expr {$ys + 5.9}] [expr {$xd + 0.1}] [expr {$yb + 0.16}]
        via2 $xd $yb
    }

    # sources and dummy drains to the tap below
    for {set s 0} {$s <= 12} {incr s} {
        if {$s % 2 == 1 && $s != 1 && $s != 11} {continue}
        set x [sink_strip $s]
        rect m2 [expr {$x - 0.1}] [expr {$ys - 7.7}] [expr {$x + 0.1}] [expr {$ys - 5.9}]
        via1 $x [expr {$ys - 7.7}]
    }

    # ---------------------------------------------------------------- pair row

    # inp rail above, inn rail below
    rect m1 1.3 [expr {$ya + 7.6}] [expr {[pair_gate 28] + 0.33}] [expr {$ya + 8.0}]
    rect m1 2.3 [expr {$ya - 8.0}] [expr {[pair_gate 29] + 0.33}] [expr {$ya - 7.6}]

    # A gates up to inp, B gates down to inn
    for {set f 0} {$f < 30} {incr f} {
        set k [expr {$f / 2}]
        set x [pair_gate $f]
        if {($k % 2) == ($f % 2)} {
            rect m1 [expr {$x - 0.33}] [expr {$ya + 7.14}] [expr {$x + 0.33}] [expr {$ya + 7.7}]
        } else {
            rect m1 [expr {$x - 0.33}] [expr {$ya - 7.7}] [expr {$x + 0.33}] [expr {$ya - 7.14}]
        }
    }

    # drains up to d1 and d2
    for {set s 0} {$s <= 30} {incr s 2} {
        set x [pair_strip $s]
        if {$s % 4 == 0} {set yb $bus(d1)} else {set yb $bus(d2)}
        rect m2 [expr {$x - 0.1}] [expr {$ya + 6.9}] [expr {$x + 0.1}] [expr {$yb + 0.16}]
        via2 $x $yb
    }

    # sources down to the group bus and the unit switch
    for {set k 0} {$k < 15} {incr k} {
        set x [pair_strip [expr {2 * $k + 1}]]
        set bit [group $k]
        rect m2 [expr {$x - 0.1}] [expr {$ysw + 0.9}] [expr {$x + 0.1}] [expr {$ya - 6.9}]
        if {$bit > 0} {via2 $x $gbus($bit)}
        lappend members($bit) $k
    }
    foreach bit {3 2 1} {
        set x1 [pair_strip [expr {2 * [lindex $members($bit) 0] + 1}]]
        set x2 [pair_strip [expr {2 * [lindex $members($bit) end] + 1}]]
        rect m3 [expr {$x1 - 0.25}] [expr {$gbus($bit) - 0.25}] \
            [expr {$x2 + 0.25}] [expr {$gbus($bit) + 0.25}]
    }

    # end dummies, gate and strips to vss
    # Their neighbours' strips are signal nets, so the dummies sit on their own
    # diffusion.
    foreach {x side} [list [expr {$xa - 17.44}] left [expr {$xa + 17.44}] right] {
        rect m1 [expr {$x - 0.69}] [expr {$ya + 6.8}] [expr {$x + 0.69}] [expr {$ya + 7.3}]
        if {$side eq "left"} {
            rect m1 0.4 [expr {$ya - 0.3}] [expr {$x - 0.5}] [expr {$ya + 0.3}]
        } else {
            rect m1 [expr {$x + 0.5}] [expr {$ya - 0.3}] 41.3 [expr {$ya + 0.3}]
        }
    }

    # ---------------------------------------------------------------- switches

    for {set k 0} {$k < 15} {incr k} {
        set x $xsw($k)
        set bit [group $k]
        # gate to its select rail
        rect m1 [expr {$x - 0.36}] [expr {$ysw - 1.91}] [expr {$x - 0.04}] [expr {$ysw - 1.14}]
        rect via1 [expr {$x - 0.3}] [expr {$ysw - 1.85}] [expr {$x - 0.1}] [expr {$ysw - 1.65}]
        rect m2 [expr {$x - 0.35}] [expr {$rail($bit) - 0.16}] [expr {$x - 0.05}] [expr {$ysw - 1.59}]
        via2 [expr {$x - 0.2}] $rail($bit)
        # unused top gate contact, Metal1 grown to its least area
        rect m1 [expr {$x - 0.23}] [expr {$ysw + 1.14}] [expr {$x + 0.23}] [expr {$ysw + 1.4}]
        # source to the tail rail
        rect m2 [expr {$x + 0.34}] [expr {$rail(tail) - 0.16}] [expr {$x + 0.54}] [expr {$ysw - 0.9}]
        via2 [expr {$x + 0.44}] $rail(tail)
    }

    # select rails
    foreach bit {3 2 1 0} {
        set x1 [expr {$xsw([lindex $members($bit) 0]) - 0.45}]
        set x2 [expr {$xsw([lindex $members($bit) end]) + 0.05}]
        rect m3 $x1 [expr {$rail($bit) - 0.25}] $x2 [expr {$rail($bit) + 0.25}]
    }

    # tail rail, down beside the middle tap to the tail row
    rect m3 [expr {$xsw(0) + 0.28}] [expr {$rail(tail) - 0.25}] 40.05 [expr {$rail(tail) + 0.25}]
    rect m3 39.55 [expr {$rail(0) - 0.25}] 40.05 [expr {$rail(tail) + 0.25}]
    rect m3 39.55 [expr {$rail(0) - 0.25}] [expr {$xt($tail_last) + 0.3}] [expr {$rail(0) + 0.25}]

    # ---------------------------------------------------------------- tail row

    # gates joined between neighbours
    for {set i 1} {$i < $tail_last} {incr i} {
        rect m1 [expr {$xt($i) + 0.815}] [expr {$yt - 0.5}] \
            [expr {$xt([expr {$i + 1}]) - 0.815}] [expr {$yt + 0.5}]
    }

    # MN0 diode
    rect m1 [expr {$xt($diode) + 0.4}] [expr {$yt - 4.34}] [expr {$xt($diode) + 0.975}] $yt

    # dummies, gate and strips to vss
    set left_dummy $xt(0)
    set right_dummy $xt([expr {$tail_units - 1}])
    rect m1 [expr {$left_dummy - 0.975}] [expr {$yt - 4.34}] \
        [expr {$left_dummy - 0.4}] [expr {$yt + 4.34}]
    rect m1 [expr {$right_dummy + 0.4}] [expr {$yt - 4.34}] \
        [expr {$right_dummy + 0.975}] [expr {$yt + 4.34}]

    for {set i 0} {$i < $tail_units} {incr i} {
        set x $xt($i)
        # source up to the tap under the sinks
        rect m2 [expr {$x - 0.15}] [expr {$yt + 4.09}] [expr {$x + 0.15}] [expr {$ys - 7.7}]
        via1 $x [expr {$ys - 7.7}]
        # drain down to the tail rail
        if {$i > 0 && $i < $tail_units - 1 && $i != $diode} {
            rect m2 [expr {$x - 0.15}] [expr {$rail(0) - 0.16}] [expr {$x + 0.15}] [expr {$yt - 4.09}]
            via2 $x $rail(0)
        }
    }

    # ---------------------------------------------------------------- bleeds

    # g0 leaves unit 7's source riser on a track under the group buses
    set gy(0) [expr {$gbus(1) - 1.0}]
    via2 [pair_strip 15] $gy(0)
    foreach bit {1 2 3} {
        set gy($bit) $gbus($bit)
    }

    # drains up the right strip to their group tracks
    # Each drain reaches its riser on Metal3 right of the outp pad.
    set xd [expr {$xb + $lb + 0.79}]
    for {set k 0} {$k < 4} {incr k} {
        set y $ybl($k)
        set xr [expr {98.9 + $k * 0.6}]
        # source to the left ring
        rect m1 0.5 [expr {$y - 0.105}] [expr {$xb + 0.28}] [expr {$y + 0.105}]
        # drain via stack, Metal2 long enough for its least area
        rect m1 [expr {$xb + $lb + 0.4}] [expr {$y - 0.105}] [expr {$xd + 0.16}] [expr {$y + 0.105}]
        via1 $xd $y
        rect m2 [expr {$xd - 0.16}] [expr {$y - 0.25}] [expr {$xd + 0.16}] [expr {$y + 0.25}]
        via2 $xd $y
        rect m3 [expr {$xr - 0.16}] [expr {$y - 0.15}] $xd [expr {$y + 0.15}]
        via2 $xr $y
        rect m2 [expr {$xr - 0.1}] $y [expr {$xr + 0.1}] $gy($k)
        via2 $xr $gy($k)
        rect m3 [pair_strip 15] [expr {$gy($k) - 0.15}] $xr [expr {$gy($k) + 0.15}]
    }

    # ---------------------------------------------------------------- ports

    # inp
    via1 1.7 [expr {$ya + 7.8}]
    rect m2 1.5 0.4 1.9 [expr {$ya + 7.96}]
    pad inp 0.7 0

    # inn
    via1 2.7 [expr {$ya - 7.8}]
    rect m2 2.5 2.5 2.9 [expr {$ya - 7.64}]
    rect m2 2.5 2.5 5.0 2.9
    rect m2 4.6 1.5 5.0 2.9
    pad inn 3.8 0

    # s3 from unit 0's gate column
    set x [expr {$xsw(0) - 0.2}]
    rect m2 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] $rail(3)
    rect m2 [expr {$x - 0.15}] 0.4 7.5 1.6
    pad s3 6.9 0

    # s2 from unit 1's gate column
    set x [expr {$xsw(1) - 0.2}]
    rect m2 [expr {$x - 0.15}] 2.5 [expr {$x + 0.15}] $rail(2)
    rect m2 [expr {$x - 0.15}] 2.5 11.2 2.9
    rect m2 10.8 1.5 11.2 2.9
    pad s2 10.0 0

    # s1 from unit 3's gate column
    set x [expr {$xsw(3) - 0.2}]
    rect m2 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] $rail(1)
    pad s1 13.1 0

    # s0 from unit 7's gate column
    set x [expr {$xsw(7) - 0.2}]
    rect m2 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] $rail(0)
    pad s0 [expr {$x - 1.0}] 0

    # ib from the gate link of MN0 and its right neighbour, down past the
    # bleeds' top gate contacts
    set x [expr {($xt($diode) + $xt([expr {$diode + 1}])) / 2.0}]
    via1 $x $yt
    rect m2 [expr {$x - 0.15}] 0.4 [expr {$x + 0.15}] [expr {$yt + 0.16}]
    for {set k 0} {$k < 4} {incr k} {
        via1 $x [expr {$ybl($k) + 0.37}]
    }
    pad ib [expr {$x - 1.0}] 0

    # vss on the bottom ring
    via1 81.0 0.57
    rect m2 80.8 0.41 81.2 1.6
    pad vss 80.0 0

    # outn down the right side
    rect m2 95.8 2.5 96.2 [expr {$bus(outn) + 0.16}]
    via2 96.0 $bus(outn)
    rect m2 93.3 2.5 96.2 2.9
    rect m2 93.3 1.5 93.7 2.9
    pad outn 92.5 0

    # outp down the right side
    rect m2 96.8 0.4 97.2 [expr {$bus(outp) + 0.16}]
    via2 97.0 $bus(outp)
    pad outp 96.0 0

    # vdd from the n-well ring
    rect m2 48.9 [expr {$yp + 7.74}] 49.5 [expr {$height - 1.4}]
    pad vdd 48.2 [expr {$height - 2.0}]

    # buses
    foreach {net x1 x2} {
        d2   7.7  53.8
        d1   5.6  62.5
        n1   64.0 80.1
        n2   70.9 82.0
        outn 27.1 96.3
        outp 18.3 97.3
    } {
        rect m3 $x1 [expr {$bus($net) - 0.3}] $x2 [expr {$bus($net) + 0.3}]
    }

    select clear
    box values 0 0 0 0
    units {*}$saved_units
    save ota_dual
}

draw

}
