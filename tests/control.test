# Known-answer tests of the judging in the macro decks, run on stand-in circuits
# whose outputs are set by the test, in plain ngspice without the kit.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches stimulus.tcl]
source [file join $root benches control.tcl]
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
# march: a stand-in macro whose Q shows each read's word from mid-cycle on,
# with faults given as {cycle word} overrides and cycles without SAE.

set probe_cycles_list [probe_cycles 1]
set pattern_list [pattern_cycles 16 4]
set separation_list [list [cycle R 0 0 0xA] [cycle R 0 0 0xA]]
set all_cycles [concat $probe_cycles_list $pattern_list $separation_list [list [cycle N]]]

# Cycle time 1 us. Q bit b holds the read word from (k+0.5) us to the next read.
proc march_standin {overrides no_sense} {
    global all_cycles
    set reads {}
    set index 0
    foreach cycle $all_cycles {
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
        if {$last_level} { lappend intervals [list $last_start 120 0.6] }
        append text "[level_source vq$bit Q$bit $intervals]\n"
    }
    set pulses {}
    foreach {index word} $reads {
        if {$index in $no_sense} continue
        set rise [expr {$index == 81 ? 0.75 : 0.5}]
        lappend pulses [list [expr {$index + $rise}] [expr {$index + 0.9}] 0.6]
    }
    append text "[level_source vsae sae $pulses]\n"
    append text "rsae sae VSS 1meg\n"
    # bit 0 of row 0 reads 0 on BL0 at 0.55 V; bit 1 reads 1 on BL4, a ramp from
    # 0.6 V to 0 over each separation cycle
    append text "vbl0 bl0 VSS 0.55\n"
    append text "vbl4 bl4 VSS pwl(0 0.6 80u 0.6 81u 0 81.001u 0.6 82u 0 82.001u 0.6)\n"
    # 10 uA from the supply
    append text "rload VDD VSS 60k\n"
    append text ".ends sram64x4\n"
    return $text
}

proc march_deck {name overrides {no_sense {}} {standin_text ""}} {
    global work all_cycles probe_cycles_list pattern_list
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
        "" \
        [march_control [read_vectors $probe_cycles_list 0 probe] \
             [read_vectors $pattern_list [llength $probe_cycles_list] pattern] \
             [llength $probe_cycles_list] [llength $pattern_list] [llength $all_cycles]] 1
    set in [open $deck]
    set text [read $in]
    close $in
    return [run_deck $name $text]
}

proc trim_sources_for_test {} {
    set text ""
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vtrim${bit}_probe trim${bit}_probe_source 0 0\nvtrim${bit}_code trim${bit}_code trim${bit}_probe_source dc 0\nrtrim$bit trim${bit}_code trim$bit 1k\n"
    }
    return $text
}

test march-clean {every read right: no errors, code 0, known separation, energy and current} -body {
    set result [figures [march_deck clean {}]]
    list [dict get $result errors] [dict get $result trim_code] \
        [expr {round([dict get $result separation_mv])}] [expr {round([dict get $result separation_mid_mv])}] \
        [format %.2f [dict get $result energy_pair_pj]] [expr {round([dict get $result idd_na])}]
} -result {0 0 250 400 12.00 10000}

test march-trim-first-pass {codes 0 to 2 misread: first passing code is 3} -body {
    # the probe read of code c sits in cycle 2c+1 and expects 0xA for even c, 0x5 for odd
    set result [figures [march_deck late {1 5 3 10 5 5}]]
    list [dict get $result trim_code] [dict get $result errors] [dict get $result probe_errors]
} -result {3 0 12}

test march-trim-order {code 0 misread, code 1 right, then code 1 misread, code 0 right} -body {
    set first [figures [march_deck order_a {1 5}]]
    set second [figures [march_deck order_b {3 10}]]
    list [dict get $first trim_code] [dict get $second trim_code]
} -result {1 0}

test march-errors {one wrong bit and one read without SAE are two errors} -body {
    # cycle 16 + 16 is the first read of the middle pass, cycle 70 a read of the last pass
    set result [figures [march_deck faults {32 4} {70}]]
    dict get $result errors
} -result 2

test march-missing-node {a stand-in without SAE gives an ngspice error, which voids the run} -body {
    set broken [string map {"vsae sae" "vsae other" "rsae sae" "rsae other"} [march_standin {} {}]]
    set output [march_deck missing {} {} $broken]
    regexp {Error: measure +sense_peak .*no such vector} $output
} -result 1

# ---------------------------------------------------------------------------
# write: a stand-in whose column-0 cells keep the last D0 written to their row, but
# take a 1 only while the WWL supply stays within the threshold of 0.6 V and the
# TRIM code of that write is at least MIN_CODE.

proc write_standin {threshold min_code} {
    set text ".subckt cell_standin CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 VDDW VSS b2=0 b3=0 b4=0 b5=0
bdrop drop VSS v = 0.6 - v(VDDW)
bcode code VSS v = (v(TRIM0) > 0.3) + 2*(v(TRIM1) > 0.3) + 4*(v(TRIM2) > 0.3)
bselect select VSS v = (v(WEN) < 0.3) * (v(CLK) > 0.3) * (v(A0) < 0.3) * (v(A1) < 0.3)
+ * ((v(A2) > 0.3) == b2) * ((v(A3) > 0.3) == b3) * ((v(A4) > 0.3) == b4) * ((v(A5) > 0.3) == b5)
blast VSS last i = v(select) * (v(D0) - v(last)) * 1e-5
clast last VSS 1p
bheld VSS held i = v(select) * (v(D0) > 0.3) * (v(drop) - v(held)) * 1e-5
cheld held VSS 1p
bcodeheld VSS codeheld i = v(select) * (v(code) - v(codeheld)) * 1e-5
ccodeheld codeheld VSS 1p
bq q VSS v = (v(last) > 0.3 && v(held) < $threshold && v(codeheld) > [expr {$min_code - 0.5}]) ? 0.6 : 0
.ends cell_standin

.subckt array_standin CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 VDDW VSS
"
    for {set row 0} {$row < 16} {incr row} {
        append text "xcell_${row}_0 CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 VDDW VSS cell_standin"
        foreach bit {2 3 4 5} { append text " b$bit=[expr {($row >> ($bit - 2)) & 1}]" }
        append text "\n"
    }
    append text ".ends array_standin

.subckt write_column CLK CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 TRIM0 TRIM1 TRIM2 Q0 Q1 Q2 Q3 VDD VSS VDDW
xarray CLK WEN D0 A0 A1 A2 A3 A4 A5 TRIM0 TRIM1 TRIM2 VDDW VSS array_standin
.ends write_column
"
    return $text
}

proc write_deck_for {name threshold {min_code 0}} {
    global work
    set cycles {}
    for {set row 0} {$row < 13} {incr row} { lappend cycles [cycle W $row 0 0x1] }
    set standin [file join $work $name.standin.sp]
    set out [open $standin w]
    puts $out [write_standin $threshold $min_code]
    close $out
    set deck [file join $work $name.deck.sp]
    write_deck $deck "stand-in write" [list $standin] \
        ".param vdd=0.6\n.param tcycle=4u tedge=20n\n.csparam tcycle=4u" \
        "xdut clk cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 trim0 trim1 trim2 q0 q1 q2 q3 vdd 0 vddw write_column" \
        $cycles \
        "[code_sources]vsupply supply_source 0 {vdd}\nrsupply supply_source vdd 0.5\nvwordline vddw_source 0 dc {vdd}\nrwordline vddw_source vddw 0.5\n" \
        "" [write_control 8 5]
    set in [open $deck]
    set text [read $in]
    close $in
    return [figures [run_deck $name $text]]
}

test write-margin-137 {fails from 137 mV of drop: bisection ends at 130 mV} -body {
    set result [write_deck_for w137 0.137]
    list [dict get $result margin_mv] [dict get $result trim_code]
} -result {130 0}

test write-margin-95 {fails from 95 mV of drop: bisection ends at 90 mV} -body {
    set result [write_deck_for w95 0.095]
    dict get $result margin_mv
} -result 90

test write-margin-none {fails even with no drop: margin below zero} -body {
    set result [write_deck_for w0 -0.001]
    list [dict get $result margin_mv] [dict get $result trim_code]
} -result {-10 8}

test write-margin-cap {takes a 1 up to 200 mV of drop: the search tops out at 150 mV} -body {
    set result [write_deck_for w200 0.200]
    dict get $result margin_mv
} -result 150

test write-trim-3 {writes take from code 3: probes stop there, margin at code 4} -body {
    set result [write_deck_for w3 0.137 3]
    list [dict get $result margin_mv] [dict get $result trim_code]
} -result {130 3}

test write-trim-7 {writes take only at code 7: the guard step stays at 7} -body {
    set result [write_deck_for w7 0.055 7]
    list [dict get $result margin_mv] [dict get $result trim_code]
} -result {50 7}

file delete -force $work
cleanupTests
