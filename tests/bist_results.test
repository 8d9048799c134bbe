#!/usr/bin/env tclsh
# Tests of the counts read from the BIST benches

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tb results.tcl]

proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

test known_bench {failures and cases of a bench with two wrong cases} -body {
    set text [case_text bist_bench_known.txt]
    list [bench_count $text cases] [bench_count $text failures]
} -result {3 2}

test known_reset {unknown outputs are read, not the sample count beside them} -body {
    set text [case_text bist_reset_known.txt]
    list [bench_count $text unknown_outputs] [bench_count $text samples]
} -result {12 44}

test garbled_count {a count that is not a number fails} -body {
    bench_count [case_text bist_bench_garbled.txt] failures
} -returnCodes error -match glob -result {*not a count*}

test missing_count {a bench cut off before its count fails} -body {
    bench_count [case_text bist_bench_cut.txt] failures
} -returnCodes error -match glob -result {no 'failures' line}

test repeated_count {two counts of one name fail} -body {
    bench_count [case_text bist_bench_twice.txt] failures
} -returnCodes error -match glob -result {more than one*}

test empty_output {no output at all fails} -body {
    bench_count "" unknown_outputs
} -returnCodes error -match glob -result {no 'unknown_outputs' line}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
