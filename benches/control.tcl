# Control sections of the whole-macro decks, typed out by benches/decks.tcl.

# Judges one read, cycle INDEX against WORD, and leaves its count in misses. A read
# misses when SAE never fires in its cycle or a Q bit disagrees at the end of the cycle.
proc judge_read {} {
    return "let window_start = index*tcycle
let window_end = (index+1)*tcycle
let sample_time = (index+0.98)*tcycle
let misses = 0
meas tran sense_peak max v(xdut.sae) from=\$&window_start to=\$&window_end
if sense_peak lt half
  let misses = misses + 1
end
let bit = 0
while bit lt 4
  meas tran level find v(q\$&bit) at=\$&sample_time
  let expected = floor(word/2^bit) - 2*floor(word/2^(bit+1))
  let seen = level gt half
  if seen ne expected
    let misses = misses + 1
  end
  let bit = bit + 1
end
"
}

# Judges the reads listed in PREFIX_cycle and PREFIX_word and leaves PREFIX_errors.
proc judge_reads {prefix} {
    return "let ${prefix}_errors = 0
let read = 0
while read lt length(${prefix}_cycle)
let index = ${prefix}_cycle\[read\]
let word = ${prefix}_word\[read\]
[judge_read]let ${prefix}_errors = ${prefix}_errors + misses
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

# Bit-line separation at SAE in the two reads that start at cycle FIRST (a number or a
# control vector).
proc separation_reads {first} {
    return "* bit-line separation at SAE: bit 0 reads 0 on BL0, bit 1 reads 1 on BL4
let separation_mv = 0
let separation_mid_mv = 0
let read_cycle = 0
while read_cycle lt 2
  let window_start = ($first + read_cycle)*tcycle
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
end"
}

# The step is capped at a two-hundredth of the cycle in every macro deck. With a
# fiftieth, the SAE edge moved by up to 18 ns and the bit lines at SAE by up to 10 mV
# against runs at a hundredth and a two-hundredth (tt, 0.6 V, 1 MHz, 12 cycles).
proc march_control {probe_reads pattern_reads probe_count pattern_count total_cycles {blocks {}}} {
    set separation_cycle [expr {$probe_count + $pattern_count}]
    set pairs [expr {$probe_count / 2}]
    set text "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/200
let settle = 10u
let standby_window = 5u
let stop_time = ($total_cycles)*tcycle + settle + standby_window
let mid_code_start = [expr {$separation_cycle + 1}]*tcycle
let pairs = $pairs
let pair = 1
while pair le pairs
  let stop_at = 2*pair*tcycle
  stop when time = \$&stop_at
  let pair = pair + 1
end
stop when time = \$&mid_code_start
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.bl0) v(xdut.bl4) i(vsupply)[block_saves $blocks]
tran \$&time_step \$&stop_time 0 \$&longest_step uic

$probe_reads
$pattern_reads

* One pass over every judged read. The run pauses after each trim probe pair, a
* write and a read at one code from 0 up; after the first passing code the clock
* stops until the probes' end. Then the chosen code (first pass plus one step of
* guard) runs the pattern and the first separation read, mid-code the second, and
* the pattern's reads and the first separation read are judged on the whole run.
let probe_errors = 0
let pattern_errors = 0
let first_pass = 8
let reads = pairs + length(pattern_cycle) + 1
let read = 0
while read lt reads
  let judged = 1
  if read lt pairs
    let index = probe_cycle\[read\]
    let word = probe_word\[read\]
    if first_pass lt 8
      let judged = 0
    end
  else
    if read lt reads - 1
      let index = pattern_cycle\[read - pairs\]
      let word = pattern_word\[read - pairs\]
    else
      let index = $separation_cycle
      let word = 10
    end
  end

  if judged
[judge_read]    if read lt pairs
      let probe_errors = probe_errors + misses
      if misses eq 0
        let first_pass = read
        alter vclock_enable dc = 0
      end
    else
      let pattern_errors = pattern_errors + misses
      if misses gt 0
        echo \"read miss in cycle \$&index: \$&misses\"
      end
    end
  end

  if read lt pairs - 1
    resume
  end
  if read eq pairs - 1
    alter vclock_enable dc = 1
    let trim_code = first_pass
    let used_code = first_pass + 1
    if first_pass ge 7
      let used_code = 7
    end
[set_trim used_code]    resume
    let mid_code = 4
[set_trim mid_code]    resume
  end
  let read = read + 1
end
let errors = pattern_errors

"
    append text "[separation_reads $separation_cycle]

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
    if {[llength $blocks]} { append text "\n[energy_split $blocks $probe_count $pattern_count]" }
    return $text
}

proc block_saves {blocks} {
    set text ""
    foreach block $blocks { append text " i(vblock_$block)" }
    return $text
}

# Energy of the pattern on each block supply (a zero-volt source vblock_NAME from the
# bench supply), and their sum, which is printed only when every block was measured.
proc energy_split {blocks probe_count pattern_count} {
    set pairs [expr {$pattern_count / 2}]
    return "let pattern_start = $probe_count*tcycle
let pattern_end = [expr {$probe_count + $pattern_count}]*tcycle
let energy_sum_pj = 0
let measured = 0
foreach block $blocks
  unlet block_charge
  meas tran block_charge integ i(vblock_\$block) from=\$&pattern_start to=\$&pattern_end
  let block_pj = 1e12*block_charge*supply/$pairs
  let measured = measured + 1 + 0*block_charge
  let energy_sum_pj = energy_sum_pj + block_pj
  echo \"energy_{\$block}_pj = \$&block_pj\"
  unlet block_pj
end
if measured eq [llength $blocks]
  echo \"energy_sum_pj = \$&energy_sum_pj\"
end"
}

proc retention_control {reads total_cycles} {
    return "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/200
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
