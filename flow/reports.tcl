# Figures from the flow's reports

# Worst slack of one kind (max or min) from OpenSTA's report_worst_slack.
proc worst_slack {text kind} {
    set lines [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" $text]
    if {[llength $lines] != 2} {
        error "expected one 'worst slack $kind' line, found [expr {[llength $lines] / 2}]"
    }
    set value [lindex $lines 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
        error "worst slack $kind is not a finite number: $value"
    }
    return $value
}

# Violations after detailed routing. The metrics file and the DRC report must agree.
proc route_violations {metrics drc_report} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)\s*[,\}]} $metrics -> count]} {
        error "the route metrics have no detailedroute__route__drc_errors"
    }
    set listed [regexp -all -line {^\s*violation type:} $drc_report]
    if {$listed != $count} {
        error "the route metrics give $count violations and the DRC report lists $listed"
    }
    return $count
}

# check_setup prints nothing when every endpoint is constrained and every register clocked.
proc setup_clean {text} {
    set text [string trim $text]
    if {$text ne ""} {
        error "check_setup: [lindex [split $text \n] 0]"
    }
    return 1
}
