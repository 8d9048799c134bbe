#!/usr/bin/env tclsh
# Model bench: block simulations set the model's parameters at the corner, then the model
# and the transistor macro run the same reads, and their access times are compared.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model parameters.tcl]
source [file join $root benches access.tcl]
source [file join $root benches stimulus.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set workdir $env(SIGNOFF_DIR)

# reads
# Row 0 holds 0xA at position 0 and 0x5 at position 1, so every read flips all four Q
# bits. The first read brings the latches out of their uic start and is not compared.
set period_ns 4000.0
set words {0 0xA 1 0x5}
set steps {{0 0} {0 1} {0 0} {4 1} {4 0}}
set compared {1 2 3 4}
set codes {0 4}

proc stored {row column} {
    global words
    set position [expr {$column % 4}]
    if {$row == 0 && [dict exists $words $position]} {
        return [expr {([dict get $words $position] >> ($column / 4)) & 1}]
    }
    return [expr {($row + $column) % 2}]
}

proc step_word {step} {
    global words
    dict get $words [lindex $step 1]
}

# macro deck
# Five read cycles on the schematic macro from a preset state, TRIM at code 0 and then
# at code 4 by alter on its sources. Each compared read is timed from CLK at the pin
# rising through half the supply to the last Q bit crossing it.
proc macro_deck {model_access} {
    global root header netlist steps compared period_ns
    set text "sram64x4 model bench: read access of the transistor macro at trim codes 0 and 4\n"
    append text ".include $header\n.include $netlist\n"
    foreach block {sram64x4 timing decoder column array} {
        append text ".include [file join $root spice $block.sp]\n"
    }
    append text ".option num_threads=1\n.param tcycle=[expr {$period_ns * 1e-9}] tedge=[expr {$period_ns * 0.005e-9}]\n"
    append text ".csparam tcycle=[expr {$period_ns * 1e-9}]\n.csparam supply={vdd}\n\n"
    append text "xdut clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 sram64x4\n"
    for {set bit 0} {$bit < 4} {incr bit} { append text "cload$bit q$bit 0 5f\n" }

    append text "\n* pins through 1 kOhm with edges of 0.5 % of the cycle\n"
    set cycles {}
    foreach step $steps {
        set address [lindex $step 1]
        lappend cycles [cycle R 0 $address 0]
    }
    foreach name {cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3} {
        set levels {}
        foreach cycle $cycles { lappend levels [dict get [pin_levels $cycle] $name] }
        append text "[pwl_source $name $name $levels vdd]\nr$name ${name}_source $name 1k\n"
    }
    append text "[clock_source $cycles]\nrclk clk_source clk 1k\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vtrim$bit trim${bit}_source 0 dc 0\nrtrim$bit trim${bit}_source trim$bit 1k\n"
    }
    append text "vsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\n"

    # The step is capped at a two-hundredth of the cycle, as in the march deck, and over
    # each compared read at a two-hundredth of the model's access time, by the corners of
    # a PWL source that drives nothing but its own resistor. A cap of 10 ns over the
    # whole run moved the access time at ff by 5 %.
    set points {}
    foreach index $compared {
        set access [dict get $model_access [lindex $steps $index 0]]
        set step [expr {$access / 200.0}]
        set start [expr {($index + 0.25) * $period_ns - 5.0}]
        set count [expr {int(ceil((1.3 * $access + 25.0) / $step))}]
        for {set point 0} {$point <= $count} {incr point} {
            lappend points [format "%.4fn %d" [expr {$start + $point * $step}] [expr {$point % 2}]]
        }
    }
    append text "vstep step_control 0 pwl([wrap $points])\nrstep step_control 0 1meg\n"

    append text "\n* preset state, as the march deck starts\n"
    for {set row 0} {$row < 16} {incr row} {
        append text ".ic v(xdut.wl$row)=0 v(xdut.fen$row)=0 v(xdut.wwlb$row)={vdd} v(xdut.xarray.vvss$row)={vdd}\n"
    }
    for {set column 0} {$column < 16} {incr column} { append text ".ic v(xdut.bl$column)={vdd}\n" }
    append text ".ic v(xdut.rbl)={vdd}\n"
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 16} {incr column} {
            set node "xdut.xarray.xcell_${row}_${column}_"
            if {[stored $row $column]} {
                append text ".ic v(${node}q)={vdd} v(${node}qf)={vdd} v(${node}qb)=0\n"
            } else {
                append text ".ic v(${node}q)=0 v(${node}qf)=0 v(${node}qb)={vdd}\n"
            }
        }
    }

    # TRIM moves to the second code at the end of the last cycle at the first code
    set first [lindex $steps 0 0]
    set switch [llength $steps]
    for {set index 0} {$index < [llength $steps]} {incr index} {
        if {[lindex $steps $index 0] != $first} { set switch $index; break }
    }
    set second [lindex $steps end 0]
    set stop [expr {[llength $steps] * $period_ns * 1e-9}]
    append text "\n.control\nsave v(clk) v(q0) v(q1) v(q2) v(q3)\nlet half = supply/2\n"
    append text "let switch_time = $switch*tcycle\nstop when time = \$&switch_time\n"
    append text "tran 0.1n $stop 0 [expr {$period_ns * 1e-9 / 200}] uic\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "alter vtrim$bit dc = [expr {($second >> $bit) & 1 ? "\$&supply" : 0}]\n"
    }
    append text "resume\n"
    foreach index $compared {
        set word [step_word [lindex $steps $index]]
        set previous [step_word [lindex $steps [expr {$index - 1}]]]
        set sample [expr {($index + 1) * $period_ns * 1e-9 - 1e-9}]
        append text "\n* read $index\nlet start = $index*tcycle\n"
        append text [access_control $index $word $previous start $sample]
    }
    append text "echo \"deck done\"\n.endc\n.end\n"
    return $text
}

# block simulations
set started [clock seconds]
if {[catch {model_parameters $header $netlist [file join $workdir blocks]} parameters]} {
    fail "block simulations: $parameters"
}
set blocks_s [expr {[clock seconds] - $started}]
foreach code {0 1 2 3 4 5 6 7} {
    puts [format "t_stage_ns_%d = %.3f" $code [dict get $parameters t_stage_ns_$code]]
}
dict for {name value} $parameters {
    if {![string match t_stage_ns_* $name]} { puts [format "%s = %.4g" $name $value] }
}

# model
set out [open [file join $workdir steps.mem] w]
foreach step $steps { puts $out [format %03x [expr {([lindex $step 0] << 6) | [lindex $step 1]}]] }
close $out
set out [open [file join $workdir cells.mem] w]
for {set row 0} {$row < 16} {incr row} {
    for {set column 0} {$column < 16} {incr column} { puts $out [stored $row $column] }
}
close $out
set program [file join $workdir access_tb.vvp]
if {[catch {exec iverilog -g2012 -o $program [file join $root model sram64x4.sv] [file join $root model access_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
set arguments [concat [list +reads=[llength $steps] +period_ns=$period_ns +steps=[file join $workdir steps.mem] +cells=[file join $workdir cells.mem]] [model_plusargs $parameters]]
if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} { fail "vvp: $output" }
if {[catch {model_access_lines $output} model_times]} { fail $model_times }
dict for {index entry} $model_times {
    lassign $entry code word ns
    if {$word != [step_word [lindex $steps $index]]} { fail "the model read [format %X $word] in read $index" }
}

set model_access [access_by_code $model_times $compared]

# transistors
set started [clock seconds]
if {[catch {::model::run_deck $workdir macro [macro_deck $model_access]} output]} { fail $output }
set macro_s [expr {[clock seconds] - $started}]
set names {}
foreach index $compared { lappend names access_$index word_$index }
if {[catch {::model::read_results $output $names "macro deck"} figures]} { fail $figures }
set transistor_times [dict create]
foreach index $compared {
    set word [expr {int([dict get $figures word_$index])}]
    if {$word != [step_word [lindex $steps $index]]} {
        fail "the macro read [format %X $word] in read $index, not [format %X [step_word [lindex $steps $index]]]"
    }
    dict set transistor_times $index [list [lindex $steps $index 0] $word [dict get $figures access_$index]]
}

# comparison
set transistor_access [access_by_code $transistor_times $compared]
if {[catch {access_error $model_access $transistor_access} result]} { fail $result }
lassign $result worst errors
foreach code $codes {
    puts [format "model_access_ns_%d = %.2f" $code [dict get $model_access $code]]
    puts [format "transistor_access_ns_%d = %.2f" $code [dict get $transistor_access $code]]
    puts [format "access_error_pct_%d = %.2f" $code [dict get $errors $code]]
}
puts "block simulations took $blocks_s s, the macro $macro_s s"
puts [format "access_error_pct = %.2f" $worst]
