#!/usr/bin/env tclsh
# BIST through the stock OpenROAD flow, timed one corner at a time

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing $path" }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
if {[llength $argv] > 0} {
    set work [file normalize [lindex $argv 0]]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
              DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]

# The run folder is emptied first, so it must lie apart from the project's files.
set inside [expr {[string first $root/ $work/] == 0}]
set built [expr {[string first $root/build/ $work/] == 0 && $work ne "$root/build"}]
if {$inside && !$built} { fail "the run folder $work must be under build/ or outside the project" }
if {[string first $work/ $root/] == 0} { fail "the run folder $work holds the project" }
file delete -force $work
file mkdir $work

# Flow
set started [clock milliseconds]
if {[catch {exec {*}$make >[file join $work make.log] 2>@1}]} {
    fail "the flow failed, see [file join $work make.log]"
}
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

set results [file join $work results sky130hd bist base]
set reports [file join $work reports sky130hd bist base]
set logs [file join $work logs sky130hd bist base]
foreach file {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $file]]} { fail "the flow left no $file" }
}

# Corner libraries as the flow's configuration gives them
if {[catch {exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES} printed]} {
    fail "cannot read the corner libraries from the flow: $printed"
}
foreach corner {slow fast} {
    if {![regexp -line "^[string toupper $corner]_LIB_FILES: (\\S+)\\s*\$" $printed -> library($corner)]} {
        fail "no library for corner $corner"
    }
}

# Static timing, one corner loaded at a time
foreach corner {slow fast} {
    set script [file join $work sta_$corner.tcl]
    set out [open $script w]
    puts $out "read_liberty $library($corner)"
    puts $out "read_db [file join $results 6_final.odb]"
    puts $out "read_sdc [file join $results 6_final.sdc]"
    puts $out "read_spef [file join $results 6_final.spef]"
    puts $out "set_propagated_clock \[all_clocks\]"
    puts $out "check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks > [file join $work check_setup_$corner.txt]"
    puts $out "report_worst_slack -max -digits 4"
    puts $out "report_worst_slack -min -digits 4"
    puts $out "report_checks -path_delay max -digits 4"
    puts $out "report_checks -path_delay min -digits 4"
    close $out
    set report [file join $work sta_$corner.rpt]
    if {[catch {exec openroad -no_init -no_splash -exit $script >$report 2>@1}]} {
        fail "timing at corner $corner failed, see $report"
    }
    set text [read_text $report]
    if {[regexp -line {^(\[ERROR.*)$} $text -> line]} { fail "corner $corner: $line" }
    if {[catch {
        setup_clean [read_text [file join $work check_setup_$corner.txt]]
        set setup($corner) [worst_slack $text max]
        set hold($corner) [worst_slack $text min]
    } message]} {
        fail "corner $corner: $message"
    }
}

# Routing
if {[catch {
    set violations [route_violations [read_text [file join $logs 5_2_route.json]] \
                        [read_text [file join $reports 5_route_drc.rpt]]]
} message]} {
    fail $message
}

puts [format "flow_seconds = %.0f" $seconds]
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
}
puts "route_violations = $violations"
