set gds build/gds/level_shifter.gds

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

# gates joined on one side only: top for nmos, bottom for pmos, facing the tracks between the rows
proc mos {name device cx cy w l nf} {
    set pmos [string match *pmos $device]
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name w $w l $l nf $nf guard 0 conn_gates 1 \
        topc [expr {!$pmos}] botc $pmos viagate 0
    center $name $cx $cy
    set pitch [expr {$l + 0.38}]
    # half width rounded up to 5 nm, as the generator draws it
    set half [expr {ceil($w / 0.01 - 1e-6) * 0.005}]
    dict set ::mos $name [list [expr {$cx - $nf * $pitch / 2.0}] $pitch $cy $half $pmos]
}

proc strip {name k} {
    lassign [dict get $::mos $name] x0 pitch
    expr {$x0 + $k * $pitch}
}

# edge of the fingers facing the tracks, and the sign away from the device
proc face {name} {
    lassign [dict get $::mos $name] x0 pitch cy half pmos
    expr {$pmos ? $cy - $half : $cy + $half}
}

proc outward {name} {
    expr {[lindex [dict get $::mos $name] 4] ? -1 : 1}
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

# gate contact beyond the end of strip k, where the strip's metal2 stops, and a metal2 riser
# from there to height y
proc gate {name k y} {
    set x [strip $name $k]
    set e [face $name]
    set s [outward $name]
    rect metal1 [expr {$x - 0.15}] [expr {$e + $s * 0.14}] [expr {$x + 0.15}] [expr {$e + $s * 0.60}]
    cut $x [expr {$e + $s * 0.45}] 1
    vwire metal2 $x [expr {$e + $s * 0.30}] [expr {$y + $s * 0.15}]
}

# drain of an nmos joined to the drain of the pmos above it
proc column {nmos k pmos j} {
    set x [strip $nmos $k]
    if {abs($x - [strip $pmos $j]) > 1e-6} { error "$nmos and $pmos drains are not aligned" }
    vwire metal2 $x [expr {[face $nmos] - 0.3}] [expr {[face $pmos] + 0.3}]
}

proc track {y x1 x2} {
    hwire metal3 $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]
}

proc tap {type x1 x2 yc} {
    set diff [dict get {p psubdiff n nsubdiff hvp hvpsubdiff hvn hvnsubdiff} $type]
    set cont [dict get {p psubdiffcont n nsubdiffcont hvp hvpsubdiffcont hvn hvnsubdiffcont} $type]
    rect $diff $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    rect metal1 $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}]
    late $cont [expr {$x1 + 0.1}] [expr {$yc - 0.15}] [expr {$x2 - 0.1}] [expr {$yc + 0.15}]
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
    global gds
    set width 16.6
        set ytap 0.25
    set ynmos 7.35
    set ypmos 12.35
    set ytie 16.35
    set axis 7.0
    set lv 1.5

    # tracks between the rows, from the nmos gates up
    set yin 8.55
    set yinb 9.15
    set yshield0 9.75
    set ylatchb 10.35
    set ylatch 10.95
    set yshield1 11.55
    set youtb $yinb
    set yout $ylatchb

    # nmos row, gates up and tops aligned
    mos m2 sg13_lv_nmos $lv [expr {$ynmos - 0.5}] 1 0.13 1
    mos m5 sg13_hv_nmos [expr {$axis - 1.6}] [expr {$ynmos - 3.0}] 6 0.45 2
    mos m6 sg13_hv_nmos [expr {$axis + 1.6}] [expr {$ynmos - 3.0}] 6 0.45 2
    mos m8 sg13_hv_nmos 10.8 [expr {$ynmos - 1.0}] 2 0.45 1
    mos m10 sg13_hv_nmos 13.6 [expr {$ynmos - 1.25}] 2.5 0.45 2

    # pmos row, gates down and bottoms aligned; each drain sits over its nmos drain
    mos m1 sg13_lv_pmos $lv [expr {$ypmos + 1.0}] 2 0.13 1
    mos m3 sg13_hv_pmos [expr {$axis - 1.21}] [expr {$ypmos + 0.3}] 0.6 0.4 1
    mos m4 sg13_hv_pmos [expr {$axis + 1.21}] [expr {$ypmos + 0.3}] 0.6 0.4 1
    mos m7 sg13_hv_pmos 10.775 [expr {$ypmos + 1.0}] 2 0.4 1
    mos m9 sg13_hv_pmos 13.6 [expr {$ypmos + 1.5}] 3 0.4 4

    # separate wells: vdd for the lv inverter, vddio for the rest, 2 um apart
    rect nwell 0.6 11.95 2.4 16.95
    rect nwell 4.4 11.65 16.3 17.25

    # substrate ties under the nmos row, well ties over the pmos row
    tap p 0.5 2.5 $ytap
    tap hvp 4.0 16.1 $ytap
    rect metal1 0 [expr {$ytap - 0.25}] 4.0 [expr {$ytap + 0.25}]
    tap n 0.85 2.15 $ytie
    tap hvn 5.1 15.6 $ytie
    rect metal1 0 [expr {$ytie - 0.25}] 0.85 [expr {$ytie + 0.25}]
    rect metal1 15.6 [expr {$ytie - 0.25}] $width [expr {$ytie + 0.25}]

    foreach {name k} {m2 0 m5 0 m5 2 m6 0 m6 2 m8 1 m10 0 m10 2} {
        drop $name $k $ytap 1
    }
    foreach {name k} {m1 0 m3 1 m4 0 m7 1 m9 0 m9 2 m9 4} {
        drop $name $k $ytie 1
    }

    # input inverter: in on the left gates, inb from the drains
    column m2 1 m1 1
    gate m2 0 [expr {[face m1] - 0.45}]
    gate m1 0 [expr {[face m2] + 0.45}]
    cut [strip m2 0] $yin 2
    cut [strip m2 1] $yinb 2
    hwire metal3 $yin 0 [expr {[strip m5 0] + 0.3}]
    track $yinb [strip m2 1] [strip m6 2]

    # pull-down gates at their outer source strips
    gate m5 0 $yin
    cut [strip m5 0] $yin 2
    gate m6 2 $yinb
    cut [strip m6 2] $yinb 2

    # latch: a mirror image about the axis. Each cross-coupled gate rises over the pmos's inner
    # source strip and runs down to the lower latch track, so each latch net crosses the other once
    column m5 1 m3 0
    column m6 1 m4 1
    gate m3 1 $ylatchb
    gate m4 0 $ylatchb
    cut [strip m3 1] $ylatch 2
    cut [strip m4 0] $ylatchb 2
    cut [strip m5 1] $ylatchb 2
    cut [strip m6 1] $ylatch 2
    track $ylatchb [strip m5 1] [strip m4 0]
    track $ylatch [strip m3 1] [strip m6 1]

    # vss tracks on both sides of the latch tracks, fed up the axis from the tie
    vwire metal2 $axis [expr {$ytap - 0.15}] [expr {$yshield1 + 0.15}]
    stack $axis $ytap 1 2
    foreach y [list $yshield0 $yshield1] {
        cut $axis $y 2
        track $y [expr {[strip m5 1] - 0.3}] [expr {[strip m6 1] + 0.3}]
    }

    # first hv inverter, on latch; its gate contacts lie 50 nm apart and share one riser
    column m8 0 m7 0
    set xgate [expr {([strip m8 1] + [strip m7 1]) / 2.0}]
    gate m8 1 [expr {[face m7] - 0.45}]
    gate m7 1 [expr {[face m8] + 0.45}]
    cut $xgate $ylatch 2
    hwire metal3 $ylatch [expr {[strip m6 1] + 0.3}] [expr {$xgate + 0.3}]
    cut [strip m8 0] $youtb 2

    # output inverter
    gate m10 0 $youtb
    gate m9 0 $youtb
    cut [strip m10 0] $youtb 2
    cut [strip m9 0] $youtb 2
    track $youtb [strip m8 0] [strip m10 0]
    drop m10 1 $yout 2
    drop m9 1 $yout 2
    drop m9 3 $yout 2

    # ports on the cell edge: in, vdd and vss on the left, out and vddio on the right
    pin in metal3 0 [expr {$yin - 0.15}] 0.3 [expr {$yin + 0.15}]
    pin vdd metal1 0 [expr {$ytie - 0.25}] 0.3 [expr {$ytie + 0.25}]
    pin vss metal1 0 [expr {$ytap - 0.25}] 0.3 [expr {$ytap + 0.25}]
    hwire metal3 $yout [expr {[strip m9 1] - 0.3}] $width
    pin out metal3 [expr {$width - 0.3}] [expr {$yout - 0.15}] $width [expr {$yout + 0.15}]
    pin vddio metal1 [expr {$width - 0.3}] [expr {$ytie - 0.25}] $width [expr {$ytie + 0.25}]

    foreach item $::late {
        rect {*}$item
    }

    offset "level_shifter latch" $axis {m3 m4 m5 m6}

    select top cell
    lassign [box values] x1 y1 x2 y2
    file mkdir [file dirname $gds]
    gds write $gds
    puts [format "level_shifter area = %.1f um2 (%.2f x %.2f um)" \
        [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

load level_shifter -force
snap internal
if {[catch draw message]} {
    file delete -force $gds
    puts stderr "level_shifter layout failed: $message"
    exit 1
}
quit -noprompt
