#!/usr/bin/env tclsh

proc fail {message} {
    return -code error -errorcode MODEL_BENCH "model: $message"
}

source [file join [file dirname [info script]] text_file.tcl]
source [file join [file dirname [info script]] spice_deck.tcl]

set project [file dirname [file dirname [file normalize [info script]]]]

# step bench: holds 3 to 5, sampled at the fall of phi1a, timed from the 50% point of phi2
set holds {3 4 5}
set period_ns 50.0
set sample_ns 22.0
set start_ns 26.05
set end_ns 47.9
set band_v 0.8e-3

# a bench deck under a title of its own, then the corner's header and cells; the header comes last
# because a later .param wins, so the deck's own vdd and vddio give way to the corner's
proc derive_deck {bench title header netlist} {
    set lines [bench_lines $bench]
    if {[llength $lines] < 2} {
        fail "$bench holds no deck"
    }
    return [join [list "* $title" {*}[inline $lines] ".include \"$header\"" ".include \"$netlist\"" ".end" ""] \n]
}

# the project's own includes are copied in, because ngspice substitutes the $variables of a
# .control section in an included file when it reads the file, before any of them is set
proc inline {lines {depth 0}} {
    global project
    if {$depth > 4} {
        fail "includes nest deeper than 4"
    }
    set body {}
    foreach line $lines {
        if {[string tolower [string trim $line]] eq ".end"} {
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^\s"/][^\s"]*)"?\s*$} $line -> path]
                && [file isfile [file join $project $path]] && ![string match spice/* $path]} {
            lappend body "* $path" {*}[inline [split [read_text [file join $project $path] include] \n] [expr {$depth + 1}]]
            continue
        }
        lappend body $line
    }
    return $body
}

# "name = value" lines of ngspice's print; each name must appear once, as a finite number
proc figures {text names what} {
    set result {}
    foreach name $names {
        set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $values] == 0} {
            fail "$what printed no $name"
        }
        if {[llength $values] > 2} {
            fail "$what printed $name more than once"
        }
        set value [lindex $values 1]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
            fail "$what: $name is not a number: $value"
        }
        dict set result $name $value
    }
    return $result
}

proc run_deck {folder name text figure_names} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write_text $deck $text
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice on $name.sp: $message"
    }
    set output [read_text $log "$name log"]
    check_log $output $name
    return [figures $output $figure_names $name]
}

# the model over the step bench's sequence: one "time_ns input_v output_v" line every 10 ps, then done
proc run_model {folder name parameters} {
    global project
    set overrides {}
    dict for {key value} $parameters {
        lappend overrides -Pstep_tb.$key=$value
    }
    set image [file join $folder $name.vvp]
    set wave [file join $folder $name.txt]
    set model [file join $project model]
    if {[catch {exec iverilog -g2012 -I $model {*}$overrides -o $image \
            {*}[lmap file {hamsa.sv hamsa_bench.sv step_tb.sv} {file join $model $file}] 2>@1} message]} {
        fail "iverilog for $name: $message"
    }
    if {[catch {exec vvp -n $image > $wave 2>@1} message]} {
        fail "vvp for $name: $message"
    }
    return [read_wave $wave]
}

proc read_wave {path} {
    set lines [split [string trimright [read_text $path waveform] \n] \n]
    if {[lindex $lines end] ne "done"} {
        fail "$path does not end with done"
    }
    set wave {}
    set previous -1.0
    set line_number 0
    foreach line [lrange $lines 0 end-1] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 3} {
            fail "$path line $line_number is not 'time input output': [string range $line 0 79]"
        }
        foreach word $words {
            if {![string is double -strict $word] || $word != $word || abs($word) > 1e300} {
                fail "$path line $line_number holds '$word'"
            }
        }
        if {[lindex $words 0] <= $previous} {
            fail "$path line $line_number: time does not increase"
        }
        set previous [lindex $words 0]
        lappend wave $words
    }
    if {[llength $wave] == 0} {
        fail "$path holds no sample"
    }
    return $wave
}

proc value_at {wave time_ns column} {
    set before [lindex $wave 0]
    foreach sample $wave {
        if {[lindex $sample 0] >= $time_ns} {
            set t0 [lindex $before 0]
            set t1 [lindex $sample 0]
            if {$t1 == $t0} {
                return [lindex $sample $column]
            }
            set v0 [lindex $before $column]
            set v1 [lindex $sample $column]
            return [expr {$v0 + ($v1 - $v0)*($time_ns - $t0)/($t1 - $t0)}]
        }
        set before $sample
    }
    fail "the waveform ends before $time_ns ns"
}

# as the step bench: the last time in a hold at which the output is 0.1% of the step or more
# from the sampled input, after the hold's start; the worst hold counts
proc settle_ns {wave} {
    global holds period_ns sample_ns start_ns end_ns band_v
    set worst 0.0
    foreach k $holds {
        set sampled [value_at $wave [expr {$sample_ns + $k*$period_ns}] 1]
        set start [expr {$start_ns + $k*$period_ns}]
        set end [expr {$end_ns + $k*$period_ns}]
        if {[lindex $wave end 0] < $end} {
            fail "the waveform ends before hold $k does"
        }
        set late $start
        foreach sample $wave {
            lassign $sample time input output
            if {$time >= $start && $time <= $end && abs($output - $sampled) >= $band_v} {
                set late $time
            }
        }
        set worst [expr {max($worst, $late - $start)}]
    }
    return $worst
}

proc error_pct {model transistors} {
    if {$transistors <= 0.0} {
        fail "the transistors' settling time is $transistors ns"
    }
    return [expr {100.0*abs($model - $transistors)/$transistors}]
}

proc main {} {
    global project
    set header [required SIGNOFF_HEADER file]
    set netlist [required SIGNOFF_NETLIST file]
    set folder [required SIGNOFF_DIR folder]
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set benches [file join $project benches]

    # decks may write files of their own, and those belong in the run folder
    cd $folder

    # block runs: hold loop, slewing, static transfer and phase delay
    set loop [run_deck $folder loop [derive_deck [file join $benches loop.sp] "model bench: hold loop" $header $netlist] \
        {crossover_mhz phase_margin_deg loop_gain_1k_db}]
    set slew [run_deck $folder slew [derive_deck [file join $benches model_slew.sp] "model bench: slewing" $header $netlist] \
        {slew_rise_v_per_us slew_fall_v_per_us}]
    set static [run_deck $folder static [derive_deck [file join $benches model_static.sp] "model bench: static transfer" $header $netlist] \
        {gain offset_mv trim_step_mv delay_ns}]
    set parameters [dict merge [dict remove $loop loop_gain_1k_db] $slew $static]

    # transistors over the step bench
    set step [run_deck $folder step [derive_deck [file join $benches step.sp] "model bench: transistor step" $header $netlist] \
        {settle_ns hold_error_mv}]

    # the model, and the same two poles without a slew limit
    set model [settle_ns [run_model $folder model $parameters]]
    set linear [dict replace $parameters slew_rise_v_per_us 1e6 slew_fall_v_per_us 1e6]
    set two_pole [settle_ns [run_model $folder two_pole $linear]]

    set transistors [dict get $step settle_ns]
    foreach name {crossover_mhz phase_margin_deg slew_rise_v_per_us slew_fall_v_per_us gain offset_mv trim_step_mv delay_ns} {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    puts [format "loop_gain_1k_db = %.6g" [dict get $loop loop_gain_1k_db]]
    puts [format "transistor_settle_ns = %.6g" $transistors]
    puts [format "model_settle_ns = %.6g" $model]
    puts [format "two_pole_settle_ns = %.6g" $two_pole]
    puts [format "settle_error_pct = %.6g" [error_pct $model $transistors]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
