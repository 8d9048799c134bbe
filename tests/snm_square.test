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

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
