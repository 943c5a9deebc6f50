# ----------------------------------------------------------------------------
# guarded_mos.tcl   hv MOS in own guard rings, stubs and ties
# ----------------------------------------------------------------------------
# Shared by cccii.tcl and ota.tcl, whose namespaces import these procs.
# Every device comes from the kit's generator with its own substrate ring,
# and neighbouring rings are shared. Units are um.

namespace eval guarded {
    namespace export rect via2 via1 track riser mos stub tie dummy gtop gvia
    variable dev

    # box in um
    proc rect {layer x0 y0 x1 y1} {
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }

    # Via2 with Metal2 and Metal3 landings
    proc via2 {x y} {
        rect m2 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
        rect m3 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
        rect via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }

    # Via1 with Metal1 and Metal2 landings
    proc via1 {x y} {
        rect m1 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
        rect m2 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
        rect via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }

    # Metal3 track
    proc track {y x0 x1} {
        rect m3 [expr {$x0-0.17}] [expr {$y-0.15}] [expr {$x1+0.17}] [expr {$y+0.15}]
    }

    # Metal2 riser
    proc riser {x y0 y1 {half 0.1}} {
        rect m2 [expr {$x-$half}] $y0 [expr {$x+$half}] $y1
    }

    # hv MOS with its own guard ring, origin at the ring's lower-left contact
    proc mos {name type w l x y} {
        variable dev
        box values ${x}um ${y}um ${x}um ${y}um
        magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf 1 guard 1
        set dev($name) [list $w $l $x $y]
    }

    # terminal stub: D, S or G, up or down, to a track at ytrack
    proc stub {name term dir ytrack} {
        variable dev
        lassign $dev($name) w l x y
        switch $term {
            D { set xc [expr {$x+0.46}] }
            S { set xc [expr {$x+$l+0.94}] }
            G { set xc [expr {$x+0.7+$l/2.0}] }
        }
        if {$term eq "G"} {
            if {$dir eq "up"} {
                riser $xc [expr {$y+$w+0.665}] $ytrack 0.15
            } else {
                riser $xc $ytrack [expr {$y+0.515}] 0.15
            }
        } elseif {$dir eq "up"} {
            riser $xc [expr {$y+$w+0.4}] $ytrack
        } else {
            riser $xc $ytrack [expr {$y+0.8}]
        }
        via2 $xc $ytrack
        return $xc
    }

    # Metal1 tie of a terminal to the device's own ring
    proc tie {name term} {
        variable dev
        lassign $dev($name) w l x y
        switch $term {
            D { rect m1 [expr {$x-0.05}] [expr {$y+0.8}] [expr {$x+0.5}] [expr {$y+$w+0.4}] }
            S { rect m1 [expr {$x+$l+0.9}] [expr {$y+0.8}] [expr {$x+$l+1.45}] [expr {$y+$w+0.4}] }
            G { rect m1 [expr {$x+0.9}] [expr {$y+0.0}] [expr {$x+$l+0.5}] [expr {$y+0.3}] }
        }
    }

    # dummy: drain, source and gate on its ring
    proc dummy {name} {
        foreach term {D S G} { tie $name $term }
    }

    # gate pad centre, top pad
    proc gtop {name} {
        variable dev
        lassign $dev($name) w l x y
        return [list [expr {$x+0.7+$l/2.0}] [expr {$y+$w+0.81}]]
    }

    # Via2 on a gate pad, top or bottom
    proc gvia {name {side top}} {
        lassign [gtop $name] xc yc
        if {$side eq "bottom"} {
            variable dev
            set yc [expr {[lindex $dev($name) 3]+0.37}]
        }
        rect m3 [expr {$xc-0.17}] [expr {$yc-0.15}] [expr {$xc+0.17}] [expr {$yc+0.15}]
        rect via2 [expr {$xc-0.1}] [expr {$yc-0.1}] [expr {$xc+0.1}] [expr {$yc+0.1}]
        return $xc
    }
}
