package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts model_bench.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-bench-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
source $script

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc fails {script pattern} {
    set status [catch {uplevel 1 $script} message]
    list $status [string match $pattern $message]
}

# the step bench's sequence: +0.4 V sampled in even periods, -0.4 V in odd ones; in hold k the
# output leaves the previous sample at the hold's start and approaches the sample plus its error
# as a decaying exponential; holds is {k tau_ns static_error_v} for holds 3 to 5
proc step_wave {holds {spacing 0.01}} {
    set settled {}
    set wave {}
    set count [expr {int(round(376.0/$spacing))}]
    foreach hold $holds {
        dict set settled [lindex $hold 0] [lrange $hold 1 2]
    }
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n*$spacing}]
        set period [expr {int(floor(($time - 0.05)/50.0))}]
        set input [expr {$time < 0.05 || $period % 2 == 0 ? 0.4 : -0.4}]
        set k [expr {int(floor(($time - 26.05)/50.0))}]
        set output 0.0
        if {$k >= 0} {
            set sampled [expr {$k % 2 == 0 ? 0.4 : -0.4}]
            lassign [expr {[dict exists $settled $k] ? [dict get $settled $k] : {0.5 0.0}}] tau error
            set since [expr {min($time - 26.05 - 50.0*$k, 21.95)}]
            set output [expr {$sampled + $error - 2.0*$sampled*exp(-$since/$tau)}]
        }
        lappend wave [list $time $input $output]
    }
    return $wave
}

# from 0.8 V away, the error falls to the 0.8 mV band after tau*ln(1000)
set ln1000 [expr {log(1000.0)}]

test settle-1.1 {known time constant in hold 4 only} -body {
    set wave [step_wave {{3 0.5 0} {4 1.2 0} {5 0.5 0}}]
    near [settle_ns $wave] [expr {1.2*$ln1000}] 0.02
} -result 1

test settle-1.2 {the slowest hold counts, in either position} -body {
    list \
        [near [settle_ns [step_wave {{3 1.5 0} {4 1.0 0} {5 0.5 0}}]] [expr {1.5*$ln1000}] 0.02] \
        [near [settle_ns [step_wave {{3 0.5 0} {4 1.0 0} {5 1.5 0}}]] [expr {1.5*$ln1000}] 0.02]
} -result {1 1}

test settle-1.3 {a static error inside the band, on either side of a rising step} -body {
    # hold 4 rises to +0.4 V, so an error above the sample leaves less room on the way up
    list \
        [near [settle_ns [step_wave {{3 0.5 0} {4 1.0 0.4e-3} {5 0.5 0}}]] [expr {log(0.8/1.2e-3)}] 0.02] \
        [near [settle_ns [step_wave {{3 0.5 0} {4 1.0 -0.4e-3} {5 0.5 0}}]] [expr {log(0.8/0.4e-3)}] 0.02]
} -result {1 1}

test settle-1.4 {a static error outside the band takes the whole hold} -body {
    near [settle_ns [step_wave {{3 0.5 0} {4 0.5 0} {5 0.5 0.9e-3}}]] 21.85 0.02
} -result 1

test settle-1.5 {the model's sampling step does not matter} -body {
    near [settle_ns [step_wave {{3 0.5 0} {4 1.2 0} {5 0.5 0}} 0.005]] [expr {1.2*$ln1000}] 0.02
} -result 1

test settle-1.6 {error of the model against the transistors, both ways} -body {
    list [near [error_pct 11.0 10.0] 10.0 1e-9] [near [error_pct 9.0 10.0] 10.0 1e-9] \
        [near [error_pct 10.5 12.0] 12.5 1e-9]
} -result {1 1 1}

test settle-2.1 {no transistor settling time} -body {
    fails {error_pct 5.0 0.0} {*settling time is 0.0*}
} -result {1 1}

test settle-2.2 {a waveform that ends inside a hold} -body {
    fails {settle_ns [lrange [step_wave {{3 0.5 0} {4 0.5 0} {5 0.5 0}}] 0 29000]} {*ends before*}
} -result {1 1}

# model waveform files
proc wave_file {name lines} {
    makeFile [join $lines \n] $name
}

test wave-1.1 {a clean file} -body {
    set wave [read_wave [wave_file clean.txt {"0.000000 0.400000 0.001" "0.010000 0.400000 0.002" done}]]
    list [llength $wave] [lindex $wave 1 2]
} -result {2 0.002}

test wave-2.1 {missing file} -body {
    fails {read_wave [file join $scratch nothing.txt]} {*no waveform file*}
} -result {1 1}

test wave-2.2 {cut off before done} -body {
    fails {read_wave [wave_file cut.txt {"0.000000 0.400000 0.001" "0.010000 0.400000 0.002"}]} {*does not end with done*}
} -result {1 1}

test wave-2.3 {garbled, NaN and short lines} -body {
    list \
        [fails {read_wave [wave_file garbled.txt {"0.000000 0.4x0000 0.001" done}]} {*holds '0.4x0000'*}] \
        [fails {read_wave [wave_file nan.txt {"0.000000 0.400000 nan" done}]} {*holds 'nan'*}] \
        [fails {read_wave [wave_file short.txt {"0.000000 0.400000" done}]} {*is not 'time input output'*}]
} -result {{1 1} {1 1} {1 1}}

test wave-2.4 {time that stands still} -body {
    fails {read_wave [wave_file still.txt {"0.000000 0.4 0.1" "0.000000 0.4 0.1" done}]} {*does not increase*}
} -result {1 1}

test wave-2.5 {no sample at all} -body {
    fails {read_wave [wave_file empty.txt {done}]} {*holds no sample*}
} -result {1 1}

# printed figures and the ngspice log
test figures-1.1 {values among other lines} -body {
    figures "gain = 9.995000e-01\nnoise\n  delay_ns   =  7.1e-01 \n" {gain delay_ns} static
} -result {gain 9.995000e-01 delay_ns 7.1e-01}

test figures-2.1 {a missing, a NaN and a twice printed figure} -body {
    list \
        [fails {figures "gain = 1.0\n" {gain delay_ns} static} {*printed no delay_ns*}] \
        [fails {figures "gain = nan\n" {gain} static} {*gain is not a number*}] \
        [fails {figures "gain = 1.0\ngain = 1.1\n" {gain} static} {*more than once*}]
} -result {{1 1} {1 1} {1 1}}

test log-2.1 {errors in the log} -body {
    list \
        [fails {check_log "ok\nError: measure delay failed!\n" static} {*static: Error: measure*}] \
        [fails {check_log "doAnalyses: TRAN:  Timestep too small\n" step} {*Timestep too small*}] \
        [catch {check_log "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 130\n" loop}]
} -result {{1 1} {1 1} 0}

# decks made from the benches
test deck-1.1 {title and .end dropped, own includes copied in, header after the body} -setup {
    set bench [makeFile "hamsa probe: a title\n.include benches/loop.ctl\n.include spice/hamsa.spice\nr1 a 0 1k\n.end\n" probe.sp]
} -body {
    set lines [split [derive_deck $bench "model bench: probe" /h/header.spice /h/cells.spice] \n]
    list [lindex $lines 0] \
        [lsearch -exact $lines "hamsa probe: a title"] \
        [lsearch -exact $lines ".include benches/loop.ctl"] \
        [expr {[lsearch -glob $lines "*foreach code 16 15*"] > 0}] \
        [expr {[lsearch -exact $lines ".include spice/hamsa.spice"] > 0}] \
        [expr {[lsearch -exact $lines {.include "/h/header.spice"}] > [lsearch -exact $lines "r1 a 0 1k"]}] \
        [llength [lsearch -all -exact $lines .end]] [lindex $lines end-1]
} -result {{* model bench: probe} -1 -1 1 1 1 1 .end}

test deck-2.1 {a deck with no body, and a missing deck} -body {
    list \
        [fails {derive_deck [makeFile "title only" title.sp] t h n} {*holds no deck*}] \
        [fails {derive_deck [file join $scratch none.sp] t h n} {*no deck file*}]
} -result {{1 1} {1 1}}

# the command as signoff starts it
test command-2.1 {no header in the environment} -body {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] {
        unset env($name)
    }
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    array set env $saved
    list $status [string match {*SIGNOFF_HEADER is not set*} $output] [string match *settle_error_pct* $output]
} -result {1 1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
