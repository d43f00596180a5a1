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

# elements of the ota subcircuit: kind, signature and dummy flag by name.
# a mos signature takes drain and source in either order, because the fingers of one device
# alternate them. other elements take their first two nodes in either order
proc read_ota {path what} {
    set cards {}
    set line_number 0
    foreach line [read_lines $path $what] {
        incr line_number
        if {[string match +* $line] && [llength $cards] > 0} {
            lset cards end 1 "[lindex $cards end 1] [string range $line 1 end]"
        } else {
            lappend cards [list $line_number $line]
        }
    }

    set elements [dict create]
    set state before
    foreach card $cards {
        lassign $card line_number text
        set text [string tolower [string trim $text]]
        if {$text eq "" || [string match {\**} $text]} {
            continue
        }
        set where "$path line $line_number"
        if {$state ne "inside"} {
            if {[regexp {^\.subckt\s+ota(\s|$)} $text]} {
                if {$state eq "after"} {
                    fail "$where: a second .subckt ota"
                }
                set state inside
            }
            continue
        }
        if {[regexp {^\.ends(\s|$)} $text]} {
            set state after
            continue
        }
        if {[string match .* $text]} {
            fail "$where: unexpected card inside .subckt ota: [string range $text 0 79]"
        }

        regsub -all {\s*=\s*} $text = text
        set positional {}
        set parameters 0
        set words [lassign [regexp -all -inline {\S+} $text] name]
        foreach word $words {
            if {[regexp {^[a-z_][a-z0-9_]*=\S+$} $word]} {
                incr parameters
            } elseif {$parameters > 0 || [string first = $word] >= 0} {
                fail "$where: cannot read element $name: [string range $text 0 79]"
            } else {
                lappend positional $word
            }
        }
        if {[dict exists $elements $name]} {
            fail "$where: element $name given twice"
        }

        switch -- [string index $name 0] {
            x - m {
                set nodes [lrange $positional 0 end-1]
                set model [lindex $positional end]
                if {[llength $nodes] < 2 || ![regexp {^[a-z_][a-z0-9_]*$} $model]} {
                    fail "$where: cannot read device $name: [string range $text 0 79]"
                }
                set kind device
            }
            r - c - l {
                if {[llength $positional] < 2 || [llength $positional] > 3} {
                    fail "$where: cannot read element $name: [string range $text 0 79]"
                }
                set nodes [lrange $positional 0 1]
                set model [string index $name 0]
                set kind parasitic
            }
            default {
                fail "$where: $name is neither a device (x, m) nor a parasitic element (r, c, l)"
            }
        }
        if {[llength $nodes] == 4 && [string match *mos* $model]} {
            lassign $nodes drain gate source bulk
            set pair [join [lsort [list $drain $source]] /]
            set signature "$model gate $gate drain/source $pair bulk $bulk"
            set dummy [expr {$drain eq $gate && $gate eq $source}]
        } else {
            set rest [lassign $nodes first second]
            set signature [string trim "$model on [join [lsort [list $first $second]] /] $rest"]
            set dummy [expr {$first eq $second}]
        }
        dict set elements $name [list $kind $signature $dummy]
    }
    if {$state eq "before"} {
        fail "$path has no .subckt ota"
    }
    if {$state eq "inside"} {
        fail "$path: .subckt ota has no .ends"
    }
    if {[dict size $elements] == 0} {
        fail "$path: .subckt ota holds no element"
    }
    return $elements
}

# the groups whose patterns cover an instance path, or other
proc groups_of {groups path} {
    set matched {}
    dict for {group patterns} $groups {
        foreach pattern $patterns {
            if {[covers $pattern $path]} {
                lappend matched $group
                break
            }
        }
    }
    if {[llength $matched] == 0} {
        return other
    }
    return $matched
}

# options
set groups_path ""
set summary_path ""
set netlist_path ""
set schematic_path build/xschem/ota.spice
set ota_path xdut.xota
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments word]
    switch -- $word {
        -groups - -summary - -netlist - -schematic {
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
foreach {variable file} {groups_path noise_groups.txt summary_path noise_summary.txt netlist_path cells.spice} {
    if {[set $variable] eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            fail "no $file given and SIGNOFF_DIR is not set"
        }
        set $variable [file join $env(SIGNOFF_DIR) $file]
    }
}

set groups [read_groups $groups_path]
lassign [read_summary $summary_path] total entries

# schematic names of the simulated ota's elements.
# a device keeps its own name where the schematic has it with the same signature, as when the
# schematic itself was simulated. that also settles a signature shared by two groups
set simulated [read_ota $netlist_path netlist]
set drawn [read_ota $schematic_path schematic]
set by_signature [dict create]
dict for {name element} $drawn {
    dict lappend by_signature [lindex $element 1] $name
}
set renamed [dict create]
set unmapped [dict create]
set dummies 0
set parasitics {}
dict for {name element} $simulated {
    lassign $element kind signature dummy
    if {[dict exists $by_signature $signature]} {
        set candidates [dict get $by_signature $signature]
        if {$name in $candidates} {
            dict set renamed $name $name
            continue
        }
        set owners [dict create]
        foreach candidate $candidates {
            dict lappend owners [groups_of $groups $ota_path.$candidate] $candidate
        }
        if {[dict size $owners] > 1} {
            set shares {}
            dict for {owner members} $owners {
                lappend shares "[join $members {, }] in [join $owner { and }]"
            }
            fail "$name ($signature) in $netlist_path may be [join $shares { or }]"
        }
        dict set renamed $name [lindex $candidates 0]
    } elseif {$dummy} {
        dict set unmapped $name 1
        incr dummies
    } elseif {$kind eq "parasitic"} {
        dict set unmapped $name 1
        if {[string match r* $name]} {
            lappend parasitics $name
        }
    } else {
        fail "$name ($signature) in $netlist_path matches no device of $schematic_path"
    }
}
if {$dummies > 0} {
    set noun [expr {$dummies == 1 ? "dummy" : "dummies"}]
    puts "noise_groups: other takes $dummies $noun (all terminals on one net)"
}
if {[llength $parasitics] > 0} {
    set noun [expr {[llength $parasitics] == 1 ? "resistor" : "resistors"}]
    puts "noise_groups: other takes [llength $parasitics] $noun of the extraction ([join $parasitics {, }])"
}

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

    # ota elements under their schematic names
    set group ""
    if {[string first $ota_path. $path] == 0} {
        set rest [string range $path [string length $ota_path.] end]
        set element [lindex [split $rest .] 0]
        set tail [string range $rest [string length $element] end]
        if {[dict exists $renamed $element]} {
            set path $ota_path.[dict get $renamed $element]$tail
        } elseif {[dict exists $unmapped $element]} {
            set group other
        } else {
            fail "onoise_total_$device makes noise, but the ota in $netlist_path has no $element"
        }
    }
    if {$group eq ""} {
        set matched [groups_of $groups $path]
        if {[llength $matched] > 1} {
            fail "$path is in groups [join $matched { and }]"
        }
        set group [lindex $matched 0]
    }
    dict set power $group [expr {[dict get $power $group] + $value * $value}]
    dict incr count $group
    incr generators
}
if {$generators == 0} {
    fail "$summary_path holds no generator line; the noise summary was not asked for"
}

# every listed group must hold noise: an empty one means renamed devices,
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
