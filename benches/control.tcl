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
proc judge_reads {prefix {bits {0 1 2 3}}} {
    return "let ${prefix}_errors = 0
let read = 0
while read lt length(${prefix}_cycle)
let index = ${prefix}_cycle\[read\]
let word = ${prefix}_word\[read\]
[judge_read $bits]let ${prefix}_errors = ${prefix}_errors + misses
if misses gt 0
  echo \"read miss in cycle \$&index: \$&misses\"
end
let read = read + 1
end"
}

# TRIM pins driven by DC sources that set_trim alters between cycles
proc code_sources {} {
    set text "* TRIM: the code that the control sets between cycles\n"
    for {set bit 0} {$bit < 3} {incr bit} {
        append text "vtrim${bit}_code trim${bit}_code 0 dc 0\nrtrim$bit trim${bit}_code trim$bit 1k\n"
    }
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

proc march_control {probe_reads pattern_reads probe_count pattern_count total_cycles} {
    set separation_cycle [expr {$probe_count + $pattern_count}]
    set pairs [expr {$probe_count / 2}]
    set stops ""
    for {set k 1} {$k <= $pairs} {incr k} { append stops "let stop_at = [expr {2 * $k}]*tcycle\nstop when time = \$&stop_at\n" }
    set text "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/50
let settle = 10u
let standby_window = 5u
let stop_time = ($total_cycles)*tcycle + settle + standby_window
let mid_code_start = [expr {$separation_cycle + 1}]*tcycle
${stops}stop when time = \$&mid_code_start
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.bl0) v(xdut.bl4) i(vsupply)
tran \$&time_step \$&stop_time 0 \$&longest_step uic

* trim probes, a write and a read at each code from 0 up, judged at the end of each
* pair; after the first passing code the clock stops until the probes' end
$probe_reads
let probe_errors = 0
let first_pass = 8
"
    for {set k 0} {$k < $pairs} {incr k} {
        append text "
* probe pair $k
if first_pass eq 8
let index = probe_cycle\[$k\]
let word = probe_word\[$k\]
[judge_read {0 1 2 3}]let probe_errors = probe_errors + misses
if misses eq 0
  let first_pass = $k
  alter vclock_enable dc = 0
end
end
"
        if {$k < $pairs - 1} { append text "resume\n" }
    }
    append text "
* the chosen code, first passing code plus one step of guard, and the clock again
alter vclock_enable dc = 1
let trim_code = first_pass
let used_code = first_pass + 1
if first_pass ge 7
  let used_code = 7
end
[set_trim used_code]resume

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
    return $text
}

proc retention_control {reads total_cycles} {
    return "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/50
let stop_time = ($total_cycles)*tcycle
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(vdd)
tran \$&time_step \$&stop_time 0 \$&longest_step uic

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

# Write bench. Cycle k writes a 1 into column 0 of row k, and every row starts at 0.
# The run pauses at each cycle's end, judges that write, and sets the next cycle:
# first the probes, from code 0 up, until a code's write of 1 takes; then, at that
# code plus one step of guard, a bisection of the WWL drivers' supply drop over
# STEPS writes. The first step tries no drop; 160 mV is taken to fail, so five steps
# end on a 10 mV grid and a margin of 150 mV or more prints as 150. The run stops
# after the last step, so a die trimmed at code 0 takes STEPS + 1 cycles. The margin
# at mid-code is not searched, to keep the 150 mismatch runs within CI time.
proc write_control {probes steps} {
    set cycles [expr {$probes + $steps}]
    set stops ""
    for {set k 1} {$k < $cycles} {incr k} { append stops "let stop_at = $k*tcycle\nstop when time = \$&stop_at\n" }
    set cells ""
    for {set row 0} {$row < $cycles} {incr row} { append cells " v(xdut.xarray.xcell_${row}_0.q)" }
    set text "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/50
let stop_time = $cycles*tcycle
$stops
save v(xdut.vddw)$cells
tran \$&time_step \$&stop_time 0 \$&longest_step uic

* searching 1: probes at code; 0: bisection at used_code; done 1: no more cycles
let searching = 1
let done = 0
let code = 0
let first_pass = $probes
let used_code = 0
let step = 0
let passing = -10
let failing = 160
let drop = 0
let margin_mv = -10
let written_q_mv = 0
"
    for {set k 0} {$k < $cycles} {incr k} {
        append text "
* cycle $k
if done eq 0
[judge_cell $k $k]if searching eq 1
  if misses eq 0
    let first_pass = code
    let searching = 0
    let used_code = code + 1
    if used_code gt 7
      let used_code = 7
    end
[set_trim used_code]  else
    let code = code + 1
    if code ge $probes
      let done = 1
    else
[set_trim code]    end
  end
else
  if step eq 0
    let written_q_mv = 1000*level
  end
  if misses eq 0
    let passing = drop
  else
    let failing = drop
  end
  let step = step + 1
  let drop = floor((passing + failing)/20)*10
  if step ge $steps
    let margin_mv = passing
    let done = 1
  end
end
if searching eq 0
  let lowered = supply - drop/1000
  alter vwordline dc = \$&lowered
end
"
        if {$k < $cycles - 1} {
            append text "if done eq 0
  resume
end
"
        }
        append text "end
"
    }
    append text "
let trim_code = first_pass
echo \"margin_mv = \$&margin_mv\"
echo \"trim_code = \$&trim_code\"
echo \"written_q_mv = \$&written_q_mv\""
    return $text
}
