package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts thd.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thd-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run_thd {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "missing $name"
    }
    return $value
}

# tones as {cycles peak}, written like wrdata with a time column first
proc write_signal {name tones {count 64} {offset 0.01}} {
    set pi [expr {acos(-1.0)}]
    set lines {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        set index 0
        foreach tone $tones {
            lassign $tone cycles peak
            set value [expr {$value + $peak * sin(2.0 * $pi * $cycles * $n / $count + 0.3 + 0.7 * $index)}]
            incr index
        }
        lappend lines [format "%.9e %.12e" [expr {$n * 50e-9}] $value]
    }
    return [makeFile [join $lines \n] $name]
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

set peak 0.4
set minus60 [expr {$peak * 1e-3}]
set minus66 [expr {$peak * pow(10.0, -66.0 / 20.0)}]
set expected [expr {10.0 * log10(1e-6 + pow(10.0, -6.6))}]

# known answers
test thd-1.1 {second at -60 and third at -66 dBc} -body {
    lassign [run_thd [write_signal h2big.txt [list {3 0.4} [list 6 $minus60] [list 9 $minus66]]]] status output
    list $status \
        [near [figure $output thd_dbc] $expected 0.01] \
        [near [figure $output fundamental_v] 0.4 1e-6] \
        [near [figure $output h2_dbc] -60 0.01] \
        [near [figure $output h3_dbc] -66 0.01]
} -result {0 1 1 1 1}

test thd-1.2 {same harmonics in the other order of size} -body {
    lassign [run_thd [write_signal h3big.txt [list {3 0.4} [list 6 $minus66] [list 9 $minus60]]]] status output
    list $status \
        [near [figure $output thd_dbc] $expected 0.01] \
        [near [figure $output h2_dbc] -66 0.01] \
        [near [figure $output h3_dbc] -60 0.01]
} -result {0 1 1 1}

test thd-1.3 {a tone off the harmonic bins is not counted} -body {
    lassign [run_thd [write_signal wrongbin.txt [list {3 0.4} [list 7 $minus60] [list 9 $minus66]]]] status output
    list $status [near [figure $output thd_dbc] -66 0.01] [near [figure $output thd_dbc] $expected 0.5]
} -result {0 1 0}

test thd-1.4 {pure sine reads at the floor} -body {
    lassign [run_thd [write_signal pure.txt {{3 0.4}}]] status output
    list $status [expr {[figure $output thd_dbc] < -200}] [near [figure $output fundamental_v] 0.4 1e-9]
} -result {0 1 1}

test thd-1.5 {third harmonic folds back from bin 39 to bin 25} -body {
    set file [write_signal folded.txt [list {13 0.4} [list 26 $minus66] [list 39 $minus60]]]
    lassign [run_thd -bin 13 -harmonics 3 $file] status output
    list $status [near [figure $output thd_dbc] $expected 0.01] [near [figure $output h3_dbc] -60 0.01]
} -result {0 1 1}

test thd-1.6 {sample file from SIGNOFF_DIR} -setup {
    set folder [makeDirectory signoff]
    file copy -force [write_signal held.txt [list {3 0.4} [list 6 $minus60] [list 9 $minus66]]] [file join $folder held.txt]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_thd] status output
    list $status [near [figure $output thd_dbc] $expected 0.01]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 1}

# inputs that must fail
test thd-2.1 {missing file} -body {
    lassign [run_thd [file join $scratch nothing.txt]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.2 {empty file} -body {
    lassign [run_thd [makeFile "" empty.txt]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.3 {garbled line} -body {
    set lines [split [viewFile [write_signal garbled.txt {{3 0.4}}]] \n]
    lset lines 20 "1.0e-6 0.1x3"
    lassign [run_thd [makeFile [join $lines \n] garbled.txt]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.4 {63 samples} -body {
    set lines [lrange [split [viewFile [write_signal short.txt {{3 0.4}}]] \n] 0 62]
    lassign [run_thd [makeFile [join $lines \n] short.txt]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.5 {third harmonic folds onto the fundamental bin} -body {
    lassign [run_thd -bin 16 -harmonics 3 [write_signal coincide.txt {{16 0.4}}]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.6 {eighth harmonic aliases to dc} -body {
    lassign [run_thd -bin 8 [write_signal ondc.txt {{8 0.4}}]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.7 {third and fifth harmonics fold onto one bin} -body {
    lassign [run_thd -bin 24 -harmonics 5 [write_signal shared.txt {{24 0.4}}]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.8 {zero fundamental} -body {
    lassign [run_thd [write_signal silent.txt {} 64 0.0]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

test thd-2.9 {no file and no SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [run_thd] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -cleanup {
    array set env $saved
} -result {1 0}

test thd-2.10 {non-finite sample} -body {
    set lines [split [viewFile [write_signal infinite.txt {{3 0.4}}]] \n]
    lset lines 5 "2.5e-7 inf"
    lassign [run_thd [makeFile [join $lines \n] infinite.txt]] status output
    list [expr {$status > 0}] [string match *thd_dbc* $output]
} -result {1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
