set gds build/gds/bias.gds

proc um {value} {format %.4fum $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

proc center {name cx cy} {
    set a [instance list abutment $name]
    select cell $name
    move e [um [expr {$cx - ([lindex $a 0] + [lindex $a 2]) / 2.0}]]
    move n [um [expr {$cy - ([lindex $a 1] + [lindex $a 3]) / 2.0}]]
    select clear
}

proc place {name device cx cy args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    center $name $cx $cy
}

# the generator's s/d strips carry metal1 and metal2 over the full finger, and
# its gate heads start 0.14 um beyond the fingers
proc mos {name device cx cy w l nf {joined 1}} {
    place $name $device $cx $cy w $w l $l nf $nf guard 0 conn_gates $joined \
        topc 1 botc 1 viagate 0
    set pitch [expr {$l + 0.38}]
    # half width rounded up to 5 nm, as the generator draws it
    set half [expr {ceil($w / 0.01 - 1e-6) * 0.005}]
    dict set ::mos $name [list [expr {$cx - $nf * $pitch / 2.0}] $pitch $cy $half]
}

proc strip {name k} {
    lassign [dict get $::mos $name] x0 pitch
    expr {$x0 + $k * $pitch}
}

proc gate {name k} {
    lassign [dict get $::mos $name] x0 pitch
    expr {$x0 + ($k - 0.5) * $pitch}
}

# gate strap from x1 to x2, 0.3 um wide so that it takes vias
proc strap {name side x1 x2 {width 0.3}} {
    lassign [dict get $::mos $name] x0 pitch cy half
    if {$side eq "top"} {
        rect metal1 $x1 [expr {$cy + $half + 0.14}] $x2 [expr {$cy + $half + 0.14 + $width}]
    } else {
        rect metal1 $x1 [expr {$cy - $half - 0.14 - $width}] $x2 [expr {$cy - $half - 0.14}]
    }
}

proc fullstrap {name side nf} {
    strap $name $side [expr {[strip $name 0] - 0.15}] [expr {[strip $name $nf] + 0.15}]
}

proc diode {name k side} {
    lassign [dict get $::mos $name] x0 pitch cy half
    set x [strip $name $k]
    if {$side eq "top"} {
        vwire metal2 $x [expr {$cy + $half - 0.1}] [expr {$cy + $half + 0.44}]
        cut $x [expr {$cy + $half + 0.29}] 1
    } else {
        vwire metal2 $x [expr {$cy - $half - 0.44}] [expr {$cy - $half + 0.1}]
        cut $x [expr {$cy - $half - 0.29}] 1
    }
}

# extend strip k on metal2 to height y and land a cut there
proc drop {name k y level} {
    set cy [lindex [dict get $::mos $name] 2]
    set x [strip $name $k]
    if {$y < $cy} {
        vwire metal2 $x [expr {$y - 0.15}] $cy
    } else {
        vwire metal2 $x $cy [expr {$y + 0.15}]
    }
    if {$level == 1} {
        stack $x $y 1 2
    } else {
        cut $x $y $level
    }
}

# the lower gate head of dummy finger k is tied to the substrate tap
proc dummy {name k ytap} {
    lassign [dict get $::mos $name] x0 pitch cy half
    vwire metal1 [gate $name $k] [expr {$ytap + 0.15}] [expr {$cy - $half - 0.14}] 0.3
}

proc tap {type x1 x2 yc} {
    set diff [dict get {p psubdiff n nsubdiff} $type]
    set cont [dict get {p psubdiffcont n nsubdiffcont} $type]
    rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect metal1 $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    late $cont [expr {$x1 + 0.1}] [expr {$yc - 0.15}] [expr {$x2 - 0.1}] [expr {$yc + 0.15}]
}

# top plate tab on topmetal1, over a metal5 island and down to metal4
proc tab {x yplate ycut yedge} {
    set side [expr {$ycut < $yplate ? -1 : 1}]
    rect metal6 [expr {$x - 0.82}] [expr {$yplate - $side * 1.1}] [expr {$x + 0.82}] $yedge
    rect metal5 [expr {$x - 0.4}] [expr {$ycut - 0.4}] [expr {$x + 0.4}] [expr {$ycut + 0.4}]
    late via5 [expr {$x - 0.31}] [expr {$ycut - 0.31}] [expr {$x + 0.31}] [expr {$ycut + 0.31}]
    stack $x $ycut 4 5
}

# rppd terminal pads sit 0.24 um beyond the body, the poly heads 0.43 um
proc pad {l} {
    expr {$l / 2.0 + 0.24}
}

proc polybox {w l margin} {
    set x [expr {$w / 2.0 + $margin}]
    set y [expr {$l / 2.0 + 0.43 + $margin}]
    list [expr {-$x}] [expr {-$y}] $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw {} {
    global gds
    set width 46.4
    set height 40.2
    set ytap 1.35
    set ytop 4.4
    set yvnr 4.54
    set track0 5.5
    set track1 6.1
    set track2 6.7
    set ydrain 7.3
    set ypmos 8.1
    set ytie 17.15
    set yxr 18.0
    set yrr 19.75

    # nmos row from the left: dummy, Mb1, Mb3, Mb0, Mb4, Mb5, Mb2, dummy, then Mb6 with its dummy
    # every finger gets its own diffusion with the drain on the left, because a shared
    # source would turn every second device around
    set x 1.65
    foreach {name w} {dumleft 2 mb1 2 mb3 2 mb0 2 mb4 4 mb5 2 mb2 2 dumright 2} {
        mos $name sg13_lv_nmos [expr {$x + 0.69}] [expr {$ytop - $w / 2.0}] $w 1 1 0
        set x [expr {$x + 2.76}]
    }
    mos mb6 sg13_lv_nmos [expr {$x + 1.38}] [expr {$ytop - 0.315}] 0.63 1 2 0
    mos mn2 sg13_lv_nmos 29.71 [expr {3.3 + 1.2}] 2.4 0.13 4
    mos mn3 sg13_lv_nmos 33.05 [expr {3.3 + 0.55}] 1.1 0.13 4

    # the tap row stops 0.6 um short of Mb4 on both sides because Mb4 reaches below it
    set gap 0.6
    tap p 1.0 [expr {[strip mb4 0] - 0.15 - $gap}] $ytap
    tap p [expr {[strip mb4 1] + 0.15 + $gap}] 34.6 $ytap
    rect metal1 0 [expr {$ytap - 0.25}] 1.0 [expr {$ytap + 0.25}]
    rect metal1 [strip mb4 1] [expr {$ytap - 0.25}] [expr {[strip mb4 1] + 0.2 + $gap}] [expr {$ytap + 0.25}]

    strap mb1 top [expr {[gate mb1 1] - 0.48}] [expr {[gate mb2 1] + 0.48}]
    strap mb6 top [expr {[gate mb6 1] - 0.48}] [expr {[gate mb6 1] + 0.48}]
    dummy dumleft 1 $ytap
    dummy dumright 1 $ytap
    dummy mb6 2 $ytap
    fullstrap mn2 top 4
    fullstrap mn3 top 4

    foreach {name k} {dumleft 0 dumleft 1 mb1 1 mb3 1 mb0 1 mb5 1 mb2 1 dumright 0 dumright 1 mb6 1 mb6 2} {
        drop $name $k $ytap 1
    }
    foreach name {mn2 mn3} {
        foreach k {0 2 4} {
            drop $name $k $ytap 1
        }
        diode $name 1 top
        diode $name 3 top
    }
    diode mb0 0 top

    # Mb6 gate over the right dummy on metal3
    set ygate [expr {$ytop + 0.29}]
    stack [gate mb2 1] $ygate 1 3
    stack [gate mb6 1] $ygate 1 3
    hwire metal3 $ygate [gate mb2 1] [gate mb6 1] 0.4

    # pmos row in one nwell, bottoms aligned: Ml, Mpc, Mr, Mc with Mc2, Mp0 with Mp1
    mos ml sg13_lv_pmos 3.82 [expr {$ypmos + 2.0}] 4 0.8 1
    mos mpc sg13_lv_pmos 7.86 [expr {$ypmos + 0.5}] 1 1 1
    mos mr sg13_lv_pmos 11.80 [expr {$ypmos + 4.0}] 8 0.4 1
    mos mc sg13_lv_pmos 17.33 [expr {$ypmos + 0.75}] 1.5 0.3 9
    mos mp sg13_lv_pmos 25.14 [expr {$ypmos + 1.0}] 2 1 5
    rect nwell 2.7 7.7 29.15 [expr {$ytie + 0.55}]
    tap n 3.0 28.85 $ytie
    rect metal1 0 [expr {$ytie - 0.25}] 29.8 [expr {$ytie + 0.25}]

    foreach {name nf} {ml 1 mpc 1 mr 1 mc 9 mp 5} {
        fullstrap $name bottom $nf
    }
    foreach {name k} {ml 0 mpc 1 mc 1 mc 3 mc 5 mc 7 mc 9 mp 1 mp 3 mp 5} {
        drop $name $k $ytie 1
    }
    foreach {name k} {ml 1 mpc 0 mr 1 mc 0 mp 0} {
        diode $name $k bottom
    }

    # vbl and vbpc run straight from the nmos drain to the pmos drain
    vwire metal2 [strip mb1 0] [lindex [dict get $::mos mb1] 2] [lindex [dict get $::mos ml] 2]
    vwire metal2 [strip mb3 0] [lindex [dict get $::mos mb3] 2] [lindex [dict get $::mos mpc] 2]

    # pmos drains to metal3 under the row
    foreach {name k} {mr 1 mc 0 mc 2 mc 4 mc 6 mc 8 mp 0 mp 2 mp 4} {
        drop $name $k $ydrain 2
    }
    hwire metal3 $ydrain [expr {[strip mr 1] - 0.3}] [expr {[strip mr 1] + 0.3}]
    hwire metal3 $ydrain [expr {[strip mc 0] - 0.3}] [expr {[strip mc 0] + 0.3}]
    hwire metal3 $ydrain [expr {[strip mc 2] - 0.3}] [expr {[strip mc 8] + 0.3}]
    hwire metal3 $ydrain [expr {[strip mp 0] - 0.3}] [expr {[strip mp 0] + 0.3}]
    hwire metal3 $ydrain [expr {[strip mp 2] - 0.3}] 36.61

    # nmos drains to the tracks
    foreach {name y} [list mb3 $track1 mb0 $track0 mb4 $track0 mb5 $track0 mb2 $track1 mb6 $track0] {
        drop $name 0 $y 2
    }
    drop mn2 1 $track2 2
    drop mn2 3 $track2 2

    # pmos drains down to the tracks on metal4
    foreach {x ytrack} [list [strip mr 1] $track0 [strip mc 0] $track1 \
            [strip mc 4] $track2 [strip mp 0] $track0] {
        vwire metal4 $x [expr {$ytrack - 0.15}] [expr {$ydrain + 0.15}] 0.3
        cut $x $ydrain 3
        cut $x $ytrack 3
    }

    # track 0 carries ibias, vcmi, vbp and iref, track 1 vbpc and vbp2, track 2 vbcm
    hwire metal3 $track0 0 [expr {[strip mb0 0] + 0.2}]
    hwire metal3 $track0 [expr {[strip mr 1] - 0.2}] [expr {[strip mb4 0] + 0.2}]
    hwire metal3 $track0 [expr {[strip mb5 0] - 0.2}] [expr {[strip mp 0] + 0.2}]
    hwire metal3 $track0 [expr {[strip mb6 0] - 0.2}] $width
    hwire metal3 $track1 0 [expr {[strip mb3 0] + 0.2}]
    hwire metal3 $track1 [expr {[strip mc 0] - 0.2}] [expr {[strip mb2 0] + 0.2}]
    hwire metal3 $track2 [expr {[strip mc 4] - 0.2}] 33.4

    # vnr from Mn3 to the lower end of Rnc, vbnc from Mp1 to its upper end
    place rnc rppd 36.46 [expr {$yvnr + [pad 9]}] w 1 l 9 bar 0
    foreach k {1 3} {
        cut [strip mn3 $k] $yvnr 2
    }
    hwire metal3 $yvnr [expr {[strip mn3 1] - 0.15}] 36.61
    cut 36.46 $yvnr 2
    vwire metal2 36.46 [expr {$ydrain - 0.15}] [expr {$yvnr + 2 * [pad 9]}]
    cut 36.46 $ydrain 2

    # xr from the Mr source over the tie to the left end of Rr
    box values 0 0 0 0
    magic::gencell sg13g2::rppd rr w 0.5 l 27 bar 0
    select cell rr
    rotate 90
    center rr 15.8 $yrr
    drop mr 0 $yxr 2
    set left [expr {15.8 - [pad 27]}]
    set right [expr {15.8 + [pad 27]}]
    hwire metal3 $yxr [expr {$left - 0.15}] [expr {[strip mr 0] + 0.15}]
    vwire metal2 $left [expr {$yxr - 0.15}] $yrr
    cut $left $yxr 2
    vwire metal2 $right [expr {$ytie - 0.15}] $yrr
    cut $right $ytie 1

    # decoupling caps with the bottom plates joined into one vss sheet
    place cdl cap_cmim 7.6 9.3 w 14 l 14
    place cdc cap_cmim 23.2 9.3 w 14 l 14
    place cdm cap_cmim 38.8 9.3 w 14 l 14
    place cdv cap_cmim 12.4 27.9 w 20 l 20
    place cdn cap_cmim 34.0 27.9 w 20 l 20
    rect metal5 15.2 1.7 15.6 16.9
    rect metal5 30.8 1.7 31.2 16.9
    rect metal5 1.8 16.9 44.6 17.3
    rect metal5 23.0 17.3 23.4 38.5

    foreach {x ytrack} [list [strip mb1 0] $track2 [strip mb2 0] $track1 33.2 $track2] {
        tab $x 1.7 0.7 0
        vwire metal4 $x 0 [expr {$ytrack + 0.15}] 0.3
        if {$x == [strip mb1 0]} {
            stack $x $ytrack 2 4
        } else {
            cut $x $ytrack 3
        }
    }
    foreach {x ylow} [list [strip mr 1] [expr {$track0 - 0.15}] 30.0 [expr {$ydrain - 0.15}]] {
        tab $x 38.5 39.5 $height
        vwire metal4 $x $ylow $height 0.3
    }
    cut 30.0 $ydrain 3

    # vss sheet down to the nmos tap and the resistor rings
    # a metal5 riser joins each stack to the lower plates, which start above the tap row
    foreach x [list [strip dumleft 0] [strip mb0 1] [strip dumright 1] [strip mb6 2] \
            [strip mn2 4] [strip mn3 4]] {
        stack $x $ytap 1 5
        rect metal5 [expr {$x - 0.2}] $ytap [expr {$x + 0.2}] 1.9
    }
    foreach {x y} [list 8.0 [expr {$yrr + 0.81}] 22.0 [expr {$yrr + 0.81}] 35.6 14.77] {
        stack $x $y 1 5
    }

    # ports on the cell edge
    pin vss metal1 0 [expr {$ytap - 0.25}] 0.3 [expr {$ytap + 0.25}]
    pin vdd metal1 0 [expr {$ytie - 0.25}] 0.3 [expr {$ytie + 0.25}]
    pin ibias metal3 0 [expr {$track0 - 0.15}] 0.3 [expr {$track0 + 0.15}]
    pin vbpc metal3 0 [expr {$track1 - 0.15}] 0.3 [expr {$track1 + 0.15}]
    pin iref metal3 [expr {$width - 0.3}] [expr {$track0 - 0.15}] $width [expr {$track0 + 0.15}]
    foreach {name x} [list vbl [strip mb1 0] vbp2 [strip mb2 0] vbcm 33.2] {
        pin $name metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
    foreach {name x} [list vcmi [strip mr 1] vbnc 30.0] {
        pin $name metal4 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    }

    foreach item $::late {
        rect {*}$item
    }

    select top cell
    lassign [box values] x1 y1 x2 y2
    file mkdir [file dirname $gds]
    # magic writes no EXTBlock (111/0) over rppd, so mask hints of the top cell add it 0.2 um around the poly
    lassign [polybox 1 9 0.2] left bottom right top
    set ync [expr {$yvnr + [pad 9]}]
    set hints [list [expr {36.46 + $left}] [expr {$ync + $bottom}] [expr {36.46 + $right}] [expr {$ync + $top}]]
    lassign [polybox 0.5 27 0.2] left bottom right top
    lappend hints [expr {15.8 + $bottom}] [expr {$yrr + $left}] [expr {15.8 + $top}] [expr {$yrr + $right}]
    property MASKHINTS_EXTBLOCK $hints
    gds write $gds
    puts [format "bias area = %.1f um2" [expr {($x2 - $x1) * ($y2 - $y1)}]]
}

load bias -force
snap internal
if {[catch draw message]} {
    file delete -force $gds
    puts stderr "bias layout failed: $message"
    exit 1
}
quit -noprompt
