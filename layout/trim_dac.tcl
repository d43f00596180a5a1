set gds build/gds/trim_dac.gds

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

# a metal2 line from y1 to a cut at y2, at least 0.75 um long for the metal2 area rule
proc riser {x y1 y2 level} {
    set over [expr {max(0.15, 0.75 - abs($y2 - $y1))}]
    set end [expr {$y2 > $y1 ? $y2 + $over : $y2 - $over}]
    vwire metal2 $x $y1 $end
    cut $x $y2 $level
}

# device with its diffusion centred on cx cy and the gate contact on the far side from
# the centre line, or below with flip 1
proc mos {name device cx cy w l nf {flip 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf $nf guard 0 conn_gates 1 \
        topc 1 botc 0 viagate 0
    select cell $name
    if {$flip} {
        upsidedown
    }
    # half width rounded up to 5 nm, as the generator draws it; below the diffusion the cell
    # ends at the well (pmos) or the poly end (nmos)
    set half [expr {ceil($w / 0.01 - 1e-6) * 0.005}]
    set margin [expr {[string match *pmos $device] ? 0.31 : 0.18}]
    lassign [instance list abutment $name] x1 y1 x2 y2
    set y [expr {$flip ? $y2 - $half - $margin : $y1 + $half + $margin}]
    move e [um [expr {$cx - ($x1 + $x2) / 2.0}]]
    move n [um [expr {$cy - $y}]]
    select clear
    set pitch [expr {$l + 0.38}]
    dict set ::mos $name [list [expr {$cx - $nf * $pitch / 2.0}] $pitch $cy $half \
        [expr {$flip ? -1 : 1}] $nf]
}

proc strip {name k} {
    lassign [dict get $::mos $name] x0 pitch
    expr {$x0 + $k * $pitch}
}

# y at a distance beyond the gate-side edge of the diffusion
proc beyond {name distance} {
    lassign [dict get $::mos $name] x0 pitch cy half side
    expr {$cy + $side * ($half + $distance)}
}

# gate strap over the generator's contact bar, wide enough for a via at 0.49 um
proc strap {name} {
    lassign [dict get $::mos $name] x0 pitch cy half side nf
    rect metal1 [expr {$x0 - 0.15}] [beyond $name 0.14] [expr {$x0 + $nf * $pitch + 0.15}] [beyond $name 0.64]
}

proc gatecut {name x} {
    strap $name
    cut $x [beyond $name 0.49] 1
    beyond $name 0.49
}

# metal1 from strip k to the tap rail at y; a dummy gets its gate tied to that strip too
proc tie {name k y {gate 0}} {
    lassign [dict get $::mos $name] x0 pitch cy half side
    set x [strip $name $k]
    vwire metal1 $x $y [expr {$cy - $side * ($half - 0.1)}] 0.3
    if {$gate} {
        vwire metal1 $x [expr {$cy + $side * ($half - 0.1)}] [beyond $name 0.3] 0.3
    }
}

# metal beside a narrow finger's strip, inward from the gate, for the area rules
proc widen {name k {layers {metal1 metal2}}} {
    lassign [dict get $::mos $name] x0 pitch cy half side
    set x [strip $name $k]
    set inner [expr {$cy + $side * 0.1}]
    if {"metal1" in $layers} {
        vwire metal1 $x $inner [expr {$cy - $side * 0.4}] 0.3
    }
    if {"metal2" in $layers} {
        vwire metal2 $x $inner [expr {$cy - $side * 0.65}]
    }
}

proc dummy {name y} {
    tie $name 0 $y
    tie $name 1 $y 1
}

proc tap {type x1 x2 yc} {
    set diff [dict get {p psubdiff n nsubdiff} $type]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $type]
    rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect metal1 $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    late $cont [expr {$x1 + 0.1}] [expr {$yc - 0.15}] [expr {$x2 - 0.1}] [expr {$yc + 0.15}]
}

# resistor along x; returns its two terminal x
proc resistor {name device cx cy w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l bar 0 guard 0
    select cell $name
    rotate 90
    lassign [instance list abutment $name] x1 y1 x2 y2
    move e [um [expr {$cx - ($x1 + $x2) / 2.0}]]
    move n [um [expr {$cy - ($y1 + $y2) / 2.0}]]
    select clear
    lappend ::resistors $device [expr {$cx - $l / 2.0 - 0.43}] [expr {$cy - $w / 2.0}] \
        [expr {$cx + $l / 2.0 + 0.43}] [expr {$cy + $w / 2.0}]
    list [expr {$cx - $l / 2.0 - 0.24}] [expr {$cx + $l / 2.0 + 0.24}]
}

# a metal2 line from y to the reference lane of net, which spans all its cuts
proc land {x y net} {
    riser $x $y [dict get $::lanes $net] 2
    dict lappend ::landed $net $x
}

# a channel track runs from its leftmost cut to the net's spine
proc reach {net y x} {
    set key [list $net [format %.3f $y]]
    if {![dict exists $::tracks $key] || $x < [dict get $::tracks $key]} {
        dict set ::tracks $key $x
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw {} {
    global gds
    set width 86.0

    # unit array: 55 units in rows -2..2 and columns -5..5 inside a ring of dummies. Digits are
    # the bits, D the MDU diodes, A and B the fingers of MP1 and MP2. Every group is
    # point-symmetric about the centre, where the one unit of bit 0 sits.
    set x0 35.2
    set y0 35.6
    set pitchx 5.0
    set pitchy 6.3
    set layout {
         2 {A B 4 D A 2 A D 4 B 3}
         1 {4 D B 3 4 2 4 3 B D 4}
         0 {A 4 3 4 1 0 1 4 3 4 A}
        -1 {4 D B 3 4 2 4 3 B D 4}
        -2 {3 B 4 D A 2 A D 4 B A}
    }
    set kinds {0 {mu0 s0 u} 1 {mu1 s1 u} 2 {mu2 s2 u} 3 {mu3 s3 u} 4 {mu4 s4 u}
        D {mdu u u} A {mp1 p p} B {mp2 u p}}
    set xleft [expr {$x0 - 6 * $pitchx - 2.34}]
    set xright [expr {$x0 + 6 * $pitchx + 2.34}]

    # metal4 spines right of the array, then the bank of steering switches
    set spines {}
    foreach net {u p s4 s3 s2 s1 s0} j {0 1 2 3 4 5 6} {
        dict set spines $net [expr {$xright + 1.06 + 0.6 * $j}]
    }
    set xbank [expr {$xright + 6.72}]
    set xend [expr {$xbank + 4 * 2.4 + 0.3}]

    # well tap rails under every row; row 0's runs on through the switch bank
    for {set r -3} {$r <= 3} {incr r} {
        set yr [expr {$y0 + $r * $pitchy - 2.0}]
        tap n $xleft [expr {$r == 0 ? $width - 0.6 : $xright}] $yr
        rect metal1 0.4 [expr {$yr - 0.25}] $xleft [expr {$yr + 0.25}]
    }
    rect metal1 0.4 10.4 0.9 [expr {$y0 + 3 * $pitchy - 1.75}]

    # units: drain and gate rise to the tracks in the channel above the row, which holds
    # u and p, then the steering nodes of that row
    set count {}
    set ::tracks {}
    for {set r -3} {$r <= 3} {incr r} {
        set cy [expr {$y0 + $r * $pitchy}]
        set lanes [expr {$r == 0 ? {u p s4 s3 s1 s0} : {u p s4 s3 s2}}]
        for {set c -6} {$c <= 6} {incr c} {
            set cx [expr {$x0 + $c * $pitchx}]
            set rail [expr {$cy - 1.75}]
            if {abs($r) == 3 || abs($c) == 6} {
                set name dummy_[expr {$r + 3}]_[expr {$c + 6}]
                mos $name sg13_lv_pmos $cx $cy 2 4 1
                dummy $name $rail
                continue
            }
            set kind [lindex [dict get $layout $r] [expr {$c + 5}]]
            lassign [dict get $kinds $kind] group drain gate
            dict incr count $group
            set name ${group}_[dict get $count $group]
            lappend ::units $group $cx $cy
            mos $name sg13_lv_pmos $cx $cy 2 4 1
            tie $name 1 $rail
            set ydrain [expr {$cy + 1.9 + 0.6 * [lsearch $lanes $drain]}]
            set ygate [expr {$cy + 1.9 + 0.6 * [lsearch $lanes $gate]}]
            riser [strip $name 0] $cy $ydrain 2
            riser $cx [expr {[gatecut $name $cx] - 0.15}] $ygate 2
            reach $drain $ydrain [strip $name 0]
            reach $gate $ygate $cx
        }
    }

    # row -1's tracks of s4, s3 and s2 run on into the bank, and s1 and s0 join them there
    set ybank [expr {$y0 - 2.0}]
    set feeders {s4 -1.2 s3 -0.6 s2 0 s1 0.6 s0 1.2}
    reach s1 [expr {$ybank + 0.6}] [dict get $spines s1]
    reach s0 [expr {$ybank + 1.2}] [dict get $spines s0]
    set ends {}
    dict for {key start} $::tracks {
        lassign $key net y
        set x [dict get $spines $net]
        set feeder [expr {[dict exists $feeders $net] && abs($y - $ybank - [dict get $feeders $net]) < 0.01}]
        hwire metal3 $y [expr {$start - 0.15}] [expr {$feeder ? $xend : $x + 0.15}]
        cut $x $y 3
        dict lappend ends $net $y
    }
    dict for {net ys} $ends {
        set ys [lsort -real $ys]
        vwire metal4 [dict get $spines $net] [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.3
    }

    # steering switches: msp above the bank's centre line, msn its mirror image below, bit 0 to 4
    # from the left; foldp and foldn run along the outer sides to the cell edge
    set yfold 5.1
    set yjog 5.9
    set ntap [expr {$ybank - 6.8}]
    set ptap [expr {$ntap - 3.7}]
    set folds {}
    foreach {bit w nf} {0 0.3 1 1 0.6 1 2 1.2 1 3 2.4 2 4 4.8 2} {
        set wf [expr {$w / $nf}]
        set xs [expr {$xbank + 2.4 * $bit}]
        set cx [expr {$nf == 1 ? $xs + 0.255 : $xs}]
        set xout [expr {$xs + 1.055}]
        foreach side {1 -1} name [list msp$bit msn$bit] {
            mos $name sg13_lv_pmos $cx [expr {$ybank + $side * (1.6 + $wf / 2.0)}] $wf 0.13 $nf [expr {$side < 0}]
            set ycut [gatecut $name $xs]
            if {$w < 0.6} {
                widen $name 0 metal1
                widen $name 1 metal1
            }
            foreach k [expr {$nf == 1 ? 1 : {0 2}}] {
                riser [strip $name $k] [lindex [dict get $::mos $name] 2] [expr {$ybank + $side * $yfold}] 2
                lappend folds [strip $name $k]
            }
            set y [expr {$ybank + $side * $yjog}]
            riser $xs [expr {$ycut - $side * 0.15}] $y 2
            hwire metal3 $y [expr {$xs - 0.15}] [expr {$xout + 0.15}]
        }
        # the lower jog has no cut to the trim_b riser, and only mirrors the upper one
        cut $xout [expr {$ybank + $yjog}] 3
        vwire metal2 $xs [lindex [dict get $::mos msn$bit] 2] [lindex [dict get $::mos msp$bit] 2]
        cut $xs [expr {$ybank + [dict get $feeders s$bit]}] 2

        # inverter below the bank: the trim line passes it on the left and feeds its gates
        mos mip$bit sg13_lv_pmos [expr {$xs + 0.8}] [expr {$ntap - 1.05}] 0.6 0.13 1 1
        mos min$bit sg13_lv_nmos [expr {$xs + 0.8}] [expr {$ntap - 2.78}] 0.3 0.13 1
        strap mip$bit
        strap min$bit
        set ylink [beyond min$bit 0.64]
        rect metal1 [expr {$xs - 0.15}] [beyond min$bit 0.14] [expr {$xs + 0.6}] [beyond mip$bit 0.14]
        cut $xs $ylink 1
        tie mip$bit 0 [expr {$ntap - 0.25}]
        tie min$bit 0 [expr {$ptap + 0.25}]
        widen mip$bit 0 metal2
        widen min$bit 0 metal2
        widen min$bit 1 metal1
        vwire metal2 $xout [lindex [dict get $::mos min$bit] 2] [expr {$ntap + 0.15}]
        cut $xout $ntap 2
        rect metal3 [expr {$xout - 0.15}] [expr {$ntap - 0.25}] [expr {$xout + 0.15}] [expr {$ntap + 0.25}]
        cut $xout $ntap 3
        vwire metal4 $xout [expr {$ntap - 0.15}] [expr {$ybank + $yjog + 0.15}] 0.3
        vwire metal2 $xs 0 [expr {[beyond msn$bit 0.49] + 0.15}]
        pin trim$bit metal2 [expr {$xs - 0.1}] 0 [expr {$xs + 0.1}] 0.3
    }
    set folds [lsort -real $folds]
    foreach side {1 -1} net {foldp foldn} {
        set y [expr {$ybank + $side * $yfold}]
        hwire metal3 $y [expr {[lindex $folds 0] - 0.15}] $width
        pin $net metal3 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    }
    tap n [expr {$xbank - 1.2}] [expr {$width - 0.6}] $ntap
    tap p [expr {$xbank - 1.2}] [expr {$width - 0.6}] $ptap
    rect metal1 [expr {$xbank - 1.2}] [expr {$ntap - 0.25}] [expr {$xbank - 0.7}] [expr {$ybank + 0.25}]
    rect metal1 [expr {$xbank - 1.2}] 0.8 [expr {$xbank - 0.7}] [expr {$ptap + 0.25}]
    # the well reaches as far above the centre line as below, so foldp and foldn both run over it
    rect nwell [expr {$xright - 0.04}] [expr {$ntap - 1.8}] [expr {$width - 0.3}] [expr {2 * $ybank - $ntap + 1.8}]

    # reference, pmos row: replica pair A B B A between dummies, and MG
    set yvdd 10.65
    set ::lanes {na 6.9 nb 7.5 p 8.1 u 8.7 rs 9.3 st 9.9 iref 14.6 ga 15.2}
    tap n $xleft $xright $yvdd
    rect metal1 0.4 [expr {$yvdd - 0.25}] $xleft [expr {$yvdd + 0.25}]
    rect nwell 2.4 [expr {$yvdd - 0.55}] [expr {$xright + 0.46}] [expr {$y0 + 3 * $pitchy + 1.7}]
    foreach {name x drain gate} {mrd_left 4.4 - - mra_1 6.1 na iref mrb_1 7.8 nb ga mrb_2 9.5 nb ga
            mra_2 11.2 na iref mrd_right 12.9 - -} {
        mos $name sg13_lv_pmos $x 12.5 2 0.4 1
        if {$drain eq "-"} {
            dummy $name [expr {$yvdd + 0.25}]
            continue
        }
        land [strip $name 0] 12.5 $drain
        land [strip $name 1] 12.5 rs
        land $x [expr {[gatecut $name $x] - 0.15}] $gate
    }
    mos mg sg13_lv_pmos 15.0 12.1 1.2 0.4 1
    gatecut mg [strip mg 0]
    land [strip mg 0] 12.1 ga
    land [strip mg 1] 12.1 st

    # nmos row: each mirror's two devices side by side and in the same order, so a gradient
    # scales both mirrors alike and the difference current keeps its ratio
    set yvss 1.05
    tap p 0 [expr {$width - 0.3}] $yvss
    foreach {name drain gate} {mn_left - - mn1 na na mn2 u na mn3 nb nb mn4 p nb mn_right - -} i {0 1 2 3 4 5} {
        set x [expr {$xleft + 2.34 + $pitchx * $i}]
        mos $name sg13_lv_nmos $x 3.7 4 4 1
        if {$drain eq "-"} {
            dummy $name [expr {$yvss + 0.25}]
            continue
        }
        tie $name 1 [expr {$yvss + 0.25}]
        land [strip $name 0] 3.7 $drain
        land $x [expr {[gatecut $name $x] - 0.15}] $gate
    }

    # kit resistors to the right of the nmos row
    lassign [resistor rt rhigh 45.53 2.6 0.5 23] vdd1 st
    lassign [resistor rtail rhigh 39.2 4.4 1 7.4] vdd2 rs
    lassign [resistor rdh rhigh 49.3 4.4 1 9.1] ga dm
    lassign [resistor rdp rppd [expr {$dm + 6.29}] 6.2 0.5 12.1] - iref
    foreach {x y} [list $vdd1 2.6 $vdd2 4.4] {
        vwire metal2 $x $y [expr {$yvdd + 0.15}]
        stack $x $yvdd 1 2
    }
    land $st 2.6 st
    land $rs 4.4 rs
    land $ga 4.4 ga
    land $iref 6.2 iref
    vwire metal2 $dm 4.4 6.2

    # reference lanes; u and p run on to their spines, iref to the left edge
    foreach net {u p} k {0 1} {
        set x [dict get $spines $net]
        set y [dict get $::lanes $net]
        vwire metal4 $x [expr {$y - 0.15}] [expr {$y0 - 2 * $pitchy + 1.9 + 0.6 * $k}] 0.3
        cut $x $y 3
        dict lappend ::landed $net $x
    }
    dict lappend ::landed iref 0.15
    dict for {net xs} $::landed {
        set xs [lsort -real $xs]
        hwire metal3 [dict get $::lanes $net] [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }

    # ports on the left edge
    pin vdd metal1 0 [expr {$yvdd - 0.25}] 0.9 [expr {$yvdd + 0.25}]
    pin vss metal1 0 [expr {$yvss - 0.25}] 0.3 [expr {$yvss + 0.25}]
    pin iref metal3 0 [expr {[dict get $::lanes iref] - 0.15}] 0.3 [expr {[dict get $::lanes iref] + 0.15}]

    foreach item $::late {
        rect {*}$item
    }

    # magic writes no EXTBlock (111/0) over rppd or rhigh, so mask hints of the top cell add
    # it 0.2 um around the poly
    set hints {}
    foreach {device x1 y1 x2 y2} $::resistors {
        lappend hints [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    property MASKHINTS_EXTBLOCK $hints

    # centroid of every group against the centre of the array
    set groups {}
    foreach {group cx cy} $::units {
        dict lappend groups $group [expr {$cx - $x0}] [expr {$cy - $y0}]
    }
    foreach group {mu0 mu1 mu2 mu3 mu4 mdu mp1 mp2} {
        set sx 0.0
        set sy 0.0
        set points [dict get $groups $group]
        foreach {dx dy} $points {
            set sx [expr {$sx + $dx}]
            set sy [expr {$sy + $dy}]
        }
        set n [expr {[llength $points] / 2}]
        puts [format "%s centroid offset = %.3f um over %d units" $group [expr {hypot($sx / $n, $sy / $n)}] $n]
    }
    set centres {}
    foreach name {mra_1 mra_2 mrb_1 mrb_2} {
        lassign [dict get $::mos $name] x0 pitch cy
        dict lappend centres [string range $name 0 2] [expr {$x0 + $pitch / 2.0}]
    }
    puts [format "replica centroid offset = %.3f um" \
        [expr {abs([tcl::mathop::+ {*}[dict get $centres mra]] - [tcl::mathop::+ {*}[dict get $centres mrb]]) / 2.0}]]

    select top cell
    lassign [box values] x1 y1 x2 y2
    file mkdir [file dirname $gds]
    gds write $gds
    puts [format "trim_dac area = %.1f um2 (%.2f x %.2f um)" [expr {($x2 - $x1) * ($y2 - $y1)}] \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}]]

    # magic writes no nSD (7/0) over rhigh either, and has no mask hint for it, so KLayout adds it
    # where magic draws pSD, 0.18 um around the poly
    set boxes {}
    foreach {device x1 y1 x2 y2} $::resistors {
        if {$device eq "rhigh"} {
            lappend boxes [format %.3f,%.3f,%.3f,%.3f [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] \
                [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
        }
    }
    exec python3 -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
shapes = layout.top_cell().shapes(layout.layer(7, 0))
for box in sys.argv[2:]:
    shapes.insert(db.DBox(*map(float, box.split(","))))
layout.write(sys.argv[1])
} $gds {*}$boxes
}

load trim_dac -force
snap internal
if {[catch draw message]} {
    file delete -force $gds
    puts stderr "trim_dac layout failed: $message"
    exit 1
}
quit -noprompt
