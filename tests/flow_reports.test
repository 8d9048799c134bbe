#!/usr/bin/env tclsh
# Tests of the slack and routing figures read from the flow

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root flow reports.tcl]

proc case_text {name} {
    set in [open [file join $::cases $name]]
    set text [read $in]
    close $in
    return $text
}

test known_slack {setup and hold slack of one corner, not swapped} -body {
    set text [case_text flow_sta_slow.txt]
    list [worst_slack $text max] [worst_slack $text min]
} -result {278.7506 4.7244}

test negative_slack {a negative slack keeps its sign} -body {
    set text [case_text flow_sta_negative.txt]
    list [worst_slack $text max] [worst_slack $text min]
} -result {-0.3012 -0.0450}

test infinite_slack {an unconstrained design's infinite slack fails} -body {
    worst_slack [case_text flow_sta_infinite.txt] max
} -returnCodes error -match glob -result {*not a finite number*}

test missing_slack {a report cut before the hold line fails} -body {
    worst_slack [case_text flow_sta_cut.txt] min
} -returnCodes error -match glob -result {expected one 'worst slack min' line, found 0}

test clean_route {the final count is read, not an iteration's} -body {
    route_violations [case_text flow_route_clean.json] [case_text flow_route_clean.rpt]
} -result 0

test dirty_route {two violations, in the metrics and in the report} -body {
    route_violations [case_text flow_route_dirty.json] [case_text flow_route_dirty.rpt]
} -result 2

test route_disagree {a DRC report that lists fewer violations than the metrics fails} -body {
    route_violations [case_text flow_route_dirty.json] [case_text flow_route_clean.rpt]
} -returnCodes error -match glob -result {*give 2 violations and the DRC report lists 0}

test route_no_count {metrics without the final count fail} -body {
    route_violations [case_text flow_route_nokey.json] [case_text flow_route_clean.rpt]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors}

test setup_clean {an empty check_setup output passes} -body {
    setup_clean "\n"
} -result 1

test setup_unconstrained {unconstrained endpoints fail} -body {
    setup_clean [case_text flow_check_setup.txt]
} -returnCodes error -result {check_setup: Warning: There are 4 unconstrained endpoints.}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
