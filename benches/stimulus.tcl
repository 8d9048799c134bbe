# Pin stimulus of the macro decks, typed out by benches/decks.tcl.

# checkerboard word of a row, and its inverse
proc checker {row} { expr {$row % 2 == 0 ? 0x5 : 0xA} }
proc inverse {word} { expr {(~$word) & 0xF} }

# A cycle is {op row position data}: op W, R, or N for no access (CEN high).
proc cycle {op {row 0} {position 0} {data 0}} { list $op $row $position $data }

# Trim probes on row 0 position 0, whose two watched columns hold the most leaking
# data. Each code writes and reads back READS words, alternating 0xA and 0x5 so that
# a read that never fires shows up as a stale word, and every word holds both a 0
# and a 1.
proc probe_cycles {reads} {
    set cycles {}
    set word 0xA
    for {set code 0} {$code < 8} {incr code} {
        for {set i 0} {$i < $reads} {incr i} {
            lappend cycles [cycle W 0 0 $word] [cycle R 0 0 $word]
            set word [expr {$word == 0xA ? 0x5 : 0xA}]
        }
    }
    return $cycles
}

# Checkerboard and inverse, one word a row at position row mod 4. Each read in the
# middle pass follows a write to another row, so it also checks that the previous
# access left this word alone.
proc pattern_cycles {rows positions} {
    set cycles {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [cycle W $row [expr {$row % $positions}] [checker $row]]
    }
    for {set row 0} {$row < $rows} {incr row} {
        set position [expr {$row % $positions}]
        lappend cycles [cycle R $row $position [checker $row]]
        lappend cycles [cycle W $row $position [inverse [checker $row]]]
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend cycles [cycle R $row [expr {$row % $positions}] [inverse [checker $row]]]
    }
    return $cycles
}

# The first read of row 0 position 0 (0xA) after the pattern's last write, as an index
# into the pattern. Every write is done by then, so column 0 holds 0 and column 4 holds 1
# in every row and the read sees the background of the separation row.
proc separation_read {pattern} {
    set last_write [lindex [lsearch -all -index 0 $pattern W] end]
    for {set index [expr {$last_write + 1}]} {$index < [llength $pattern]} {incr index} {
        lassign [lindex $pattern $index] op row position data
        if {$op eq "R" && $row == 0 && $position == 0 && $data == 0xA} { return $index }
    }
    error "the pattern has no read of row 0 position 0 after its last write"
}

proc pin_levels {cycle} {
    lassign $cycle op row position data
    set levels [dict create cen [expr {$op eq "N"}] wen [expr {$op ne "W"}]]
    set address [expr {($row << 2) | $position}]
    for {set bit 0} {$bit < 6} {incr bit} { dict set levels a$bit [expr {($address >> $bit) & 1}] }
    for {set bit 0} {$bit < 4} {incr bit} { dict set levels d$bit [expr {($data >> $bit) & 1}] }
    return $levels
}

# four points a line
proc wrap {points} {
    set lines {}
    for {set i 0} {$i < [llength $points]} {incr i 4} {
        lappend lines [join [lrange $points $i [expr {$i + 3}]] " "]
    }
    join $lines "\n+ "
}

# PWL of one pin over the cycles; a level change starts at the cycle boundary
proc pwl_source {name node levels_by_cycle supply} {
    set high "{$supply}"
    set previous [lindex $levels_by_cycle 0]
    set points [list "0 [expr {$previous ? $high : 0}]"]
    set index 0
    foreach level $levels_by_cycle {
        if {$level != $previous} {
            lappend points "{$index*tcycle} [expr {$previous ? $high : 0}]" \
                "{$index*tcycle+tedge} [expr {$level ? $high : 0}]"
            set previous $level
        }
        incr index
    }
    return "v$name ${node}_source 0 pwl([wrap $points])"
}

# CLK rises a quarter cycle after the inputs change and falls at three quarters
proc clock_source {cycles} {
    set points [list "0 0"]
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] ne "N"} {
            lappend points "{($index+0.25)*tcycle} 0" "{($index+0.25)*tcycle+tedge} {vdd}" \
                "{($index+0.75)*tcycle} {vdd}" "{($index+0.75)*tcycle+tedge} 0"
        }
        incr index
    }
    return "vclk clk_source 0 pwl([wrap $points])"
}

# reads to judge, as compose lines: cycle index and expected word
proc read_vectors {cycles offset prefix} {
    set indices {}
    set words {}
    set index 0
    foreach cycle $cycles {
        if {[lindex $cycle 0] eq "R"} {
            lappend indices [expr {$index + $offset}]
            lappend words [expr {[lindex $cycle 3]}]
        }
        incr index
    }
    return "compose ${prefix}_cycle values $indices\ncompose ${prefix}_word values $words"
}

# Pin levels at the end of each probe pair, and the pins over the cycles that follow
# the probes, as PWL points in cycles from their start
proc phase_stimulus {probes phase} {
    set text ""
    foreach name {cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3} {
        set after {}
        for {set index 1} {$index < [llength $probes]} {incr index 2} {
            lappend after [dict get [pin_levels [lindex $probes $index]] $name]
        }
        set points {}
        set index 0
        foreach cycle $phase {
            set level [dict get [pin_levels $cycle] $name]
            if {$index == 0} {
                lappend points 0.005 $level
            } elseif {$level != $previous} {
                lappend points $index $previous [expr {$index + 0.005}] $level
            }
            set previous $level
            incr index
        }
        append text "compose ${name}_after values $after\ncompose ${name}_phase values $points\n"
    }
    return $text
}

# With CLOCK_GATE, the clock passes a gate that the control can close (vclock_enable).
proc write_deck {path title includes timing dut cycles sources initial control {clock_gate 0}} {
    set out [open $path w]
    puts $out $title
    puts $out "* Generated by benches/decks.tcl; edit the script, not this deck."
    puts $out ".option num_threads=1"
    foreach include $includes { puts $out ".include $include" }
    puts $out ""
    puts $out $timing
    puts $out ".csparam supply={vdd}"
    puts $out ""
    puts $out "* circuit"
    puts $out $dut
    puts $out ""
    puts $out "* next stage on the outputs"
    for {set bit 0} {$bit < 4} {incr bit} { puts $out "cload$bit q$bit 0 5f" }
    puts $out ""

    puts $out "* inputs through 1 kOhm with edges of 0.5 % of the cycle"
    set names {cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3}
    foreach name $names { set levels($name) {} }
    foreach cycle $cycles {
        set pins [pin_levels $cycle]
        foreach name $names { lappend levels($name) [dict get $pins $name] }
    }
    foreach name $names {
        puts $out [pwl_source $name $name $levels($name) vdd]
        puts $out "r$name ${name}_source $name 1k"
    }
    puts $out [clock_source $cycles]
    if {$clock_gate} {
        puts $out "vclock_enable clock_enable 0 dc 1"
        puts $out "bclock clock_gated 0 v = v(clk_source)*v(clock_enable)"
        puts $out "rclk clock_gated clk 1k"
    } else {
        puts $out "rclk clk_source clk 1k"
    }
    puts $out ""
    puts $out $sources
    puts $out $initial
    puts $out ".control"
    puts $out $control
    puts $out ".endc"
    puts $out ".end"
    close $out
}
