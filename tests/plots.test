# Datasheet plot readers: figures, run conditions and the model's pulse widths

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 plots_test
source [file join $root doc plots.tcl]
set cases [file join $root tests cases]

proc case_run {} {
    global cases
    dict merge [run_conditions [file join $cases plots_run]] \
        [dict create figures [log_figures [file join $cases plots_run command.log]]]
}

test conditions_from_header {corner, supply and temperature from the run's header} -body {
    set run [case_run]
    list [dict get $run corner] [dict get $run vdd] [dict get $run temp]
} -result {ss 0.55 0}

# code 0: the floor (150) outlasts the replica path (100 + 4 + 20); code 7: the replica path (184) wins
test pulse_floor_then_replica {read and write pulses at both ends of the trim} -body {
    set run [case_run]
    list [pulse_widths $run 0] [pulse_widths $run 7]
} -result {{62 170} {122 204}}

test garbled_figure_fails {a figure that is not a number is an error} -body {
    log_figures [file join $cases plots_garbled.log]
} -returnCodes error -match glob -result {*energy_pair_pj is not a number*}

test missing_log_fails {a missing log is an error} -body {
    log_figures [file join $cases no_such.log]
} -returnCodes error -match glob -result {no run log*}

test missing_figure_fails {a run that printed no such figure is an error} -body {
    figure [case_run] energy_pair_pj
} -returnCodes error -match glob -result {*printed no energy_pair_pj}

test missing_stage_fails {a pulse at a code whose stage delay was not printed is an error} -body {
    pulse_widths [case_run] 3
} -returnCodes error -match glob -result {*printed no t_stage_ns_3}

test pick_keeps_matching {runs picked by corner and supply} -body {
    set runs [list [dict create corner tt vdd 0.6 temp 25] [dict create corner tt vdd 0.55 temp 25] [dict create corner ss vdd 0.55 temp 0]]
    llength [pick $runs corner tt vdd 0.55]
} -result 1

test sorted_both_orders {sorting by supply does not depend on the input order} -body {
    set a [dict create corner tt vdd 0.65 temp 25]
    set b [dict create corner tt vdd 0.55 temp 25]
    list [lmap pair [sorted_by [list $a $b] vdd] {lindex $pair 1}] [lmap pair [sorted_by [list $b $a] vdd] {lindex $pair 1}]
} -result {{0.55 0.65} {0.55 0.65}}

cleanupTests
