# Control sections of the whole-macro decks, typed out by benches/decks.tcl.

# Judges one read, cycle INDEX against WORD, and leaves its count in misses. A read
# misses when SAE never fires in its cycle or a Q bit disagrees at the end of the cycle.
proc judge_read {bits} {
    set text "let window_start = index*tcycle
let window_end = (index+1)*tcycle
let sample_time = (index+0.98)*tcycle
let misses = 0
meas tran sense_peak max v(xdut.sae) from=\$&window_start to=\$&window_end
if sense_peak lt half
  let misses = misses + 1
end
"
    foreach bit $bits {
        set weight [expr {1 << $bit}]
        append text "meas tran level find v(q$bit) at=\$&sample_time
let expected = floor(word/$weight) - 2*floor(word/[expr {2 * $weight}])
let seen = level gt half
if seen ne expected
  let misses = misses + 1
end
"
    }
    return $text
}

# Judges the reads listed in PREFIX_cycle and PREFIX_word and leaves PREFIX_errors.
# With PER_CODE reads to each trim code, in order, first_pass is the first code whose
# reads had no miss (8 for none).
proc judge_reads {prefix {per_code 0} {bits {0 1 2 3}}} {
    set text "let ${prefix}_errors = 0
let first_pass = 8
let code_misses = 0
let read = 0
while read lt length(${prefix}_cycle)
let index = ${prefix}_cycle\[read\]
let word = ${prefix}_word\[read\]
[judge_read $bits]let ${prefix}_errors = ${prefix}_errors + misses
"
    if {$per_code} {
        append text "let code_misses = code_misses + misses
if read - $per_code*floor(read/$per_code) eq [expr {$per_code - 1}]
  if code_misses eq 0
    if first_pass eq 8
      let first_pass = floor(read/$per_code)
    end
  end
  let code_misses = 0
end
"
    }
    append text "let read = read + 1
end"
    return $text
}

proc set_trim {code_vector} {
    set text ""
    for {set bit 0} {$bit < 3} {incr bit} {
        set weight [expr {1 << $bit}]
        append text "let trim_level = supply*(floor($code_vector/$weight) - 2*floor($code_vector/[expr {2 * $weight}]))
alter vtrim${bit}_code dc = \$&trim_level
"
    }
    return $text
}

proc march_control {probe_reads pattern_reads probe_count pattern_count total_cycles reads_per_code} {
    set separation_cycle [expr {$probe_count + $pattern_count}]
    return "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/50
let settle = 10u
let standby_window = 5u
let stop_time = ($total_cycles)*tcycle + settle + standby_window
let probes_end = $probe_count*tcycle
let mid_code_start = [expr {$separation_cycle + 1}]*tcycle
stop when time = \$&probes_end
stop when time = \$&mid_code_start
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.bl0) v(xdut.bl4) i(vsupply)
tran \$&time_step \$&stop_time 0 \$&longest_step

* trim probes: first passing code plus one step of guard
$probe_reads
[judge_reads probe $reads_per_code]
let trim_code = first_pass
let used_code = first_pass + 1
if first_pass ge 7
  let used_code = 7
end
[set_trim used_code]
resume

* mid-code for the second separation read
let mid_code = 4
[set_trim mid_code]
resume

* pattern
$pattern_reads
[judge_reads pattern]
let index = $separation_cycle
let word = 10
[judge_read {0 1 2 3}]let errors = pattern_errors + misses

* bit-line separation at SAE: bit 0 reads 0 on BL0, bit 1 reads 1 on BL4
let separation_mv = 0
let separation_mid_mv = 0
let read_cycle = 0
while read_cycle lt 2
  let window_start = ($separation_cycle + read_cycle)*tcycle
  let window_end = window_start + tcycle
  meas tran sense_peak max v(xdut.sae) from=\$&window_start to=\$&window_end
  if sense_peak ge half
    meas tran sense_time when v(xdut.sae)=\$&half rise=1 from=\$&window_start to=\$&window_end
    meas tran bitline_zero find v(xdut.bl0) at=\$&sense_time
    meas tran bitline_one find v(xdut.bl4) at=\$&sense_time
    if read_cycle eq 0
      let separation_mv = 1000*(bitline_zero - bitline_one)
    else
      let separation_mid_mv = 1000*(bitline_zero - bitline_one)
    end
  end
  let read_cycle = read_cycle + 1
end

* energy of the pattern, 32 write-and-read pairs
let pattern_start = $probe_count*tcycle
let pattern_end = [expr {$probe_count + $pattern_count}]*tcycle
meas tran pattern_charge integ i(vsupply) from=\$&pattern_start to=\$&pattern_end
let energy_pair_pj = -1e12*pattern_charge*supply/[expr {$pattern_count / 2}]

* standby: clock stopped, settled
let standby_start = stop_time - standby_window
meas tran standby_current avg i(vsupply) from=\$&standby_start to=\$&stop_time
let idd_na = -1e9*standby_current

echo \"errors = \$&errors\"
echo \"trim_code = \$&trim_code\"
echo \"probe_errors = \$&probe_errors\"
echo \"separation_mv = \$&separation_mv\"
echo \"separation_mid_mv = \$&separation_mid_mv\"
echo \"energy_pair_pj = \$&energy_pair_pj\"
echo \"idd_na = \$&idd_na\""
}

proc retention_control {reads total_cycles} {
    return "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/50
let stop_time = ($total_cycles)*tcycle
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(vdd)
tran \$&time_step \$&stop_time 0 \$&longest_step

$reads
[judge_reads read]
let errors = read_errors
meas tran lowest_supply min v(vdd)
let hold_supply_mv = 1000*lowest_supply
echo \"errors = \$&errors\"
echo \"hold_supply_mv = \$&hold_supply_mv\""
}

# Judges the write of a 1 into column 0 of ROW in cycle INDEX by the cell's Q at the
# end of the cycle, after WE has fallen and the loop has closed. Leaves misses.
proc judge_cell {row index} {
    return "let sample_time = ($index+0.98)*tcycle
meas tran level find v(xdut.xarray.xcell_${row}_0.q) at=\$&sample_time
let misses = 0
if level lt half
  let misses = 1
end
"
}

# Write bench. Probes: a write of 1 at each code into rows 0 to 7, which start at 0.
# Then a bisection of the WWL drivers' supply drop at the chosen code, one write into
# each of rows 8 to 13. The first step tries no drop; 320 mV is taken to fail. The
# margin at mid-code is not searched, to keep the 150 mismatch runs within CI time.
proc write_control {probe_count steps} {
    set plan {}
    for {set step 0} {$step < $steps} {incr step} {
        lappend plan 0 $step [expr {8 + $step}] [expr {$probe_count + $step}]
    }

    # the run pauses at the start and end of each write that the search judges
    set edges [list $probe_count]
    foreach {sweep step row index} $plan { lappend edges $index [expr {$index + 1}] }
    set edges [lsort -integer -unique $edges]
    set stops ""
    foreach edge $edges { append stops "let stop_at = $edge*tcycle\nstop when time = \$&stop_at\n" }

    set cells ""
    for {set row 0} {$row < 16} {incr row} { append cells " v(xdut.xarray.xcell_${row}_0.q)" }
    set text "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/50
let stop_time = [expr {[lindex $edges end] + 1}]*tcycle
$stops
save v(xdut.vddw)$cells
tran \$&time_step \$&stop_time 0 \$&longest_step

* trim probes: first code whose write of 1 took, plus one step
let first_pass = 8
"
    for {set code 7} {$code >= 0} {incr code -1} {
        append text "[judge_cell $code $code]if misses eq 0
  let first_pass = $code
end
"
    }
    append text "let trim_code = first_pass
let used_code = first_pass + 1
if first_pass ge 7
  let used_code = 7
end
[set_trim used_code]"

    # where the paused run stands, as an index into edges
    set at 0
    foreach {sweep step row index} $plan {
        if {$step == 0} {
            append text "
* bisection at the chosen code
let passing = -10
let failing = 320
let drop = 0
"
        } else {
            append text "let drop = floor((passing + failing)/20)*10\n"
        }
        while {[lindex $edges $at] < $index} { append text "resume\n"; incr at }
        append text "let lowered = supply - drop/1000
alter vwordline dc = \$&lowered
resume
alter vwordline dc = \$&supply
[judge_cell $row $index]if misses eq 0
  let passing = drop
else
  let failing = drop
end
"
        if {$sweep == 0 && $step == 0} {
            append text "let written_q_mv = 1000*level\n"
        }
        incr at
        if {$step == $steps - 1} {
            append text "let margin_mv = passing\nresume\n"
        }
    }
    append text "
echo \"margin_mv = \$&margin_mv\"
echo \"trim_code = \$&trim_code\"
echo \"written_q_mv = \$&written_q_mv\""
    return $text
}
