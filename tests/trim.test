#!/usr/bin/env tclsh
# Tests of the trim procedure and the die-draw readers

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root trim trim.tcl]
source [file join $root trim dies.tcl]

proc model_plusargs {parameters} {
    set words {}
    dict for {name value} $parameters { lappend words +$name=$value }
    return $words
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# Verdict table of made-up dies, die number to verdicts at codes 0 to 7
proc read_table {path} {
    set table [dict create]
    foreach line [split [read_file $path] \n] {
        if {$line eq "" || [string match #* $line]} { continue }
        set verdicts [lmap word [lrange $line 1 end] { string map {p pass f fail x unknown} $word }]
        dict set table [lindex $line 0] $verdicts
    }
    return $table
}

# The BIST is replaced by a lookup in the table, keyed by the die's +die plusarg, and
# every code it is asked for is logged.
proc use_table {path} {
    set ::table [read_table $path]
    set ::asked {}
    proc ::trim::bist {image plusargs code} {
        regexp {\+die=(\d+)} $plusargs -> die
        lappend ::asked $die $code
        return [lindex [dict get $::table $die] $code]
    }
}

proc trim_table {path} {
    use_table $path
    set choices {}
    foreach die [dict keys $::table] {
        lappend choices [trim::trim_die image [list +die=$die]]
    }
    return $choices
}

proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

# code choice
test choose_first {a pass at code 0 chooses code 1} -body {
    trim::choose {pass}
} -result {first 0 code 1 class trimmed}

test choose_guard {a first pass at code 3 chooses code 4} -body {
    trim::choose {fail fail fail pass}
} -result {first 3 code 4 class trimmed}

test choose_six {a first pass at code 6 still has its guard step} -body {
    trim::choose {fail fail fail fail fail fail pass}
} -result {first 6 code 7 class trimmed}

test choose_seven {a first pass at code 7 has no guard step and is counted apart} -body {
    trim::choose {fail fail fail fail fail fail fail pass}
} -result {first 7 code 7 class first_pass_7}

test choose_none {no pass at any code is a failed die} -body {
    trim::choose {fail fail fail fail fail fail fail fail}
} -result {first -1 code -1 class failed}

test choose_unknown {a verdict that is neither pass nor fail is an error} -body {
    trim::choose {fail maybe}
} -returnCodes error -match glob -result {*unknown verdict*}

test choose_short {fewer than eight fails without a pass is an error} -body {
    trim::choose {fail fail fail}
} -returnCodes error -match glob -result {*no pass in 3*}

test choose_past {verdicts after the first pass are an error} -body {
    trim::choose {fail pass fail}
} -returnCodes error -match glob -result {*past the first pass*}

# procedure over the table
test table_codes {chosen codes of the table's dies} -body {
    lmap choice [trim_table [file join $cases trim_table.txt]] { dict get $choice code }
} -result {1 2 4 7 7 -1 3 2 -1 4}

test table_steps {the code steps up from 0 and stops at the first pass} -body {
    trim_table [file join $cases trim_table.txt]
    set steps [dict create]
    foreach {die code} $::asked { dict lappend steps $die $code }
    list [dict get $steps 0] [dict get $steps 2] [dict get $steps 5] [dict get $steps 6]
} -result {0 {0 1 2 3} {0 1 2 3 4 5 6 7} {0 1 2}}

test table_tally {histogram, first passes at code 7 and failed dies of the table} -body {
    set counts [trim::tally [trim_table [file join $cases trim_table.txt]]]
    set histogram {}
    for {set code 0} {$code < 8} {incr code} { lappend histogram [dict get $counts dies_code_$code] }
    list [dict get $counts dies] $histogram [dict get $counts dies_first_pass_7] \
        [dict get $counts dies_failed] [near [dict get $counts share_trimmed_pct] 70.0]
} -result {10 {0 1 2 1 2 0 0 1} 1 2 1}

test table_garbled {an unknown verdict in the table stops the procedure} -body {
    trim_table [file join $cases trim_table_garbled.txt]
} -returnCodes error -match glob -result {*unknown verdict*}

test tally_empty {no dies is an error} -body {
    trim::tally {}
} -returnCodes error -match glob -result {*no dies*}

test run_die_parameters {each die's own figures replace the corner's} -body {
    use_table [file join $cases trim_table.txt]
    proc ::trim::trim_die {image plusargs} { return [list class trimmed code 1 first 0 plusargs $plusargs] }
    set choices [trim::run image {t_replica_ns 60 i_cell_na 600 t_stage_ns_0 40} {55.5 70.25} {310 420}]
    lmap choice $choices { lsort [dict get $choice plusargs] }
} -cleanup {
    source [file join $root trim trim.tcl]
} -result {{+i_cell_na=310 +t_replica_ns=55.5 +t_stage_ns_0=40} {+i_cell_na=420 +t_replica_ns=70.25 +t_stage_ns_0=40}}

test run_lengths {unequal lists of die figures are an error} -body {
    trim::run image {t_replica_ns 60 i_cell_na 600} {55 56} {300}
} -returnCodes error -match glob -result {*2 replica delays for 1*}

# harness on the BIST and the model, compiled once
set image [trim::compile [makeDirectory trim_harness]]

test harness_default {the model at its own parameters passes at code 0} -body {
    trim::bist $image {} 0
} -result pass

test harness_no_current {a die with no read current fails at codes 0 and 7} -body {
    list [trim::bist $image {+i_cell_na=0} 0] [trim::bist $image {+i_cell_na=0} 7]
} -result {fail fail}

test harness_failed_die {a die with no read current is counted as failed} -body {
    dict get [trim::trim_die $image {+i_cell_na=0}] class
} -result failed

test harness_no_code {the harness without a code gives no verdict} -body {
    set status [catch {exec vvp -n $image +period_ns=4000 2>@1} output]
    list $status [regexp {bist_result} $output]
} -result {1 0}

# BIST output
test verdict_pass {a passing run} -body {
    trim::bist_verdict [read_file [file join $cases bist_pass.txt]]
} -result pass

test verdict_fail {a failing run with its address} -body {
    trim::bist_verdict [read_file [file join $cases bist_fail.txt]]
} -result fail

test verdict_garbled {a garbled verdict is an error} -body {
    trim::bist_verdict [read_file [file join $cases bist_garbled.txt]]
} -returnCodes error -match glob -result {*no single verdict*}

test verdict_twice {two verdicts in one run are an error} -body {
    trim::bist_verdict [read_file [file join $cases bist_twice.txt]]
} -returnCodes error -match glob -result {*no single verdict*}

test verdict_status {a run that exited non-zero is an error whatever it printed} -body {
    trim::bist_verdict [read_file [file join $cases bist_pass.txt]] 1
} -returnCodes error -match glob -result {*no single verdict*}

# spread and scaling
test sigma_known {sample standard deviation} -body {
    near [trim::sigma {1 2 3 4}] 1.2909944
} -result 1

test sigma_single {one value has no spread} -body {
    trim::sigma {5}
} -returnCodes error -match glob -result {*two values*}

test scale_known {draws scaled by their nominal onto the model's figure} -body {
    lmap value [dies::scale {50 60 45} 50 100] { format %.4f $value }
} -result {100.0000 120.0000 90.0000}

# die-deck readers
test results_known {figures of a deck} -body {
    dies::read_results [read_file [file join $cases deck_results.txt]] {wl_rise detect_0 cell_na_0} test
} -result {wl_rise 9.26727E-08 detect_0 1.47734E-07 cell_na_0 310.791}

test results_no_event {a measure left at -1 is an error} -body {
    dies::read_results [read_file [file join $cases deck_results.txt]] {detect_1} test
} -returnCodes error -match glob -result {*found no event*}

test results_garbled {a figure that is not a number is an error} -body {
    dies::read_results [read_file [file join $cases deck_results.txt]] {cell_na_1} test
} -returnCodes error -match glob -result {*not a number*}

test results_missing {a figure that was never printed is an error} -body {
    dies::read_results [read_file [file join $cases deck_results.txt]] {cell_na_2} test
} -returnCodes error -match glob -result {*no value for cell_na_2*}

# Linear interpolation of a PWL list at TIME
proc interpolate {points time} {
    set previous_time [lindex $points 0]
    set previous_value [lindex $points 1]
    foreach {t v} [lrange $points 2 end] {
        if {$t >= $time} {
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    error "time $time past the waveform"
}

test wave_ramp {a 10 ns ramp to 0.5 V keeps its shape and loses the flat points} -body {
    set points [dies::read_wave [file join $cases wave_ramp.txt]]
    set count [expr {[llength $points] / 2}]
    list [expr {$count > 100 && $count < 120}] [near [interpolate $points 2.5e-9] 0.125 0.01] \
        [near [interpolate $points 7.5e-9] 0.375 0.01] [near [interpolate $points 60e-9] 0.5 0.01] \
        [lindex $points end-1] [lindex $points end]
} -result {1 1 1 1 1.00000000e-07 5.00000000e-01}

test wave_garbled {a garbled line in a waveform is an error} -body {
    dies::read_wave [file join $cases wave_garbled.txt]
} -returnCodes error -match glob -result {*unreadable line*}

test wave_missing {a missing waveform file is an error} -body {
    dies::read_wave [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*no such file*}

# read path and the weakest cell of each die
test read_path_devices {the read path keeps MAR, MRB and MAW with Q at VDD and WWL at VSS} -body {
    set lines [split [string trim [dies::read_path [file join $cases bitcell_netlist.spice]]] \n]
    lmap line $lines { lrange $line 0 4 }
} -result {{.subckt read_path BL WL VVSS} {XMAR BL WL X VSS} {XMRB X VDD VVSS VSS} {XMAW X VSS VDD VSS} {.ends read_path}}

test read_path_continued {a continued device line stays whole} -body {
    regexp -line {^XMAR .* w=1.26 nf=1 sa=0 sb=0 sd=0 mult=1 m=1$} [dies::read_path [file join $cases bitcell_netlist.spice]]
} -result 1

test read_path_missing {a bitcell without MRB is an error} -body {
    dies::read_path [file join $cases bitcell_no_mrb.spice]
} -returnCodes error -match glob -result {*no XMRB*}

test weakest_known {each die keeps the smallest current of its group} -body {
    dies::weakest {310 250 280 300 120 400 390 395} 4
} -result {250 120}

test weakest_order {the weakest is found first or last in its group} -body {
    list [dies::weakest {100 200 300 400} 4] [dies::weakest {400 300 200 100} 4]
} -result {100 100}

test weakest_ragged {currents that do not group by the count are an error} -body {
    dies::weakest {1 2 3 4 5} 4
} -returnCodes error -match glob -result {*do not group*}

# mismatch header
test header_switch {the copy turns mismatch on and keeps the seed} -setup {
    set workdir [makeDirectory header_test]
} -body {
    set text [read_file [dies::mismatch_header [file join $cases header_nominal.spice] $workdir]]
    list [regexp -line {^\.param MC_MM_SWITCH=1$} $text] [regexp -line {^\.param MC_MM_SWITCH=0} $text] \
        [regexp -line {^\.option seed=1 } $text]
} -cleanup {
    removeDirectory header_test
} -result {1 0 1}

test header_no_switch {a header without the mismatch switch is an error} -setup {
    set workdir [makeDirectory header_test]
} -body {
    dies::mismatch_header [file join $cases header_noswitch.spice] $workdir
} -cleanup {
    removeDirectory header_test
} -returnCodes error -match glob -result {*no MC_MM_SWITCH=0*}

test header_no_seed {a header without a fixed seed is an error} -setup {
    set workdir [makeDirectory header_test]
} -body {
    dies::mismatch_header [file join $cases header_noseed.spice] $workdir
} -cleanup {
    removeDirectory header_test
} -returnCodes error -match glob -result {*no fixed seed*}

removeDirectory trim_harness
cleanupTests
