#!/usr/bin/env tclsh
# Largest-square SNM from the butterfly curves that benches/snm.sp writes into its run folder.
# Usage: tclsh benches/snm_square.tcl ?folder? (default: $SIGNOFF_DIR, else the current folder)

namespace eval snm {}

# Two numeric columns a line: swept node, then the other node
proc snm::read_curve {path} {
    if {![file exists $path]} {
        error "snm: missing curve file $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 \
                || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            error "snm: garbled line $number in $path: $line"
        }
        lappend points $fields
    }
    if {[llength $points] < 3} {
        error "snm: $path holds [llength $points] points, too few for a curve"
    }
    return $points
}

# Curve in 45-degree coordinates u = (x - y)/sqrt2, v = (x + y)/sqrt2, sorted by u
proc snm::rotate {points} {
    set s [expr {sqrt(0.5)}]
    set rotated {}
    foreach point $points {
        lassign $point x y
        lappend rotated [list [expr {($x - $y) * $s}] [expr {($x + $y) * $s}]]
    }
    return [lsort -real -index 0 $rotated]
}

proc snm::interpolate {curve u} {
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        if {[lindex $point 0] >= $u} {
            lassign $previous u0 v0
            lassign $point u1 v1
            if {$u1 == $u0} {
                return [expr {max($v0, $v1)}]
            }
            return [expr {$v0 + ($u - $u0) * ($v1 - $v0) / ($u1 - $u0)}]
        }
        set previous $point
    }
    return [lindex $previous 1]
}

# Curve A is y = f(x) (x swept), curve B is x = g(y) (y swept). Each lobe's largest
# square has its diagonal along u = constant, so its side is the largest gap in v over
# that lobe divided by sqrt2. A lobe that does not exist counts as zero.
proc snm::square {curve_a curve_b} {
    set a {}
    foreach point $curve_a {
        lappend a $point
    }
    set b {}
    foreach point $curve_b {
        lappend b [list [lindex $point 1] [lindex $point 0]]
    }
    set a [snm::rotate $a]
    set b [snm::rotate $b]
    set low [expr {max([lindex $a 0 0], [lindex $b 0 0])}]
    set high [expr {min([lindex $a end 0], [lindex $b end 0])}]
    if {$high <= $low} {
        error "snm: the two curves do not overlap"
    }
    set steps 4000
    set upper 0.0
    set lower 0.0
    for {set i 0} {$i <= $steps} {incr i} {
        set u [expr {$low + ($high - $low) * $i / double($steps)}]
        set gap [expr {[snm::interpolate $a $u] - [snm::interpolate $b $u]}]
        set upper [expr {max($upper, $gap)}]
        set lower [expr {max($lower, -$gap)}]
    }
    set s [expr {sqrt(0.5)}]
    return [list [expr {$upper * $s}] [expr {$lower * $s}]]
}

# SNM in volts of the pair of files: the smaller lobe
proc snm::from_files {file_a file_b} {
    lassign [snm::square [snm::read_curve $file_a] [snm::read_curve $file_b]] first second
    return [expr {min($first, $second)}]
}

# Least of the write half-select cases, as {name value}
proc snm::least {values} {
    set worst {}
    foreach {name value} $values {
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    if {$worst eq ""} {
        error "snm: no half-select figures to compare"
    }
    return $worst
}

# Every figure is taken before any is printed, so a bad curve leaves no partial result
proc snm::main {folder} {
    foreach case {hold row col_low col_high} {
        set value($case) [expr {1e3 * [snm::from_files \
            [file join $folder snm_${case}_a.txt] [file join $folder snm_${case}_b.txt]]}]
    }
    lassign [snm::least [list row $value(row) col_low $value(col_low) col_high $value(col_high)]] \
        worst half
    puts [format "snm_half_mv = %.1f" $half]
    puts [format "snm_hold_mv = %.1f" $value(hold)]
    puts [format "snm_row_mv = %.1f" $value(row)]
    puts [format "snm_col_low_mv = %.1f" $value(col_low)]
    puts [format "snm_col_high_mv = %.1f" $value(col_high)]
    puts "snm: half-select worst case is $worst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {snm::main [expr {$argc > 0 ? [lindex $argv 0] : ([info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ".")}]} message]} {
        puts stderr $message
        exit 1
    }
}
