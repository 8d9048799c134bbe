# sram64x4

sram64x4 is a near-threshold SRAM hard macro for SKY130: 64 words of 4 bits, built from
a 9T single-bit-line cell with a virtual-ground read buffer, for an always-on sensor hub
that runs from 0.55 to 0.65 V between 0 and 70 C. The array is 16 rows by 16 columns with
4-to-1 bit interleaving, and a hard-wired replica column times the read. A 3-bit trim sets
the read and write pulse widths and is chosen per die in production. The write of a 1 is
carried by word lines that are bootstrapped about 0.37 V above the supply during the access.

Every block is at transistor level. Leaf cells are xschem schematics in `xschem/`, the
blocks above them are SPICE in `spice/` (`array.sp` is typed out by `spice/array.tcl`), and
the benches in `benches/` are ngspice decks (`march.sp`, `retention.sp` and `write.sp` are
typed out by `benches/decks.tcl`). The limits come from the specification and are locked in
`signoff/sram64x4.limits.toml`.

Beside the transistors there are three views. `model/sram64x4.sv` is a real-number
SystemVerilog model of the macro whose delays and currents come from block simulations at
each corner (`doc/model.md`). `rtl/bist.sv` is a March C- BIST, the only logic, which runs
against the model and goes through the stock OpenROAD flow on sky130hd (`doc/bist.md`).
`trim/trim.tcl` is the production trim procedure, which runs the BIST on the model for
each simulated die (`doc/trim.md`). `doc/datasheet.md` gathers ports, timing, modes and
every row's figure.

## Block diagram

```
            CLK CEN WEN A[5:0] D[3:0] TRIM[2:0]
                 |            |              |
        +--------v------------v--------------v---------------------+
        | timing: input flops, dummy decode (decode-done edge),    |
        |   read pulse: replica column detect + trimmed delay line |
        |   write pulse: two write replicas + trimmed delay line   |
        +--+--------------+---------------+----------------+-------+
           | RP WP WE     | AQ            | PCHB WE        | SAE
   +-------v--------+  +--v-------------------+          +--v------+
   | decoder:       |  | array: 16 x 16 9T    | BL[15:0] | column: |
   | predecode, WL, +--> cells, replica column+----------> pchg,mux|
   | WWL boosted,   |  | RBL, 16 VVSS footers |          | wr drv  |
   | WWLB, FEN, CS  |  +----------------------+          +--+------+
   +----------------+                                       |  x4
                                                   +--------v------+
                                                   | sense amp +   |--> Q[3:0]
                                                   | latch (x4)    |
                                                   +---------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | A rising edge starts an access; inputs are captured at this edge |
| CEN | input | Chip enable, active low |
| WEN | input | Write enable, active low |
| A[5:0] | input | Word address; A[1:0] is the interleave position, A[5:2] the row |
| D[3:0] | input | Write data; bit b of a word sits in column 4b + A[1:0] |
| Q[3:0] | output | Read data, held by the sense-amplifier latches until the next read |
| TRIM[2:0] | input | Pulse trim, static; code 0 is the shortest, code 4 is mid-code |
| VDD, VSS | supply | 0.55 to 0.65 V |

## Results

All figures are from the schematic, at the limits' conditions, from `.ci/run` on a clean
clone of this revision's circuits and benches (commit c230f27, whose log is the record of
every row at every corner with mismatch) unless the last column names a hand run. CI runs
the macro's benches on the schematic array, which is written out flat with the drawn
array's net names. The drawn array is judged on its own (Layout, below), and `make
extracted` runs the macro on its extraction by hand. Rows not met are in `signoff/pending`
with their reasons.

| Row | Limit | Figure | Met | Run |
|---|---|---|---|---|
| function_tt: pattern errors, tt 0.6 V 1 MHz | 0 | 0 (trim code 0) | yes | CI; `march --corner tt --at fclk=1e6 --at vdd=0.6` |
| bitline_separation, tt 0.6 V 1 MHz (trimmed / mid-code) | 150 mV | 584.5 / 602.1 mV | yes | same run |
| energy_pair, tt 0.6 V 1 MHz | 1 pJ | 2.19 pJ | no | same run |
| standby_tt, tt 0.6 V 25 C | 200 nA | 17.7 nA | yes | same run |
| march_055: pattern errors at 0.55 V 250 kHz (tt, ss, ff, sf, fs) | 0 | 0, 0, 0, 0, 0 | yes | CI |
| bitline_separation at 0.55 V 250 kHz (tt, ss, ff, sf, fs) | 150 mV | 540.2, 541.6, 513.9, 552.3, 501.5 mV | yes | same runs |
| function_ff: pattern errors, ff 0.65 V 70 C 1 MHz | 0 | 0 (trim code 0) | yes | CI; the standby_ff run |
| standby_ff, ff 0.65 V 70 C | 3000 nA | 2497 nA | yes | CI |
| sense_read: wrong Q levels before SAE falls, column bench, five corners at 0.55, 0.6 and 0.65 V | 0 | 0 in each of the 15 runs | yes | CI |
| sense_read_mismatch: the same at tt 0.6 V, 30 samples | 0 | 0 in every sample | yes | CI |
| write_margin, mean minus 3 sigma of 30 samples at 0.55 V (tt, ss, ff, sf, fs) | 50 mV | -297.9, -353.7, -257.4, -354.5 (24 samples that wrote), -348.6 mV | no | CI |
| snm_write_half_select at 0.55 V, mean minus 3 sigma of 50 samples (tt, ss, ff, sf, fs) | 90 mV | 95.8, 120.7, 61.6, 133.5, 47.4 mV | no | CI |
| retention_040 (stretch), tt, hold at 0.40 V | 0 errors | 0 | yes | CI |
| march_050 (stretch), tt 0.50 V 100 kHz | 0 errors | 0 (trim code 0, separation 491.0 mV) | yes | CI |
| model_access_time, model against transistors (tt, ss, ff, sf, fs) | 15 % | 0.91, 0.83, 2.28, 1.02, 0.92 % | yes | CI; model against the schematic |
| trim_share (stretch), 100 dies at 0.55 V (tt, ss, ff, sf, fs) | none | 100 % at each, every die at code 1 | printed | CI; model with dies from the schematic blocks |
| bist_bench: wrong verdicts of 37 cases, BIST on the model | 0 | 0 | yes | CI |
| bist_reset: unknown BIST outputs after reset, Icarus | 0 | 0 | yes | CI |
| BIST setup slack, slow / fast library, 5 % derate | 0 ns | 279.63 / 298.10 ns | yes | CI; logic flow |
| BIST hold slack, slow / fast library, 5 % derate | 0 ns | 5.40 / 0.12 ns | yes | CI; logic flow |
| bist_route_violations | 0 | 0 | yes | CI; logic flow |

The separation at the chosen code is now read in the pattern's first read of row 0
position 0 after the last write, which follows a write, so it sits 7 to 17 mV below the
old dedicated read (Design failures, Benches). The standby window starts 40 us after the
clock stops, once the cells' read-port nodes have settled.

The write bench lowers the selected WWL through the boost leaves' supply and prints the
supply minus the WWL peak of the lowest passing write. The boosted word lines need 210 to
390 mV above the supply, so row 3 waits for a write assist. A regulated negative VSSA rail
was built into the macro and run by hand. It followed the corner and wrote with WWL at
the supply, but its level spread with mismatch, it missed both rows at fs 0 C, and the
march at ss 0 C then misread words right after their writes, so it is kept out of this
revision (Design failures, Write assist). The write bench searches at the trimmed code
only, so the stretch row write_margin_mid prints as not measured.

The sense amplifier latches Q while SAE is high, and the `column` bench holds it to that
in the rows sense_read (five corners at 0.55, 0.6 and 0.65 V) and sense_read_mismatch
(30 samples at tt). Its SAE is ended by a copy of the timing block's own end-of-read
gates, and each Q drives inv_x4 and 5 fF (Design failures, Column and sense amplifier).

## Energy by block

`make energy` runs the march pattern on a copy of the macro in which each block group has
its own supply branch (`spice/sram64x4_energy.sp`, typed out by `benches/energy.tcl` from
the top level, timing and decoder netlists), and prints the pattern energy of each branch
per write-and-read pair. Each branch is a zero-volt source and 0.5 Ohm from the bench
source, so their sum is the march bench's energy_pair_pj from the same kind of run. The
deck runs the march's own control, so its pattern and window are the march's. The groups
are the five boost leaves (four in the decoder and the write replica's), the delay stages
with their MIM loads, the dummy decode, the rest of the timing block, the rest of the
decoder, the column (precharge, muxes, write drivers and sense amplifiers, which charge
the bit lines) and the array.

The table is from `make energy` on the schematic, tt 0.6 V 25 C 1 MHz, before and after
the delay-stage and dummy-decode rework of this revision. Both runs read every word right
at trim code 0.

| Block | Before (pJ) | After (pJ) |
|---|---|---|
| boost leaves | 0.847 | 0.830 |
| delay stages | 0.385 | 0.104 |
| dummy decode | 0.153 | 0.119 |
| other timing | 0.551 | 0.545 |
| other decoder | 0.302 | 0.312 |
| column | 0.298 | 0.302 |
| array | 0.045 | 0.042 |
| sum | 2.580 | 2.254 |

A delay stage now carries about half the starving current into a 19 fF MIM load (44 fF
before), and a pair fires ten stages instead of 19, because the write's end waits for the
write replicas' word line in place of three stages and the floor and idle hold are shorter.
The dummy word lines are 25 and 36 fF (60 and 66 fF before), with the same held-on muxes
(Design failures, Timing and Decoder).

The read word-line boost was tried and withdrawn, because the row mux does not pass VDD
without it (Design failures, Word-line boost). The remaining levers are the kicks (six a
pair, each about 0.14 pJ), which the regulated VSSA assist would replace for the WWL, the
rest of the timing block (latches and their drivers, the input flops, the write replicas)
and the ten bit lines that a read discharges.

## Layout

The array, with its replica column and row footers, is drawn by `layout/array.tcl`, a
Magic script that paints the bit cell, the replica cell and the footer and places them
(`make layout` writes `build/layout/array.gds`). Every row has the same orientation. The
footers sit at the left edge, next to the decoder, then come the 16 data columns, and the
replica column is placed beside column 15 at the right edge.

| Layer | Direction | Nets |
|---|---|---|
| met3 | along a row | WL, WWLB, VSS, VVSS, VDD |
| met2 | along a column | BL, WWL, VDDA, VSSA |
| met1, li | inside a cell | Q, QB, QF, X |

Each column's WWL, VDDA and VSSA lines join the met3 strap of their position under the
array, where the position ports are labelled. In the replica column the same three lines
carry VSS, VDD and VSS, so they tie the VDD and VSS tracks of every row together. The
replica cell is the bit cell with Q, WWLB and VDDA on VDD and WWL and VSSA on VSS, so its
read path (MAR, MRB, the drain on RBL) is drawn exactly like a data cell's. No dummy poly
is drawn at the array's edges yet.

The drawn cell is 5.84 um along a row by 4.85 um along a column, against the 4.4 by 3.2 um
that `spice/array.tcl` assumes for its estimated wire loads. The extracted wire
capacitance (Magic, `signoff extract signoff/array.toml`, coupling to other nets counted
in full, position lines with their straps) is about twice the estimate:

| Net | Extracted | Estimated in `spice/array.tcl` |
|---|---|---|
| BL (BL5) | 18.6 fF | 9.2 fF |
| RBL | 18.1 fF | 9.2 fF |
| WL | 30.2 fF | 13.5 fF |
| WWLB | 33.6 fF | 13.5 fF |
| VVSS | 24.4 fF | 13.5 fF |
| WWL0 | 113.9 fF | 49.5 fF |
| VDDA0 | 97.4 fF | 49.5 fF |
| VSSA0 | 104.7 fF | 49.5 fF |

`signoff/array.toml` holds the drawn array to zero DRC errors (Magic's full rules and the
kit's KLayout deck), to an LVS match against `spice/array_lvs.sp` (the array without wire
loads, typed out by `spice/array.tcl`), and to one row on the extracted array alone:
`array_separation`, the bit line reading 0 minus the bit line reading 1 when RBL has
fallen by half the supply, at least 150 mV at 0.55 V. Its bench, `benches/array_read.sp`,
writes every row through ideal drivers (column 0 all zeros, the other columns all ones),
precharges the bit lines, then raises WL4 and FEN4. Column 0 reads 0 with 15 zeros leaking
onto its bit line, and row 4 carries 15 read currents and the replica's.

| Corner | separation_mv | WL4 to RBL detect |
|---|---|---|
| tt 25 C | 217.6 mV | 44.0 ns |
| ss 0 C | 166.8 mV | 112.4 ns |
| ff 70 C | 250.1 mV | 18.9 ns |
| sf 70 C | 218.7 mV | 15.8 ns |
| fs 0 C | 238.7 mV | 166.0 ns |

These are extracted-layout figures at 0.55 V, without mismatch, from
`signoff run signoff/array.toml -j 2`, which ended in SIGNOFF PASS (DRC, LVS, the row at
all five corners, the planted fault caught) in about 8 minutes. The configuration runs
without device bypass and the bench caps its step at 0.5 ns, because bypass moved the ss
figure by up to 21 mV (Design failures, Layout). ss 0 C has the least margin, since the
replica reads faster than a data cell there.

The planted fault `tests/faults/strap_position.patch` joins the position straps by
column / 4 instead of column % 4, and LVS must fail on it. `doc/array_layout.png` shows
the drawn array (`make layout-plot`, KLayout with the kit's layer colours).

## Tools

The project needs ngspice 45, xschem, Magic, the SKY130 PDK (sky130A under `$PDK_ROOT`),
Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts (under `$FLOW_HOME`),
KLayout, Tcl 8.6 with tcllib, gnuplot, and `signoff`, the project's sign-off command.
Verilator lints the BIST (`make lint`). The stock sky130hd library has no corner near
0.6 V, so the BIST's supply and any level shifting at the macro boundary belong to the
chip. `signoff run` prints
a verdict on its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`.

## Use

The main job, the macro writing and reading its pattern at typical (21 minutes in CI):

    make && signoff sim signoff/sram64x4.toml march --corner tt --at fclk=1e6 --at vdd=0.6

The energy of the march pattern by block supply (about 25 minutes):

    make energy

The tests:

    make test

`make` netlists the leaf schematics into `build/xschem/`, types out the generated
netlists and decks, and draws the array into `build/layout/`. CI runs `.ci/run`, which
installs what it needs, builds, runs the tests and then `signoff run` on every
configuration in `signoff/` (the macro in `sram64x4.toml`, the drawn array in
`array.toml`, and in `periphery.toml` the decoder, column and BIST rows that the short
planted faults need). The last two start once the macro's planted fault does. Other
targets run by hand:

| Target | What it runs |
|---|---|
| `make energy` | the march pattern with one supply per block group, and the energy split (about 25 minutes) |
| `make crossings` | the block benches (snm, decoder, column, timing) at the crossing corners of `benches/crossings.toml` |
| `make extracted` | the march at 0.55 V 250 kHz at the five corners on the drawn array's extraction (`benches/extracted.toml`) |
| `make layout-plot` | redraws `doc/array_layout.png` |
| `make vth` | redraws `doc/vth_length.png` |
| `make model` | the model bench at tt: block simulations, the model and five reads of the macro (about 5 minutes) |
| `make bist` | the BIST's self-checking bench and reset test in Icarus, against the model |
| `make lint` | Verilator lint of the BIST |
| `make flow` | the BIST through the stock OpenROAD flow, slow and fast corners (about 2 minutes on 2 cores) |
| `make flow-plot` | redraws `doc/bist_layout.png` from the last `make flow` |
| `make trim` | the production trim at the five corners, 0.55 V, and `doc/trim_histogram.png` (about 10 minutes) |
| `make curves` | the datasheet's march and model runs, then `make plots` (about 35 minutes on seven cores) |
| `make plots` | redraws the datasheet's `supply.png`, `standby.png` and `pulse_trim.png` from `build/curves` |

The write-assist candidates are taken with the `window` bench, for example
`signoff sim signoff/sram64x4.toml window --corner fs --at vdd=0.55 --at assist=1 --at depth=0.3 --samples 30`
(Design review, Write-assist window).

## Run time and memory

Wall times are from the `.ci/run` on a clean clone of commit c230f27, on this 8-core
machine with nothing else running before its planted faults, each run timed from its
deck's creation to its log's last write; peak memory is from single runs. That run took
37 minutes for the march at tt, 0.6 V, 1 MHz, where the `.ci/run` of the revision before
the sense-amplifier repair had taken 22, and the marches and model benches below took 1.6
to 1.8 times as long as in that run.

| Bench | Circuit | Wall time of one run in CI | Peak memory |
|---|---|---|---|
| march | whole macro, about 4,000 devices, 67 cycles after a pass at trim code 0 (81 when no code passes) and 45 us of standby from the clock stop | 43 to 60 min at 0.55 V 250 kHz and 37 min at tt 1 MHz, eight at once; 40 min (ff 0.65 V 1 MHz) and 69 min (tt 0.50 V 100 kHz) | 2.2 GB (2.1 GB resident after loading) |
| retention | whole macro, 57 cycles at 250 kHz | 24 min | 2.2 GB |
| energy | whole macro, split supplies, the march's own control | not run in CI; 25.5 min beside other runs | 2.1 GB resident |
| write | one data column with timing, decoder and column, 8 cycles at 250 kHz in 136 of the 150 runs (2 to 14 in the rest) | 38 to 244 s (median 118 s) | 0.8 GB |
| snm | one cell, one boost leaf, two bit lines with their column parts | 4 to 14 s | under 0.2 GB |
| decoder | decoder with line loads | 40 to 50 s | under 0.5 GB |
| timing | timing block with the decoder and replica loads | not run in CI; about 4 min alone | under 0.5 GB |
| column | column periphery with stand-in cells and a copy of the timing block's SAE gates | 6 to 14 s; 15 supply and corner runs and 30 mismatch samples in CI | under 0.2 GB |
| window | one written cell, its position's VSSA rail and a half-selected cell | not run in CI; 20 to 40 s a sample beside other runs | under 0.2 GB |
| model | block decks (delay line, timing path with row 0 and the replica column, sense trip), the model in Icarus, five reads of the whole macro at 250 kHz | 9.1 to 10.5 min (144 to 165 s of block decks, 404 to 469 s of macro read) | 2.2 GB in the macro read |
| trim | the model's block decks, 100 replica paths and 400 read paths with mismatch, the BIST on the model up to eight codes a die | 270 to 307 s a corner, two decks at once | 1.2 GB |
| bist | the BIST's bench (37 cases) and reset test in Icarus | about 1 s | 0.1 GB |
| flow | the BIST through the stock OpenROAD flow and OpenSTA at two corners | 160 s on 2 cores | 0.66 GB |
| march on the drawn array | as march, with the array's extraction (`make extracted`) | not run in CI; 64 min at tt 1 MHz and 80 min at ss 0.55 V 250 kHz, the old probes, beside six to eight other runs | not measured |

The decks start from `.ic` with `uic`, so a whole-macro run loads in about 15 s; the rest
is the transient. Every macro deck caps its step at a two-hundredth of the cycle, and the
solver runs KLU with device bypass and gmin at 1e-15 S (Design review, Solver settings).
The march stops after each trim probe pair and, at the first pass, moves the pattern up
with `alter` on the pins' PWL points. CI runs up to eight benches at once, and the macro's
rows keep all eight cores busy. The `.ci/run` of c230f27 took 133 minutes against a target
of 60: 4 for the build, the tests and the drawn array's configuration, 103 for the macro's
rows, which run longest first, and 26 for its planted faults, where the model fault ran
the model bench at the five corners on two cores. The periphery's three short faults have
since moved to `periphery.toml`, so the model fault has all eight cores, and the array's
and periphery's configurations run once the macro's faults have started. Beside the
faults of that run, `periphery.toml` ended in SIGNOFF PASS in 254 s and `array.toml` in
266 s. The pattern and the idle cycle are 65 of the march's cycles, so fewer cycles alone
cannot reach the target.

## Documents

- `doc/datasheet.md`: operation, timing and figures.
- `doc/design_review.rst`: the review cases, their fixes and the runs that cover them.
- `doc/failures.md`: design failures met on the way, with cause and fix.
- `doc/array_layout.png`: the drawn array, from `make layout-plot`.
- `doc/model.md`: the real-number model, its equations, block decks and bench.
- `doc/bist.md`: the March C- BIST, its benches and its flow; `doc/bist_layout.png` the routed BIST.
- `doc/trim.md`: the production trim procedure and its die draws; `doc/trim_histogram.png` the chosen codes.
- `doc/plots.tcl`: draws the datasheet's curves (`supply.png`, `standby.png`, `pulse_trim.png`) from `make curves`.
