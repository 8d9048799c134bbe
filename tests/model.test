#!/usr/bin/env tclsh
# Tests of the model bench's access-time measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model parameters.tcl]
source [file join $root benches access.tcl]

proc slurp {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6 * max(1.0, abs($expected))}
}

# ngspice timing of one read on known edges
# CLK crosses 0.3 V at 1.01 us. Q moves from 0xA to 0x5: Q0 rises at 1.21 us, Q3 falls
# at 1.26 us, Q1 falls at 1.31 us and rises again at 1.81 us, Q2 rises at 1.41 us, so
# the read takes 400 ns. Timing the wrong edge of Q1 gives 800 ns, the first bit 200 ns.
set edges {
vclk clk 0 pwl(0 0 1u 0 1.02u 0.6)
vq0 q0 0 pwl(0 0 1.2u 0 1.22u 0.6)
vq1 q1 0 pwl(0 0.6 1.3u 0.6 1.32u 0 1.8u 0 1.82u 0.6)
vq2 q2 0 pwl(0 0 1.4u 0 1.42u 0.6)
vq3 q3 0 pwl(0 0.6 1.25u 0.6 1.27u 0)
}
proc edge_deck {sources} {
    set text "access measurement test\n.option num_threads=1\n$sources\n.control\ntran 1n 2u\n"
    append text "let half = 0.3\nlet start = 0.5u\n"
    append text [access_control 1 0x5 0xA start 1.7e-6]
    append text "echo \"deck done\"\n.endc\n.end\n"
}
set workdir [file join $root build tests model]
file mkdir $workdir

test control_known_answer {a read on known edges takes 400 ns and reads 0x5} -body {
    set figures [::model::read_results [::model::run_deck $workdir known [edge_deck $edges]] {access_1 word_1}]
    list [near [dict get $figures access_1] 400.0] [expr {int([dict get $figures word_1])}]
} -result {1 5}

# ngspice reports the failed measure as an error, and the sentinel would fail it too
test control_missing_edge {a Q bit that never moves fails the read} -body {
    set sources [string map {{vq2 q2 0 pwl(0 0 1.4u 0 1.42u 0.6)} {vq2 q2 0 dc 0}} $edges]
    ::model::read_results [::model::run_deck $workdir missing [edge_deck $sources]] {access_1 word_1}
} -returnCodes error -match regexp -result {measure +q2_1|access_1 found no event}

test control_unchanged_bit {a read that leaves a Q bit unchanged cannot be timed} -body {
    access_control 1 0x5 0x4 start 1.7e-6
} -returnCodes error -match glob -result {*does not change Q1*}

# ngspice results
test results_known {results are read by name} -body {
    set figures [::model::read_results [slurp $cases/macro_results_ok.txt] {access_1 word_1 access_2}]
    list [dict get $figures access_1] [dict get $figures word_1] [dict get $figures access_2]
} -result {379.2 5 336.04}

test results_missed {a measure left at its sentinel fails} -body {
    ::model::read_results [slurp $cases/macro_results_missed.txt] {access_1 access_2}
} -returnCodes error -match glob -result {*access_1 found no event*}

test results_garbled {a value that is not a number fails} -body {
    ::model::read_results [slurp $cases/macro_results_garbled.txt] {access_1 access_2}
} -returnCodes error -match glob -result {*access_1 is not a number*}

test results_missing {a figure that was not printed fails} -body {
    ::model::read_results [slurp $cases/macro_results_ok.txt] {access_1 access_3}
} -returnCodes error -match glob -result {*no value for access_3*}

# model testbench output
test model_lines_known {access lines of the model testbench} -body {
    set times [model_access_lines [slurp $cases/model_access_ok.txt]]
    list [dict size $times] [dict get $times 1] [dict get $times 4]
} -result {5 {0 5 379.630} {4 10 350.670}}

test model_lines_none {a read that moved no Q bit fails} -body {
    model_access_lines [slurp $cases/model_access_none.txt]
} -returnCodes error -match glob -result {*changed no Q bit*}

test model_lines_garbled {an access line that does not parse fails} -body {
    model_access_lines [slurp $cases/model_access_garbled.txt]
} -returnCodes error -match glob -result {*37.9e*}

test model_lines_empty {output with no access lines fails} -body {
    model_access_lines [slurp $cases/model_access_empty.txt]
} -returnCodes error -match glob -result {*no access lines*}

# slowest read at each code, in both orders
test by_code_first_slower {the slower read at a code is kept when it comes first} -body {
    access_by_code {1 {0 5 380.0} 2 {0 10 336.0} 3 {4 5 394.0} 4 {4 10 350.0}} {1 2 3 4}
} -result {0 380.0 4 394.0}

test by_code_second_slower {the slower read at a code is kept when it comes second} -body {
    access_by_code {1 {0 5 336.0} 2 {0 10 380.0} 3 {4 5 350.0} 4 {4 10 394.0}} {1 2 3 4}
} -result {0 380.0 4 394.0}

test by_code_missing {a compared read with no time fails} -body {
    access_by_code {1 {0 5 336.0}} {1 2}
} -returnCodes error -match glob -result {*no access time for read 2*}

# error against the transistors
# 120 ns against 100 ns is 20 %, and so is 80 ns; dividing by the model would give
# 16.7 % and 25 %, a signed error -20 %.
test error_known_answer {model slower and faster than the transistors} -body {
    lassign [access_error {0 120.0 4 80.0} {0 100.0 4 100.0}] worst errors
    list [near $worst 20.0] [near [dict get $errors 0] 20.0] [near [dict get $errors 4] 20.0]
} -result {1 1 1}

test error_worst_first {the worst code is picked when it is the first} -body {
    lassign [access_error {0 112.0 4 95.0} {0 100.0 4 100.0}] worst errors
    near $worst 12.0
} -result 1

test error_worst_second {the worst code is picked when it is the second} -body {
    lassign [access_error {0 95.0 4 112.0} {0 100.0 4 100.0}] worst errors
    near $worst 12.0
} -result 1

test error_codes_differ {codes that do not match fail} -body {
    access_error {0 100.0} {0 100.0 4 100.0}
} -returnCodes error -match glob -result {*are not the transistors'*}

test error_zero_reference {a transistor access time of zero fails} -body {
    access_error {0 100.0} {0 0}
} -returnCodes error -match glob -result {*is 0*}

test error_garbled_model {a model access time that is not a number fails} -body {
    access_error {0 abc} {0 100.0}
} -returnCodes error -match glob -result {*is abc*}

# block figures from recorded deck output
# run_deck is replaced by one that returns a case file, so the arithmetic is tested alone.
proc with_output {path body} {
    rename ::model::run_deck ::model::run_deck_saved
    proc ::model::run_deck {workdir name text} [list slurp $path]
    set status [catch {uplevel 1 $body} result]
    rename ::model::run_deck {}
    rename ::model::run_deck_saved ::model::run_deck
    return -code $status $result
}

test stage_known_answer {each code's stage delay is the mean of the two stages} -body {
    with_output $cases/model_stage_ok.txt {
        set parameters [::model::stage_parameters header netlist $workdir]
    }
    list [dict size $parameters] [dict get $parameters t_stage_ns_0] [dict get $parameters t_stage_ns_7]
} -result {8 11.0 18.0}

test stage_missed {a code whose edge was not found fails} -body {
    with_output $cases/model_stage_missed.txt { ::model::stage_parameters header netlist $workdir }
} -returnCodes error -match glob -result {*first_5 found no event*}

# From the case: decode 100 ns, word line 30, replica 30, line start 5, SAE 10 after L2,
# the last Q bit 55 ns after SAE. Bit line 0 falls 0.24 V in 10 ns with 1000 nA, which is
# 41.67 fF, and the bit lines reading 0 droop 10 mV in the 85 ns from WL to SAE, 4.902 nA.
# WP is 220 ns wide, set by the replicas (150 ns), the line start and the line, and the
# slowest written cell flips 110 ns after WP rises.
test path_known_answer {read and write parts from known crossing times} -body {
    with_output $cases/model_path_ok.txt {
        set p [::model::path_parameters header netlist $workdir]
    }
    set result {}
    foreach {name expected} {t_decode_ns 100 t_wordline_ns 30 t_replica_ns 30 t_start_ns 5
            t_enable_ns 10 t_sense_ns 55 i_cell_na 1100 c_bitline_ff 41.6667 i_leak_na 4.90196
            t_write_decode_ns 100 t_floor_ns 180 t_write_replica_ns 150 t_write_start_ns 10
            t_write_end_ns 20 t_write_ns 110 vdd_v 0.6} {
        if {abs([dict get $p $name] - $expected) > 1e-4 * $expected} { lappend result "$name [dict get $p $name]" }
    }
    set result
} -result {}

test path_missed {a read edge that was not found fails} -body {
    with_output $cases/model_path_missed.txt { ::model::path_parameters header netlist $workdir }
} -returnCodes error -match glob -result {*det_rise found no event*}

test path_swapped_bitline {a bit line that rises from 90 % to half the supply fails} -body {
    with_output $cases/model_path_swapped.txt { ::model::path_parameters header netlist $workdir }
} -returnCodes error -match glob -result {*no bit-line discharge*}

cleanupTests
