# ----------------------------------------------------------------------------
# core.tcl   drawn core, blocks in one row between two channels
# ----------------------------------------------------------------------------
# The blocks sit in one row, 3 um apart. Their Metal3 pads face a channel
# below the row or one above it. Metal4 stubs run from the pads into the
# channels, Metal5 trunks run along them, and Metal4 risers in the gaps
# between blocks join the two channels. The blocks use Metal1 to Metal3
# only, apart from the MIM plates of cl, cccii, lag_lead and damper and
# their via stacks, which no route crosses.

set here [file dirname [file normalize [info script]]]
foreach block {cl cccii ota lag_lead ota_dual damper} {
    source [file join $here $block.tcl]
}

namespace eval core {
    variable order  {cl cccii ota lag_lead ota_dual damper}
    variable row    40.0    ;# bottom of the block row
    variable gap    3.0     ;# space between blocks
    variable pitch  3.2     ;# trunk pitch
    variable width  1.6     ;# trunk, stub and riser width
    variable cut    0.8     ;# via area, metals 0.4 um wider each side
    variable top    0.0     ;# top of the tallest block, set on placement
    variable left
    variable height
    array set left   {}
    array set height {}

    # pad centres of each block's ports, x and y in the block
    variable pads
    array set pads {
        cl,x        {36.4  96.5}   cl,vss       {36.4  1.3}
        cccii,vdd   {1.6   107.73} cccii,ib     {8.0   107.73}
        cccii,vss   {30.0  107.73} cccii,z      {69.9  107.73}
        cccii,x     {73.3  107.73} cccii,y      {76.7  107.73}
        ota,ib      {10.0  1.1}    ota,vss      {40.0  1.1}
        ota,vdd     {12.0  29.9}   ota,out      {73.0  29.9}
        ota,inp     {76.4  29.9}   ota,inn      {79.8  29.9}
        lag_lead,vz {4.15  36.7}   lag_lead,vss {8.25  1.3}
        lag_lead,s0 {19.11 1.3}    lag_lead,s1  {28.61 1.3}
        lag_lead,s2 {41.01 1.3}    lag_lead,s3  {57.51 1.3}
        ota_dual,inp {1.7  1.0}    ota_dual,inn {4.8   1.0}
        ota_dual,s3 {7.9   1.0}    ota_dual,s2  {11.0  1.0}
        ota_dual,s1 {14.1  1.0}    ota_dual,s0  {22.24 1.0}
        ota_dual,ib {71.32 1.0}    ota_dual,vss {81.0  1.0}
        ota_dual,outn {93.5 1.0}   ota_dual,outp {97.0 1.0}
        ota_dual,vdd {49.2 57.7}
        damper,t1   {3.3   1.3}    damper,t2    {37.1  1.3}
        damper,vss  {67.1  1.3}
    }

    # pads that already land on Metal4 inside their block, where a second
    # Via3 array would sit too close to the block's own
    variable landed {cl,x cl,vss lag_lead,vss damper,t2}
}

# rectangle in microns
proc core::rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square of side w centred on x y
proc core::square {layer x y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via area centred on x y, both metals 0.4 um wider on each side
proc core::via {layer lower upper x y} {
    variable width
    variable cut
    square $lower $x $y $width
    square $upper $x $y $width
    square $layer $x $y $cut
}

# pad centre of a block's port, in the core
proc core::pad {block port} {
    variable pads
    variable left
    variable row
    lassign $pads($block,$port) x y
    list [expr {$left($block) + $x}] [expr {$row + $y}]
}

# lower channel track k, counted down from the row
proc core::low {k} {
    variable row
    variable pitch
    expr {$row - 5.0 - $k * $pitch}
}

# upper channel track k, counted up from the tallest block
proc core::high {k} {
    variable top
    variable pitch
    expr {$top + 5.0 + $k * $pitch}
}

# Metal5 trunk along y from x0 to x1
proc core::trunk {y x0 x1} {
    variable width
    set h [expr {$width / 2.0}]
    rect m5 [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

# Metal4 line along x from y0 to y1
proc core::vertical {x y0 y1} {
    variable width
    set h [expr {$width / 2.0}]
    rect m4 [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

# Metal4 riser from trunk y0 to trunk y1
proc core::riser {x y0 y1} {
    vertical $x $y0 $y1
    via via4 m4 m5 $x $y0
    via via4 m4 m5 $x $y1
}

# Metal4 stub from a block's pad to trunk y; returns the stub's x
proc core::stub {block port y} {
    variable landed
    lassign [pad $block $port] x pad_y
    if {"$block,$port" ni $landed} {
        via via3 m3 m4 $x $pad_y
    }
    vertical $x $pad_y $y
    via via4 m4 m5 $x $y
    return $x
}

# Metal4 stub from a block's pad that ends 3 um outside the block, labelled
# there as a port of the core
proc core::port_stub {block port name} {
    variable row
    variable height
    lassign [pad $block $port] x pad_y
    if {$pad_y - $row > $height($block) / 2} {
        set end [expr {$row + $height($block) + 3.0}]
    } else {
        set end [expr {$row - 3.0}]
    }
    via via3 m3 m4 $x $pad_y
    vertical $x $pad_y $end
    name $name m4 $x $end
}

# label on metal at x y
proc core::name {text layer x y} {
    box values [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    label $text c $layer
}

# riser x in the gap right of a block
proc core::gap_right {block} {
    variable left
    variable gap
    load $block
    select top cell
    lassign [box values] x0 y0 x1 y1
    load core
    expr {$left($block) + $x1 - $x0 + $gap / 2.0}
}

# ---------------------------------------------------------------- placement

load core
select top cell
select area
delete

set core::next 0.0
foreach block $core::order {
    load $block
    select top cell
    lassign [box values] x0 y0 x1 y1
    set core::height($block) [expr {$y1 - $y0}]
    set core::left($block) $core::next
    set core::top [expr {max($core::top, $core::row + $y1 - $y0)}]
    load core
    box values ${core::next}um ${core::row}um ${core::next}um ${core::row}um
    getcell $block
    identify i_$block
    set core::next [expr {$core::next + $x1 - $x0 + $core::gap}]
}

# ---------------------------------------------------------------- lower channel
# Tracks from the row down: vss, s0 to s3, t1, t2, vz, vref.

set y [core::low 0]
set xs {}
foreach block {cl ota lag_lead ota_dual damper} {
    lappend xs [core::stub $block vss $y]
}
set vss_riser [core::gap_right cl]
lappend xs $vss_riser
core::trunk $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
core::name vss m5 [lindex $xs 0] $y

# s0 to s3 switch OTA4's groups only
foreach bit {0 1 2 3} {
    set y [core::low [expr {1 + $bit}]]
    set x [core::stub ota_dual s$bit $y]
    core::trunk $y $x $x
    core::name s$bit m5 $x $y
}

# OTA4's outp is t2 and its outn t1
set y [core::low 5]
core::trunk $y [core::stub ota_dual outn $y] [core::stub damper t1 $y]
core::name t1 m5 [lindex [core::pad damper t1] 0] $y
set y [core::low 6]
core::trunk $y [core::stub ota_dual outp $y] [core::stub damper t2 $y]
core::name t2 m5 [lindex [core::pad damper t2] 0] $y

set vz_riser [core::gap_right lag_lead]
set vz_low [core::low 7]
core::trunk $vz_low $vz_riser [core::stub ota_dual inp $vz_low]

set vref_riser [core::gap_right ota]
set vref_low [core::low 8]
core::trunk $vref_low $vref_riser [core::stub ota_dual inn $vref_low]

# ---------------------------------------------------------------- upper channel
# Tracks from the row up: vdd, vss, vz, vref, x.

set y [core::high 0]
set xs {}
foreach block {cccii ota ota_dual} {
    lappend xs [core::stub $block vdd $y]
}
core::trunk $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
core::name vdd m5 [lindex $xs 0] $y

set y [core::high 1]
core::trunk $y $vss_riser [core::stub cccii vss $y]
core::riser $vss_riser [core::low 0] $y

set y [core::high 2]
set xs [list [core::stub cccii z $y] [core::stub ota out $y] [core::stub lag_lead vz $y] $vz_riser]
core::trunk $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
core::riser $vz_riser $vz_low $y
core::name vz m5 [lindex $xs 0] $y

set y [core::high 3]
core::trunk $y [core::stub ota inp $y] $vref_riser
core::riser $vref_riser $vref_low $y
core::name vref m5 $vref_riser $y

# X, short and away from the other trunks, since it carries C_L
set y [core::high 4]
core::trunk $y [core::stub cl x $y] [core::stub cccii x $y]
core::name x m5 [lindex [core::pad cl x] 0] $y

# ---------------------------------------------------------------- ports alone

core::port_stub cccii y  vy
core::port_stub cccii ib ib0
core::port_stub ota   ib ib3
core::port_stub ota   inn vz_fb
core::port_stub ota_dual ib ib4

# C_e section bits
foreach bit {0 1 2 3} {
    core::port_stub lag_lead s$bit c$bit
}

save core
gds write core_magic.gds
quit -noprompt
