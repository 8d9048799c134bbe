#!/usr/bin/env tclsh
# Datasheet curves from the run logs of signoff sim folders (make curves, then make plots).

# figures printed as "name = number"
proc log_figures {path} {
    if {![file readable $path]} { error "no run log: $path" }
    set in [open $path]
    set text [read $in]
    close $in
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "$path: $name is not a number: $value" }
            dict set result $name $value
        }
    }
    return $result
}

# supply and temperature that the run's header set
proc run_conditions {folder} {
    foreach name {header.spice run.sp} {
        set path [file join $folder $name]
        if {![file readable $path]} continue
        set in [open $path]
        set text [read $in]
        close $in
        if {![regexp -line {^\.temp\s+(\S+)} $text -> temp]} { error "$path: no .temp line" }
        if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)} $text -> vdd]} { error "$path: no vdd" }
        if {![regexp -line {^\* run at (\w+),} $text -> corner] && ![regexp -line {^\* (\w+)} $text -> corner]} {
            error "$path: no corner on its first line"
        }
        if {![regexp -line {^\.param\s+fclk\s*=\s*(\S+)} $text -> fclk]} { set fclk "" }
        return [dict create vdd $vdd temp $temp corner $corner fclk $fclk]
    }
    error "$folder: no header.spice or run.sp"
}

# every run of a bench under a signoff sim folder: conditions and figures
proc bench_runs {out bench} {
    set runs {}
    set folders [lsort [glob -nocomplain -type d -directory [file join $out spec $bench] *]]
    if {$folders eq {}} { error "no runs of $bench under $out" }
    foreach folder $folders {
        set log [file join $folder run.log]
        if {![file exists $log]} { set log [file join $folder command.log] }
        lappend runs [dict merge [run_conditions $folder] [dict create figures [log_figures $log]]]
    }
    return $runs
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} { error "a run at [dict get $run corner] [dict get $run vdd] V [dict get $run temp] C printed no $name" }
    dict get $figures $name
}

proc write_data {path rows} {
    set out [open $path w]
    foreach row $rows { puts $out [join $row " "] }
    close $out
}

proc gnuplot {script} {
    set pipe [open "| gnuplot 2>@1" w]
    puts $pipe $script
    close $pipe
}

set terminal "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'"

# runs of a bench in several signoff sim folders
proc all_runs {folders bench} {
    set runs {}
    foreach folder $folders {
        if {[file isdirectory [file join $folder spec $bench]]} { lappend runs {*}[bench_runs $folder $bench] }
    }
    if {$runs eq {}} { error "no runs of $bench in $folders" }
    return $runs
}

proc pick {runs args} {
    set picked {}
    foreach run $runs {
        set keep 1
        foreach {key value} $args {
            if {[dict get $run $key] != $value} { set keep 0 }
        }
        if {$keep} { lappend picked $run }
    }
    return $picked
}

proc sorted_by {runs key} { lsort -real -index 1 [lmap run $runs { list $run [dict get $run $key] }] }

# energy per pair and access time against supply, tt 25 C
proc plot_supply {march_runs model_runs png work} {
    global terminal
    set energy {}
    foreach pair [sorted_by [pick $march_runs corner tt temp 25 fclk 1e6] vdd] {
        lassign $pair run vdd
        lappend energy [list $vdd [figure $run energy_pair_pj]]
    }
    set access {}
    foreach pair [sorted_by [pick $model_runs corner tt temp 25] vdd] {
        lassign $pair run vdd
        lappend access [list $vdd [figure $run transistor_access_ns_0] [figure $run model_access_ns_0]]
    }
    if {[llength $energy] < 2 || [llength $access] < 2} { error "supply plot needs two supplies of march and model at tt" }
    write_data $work/energy.dat $energy
    write_data $work/access.dat $access
    gnuplot "$terminal
set output '$png'
set multiplot layout 1,2
set xlabel 'VDD (V)'
set xrange \[0.54:0.66\]
set xtics 0.55,0.05,0.65
set grid
set key top left
set ylabel 'energy per write-and-read pair (pJ)'
set title 'march, tt 25 C, 1 MHz, schematic'
plot '$work/energy.dat' using 1:2 with linespoints pt 7 title 'march'
set key top right
set ylabel 'read access, CLK to Q (ns)'
set title 'trim code 0, tt 25 C'
plot '$work/access.dat' using 1:2 with linespoints pt 7 title 'transistors (schematic)', '' using 1:3 with linespoints pt 6 title 'model'
unset multiplot"
}

# standby current against temperature, tt 0.6 V, with the ff 0.65 V point
proc plot_standby {march_runs png work} {
    global terminal
    set typical {}
    foreach pair [sorted_by [pick $march_runs corner tt vdd 0.6 fclk 1e6] temp] {
        lassign $pair run temp
        lappend typical [list $temp [figure $run idd_na]]
    }
    if {[llength $typical] < 2} { error "standby plot needs two temperatures at tt 0.6 V" }
    write_data $work/standby_tt.dat $typical
    set fast [pick $march_runs corner ff vdd 0.65 fclk 1e6]
    set extra ""
    if {$fast ne {}} {
        set run [lindex $fast 0]
        write_data $work/standby_ff.dat [list [list [dict get $run temp] [figure $run idd_na]]]
        set extra ", '$work/standby_ff.dat' using 1:2 with points pt 5 ps 1.5 title 'ff [dict get $run vdd] V'"
    }
    gnuplot "$terminal
set output '$png'
set logscale y
set grid
set xlabel 'temperature (C)'
set ylabel 'standby current (nA)'
set title 'clock stopped, all bits held, march, schematic'
set key top left
plot '$work/standby_tt.dat' using 1:2 with linespoints pt 7 title 'tt 0.6 V', 200 with lines dt 2 title 'limit at tt 25 C', 3000 with lines dt 3 title 'limit at ff 70 C'$extra"
}

# read pulse (WL to SAE) and write pulse (WP) against the trim code, as the model times them
proc pulse_widths {run code} {
    set stage [figure $run t_stage_ns_$code]
    set read [expr {[figure $run t_replica_ns] + [figure $run t_start_ns] + 2 * $stage + [figure $run t_enable_ns]}]
    set replica [expr {[figure $run t_write_replica_ns] + [figure $run t_write_start_ns] + 2 * $stage}]
    set floor [figure $run t_floor_ns]
    set write [expr {($replica > $floor ? $replica : $floor) + [figure $run t_write_end_ns]}]
    list $read $write
}

proc plot_pulse {model_runs png work} {
    global terminal
    set plots {}
    foreach corner {tt ss ff} {
        set runs [pick $model_runs corner $corner]
        if {$corner eq "tt"} { set runs [pick $runs vdd 0.6] }
        if {[llength $runs] != 1} { error "pulse plot needs one model run at $corner, found [llength $runs]" }
        set run [lindex $runs 0]
        set rows {}
        for {set code 0} {$code < 8} {incr code} { lappend rows [list $code {*}[pulse_widths $run $code]] }
        write_data $work/pulse_$corner.dat $rows
        set label "$corner [dict get $run vdd] V [dict get $run temp] C"
        set colour [dict get {tt 1 ss 2 ff 3} $corner]
        lappend plots "'$work/pulse_$corner.dat' using 1:2 with linespoints lc $colour pt 7 title 'read, $label'"
        lappend plots "'$work/pulse_$corner.dat' using 1:3 with linespoints lc $colour pt 6 dt 2 title 'write, $label'"
    }
    gnuplot "[string map {640,400 760,400} $terminal]
set output '$png'
set logscale y
set grid
set xlabel 'TRIM code'
set ylabel 'pulse width (ns)'
set title 'model from block simulations of the schematic'
set key outside right
set xtics 1
plot [join $plots {, }]"
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: plots.tcl OUTPUT_FOLDER RUN_FOLDER..."
        exit 2
    }
    set folders [lassign $argv output]
    set work [file join [file dirname [file dirname [file normalize [info script]]]] build plots]
    file mkdir $work
    set march [all_runs $folders march]
    set model [all_runs $folders model]
    plot_supply $march $model [file join $output supply.png] $work
    plot_standby $march [file join $output standby.png] $work
    plot_pulse $model [file join $output pulse_trim.png] $work
}
