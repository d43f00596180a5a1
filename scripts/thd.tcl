#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "thd: $message"
    exit 1
}

source [file join [file dirname [info script]] text_file.tcl]

proc whole_number {name value minimum} {
    if {![string is integer -strict $value] || $value < $minimum} {
        fail "$name must be a whole number of at least $minimum, not '$value'"
    }
    return [expr {int($value)}]
}

proc read_samples {path} {
    set text [read_text $path sample]

    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                fail "$path line $line_number is not numeric: [string range [string trim $line] 0 79]"
            }
        }
        lappend samples [expr {double([lindex $fields end])}]
    }
    return $samples
}

# power of one dft bin, as the mean square of the sine it holds
proc bin_power {samples bin} {
    set count [llength $samples]
    set real 0.0
    set imaginary 0.0
    set step [expr {2.0 * acos(-1.0) / $count}]
    set n 0
    foreach value $samples {
        # reduce k*n modulo N first so the phase stays exact for every sample
        set phase [expr {$step * (($bin * $n) % $count)}]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr n
    }
    set magnitude_squared [expr {($real * $real + $imaginary * $imaginary) / double($count * $count)}]
    if {2 * $bin == $count} {
        return $magnitude_squared
    }
    return [expr {2.0 * $magnitude_squared}]
}

proc folded_bin {frequency count} {
    set bin [expr {$frequency % $count}]
    if {2 * $bin > $count} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# a ratio of exactly zero is printed at this floor rather than as -inf
proc dbc {ratio} {
    if {$ratio < 1e-30} {
        return -300.0
    }
    return [expr {10.0 * log10($ratio)}]
}

# options
set count 64
set fundamental 3
set highest 10
set path ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        -samples - -bin - -harmonics {
            if {[llength $arguments] == 0} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            switch -- $word {
                -samples {set count [whole_number -samples $value 8]}
                -bin {set fundamental [whole_number -bin $value 1]}
                -harmonics {set highest [whole_number -harmonics $value 3]}
            }
        }
        default {
            if {[string match -* $word] || $path ne ""} {
                fail "unexpected argument '$word'"
            }
            set path $word
        }
    }
}
if {$path eq ""} {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        fail "no sample file given and SIGNOFF_DIR is not set"
    }
    set path [file join $env(SIGNOFF_DIR) held.txt]
}
if {2 * $fundamental >= $count} {
    fail "fundamental bin $fundamental must lie below [expr {$count / 2}]"
}

# harmonic bins
# no separate dc check is needed because the harmonic before one that aliases to dc always folds onto the fundamental
set bins {}
for {set harmonic 2} {$harmonic <= $highest} {incr harmonic} {
    set bin [folded_bin [expr {$harmonic * $fundamental}] $count]
    if {$bin == $fundamental} {
        fail "harmonic $harmonic falls on the fundamental bin $fundamental"
    }
    set other [lsearch -exact $bins $bin]
    if {$other >= 0} {
        fail "harmonics [expr {$other + 2}] and $harmonic share bin $bin"
    }
    lappend bins $bin
}

# samples
set samples [read_samples $path]
if {[llength $samples] != $count} {
    fail "$path holds [llength $samples] samples, expected $count"
}

# figures
set fundamental_power [bin_power $samples $fundamental]
if {$fundamental_power <= 0.0} {
    fail "the fundamental at bin $fundamental is zero"
}
set harmonic_powers {}
foreach bin $bins {
    lappend harmonic_powers [bin_power $samples $bin]
}
set total [tcl::mathop::+ {*}$harmonic_powers]

puts [format "thd_dbc = %.4f" [dbc [expr {$total / $fundamental_power}]]]
puts [format "fundamental_v = %.6g" [expr {sqrt(2.0 * $fundamental_power)}]]
puts [format "h2_dbc = %.4f" [dbc [expr {[lindex $harmonic_powers 0] / $fundamental_power}]]]
puts [format "h3_dbc = %.4f" [dbc [expr {[lindex $harmonic_powers 1] / $fundamental_power}]]]
