#!/usr/bin/env tclsh
# BIST bench and reset test in Icarus, against the macro model

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tb results.tcl]

proc fail {message} {
    puts stderr "bist: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build bist]
}
set model [file join $root model sram64x4.sv]
if {[llength $argv] > 0} { set model [file normalize [lindex $argv 0]] }
foreach file [list $model [file join $root rtl bist.sv]] {
    if {![file exists $file]} { fail "missing $file" }
}
file mkdir $work

# Both benches, compiled and run on their own
foreach bench {bist_tb bist_reset_tb} {
    set image [file join $work $bench.vvp]
    set log [file join $work $bench.log]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -o $image -s $bench \
                    [file join $root rtl bist.sv] $model [file join $root tb $bench.sv] \
                    >[file join $work $bench.compile.log] 2>@1}]} {
        fail "$bench does not compile, see [file join $work $bench.compile.log]"
    }
    if {[catch {exec vvp -n $image >$log 2>@1}]} {
        fail "$bench failed to run, see $log"
    }
    set in [open $log]
    set output($bench) [read $in]
    close $in
}

if {[catch {
    set cases [bench_count $output(bist_tb) cases]
    set failures [bench_count $output(bist_tb) failures]
    set samples [bench_count $output(bist_reset_tb) samples]
    set unknown [bench_count $output(bist_reset_tb) unknown_outputs]
    set wrong [bench_count $output(bist_reset_tb) wrong_reset_values]
} message]} {
    fail $message
}
if {$cases == 0} { fail "the bench ran no case" }
if {$samples == 0} { fail "the reset test took no sample" }

foreach line [split $output(bist_tb) \n] {
    if {[string match "case *" $line]} { puts $line }
}
puts "cases = $cases"
puts "failures = $failures"
puts "samples = $samples"
puts "wrong_reset_values = $wrong"
puts "unknown_outputs = $unknown"
