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
