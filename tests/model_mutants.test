package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch

# copy the model, patch it if asked, then build and run the testbench
proc run_model {name {patch ""}} {
    set folder [file join $::scratch $name]
    file mkdir [file join $folder model]
    foreach file {hamsa.sv hamsa_parameters.svh hamsa_bench.sv hamsa_tb.sv} {
        file copy -force [file join $::root model $file] [file join $folder model $file]
    }

    if {$patch ne ""} {
        set patch [file join $::here cases $patch]
        if {[catch {exec patch --batch --quiet -p1 -d $folder -i $patch 2>@1} message]} {
            return [list patch $message]
        }
    }

    set image [file join $folder hamsa_tb.vvp]
    set sources [lmap file {hamsa.sv hamsa_bench.sv hamsa_tb.sv} {file join $folder model $file}]
    if {[catch {exec iverilog -g2012 -I [file join $folder model] -o $image {*}$sources 2>@1} message]} {
        return [list compile $message]
    }

    set status [catch {exec vvp -n $image 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

proc caught {result} {
    lassign $result status output
    list [expr {[string is integer -strict $status] && $status > 0}] [regexp -line {^FAIL } $output]
}

test model-1.1 {the model as it stands passes} -body {
    lassign [run_model clean] status output
    list $status [regexp -line {^PASS \d+ checks} $output]
} -result {0 1}

# planted bugs
test model-2.1 {gain of -1} -body {
    caught [run_model gain_sign model_gain_sign.patch]
} -result {1 1}

test model-2.2 {trim sign swapped} -body {
    caught [run_model trim_sign model_trim_sign.patch]
} -result {1 1}

test model-2.3 {output undefined from time zero} -body {
    caught [run_model nan_start model_nan_start.patch]
} -result {1 1}

test model-2.4 {rising and falling slew swapped} -body {
    caught [run_model slew_swap model_slew_swap.patch]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
