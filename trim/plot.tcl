# Chosen-code histogram of the trim bench at the five corners, drawn by gnuplot
# usage: tclsh trim/plot.tcl RUN_FOLDER OUTPUT.png

set corners {tt ss ff sf fs}

proc read_histogram {path} {
    set in [open $path]
    set rows {}
    while {[gets $in line] >= 0} {
        if {$line eq "" || [string match #* $line]} { continue }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]] || ![string is integer -strict [lindex $line 2]]} {
            close $in
            error "unreadable line in $path: $line"
        }
        lappend rows $line
    }
    close $in
    if {[llength $rows] != 10} { error "$path holds [llength $rows] bins, not 10" }
    return $rows
}

proc main {folder image} {
    global corners
    set table {}
    foreach corner $corners {
        set path [file join $folder spec trim ${corner}_vdd_0.55 trim_histogram.txt]
        if {![file exists $path]} { error "no histogram at $corner ($path)" }
        lappend table [read_histogram $path]
    }

    # one data row a bin, one column a corner
    set data [file join [file dirname $image] trim_histogram.dat]
    set out [open $data w]
    puts $out "# bin label $corners"
    for {set bin 0} {$bin < 10} {incr bin} {
        set label [string map {first_pass_7 "no guard" no_pass failed} [lindex $table 0 $bin 1]]
        set line "$bin \"$label\""
        foreach rows $table { append line " [lindex $rows $bin 2]" }
        puts $out $line
    }
    close $out

    set script "set terminal pngcairo size 720,360 font ',10'
set output '$image'
set title 'Trim on the model at 0.55 V, 100 dies a corner from mismatch runs of the schematic blocks'
set xlabel 'chosen trim code'
set ylabel 'dies'
set yrange \[0:105\]
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set key top right
plot"
    set column 3
    foreach corner $corners {
        if {$column > 3} { append script "," }
        append script " '$data' using $column:xtic(2) title '$corner'"
        incr column
    }
    if {[catch {exec gnuplot << $script 2>@1} message]} { error "gnuplot: $message" }
    file delete $data
    if {![file exists $image] || [file size $image] == 0} { error "gnuplot wrote no $image" }
}

if {$argc != 2} {
    puts stderr "usage: tclsh trim/plot.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
if {[catch {main {*}$argv} message]} {
    puts stderr "trim plot: $message"
    exit 1
}
