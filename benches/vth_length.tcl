#!/usr/bin/env tclsh
# Threshold against channel length at the five corners, with mismatch seeds, and its plot.
# Usage: tclsh benches/vth_length.tcl ?work_folder? ?png?

set here [file dirname [file normalize [info script]]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "build/vth_length"}]]
set png [expr {$argc > 1 ? [lindex $argv 1] : "doc/vth_length.png"}]
file mkdir $work
set png [file normalize $png]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice

# corner name, temperature
set corners {tt 25 ss 0 ff 70 sf 70 fs 0}
set seeds {1 2 3}
set rerun [expr {![info exists env(VTH_REUSE)]}]

set models {n nfet_01v8 nl nfet_01v8_lvt p pfet_01v8 pl pfet_01v8_lvt}

proc read_deck {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Swap section, temperature and seed in the deck
proc make_deck {template lib section temp seed} {
    set out {}
    foreach line [split $template \n] {
        if {[string match {.lib *} $line]} {
            set line ".lib $lib $section"
        } elseif {[string match {.temp *} $line]} {
            set line ".temp $temp"
        } elseif {[string match {.option seed=*} $line]} {
            set line ".option seed=$seed"
        }
        lappend out $line
    }
    return [join $out \n]
}

# Vt by log-linear interpolation of |I| at the target current
proc threshold {vg current target} {
    set n [llength $vg]
    for {set i 1} {$i < $n} {incr i} {
        set i0 [expr {abs([lindex $current [expr {$i - 1}]])}]
        set i1 [expr {abs([lindex $current $i])}]
        if {$i0 < $target && $i1 >= $target && $i0 > 0} {
            set v0 [lindex $vg [expr {$i - 1}]]
            set v1 [lindex $vg $i]
            set t [expr {(log($target) - log($i0)) / (log($i1) - log($i0))}]
            return [expr {$v0 + $t * ($v1 - $v0)}]
        }
    }
    return ""
}

proc run_one {work tag deck} {
    set dir $work/$tag
    file mkdir $dir
    set f [open $dir/vth_length.sp w]
    puts $f $deck
    close $f
    set save [pwd]
    cd $dir
    set failed [catch {exec ngspice -b vth_length.sp >& ngspice.log} message]
    cd $save
    if {$failed && ![file exists $dir/vth_length.out]} {
        error "ngspice failed in $dir: $message"
    }
}

proc extract {work tag corner seed models} {
    set f [open $work/$tag/vth_length.out]
    set header [gets $f]
    set columns {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} continue
        lappend columns $line
    }
    close $f
    if {[llength $columns] < 10} {
        error "no sweep data in $work/$tag"
    }
    set names [regexp -all -inline {\S+} $header]
    set vg {}
    foreach row $columns {
        lappend vg [lindex $row 0]
    }
    set rows {}
    set index 0
    foreach name $names {
        if {[regexp {^v(n|nl|p|pl)_(\d+)_(\d+)#branch$} $name -> kind w l]} {
            set current {}
            foreach row $columns {
                lappend current [lindex $row $index]
            }
            set width [expr {$w / 100.0}]
            set length [expr {$l / 100.0}]
            set vt [threshold $vg $current [expr {100e-9 * $width / $length}]]
            if {$vt eq ""} {
                error "no threshold crossing for $name in $work/$tag"
            }
            lappend rows [format "%-3s %-4s %-14s %5.2f %5.2f %7.4f" \
                $corner $seed [dict get $models $kind] $width $length $vt]
        }
        incr index
    }
    return $rows
}

set template [read_deck $here/vth_length.sp]
set table [open $work/vth_length.dat w]
puts $table "# corner seed model W L vt (seed 0 is the corner without mismatch)"
set count 0
foreach {corner temp} $corners {
    foreach seed [concat 0 $seeds] {
        set section [expr {$seed == 0 ? $corner : "${corner}_mm"}]
        set tag ${corner}_$seed
        if {$rerun || ![file exists $work/$tag/vth_length.out]} {
            run_one $work $tag [make_deck $template $lib $section $temp [expr {$seed == 0 ? 1 : $seed}]]
        }
        foreach row [extract $work $tag $corner $seed $models] {
            puts $table $row
            incr count
        }
    }
}
close $table
puts "vth_length: $count thresholds in $work/vth_length.dat"

# Summary at the sizes the cell uses
set f [open $work/vth_length.dat]
set data {}
while {[gets $f line] >= 0} {
    if {[string match #* $line]} continue
    lassign $line corner seed model width length vt
    dict lappend data "$model $width $length $corner" $vt
}
close $f
foreach key [lsort [dict keys $data]] {
    set values [dict get $data $key]
    set nominal [lindex $values 0]
    set spread 0.0
    foreach v [lrange $values 1 end] {
        set spread [expr {max($spread, abs($v - $nominal))}]
    }
    puts [format "%-32s vt %6.1f mV  mismatch spread %5.1f mV" $key [expr {$nominal * 1e3}] [expr {$spread * 1e3}]]
}

# Plot, one panel a device, lines for corners, points for mismatch seeds
set script [open $work/vth_length.gp w]
puts $script "set terminal pngcairo size 1000,760 font ',9'
set output '$png'
set multiplot layout 2,2 title 'SKY130 threshold against length, |Id| = 100 nA W/L at |Vds| = 0.55 V (schematic, vth\\_length)'
set logscale x
set xlabel 'L (um)'
set ylabel 'Vt (V)'
set grid
set key bottom right font ',7'"
set colors {tt black ss blue ff red sf orange fs dark-green}
foreach model {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
    set plots {}
    foreach {corner temp} $corners {
        set color [dict get $colors $corner]
        foreach width {0.42 1.00} dash {1 2} {
            lappend plots "'$work/vth_length.dat' using (strcol(1) eq '$corner' && \$2 == 0 && strcol(3) eq '$model' && \$4 == $width ? \$5 : 1/0):6 with lines lc rgb '$color' dt $dash title '$corner W=$width'"
        }
        lappend plots "'$work/vth_length.dat' using (strcol(1) eq '$corner' && \$2 > 0 && strcol(3) eq '$model' ? \$5 : 1/0):6 with points pt 7 ps 0.3 lc rgb '$color' notitle"
    }
    puts $script "set title '$model' noenhanced"
    puts $script "plot [join $plots ", \\\n  "]"
}
puts $script "unset multiplot"
close $script
exec gnuplot $work/vth_length.gp
puts "vth_length: plot in $png"
