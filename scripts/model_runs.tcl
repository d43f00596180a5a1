#!/usr/bin/env tclsh

proc fail {message} {
    return -code error -errorcode MODEL_RUNS "model_runs: $message"
}

source [file join [file dirname [info script]] text_file.tcl]

set project [file dirname [file dirname [file normalize [info script]]]]

set parameter_names {crossover_mhz phase_margin_deg slew_rise_v_per_us slew_fall_v_per_us gain offset_mv trim_step_mv delay_ns}
set limit_mv 0.5
set spectrum_samples 4096
set spectrum_cycles {191 1931}
set harmonics 10
set rate_mhz 20.0

# untrimmed spread of the 50-sample mismatch run, the mean midway between its three-sigma bounds
# of -5.4826 and 5.8839 mV
set default_mean 0.20065
set default_sigma 1.89

proc number {text} {
    expr {[string is double -strict $text] && $text == $text && abs($text) < 1e300}
}

# the model bench's "name = value" lines; every parameter once, as a finite number
proc read_parameters {path} {
    global parameter_names
    set values [dict create]
    set line_number 0
    foreach line [split [read_text $path "model bench log"] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "$path line $line_number is not 'name = value': [string range [string trim $line] 0 79]"
        }
        if {[dict exists $values $name]} {
            fail "$path gives $name twice"
        }
        dict set values $name $value
    }
    set parameters [dict create]
    foreach name $parameter_names {
        if {![dict exists $values $name]} {
            fail "$path gives no $name"
        }
        set value [dict get $values $name]
        if {![number $value]} {
            fail "$path: $name is not a number: $value"
        }
        dict set parameters $name $value
    }

    # the model takes the tangent of the margin and divides by the slews
    dict with parameters {
        if {!($crossover_mhz > 0 && $slew_rise_v_per_us > 0 && $slew_fall_v_per_us > 0 && $gain > 0
                && $trim_step_mv > 0 && $delay_ns >= 0 && $phase_margin_deg > 0 && $phase_margin_deg < 90)} {
            fail "$path gives parameters outside the model's range: $parameters"
        }
    }
    return $parameters
}

# normal draws by Box-Muller from Tcl's own generator, so a seed gives the same list on every host
proc normal_draws {count seed mean sigma} {
    expr {srand($seed)}
    set pi [expr {acos(-1.0)}]
    set draws {}
    while {[llength $draws] < $count} {
        set radius [expr {sqrt(-2.0*log(1.0 - rand()))}]
        set angle [expr {2.0*$pi*rand()}]
        lappend draws [expr {$mean + $sigma*$radius*cos($angle)}] [expr {$mean + $sigma*$radius*sin($angle)}]
    }
    return [lrange $draws 0 $count-1]
}

proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "mean and sigma need two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values]/double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    return [list $mean [expr {sqrt($sum/($count - 1))}]]
}

# lines "sample offset_before_mv offset_after_mv code trials" of scripts/trim_table.py
proc read_trim_rows {text count} {
    set rows {}
    set line_number 0
    foreach line [split [string trimright $text \n] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            fail "trim line $line_number is not 'sample before after code trials': [string range $line 0 79]"
        }
        lassign $fields sample before after code trials
        if {![string is integer -strict $sample] || ![number $before] || ![number $after]
                || ![string is integer -strict $code] || $code < 0 || $code > 31 || ![string is integer -strict $trials]} {
            fail "trim line $line_number holds no figures: [string range $line 0 79]"
        }
        lappend rows $fields
    }
    if {[llength $rows] != $count} {
        fail "the trim search printed [llength $rows] samples, not $count"
    }
    return $rows
}

# largest residual and its sample, samples above the limit, samples at either end of the range, codes used
proc trim_summary {rows limit} {
    if {[llength $rows] == 0} {
        fail "no trimmed sample"
    }
    set largest -1.0
    set largest_sample ""
    set above {}
    set ends 0
    set codes {}
    foreach row $rows {
        lassign $row sample before after code
        set residual [expr {abs($after)}]
        if {$residual > $largest} {
            set largest $residual
            set largest_sample $sample
        }
        if {$residual > $limit} {
            lappend above $row
        }
        if {$code == 0 || $code == 31} {
            incr ends
        }
        lappend codes $code
    }
    set codes [lsort -integer $codes]
    return [dict create largest $largest largest_sample $largest_sample above $above ends $ends \
        lowest_code [lindex $codes 0] highest_code [lindex $codes end]]
}

# "k held" lines of the spectrum testbench; the done line is checked and dropped before thd.tcl sees the samples
proc held_samples {text count} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines end] ne "done"} {
        fail "the spectrum output does not end with done"
    }
    set samples {}
    set line_number 0
    foreach line [lrange $lines 0 end-1] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || [lindex $fields 0] != $line_number - 1 || ![number [lindex $fields 1]]} {
            fail "spectrum line $line_number is not 'sample held_v': [string range $line 0 79]"
        }
        lappend samples [lindex $fields 1]
    }
    if {[llength $samples] != $count} {
        fail "the spectrum output holds [llength $samples] samples, not $count"
    }
    return "[join $samples \n]\n"
}

proc thd_figures {text} {
    set figures [dict create]
    foreach name {thd_dbc fundamental_v h2_dbc h3_dbc} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![number $value]} {
            fail "thd.tcl printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "$what: [string range $output end-400 end]"
    }
    return $output
}

proc build_model {out bench parameters} {
    global project
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P$bench.$name=$value
    }
    set image [file join $out $bench.vvp]
    set model [file join $project model]
    run "iverilog for $bench" iverilog -g2012 -I $model {*}$overrides -o $image \
        [file join $model hamsa.sv] [file join $model hamsa_bench.sv] [file join $model $bench.sv]
    return $image
}

proc options {arguments} {
    global default_mean default_sigma
    set values [dict create count 1000 seed 1 offset-mean $default_mean offset-sigma $default_sigma]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        set name [string range $option 1 end]
        if {![string match -* $option] || $name ni {params out count seed offset-mean offset-sigma date commit changed}} {
            fail "unknown argument $option"
        }
        if {[llength $arguments] == 0} {
            fail "$option needs a value"
        }
        set arguments [lassign $arguments value]
        dict set values $name $value
    }
    foreach name {params out date commit changed} {
        if {![dict exists $values $name] || [dict get $values $name] eq ""} {
            fail "-$name is missing or empty"
        }
    }
    foreach name {count seed} {
        if {![string is integer -strict [dict get $values $name]] || [dict get $values $name] < 1} {
            fail "-$name must be a whole number of at least 1"
        }
    }
    foreach name {offset-mean offset-sigma} {
        if {![number [dict get $values $name]]} {
            fail "-$name must be a number"
        }
    }
    if {![string is boolean -strict [dict get $values changed]]} {
        fail "-changed must be 0 or 1"
    }
    return $values
}


proc fragment {values parameters bench_date draws summary spectra} {
    global limit_mv parameter_names spectrum_samples rate_mhz default_mean default_sigma
    set text "The figures below are from one run of ``make model-runs`` on [dict get $values date], at commit [dict get $values commit]"
    if {[dict get $values changed]} {
        append text ", with uncommitted changes in the working tree"
    }
    append text ". scripts/model_runs.tcl writes them into this document from the run's tables, and the next run replaces them.\n\n"

    append text "The model parameters are those printed by the model bench at the typical corner (tt) on $bench_date.\n\n"
    set rows {}
    foreach name $parameter_names {
        lappend rows [list $name [dict get $parameters $name]]
    }
    append text [rst_table {Parameter Value} $rows]

    lassign [mean_sigma $draws] mean sigma
    set largest [dict get $summary largest]
    set above [dict get $summary above]
    set verdict [expr {$largest > $limit_mv ? "**missed**" : "met"}]
    append text "Trim search\n~~~~~~~~~~~\n\n"
    append text "The offsets before trim are drawn from a normal distribution with a mean of\
        [dict get $values offset-mean] mV and a sigma of [dict get $values offset-sigma] mV"
    if {[dict get $values offset-mean] == $default_mean && [dict get $values offset-sigma] == $default_sigma} {
        append text ", the untrimmed spread of the 50 samples recorded on the Mismatch page"
    }
    append text ". They replace the bench's offset_mv in every sample.\n\n"
    set rows [list \
        [list "Samples (seed [dict get $values seed])" [llength $draws] ""] \
        [list "Offset before trim, mean of the draws" [format "%.4g mV" $mean] ""] \
        [list "Offset before trim, sigma of the draws" [format "%.4g mV" $sigma] ""] \
        [list "Offset after trim, largest" [format "%.4g mV (sample %s)" $largest [dict get $summary largest_sample]] \
            "$verdict (at most $limit_mv mV)"] \
        [list "Samples above $limit_mv mV after trim" [llength $above] [expr {[llength $above] ? "**missed**" : "met"}]] \
        [list "Samples ending at code 0 or 31" [dict get $summary ends] ""] \
        [list "Codes used" "[dict get $summary lowest_code] to [dict get $summary highest_code]" ""]]
    append text [rst_table {Figure Value Specification} $rows]
    if {[llength $above]} {
        set rows {}
        foreach row $above {
            lappend rows [lrange $row 0 3]
        }
        append text "The samples above the limit are listed below.\n\n"
        append text [rst_table {Sample {Before trim, mV} {After trim, mV} Code} $rows]
    }

    append text "Spectra\n~~~~~~~\n\n"
    append text "Both tones are 0.8 Vpp differential, coherently sampled in $spectrum_samples samples at 20 MS/s.\
        thd.tcl sums harmonics 2 to 10 and prints the second and third alone.\n\n"
    set rows {}
    foreach spectrum $spectra {
        lassign $spectrum cycles figures
        lappend rows [list $cycles [format %.4f [expr {$cycles*$rate_mhz/$spectrum_samples}]] \
            [format %.6g [dict get $figures fundamental_v]] [dict get $figures thd_dbc] \
            [dict get $figures h2_dbc] [dict get $figures h3_dbc]]
    }
    append text [rst_table {Cycles {Tone, MHz} {Fundamental, V} {THD, dBc} {Second, dBc} {Third, dBc}} $rows]
    return $text
}

proc main {arguments} {
    global project limit_mv spectrum_samples spectrum_cycles harmonics
    set values [options $arguments]
    foreach tool {iverilog vvp python3} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    set out [file normalize [dict get $values out]]
    file mkdir $out
    set params [dict get $values params]
    set parameters [read_parameters $params]
    set bench_date [clock format [file mtime $params] -format %Y-%m-%d -gmt 1]

    # trim search over every code of every drawn offset
    set draws [normal_draws [dict get $values count] [dict get $values seed] \
        [dict get $values offset-mean] [dict get $values offset-sigma]]
    set lines {}
    foreach draw $draws {
        lappend lines [format %.6f $draw]
    }
    set offsets [write_text [file join $out offsets.txt] "[join $lines \n]\n"]
    set image [build_model $out trim_tb $parameters]
    set table [write_text [file join $out trim.txt] [run "vvp for trim_tb" vvp -n $image +offsets=$offsets]]
    set trimmed [run "trim_table.py" python3 [file join $project scripts trim_table.py] $table]
    write_text [file join $out trimmed.txt] "$trimmed\n"
    set summary [trim_summary [read_trim_rows $trimmed [llength $draws]] $limit_mv]

    # spectra
    set image [build_model $out spectrum_tb $parameters]
    set spectra {}
    foreach cycles $spectrum_cycles {
        set output [run "vvp for spectrum_tb" vvp -n $image +samples=$spectrum_samples +cycles=$cycles]
        write_text [file join $out spectrum_$cycles.txt] $output
        set samples [write_text [file join $out held_$cycles.txt] [held_samples $output $spectrum_samples]]
        set thd [run "thd.tcl" [info nameofexecutable] [file join $project scripts thd.tcl] \
            -samples $spectrum_samples -bin $cycles -harmonics $harmonics $samples]
        write_text [file join $out thd_$cycles.txt] "$thd\n"
        lappend spectra [list $cycles [thd_figures $thd]]
    }

    write_text [file join $out figures.rst] [fragment $values $parameters $bench_date $draws $summary $spectra]
    puts [format "largest offset after trim %.4g mV, %d samples above %s mV" \
        [dict get $summary largest] [llength [dict get $summary above]] $limit_mv]
    foreach spectrum $spectra {
        puts "[lindex $spectrum 0] cycles: thd_dbc [dict get [lindex $spectrum 1] thd_dbc]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
