#!/usr/bin/env tclsh
# Tests of the largest-square SNM measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root benches snm_square.tcl]
source $script

proc near {value expected} {
    expr {abs($value - $expected) < 0.002}
}

# Ideal inverters: A switches at x = 0.3, B at y = 0.6 (VDD = 1), so the
# upper-left lobe holds a 0.3 square and the lower-right one a 0.6 square.
test known_answer {step VTCs give the analytic SNM} -body {
    near [snm::from_files $cases/snm_step30_a.txt $cases/snm_step60_b.txt] 0.3
} -result 1

test known_lobes {both lobes of the step VTCs} -body {
    lassign [snm::square [snm::read_curve $cases/snm_step30_a.txt] \
        [snm::read_curve $cases/snm_step60_b.txt]] upper lower
    list [near $upper 0.3] [near $lower 0.6]
} -result {1 1}

# Smaller lobe on the other side: A at 0.8, B at 0.45 give 0.55 and 0.2
test smaller_lobe_lower {the smaller lobe is picked when it is the lower one} -body {
    near [snm::from_files $cases/snm_step80_a.txt $cases/snm_step45_b.txt] 0.2
} -result 1

test smaller_lobe_upper {the smaller lobe is picked when it is the upper one} -body {
    lassign [snm::square [snm::read_curve $cases/snm_step80_a.txt] \
        [snm::read_curve $cases/snm_step45_b.txt]] upper lower
    list [near $upper 0.55] [near $lower 0.2]
} -result {1 1}

# Curve B read with its columns swapped is a second y = f(x), with no butterfly
test swapped_axes {swapped columns do not pass for the known answer} -body {
    set swapped {}
    foreach point [snm::read_curve $cases/snm_step60_b.txt] {
        lappend swapped [lreverse $point]
    }
    lassign [snm::square [snm::read_curve $cases/snm_step30_a.txt] $swapped] upper lower
    near [expr {min($upper, $lower)}] 0.3
} -result 0

test missing_file {a missing curve file fails} -body {
    snm::from_files $cases/snm_none_a.txt $cases/snm_step60_b.txt
} -returnCodes error -match glob -result {snm: missing curve file*}

test garbled_file {a garbled curve file fails} -body {
    snm::from_files $cases/snm_garbled.txt $cases/snm_step60_b.txt
} -returnCodes error -match glob -result {snm: garbled line 3*}

test empty_file {an empty curve file fails} -body {
    snm::from_files $cases/snm_empty.txt $cases/snm_step60_b.txt
} -returnCodes error -match glob -result {*too few*}

test script_exit {the script exits non-zero when its files are missing} -body {
    set folder [makeDirectory snm_no_curves]
    set code [catch {exec [info nameofexecutable] $script $folder} message]
    removeDirectory snm_no_curves
    list $code [string match {*missing curve file*} $message]
} -result {1 1}

# Worst of the half-select cases, each the least in turn and in both list orders
test least_row {row half-select is picked when it is least} -body {
    list [snm::least {row 120 col_low 150 col_high 180}] \
        [snm::least {col_high 180 col_low 150 row 120}]
} -result {{row 120} {row 120}}

test least_col_low {column half-select with the bit line at 0 is picked when it is least} -body {
    list [snm::least {row 180 col_low 120 col_high 150}] \
        [snm::least {col_high 150 col_low 120 row 180}]
} -result {{col_low 120} {col_low 120}}

test least_col_high {column half-select with the bit line at VDD is picked when it is least} -body {
    list [snm::least {row 150 col_low 180 col_high 120}] \
        [snm::least {col_high 120 col_low 180 row 150}]
} -result {{col_high 120} {col_high 120}}

test least_empty {no figures to compare fails} -body {
    snm::least {}
} -returnCodes error -match glob -result {snm: no half-select figures*}

# A run folder laid out as the bench writes it, each case from a pair of step VTCs:
# 40/60 gives 0.4 V, 30/60 gives 0.3 V and 80/45 gives 0.2 V.
proc run_folder {name pairs} {
    set folder [makeDirectory $name]
    foreach {case a b} $pairs {
        if {$a ne ""} {
            file copy -force [file join $::cases snm_${a}_a.txt] [file join $folder snm_${case}_a.txt]
        }
        if {$b ne ""} {
            file copy -force [file join $::cases snm_${b}_b.txt] [file join $folder snm_${case}_b.txt]
        }
    }
    set code [catch {exec [info nameofexecutable] $::script $folder} output]
    removeDirectory $name
    list $code $output
}

proc half_and_worst {run} {
    lassign $run code output
    regexp {snm_half_mv = (\S+)} $output -> half
    regexp {worst case is (\S+)} $output -> worst
    list $code $half $worst
}

test folder_col_high_least {figures of a whole run folder, bit line at VDD least} -body {
    run_folder snm_run_high {hold step30 step60 row step40 step60
                             col_low step30 step60 col_high step80 step45}
} -result {0 {snm_half_mv = 200.0
snm_hold_mv = 300.0
snm_row_mv = 400.0
snm_col_low_mv = 300.0
snm_col_high_mv = 200.0
snm: half-select worst case is col_high}}

test folder_col_low_least {figures of a whole run folder, bit line at 0 least} -body {
    half_and_worst [run_folder snm_run_low {hold step30 step60 row step30 step60
                                            col_low step80 step45 col_high step40 step60}]
} -result {0 200.0 col_low}

test folder_row_least {figures of a whole run folder, row half-select least} -body {
    half_and_worst [run_folder snm_run_row {hold step40 step60 row step80 step45
                                            col_low step40 step60 col_high step30 step60}]
} -result {0 200.0 row}

test folder_missing {a run folder without one column half-select curve fails and prints no figure} -body {
    lassign [run_folder snm_run_missing {hold step30 step60 row step40 step60
                                         col_low step30 "" col_high step80 step45}] code output
    list $code [string match {*missing curve file*snm_col_low_b.txt*} $output] \
        [string match {*snm_*_mv =*} $output]
} -result {1 1 0}

test folder_garbled {a run folder with a garbled curve fails and prints no figure} -body {
    set folder [makeDirectory snm_run_garbled]
    foreach case {hold row col_low col_high} {
        file copy [file join $cases snm_step30_a.txt] [file join $folder snm_${case}_a.txt]
        file copy [file join $cases snm_step60_b.txt] [file join $folder snm_${case}_b.txt]
    }
    file copy -force [file join $cases snm_garbled.txt] [file join $folder snm_col_high_a.txt]
    set code [catch {exec [info nameofexecutable] $script $folder} output]
    removeDirectory snm_run_garbled
    list $code [string match {*garbled line 3*snm_col_high_a.txt*} $output] \
        [string match {*snm_*_mv =*} $output]
} -result {1 1 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
