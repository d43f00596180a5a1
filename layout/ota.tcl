set out build/gds/ota.gds
file mkdir [file dirname $out]
if {[file exists ota.mag]} { error "a stale ota.mag in [pwd] would be loaded in place of a new cell" }
load ota -force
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

# square contact of the minimum area, centred
proc cut {layer x y} { rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] }

# net names of the mirrored half
set swap {
    inp inn inn inp outp outn outn outp foldp foldn foldn foldp gp gn gn gp yp yn yn yp
    xp xn xn xp da dc dc da ga gc gc ga o1p o1n o1n o1p sp sn sn sp mp mn mn mp dp2 dn2 dn2 dp2
}
proc other {net} {
    global swap
    if {[dict exists $swap $net]} { return [dict get $swap $net] }
    return $net
}

# devices
# e is the active edge away from the gate; side is 1 with the gate above the device, -1 below
proc device {name type wtotal l nf cx e side strips gate} {
    global dev
    set w [ongrid [expr {$wtotal / $nf}]]
    # finger pitch and margins as the kit's generator draws them with guard 0
    set pitch [expr {$l + 0.38}]
    set x0 [expr {$cx - $nf * $pitch / 2.0}]
    set pmos [string match *pmos $type]
    set below [expr {$pmos ? 0.31 : 0.18}]
    set above [expr {$pmos ? $w + 0.31 : $w + 0.37}]
    set llx [ongrid [expr {$x0 - 0.15 - ($pmos ? 0.31 : 0)}]]
    set lly [ongrid [expr {$side > 0 ? $e - $below : $e - $above}]]
    box ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0
    if {$side < 0} { select cell $name; upsidedown }
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {$x0 + $i * $pitch}] }
    if {[llength $strips] != $nf + 1} { error "$name: [llength $strips] strip nets for $nf fingers" }
    dict set dev $name [dict create xs $xs w $w e $e side $side strips $strips gate $gate]
}

proc at {name offset} {
    global dev
    return [expr {[dict get $dev $name e] + [dict get $dev $name side] * $offset}]
}

# metal3 strap at lane k over a device, joined by via2 to every strip of its net
proc strap {name net k} {
    global dev
    set xs [dict get $dev $name xs]
    # a negative lane lies beyond the far edge, for fingers too short for two straps
    set offset [expr {$k >= 0 ? 0.35 + 0.6 * $k : -0.5 + 0.6 * ($k + 1)}]
    set y [at $name $offset]
    if {$offset + 0.18 > [dict get $dev $name w]} { error "$name: lane $k is off the device" }
    set hit 0
    foreach x $xs net_i [dict get $dev $name strips] {
        if {$net_i ne $net} continue
        if {$k < 0} { rect metal2 [expr {$x - 0.1}] [at $name 0.03] [expr {$x + 0.1}] [at $name [expr {$offset - 0.25}]] }
        cut via2 $x $y
        set hit 1
    }
    if {!$hit} { error "$name has no strip on $net" }
    set xa [expr {[lindex $xs 0] - 0.6}]
    set xb [expr {[lindex $xs end] + 0.6}]
    rect metal3 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    return [list $xa $xb $y]
}

# gate bar to a metal3 lane k in the gap beyond the gate, at the device's outer end, so mirrored
# devices have mirrored contacts; reach is the tallest finger of the row
proc gatelane {name k reach} {
    global dev
    set w [dict get $dev $name w]
    set side [dict get $dev $name side]
    set xs [dict get $dev $name xs]
    set x [expr {[lindex $xs 0] + [lindex $xs end] > 0.001 ? [lindex $xs end] : [lindex $xs 0]}]
    rect metal1 [expr {$x - 0.15}] [at $name [expr {$w + 0.14}]] [expr {$x + 0.15}] [at $name [expr {$w + 0.60}]]
    cut via1 $x [at $name [expr {$w + 0.45}]]
    set y [at $name [expr {$reach + 1.0 + 0.6 * $k}]]
    rect metal2 [expr {$x - 0.1}] [at $name [expr {$w + 0.30}]] [expr {$x + 0.1}] [expr {$y + 0.15 * $side}]
    cut via2 $x $y
    set xa [expr {[lindex $xs 0] - 0.6}]
    set xb [expr {[lindex $xs end] + 0.6}]
    rect metal3 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    return [list $xa $xb $y]
}

# metal4 riser from a metal3 point to a metal5 track
proc riser {x y3 y5} {
    cut via3 $x $y3
    cut via4 $x $y5
    set ya [expr {min($y3, $y5) - 0.15}]
    set yb [expr {max($y3, $y5) + 0.15}]
    if {$yb - $ya < 0.6} { set ya [expr {($ya + $yb) / 2.0 - 0.3}]; set yb [expr {$ya + 0.6}] }
    rect metal4 [expr {$x - 0.12}] $ya [expr {$x + 0.12}] $yb
}

# metal5 tracks, one per net and y, spanning every riser on it
set tracks {}
proc reach {net y x} {
    global tracks
    set key $net,$y
    if {![dict exists $tracks $key]} { dict set tracks $key [dict create net $net y $y xs {}] }
    dict with tracks $key { lappend xs $x }
}
proc paint_tracks {} {
    global tracks
    dict for {key t} $tracks {
        set xs [lsort -real [dict get $t xs]]
        set y [dict get $t y]
        if {[lindex $xs end] - [lindex $xs 0] < 0.3} { lappend xs [expr {[lindex $xs 0] + 0.3}] }
        rect metal5 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    }
}

# metal4 spine at x joining every track of a net
proc spine {net x} {
    global tracks
    set ys {}
    dict for {key t} $tracks {
        if {[dict get $t net] eq $net} { lappend ys [dict get $t y] }
    }
    if {[llength $ys] < 2} { error "spine of $net joins [llength $ys] track" }
    foreach y $ys { reach $net $y $x; cut via4 $x $y }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.12}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.12}] [expr {[lindex $ys end] + 0.15}]
}

# a strap or gate lane joined to the net's track by a riser at x
proc pin {segment x net y5} {
    lassign $segment xa xb y3
    if {$x < $xa + 0.1 || $x > $xb - 0.1} { error "riser of $net at $x misses its strap $xa..$xb" }
    riser $x $y3 $y5
    reach $net $y5 $x
}

# track heights of each row, by the p half's net names
proc rowy {row net} {
    global rowtracks
    set t [dict get $rowtracks $row]
    if {[dict exists $t $net]} { return [dict get $t $net] }
    if {[dict exists $t [other $net]]} { return [dict get $t [other $net]] }
    error "row $row has no track for $net"
}

# straps, gate lane and risers of one device; lanes holds the strap lane of each net.
# The net of the outer strip rises at the outer end, so a device right of the axis is the mirror
# image of its partner even where the strips read the same both ways.
proc connect {row name lanes reach} {
    global dev
    set xs [dict get $dev $name xs]
    set strips [dict get $dev $name strips]
    set mirrored [expr {[lindex $xs 0] + [lindex $xs end] > 0.001}]
    set inner [expr {$mirrored ? [lindex $xs 0] - 0.45 : [lindex $xs end] + 0.45}]
    set outer [expr {$mirrored ? [lindex $xs end] + 0.45 : [lindex $xs 0] - 0.45}]
    set outer_net [lindex $strips [expr {$mirrored ? "end" : 0}]]
    foreach net [lsort -unique $strips] {
        set k [expr {[dict exists $lanes $net] ? [dict get $lanes $net] : [dict get $lanes [other $net]]}]
        set segment [strap $name $net $k]
        set x [expr {$net eq $outer_net ? $outer : $inner}]
        pin $segment $x $net [rowy $row $net]
    }
    set gate [dict get $dev $name gate]
    set segment [gatelane $name 0 $reach]
    set x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    pin $segment $x $gate [rowy $row $gate]
}

# mirrored pairs placed outward from the axis; an entry is
# {left right type wtotal l nf strips gate lanes}
set pairs {}
proc row {row e side reach start entries} {
    set offset $start
    foreach entry $entries {
        lassign $entry left right type wtotal l nf strips gate lanes
        set width [expr {$nf * ($l + 0.38) + 0.30}]
        set cx [expr {$offset + $width / 2.0}]
        device $left $type $wtotal $l $nf [expr {-$cx}] $e $side $strips $gate
        device $right $type $wtotal $l $nf $cx $e $side [lmap net [lreverse $strips] {other $net}] [other $gate]
        connect $row $left $lanes $reach
        connect $row $right $lanes $reach
        lappend ::pairs [list $left $right]
        set offset [expr {$offset + $width + 1.2}]
    }
    return $offset
}

# one strap across a group of devices, on every strip of the net
proc groupstrap {names net k} {
    global dev
    set y [at [lindex $names 0] [expr {0.35 + 0.6 * $k}]]
    set xs {}
    foreach name $names {
        foreach x [dict get $dev $name xs] net_i [dict get $dev $name strips] {
            if {$net_i eq $net} { cut via2 $x $y; lappend xs $x }
        }
    }
    set xs [lsort -real $xs]
    return [list [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}] $y]
}

# one gate lane across a group, fed by every device whose gate is the net
proc grouplane {names net k reach} {
    global dev
    set xs {}
    foreach name $names {
        if {[dict get $dev $name gate] ne $net} continue
        lassign [gatelane $name $k $reach] xa xb y
        lappend xs $xa $xb
    }
    set xs [lsort -real $xs]
    return [list [lindex $xs 0] [lindex $xs end] $y]
}

# a strap or lane stretched to x, so a riser can land beyond the group
proc stretch {segment x} {
    lassign $segment xa xb y
    set xa [expr {min($xa, $x - 0.3)}]
    set xb [expr {max($xb, $x + 0.3)}]
    rect metal3 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
    return [list $xa $xb $y]
}

# substrate and well ties along a row, joined to a track by stacked vias at xs
proc tie {kind x0 y0 x1 y1 net ytrack xs} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diff $x0 $y0 $x1 $y1
    rect $cont [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
    rect metal1 $x0 $y0 $x1 $y1
    set y [expr {($y0 + $y1) / 2.0}]
    foreach x $xs {
        cut via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        cut via2 $x $y
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        riser $x $y $ytrack
        reach $net $ytrack $x
    }
}

set rowtracks {
    N1 {vss 51.8 o1p 52.4 foldp 53.0 da 53.6 ga 54.2 yp 54.8 outp 55.4 cs 56.0 cr 56.6 cmfb 57.2 vbnc 57.8 vbn 58.4}
    N2 {phi1h 60.0 cn 61.2 cnk 61.8 da 62.4 ga 63.0 dp2 63.6 vbl 64.2 gp 64.8 foldn 66.0 vss 66.6 foldp 67.2}
    P1 {vdd 70.2 gp 70.8 vbpc 71.4 o1p 72.0 foldp 72.6 dp2 73.2 sp 73.8 cs 74.4 cr 75.0 cn 75.6}
    Q {xp 87.2 vdd 87.8 da 88.4 foldp 89.6 yp 90.2 inp 91.4}
    P4 {vdd 108.3 xp 107.7 yp 107.1 outp 106.5 vbp2 105.9}
}

# ct runs only near the axis, where the ga and gc tracks at this height do not reach
dict set rowtracks N1 ct 54.2

# stage 2, cascodes, FVF sinks and the common-mode sense, gates up
# the row starts 1.2 um from the axis to clear the substrate tie's riser there
set n1 51.5
set n1_end [row N1 $n1 1 5 1.2 {
    {Mt1 Mt2 sg13_lv_nmos 6 1 2 {vss ct vss} vbn {vss 0 ct 1}}
    {Mr1 Mr2 sg13_lv_nmos 6 0.5 2 {ct cr ct} cmfb {ct 0 cr 1}}
    {Ms1 Ms2 sg13_lv_nmos 18 0.5 6 {ct cs ct cs ct cs ct} o1p {ct 0 cs 1}}
    {M5 M6 sg13_lv_nmos 16 0.3 4 {foldp o1p foldp o1p foldp} vbnc {foldp 0 o1p 1}}
    {M23a M23c sg13_lv_nmos 20 0.3 4 {ga da ga da ga} vbnc {ga 0 da 1}}
    {Mbp Mbn sg13_lv_nmos 20 1 4 {vss yp vss yp vss} vbn {vss 0 yp 1}}
    {M11 M12 sg13_lv_nmos 45 0.13 9 {vss outp vss outp vss outp vss outp vss outp} o1p {vss 0 outp 1}}
}]

# recycling mirrors, clamps and the common-mode loop, gates down
set n2 66.1
device Mnd sg13_lv_nmos 12 0.5 2 0 $n2 -1 {vss cn vss} cn
connect N2 Mnd {vss 0 cn 1} 6
set n2_mid [row N2 $n2 -1 6 2.23 {
    {Mkp Mkn sg13_lv_nmos 12 0.5 2 {vss foldp vss} cnk {vss 0 foldp 1}}
    {Mlp Mln sg13_lv_nmos 6 0.13 1 {vss foldp} foldp {vss 0 foldp 1}}
    {Mlmp Mlmn sg13_lv_nmos 6 0.13 1 {vss dp2} foldp {vss 0 dp2 1}}
}]

# 1:2 recycling mirror, interdigitated between dummies
set mirror {dummy b a b b a b dummy}
set unit_pitch [expr {2 * 0.88 + 0.30 + 0.5}]
foreach side {-1 1} half {p n} {
    set names {}
    for {set i 0} {$i < [llength $mirror]} {incr i} {
        set unit [lindex $mirror $i]
        set cx [expr {$side * ($n2_mid + 1.03 + $i * $unit_pitch)}]
        switch $unit {
            a { set name [expr {$side < 0 ? "M24a" : "M24c"}]; set drain [expr {$side < 0 ? "ga" : "gc"}] }
            b { set name [expr {$side < 0 ? "M24b" : "M24d"}]; set drain [expr {$side < 0 ? "foldn" : "foldp"}] }
            dummy { set name dummy; set drain vss }
        }
        set gate [expr {$unit eq "dummy" ? "vss" : ($side < 0 ? "da" : "dc")}]
        device ${name}_$half$i sg13_lv_nmos 8 0.5 2 $cx $n2 -1 [list vss $drain vss] $gate
        lappend names ${name}_$half$i
    }
    set outer [expr {$side * ($n2_mid + 1.03 + ([llength $mirror] - 1) * $unit_pitch + 1.03)}]
    set drains [expr {$side < 0 ? {vss ga foldn} : {vss gc foldp}}]
    foreach net $drains k {0 1 2} {
        set x [expr {$outer + $side * (0.75 + 0.5 * $k)}]
        pin [stretch [groupstrap $names $net $k] $x] $x $net [rowy N2 $net]
    }
    set x [expr {$outer + $side * 2.25}]
    pin [stretch [grouplane $names [expr {$side < 0 ? "da" : "dc"}] 0 6] $x] $x [expr {$side < 0 ? "da" : "dc"}] [rowy N2 da]
    set x [expr {$outer + $side * 2.75}]
    pin [stretch [grouplane $names vss 1 6] $x] $x vss [rowy N2 vss]
    set mirror_end [expr {abs($outer) + 3.0}]
}

# gate switches of the quasi-floating loads, thick oxide
set cx [expr {$mirror_end + 1.5 + 0.565}]
device Mrp sg13_hv_nmos 1 0.45 1 [expr {-$cx}] $n2 -1 {vbl gp} phi1h
device Mrn sg13_hv_nmos 1 0.45 1 $cx $n2 -1 {gn vbl} phi1h
connect N2 Mrp {vbl 0 gp -1} 6
connect N2 Mrn {vbl 0 gp -1} 6
lappend pairs {Mrp Mrn}
set n2_end [expr {$cx + 1.0}]

# pmos loads, cascodes, recycling mirrors and the common-mode diodes, gates up
set p1 69.9
device Mpm sg13_lv_pmos 8 0.5 2 0 $p1 1 {vdd cn vdd} cs
device Mpd sg13_lv_pmos 8 0.5 2 -3.26 $p1 1 {vdd cs vdd} cs
device Mpr sg13_lv_pmos 2.66 0.5 1 3.26 $p1 1 {vdd cr} cr
foreach name {Mpm Mpd Mpr} { connect P1 $name {vdd 0 cn 1 cs 1 cr 1} 7.2 }
set p1_end [row P1 $p1 1 7.2 5.49 {
    {Mqp Mqn sg13_lv_pmos 8 0.5 2 {vdd foldp vdd} cr {vdd 0 foldp 1}}
    {Mldp Mldn sg13_lv_pmos 6 0.13 1 {vdd dp2} dp2 {vdd 0 dp2 1}}
    {Mlup Mlun sg13_lv_pmos 6 0.13 1 {vdd o1p} dp2 {vdd 0 o1p 1}}
    {Mbkp Mbkn sg13_lv_pmos 2 0.5 1 {vdd dp2} foldp {vdd -1 dp2 -2}}
    {M7 M8 sg13_lv_pmos 30 0.3 6 {sp o1p sp o1p sp o1p sp} vbpc {sp 0 o1p 1}}
    {M9 M10 sg13_lv_pmos 21.5 0.8 3 {vdd sp vdd sp} gp {vdd 0 sp 1}}
}]

# input quad and followers: two rows, each symmetric about the axis, so every device has its centroid
# at the centre of the array; single-finger units
set q1 86.9
set q2 88.8
set quad_half {Fp a Fn c Fp b Fn d}
set quad_row [concat dummy [lreverse $quad_half] $quad_half dummy]
set quad_nets {
    Fp {inp xp yp} Fn {inn xn yn} a {inp xn da} b {inp xn foldp} c {inn xp dc} d {inn xp foldn} dummy {vdd vdd vdd}
}
set quad_name {Fp Mfp Fn Mfn a M4a b M4b c M4c d M4d dummy dummy}
set quad_lanes {xp 0 xn 1 vdd 2 da 3 dc 4 foldp 5 foldn 6 yp 7 yn 8}
set quad_pitch [expr {0.78 + 0.30 + 0.5}]
set quad_units {}
# q2 holds each unit's partner where q1 holds the unit, so the strips beside xp in one row lie
# beside xn in the other
set partner {Fp Fn Fn Fp a c c a b d d b dummy dummy}
set quad_rows [list $quad_row [lmap unit $quad_row {dict get $partner $unit}]]
foreach e [list $q1 $q2] side {-1 1} rowname {q1 q2} quad_row $quad_rows {
    set count [llength $quad_row]
    for {set i 0} {$i < $count} {incr i} {
        set unit [lindex $quad_row $i]
        lassign [dict get $quad_nets $unit] gate source drain
        set cx [expr {($i - ($count - 1) / 2.0) * $quad_pitch}]
        set strips [expr {$cx < 0 ? [list $source $drain] : [list $drain $source]}]
        set name [dict get $quad_name $unit]_$rowname$i
        device $name sg13_lv_pmos 6 0.4 1 $cx $e $side $strips $gate
        lappend quad_units $name
    }
}
set quad_end [expr {(([llength $quad_row] - 1) / 2.0) * $quad_pitch + 0.54}]
set q1_units [lrange $quad_units 0 [expr {[llength $quad_row] - 1}]]
set q2_units [lrange $quad_units [llength $quad_row] end]

# quad straps and gate lanes rise at the end of their side; one riser a net joins both rows.
# Every lane runs to both ends, and q2 takes the mirror net's lane, so the nets of a pair see the
# same length and neighbours although their common-centroid units are not mirror images.
proc join_rows {low high x net} {
    set low [stretch [stretch $low $x] [expr {-$x}]]
    set high [stretch [stretch $high $x] [expr {-$x}]]
    cut via3 $x [lindex $low 2]
    riser $x [lindex $high 2] [rowy Q $net]
    rect metal4 [expr {$x - 0.12}] [expr {[lindex $low 2] - 0.15}] [expr {$x + 0.12}] [lindex $high 2]
    reach $net [rowy Q $net] $x
}
foreach side {-1 1} exits {{xp vdd da foldp yp} {xn vdd dc foldn yn}} {
    foreach net $exits slot {0 1 2 3 4} {
        join_rows [groupstrap $q1_units $net [dict get $quad_lanes $net]] \
            [groupstrap $q2_units $net [dict get $quad_lanes [other $net]]] \
            [expr {$side * ($quad_end + 0.75 + 0.5 * $slot)}] $net
    }
}

# inp below and above on the left, inn on the right, the dummies' gates to vdd on both sides
foreach net {inp inn vdd} k1 {0 1 2} k2 {1 0 2} slot {5 5 6} sides {-1 1 {-1 1}} {
    foreach side $sides {
        join_rows [grouplane $q1_units $net $k1 6] [grouplane $q2_units $net $k2 6] \
            [expr {$side * ($quad_end + 0.75 + 0.5 * $slot)}] $net
    }
}

# shunt devices of the followers and the stage-2 sources, gates down
set p4 108.6
set p4_end [row P4 $p4 -1 10 0.6 {
    {Mcp Mcn sg13_lv_pmos 30 0.3 3 {vdd xp vdd xp} yp {vdd 0 xp 1}}
    {M13 M14 sg13_lv_pmos 90 0.3 18 {vdd outp vdd outp vdd outp vdd outp vdd outp vdd outp vdd outp vdd outp vdd outp vdd} vbp2 {vdd 0 outp 1}}
}]

# ties: substrate below N1 and above N2, well ties below P1, between the quad rows and above P4
set nwidth [expr {max($n1_end, $n2_end)}]
set pwidth [expr {max($p1_end, $p4_end, $quad_end)}]
set nstack [list [expr {-$nwidth - 0.5}] 0 [expr {$nwidth + 0.5}]]
set pstack [list [expr {-$pwidth - 0.5}] 0 [expr {$pwidth + 0.5}]]
tie p [expr {-$nwidth - 1.0}] 50.5 [expr {$nwidth + 1.0}] 51.0 vss 51.8 $nstack
tie p [expr {-$nwidth - 1.0}] 66.8 [expr {$nwidth + 1.0}] 67.3 vss 66.6 $nstack

# vss on both sides of the phi1h track: its 3 V edges would otherwise kick vbl and the
# common-mode loop's mirror gates, which moved the output common mode by 8 mV
foreach y {59.4 60.6} {
    reach vss $y [expr {-$nwidth}]
    reach vss $y $nwidth
}

# the fold nodes span both halves in N2, so each runs between vss tracks to see the same neighbours
foreach y {65.4 67.8} {
    reach vss $y [expr {-$nwidth}]
    reach vss $y $nwidth
}
rect nwell [expr {-$pwidth - 2.0}] 68.0 [expr {$pwidth + 2.0}] 110.3
tie n [expr {-$pwidth - 1.0}] 68.4 [expr {$pwidth + 1.0}] 68.9 vdd 70.2 $pstack
tie n [expr {-$quad_end}] 87.6 $quad_end 88.1 vdd 87.8 [list [expr {-$quad_end + 0.3}] [expr {$quad_end - 0.3}]]
tie n [expr {-$pwidth - 1.0}] 109.3 [expr {$pwidth + 1.0}] 109.8 vdd 108.3 [lreplace $pstack 1 1]

# Miller caps below the devices, plates: top o1p/o1n (TopMetal1), bottom mp/mn (Metal5)
set extblock {}
foreach side {-1 1} cap {Ccp Ccn} res {Rzp Rzn} top {o1p o1n} bottom {mp mn} output {outp outn} {
    set llx [expr {$side < 0 ? -48.0 : 0.8}]
    box ${llx}um 0um ${llx}um 0um
    magic::gencell sg13g2::cap_cmim $cap w 46 l 46 wmax 46 lmax 46
    set tab [expr {$side * 28.0}]
    rect metal6 [expr {$tab - 1.0}] 46.0 [expr {$tab + 1.0}] 49.4
    rect via5 [expr {$tab - 0.5}] 48.2 [expr {$tab + 0.5}] 49.0
    rect metal5 [expr {$tab - 0.6}] 48.1 [expr {$tab + 0.6}] 49.1
    reach $top 48.6 $tab

    # nulling resistor beside the cap corner; the generator's cell is centred on its body
    set cx [expr {$side * 45.94}]
    set cy 50.59
    box [ongrid [expr {$cx - 1.56}]]um [ongrid [expr {$cy - 1.99}]]um [ongrid [expr {$cx - 1.56}]]um [ongrid [expr {$cy - 1.99}]]um
    magic::gencell sg13g2::rppd $res w 2 l 2 bar 0
    lappend extblock [expr {$cx - 1.18}] [expr {$cy - 1.61}] [expr {$cx + 1.18}] [expr {$cy + 1.61}]
    set yb [expr {$cy - 1.24}]
    set yt [expr {$cy + 1.24}]
    cut via2 $cx $yb
    rect metal3 [expr {$cx - 0.15}] [expr {$yb - 0.25}] [expr {$cx + 0.15}] [expr {$yb + 0.25}]
    cut via3 $cx $yb
    rect metal4 [expr {$cx - 0.12}] 47.85 [expr {$cx + 0.12}] [expr {$yb + 0.15}]
    cut via4 $cx 48.0
    rect metal5 [expr {$cx - 0.3}] 47.0 [expr {$cx + 0.3}] 48.3
    cut via2 $cx $yt
    rect metal3 [expr {$cx - 0.15}] [expr {$yt - 0.25}] [expr {$cx + 0.15}] [expr {$yt + 0.25}]
    riser $cx $yt [rowy N1 $output]
    reach $output [rowy N1 $output] $cx

    # guard ring of the resistor to vss, through a patch on its thin metal1
    set xg [expr {$cx - $side * 1.2}]
    set yg [expr {$cy + 2.14}]
    rect metal1 [expr {$xg - 0.2}] [expr {$cy + 1.91}] [expr {$xg + 0.2}] [expr {$cy + 2.37}]
    cut via1 $xg $yg
    rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.25}] [expr {$xg + 0.15}] [expr {$yg + 0.25}]
    cut via2 $xg $yg
    rect metal3 [expr {$xg - 0.15}] [expr {$yg - 0.25}] [expr {$xg + 0.15}] [expr {$yg + 0.25}]
    riser $xg $yg [rowy N1 vss]
    reach vss [rowy N1 vss] $xg
}
property MASKHINTS_EXTBLOCK $extblock

# load-gate caps above the devices, plates: top gn/gp, bottom yp/yn; the two top-plate tracks cross
# the axis, so each runs between vdd tracks
foreach y {109.7 111.1} {
    reach vdd $y [expr {-$pwidth}]
    reach vdd $y $pwidth
}
foreach side {-1 1} cap {Cgn Cgp} top {gn gp} bottom {yp yn} ytop {110.4 109.0} {
    set llx [expr {$side < 0 ? -20.4 : 1.2}]
    box ${llx}um 112.0um ${llx}um 112.0um
    magic::gencell sg13g2::cap_cmim $cap w 18 l 18
    set tab [expr {$side * 20.6}]
    rect metal5 [expr {$tab - 0.3}] 121.0 [expr {$tab + 0.3}] 121.6
    reach $bottom 121.3 $tab
    set tab [expr {$side * 10.0}]
    rect metal6 [expr {$tab - 1.0}] [expr {$ytop - 0.8}] [expr {$tab + 1.0}] 113.2
    rect via5 [expr {$tab - 0.31}] [expr {$ytop - 0.31}] [expr {$tab + 0.31}] [expr {$ytop + 0.31}]
    rect metal5 [expr {$tab - 0.31}] [expr {$ytop - 0.31}] [expr {$tab + 0.31}] [expr {$ytop + 0.31}]
    reach $top $ytop $tab
}

# spines at both edges
set edge [expr {max($nwidth, $pwidth) + 2.5}]
# the quasi-floating load gates go innermost with vss beside them, away from every swinging net
set left {gp vss vdd o1p foldp da ga yp xp outp dp2 cs cr cn}
set right {gn vss vdd o1n foldn dc gc yn xn outn dn2 cs cr cn}
foreach net $left i [lsearch -all $left *] { spine $net [expr {-$edge - 0.5 * $i}] }
foreach net $right i [lsearch -all $right *] { spine $net [expr {$edge + 0.5 * $i}] }
paint_tracks

# ports, on the metal5 tracks
set ports {vdd vss inp inn outp outn foldp foldn cmfb phi1h vbn vbnc vbpc vbl gp gn vbp2 cn cnk}
foreach port $ports {
    set found 0
    dict for {key t} $tracks {
        if {[dict get $t net] ne $port} continue
        set x [lindex [lsort -real [dict get $t xs]] 0]
        set y [dict get $t y]
        box [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
        label $port c metal5
        port make
        set found 1
        break
    }
    if {!$found} { error "port $port has no track" }
}

# centroid of each matched group; every unit of a device has the same gate area
proc centroid {pattern} {
    global dev
    set sx 0.0; set sy 0.0; set n 0
    foreach name [dict keys $dev $pattern] {
        set xs [dict get $dev $name xs]
        set sx [expr {$sx + ([lindex $xs 0] + [lindex $xs end]) / 2.0}]
        set sy [expr {$sy + [at $name [expr {[dict get $dev $name w] / 2.0}]]}]
        incr n
    }
    return [list [expr {$sx / $n}] [expr {$sy / $n}]]
}
proc offset {group devices} {
    set points [lmap d $devices {centroid ${d}_*}]
    set cx [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 0}]] / [llength $points]}]
    set cy [expr {[tcl::mathop::+ {*}[lmap p $points {lindex $p 1}]] / [llength $points]}]
    set worst 0.0
    foreach p $points {
        set worst [expr {max($worst, hypot([lindex $p 0] - $cx, [lindex $p 1] - $cy))}]
    }
    puts [format "%s centroid offset = %.3f um" $group $worst]
}
# the two halves: each device against its mirror image
set worst 0.0
foreach pair $pairs {
    lassign [lmap name $pair {centroid $name}] left right
    set worst [expr {max($worst, hypot([lindex $left 0] + [lindex $right 0], [lindex $left 1] - [lindex $right 1]))}]
}
puts [format "halves centroid offset = %.3f um over %d pairs" $worst [llength $pairs]]
offset quad {Mfp Mfn M4a M4b M4c M4d}
offset mirror_p {M24a M24b}
offset mirror_n {M24c M24d}
set sense [centroid {Ms[12]}]
set reference [centroid {Mr[12]}]
puts [format "cm_sense centroid offset = %.3f um" [expr {hypot([lindex $sense 0] - [lindex $reference 0], [lindex $sense 1] - [lindex $reference 1])}]]

select top cell
set bbox [box values]
puts [format "ota area = %.1f um2 (%.2f x %.2f um)" \
    [expr {([lindex $bbox 2] - [lindex $bbox 0]) * ([lindex $bbox 3] - [lindex $bbox 1])}] \
    [expr {[lindex $bbox 2] - [lindex $bbox 0]}] [expr {[lindex $bbox 3] - [lindex $bbox 1]}]]
if {[catch {gds write [file normalize $out]} message]} { puts "gds write failed: $message"; exit 1 }
if {![file exists $out]} { puts "no $out written"; exit 1 }
quit -noprompt
