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

# Bit-line separation at SAE in the read of cycle CHOSEN, at the chosen code, and in
# the read of cycle MID, at mid-code (numbers or control vectors). Both read row 0
# position 0 after the pattern's last write.
proc separation_reads {chosen mid} {
    return "* bit-line separation at SAE: bit 0 reads 0 on BL0, bit 1 reads 1 on BL4
let separation_mv = 0
let separation_mid_mv = 0
let separation_at = vector(2)
let separation_at\[0\] = $chosen
let separation_at\[1\] = $mid
let read_cycle = 0
while read_cycle lt 2
  let window_start = separation_at\[read_cycle\]*tcycle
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

proc block_saves {blocks} {
    set text ""
    foreach block $blocks { append text " i(vblock_$block)" }
    return $text
}

# Energy of the pattern on each block supply (a zero-volt source vblock_NAME from the
# bench supply) from phase_start to pattern_end, and their sum, which is printed only
# when every block was measured.
proc energy_split {blocks pairs} {
    return "let energy_sum_pj = 0
let measured = 0
foreach block $blocks
  unlet block_charge
  meas tran block_charge integ i(vblock_\$block) from=\$&phase_start to=\$&pattern_end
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

# The march stops probing at the first passing pair and moves the pattern up to
# follow it, so no idle probe cycles are simulated. The pin sources typed out by
# write_deck hold the whole march at the latest start; the control replaces each one
# with `alter @vNAME[pwl]` once it knows where the pattern starts. The name takes
# braces there (@v{$pin}[pwl]), because $pin[...] reads as an index into the variable.
#
# The pattern's read SEPARATION (an index into PATTERN) gives the separation at the
# chosen code, and the first cycle of TAIL is the mid-code read. BLOCKS names the
# block supplies of the energy deck.
#
# The step is capped at a two-hundredth of the cycle in every macro deck. With a
# fiftieth, the SAE edge moved by up to 18 ns and the bit lines at SAE by up to 10 mV
# against runs at a hundredth and a two-hundredth (tt, 0.6 V, 1 MHz, 12 cycles).
proc march_phase_control {probes pattern tail separation {blocks {}}} {
    set pairs [expr {[llength $probes] / 2}]
    set pattern_count [llength $pattern]
    set phase [concat $pattern $tail]
    set text "let half = supply/2
let time_step = tcycle/100
let longest_step = tcycle/200
let settle = 40u
let standby_window = 5u
let pairs = $pairs
let pattern_count = $pattern_count
let stop_time = [expr {[llength $probes] + [llength $phase]}]*tcycle + settle + standby_window
let stop_at = 2*tcycle
stop when time = \$&stop_at
save v(q0) v(q1) v(q2) v(q3) v(xdut.sae) v(xdut.bl0) v(xdut.bl4) i(vsupply)[block_saves $blocks]
tran \$&time_step \$&stop_time 0 \$&longest_step uic

[read_vectors $probes 0 probe]
[read_vectors $pattern 0 pattern]
[phase_stimulus $probes $phase]compose flat values 0 0 1 0

* probes
* Each pair writes and reads back one word at a code, from 0 up. The run pauses after
* every pair and goes on to the next only while no pair has passed.
let probe_errors = 0
let first_pass = pairs
let probed = 0
let probing = 1
while probing
  let index = probe_cycle\[probed\]
  let word = probe_word\[probed\]
[judge_read]  let probe_errors = probe_errors + misses
  let probed = probed + 1
  if misses eq 0
    let first_pass = probed - 1
    let probing = 0
  end
  if probed eq pairs
    let probing = 0
  end
  if probing
    let stop_at = 2*(probed + 1)*tcycle
    stop when time = \$&stop_at
    resume
  end
end

* chosen code
let trim_code = first_pass
let used_code = first_pass + 1
if first_pass ge 7
  let used_code = 7
end
foreach bit 0 1 2
  alter @vtrim{\$bit}_probe\[pwl\] = flat
end
[set_trim used_code]
* pattern, placed right after the last probe
let phase_start = 2*probed*tcycle
foreach pin cen wen a0 a1 a2 a3 a4 a5 d0 d1 d2 d3
  let shape = {\$pin}_phase
  let points = vector(length(shape) + 2)
  let points\[0\] = phase_start
  let points\[1\] = supply*{\$pin}_after\[probed - 1\]
  let point = 0
  while point lt length(shape)
    let points\[point + 2\] = phase_start + shape\[point\]*tcycle
    let points\[point + 3\] = supply*shape\[point + 1\]
    let point = point + 2
  end
  alter @v{\$pin}\[pwl\] = points
end
let separation_cycle = 2*probed + $separation
let mid_code_cycle = 2*probed + pattern_count
let stop_at = mid_code_cycle*tcycle
stop when time = \$&stop_at
resume

* mid-code separation read
let mid_code = 4
[set_trim mid_code]let clock_stop = (mid_code_cycle + 1)*tcycle
stop when time = \$&clock_stop
resume

* standby: clock stopped, CEN high
* The window starts 40 us after the clock stops. At tt 0.6 V the current holds near
* 20 nA for 20 us while the cells' read-port nodes charge, and settles near 17.7 nA
* from about 40 us.
alter vclock_enable dc = 0
let standby_start = clock_stop + settle
let standby_end = standby_start + standby_window
stop when time = \$&standby_end
resume

* pattern reads
let errors = 0
let read = 0
while read lt length(pattern_cycle)
  let index = 2*probed + pattern_cycle\[read\]
  let word = pattern_word\[read\]
[judge_read]  let errors = errors + misses
  if misses gt 0
    echo \"read miss in cycle \$&index: \$&misses\"
  end
  let read = read + 1
end

[separation_reads separation_cycle mid_code_cycle]

* energy of the pattern, [expr {$pattern_count / 2}] write-and-read pairs
let pattern_end = phase_start + pattern_count*tcycle
meas tran pattern_charge integ i(vsupply) from=\$&phase_start to=\$&pattern_end
let energy_pair_pj = -1e12*pattern_charge*supply/[expr {$pattern_count / 2}]

* standby current
meas tran standby_current avg i(vsupply) from=\$&standby_start to=\$&standby_end
let idd_na = -1e9*standby_current

echo \"errors = \$&errors\"
echo \"trim_code = \$&trim_code\"
echo \"probe_errors = \$&probe_errors\"
echo \"separation_mv = \$&separation_mv\"
echo \"separation_mid_mv = \$&separation_mid_mv\"
echo \"energy_pair_pj = \$&energy_pair_pj\"
echo \"idd_na = \$&idd_na\""
    if {[llength $blocks]} { append text "\n[energy_split $blocks [expr {$pattern_count / 2}]]" }
    return $text
}
