# Control section of the write deck, typed out by benches/decks.tcl.

# Q of the cell in column 0 of the row that the control names on row_index. It only
# reads node voltages, so it loads nothing.
proc judged_cell {rows} {
    set terms {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend terms "(abs(v(row_index) - $row) < 0.5)*v(xdut.xarray.xcell_${row}_0.q)"
    }
    return "* Q of the cell being judged, picked by the control's row index
vrow row_index 0 dc 0
bjudged judged_q 0 v = [join $terms "\n+ + "]
"
}

# Cycle k writes a 1 into column 0 of row k, and every row starts at 0. The probes go
# from code 0 up until a write takes. The search then writes at that code plus one step
# of guard: first at the full VDDW, then bisecting VDDW between the full level and the
# floor until the WWL peaks of the lowest pass and the highest fail lie within RESOLUTION
# volts, or STEPS writes are spent. The floor is written only once a write below the full
# level has taken, and it counts as one of the STEPS whether it is written or not.
#
# Each write is judged 0.2 cycles into the next one, and VDDW and TRIM change there,
# 50 ns before CLK rises. At fs 0 C WWL falls at 0.96 of the cycle, and a cell that
# reads 340 mV on Q at 0.98 of the cycle can still fall back to 0. A write counts only
# if Q has reached 80 % of the supply by then, which leaves out cells still resolving,
# and if WWL0 is low at both ends of its window, so that a pulse which overruns the
# cycle (ss 0 C) is a failed write and the peak always belongs to the write judged.
#
# The boost leaves' kick does not fire at low VDDW: at tt, 385 mV of VDDW gave a WWL
# peak of 198 mV and 468 mV gave 782 mV. WWL levels in that gap cannot be set, and a
# search that ends there says so with a wide bracket.
proc write_control {probes steps {floor_fraction 0.4} {resolution 0.010}} {
    set last_cycle [expr {$probes + $steps - 1}]
    return "let written_level = 0.8*supply
let time_step = tcycle/100
let longest_step = tcycle/200
let idle_level = 0.1*supply
let stop_time = ($last_cycle + 1.2)*tcycle
let cycle = 0
while cycle lt $last_cycle
  let stop_at = (cycle + 1.2)*tcycle
  stop when time = \$&stop_at
  let cycle = cycle + 1
end
save v(judged_q) v(xdut.wwl0)
tran \$&time_step \$&stop_time 0 \$&longest_step uic

* search state; a level of -1 means not seen yet
let probing = 1
let done = 0
let broken = 0
let code = 0
let first_pass = -1
let used_code = 0
let step = 0
let full_supply = supply
let floor_supply = $floor_fraction*supply
let wordline_supply = full_supply
let pass_supply = -1
let pass_peak = -1
let fail_supply = -1
let fail_peak = -1
let written_q_mv = -1
let floor_waiting = 0
let floor_now = 0

let cycle = 0
while done eq 0
  let window_start = (cycle + 0.2)*tcycle
  let sample_time = (cycle + 1.19)*tcycle

  * A failed meas keeps the old value, so each one starts from an impossible level.
  let level = -1000
  let wwl_peak = -1000
  let wwl_start = -1000
  let wwl_end = -1000
  meas tran level find v(judged_q) at=\$&sample_time
  meas tran wwl_peak max v(xdut.wwl0) from=\$&window_start to=\$&sample_time
  meas tran wwl_start find v(xdut.wwl0) at=\$&window_start
  meas tran wwl_end find v(xdut.wwl0) at=\$&sample_time
  if level lt -100
    let broken = 1
  end
  if wwl_peak lt -100
    let broken = 1
  end
  if wwl_start lt -100
    let broken = 1
  end
  if wwl_end lt -100
    let broken = 1
  end

  if broken eq 1
    echo \"measure failed in cycle \$&cycle\"
    let done = 1
  else
    let passed = level ge written_level
    if wwl_start gt idle_level
      let passed = 0
      echo \"WWL0 still high at the start of cycle \$&cycle\"
    end
    if wwl_end gt idle_level
      let passed = 0
      echo \"WWL0 still high 0.2 cycles after cycle \$&cycle\"
    end
    let level_mv = 1000*level
    let peak_mv = 1000*wwl_peak
    let supply_mv = 1000*wordline_supply
    echo \"cycle \$&cycle, code \$&code, VDDW \$&supply_mv mV, WWL peak \$&peak_mv mV, Q \$&level_mv mV\"

    * trim probes
    if probing eq 1
      if passed eq 1
        let first_pass = code
        let probing = 0
        let used_code = code + 1
        if used_code gt 7
          let used_code = 7
        end
        let code = used_code
[set_trim used_code]      else
        let code = code + 1
        if code ge $probes
          let done = 1
        else
[set_trim code]        end
      end

    * WWL search
    else
      if step eq 0
        let written_q_mv = level_mv
      end
      if passed eq 1
        let pass_supply = wordline_supply
        let pass_peak = wwl_peak
      else
        let fail_supply = wordline_supply
        let fail_peak = wwl_peak
      end
      if floor_now eq 0
        let step = step + 1
      end
      let floor_now = 0
      if pass_supply lt 0
        let done = 1
      else
        if fail_supply lt 0
          if step eq 1
            let step = 2
            let floor_waiting = 1
            let wordline_supply = (full_supply + floor_supply)/2
          else
            if floor_waiting eq 1
              let floor_waiting = 0
              let floor_now = 1
              let wordline_supply = floor_supply
            else
              let done = 1
            end
          end
        else
          if pass_peak - fail_peak le $resolution
            let done = 1
          end
          if step ge $steps
            let done = 1
          end
          let wordline_supply = (pass_supply + fail_supply)/2
        end
      end
    end
  end

  if done eq 0
    if cycle ge $last_cycle
      let done = 1
    end
  end
  if done eq 0
    let cycle = cycle + 1
    alter vwordline dc = \$&wordline_supply
    alter vrow dc = \$&cycle
    resume
  end
end

* figures; what was not found is left out, so the row cannot pass on it
if broken eq 0
  if first_pass lt 0
    echo \"no write of 1 took at any trim code\"
  else
    let trim_code = first_pass
    echo \"trim_code = \$&trim_code\"
    echo \"written_q_mv = \$&written_q_mv\"
    if fail_peak ge 0
      let wwl_fail_mv = 1000*fail_peak
      echo \"wwl_fail_mv = \$&wwl_fail_mv\"
    end
    if pass_peak lt 0
      echo \"no write of 1 took, even at the full WWL level\"
    else
      let wwl_pass_mv = 1000*pass_peak
      let margin_mv = 1000*supply - wwl_pass_mv
      echo \"wwl_pass_mv = \$&wwl_pass_mv\"
      echo \"margin_mv = \$&margin_mv\"
      if fail_peak lt 0
        echo \"every write took down to the floor of VDDW, so margin_mv is a lower bound\"
      else
        let bracket_mv = wwl_pass_mv - wwl_fail_mv
        if bracket_mv gt [expr {1000 * $resolution}]
          echo \"the search ran out of steps with the lowest pass \$&bracket_mv mV above the highest fail\"
        end
      end
    end
  end
end"
}
