package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts model_runs.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-runs-test-[pid]]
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

set good_log {crossover_mhz = 122.31
phase_margin_deg = 72.3256
slew_rise_v_per_us = 227.131
slew_fall_v_per_us = 208.967
gain = 0.999504
offset_mv = 0.3165
trim_step_mv = 0.513
delay_ns = 0.712119
loop_gain_1k_db = 73.9448
settle_error_pct = 9.9767
}

# parameter reader
test params-1.1 {a model bench log} -body {
    set parameters [read_parameters [makeFile $good_log good.log]]
    list [dict size $parameters] [dict get $parameters slew_fall_v_per_us] [dict get $parameters delay_ns] \
        [dict exists $parameters loop_gain_1k_db]
} -result {8 208.967 0.712119 0}

test params-2.1 {a missing parameter} -body {
    fails {read_parameters [makeFile [string map {"trim_step_mv = 0.513\n" ""} $good_log] missing.log]} \
        {*gives no trim_step_mv*}
} -result {1 1}

test params-2.2 {a garbled line, a value that is no number, a name given twice} -body {
    list \
        [fails {read_parameters [makeFile "$good_log\nSIGNOFF ERROR: static failed\n" garbled.log]} {*line 12 is not 'name = value'*}] \
        [fails {read_parameters [makeFile [string map {"gain = 0.999504" "gain = nan"} $good_log] nan.log]} {*gain is not a number*}] \
        [fails {read_parameters [makeFile [string map {"gain = 0.999504" "gain = 0.9x"} $good_log] text.log]} {*gain is not a number*}] \
        [fails {read_parameters [makeFile "$good_log\ngain = 1.0\n" twice.log]} {*gain twice*}]
} -result {{1 1} {1 1} {1 1} {1 1}}

test params-2.3 {a negative slew and a margin beyond 90 degrees} -body {
    list \
        [fails {read_parameters [makeFile [string map {"slew_fall_v_per_us = 208.967" "slew_fall_v_per_us = -208.967"} $good_log] slew.log]} {*outside the model's range*}] \
        [fails {read_parameters [makeFile [string map {"phase_margin_deg = 72.3256" "phase_margin_deg = 92"} $good_log] margin.log]} {*outside the model's range*}]
} -result {{1 1} {1 1}}

test params-2.4 {no file} -body {
    fails {read_parameters [file join $scratch none.log]} {*no model bench log file*}
} -result {1 1}

# draws
test draws-1.1 {mean and sigma of many draws, and the same list for the same seed} -body {
    set draws [normal_draws 4000 7 0.5 2.0]
    lassign [mean_sigma $draws] mean sigma
    list [llength $draws] [near $mean 0.5 0.12] [near $sigma 2.0 0.1] \
        [expr {[normal_draws 5 7 0.5 2.0] eq [lrange $draws 0 4]}] \
        [expr {[normal_draws 5 8 0.5 2.0] eq [lrange $draws 0 4]}]
} -result {4000 1 1 1 0}

test draws-1.2 {an odd count} -body {
    llength [normal_draws 3 1 0.0 1.0]
} -result 3

# trim summary, rows as {sample before after code trials}
set rows {{1 2.1 0.12 12 5} {2 -3.9 0.61 23 6} {3 8.9 0.44 0 6} {4 -1.0 0.2 18 5} {5 -7.6 0.55 31 5}}

test summary-1.1 {largest residual, count above the limit and range ends} -body {
    set summary [trim_summary $rows 0.5]
    list [dict get $summary largest] [dict get $summary largest_sample] [llength [dict get $summary above]] \
        [dict get $summary ends] [dict get $summary lowest_code] [dict get $summary highest_code]
} -result {0.61 2 2 2 0 31}

test summary-1.2 {the same worst in the other order} -body {
    set summary [trim_summary [lreverse $rows] 0.5]
    list [dict get $summary largest] [dict get $summary largest_sample] [llength [dict get $summary above]]
} -result {0.61 2 2}

test summary-1.3 {a residual exactly at the limit is not above it} -body {
    set summary [trim_summary {{1 0.3 0.5 16 5} {2 0.2 0.1 16 5}} 0.5]
    list [dict get $summary largest] [llength [dict get $summary above]]
} -result {0.5 0}

test summary-2.1 {no rows} -body {
    fails {trim_summary {} 0.5} {*no trimmed sample*}
} -result {1 1}

test rows-1.1 {trim_table.py output} -body {
    read_trim_rows "1 2.1 0.12 12 5\n2 -3.9 0.13 23 6\n" 2
} -result {{1 2.1 0.12 12 5} {2 -3.9 0.13 23 6}}

test rows-2.1 {garbled, short and miscounted output} -body {
    list \
        [fails {read_trim_rows "1 2.1 0.1x 12 5\n" 1} {*line 1 holds no figures*}] \
        [fails {read_trim_rows "1 2.1 0.12 12\n" 1} {*line 1 is not*}] \
        [fails {read_trim_rows "1 2.1 0.12 32 5\n" 1} {*line 1 holds no figures*}] \
        [fails {read_trim_rows "1 2.1 0.12 12 5\n" 2} {*printed 1 samples, not 2*}]
} -result {{1 1} {1 1} {1 1} {1 1}}

# spectrum output
test held-1.1 {the done line is dropped} -body {
    held_samples "0 0.1\n1 -0.2\n2 0.3\ndone\n" 3
} -result "0.1\n-0.2\n0.3\n"

test held-2.1 {no done, a short run, a garbled or out-of-order line} -body {
    list \
        [fails {held_samples "0 0.1\n1 -0.2\n" 2} {*does not end with done*}] \
        [fails {held_samples "0 0.1\ndone\n" 2} {*holds 1 samples, not 2*}] \
        [fails {held_samples "0 0.1\n1 nan\ndone\n" 2} {*line 2 is not*}] \
        [fails {held_samples "0 0.1\n2 0.2\ndone\n" 2} {*line 2 is not*}]
} -result {{1 1} {1 1} {1 1} {1 1}}

test thd-1.1 {figures of thd.tcl} -body {
    dict get [thd_figures "thd_dbc = -81.5\nfundamental_v = 0.399\nh2_dbc = -90.1\nh3_dbc = -82.0"] h3_dbc
} -result -82.0

test thd-2.1 {a figure missing} -body {
    fails {thd_figures "thd_dbc = -81.5\nfundamental_v = 0.399\nh2_dbc = -90.1"} {*printed no h3_dbc*}
} -result {1 1}

# document fragment
set parameters [read_parameters [makeFile $good_log fragment.log]]
set values [dict create date 2026-12-25 commit abc1234 changed 1 seed 3 offset-mean 0.20065 offset-sigma 1.89]
set spectra {{191 {thd_dbc -90.5 fundamental_v 0.3998 h2_dbc -95.0 h3_dbc -92.1}}}

test fragment-1.1 {a sample above the limit is marked and listed} -body {
    set text [fragment $values $parameters 2026-12-24 {1.0 -1.0 2.0} [trim_summary $rows 0.5] $spectra]
    list [regexp {Offset after trim, largest +0.61 mV \(sample 2\) +\*\*missed\*\* \(at most 0.5 mV\)} $text] \
        [regexp -line {^2 +-3.9 +0.61 +23$} $text] [regexp -line {^5 +-7.6 +0.55 +31$} $text] \
        [regexp -line {^1 +2.1 } $text] [string match "*uncommitted changes*" $text] \
        [string match "*Mismatch page*" $text]
} -result {1 1 1 0 1 1}

test fragment-1.2 {no sample above the limit, another spread} -body {
    set summary [trim_summary {{1 0.3 0.2 16 5} {2 0.2 0.1 16 5}} 0.5]
    set text [fragment [dict replace $values changed 0 offset-sigma 3.0] $parameters 2026-12-24 {0.3 0.2} $summary $spectra]
    list [regexp {Offset after trim, largest +0.2 mV \(sample 1\) +met \(at most 0.5 mV\)} $text] \
        [string match "*missed*" $text] [string match "*uncommitted*" $text] [string match "*Mismatch page*" $text] \
        [regexp -line {^191 +0.9326 +0.3998 +-90.5 +-95.0 +-92.1$} $text]
} -result {1 0 0 0 1}

# options
test options-2.1 {missing, unknown and malformed options} -body {
    set base {-params p -out o -date d -commit c}
    list \
        [fails {options $base} {*-changed is missing*}] \
        [fails {options [concat $base -changed 1 -samples 5]} {*unknown argument -samples*}] \
        [fails {options [concat $base -changed 1 -count 0]} {*-count must be*}] \
        [fails {options [concat $base -changed 1 -offset-sigma x]} {*-offset-sigma must be a number*}] \
        [fails {options [concat $base -changed maybe]} {*-changed must be 0 or 1*}]
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

test options-1.1 {defaults} -body {
    set values [options {-params p -out o -date d -commit c -changed 0}]
    list [dict get $values count] [dict get $values offset-mean] [dict get $values offset-sigma]
} -result {1000 0.20065 1.89}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
