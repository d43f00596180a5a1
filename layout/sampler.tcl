set out build/gds/sampler.gds
file mkdir [file dirname $out]
if {[file exists sampler.mag]} { error "a stale sampler.mag in [pwd] would be loaded in place of a new cell" }
load sampler -force
box 0um 0um 0um 0um
snap internal

proc ongrid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    set xa [ongrid [expr {min($x0, $x1)}]]
    set xb [ongrid [expr {max($x0, $x1)}]]
    set ya [ongrid [expr {min($y0, $y1)}]]
    set yb [ongrid [expr {max($y0, $y1)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# side of a via area that holds n cuts in a row, as Magic's GDS output spaces them
proc span {layer n} {
    if {$layer eq "via5"} { return [expr {0.84 * $n - 0.42 + 0.2}] }
    return [expr {0.41 * $n - 0.22 + 0.01}]
}

# contacts are painted last, because metal painted over a contact erases it
set cuts {}
proc cut {layer x y {nx 1} {ny 1}} {
    set hx [expr {[span $layer $nx] / 2.0}]
    set hy [expr {[span $layer $ny] / 2.0}]
    lappend ::cuts [list $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
}

# a via area as given; Magic fills it with cuts at the spacing of large arrays where it is
# 1.43 um or more both ways
proc cutarea {layer x0 y0 x1 y1} { lappend ::cuts [list $layer $x0 $y0 $x1 $y1] }

# vias from metal bottom to metal top at one point, three cuts in a row, with a pad on every level
proc stack {x y bottom top} {
    for {set level $bottom} {$level <= $top} {incr level} {
        rect metal$level [expr {$x - 0.61}] [expr {$y - 0.2}] [expr {$x + 0.61}] [expr {$y + 0.2}]
    }
    for {set level $bottom} {$level < $top} {incr level} { cut via$level $x $y 3 1 }
}

proc hwire {layer y x0 x1 {width 0.3}} {
    rect $layer [expr {min($x0, $x1) - $width / 2.0}] [expr {$y - $width / 2.0}] \
        [expr {max($x0, $x1) + $width / 2.0}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y0 y1 {width 0.24} {end 0.15}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y0, $y1) - $end}] \
        [expr {$x + $width / 2.0}] [expr {max($y0, $y1) + $end}]
}

# metal4 riser from a metal3 strap at y3 to Metal5 at y5, three cuts wide, with rows3 and
# rows4 rows of cuts at its ends
proc riser {x y3 y5 {rows3 3} {rows4 3}} {
    cut via3 $x $y3 3 $rows3
    cut via4 $x $y5 3 $rows4
    set dir [expr {$y5 > $y3 ? 1 : -1}]
    rect metal4 [expr {$x - 0.61}] [expr {$y3 - $dir * ([span via3 $rows3] / 2.0 + 0.05)}] \
        [expr {$x + 0.61}] [expr {$y5 + $dir * ([span via4 $rows4] / 2.0 + 0.05)}]
}

# kit device centred on its diffusion, gates joined at both ends, and its strip offsets;
# a turned device has its fingers along x
proc device {name type w l nf cx cy {turned 0} args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 conn_gates 1 topc 1 botc 1 viagate 0 {*}$args
    select cell $name
    if {$turned} { rotate 90 }
    set a [instance list abutment $name]
    move e [ongrid [expr {$cx - ([lindex $a 0] + [lindex $a 2]) / 2.0}]]um
    move n [ongrid [expr {$cy - ([lindex $a 1] + [lindex $a 3]) / 2.0}]]um
    select clear
    set pitch [expr {$l + 0.38}]
    set offsets {}
    for {set i 0} {$i <= $nf} {incr i} { lappend offsets [expr {($i - $nf / 2.0) * $pitch}] }
    return $offsets
}

# metal3 strap over half of a 5 um finger (side 1 the upper half, -1 the lower), on the strips
# of net with five cuts on each, reaching a riser at x
proc strap {x0 cy offsets nets net side x} {
    set y [expr {$cy + $side * 1.38}]
    set xs [list [expr {$x - 0.61}] [expr {$x + 0.61}]]
    foreach offset $offsets strip $nets {
        if {$strip ne $net} continue
        cut via2 [expr {$x0 + $offset}] $y 1 5
        lappend xs [expr {$x0 + $offset - 0.3}] [expr {$x0 + $offset + 0.3}]
    }
    rect metal3 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.975}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.975}]
    return $y
}

# gate contact on the bar beyond the fingers (dir 1 above, -1 below), then metal2 to y
proc gate {x cy w dir y} {
    rect metal1 [expr {$x - 0.405}] [expr {$cy + $dir * ($w / 2.0 + 0.14)}] \
        [expr {$x + 0.405}] [expr {$cy + $dir * ($w / 2.0 + 0.60)}]
    set via [expr {$cy + $dir * ($w / 2.0 + 0.45)}]
    cut via1 $x $via 2 1
    rect metal2 [expr {$x - 0.36}] [expr {$via - 0.15}] [expr {$x + 0.36}] [expr {$via + 0.15}]
    vwire metal2 $x $via $y 0.3
}

proc tie {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    rect psc [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 $x0 $y0 $x1 $y1
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# floorplan: the p side left of the axis, the OTA above, the input below
set edge 30.0
set height 47.4
set ycap 22.485
set plate 13.485
set yhv 5.2
set yrow 40.0
set track {phi1h 1.4 vcmi 44.4 phi1a_b 45.3 phi2h 46.0 vcmi_feed 46.75}

# one side; s is -1 on the p side and 1 on the n side
proc half {s top bottom input output names} {
    global ycap plate yhv yrow track height
    lassign $names cap input_switch flip_switch top_switch

    # Cs with its top plate (TopMetal1) up, the bottom plate on Metal5
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $cap w 25.77 l 25.77
    select cell $cap
    set a [instance list abutment $cap]
    set xcap [expr {$s * (1.5 + $plate)}]
    move e [ongrid [expr {$xcap - ([lindex $a 0] + [lindex $a 2]) / 2.0}]]um
    move n [ongrid [expr {$ycap - ([lindex $a 1] + [lindex $a 3]) / 2.0}]]um
    select clear
    rect metal5 [expr {$xcap - 0.2}] [expr {$ycap - 0.2}] [expr {$xcap + 0.2}] [expr {$ycap + 0.2}]
    label $bottom c metal5

    # input switch below Cs, bottom plate on the inner strips; the Metal2 of the input strips
    # covers the lower part and that of the bottom-plate strips the upper part
    set x [expr {$s * 10.0}]
    set strips [list $input $bottom $input $bottom $input]
    set offsets [device $input_switch sg13_hv_nmos 5 0.45 4 $x $yhv 0 viasrc -60 viadrn +60]
    set xin [expr {$x - $s * 1.2}]
    set y [strap $x $yhv $offsets $strips $input -1 $xin]
    cut via3 $xin $y 3 3
    rect metal4 [expr {$xin - 0.61}] 0 [expr {$xin + 0.61}] [expr {$y + 0.56}]
    pin $input metal4 [expr {$xin - 0.61}] 0 [expr {$xin + 0.61}] 0.4
    set y [strap $x $yhv $offsets $strips $bottom 1 [expr {$x + $s * 1.2}]]
    riser [expr {$x + $s * 1.2}] $y [expr {$ycap - $plate + 0.6}]
    gate [expr {$x + $s * 0.83}] $yhv 5 -1 [dict get $track phi1h]
    stack [expr {$x + $s * 0.83}] [dict get $track phi1h] 2 5

    # flip switch above Cs, bottom plate on the inner strips; the Metal2 of the output strips
    # covers the upper part, away from the top plate, and that of the bottom-plate strips the
    # lower part
    set x [expr {$s * 14.0}]
    set strips [list $output $bottom $output $bottom $output]
    set offsets [device $flip_switch sg13_hv_nmos 5 0.45 4 $x $yrow 0 viasrc +60 viadrn -60]
    set y [strap $x $yrow $offsets $strips $bottom -1 [expr {$x - $s * 1.2}]]
    riser [expr {$x - $s * 1.2}] $y [expr {$ycap + $plate - 0.6}]
    set xout [expr {$x + $s * 1.2}]
    set y [strap $x $yrow $offsets $strips $output 1 $xout]
    cut via3 $xout $y 3 3
    rect metal4 [expr {$xout - 0.61}] [expr {$y - 0.56}] [expr {$xout + 0.61}] $height
    pin $output metal4 [expr {$xout - 0.61}] [expr {$height - 0.4}] [expr {$xout + 0.61}] $height
    gate [expr {$x - $s * 0.83}] $yrow 5 1 [dict get $track phi2h]
    stack [expr {$x - $s * 0.83}] [dict get $track phi2h] 2 5

    # top-plate switch, the top plate on the middle strip only for the least junction there;
    # the Metal2 of its strips covers the upper part and that of the vcmi strips the lower part,
    # so the two face each other for 1.1 um only
    set x [expr {$s * 6.0}]
    set strips [list vcmi $top vcmi]
    set offsets [device $top_switch sg13_lv_nmos 5 0.13 2 $x $yrow 0 viasrc -60 viadrn +60]
    strap $x $yrow $offsets $strips $top 1 [expr {$s * 3.2}]
    set y [strap $x $yrow $offsets $strips vcmi -1 [expr {$s * 7.2}]]
    riser [expr {$s * 7.2}] $y [dict get $track vcmi] 3 2
    gate $x $yrow 5 1 [dict get $track phi1a_b]
    stack $x [dict get $track phi1a_b] 2 5

    # this side's strips of M7 under one strap, six cuts on each, and a tower of via arrays
    # from the strap to TopMetal1, so that the top-plate short sees the least wiring
    set ya [expr {$yrow - 1.425}]
    set yb [expr {$yrow + 1.425}]
    rect metal3 [expr {$s * 0.3}] $ya [expr {$s * 2.8}] $yb
    for {set i [expr {$s < 0 ? 0 : 1}]} {$i < 6} {incr i 2} {
        cut via2 [expr {$s * 1.55}] [expr {$yrow - 1.275 + 0.51 * $i}] 6 1
    }
    rect metal4 [expr {$s * 0.3}] $ya [expr {$s * 2.8}] $yb
    rect metal5 [expr {$s * 0.3}] $ya [expr {$s * 2.8}] $yb
    cutarea via3 [expr {$s * 0.35}] [expr {$ya + 0.05}] [expr {$s * 2.75}] [expr {$yb - 0.05}]
    cutarea via4 [expr {$s * 0.35}] [expr {$ya + 0.05}] [expr {$s * 2.75}] [expr {$yb - 0.05}]
    cutarea via5 [expr {$s * 1.14}] $ya [expr {$s * 2.8}] $yb

    # M7's gate from its bar on this side
    rect metal1 [expr {$s * 3.14}] [expr {$yrow - 0.4}] [expr {$s * 3.60}] [expr {$yrow + 0.4}]
    cut via1 [expr {$s * 3.45}] $yrow 1 2
    vwire metal2 [expr {$s * 3.45}] $yrow [dict get $track phi1a_b] 0.3 0.4
    stack [expr {$s * 3.45}] [dict get $track phi1a_b] 2 5

    # top plate: a TopMetal1 tab from Cs over the tower to the edge; it widens toward the axis
    # only north of Cs, so that it adds no area to the capacitor
    rect metal6 [expr {$s * 2.3}] [expr {$ycap + $plate - 2.0}] [expr {$s * 4.5}] $height
    rect metal6 [expr {$s * 0.82}] [expr {$ya - 0.6}] [expr {$s * 4.5}] [expr {$yb + 0.6}]
    box [ongrid [expr {$s * 3.4 - 0.5}]]um [ongrid [expr {$height - 0.5}]]um [ongrid [expr {$s * 3.4 + 0.5}]]um ${height}um
    label $top c metal6
    port make
}

# top-plate short on the axis, turned so that its strips run along x; topp takes the strips
# 0, 2 and 4 from the bottom, with their Metal2 on the left half, and topn the others, with
# theirs on the right half, so the two are mirror images but for one strip pitch
device M7 sg13_lv_nmos 6 0.13 5 0 $yrow 1 viasrc +50 viadrn -50

half -1 topp botp vinp outp {C1 M1 M2 M3}
half 1 topn botn vinn outn {C6 M4 M5 M6}

# input feedthrough: each input reaches under the other side's bottom plate, where it couples
# to that plate as much as its own switch's strips couple it to its own, so that an input step
# while every switch is open reaches the top plates in common mode only
set patch 2.65
foreach s {-1 1} leg {0.85 1.95} {
    set xin [expr {$s * 8.8}]
    set xgap [expr {-$s * 0.6}]
    hwire metal3 $leg $xin $xgap
    cut via3 $xin $leg
    cut via3 $xgap $leg
    vwire metal4 $xgap $leg [expr {$ycap - $plate + 0.35}] 0.3
    rect metal4 $xgap [expr {$ycap - $plate + 0.2}] [expr {-$s * 2.0}] [expr {$ycap - $plate + 0.5}]
    rect metal4 [expr {-$s * 2.0}] [expr {$ycap - $plate + 0.2}] [expr {-$s * 9.9}] [expr {$ycap - $plate + 0.2 + $patch}]
}

# shared lines, ported on the left edge; each runs on to the right side's ring, so that both
# sides see the same crossings and the same neighbours
set reach [expr {$edge - 0.5}]
foreach net {phi1h phi1a_b phi2h} width {0.3 0.4 0.3} {
    set y [dict get $track $net]
    hwire metal5 $y [expr {-$edge + $width / 2.0}] $reach $width
    pin $net metal5 -$edge [expr {$y - $width / 2.0}] [expr {-$edge + 0.3}] [expr {$y + $width / 2.0}]
}

# vcmi is fed on the axis, so that both top-plate switches see the same resistance to the port
set y [dict get $track vcmi]
set feed [dict get $track vcmi_feed]
rect metal5 -7.85 [expr {$y - 0.4}] 7.85 [expr {$y + 0.4}]
hwire metal5 $feed [expr {-$edge + 0.25}] $reach 0.5
cut via4 0 $y 3 2
cut via4 0 $feed 3 1
rect metal4 -0.61 [expr {$y - 0.355}] 0.61 [expr {$feed + 0.155}]
pin vcmi metal5 -$edge [expr {$feed - 0.25}] [expr {-$edge + 0.3}] [expr {$feed + 0.25}]

# substrate ties around the cell; the diffusion is inset by its pSD margin and the metal is
# not, so that the cell's edge is the ports' edge
foreach {x0 y0 x1 y1} [list -$edge 0 $edge 0.5 -$edge [expr {$height - 0.5}] $edge $height \
        -$edge 0 [expr {-$edge + 0.5}] $height [expr {$edge - 0.5}] 0 $edge $height] {
    tie [expr {max($x0, -$edge + 0.03)}] [expr {max($y0, 0.03)}] \
        [expr {min($x1, $edge - 0.03)}] [expr {min($y1, $height - 0.03)}]
    rect metal1 $x0 $y0 $x1 $y1
}
pin vss metal1 -$edge [expr {$ycap - 0.25}] [expr {-$edge + 0.5}] [expr {$ycap + 0.25}]

foreach item $cuts { rect {*}$item }

# each device against its mirror image, M7 against itself
proc centre {name} {
    set a [instance list abutment $name]
    return [list [expr {([lindex $a 0] + [lindex $a 2]) / 2.0}] [expr {([lindex $a 1] + [lindex $a 3]) / 2.0}]]
}
set worst 0.0
set pairs {{C1 C6} {M1 M4} {M2 M5} {M3 M6} {M7 M7}}
foreach pair $pairs {
    lassign [lmap name $pair {centre $name}] left right
    set worst [expr {max($worst, hypot([lindex $left 0] + [lindex $right 0], [lindex $left 1] - [lindex $right 1]))}]
}
puts [format "halves centroid offset = %.3f um over %d pairs" $worst [llength $pairs]]

select top cell
set bbox [box values]
puts [format "sampler area = %.1f um2 (%.2f x %.2f um)" \
    [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}] \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
if {[catch {gds write [file normalize $out]} message]} { puts "gds write failed: $message"; exit 1 }
if {![file exists $out]} { puts "no $out written"; exit 1 }
quit -noprompt
