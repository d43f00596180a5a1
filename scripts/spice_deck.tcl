# sourced by the command benches' scripts after text_file.tcl, once each has defined its own fail
set deck_root [file dirname [file dirname [file normalize [info script]]]]

# a file or folder that signoff names in the environment
proc required {name kind} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
    set path [file normalize $env($name)]
    if {($kind eq "file" && ![file isfile $path]) || ($kind eq "folder" && ![file isdirectory $path])} {
        fail "$name names no $kind: $env($name)"
    }
    return $path
}

# a bench's lines inside another deck: its title becomes a comment and its .end is left out;
# a path that is not absolute is taken from the project's root
proc bench_lines {path} {
    set lines [split [string trimright [read_text [file join $::deck_root $path] deck] \n] \n]
    set body [lmap line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} continue
        set line
    }]
    linsert $body 0 "* [lindex $lines 0]"
}

# ngspice goes on after many of its errors, so its log is read for them
proc check_log {text what} {
    set pattern {^\s*(error|fatal)\b|error:|no such vector|simulation\(s\) aborted|interrupted due to error|failed!|undefined parameter|unable to open|no such command|is not a valid|too (few|many) parameters|circuit not parsed|timestep too small|segmentation fault|core dumped|transient op}
    foreach line [split $text \n] {
        if {[regexp -nocase -- $pattern $line]} {
            fail "$what: [string trim $line]"
        }
    }
}
