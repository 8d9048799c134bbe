# Known-answer tests of the judging in the macro decks, run on stand-in circuits
# whose outputs are set by the test, in plain ngspice without the kit.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stimulus.tcl]
source [file join $root benches control.tcl]
source [file join $root benches write_control.tcl]
set work [file join [::tcltest::temporaryDirectory] control_test_[pid]]
file mkdir $work

proc run_deck {name text} {
    global work
    set path [file join $work $name.sp]
    set out [open $path w]
    puts $out $text
    close $out
    set log [file join $work $name.log]
    catch {exec ngspice -b $path >$log 2>@1}
    set in [open $log]
    set output [read $in]
    close $in
    return $output
}

# figures printed as "name = number"
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# PWL of a level set per interval: {start end level} in microseconds, 0 elsewhere
proc level_source {name node intervals} {
    set points [list "0 0"]
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval start end level
        lappend points "[expr {$start * 1e-6}] 0" "[expr {$start * 1e-6 + 1e-9}] $level" \
            "[expr {$end * 1e-6}] $level" "[expr {$end * 1e-6 + 1e-9}] 0"
    }
    return "$name $node VSS pwl([join $points " "])"
}

# ---------------------------------------------------------------------------
# march: a stand-in macro whose Q shows each read's word from mid-cycle on, with
# faults given as {cycle word} overrides and cycles without SAE. Cycles are counted
# as the control runs them: the probes up to the first passing pair, then the pattern
# and the tail.

set probe_cycles_list [probe_cycles 1]
set pattern_list [pattern_cycles 16 4]
set tail_list [list [cycle R 0 0 0xA] [cycle N]]
set separation_index [separation_read $pattern_list]
set all_cycles [concat $probe_cycles_list $pattern_list $tail_list]
set march_text [march_phase_control $probe_cycles_list $pattern_list $tail_list $separation_index]
regexp {let settle = ([0-9.]+)u} $march_text -> settle_us

# the cycles that the control runs when the probe reads listed fail
proc run_cycles {overrides no_sense} {
    global probe_cycles_list pattern_list tail_list
    set cycles {}
    foreach {write read} $probe_cycles_list {
        set index [expr {[llength $cycles] + 1}]
        lappend cycles $write $read
        set wrong [expr {[dict exists $overrides $index] && [dict get $overrides $index] != [lindex $read 3]}]
        if {!$wrong && $index ni $no_sense} break
    }
    concat $cycles $pattern_list $tail_list
}

# Cycle time 1 us. Q bit b holds the read word from (k+0.5) us to the next read. SAE
# rises at 0.5 of a read cycle, at 0.6 in the pattern's separation read and at 0.75 in
# the mid-code read, while BL0 sits at 0.55 V and BL4 falls from 0.6 V to 0 over the
# first 0.999 us of every cycle. SAE crosses half the supply 0.5 ns after it starts to
# rise, so the separation is 250.6, 310.7 or 400.8 mV. The supply carries 10 uA, and 5 uA
# more from the clock stop until 1 us before the standby window.
proc march_standin {overrides no_sense} {
    global separation_index pattern_list settle_us
    set cycles [run_cycles $overrides $no_sense]
    set phase_start [expr {[llength $cycles] - [llength $pattern_list] - 2}]
    set special [dict create [expr {$phase_start + $separation_index}] 0.6 \
        [expr {$phase_start + [llength $pattern_list]}] 0.75]
    set clock_stop [expr {[llength $cycles] - 1}]
    set reads {}
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "R"} {
            set word [lindex $cycle 3]
            if {[dict exists $overrides $index]} { set word [dict get $overrides $index] }
            lappend reads $index $word
        }
        incr index
    }
    set text ".subckt sram64x4 CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 Q0 Q1 Q2 Q3 VDD VSS\n"
    for {set bit 0} {$bit < 4} {incr bit} {
        set intervals {}
        set last_start -1
        foreach {index word} $reads {
            if {$last_start >= 0 && $last_level} { lappend intervals [list $last_start [expr {$index + 0.5}] 0.6] }
            set last_start [expr {$index + 0.5}]
            set last_level [expr {($word >> $bit) & 1}]
        }
        if {$last_level} { lappend intervals [list $last_start 200 0.6] }
        append text "[level_source vq$bit Q$bit $intervals]\n"
    }
    set pulses {}
    foreach {index word} $reads {
        if {$index in $no_sense} continue
        set rise 0.5
        if {[dict exists $special $index]} { set rise [dict get $special $index] }
        lappend pulses [list [expr {$index + $rise}] [expr {$index + 0.9}] 0.6]
    }
    append text "[level_source vsae sae $pulses]\n"
    append text "rsae sae VSS 1meg\n"
    append text "vbl0 bl0 VSS 0.55\n"
    set points {}
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        lappend points "${index}u 0.6" "[expr {$index + 0.999}]u 0"
    }
    append text "vbl4 bl4 VSS pwl([join $points " "])\n"
    append text "rload VDD VSS 60k\n"
    append text "iextra VDD VSS pwl(0 0 ${clock_stop}u 0 [expr {$clock_stop + 0.001}]u 5u\n"
    append text "+ [expr {$clock_stop + $settle_us - 1}]u 5u [expr {$clock_stop + $settle_us - 0.999}]u 0)\n"
    append text ".ends sram64x4\n"
    return $text
}

proc march_deck {name overrides {no_sense {}} {standin_text ""}} {
    global work all_cycles march_text
    if {$standin_text eq ""} { set standin_text [march_standin $overrides $no_sense] }
    set standin [file join $work $name.standin.sp]
    set out [open $standin w]
    puts $out $standin_text
    close $out
    set deck [file join $work $name.deck.sp]
    write_deck $deck "stand-in march" [list $standin] \
        ".param vdd=0.6 fclk=1e6\n.param tcycle={1/fclk} tedge={0.005/fclk}\n.csparam tcycle={1/fclk}" \
        "xdut clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 sram64x4" \
        $all_cycles \
        "[trim_sources_for_test]\nvsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\n" \
        "" $march_text 1
    set in [open $deck]
    set text [read $in]
    close $in
    return [run_deck $name $text]
}

# the PWL probe sources that the control flattens once the code is chosen
proc trim_sources_for_test {} {
    set text ""
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vtrim${bit}_probe trim${bit}_probe_source 0 pwl(0 0 1 0)\nvtrim${bit}_code trim${bit}_code trim${bit}_probe_source dc 0\nrtrim$bit trim${bit}_code trim$bit 1k\n"
    }
    return $text
}

test march-clean {every read right: no errors, code 0, both separations, energy and the settled standby current} -body {
    set result [figures [march_deck clean {}]]
    list [dict get $result errors] [dict get $result trim_code] \
        [format %.1f [dict get $result separation_mv]] [format %.1f [dict get $result separation_mid_mv]] \
        [format %.2f [dict get $result energy_pair_pj]] [expr {round([dict get $result idd_na])}]
} -result {0 0 310.7 400.8 12.00 10000}

test march-trim-first-pass {codes 0 to 2 misread: first passing code is 3, and the pattern follows it} -body {
    # the probe read of code c sits in cycle 2c+1 and expects 0xA for even c, 0x5 for odd
    set result [figures [march_deck late {1 5 3 10 5 5}]]
    list [dict get $result trim_code] [dict get $result errors] [dict get $result probe_errors] \
        [format %.1f [dict get $result separation_mv]] [expr {round([dict get $result idd_na])}]
} -result {3 0 12 310.7 10000}

test march-trim-order {code 0 misread, code 1 right, then code 0 right (code 1 is never probed)} -body {
    set first [figures [march_deck order_a {1 5}]]
    set second [figures [march_deck order_b {3 10}]]
    list [dict get $first trim_code] [dict get $second trim_code] [dict get $second errors]
} -result {1 0 0}

test march-trim-no-sense {code 0 without SAE, code 1 right: code 1, with the missing SAE counted once} -body {
    set result [figures [march_deck no_sense_probe {} {1}]]
    list [dict get $result trim_code] [dict get $result probe_errors] [dict get $result errors]
} -result {1 1 0}

test march-errors {one wrong bit and one read without SAE are two errors} -body {
    # with code 0 passing the pattern starts in cycle 2: cycle 18 is the first read of
    # the middle pass, cycle 56 a read of the last pass
    set result [figures [march_deck faults {18 4} {56}]]
    dict get $result errors
} -result 2

test march-separation-miss {the pattern's separation read without SAE: an error, and no separation} -body {
    set output [march_deck separation_miss {} [list [expr {2 + $separation_index}]]]
    set result [figures $output]
    list [dict get $result errors] [format %.1f [dict get $result separation_mv]] \
        [format %.1f [dict get $result separation_mid_mv]]
} -result {1 0.0 400.8}

test march-missing-node {a stand-in without SAE gives an ngspice error, which voids the run} -body {
    set broken [string map {"vsae sae" "vsae other" "rsae sae" "rsae other"} [march_standin {} {}]]
    set output [march_deck missing {} {} $broken]
    regexp {Error: measure +sense_peak .*no such vector} $output
} -result 1

# ---------------------------------------------------------------------------
# energy split: the march stand-in with a resistor on each block supply instead of
# one on VDD. 10 uA for 2 us a pair at 0.6 V is 12 pJ.

set energy_blocks {boost delay dummy timing decoder column array}
set energy_loads {boost 60k delay 120k dummy 30k timing 600k decoder 20k column 300k array 6meg}

proc energy_standin {} {
    global energy_blocks energy_loads
    set supplies "VDD[join [string toupper $energy_blocks] " VDD"]"
    set text [string map [list "Q3 VDD VSS" "Q3 VSS $supplies" ".subckt sram64x4 " ".subckt sram64x4_energy "] \
        [march_standin {} {}]]
    set loads ""
    foreach {block load} $energy_loads { append loads "rload_$block VDD[string toupper $block] VSS $load\n" }
    regsub {iextra VDD VSS [^\n]*\n\+[^\n]*\n} $text "" text
    string map [list "rload VDD VSS 60k\n" $loads] $text
}

proc energy_deck {name {skip {}}} {
    global work all_cycles probe_cycles_list pattern_list tail_list separation_index energy_blocks
    set standin [file join $work $name.standin.sp]
    set out [open $standin w]
    puts $out [energy_standin]
    close $out
    set sources ""
    foreach block $energy_blocks {
        if {$block ne $skip} {
            append sources "vblock_$block supply_source vdd_${block}_feed dc 0\nrblock_$block vdd_${block}_feed vdd_$block 0.5\n"
        }
    }
    set deck [file join $work $name.deck.sp]
    write_deck $deck "stand-in energy" [list $standin] \
        ".param vdd=0.6 fclk=1e6\n.param tcycle={1/fclk} tedge={0.005/fclk}\n.csparam tcycle={1/fclk}" \
        "xdut clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 0 vdd_[join $energy_blocks " vdd_"] sram64x4_energy" \
        $all_cycles \
        "[trim_sources_for_test]\nvsupply supply_source 0 {vdd}\n$sources" \
        "" \
        [march_phase_control $probe_cycles_list $pattern_list $tail_list $separation_index $energy_blocks] 1
    set in [open $deck]
    set text [read $in]
    close $in
    return [run_deck $name $text]
}

proc energy_figures {output} {
    global energy_blocks
    set result [figures $output]
    set values {}
    foreach name [concat $energy_blocks sum pair] {
        set key energy_${name}_pj
        if {[dict exists $result $key]} {
            lappend values [format %.2f [dict get $result $key]]
        } else {
            lappend values -
        }
    }
    return $values
}

test energy-split {each block supply gives its own known energy, and the sum matches the march figure} -body {
    energy_figures [energy_deck split]
} -result {12.00 6.00 24.00 1.20 36.00 2.40 0.12 81.72 81.72}

test energy-missing-supply {a block without its supply source prints no figure for it and no sum; the bench supply still reads the rest} -body {
    set output [energy_deck missing_supply column]
    list [regexp {Error: measure +block_charge .*no such vector} $output] [energy_figures $output]
} -result {1 {12.00 6.00 24.00 1.20 36.00 - 0.12 - 79.32}}

# ---------------------------------------------------------------------------
# write: a stand-in whose WWL0 pulses to 1.7 VDDW - 20 mV in every write, so that
# its peak follows the lowered VDDW over the search. A column-0 cell keeps the last
# D0 written to its row, but takes a 1 only where the WWL peak of its write passed
# THRESHOLD volts and the TRIM code of that write lay within MIN_CODE and MAX_CODE.
# SHAPE "high_first" or "high_last" drops one half of every WWL pulse by 100 mV,
# "cliff" gives a peak of only 0.55 VDDW below 450 mV of VDDW, as when the boost
# leaves' kick does not fire, and "spill" holds WWL0 high for the first microsecond
# of the next cycle. A peak less than SLOW_BAND above the threshold leaves Q at 0.42 V,
# a cell still resolving.

proc write_standin {threshold min_code {max_code 7} {shape flat} {slow_band 0}} {
    set dip [dict get {flat 0 cliff 0 spill 0 high_first "0.1*(v(phase) > 2e-6)" high_last "0.1*(v(phase) < 2e-6)"} $shape]
    set spill [expr {$shape eq "spill" ? "(v(phase) < 1e-6)*(time > 4e-6)" : 0}]
    set peak "(1.7*v(VDDW) - 0.02)"
    if {$shape eq "cliff"} { set peak "(v(VDDW) > 0.45 ? 1.7*v(VDDW) - 0.02 : 0.55*v(VDDW))" }
    set text ".subckt cell_standin CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 WWL VSS b2=0 b3=0 b4=0 b5=0
bcode code VSS v = (v(TRIM0) > 0.3) + 2*(v(TRIM1) > 0.3) + 4*(v(TRIM2) > 0.3)
bselect select VSS v = (v(WEN) < 0.3) * (v(CLK) > 0.3) * (v(A0) < 0.3) * (v(A1) < 0.3)
+ * ((v(A2) > 0.3) == b2) * ((v(A3) > 0.3) == b3) * ((v(A4) > 0.3) == b4) * ((v(A5) > 0.3) == b5)
blast VSS last i = v(select) * (v(D0) - v(last)) * 1e-5
clast last VSS 1p
bheld VSS held i = v(select) * (v(WWL) > v(held)) * (v(WWL) - v(held)) * 1e-5
cheld held VSS 1p
bcodeheld VSS codeheld i = v(select) * (v(code) - v(codeheld)) * 1e-5
ccodeheld codeheld VSS 1p
bq q VSS v = (v(last) > 0.3 && v(held) > $threshold && v(codeheld) > [expr {$min_code - 0.5}] && v(codeheld) < [expr {$max_code + 0.5}])
+ ? (v(held) > [expr {$threshold + $slow_band}] ? 0.6 : 0.42) : 0
.ends cell_standin

.subckt array_standin CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 WWL0 VSS
"
    for {set row 0} {$row < 16} {incr row} {
        append text "xcell_${row}_0 CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 WWL0 VSS cell_standin"
        foreach bit {2 3 4 5} { append text " b$bit=[expr {($row >> ($bit - 2)) & 1}]" }
        append text "\n"
    }
    append text ".ends array_standin

.subckt write_column CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 Q0 Q1 Q2 Q3 VDD VSS VDDW
bphase phase VSS v = time - 4e-6*floor(time/4e-6)
bwwl WWL0 VSS v = ((v(WEN) < 0.3) * (v(CLK) > 0.3) * (v(A0) < 0.3) * (v(A1) < 0.3) + $spill > 0.5)
+ * ($peak - $dip)
xarray CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 WWL0 VSS array_standin
.ends write_column
"
    return $text
}

proc write_deck_for {name standin_text} {
    global work
    set cycles {}
    for {set row 0} {$row < 16} {incr row} { lappend cycles [cycle W $row 0 0x1] }
    set standin [file join $work $name.standin.sp]
    set out [open $standin w]
    puts $out $standin_text
    close $out
    set deck [file join $work $name.deck.sp]
    write_deck $deck "stand-in write" [list $standin] \
        ".param vdd=0.6\n.param tcycle=4u tedge=20n\n.csparam tcycle=4u" \
        "xdut clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 vddw write_column" \
        $cycles \
        "[code_sources]vsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\nvwordline vddw_source 0 dc {vdd}\nrwordline vddw_source vddw 0.5\n[judged_cell 16]" \
        "" [write_control 8 8]
    set in [open $deck]
    set text [read $in]
    close $in
    return [run_deck $name $text]
}

# the figures that a write run printed, in mV to 0.01, and - for one it left out
proc write_figures {output {names {wwl_pass_mv wwl_fail_mv margin_mv trim_code written_q_mv}}} {
    set result [figures $output]
    set values {}
    foreach name $names {
        if {[dict exists $result $name]} {
            lappend values [format %.2f [dict get $result $name]]
        } else {
            lappend values -
        }
    }
    return $values
}

# The search at VDD 0.6 V: full VDDW gives a 1000 mV peak, the floor (240 mV) gives
# 388 mV, and each bisection halves the VDDW bracket, until the two peaks lie within
# 10 mV after six bisections (9.56 mV).

test write-margin-negative {needs the WWL 100 mV above the supply: pass at 703.56 mV, fail at 694 mV} -body {
    write_figures [write_deck_for w700 [write_standin 0.700 0]]
} -result {703.56 694.00 -103.56 0.00 600.00}

test write-margin-positive {needs the WWL at 500 mV: pass at 502.75 mV, fail at 493.19 mV} -body {
    set output [write_deck_for w500 [write_standin 0.500 0]]
    list [write_figures $output] [regexp {ran out of steps|lower bound} $output]
} -result {{502.75 493.19 97.25 0.00 600.00} 0}

test write-peak-order {a WWL pulse whose second or first half sits 100 mV lower: the peak counts either way} -body {
    list [write_figures [write_deck_for high_first [write_standin 0.500 0 7 high_first]]] \
        [write_figures [write_deck_for high_last [write_standin 0.500 0 7 high_last]]]
} -result {{502.75 493.19 97.25 0.00 600.00} {502.75 493.19 97.25 0.00 600.00}}

test write-capped {takes a 1 even at the floor: its peak, 388 mV, is printed as a lower bound} -body {
    set output [write_deck_for w300 [write_standin 0.300 0]]
    list [write_figures $output] [regexp {margin_mv is a lower bound} $output]
} -result {{388.00 - 212.00 0.00 600.00} 1}

# the VDDW levels written by the search, in mV, in the order written
proc written_levels {output} {
    set levels {}
    foreach {-> level} [regexp -all -inline {cycle \d+, code \d+, VDDW ([-0-9.]+) mV} $output] {
        lappend levels [format %.0f $level]
    }
    return $levels
}

test write-floor-skipped {the first bisection fails, so the floor is never written and the search ends a cycle sooner} -body {
    written_levels [write_deck_for w700_order [write_standin 0.700 0]]
} -result {600 600 420 510 465 442 431 426}

test write-floor-late {the first bisection takes, so the floor is written next, before the bracket is split again} -body {
    written_levels [write_deck_for w300_order [write_standin 0.300 0]]
} -result {600 600 420 240}

test write-cliff {no WWL peak between 247 and 751 mV: the bracket stays wide and says so} -body {
    set output [write_deck_for cliff [write_standin 0.500 0 7 cliff]]
    list [write_figures $output] [regexp {ran out of steps with the lowest pass 504.9} $output]
} -result {{751.38 246.47 -151.38 0.00 600.00} 1}

test write-full-level-fails {probe at code 0 takes, the write at code 1 fails at full VDDW: no margin} -body {
    set output [write_deck_for full_fails [write_standin 0.300 0 0]]
    list [write_figures $output] [regexp {no write of 1 took, even at the full WWL level} $output]
} -result {{- 1000.00 - 0.00 0.00} 1}

test write-unresolved {Q left at 70 % of the supply within 30 mV above 500 mV: those writes fail} -body {
    write_figures [write_deck_for slow [write_standin 0.500 0 7 flat 0.030]]
} -result {531.44 521.88 68.56 0.00 600.00}

test write-spill {WWL0 still high after every cycle: no write counts, so no figures} -body {
    set output [write_deck_for spill [write_standin 0.500 0 7 spill]]
    list [write_figures $output] [regexp {WWL0 still high 0.2 cycles after cycle 7} $output] \
        [regexp {no write of 1 took at any trim code} $output]
} -result {{- - - - -} 1 1}

test write-no-code {no code takes a 1: no trim code and no margin} -body {
    set output [write_deck_for w1050 [write_standin 1.050 0]]
    list [write_figures $output] [regexp {no write of 1 took at any trim code} $output]
} -result {{- - - - -} 1}

test write-trim-3 {writes take from code 3: probes stop there, the search runs at code 4} -body {
    write_figures [write_deck_for w3 [write_standin 0.700 3]]
} -result {703.56 694.00 -103.56 3.00 600.00}

test write-trim-7 {writes take only at code 7: the guard step stays at 7, and all 16 rows are used} -body {
    write_figures [write_deck_for w7 [write_standin 0.500 7]]
} -result {502.75 493.19 97.25 7.00 600.00}

test write-missing-node {a stand-in without WWL0 gives an ngspice error and prints no margin} -body {
    set broken [string map {"bwwl WWL0" "bwwl WWLX" "TRIM2 WWL0 VSS array_standin" "TRIM2 WWLX VSS array_standin"} \
        [write_standin 0.500 0]]
    set output [write_deck_for missing $broken]
    list [regexp {Error: measure +wwl_peak .*no such vector} $output] [regexp {measure failed in cycle 0} $output] \
        [write_figures $output margin_mv]
} -result {1 1 -}

test write-missing-cell {a stand-in without the cell of row 5 stops the run and prints no figures} -body {
    set output [write_deck_for missing_cell [string map {"xcell_5_0 " "xother_5_0 "} [write_standin 0.500 0]]]
    list [regexp {measure failed in cycle 0} $output] [write_figures $output]
} -result {1 {- - - - -}}

file delete -force $work
cleanupTests
