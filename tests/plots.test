package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root doc plots plots.tcl]
source [file join $root doc plots measure.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plots-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

proc run_plots {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status != 0} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    list $status $output
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a single-pole loop, 60 dB at dc and 1 kHz wide, sampled like ac dec 20
proc single_pole {} {
    set rows {}
    for {set point 0} {$point <= 140} {incr point} {
        set frequency [expr {1e3 * pow(10.0, $point / 20.0)}]
        set ratio [expr {$frequency / 1e3}]
        lappend rows [list $frequency [expr {60.0 - 10.0 * log10(1.0 + $ratio * $ratio)}] \
            [expr {-atan($ratio) * 180.0 / acos(-1.0)}]]
    }
    return $rows
}

proc tone_samples {tones {count 64}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.002
        foreach tone $tones {
            lassign $tone bin peak
            set value [expr {$value + $peak * sin(2.0 * $pi * $bin * $n / $count + 0.4 * $bin)}]
        }
        lappend samples $value
    }
    return $samples
}

# reading
test plots-1.1 {rows come back as numbers} -body {
    read_columns [makeFile " 1.0e-9  2.5e-1 \n\n 2.0e-9 -3.0e-1\n" good.dat] 2
} -result {{1e-9 0.25} {2e-9 -0.3}}

test plots-1.2 {a short row fails} -body {
    read_columns [makeFile "1 2\n3\n" short.dat] 2
} -returnCodes error -match glob -result {*line 2 has 1 fields, expected 2}

test plots-1.3 {nan fails} -body {
    read_columns [makeFile "1 nan\n" nan.dat] 2
} -returnCodes error -match glob -result {*line 1 is not numeric*}

test plots-1.4 {a missing or empty file fails} -body {
    list [catch {read_columns [file join $scratch absent.dat] 2} first] $first \
        [catch {read_columns [makeFile "" empty.dat] 2} second] [string match *holds\ no\ data $second]
} -match glob -result {1 {no data file *absent.dat} 1 1}

# interpolation and the loop figures
test plots-2.1 {linear and logarithmic interpolation differ as they should} -body {
    list [interpolate {1e3 1e5} {0.0 2.0} 1e4 log] [near [interpolate {1e3 1e5} {0.0 2.0} 1e4] 0.1818 1e-3]
} -result {1.0 1}

test plots-2.2 {a point outside the data fails} -body {
    interpolate {1 2 3} {1 2 3} 4
} -returnCodes error -result {4 lies outside 1 to 3}

test plots-2.3 {single pole: crossover at 1 MHz, margin 90 deg} -body {
    set rows [single_pole]
    set frequencies [column $rows 0]
    set crossover [falling_crossing $frequencies [column $rows 1]]
    set margin [phase_margin [interpolate $frequencies [column $rows 2] $crossover]]
    list [near $crossover 1e6 1e4] [near $margin 90.0 0.1]
} -result {1 1}

test plots-2.4 {a rising crossing is passed over} -body {
    falling_crossing {1 10 100 1000} {-3.0 3.0 1.0 -1.0}
} -result 550.0

test plots-2.5 {a gain that stays above 0 dB fails} -body {
    falling_crossing {1 10 100} {30 20 10}
} -returnCodes error -result {the gain never falls through 0.0 dB}

test plots-2.6 {margin keeps its sign and takes the phase into one turn} -body {
    list [phase_margin -100.0] [phase_margin -200.0] [phase_margin 250.0]
} -result {80.0 -20.0 70.0}

# spectrum
test plots-3.1 {second at -60 dBc and third at -66 dBc} -body {
    set levels [spectrum_dbc [tone_samples [list {3 0.4} {6 4e-4} [list 9 [expr {0.4 * pow(10.0, -3.3)}]]]] 3]
    list [llength $levels] [near [lindex $levels 3] 0.0 1e-9] [near [lindex $levels 6] -60.0 0.01] \
        [near [lindex $levels 9] -66.0 0.01] [expr {[lindex $levels 5] < -150.0}]
} -result {33 1 1 1 1}

test plots-3.2 {twice the amplitude reads 6 dB higher} -body {
    set levels [spectrum_dbc [tone_samples {{3 0.4} {6 8e-4}}] 3]
    near [lindex $levels 6] -53.98 0.01
} -result 1

test plots-3.3 {harmonics fold about half the sample rate} -body {
    list [harmonic_bin 2 3 64] [harmonic_bin 11 3 64] [harmonic_bin 21 3 64]
} -result {6 31 1}

test plots-3.4 {an odd sample count fails} -body {
    spectrum_dbc [tone_samples {{3 0.4}} 63] 3
} -returnCodes error -result {a spectrum needs an even number of eight or more samples, not 63}

test plots-3.5 {a missing fundamental fails} -body {
    spectrum_dbc [lrepeat 64 0.0] 3
} -returnCodes error -result {the fundamental at bin 3 is zero}

# straight line
test plots-4.1 {slope and intercept in either order} -body {
    set xs {0 1 2 3 4}
    set ys [lmap x $xs {expr {2.0 - 0.25 * $x}}]
    list [line_fit $xs $ys] [line_fit [lreverse $xs] [lreverse $ys]]
} -result {{-0.25 2.0} {-0.25 2.0}}

test plots-4.2 {one x value fails} -body {
    line_fit {3 3} {1 2}
} -returnCodes error -result {every point has the same x}

# simulate, with a stand-in for ngspice
proc simulate_with {ngspice args} {
    global env scratch
    set bin [file join $scratch bin]
    set folder [file join $scratch run]
    file delete -force $bin $folder
    file mkdir $bin $folder
    write_file [file join $folder header.spice] ".temp 27\n.param vdd=1.2\n.param vddio=3.3\n"
    write_file [file join $folder cells.spice] "* cells\n"
    write_file [file join $folder init .spiceinit] "set num_threads=1\n"
    write_file [file join $bin ngspice] "#!/bin/sh\n$ngspice\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set names {PATH SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SPICE_USERINIT_DIR}
    set saved [lmap name $names {expr {[info exists env($name)] ? [list $env($name)] : {}}}]
    set env(PATH) "$bin:$env(PATH)"
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set env(SIGNOFF_DIR) $folder
    set env(SPICE_USERINIT_DIR) [file join $folder init]
    set result [run_plots simulate {*}$args]
    foreach name $names value $saved {
        if {[llength $value] == 0} {
            unset -nocomplain env($name)
        } else {
            set env($name) [lindex $value 0]
        }
    }
    return $result
}

test plots-5.1 {the step deck keeps its bench, adds wrdata and restates the corner} -body {
    lassign [simulate_with {printf '1 2 3\n' > step.dat; echo 'hold_error_mv = 0.5'} step] status output
    set deck [read [set channel [open [file join $scratch run plot.sp]]]][close $channel]
    list $status $output [regexp {\nwrdata step.dat outd ind\n\.endc\n} $deck] \
        [regexp {\* hamsa step: } $deck] [regexp {\.param vddio=3\.3\n\.end\n$} $deck] [regexp {\n\.end\n.} $deck]
} -result {0 {hold_error_mv = 0.5} 1 1 1 0}

test plots-5.2 {an ngspice error fails the run} -body {
    simulate_with {printf '1 2 3\n' > step.dat; echo 'Error: no such vector outd'} step
} -match glob -result {1 {plots: ngspice reported in *plot.log: Error: no such vector outd}}

test plots-5.3 {a data file the deck did not write fails the run} -body {
    simulate_with {echo 'hold_error_mv = 0.5'} step
} -result {1 {plots: the step deck wrote no step.dat}}

test plots-5.4 {a code range past 31 fails} -body {
    simulate_with {true} trim -codes 16-32
} -result {1 {plots: -codes takes a range within 0-31, not '16-32'}}

test plots-5.5 {a hold time that is no time fails} -body {
    simulate_with {true} trim -hold-at 97.9x9
} -result {1 {plots: -hold-at takes a time, not '97.9x9'}}

test plots-5.6 {no header fails} -body {
    unset -nocomplain env(SIGNOFF_HEADER)
    run_plots simulate step
} -result {1 {plots: SIGNOFF_HEADER is not set}}

test plots-5.7 {an unknown bench fails} -body {
    simulate_with {true} nokit
} -result {1 {plots: unknown bench 'nokit'}}

# render, on runs made up of curves with known figures
proc fake_runs {{trim_slope 0.5}} {
    global scratch
    set runs [file join $scratch runs]
    file delete -force $runs [file join $scratch doc]
    file mkdir [file join $scratch doc plots]
    foreach corner {tt ss_hot ss_cold} {
        set lines {}
        for {set point 0} {$point <= 3760} {incr point} {
            set time [expr {$point * 1e-10}]
            set input [expr {int($time / 50e-9) % 2 ? -0.4 : 0.4}]
            lappend lines "$time [expr {$input + 2e-4}] $input"
        }
        write_file [file join $runs step.$corner spec plot_step $corner step.dat] [join $lines \n]
        write_file [file join $runs step.$corner spec plot_step $corner figures.txt] "hold_error_mv = 0.2\nsettle_ns = 12.5\n"
    }
    foreach corner {tt ss_hot} {
        set folder [file join $runs loop.$corner spec plot_loop $corner]
        write_file [file join $folder loop16.dat] [join [single_pole] \n]
    }
    set folder [file join $runs noise.tt spec plot_noise tt_temp_85]
    write_file [file join $folder noise_spectrum.dat] "1e3 2e-8\n1e6 2e-8\n1e9 1e-9\n"
    write_file [file join $folder figures.txt] "hold_uv = 200\nnoise_uv = 230\n"
    set folder [file join $runs thd.tt spec plot_thd tt]
    set index 0
    write_file [file join $folder held.txt] [join [lmap value [tone_samples {{3 0.4} {6 4e-4}}] {
        list [expr {[incr index] * 50e-9}] $value
    }] \n]
    write_file [file join $folder figures.txt] "thd_dbc = -60\nh2_dbc = -60\nh3_dbc = -300\n"
    foreach name {low high} first {0 16} {
        set lines {}
        for {set code $first} {$code < $first + 16} {incr code} {
            lappend lines "$code [expr {($code - 16) * $trim_slope * 1e-3 + 1e-4}] 1e-4"
        }
        write_file [file join $runs trim_$name.tt spec plot_trim_$name tt trim.dat] [join $lines \n]
    }
    return $runs
}

proc render_runs {runs} {
    run_plots render $runs -doc [file join $::scratch doc] -date 2000-01-01 -commit abc1234 -changed 1
}

proc figures_text {} {
    set channel [open [file join $::scratch doc plots figures.txt]]
    set text [read $channel]
    close $channel
    return $text
}

test plots-6.1 {known figures reach figures.txt and every png is written} -body {
    lassign [render_runs [fake_runs]] status output
    set text [figures_text]
    list $status [regexp {crossover 1\.0 MHz, phase margin 90\.1 deg, gain at 1 kHz 57\.0 dB} $text] \
        [regexp {density at 1 MHz 20\.0 nV/rtHz} $text] [regexp {\+0\.500 mV a code step.*raises} $text] \
        [regexp {commit abc1234, with uncommitted changes} $text] \
        [llength [glob -nocomplain -directory [file join $scratch doc] *.png]]
} -result {0 1 1 1 1 5}

test plots-6.2 {a falling trim transfer is called so} -body {
    lassign [render_runs [fake_runs -0.5]] status output
    list $status [regexp {\-0\.500 mV a code step.*lowers} [figures_text]]
} -result {0 1}

test plots-6.3 {a missing run fails} -body {
    set runs [fake_runs]
    file delete -force [file join $runs loop.ss_hot]
    render_runs $runs
} -match glob -result {1 {plots: expected one run folder under *loop.ss_hot, found 0}}

test plots-6.4 {a garbled sample file fails} -body {
    set runs [fake_runs]
    write_file [file join $runs thd.tt spec plot_thd tt held.txt] "1e-9 0.1\n2e-9 x\n"
    render_runs $runs
} -match glob -result {1 {plots: *held.txt line 2 is not numeric: 2e-9 x}}

test plots-6.5 {a missing trim code fails} -body {
    set runs [fake_runs]
    set path [file join $runs trim_high.tt spec plot_trim_high tt trim.dat]
    write_file $path [join [lrange [split [read [set channel [open $path]]] \n] 1 end] \n][close $channel]
    render_runs $runs
} -match glob -result {1 {plots: the trim runs hold codes *, expected every code from 0 to 31 once}}

test plots-6.6 {a bad run stamp fails} -body {
    run_plots render [fake_runs] -doc [file join $scratch doc] -date today -commit abc1234 -changed 1
} -result {1 {plots: bad run stamp: -date 'today' -commit 'abc1234' -changed '1'}}

file delete -force $scratch
cleanupTests
