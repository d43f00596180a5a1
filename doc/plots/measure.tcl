# the figures behind the datasheet curves; every procedure raises an error rather than guess

set number_pattern {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

# rows of exactly count numbers, as wrdata and echo write them
proc read_columns {path count} {
    if {![file isfile $path]} {
        error "no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $count} {
            error "$path line $line_number has [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![regexp $::number_pattern $field] || ![string is double -strict $field]} {
                error "$path line $line_number is not numeric: [string range [string trim $line] 0 79]"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {[llength $rows] == 0} {
        error "$path holds no data"
    }
    return $rows
}

proc column {rows index} {
    lmap row $rows {lindex $row $index}
}

# position on a linear or a log10 axis
proc axis {value scale} {
    if {$scale eq "linear"} {
        return [expr {double($value)}]
    }
    if {$value <= 0} {
        error "no logarithm of $value"
    }
    expr {log10($value)}
}

proc interpolate {xs ys x {scale linear}} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "interpolation needs two or more points with one value each"
    }
    set position [axis $x $scale]
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set left [axis [lindex $xs [expr {$index - 1}]] $scale]
        set right [axis [lindex $xs $index] $scale]
        if {$position >= $left && $position <= $right && $right > $left} {
            set low [lindex $ys [expr {$index - 1}]]
            set high [lindex $ys $index]
            return [expr {$low + ($high - $low) * ($position - $left) / ($right - $left)}]
        }
    }
    error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
}

# first frequency at which the gain falls through level, interpolated in linear frequency as meas does
proc falling_crossing {frequencies gains {level 0.0}} {
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set before [lindex $gains [expr {$index - 1}]]
        set after [lindex $gains $index]
        if {$before > $level && $after <= $level} {
            set left [lindex $frequencies [expr {$index - 1}]]
            set right [lindex $frequencies $index]
            return [expr {$left + ($right - $left) * ($before - $level) / ($before - $after)}]
        }
    }
    error "the gain never falls through $level dB"
}

# phase taken into (-360, 0] first, since cph can gain a whole turn across a sharp doublet
proc phase_margin {phase} {
    set turned [expr {$phase - 360.0 * ceil($phase / 360.0)}]
    expr {180.0 + $turned}
}

proc bin_power {samples bin} {
    set count [llength $samples]
    set cosine 0.0
    set sine 0.0
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * acos(-1.0) * (($bin * $n) % $count) / $count}]
        set cosine [expr {$cosine + [lindex $samples $n] * cos($angle)}]
        set sine [expr {$sine + [lindex $samples $n] * sin($angle)}]
    }
    set power [expr {($cosine ** 2 + $sine ** 2) / double($count) ** 2}]
    expr {$bin == 0 || 2 * $bin == $count ? $power : 2.0 * $power}
}

# every bin from dc to half the sample rate, in dB against the fundamental's bin
proc spectrum_dbc {samples fundamental {floor -200.0}} {
    set count [llength $samples]
    if {$count < 8 || $count % 2 != 0} {
        error "a spectrum needs an even number of eight or more samples, not $count"
    }
    if {$fundamental < 1 || 2 * $fundamental >= $count} {
        error "fundamental bin $fundamental lies outside 1 to [expr {$count / 2 - 1}]"
    }
    set reference [bin_power $samples $fundamental]
    if {$reference <= 0.0} {
        error "the fundamental at bin $fundamental is zero"
    }
    set levels {}
    for {set bin 0} {2 * $bin <= $count} {incr bin} {
        set ratio [expr {[bin_power $samples $bin] / $reference}]
        lappend levels [expr {$ratio > 0.0 ? max($floor, 10.0 * log10($ratio)) : $floor}]
    }
    return $levels
}

proc harmonic_bin {harmonic fundamental count} {
    set bin [expr {($harmonic * $fundamental) % $count}]
    expr {2 * $bin > $count ? $count - $bin : $bin}
}

# least-squares straight line, as {slope intercept}
proc line_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || [llength $ys] != $count} {
        error "a line needs two or more points with one value each"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    if {$variance == 0.0} {
        error "every point has the same x"
    }
    set slope [expr {$covariance / $variance}]
    list $slope [expr {$mean_y - $slope * $mean_x}]
}
