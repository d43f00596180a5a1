# sourced by the scripts beside it, after each has defined its own fail
proc read_text {path {what {}}} {
    set name [string trim "$what file"]
    if {![file isfile $path]} {
        fail "no $name $path"
    }
    if {[catch {open $path r} channel]} {
        fail "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set part $path.part
    if {[catch {open $part w} channel]} {
        fail "cannot write $path: $channel"
    }
    puts -nonewline $channel $text
    close $channel
    file rename -force $part $path
    return $path
}

# a simple table, one line a row; the first column is never empty
proc rst_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule]
    foreach row [concat [list $header] $rows] {
        set cells {}
        set column 0
        foreach cell $row {
            lappend cells [format %-*s [lindex $widths $column] [string map {\n " "} $cell]]
            incr column
        }
        lappend lines [string trimright [join $cells "  "]]
        if {[llength $lines] == 2} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return "[join $lines \n]\n\n"
}
