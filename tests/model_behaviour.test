#!/usr/bin/env tclsh
# Tests of the real-number model's interface, in Icarus

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set workdir [file join $root build tests model]
file mkdir $workdir
set program [file join $workdir model_behaviour_tb.vvp]

proc checks {arguments} {
    global program
    set output [exec vvp -n $program {*}$arguments 2>@1]
    set results {}
    foreach {-> name verdict} [regexp -all -inline -line {^check (\S+) (pass|fail)$} $output] {
        lappend results $name $verdict
    }
    return $results
}

test compiles {the model and its checks compile with iverilog -g2012} -body {
    exec iverilog -g2012 -o $program [file join $root model sram64x4.sv] \
        [file join $root tests cases model_behaviour_tb.sv] 2>@1
} -result {}

test normal_operation {write, interleave, read, imposed fault and cut-off} -body {
    checks {+mode=normal}
} -result {written_event pass interleave pass read_back pass imposed_fault pass cut_off_read pass read_after_cut pass}

test slow_cell {a pulse shorter than the cell's write time leaves the old bits} -body {
    checks {+mode=slow_cell +t_write_ns=5000}
} -result {short_pulse_write pass short_pulse_read pass}

test slow_cell_default {with the default write time the same write completes} -body {
    checks {+mode=slow_cell}
} -result {short_pulse_write fail short_pulse_read fail}

test weak_cell {a cell current too small to pass the sense trip reads a 1 as 0} -body {
    checks {+mode=weak_cell +i_cell_na=0.01}
} -result {weak_cell_read pass}

test weak_cell_default {with the default cell current the same read is right} -body {
    checks {+mode=weak_cell}
} -result {weak_cell_read fail}

cleanupTests
