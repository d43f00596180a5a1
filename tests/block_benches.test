package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] block-benches-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# ngspice as make blocks runs it
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $scratch .spiceinit]
set channel [open [file join $scratch .spiceinit] a]
puts $channel "set num_threads=1"
close $channel
set env(SPICE_USERINIT_DIR) $scratch
set env(PDK) ihp-sg13g2

# the kit buffer gives way to an ideal one, so that the level shifter sees the pulse's own
# 100 ps ramps and its stand-in's edges are exactly known
set kit_edits {
    sampler {}
    cmfb {}
    trim_dac {}
    level_shifter {
        ".include sg13g2_stdcell.spice" ""
        "xbuffer in phase vdd 0 sg13g2_buf_4" "ebuffer in 0 phase 0 1"
    }
}

proc bench_text {bench edits} {
    set channel [open [file join $::root benches blocks $bench.sp]]
    set lines [split [read $channel] \n]
    close $channel
    foreach {line replacement} $edits {
        set index [lsearch -exact $lines $line]
        if {$index < 0} {
            error "$bench.sp has no line '$line'"
        }
        lset lines $index $replacement
    }
    join $lines \n
}

# status 0 only for a clean exit without an error line
proc run_deck {name text} {
    set folder [makeDirectory $name-[incr ::runs]]
    makeFile $text deck.sp $folder
    set saved [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $saved
    if {[regexp -line -nocase {^\s*error} $output]} {
        set status 1
    }
    list $status $output
}

# the bench with its block swapped for a stand-in from tests/cases, or for nothing
proc run_bench {bench stand_in {text_map {}}} {
    set include [expr {$stand_in eq "" ? "" : ".include [file join $::cases $stand_in]"}]
    set edits [list ".include build/xschem/$bench.spice" $include {*}[dict get $::kit_edits $bench]]
    set text [bench_text $bench $edits]
    if {[llength $text_map] > 0} {
        set mapped [string map $text_map $text]
        if {$mapped eq $text} {
            error "$bench.sp has none of $text_map"
        }
        set text $mapped
    }
    run_deck $bench $text
}

proc figure {output name} {
    if {![regexp -line "^$name\[ \t\]*=\[ \t\]*(\\S+)" $output -> value]} {
        return "missing $name"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# figures off their known answer, as name and value
proc misses {output known} {
    set result {}
    foreach {name expected tolerance} $known {
        set value [figure $output $name]
        if {![near $value $expected $tolerance]} {
            lappend result $name $value
        }
    }
    return $result
}

# sampler
test block-1.1 {switch resistance rising with the input level} -body {
    lassign [run_bench sampler stand_in_sampler.sp] status output
    list $status [misses $output {
        ron_in_0v4_ohm 138 0.25
        ron_in_0v6_ohm 150 0.25
        ron_in_0v8_ohm 162 0.25
        ron_in_max_ohm 162 0.25
        ron_spread_ohm 24 0.25
        ron_flip_0v4_ohm 188 0.25
        ron_flip_0v6_ohm 180 0.25
        ron_flip_0v8_ohm 172 0.25
        ron_flip_spread_ohm 16 0.25
        ron_in_n_0v6_ohm 210 0.25
        ron_flip_n_0v6_ohm 230 0.25
        ron_top_diff_ohm 25.714 0.25
        cp_top_ff 123 0.1
    }]
} -result {0 {}}

test block-1.2 {switch resistance falling, lowest inside the sweep} -body {
    lassign [run_bench sampler stand_in_sampler_falling.sp] status output
    list $status [misses $output {
        ron_in_0v4_ohm 182 0.25
        ron_in_0v6_ohm 150 0.25
        ron_in_0v8_ohm 158 0.25
        ron_in_max_ohm 182 0.25
        ron_spread_ohm 33.8 0.25
        ron_flip_0v4_ohm 172 0.25
        ron_flip_0v6_ohm 180 0.25
        ron_flip_0v8_ohm 188 0.25
        ron_flip_spread_ohm 16 0.25
        ron_in_n_0v6_ohm 130 0.25
        ron_flip_n_0v6_ohm 110 0.25
        ron_top_diff_ohm 27 0.25
        cp_top_ff 98 0.1
    }]
} -result {0 {}}

# trim DAC
test block-2.1 {worst step at the mid-scale carry} -body {
    lassign [run_bench trim_dac stand_in_trim_dac.sp] status output
    list $status [misses $output {
        lsb_ua 2.516129 1e-4
        iunit_ua 1.258065 1e-4
        dnl_max_lsb 0.192308 1e-4
        step_error_max_mv 0.096154 1e-4
        midscale_step_ua 3.0 1e-4
        midscale_dnl_lsb 0.192308 1e-4
        v_iref 1.06 1e-4
        c_foldp_ff 31 0.05
        c_foldn_ff 47 0.05
    }]
} -result {0 {}}

test block-2.2 {worst step at the 7 to 8 carry and negative} -body {
    lassign [run_bench trim_dac stand_in_trim_dac_carry.sp] status output
    list $status [misses $output {
        lsb_ua 2.435484 1e-4
        iunit_ua 1.217742 1e-4
        dnl_max_lsb 0.384106 1e-4
        step_error_max_mv 0.192053 1e-4
        midscale_step_ua 2.5 1e-4
        midscale_dnl_lsb 0.026490 1e-4
        v_iref 1.088 1e-4
        c_foldp_ff 62 0.05
        c_foldn_ff 28 0.05
    }]
} -result {0 {}}

# level shifter
test block-3.1 {rising edge later and slower, more current while high} -body {
    lassign [run_bench level_shifter stand_in_level_shifter.sp] status output
    list $status [misses $output {
        delay_rise 0.4e-9 2e-12
        delay_rise_ns 0.4 0.002
        delay_fall_ns 0.25 0.002
        delay_max_ns 0.4 0.002
        slew_rise_ns 0.08 0.002
        slew_fall_ns 0.04 0.002
        idle_high -12e-6 1e-8
        idle_low -4e-6 1e-8
        idle_ua 12 0.01
        vddio_uw 24.7896 0.05
    }]
} -result {0 {}}

test block-3.2 {falling edge later and slower, more current while low} -body {
    lassign [run_bench level_shifter stand_in_level_shifter_early.sp] status output
    list $status [misses $output {
        delay_fall 0.45e-9 2e-12
        delay_rise_ns 0.25 0.002
        delay_fall_ns 0.45 0.002
        delay_max_ns 0.45 0.002
        slew_rise_ns 0.04 0.002
        slew_fall_ns 0.08 0.002
        idle_high -3e-6 1e-8
        idle_low -9e-6 1e-8
        idle_ua 9 0.01
        vddio_uw 20.8692 0.05
    }]
} -result {0 {}}

# cmfb
test block-5.1 {cmfb node above vbcm in hold} -body {
    lassign [run_bench cmfb stand_in_cmfb.sp] status output
    list $status [misses $output {
        injection_mv 5.0 1e-3
        injection_earlier_mv 5.0 1e-3
    }]
} -result {0 {}}

test block-5.2 {cmfb node below vbcm in hold} -body {
    lassign [run_bench cmfb stand_in_cmfb_low.sp] status output
    list $status [misses $output {
        injection_mv -5.0 1e-3
        injection_earlier_mv -5.0 1e-3
    }]
} -result {0 {}}

# runs that must fail
test block-4.1 {trim DAC include replaced by nothing} -body {
    lassign [run_bench trim_dac ""] status output
    list $status [figure $output lsb_ua] [string match {*unknown subckt*} $output]
} -result {1 {missing lsb_ua} 1}

test block-4.2 {sampler stand-in without the bottom-plate node} -body {
    lassign [run_bench sampler stand_in_sampler_renamed.sp] status output
    list $status [figure $output ron_in_0v4_ohm] [near [figure $output ron_in_n_0v6_ohm] 210 0.25]
} -result {1 {missing ron_in_0v4_ohm} 1}

test block-4.3 {level shifter that never switches} -body {
    lassign [run_bench level_shifter stand_in_level_shifter_stuck.sp] status output
    list $status [figure $output delay_rise_ns] [near [figure $output idle_ua] 10 0.01]
} -result {1 failed 1}

test block-4.4 {kit models looked for under nokit} -body {
    lassign [run_bench sampler stand_in_sampler.sp {/opt/pdk/ihp-sg13g2/ /opt/pdk/nokit/}] status output
    list $status [figure $output cp_top_ff]
} -result {1 {missing cp_top_ff}}

test block-4.5 {a bench line that is not there} -body {
    bench_text sampler {".include build/xschem/nothing.spice" ""}
} -returnCodes error -result {sampler.sp has no line '.include build/xschem/nothing.spice'}

test block-4.6 {cmfb stand-in without the cmfb node} -body {
    lassign [run_bench cmfb stand_in_cmfb_no_output.sp] status output
    list $status [figure $output injection_mv] [string match {*Too many parameters*} $output]
} -result {1 {missing injection_mv} 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
