#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "noise_groups: $message"
    exit 1
}

source [file join [file dirname [info script]] text_file.tcl]

proc read_lines {path what} {
    return [split [read_text $path $what] \n]
}

# one group a line: its name, then glob patterns of instance paths
proc read_groups {path} {
    set groups {}
    set line_number 0
    foreach line [read_lines $path groups] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set patterns [lassign $words name]
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
            fail "$path line $line_number: bad group name '$name'"
        }
        if {$name eq "other"} {
            fail "$path line $line_number: other is what no group matches and cannot be listed"
        }
        if {[dict exists $groups $name]} {
            fail "$path line $line_number: group $name is listed twice"
        }
        if {[llength $patterns] == 0} {
            fail "$path line $line_number: group $name has no pattern"
        }
        dict set groups $name $patterns
    }
    if {[dict size $groups] == 0} {
        fail "$path lists no group"
    }
    return $groups
}

# print of the noise2 plot: "name = value", names may hold spaces and repeat
proc read_summary {path} {
    set number {^(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set total ""
    set entries {}
    set line_number 0
    foreach line [read_lines $path summary] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*) = (\S+)$} $line -> name value]} {
            fail "$path line $line_number is not 'name = value': [string range $line 0 79]"
        }
        if {![regexp $number $value] || $value < 0 || $value > 1e300} {
            fail "$path line $line_number: $name is not an rms figure: $value"
        }
        if {[string match inoise_total* $name]} {
            continue
        }
        if {$name eq "onoise_total"} {
            if {$total ne ""} {
                fail "$path line $line_number: onoise_total given twice"
            }
            set total [expr {double($value)}]
        } elseif {[string match onoise_total_* $name]} {
            lappend entries [string range $name [string length onoise_total_] end] [expr {double($value)}]
        } else {
            fail "$path line $line_number: unexpected vector $name"
        }
    }
    if {$total eq ""} {
        fail "$path has no onoise_total"
    }
    return [list $total $entries]
}

# a pattern covers an instance path, or any part of it that ends at a dot
proc covers {pattern path} {
    set prefix ""
    foreach part [split $path .] {
        set prefix [expr {$prefix eq "" ? $part : "$prefix.$part"}]
        if {[string match $pattern $prefix]} {
            return 1
        }
    }
    return 0
}

# the parts of a name that end before one of its underscores, shortest first
proc prefixes {name} {
    set result {}
    set index [string first _ $name]
    while {$index > 0} {
        lappend result [string range $name 0 [expr {$index - 1}]]
        set index [string first _ $name [expr {$index + 1}]]
    }
    return $result
}

# options
set groups_path ""
set summary_path ""
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        -groups - -summary {
            if {[llength $arguments] == 0} {
                fail "$word needs a value"
            }
            set arguments [lassign $arguments value]
            set [string range $word 1 end]_path $value
        }
        default {
            fail "unexpected argument '$word'"
        }
    }
}
foreach {variable file} {groups_path noise_groups.txt summary_path noise_summary.txt} {
    if {[set $variable] eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            fail "no $file given and SIGNOFF_DIR is not set"
        }
        set $variable [file join $env(SIGNOFF_DIR) $file]
    }
}

set groups [read_groups $groups_path]
lassign [read_summary $summary_path] total entries

# device lines are those that others extend with _GENERATOR; ngspice gives them in other units
set known [dict create]
foreach {name value} $entries {
    dict set known $name 1
}
set devices [dict create]
dict for {name flag} $known {
    foreach prefix [prefixes $name] {
        if {[dict exists $known $prefix]} {
            dict set devices $prefix 1
        }
    }
}

# generators, each under the longest device line it extends
set power [dict create]
set count [dict create]
foreach name [list {*}[dict keys $groups] other] {
    dict set power $name 0.0
    dict set count $name 0
}
set generators 0
foreach {name value} $entries {
    if {[dict exists $devices $name]} {
        continue
    }
    set device ""
    foreach prefix [lreverse [prefixes $name]] {
        if {[dict exists $devices $prefix]} {
            set device $prefix
            break
        }
    }
    if {$device eq ""} {
        fail "generator line onoise_total_$name belongs to no device line"
    }

    # flattened names start with the device letter, as in n.xdut.xota.xmfp.nsg13_lv_pmos
    if {[string first . $device] < 0} {
        set path $device
    } elseif {![regexp {^[a-z]\.(.+)$} $device -> path]} {
        fail "cannot read the instance path of onoise_total_$device"
    }

    set matched {}
    dict for {group patterns} $groups {
        foreach pattern $patterns {
            if {[covers $pattern $path]} {
                lappend matched $group
                break
            }
        }
    }
    if {[llength $matched] > 1} {
        fail "$path is in groups [join $matched { and }]"
    }
    set group [expr {[llength $matched] == 1 ? [lindex $matched 0] : "other"}]
    dict set power $group [expr {[dict get $power $group] + $value * $value}]
    dict incr count $group
    incr generators
}
if {$generators == 0} {
    fail "$summary_path holds no generator line; the noise summary was not asked for"
}

# every listed group must hold noise: an empty one means renamed or renumbered devices,
# a silent one a model that lost its noise
dict for {name patterns} $groups {
    if {[dict get $count $name] == 0} {
        fail "group $name matches no noise generator"
    }
    if {[dict get $power $name] <= 0.0} {
        fail "group $name has no noise power"
    }
}

set sum 0.0
dict for {name value} $power {
    set sum [expr {$sum + $value}]
}
if {$total <= 0.0} {
    fail "onoise_total is zero"
}
if {abs(sqrt($sum) - $total) > 1e-3 * $total} {
    fail [format "generators add up to %.6g V rms, onoise_total is %.6g V rms" [expr {sqrt($sum)}] $total]
}

# figures; other is zero when every generator has a group
foreach name [list {*}[dict keys $groups] other] {
    set value [dict get $power $name]
    puts [format "share_%s_pct = %.3f" $name [expr {100.0 * $value / $sum}]]
    puts [format "%s_uv = %.3f" $name [expr {1e6 * sqrt($value)}]]
}
