#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "collect: $message"
    exit 1
}

source [file join [file dirname [info script]] text_file.tcl]

proc options {arguments names} {
    set values [dict create]
    while {[llength $arguments] && [string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set name [string range $option 1 end]
        if {$name ni $names} {
            fail "unknown option $option"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            fail "-$name is missing or empty"
        }
    }
    if {[dict exists $values changed] && ![string is boolean -strict [dict get $values changed]]} {
        fail "-changed must be 0 or 1"
    }
    return [list $values $arguments]
}

proc number_pattern {} {
    return {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

# rows and their figures, through every include of the configuration
proc row_figures {config} {
    set figures [dict create]
    set pending [list $config]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        set table ""
        set block {}
        foreach line [concat [split [read_text $path] \n] {[end]}] {
            set line [string trim $line]
            if {[regexp {^\[\[?\s*([A-Za-z_.]+)\s*\]\]?} $line -> header]} {
                if {$table eq "spec"} {
                    if {![dict exists $block name] || ![dict exists $block figure]} {
                        fail "$path has a spec row without a name or a figure"
                    }
                    dict set figures [dict get $block name] [dict get $block figure]
                }
                set table $header
                set block {}
                continue
            }
            if {$table eq "" && [regexp {^include\s*=\s*(.*)$} $line -> value]} {
                foreach included [regexp -all -inline {"[^"]*"} $value] {
                    lappend pending [string trim $included \"]
                }
            }
            if {$table eq "spec" && [regexp {^(name|figure)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set block $key $value
            }
        }
    }
    if {[dict size $figures] == 0} {
        fail "$config holds no spec rows"
    }
    return $figures
}

proc read_status {path} {
    set status [string trim [read_text $path]]
    if {![string is integer -strict $status]} {
        fail "$path holds no exit status: $status"
    }
    return $status
}

# name=value pairs, a value being a number or low..high with an optional (sigma s); nothing for any other line
proc figure_list {text} {
    set number [number_pattern]
    set figures {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![regexp "^(\[a-z_0-9\]+)=(${number}(?:\\.\\.$number)?)(?:\\(sigma (${number})\\))?\$" $item -> name value sigma]} {
            return {}
        }
        lappend figures $name $value $sigma
    }
    return $figures
}

# one signoff sim output: its figure lines, its rows, and whatever failed
# signoff sim adds the temp and vdd points of rows meant for other corners to every corner it runs;
# a crossing is its own corner alone, so those runs and their verdicts are left out
proc other_point {where} {
    return [regexp {(^|\s)(temp|vdd)=} $where]
}

proc read_run {log status bench corner} {
    set run [dict create lines {} rows {} failures {} missed_elsewhere 0]
    set ended 0
    set count 0
    foreach line [split [read_text $log] \n] {
        incr count
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^Not a sign-off\.} $line]} {
            set ended 1
            continue
        }
        if {[regexp {^SIGNOFF ERROR: (.*)$} $line -> text]} {
            dict lappend run failures $text
            set ended 1
            continue
        }
        if {[regexp {^row ([A-Za-z0-9_]+), ([^:]+):(.*)$} $line -> row verdict rest]} {
            if {![regexp {^(met|missed)(?: on the .*)?$} $verdict -> verdict]} {
                dict lappend run failures "row $row: $verdict"
                continue
            }
            if {![regexp {^ (\S+)(?: (\S+))? \(([^)]*)\) at (.*)$} $rest -> value unit limit where]} {
                fail "$log line $count is not a row verdict: [string range $line 0 99]"
            }
            if {[other_point $where]} {
                if {$verdict eq "missed"} {
                    dict set run missed_elsewhere 1
                }
                continue
            }
            dict lappend run rows [dict create row $row verdict $verdict value $value unit $unit limit $limit where $where]
            continue
        }
        if {[regexp "^${bench} ${corner}(| \[^:\]*): (.*)\$" $line -> label text]} {
            if {[other_point $label]} {
                continue
            }
            set figures [figure_list $text]
            if {[llength $figures] == 0} {
                dict lappend run failures $text
            } else {
                dict lappend run lines [dict create label [string trim $label] figures $figures]
            }
            continue
        }
        fail "$log line $count is not signoff sim output: [string range $line 0 99]"
    }

    if {!$ended} {
        dict lappend run failures "the output of signoff sim ends early"
    }
    if {[llength [dict get $run lines]] == 0 && [llength [dict get $run failures]] == 0} {
        dict lappend run failures "no figures printed"
    }
    set missed 0
    foreach row [dict get $run rows] {
        if {[dict get $row verdict] eq "missed"} {
            set missed 1
        }
    }
    if {$status ni {0 1}} {
        dict lappend run failures "signoff sim ended with status $status"
    } elseif {$status == 1 && !$missed && ![dict get $run missed_elsewhere] && [llength [dict get $run failures]] == 0} {
        dict lappend run failures "signoff sim ended with status 1 and no missed row"
    }
    return $run
}

proc csv_field {text} {
    if {[regexp {[",\n]} $text]} {
        return "\"[string map {\" \"\"} $text]\""
    }
    return $text
}

proc csv_line {fields} {
    set quoted {}
    foreach field $fields {
        lappend quoted [csv_field $field]
    }
    return "[join $quoted ,]\n"
}


proc run_sentence {values target} {
    set sentence "The figures below are from one run of ``make $target`` on [dict get $values date], at commit [dict get $values commit]"
    if {[dict get $values changed]} {
        append sentence ", with uncommitted changes in the working tree"
    }
    return "$sentence. scripts/collect.tcl writes them into this document from the run's logs, and the next run replaces them.\n\n"
}

# rows that judged one figure, grouped by verdict and limit
proc row_cell {rows} {
    set groups [dict create]
    foreach row $rows {
        set limit [string trim "[dict get $row limit] [dict get $row unit]"]
        dict lappend groups [list [dict get $row verdict] $limit] [dict get $row row]
    }
    set parts {}
    dict for {key names} $groups {
        lassign $key verdict limit
        set mark [expr {$verdict eq "missed" ? "**missed**" : "met"}]
        lappend parts "$mark [join [lsort -unique $names] {, }] ($limit)"
    }
    return [join $parts {; }]
}

proc crossings {arguments} {
    lassign [options $arguments {config out date commit changed}] values logs
    if {[llength $logs] == 0} {
        fail "no run logs given"
    }
    set row_figure [row_figures [dict get $values config]]

    set order {}
    set tables [dict create]
    set csv [csv_line {crossing bench figure value verdict rows}]
    set failed 0
    foreach log $logs {
        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\.log$} [file tail $log] -> bench crossing]} {
            fail "$log is not named BENCH.CROSSING.log"
        }
        set status [read_status [file rootname $log].status]
        set run [read_run $log $status $bench $crossing]
        if {$crossing ni $order} {
            lappend order $crossing
            dict set tables $crossing {}
        }

        # rows by the point and the figure that they judge
        set judged [dict create]
        set points [dict create]
        foreach row [dict get $run rows] {
            set name [dict get $row row]
            if {![dict exists $row_figure $name]} {
                fail "$log names row $name, which no spec row of [dict get $values config] has"
            }
            lassign [split [dict get $row_figure $name] .] row_bench figure
            if {$row_bench ne $bench} {
                fail "$log judges row $name, whose figure belongs to bench $row_bench"
            }
            dict lappend judged [list [dict get $row where] $figure] $row
            dict set points [dict get $row where] 1
        }

        # a second run is kept only at a point of its own that a row asks for, such as another bias source
        set labels {}
        foreach line [dict get $run lines] {
            set label [dict get $line label]
            set point [string trim "$crossing $label"]
            if {[llength [dict get $run lines]] > 1 && ($label in $labels || ($label ne "" && ![dict exists $points $point]))} {
                fail "$log holds more than one run of $bench at $crossing"
            }
            lappend labels $label
        }
        foreach line [dict get $run lines] {
            set point [string trim "$crossing [dict get $line label]"]
            set shown [expr {[llength [dict get $run lines]] > 1 ? [string trim "$bench [dict get $line label]"] : $bench}]
            foreach {figure value sigma} [dict get $line figures] {
                set key [list $point $figure]
                set rows [expr {[dict exists $judged $key] ? [dict get $judged $key] : {}}]
                set cell [row_cell $rows]
                set verdict ""
                foreach row $rows {
                    if {[dict get $row verdict] eq "missed" || $verdict eq ""} {
                        set verdict [dict get $row verdict]
                    }
                }
                dict lappend tables $crossing [list $shown $figure $value $cell]
                set names {}
                foreach row $rows {
                    lappend names [dict get $row row]
                }
                append csv [csv_line [list $crossing $shown $figure $value $verdict [join [lsort -unique $names] " "]]]
                dict unset judged $key
            }
        }
        if {[llength [dict get $run failures]] == 0} {
            foreach key [dict keys $judged] {
                lassign $key point figure
                fail "$log judges figure $bench.$figure at $point, which the run did not print"
            }
        }
        foreach failure [dict get $run failures] {
            set failed 1
            dict lappend tables $crossing [list $bench "" "" "**run failed**: $failure"]
            append csv [csv_line [list $crossing $bench "" "" failed $failure]]
        }
    }

    set rst [run_sentence $values crossings]
    foreach crossing $order {
        append rst "$crossing\n[string repeat ~ [string length $crossing]]\n\n"
        append rst [rst_table {Bench Figure Value Row} [dict get $tables $crossing]]
    }
    write_results [dict get $values out] figures.csv $csv $rst $failed "a run failed to simulate"
}

# one sample's command log holds only its figures
proc read_sample {log} {
    set number [number_pattern]
    if {![file isfile $log]} {
        return [list {} "no command log"]
    }
    set figures [dict create]
    foreach line [split [read_text $log] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp "^(\[a-z_0-9\]+) = (${number})\$" [string trim $line] -> name value]} {
            return [list {} [string range [string trim $line] 0 99]]
        }
        dict set figures $name $value
    }
    foreach name {offset_before_mv offset_after_mv trim_code} {
        if {![dict exists $figures $name]} {
            return [list {} "no $name printed"]
        }
    }
    return [list $figures ""]
}

proc mismatch {arguments} {
    lassign [options $arguments {samples seed out date commit changed}] values rest
    if {[llength $rest] != 2} {
        fail "mismatch needs the log of signoff sim and its folder of samples"
    }
    lassign $rest log folder
    set samples [dict get $values samples]
    if {![string is integer -strict $samples] || $samples < 1} {
        fail "-samples must be a whole number of at least 1, not '$samples'"
    }
    set failed 0

    # rows and spread from signoff's own summary
    set run [read_run $log [read_status [file rootname $log].status] trim tt]
    set number [number_pattern]
    set rows [dict create]
    foreach row [dict get $run rows] {
        dict set rows [dict get $row row] $row
    }
    foreach failure [dict get $run failures] {
        set failed 1
        puts stderr "collect: $log: $failure"
    }
    set low "not printed"
    set high "not printed"
    set untrimmed {}
    if {[dict exists $rows offset_untrimmed]} {
        set untrimmed [list [dict get $rows offset_untrimmed]]
        if {![regexp "3sigma of (\\d+) samples; 2 values from (${number}) to (${number})" [dict get $rows offset_untrimmed where] -> counted low high]} {
            fail "$log gives no three-sigma spread for offset_untrimmed"
        }
        if {$counted != $samples} {
            fail "$log counts $counted samples, not $samples"
        }
        set low "$low mV"
        set high "$high mV"
    } else {
        set failed 1
        puts stderr "collect: $log has no row offset_untrimmed"
    }
    set largest "not printed"
    set trimmed {}
    if {[dict exists $rows offset_trimmed]} {
        set trimmed [list [dict get $rows offset_trimmed]]
        set largest "[dict get $rows offset_trimmed value] [dict get $rows offset_trimmed unit]"
    } else {
        set failed 1
        puts stderr "collect: $log has no row offset_trimmed"
    }
    set sigma "not printed"
    foreach line [dict get $run lines] {
        foreach {figure value spread} [dict get $line figures] {
            if {$figure eq "offset_before_mv" && $spread ne ""} {
                set sigma "$spread mV"
            }
        }
    }

    # every sample
    set folders [lsort -dictionary [glob -nocomplain -types d -directory $folder *]]
    if {[llength $folders] != $samples} {
        set failed 1
        puts stderr "collect: $folder holds [llength $folders] samples, not $samples"
    }
    set csv [csv_line {sample offset_before_mv offset_after_mv trim_code status}]
    set table {}
    foreach sample $folders {
        if {![regexp {_sample_(\d+)$} [file tail $sample] -> index]} {
            fail "$sample is not a sample folder"
        }
        lassign [read_sample [file join $sample command.log]] figures problem
        if {$problem ne ""} {
            set failed 1
            append csv [csv_line [list $index "" "" "" "failed: $problem"]]
            lappend table [list $index "" "" "**failed**: $problem"]
            continue
        }
        set row [list $index [dict get $figures offset_before_mv] [dict get $figures offset_after_mv] [dict get $figures trim_code]]
        append csv [csv_line [concat $row ok]]
        lappend table $row
    }

    set summary [list \
        [list "Samples (seed [dict get $values seed])" [llength $folders] ""] \
        [list "Offset before trim, mean less three sigma" $low [row_cell $untrimmed]] \
        [list "Offset before trim, mean plus three sigma" $high [row_cell $untrimmed]] \
        [list "Offset before trim, sigma" $sigma ""] \
        [list "Offset after trim, largest" $largest [row_cell $trimmed]]]
    set rst [run_sentence $values mismatch]
    append rst [rst_table {Figure Value Row} $summary]
    append rst [rst_table {Sample {Before trim, mV} {After trim, mV} Code} $table]

    write_results [dict get $values out] samples.csv $csv $rst $failed "a sample failed"
}

# the table and the document fragment are written even when the target fails, so the failure is recorded
proc write_results {out csv_name csv rst failed failure} {
    file mkdir $out
    write_text [file join $out $csv_name] $csv
    write_text [file join $out figures.rst] $rst
    if {$failed} {
        fail "$failure; see [file join $out $csv_name]"
    }
}

# the generated part of a document lies between two comment lines
proc splice {arguments} {
    if {[llength $arguments] != 2} {
        fail "splice needs a fragment and a document"
    }
    lassign $arguments fragment document
    set begin ".. generated figures begin"
    set end ".. generated figures end"
    set lines [split [read_text $document] \n]
    set first [lsearch -exact -all $lines $begin]
    set last [lsearch -exact -all $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1 || $last <= $first} {
        fail "$document needs one line '$begin' and, after it, one line '$end'"
    }
    set text [string trimright [read_text $fragment] \n]
    set lines [lreplace $lines [expr {$first + 1}] [expr {$last - 1}] "" {*}[split $text \n] ""]
    write_text $document [join $lines \n]
}

set arguments [lassign $argv command]
switch -- $command {
    crossings { crossings $arguments }
    mismatch { mismatch $arguments }
    splice { splice $arguments }
    default { fail "usage: collect.tcl crossings|mismatch|splice ..." }
}
