#!/usr/bin/env tclsh
# Runs every tests/*.test and prints one closing line. A failure listed in
# tests/misses is printed as a known miss and does not fail the run.

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set in [open [file join $here misses]]
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} { lappend misses [lindex $line 0] }
    }
    close $in
}

set passed 0
set failed 0
set known 0
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line, counted as a failure"
        incr failed
        continue
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline {==== (\S+) .*? FAILED\n} $output] {
        if {$name in $misses} {
            puts "known miss: $name"
            incr known
        } else {
            incr failed
        }
    }
    if {$fail != [llength [regexp -all -inline {==== \S+ FAILED\n} $output]]} {
        puts "[file tail $file]: failure count and failed names disagree"
        incr failed
    }
}
puts "known misses: $known"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
