package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts collect.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] collect-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run_collect {args} {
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

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one folder a test
proc folder {name} {
    return [makeDirectory $name]
}

# a configuration that includes its rows
proc configuration {where} {
    write [file join $where limits.toml] {kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 20

[[spec]]
figure = "step.settle_ns"
name = "settling_split"
max = 25

[[spec]]
name = "sample_hold"
figure = "step.hold_error_mv"
max = 0.8

[[spec]]
name = "dc_gain"
figure = "ota_ac.dc_gain_db"
min = 70
}
    write [file join $where crossings.toml] "include = \"[file join $where limits.toml]\"\n\n\[\[bench\]\]\nname = \"trim_dac\"\n"
}

proc run_log {where bench crossing status text} {
    write [file join $where $bench.$crossing.status] "$status\n"
    return [write [file join $where $bench.$crossing.log] $text]
}

set step_missed {step fast vddio=3.0: settle_ns=21.845, hold_error_mv=1.4889, atend=-0.39856..0.39925
row settling, missed on the schematic: 21.84528 ns (at most 20) at fast vddio=3.0
row sample_hold, missed on the schematic: 1.4889 mV (at most 0.8) at fast vddio=3.0
row settling_split, missed on the schematic: 21.84528 ns (at most 20) at fast vddio=3.0
Not a sign-off. Schematic of bias, ota; runs in build/crossings/step.fast/spec
}

set ota_met {ota_ac fast vddio=3.0: dc_gain_db=81.018, gbw_mhz=385.82
row dc_gain, met on the schematic: 81.0177 dB (at least 70) at fast vddio=3.0
Not a sign-off. Schematic of bias, ota; runs in build/crossings/ota_ac.fast/spec
}

proc crossings {where args} {
    run_collect crossings -config [file join $where crossings.toml] -out [file join $where out] \
        -date 2026-01-02 -commit abc1234 -changed 1 {*}$args
}

# known answers
test crossings-1.1 {misses are recorded and do not fail} -body {
    set where [folder known]
    configuration $where
    set step [run_log $where step fast 1 $step_missed]
    set ota [run_log $where ota_ac fast 0 $ota_met]
    lassign [crossings $where $step $ota] status output
    list $status [slurp [file join $where out figures.csv]]
} -result {0 {crossing,bench,figure,value,verdict,rows
fast,step,settle_ns,21.845,missed,settling settling_split
fast,step,hold_error_mv,1.4889,missed,sample_hold
fast,step,atend,-0.39856..0.39925,,
fast,ota_ac,dc_gain_db,81.018,met,dc_gain
fast,ota_ac,gbw_mhz,385.82,,
}}

test crossings-1.2 {table marks the misses and names the run} -body {
    set rst [slurp [file join $scratch known out figures.rst]]
    list \
        [string match "*one run of ``make crossings`` on 2026-01-02, at commit abc1234, with uncommitted changes*" $rst] \
        [regexp {\nstep +settle_ns +21\.845 +\*\*missed\*\* settling, settling_split \(at most 20 ns\)\n} $rst] \
        [regexp {\nota_ac +dc_gain_db +81\.018 +met dc_gain \(at least 70 dB\)\n} $rst] \
        [regexp {\nota_ac +gbw_mhz +385\.82\n} $rst] \
        [string match "*\nfast\n~~~~\n*" $rst]
} -result {1 1 1 1 1}

test crossings-1.3 {one figure met by one row and missed by another, in both orders} -body {
    set where [folder mixed]
    configuration $where
    set first [run_log $where step one 1 {step one: settle_ns=22.5
row settling, missed on the schematic: 22.5 ns (at most 20) at one
row settling_split, met on the schematic: 22.5 ns (at most 25) at one
Not a sign-off.
}]
    set second [run_log $where step two 1 {step two: settle_ns=22.5
row settling_split, met on the schematic: 22.5 ns (at most 25) at two
row settling, missed on the schematic: 22.5 ns (at most 20) at two
Not a sign-off.
}]
    lassign [crossings $where $first $second] status output
    set rst [slurp [file join $where out figures.rst]]
    list $status [lrange [split [slurp [file join $where out figures.csv]] \n] 1 2] \
        [regexp -all {\*\*missed\*\* settling \(at most 20 ns\); met settling_split \(at most 25 ns\)|met settling_split \(at most 25 ns\); \*\*missed\*\* settling \(at most 20 ns\)} $rst]
} -result {0 {{one,step,settle_ns,22.5,missed,settling settling_split} {two,step,settle_ns,22.5,missed,settling settling_split}} 2}

test crossings-1.4 {a clean working tree is not called changed} -body {
    set where [folder clean]
    configuration $where
    set ota [run_log $where ota_ac fast 0 $ota_met]
    lassign [run_collect crossings -config [file join $where crossings.toml] -out [file join $where out] \
        -date 2026-01-02 -commit abc1234 -changed 0 $ota] status output
    list $status [string match *uncommitted* [slurp [file join $where out figures.rst]]]
} -result {0 0}

# runs that failed
test crossings-2.1 {ngspice error is a failed run, and is recorded} -body {
    set where [folder error]
    configuration $where
    set ota [run_log $where ota_ac fast 0 $ota_met]
    set step [run_log $where step fast 1 {step fast vddio=3.0: ngspice: Error: unknown parameter (nosuchmodel): r2 out 0 nosuchmodel; see build/crossings/step.fast/spec/step/fast/run.log
Not a sign-off. Configured netlists; runs in build/crossings/step.fast/spec
}]
    lassign [crossings $where $ota $step] status output
    list $status [string match "*run failed*" $output] \
        [lindex [split [slurp [file join $where out figures.csv]] \n] end-1] \
        [regexp {\nstep +\*\*run failed\*\*: ngspice: Error} [slurp [file join $where out figures.rst]]]
} -result {1 1 {fast,step,,,failed,ngspice: Error: unknown parameter (nosuchmodel): r2 out 0 nosuchmodel; see build/crossings/step.fast/spec/step/fast/run.log} 1}

test crossings-2.2 {garbled line} -body {
    set where [folder garbled]
    configuration $where
    set step [run_log $where step fast 1 [string map {"row sample_hold," "rowsample_hold,"} $step_missed]]
    lassign [crossings $where $step] status output
    list $status [string match "*line 3 is not signoff sim output*" $output] [file exists [file join $where out figures.csv]]
} -result {1 1 0}

test crossings-2.3 {figure without a number} -body {
    set where [folder nan]
    configuration $where
    set ota [run_log $where ota_ac fast 1 [string map {dc_gain_db=81.018 dc_gain_db=nan} $ota_met]]
    lassign [crossings $where $ota] status output
    list $status [string match "*run failed*" $output]
} -result {1 1}

test crossings-2.4 {missing status} -body {
    set where [folder nostatus]
    configuration $where
    set ota [run_log $where ota_ac fast 0 $ota_met]
    file delete [file join $where ota_ac.fast.status]
    lassign [crossings $where $ota] status output
    list $status [string match "*no file*ota_ac.fast.status*" $output]
} -result {1 1}

test crossings-2.5 {missing log} -body {
    set where [folder nolog]
    configuration $where
    lassign [crossings $where [file join $where ota_ac.fast.log]] status output
    list $status [string match "*no file*" $output]
} -result {1 1}

test crossings-2.6 {status 1 with every row met} -body {
    set where [folder unexplained]
    configuration $where
    set ota [run_log $where ota_ac fast 1 $ota_met]
    lassign [crossings $where $ota] status output
    list $status [string match "*status 1 and no missed row*" [slurp [file join $where out figures.csv]]]
} -result {1 1}

test crossings-2.7 {output that ends early} -body {
    set where [folder short]
    configuration $where
    set ota [run_log $where ota_ac fast 0 [lindex [split $ota_met \n] 0]\n]
    lassign [crossings $where $ota] status output
    list $status [string match "*ends early*" [slurp [file join $where out figures.csv]]]
} -result {1 1}

test crossings-2.8 {a row that the configuration lacks} -body {
    set where [folder strange]
    configuration $where
    set ota [run_log $where ota_ac fast 0 [string map {"row dc_gain," "row gain_db,"} $ota_met]]
    lassign [crossings $where $ota] status output
    list $status [string match "*row gain_db*" $output]
} -result {1 1}

test crossings-2.9 {a row that was not measured} -body {
    set where [folder unmeasured]
    configuration $where
    set ota [run_log $where ota_ac fast 1 {ota_ac fast: gbw_mhz=385.82
row dc_gain, not measured: no figure dc_gain_db
Not a sign-off.
}]
    lassign [crossings $where $ota] status output
    list $status [string match "*row dc_gain: not measured*" [slurp [file join $where out figures.csv]]]
} -result {1 1}

test crossings-2.10 {signoff ended with status 2} -body {
    set where [folder broken]
    configuration $where
    set ota [run_log $where ota_ac fast 2 $ota_met]
    lassign [crossings $where $ota] status output
    list $status [string match "*status 2*" [slurp [file join $where out figures.csv]]]
} -result {1 1}

test crossings-2.11 {two runs in one log} -body {
    set where [folder twice]
    configuration $where
    set ota [run_log $where ota_ac fast 0 "ota_ac fast vddio=3.6: dc_gain_db=80.5\n$ota_met"]
    lassign [crossings $where $ota] status output
    list $status [string match "*more than one run*" $output]
} -result {1 1}

test crossings-1.5 {points that rows for other corners add are left out} -body {
    set where [folder points]
    configuration $where
    set text "step fast temp=85 vddio=3.0: settle_ns=25.5, hold_error_mv=0.5\nrow settling, missed on the schematic: 25.5 ns (at most 20) at fast temp=85 vddio=3.0\n$step_missed"
    set step [run_log $where step fast 1 $text]
    lassign [crossings $where $step] status output
    list $status [slurp [file join $where out figures.csv]]
} -result {0 {crossing,bench,figure,value,verdict,rows
fast,step,settle_ns,21.845,missed,settling settling_split
fast,step,hold_error_mv,1.4889,missed,sample_hold
fast,step,atend,-0.39856..0.39925,,
}}

test crossings-1.6 {status 1 from a left-out point alone is explained} -body {
    set where [folder pointstatus]
    configuration $where
    set ota [run_log $where ota_ac fast 1 "ota_ac fast vddio=3.0: dc_gain_db=81.018\nrow dc_gain, met on the schematic: 81.0177 dB (at least 70) at fast vddio=3.0\nrow dc_gain, missed on the schematic: 65 dB (at least 70) at fast temp=85 vdd=1.08 vddio=3.0\nNot a sign-off. Schematic of ota\n"]
    lassign [crossings $where $ota] status output
    list $status [slurp [file join $where out figures.csv]]
} -result {0 {crossing,bench,figure,value,verdict,rows
fast,ota_ac,dc_gain_db,81.018,met,dc_gain
}}

test crossings-2.12 {a row on a figure that the run did not print} -body {
    set where [folder unprinted]
    configuration $where
    set ota [run_log $where ota_ac fast 0 [string map {"dc_gain_db=81.018, " ""} $ota_met]]
    lassign [crossings $where $ota] status output
    list $status [string match "*judges figure ota_ac.dc_gain_db*" $output]
} -result {1 1}

test crossings-2.13 {configuration refused by signoff} -body {
    set where [folder refused]
    configuration $where
    set ota [run_log $where ota_ac fast 2 "SIGNOFF ERROR: the deck of bench ota_ac never uses {vddio}, which this row or its corners set\n"]
    lassign [crossings $where $ota] status output
    list $status [lindex [split [slurp [file join $where out figures.csv]] \n] 1]
} -result {1 {fast,ota_ac,,,failed,"the deck of bench ota_ac never uses {vddio}, which this row or its corners set"}}

# a row of its own at another bias source keeps its run beside the plain one, in either order
test crossings-1.7 {a second point that a row asks for is kept, each with its rows} -body {
    set where [folder bias]
    configuration $where
    set plain "step fast: settle_ns=10.977, hold_error_mv=0.5\nrow settling, met: 10.977 ns (at most 20) at fast\n"
    set pin "step fast gleak=0: settle_ns=22.5, hold_error_mv=0.6\nrow settling_split, missed: 22.5 ns (at most 20) at fast gleak=0\n"
    set results {}
    foreach text [list "$plain$pin" "$pin$plain"] {
        set step [run_log $where step fast 1 "${text}Not a sign-off.\n"]
        lassign [crossings $where $step] status output
        lappend results $status [lsort [split [string trim [slurp [file join $where out figures.csv]]] \n]]
    }
    set results
} -result {0 {crossing,bench,figure,value,verdict,rows {fast,step gleak=0,hold_error_mv,0.6,,} {fast,step gleak=0,settle_ns,22.5,missed,settling_split} fast,step,hold_error_mv,0.5,, fast,step,settle_ns,10.977,met,settling} 0 {crossing,bench,figure,value,verdict,rows {fast,step gleak=0,hold_error_mv,0.6,,} {fast,step gleak=0,settle_ns,22.5,missed,settling_split} fast,step,hold_error_mv,0.5,, fast,step,settle_ns,10.977,met,settling}}

test crossings-2.14 {the same point twice in one log} -body {
    set where [folder samepoint]
    configuration $where
    set pin "step fast gleak=0: settle_ns=12.5\nrow settling, met: 12.5 ns (at most 20) at fast gleak=0\n"
    set step [run_log $where step fast 0 "step fast: settle_ns=10.9\n$pin${pin}Not a sign-off.\n"]
    lassign [crossings $where $step] status output
    list $status [string match "*more than one run*" $output]
} -result {1 1}

# mismatch
proc trim_log {where status samples low high} {
    write [file join $where trim.status] "$status\n"
    write [file join $where trim.log] "trim tt mismatch: offset_before_mv=-2.1..2.9959(sigma 1.49), offset_after_mv=0.017352..0.14085(sigma 0.0873), trim_code=10..14(sigma 2.83), trials=5
row offset_trimmed, met on the schematic: 0.14085 mV (at most 0.5) at tt sample 10000001; $samples values from 0.017352 to 0.14085
row offset_untrimmed, missed on the schematic: $high mV (at least -4, at most 4) at tt, 3sigma of $samples samples; 2 values from $low to $high, 1 outside
Not a sign-off. Schematic of ota, cmfb; runs in build/mismatch/signoff/spec
"
}

proc sample {where index before after code} {
    write [file join $where samples tt_sample_$index command.log] \
        "offset_before_mv = $before\noffset_after_mv = $after\ntrim_code = $code\nresidual_low_mv = -$after\ntrials = 5\n"
}

proc mismatch {where samples} {
    run_collect mismatch -samples $samples -seed 1000 -out [file join $where out] \
        -date 2026-01-02 -commit abc1234 -changed 0 [file join $where trim.log] [file join $where samples]
}

test mismatch-1.1 {every sample and the spread} -body {
    set where [folder mismatch]
    trim_log $where 1 3 -2.5434 6.4221
    sample $where 10000001 2.99593 0.14085 10
    sample $where 10000002 0.88276 0.017352 14
    sample $where 10000003 -2.1 0.05 19
    lassign [mismatch $where 3] status output
    set rst [slurp [file join $where out figures.rst]]
    list $status [slurp [file join $where out samples.csv]] \
        [regexp {mean less three sigma +-2\.5434 mV +\*\*missed\*\* offset_untrimmed \(at least -4, at most 4 mV\)\n} $rst] \
        [regexp {mean plus three sigma +6\.4221 mV +\*\*missed\*\*} $rst] \
        [regexp {before trim, sigma +1\.49 mV\n} $rst] \
        [regexp {after trim, largest +0\.14085 mV +met offset_trimmed \(at most 0\.5 mV\)\n} $rst] \
        [regexp {\n10000003 +-2\.1 +0\.05 +19\n} $rst]
} -result {0 {sample,offset_before_mv,offset_after_mv,trim_code,status
10000001,2.99593,0.14085,10,ok
10000002,0.88276,0.017352,14,ok
10000003,-2.1,0.05,19,ok
} 1 1 1 1 1}

test mismatch-2.1 {a sample that failed to simulate} -body {
    set where [folder mismatch_failed]
    trim_log $where 1 2 -2.5434 6.4221
    sample $where 10000001 2.99593 0.14085 10
    write [file join $where samples tt_sample_10000002 command.log] "trim: ngspice stopped: timestep too small\n"
    lassign [mismatch $where 2] status output
    list $status [lindex [split [slurp [file join $where out samples.csv]] \n] 2]
} -result {1 {10000002,,,,failed: trim: ngspice stopped: timestep too small}}

test mismatch-2.2 {a sample missing} -body {
    set where [folder mismatch_short]
    trim_log $where 1 3 -2.5434 6.4221
    sample $where 10000001 2.99593 0.14085 10
    sample $where 10000002 0.88276 0.017352 14
    lassign [mismatch $where 3] status output
    list $status [string match "*holds 2 samples, not 3*" $output]
} -result {1 1}

test mismatch-2.3 {spread over another number of samples} -body {
    set where [folder mismatch_count]
    trim_log $where 1 20 -2.5434 6.4221
    sample $where 10000001 2.99593 0.14085 10
    lassign [mismatch $where 1] status output
    list $status [string match "*counts 20 samples, not 1*" $output]
} -result {1 1}

test mismatch-2.4 {a sample without its offset after trim} -body {
    set where [folder mismatch_partial]
    trim_log $where 1 1 -2.5434 6.4221
    write [file join $where samples tt_sample_10000001 command.log] "offset_before_mv = 2.9\ntrim_code = 10\n"
    lassign [mismatch $where 1] status output
    list $status [string match "*no offset_after_mv*" [slurp [file join $where out samples.csv]]]
} -result {1 1}

test mismatch-2.5 {signoff printed an error and no rows} -body {
    set where [folder mismatch_error]
    write [file join $where trim.status] "1\n"
    write [file join $where trim.log] "trim tt sample 10000002: trim: ngspice stopped; see build/mismatch/signoff/spec/trim/tt_sample_10000002/command.log\nNot a sign-off.\n"
    sample $where 10000001 2.99593 0.14085 10
    write [file join $where samples tt_sample_10000002 command.log] "trim: ngspice stopped\n"
    lassign [mismatch $where 2] status output
    list $status [string match "*has no row offset_untrimmed*" $output] \
        [lrange [split [slurp [file join $where out samples.csv]] \n] 1 2]
} -result {1 1 {10000001,2.99593,0.14085,10,ok {10000002,,,,failed: trim: ngspice stopped}}}

# splice
set document "Title\n=====\n\nText.\n\n.. generated figures begin\n\nold table\n\n.. generated figures end\n\nMore text.\n"

test splice-1.1 {replaces the generated part only, and again the same} -body {
    set where [folder splice]
    set doc [write [file join $where doc.rst] $document]
    set fragment [write [file join $where fragment.rst] "new table\n\n"]
    lassign [run_collect splice $fragment $doc] first
    set once [slurp $doc]
    lassign [run_collect splice $fragment $doc] second
    list $first $second [expr {$once eq [slurp $doc]}] $once
} -result {0 0 1 {Title
=====

Text.

.. generated figures begin

new table

.. generated figures end

More text.
}}

test splice-2.1 {document without the end line} -body {
    set where [folder splice_broken]
    set text [string map {".. generated figures end" ""} $document]
    set doc [write [file join $where doc.rst] $text]
    set fragment [write [file join $where fragment.rst] "new table\n"]
    lassign [run_collect splice $fragment $doc] status output
    list $status [expr {[slurp $doc] eq $text}]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
