# sram64x4 real-number model

`model/sram64x4.sv` is a SystemVerilog model of the macro with the macro's own ports. It
stores the 16 by 16 array as `cell[row][column]`, with bit b of word A at row A[5:2] and
column 4b + A[1:0], and times every access from delays and currents that block
simulations give at the corner. It runs in Icarus (`iverilog -g2012`), where a March C- of
64 words at 250 kHz takes about 20 ms.

## Read

A rising CLK with CEN low and WEN high starts a read of the address captured at the edge.
We time it as the sum of its parts:

    t_sae    = t_decode + t_wordline + t_replica + t_start + 2 t_stage(TRIM) + t_enable
    t_access = t_sae + t_sense

The read pulse, from the word line to SAE, is `t_replica + t_start + 2 t_stage(TRIM) +
t_enable`. Over that time a cell holding 1 discharges its bit line with `i_cell` into
`c_bitline`, and a bit line reading 0 droops with `i_leak`. At SAE the model takes the bits
from the array. A bit reads right when its bit line is on the correct side of the sense
trip `v_trip`, and wrong otherwise. Q changes at `t_access` and holds until the next read.
For example, at tt a read at code 0 takes 141.5 + 31.8 + 30.0 + 6.1 + 2 x 18.4 + 11.6 +
17.8 = 275.6 ns. Its read pulse is 84.5 ns, so the bit line reading 1 would fall by
1076 nA x 84.5 ns / 35 fF, about 2.6 V, and sits at 0 V at SAE.

## Write

A write starts WP `t_write_decode` after the edge. WP ends once both the floor and the
write replicas with the trimmed line have run out:

    t_wp = max(t_floor, t_write_replica + t_write_start + 2 t_stage(TRIM)) + t_write_end

The write completes, `t_write_decode + t_write` after the edge, only when `t_wp` is at
least `t_write`, the time from WP rising to the slowest written cell's QF switching.
Otherwise the old bits stay. Right after the array is updated the model fires the event
`written`, so a testbench can impose faults on `cell`.

Every clock edge cuts off the access before it. A read that has not reached its Q update,
or a write that has not reached its cell update, by the next edge leaves Q or the array
as they were.

## Parameters

Every parameter is a `real` of the module with a default from a tt block run, and a
plusarg of the same name sets it at time 0 (`+t_replica_ns=35.2`). The trim procedure sets
`t_replica_ns` and `i_cell_na` for each die.

| Parameter | Meaning | Block deck |
|---|---|---|
| vdd_v | supply | header |
| t_decode_ns | CLK at the pin to RP | path |
| t_wordline_ns | RP to the addressed WL | path |
| t_replica_ns | WL to the RBL detector's output DET | path |
| t_start_ns | DET to the delay line's input LIN | path |
| t_stage_ns_0 ... t_stage_ns_7 | one line stage at each trim code | stage |
| t_enable_ns | line output L2 to SAE | path |
| t_sense_ns | SAE to the last Q bit | path |
| i_cell_na | cell read current through MAR and MRB into a bit line at VDD | path |
| c_bitline_ff | bit-line capacitance that the cell current discharges | path |
| i_leak_na | current that droops a bit line reading 0 | path |
| v_trip_v | sense node level at which the amplifier's input flips | trip |
| t_write_decode_ns | CLK at the pin to WP | path |
| t_floor_ns | WP to the end of the write floor (F2) | path |
| t_write_replica_ns | WP to the write replicas' WDONE | path |
| t_write_start_ns | WDONE to LIN in a write | path |
| t_write_end_ns | the later of L2 and F2 to WP falling | path |
| t_write_ns | WP to QF of the slowest written cell | path |

All times are crossings of half the supply. Note that `cell` is a keyword of Verilog
configurations, so the model declares the escaped identifier `\cell`, which is the same
name. A testbench writes `dut.\cell [r][c]` (with the space) to reach it.

## Block simulations

`model/parameters.tcl` holds `model_parameters`, which runs three ngspice decks at the
corner of the signoff header and returns the parameters, and `model_plusargs`, which
turns them into plusargs. Every deck includes the header and the leaf netlist, drives its
inputs through 1 kOhm with 20 ns edges, and fails when a measure finds no event.

| Deck | Circuit | Run |
|---|---|---|
| stage | the trim decode, the line's input nand2, two delay stages and their loads, TRIM stepped through the eight codes | 8 slots of 4 us |
| path | timing block, decoder and column as in the macro, row 0 of real cells, the whole replica column with its footers, the other rows and the position lines as the wire loads of `spice/array.sp` and the cells' pin loads, and one more cell holding 1 on a bit line held at VDD; a write of 0x5 over 0xA, then its read, at code 0 and 250 kHz | 2 cycles, step at most 2 ns |
| trip | one sense amplifier, its sense node swept with SAE low | DC |

`c_bitline_ff` is the held cell's current times the time bit line 0 takes from 90 % to
half the supply, over that swing.

## Model bench

`signoff sim signoff/sram64x4.toml model --corner tt` (or `make model`) runs
`benches/model.tcl`. It runs the block decks, then the model in Icarus, then five reads
on the transistor macro at 250 kHz (`spice/sram64x4.sp` with the schematic array), cells
preset with `.ic` and `uic`. Row 0 holds 0xA at position 0 and 0x5 at position 1, so every
read flips all four Q bits. The first read at code 0 settles the latches and is not
compared, two more follow at code 0, and two at code 4 after `alter` on the TRIM sources.
An access time runs from CLK at the pin rising through half the supply to the last Q bit
crossing it, with 5 fF on each Q and no gate behind it, in the macro deck and in the path
deck alike. The bench prints each code's model and transistor access times, their error
and `access_error_pct`, the worst error of the two codes. The step is capped at a
two-hundredth of the cycle, and at a two-hundredth of the model's access time over each
compared read.

These figures are from `signoff sim signoff/sram64x4.toml model --corner C` on the
schematic, run by hand one corner at a time beside eight other macro runs, and the
`.ci/run` of commit 29b4d0b gave the same. The wall times are that CI run's.

| Corner | Model, code 0 / 4 (ns) | Transistors, code 0 / 4 (ns) | access_error_pct | Wall time |
|---|---|---|---|---|
| tt 0.6 V 25 C | 275.6 / 290.0 | 273.1 / 288.5 | 0.91 | 8.6 min |
| ss 0.55 V 0 C | 1858.9 / 1951.1 | 1843.7 / 1944.9 | 0.83 | 8.0 min |
| ff 0.65 V 70 C | 95.3 / 97.0 | 93.2 / 95.0 | 2.28 | 9.0 min |
| sf 0.55 V 70 C | 463.6 / 480.5 | 459.0 / 477.3 | 1.02 | 9.1 min |
| fs 0.55 V 0 C | 759.2 / 794.3 | 752.3 / 790.1 | 0.92 | 8.3 min |

In that CI run the five corners ran at once beside the trim and flow benches. Alone, the tt
run of the revision before the sense-amplifier repair took 298 s of CPU and peaked at
2.2 GB, in the macro deck.

The planted fault `tests/faults/line_stage_base_off.patch` turns off the base device of
both line stages in `spice/timing.sp`, which the stage deck does not include. On a patched
copy, in the `.ci/run` of commit 29b4d0b, it gave 17.59 % at tt, 19.44 % at ss and 15.61 %
at fs, all at code 4, 11.30 % at sf and 6.22 % at ff, so the row fails at three of the five
corners. With Q now set while SAE is high the reads are shorter, so the same slip is a
larger share of each (16.05, 17.62 and 15.75 % at tt, ss and fs before the repair).
