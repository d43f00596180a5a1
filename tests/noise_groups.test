package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] scripts noise_groups.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] noise-groups-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run_groups {args} {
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

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

set groups_text "alpha xdut.xota.xma*\nbeta xdut.xsub xdut.xota.xm1\n"

# a noise2 print as ngspice writes it: inoise lines, device lines in other units, and
# generators in V rms, two of them with the same name; onoise_total is their rms sum
proc summary {name generators {extra {}}} {
    set power 0.0
    foreach {vector value} $generators {
        set power [expr {$power + $value * $value}]
    }
    set lines [list "inoise_total = 5.3799987376e+05" \
        "inoise_total_n.xdut.xota.xma1.nsg13_lv_pmos_idid = 9.9000000000e+01" \
        [format "onoise_total = %.10e" [expr {sqrt($power)}]]]
    set devices {}
    foreach {vector value} $generators {
        regexp {^(.*)_[^_]*$} $vector -> device
        if {$device ni $devices} {
            lappend devices $device
            lappend lines "$device = 3.8536960486e+02"
        }
        lappend lines [format "%s = %.10e" $vector $value]
    }
    return [makeFile [join [list {*}$lines {*}$extra] \n] $name]
}

proc base_generators {alpha_first alpha_second beta} {
    list \
        onoise_total_n.xdut.xota.xma1.nsg13_lv_pmos_flicker 0.0 \
        onoise_total_n.xdut.xota.xma1.nsg13_lv_pmos_flicker $alpha_first \
        onoise_total_n.xdut.xota.xma1.nsg13_lv_pmos_idid $alpha_second \
        "onoise_total_n.xdut.xsub.xr.nr1_body thermal" $beta
}

# known answers
test groups-1.1 {two groups, 5 uV and 12 uV} -body {
    set file [summary known.txt [base_generators 3e-6 4e-6 12e-6]]
    lassign [run_groups -groups [makeFile $groups_text groups.txt] -summary $file] status output
    list $status \
        [near [figure $output alpha_uv] 5.0 1e-3] \
        [near [figure $output beta_uv] 12.0 1e-3] \
        [near [figure $output share_alpha_pct] [expr {100.0 * 25 / 169}] 1e-3] \
        [near [figure $output share_beta_pct] [expr {100.0 * 144 / 169}] 1e-3] \
        [near [figure $output other_uv] 0.0 1e-9] \
        [near [figure $output share_other_pct] 0.0 1e-9]
} -result {0 1 1 1 1 1 1}

test groups-1.2 {the same powers the other way round} -body {
    set file [summary swapped.txt [base_generators 12e-6 0.0 5e-6]]
    lassign [run_groups -groups [makeFile $groups_text groups.txt] -summary $file] status output
    list $status \
        [near [figure $output alpha_uv] 12.0 1e-3] \
        [near [figure $output beta_uv] 5.0 1e-3] \
        [near [figure $output share_alpha_pct] [expr {100.0 * 144 / 169}] 1e-3]
} -result {0 1 1 1}

test groups-1.3 {unmatched devices and a name that only starts like a pattern go to other} -body {
    set generators [list {*}[base_generators 3e-6 4e-6 12e-6] \
        onoise_total_rbias_thermal 2e-6 \
        onoise_total_n.xdut.xota.xm11.nsg13_lv_nmos_idid 1e-6 \
        onoise_total_n.xdut.xota.xm1.nsg13_lv_nmos_idid 2e-6 \
        onoise_total_r.xdut.xota.xcc.r1_thermal 4e-6]
    set file [summary other.txt $generators]
    lassign [run_groups -groups [makeFile $groups_text groups.txt] -summary $file] status output
    list $status \
        [near [figure $output beta_uv] [expr {sqrt(148.0)}] 1e-3] \
        [near [figure $output other_uv] [expr {sqrt(21.0)}] 1e-3] \
        [near [figure $output share_other_pct] [expr {100.0 * 21 / 194}] 1e-3]
} -result {0 1 1 1}

test groups-1.4 {files from SIGNOFF_DIR} -setup {
    set folder [makeDirectory signoff]
    file copy -force [makeFile $groups_text groups.txt] [file join $folder noise_groups.txt]
    file copy -force [summary known.txt [base_generators 3e-6 4e-6 12e-6]] [file join $folder noise_summary.txt]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
} -body {
    lassign [run_groups] status output
    list $status [near [figure $output alpha_uv] 5.0 1e-3]
} -cleanup {
    unset env(SIGNOFF_DIR)
    array set env $saved
} -result {0 1}

# inputs that must fail
proc fails {groups_file summary_file reason} {
    lassign [run_groups -groups $groups_file -summary $summary_file] status output
    list [expr {$status > 0}] [string match *_uv* $output] [string match $reason $output]
}

proc good_summary {} {
    summary good.txt [base_generators 3e-6 4e-6 12e-6]
}

proc edited_summary {name pattern replacement} {
    set text [viewFile [good_summary]]
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    makeFile $text $name
}

test groups-2.1 {missing summary} -body {
    fails [makeFile $groups_text groups.txt] [file join $scratch nothing.txt] {*no summary file*}
} -result {1 0 1}

test groups-2.2 {missing groups} -body {
    fails [file join $scratch nothing.txt] [good_summary] {*no groups file*}
} -result {1 0 1}

test groups-2.3 {empty summary} -body {
    fails [makeFile $groups_text groups.txt] [makeFile "" empty.txt] {*no onoise_total*}
} -result {1 0 1}

test groups-2.4 {summary not asked for: totals only} -body {
    set text "inoise_total = 5.3799987376e+05\nonoise_total = 3.4319979315e-04\n"
    fails [makeFile $groups_text groups.txt] [makeFile $text totals.txt] {*no generator line*}
} -result {1 0 1}

test groups-2.5 {garbled line} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary garbled.txt {^(onoise_total_.*_idid) = } {\1 : }] {*not 'name = value'*}
} -result {1 0 1}

test groups-2.6 {nan generator} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary nan.txt {^(onoise_total_.*_idid) = .*$} {\1 = nan}] {*not an rms figure: nan*}
} -result {1 0 1}

test groups-2.7 {negative generator} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary negative.txt {^(onoise_total_.*_idid) = } {\1 = -}] {*not an rms figure*}
} -result {1 0 1}

test groups-2.8 {onoise_total missing} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary nototal.txt {^onoise_total = .*\n} {}] {*no onoise_total*}
} -result {1 0 1}

test groups-2.9 {onoise_total twice the generators} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary doubled.txt {^onoise_total = .*$} {onoise_total = 2.6e-05}] {*add up to*}
} -result {1 0 1}

test groups-2.10 {generator with no device line} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary orphan.txt {^onoise_total_n.xdut.xsub.xr.nr1 = .*\n} {}] {*belongs to no device line*}
} -result {1 0 1}

test groups-2.11 {unexpected vector} -body {
    fails [makeFile $groups_text groups.txt] [edited_summary stray.txt {^(onoise_total = .*)$} "\\1\nhold = 1.3e-05"] {*unexpected vector hold*}
} -result {1 0 1}

test groups-2.12 {instance in two groups} -body {
    fails [makeFile "$groups_text\ngamma xdut.xsub.xr\n" groups.txt] [good_summary] {*in groups beta and gamma*}
} -result {1 0 1}

test groups-2.13 {listed group matches nothing, as with renumbered devices} -body {
    fails [makeFile "${groups_text}gamma xdut.xota.xmz*\n" groups.txt] [good_summary] {*gamma matches no noise generator*}
} -result {1 0 1}

test groups-2.14 {listed group with silent devices} -body {
    set file [summary silent.txt [base_generators 0.0 0.0 12e-6]]
    fails [makeFile $groups_text groups.txt] $file {*alpha has no noise power*}
} -result {1 0 1}

test groups-2.15 {other listed as a group} -body {
    fails [makeFile "${groups_text}other xdut.xbias\n" groups.txt] [good_summary] {*other is what no group matches*}
} -result {1 0 1}

test groups-2.16 {group listed twice} -body {
    fails [makeFile "${groups_text}beta xdut.xbias\n" groups.txt] [good_summary] {*beta is listed twice*}
} -result {1 0 1}

test groups-2.17 {group with no pattern} -body {
    fails [makeFile "${groups_text}gamma\n" groups.txt] [good_summary] {*gamma has no pattern*}
} -result {1 0 1}

test groups-2.18 {no files and no SIGNOFF_DIR} -setup {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
} -body {
    lassign [run_groups] status output
    list [expr {$status > 0}] [string match *_uv* $output] [string match {*SIGNOFF_DIR is not set*} $output]
} -cleanup {
    array set env $saved
} -result {1 0 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
