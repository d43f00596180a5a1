set gds build/gds/cmfb.gds

proc um {value} {format %.4fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# contacts are painted last because metal painted over a contact erases it
proc late {layer x1 y1 x2 y2} {
    lappend ::late [list $layer $x1 $y1 $x2 $y2]
}

proc hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc cut {x y level} {
    set via [lindex {- via1 via2 via3 via4} $level]
    late $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        cut $x $y $level
    }
}

proc place {name device cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set a [instance list abutment $name]
    select cell $name
    move e [um [expr {$cx - ([lindex $a 0] + [lindex $a 2]) / 2.0}]]
    move n [um [expr {$cy - ([lindex $a 1] + [lindex $a 3]) / 2.0}]]
    select clear
}

# hv switch with its gate joined below the finger
proc hvswitch {name cx cy} {
    place $name sg13_hv_nmos $cx $cy w 0.5 l 0.45 nf 1 guard 0 conn_gates 1 topc 0 botc 1 viagate 0
}

# wires to a strip start at the middle of the finger, because the generator's strips stop 30 nm short
# of its edge
proc up {x y} {
    global yswitch
    vwire metal2 $x [expr {$yswitch - 0.05}] [expr {$y + 0.15}]
    cut $x $y 2
}

proc down {x y} {
    global yswitch
    vwire metal2 $x [expr {$y - 0.15}] [expr {$yswitch + 0.05}]
    cut $x $y 2
}

# gate contact below the strip at x, where the strip's metal2 stops, and a riser down to a track
proc gate {x y} {
    global yswitch
    set e [expr {$yswitch - 0.25}]
    rect metal1 [expr {$x - 0.15}] [expr {$e - 0.14}] [expr {$x + 0.15}] [expr {$e - 0.60}]
    cut $x [expr {$e - 0.45}] 1
    vwire metal2 $x [expr {$e - 0.30}] [expr {$y - 0.15}]
    cut $x $y 2
}

# top plate tab on topmetal1, over a metal5 island and down to metal4
proc tab {x yplate ycut yedge} {
    set side [expr {$ycut < $yplate ? -1 : 1}]
    rect metal6 [expr {$x - 0.82}] [expr {$yplate - $side * 1.1}] [expr {$x + 0.82}] $yedge
    rect metal5 [expr {$x - 0.4}] [expr {$ycut - 0.4}] [expr {$x + 0.4}] [expr {$ycut + 0.4}]
    late via5 [expr {$x - 0.31}] [expr {$ycut - 0.31}] [expr {$x + 0.31}] [expr {$ycut + 0.31}]
    stack $x $ycut 4 5
}

# each device's centre against the mirror image of its partner's
proc offset {group axis pairs} {
    set worst 0.0
    foreach {left right} $pairs {
        lassign [instance list abutment $left] x1 y1 x2 y2
        lassign [instance list abutment $right] x3 y3 x4 y4
        set dx [expr {($x1 + $x2 + $x3 + $x4) / 2.0 - 2.0 * $axis}]
        set dy [expr {($y1 + $y2 - $y3 - $y4) / 2.0}]
        set worst [expr {max($worst, hypot($dx, $dy))}]
    }
    puts [format "%s centroid offset = %.3f um over %d pairs" $group $worst [expr {[llength $pairs] / 2}]]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw {} {
    global gds yswitch
    set edge 12.2
    set size 9.31
    set gap 2.0
    set yphi2 0.15
    set yphi1 0.75
    set yquiet 1.35
    set yvbcm 1.95
    set yvcm 2.55
    set yswitch 4.65
    set xring 11.0
    set ybottom 3.0
    set ytop 6.2
    set ylink 6.8
    set youter 7.4
    set yrefresh 8.4
    set ysense [expr {$yrefresh + $size + $gap}]
    set ymid [expr {$ysense + $size / 2.0}]
    set top [expr {$ysense + $size}]
    set xcap [expr {($gap + $size) / 2.0}]

    # the two halves are mirror images about x = 0, the p half at negative x.
    # Switches from the axis out: M4 (cmfb, rbp), M3 (rbp, vbcm), M1 (vcm, rap), M2 (rap, outp)
    foreach side {-1 1} names {{m4 m3 m1 m2 c1 c2} {m8 m7 m5 m6 c3 c4}} {
        lassign $names cmfb_switch vbcm_switch vcm_switch out_switch sense refresh
        set x [lmap offset {2.2 4.8 7.4 10.0} {expr {$side * $offset}}]
        foreach name [list $cmfb_switch $vbcm_switch $vcm_switch $out_switch] cx $x {
            hvswitch $name $cx $yswitch
        }
        set inner [lmap cx $x {expr {$cx - $side * 0.415}}]
        set outer [lmap cx $x {expr {$cx + $side * 0.415}}]

        # gates to the phase tracks
        gate [lindex $outer 0] $yphi2
        gate [lindex $inner 1] $yphi1
        gate [lindex $outer 2] $yphi1
        gate [lindex $outer 3] $yphi2

        # reference levels to their tracks
        down [lindex $outer 1] $yvbcm
        down [lindex $inner 2] $yvcm

        # refresh cap's top plate between M4 and M3, its bottom plate between M1 and M2
        up [lindex $outer 0] $ylink
        up [lindex $inner 1] $ylink
        hwire metal3 $ylink [expr {[lindex $outer 0] - $side * 0.3}] [expr {[lindex $inner 1] + $side * 0.3}]
        up [lindex $outer 2] $ylink
        up [lindex $inner 3] $ylink
        hwire metal3 $ylink [expr {[lindex $outer 2] - $side * 0.3}] [expr {[lindex $inner 3] + $side * 0.3}]

        # cmfb over the axis, the output from the outer edge
        up [lindex $inner 0] $youter
        hwire metal3 $youter [expr {[lindex $inner 0] + $side * 0.3}] 0
        up [lindex $outer 3] $youter
        set xout [expr {$side * 11.6}]
        hwire metal3 $youter [expr {[lindex $outer 3] - $side * 0.3}] [expr {$xout + $side * 0.3}]

        # sense and refresh caps, the sense pair above the refresh pair
        place $sense cap_cmim [expr {$side * $xcap}] [expr {$ysense + $size / 2.0}] w 8.11 l 8.11
        place $refresh cap_cmim [expr {$side * $xcap}] [expr {$yrefresh + $size / 2.0}] w 8.11 l 8.11

        # refresh top plate down to the link between M4 and M3
        set xtop [expr {$side * 3.5}]
        tab $xtop $yrefresh [expr {$yrefresh - 1.0}] [expr {$yrefresh - 1.7}]
        vwire metal4 $xtop [expr {$ylink - 0.15}] [expr {$yrefresh - 1.0}] 0.3
        cut $xtop $ylink 3

        # refresh bottom plate down to the link between M1 and M2
        set xbottom [expr {$side * 8.6}]
        vwire metal5 $xbottom [expr {$yrefresh - 1.0}] [expr {$yrefresh + 0.5}] 0.6
        stack $xbottom [expr {$yrefresh - 0.8}] 4 5
        vwire metal4 $xbottom [expr {$ylink - 0.15}] [expr {$yrefresh - 0.8}] 0.3
        cut $xbottom $ylink 3

        # sense bottom plate out to the cell edge and down the edge to M2
        hwire metal5 $ymid [expr {$side * ($xcap + $size / 2.0 - 0.5)}] [expr {$side * $edge}] 0.8
        stack $xout $ymid 4 5
        vwire metal4 $xout [expr {$youter - 0.15}] $ymid 0.3
        cut $xout $youter 3
    }

    # cmfb: the sense top plates joined across the axis, down to the switches and up to the top edge
    rect metal6 [expr {-$xcap + $size / 2.0 - 1.1}] [expr {$ymid - 0.82}] [expr {$xcap - $size / 2.0 + 1.1}] [expr {$ymid + 0.82}]
    rect metal5 -0.4 [expr {$ymid - 0.4}] 0.4 [expr {$ymid + 0.4}]
    late via5 -0.31 [expr {$ymid - 0.31}] 0.31 [expr {$ymid + 0.31}]
    cut 0 $youter 3
    vwire metal4 0 [expr {$youter - 0.15}] $top 0.3
    cut 0 $ymid 4

    # phase and reference tracks across the cell. A vss track separates the phases from vcm and vbcm,
    # because phi2h beside vbcm coupled 3.6 fF into it
    foreach y [list $yvcm $yvbcm $yphi2 $yphi1] {
        hwire metal3 $y [expr {-$edge}] $edge
    }
    hwire metal3 $yquiet [expr {-$xring - 0.55}] [expr {$xring + 0.55}]

    # substrate guard ring around the switches, tied down to the vss track at both ends
    foreach {x1 y1 x2 y2} [list \
            [expr {-$xring - 0.5}] $ybottom [expr {$xring + 0.5}] [expr {$ybottom + 0.5}] \
            [expr {-$xring - 0.5}] [expr {$ytop - 0.5}] [expr {$xring + 0.5}] $ytop \
            [expr {-$xring - 0.5}] $ybottom [expr {-$xring}] $ytop \
            $xring $ybottom [expr {$xring + 0.5}] $ytop] {
        rect hvpsubdiff $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach x [list [expr {-$xring - 0.25}] [expr {$xring + 0.25}]] {
        vwire metal2 $x [expr {$yquiet - 0.15}] [expr {$ybottom + 0.4}]
        cut $x [expr {$ybottom + 0.25}] 1
        cut $x $yquiet 2
    }
    foreach {x1 y1 x2 y2} [list \
            [expr {-$xring - 0.4}] [expr {$ybottom + 0.1}] [expr {$xring + 0.4}] [expr {$ybottom + 0.4}] \
            [expr {-$xring - 0.4}] [expr {$ytop - 0.4}] [expr {$xring + 0.4}] [expr {$ytop - 0.1}] \
            [expr {-$xring - 0.4}] [expr {$ybottom + 0.6}] [expr {-$xring - 0.1}] [expr {$ytop - 0.6}] \
            [expr {$xring + 0.1}] [expr {$ybottom + 0.6}] [expr {$xring + 0.4}] [expr {$ytop - 0.6}]] {
        late hvpsubdiffcont $x1 $y1 $x2 $y2
    }

    # ports on the cell edge
    set ymid_ring [expr {($ybottom + $ytop) / 2.0}]
    rect metal1 [expr {-$edge}] [expr {$ymid_ring - 0.25}] [expr {-$xring}] [expr {$ymid_ring + 0.25}]
    pin vss metal1 [expr {-$edge}] [expr {$ymid_ring - 0.25}] [expr {-$edge + 0.3}] [expr {$ymid_ring + 0.25}]
    foreach {name y} [list vcm $yvcm vbcm $yvbcm phi2h $yphi2 phi1h $yphi1] {
        pin $name metal3 [expr {-$edge}] [expr {$y - 0.15}] [expr {-$edge + 0.3}] [expr {$y + 0.15}]
    }
    pin outp metal5 [expr {-$edge}] [expr {$ymid - 0.4}] [expr {-$edge + 0.3}] [expr {$ymid + 0.4}]
    pin outn metal5 [expr {$edge - 0.3}] [expr {$ymid - 0.4}] $edge [expr {$ymid + 0.4}]
    pin cmfb metal4 -0.15 [expr {$top - 0.3}] 0.15 $top

    foreach item $::late {
        rect {*}$item
    }

    offset "cmfb halves" 0 {c1 c3 c2 c4 m4 m8 m3 m7 m1 m5 m2 m6}

    select top cell
    lassign [box values] x1 y1 x2 y2
    file mkdir [file dirname $gds]
    gds write $gds
    puts [format "cmfb area = %.1f um2 (%.2f x %.2f um)" \
        [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

load cmfb -force
snap internal
if {[catch draw message]} {
    file delete -force $gds
    puts stderr "cmfb layout failed: $message"
    exit 1
}
quit -noprompt
