# sram64x4 datasheet

sram64x4 stores 64 words of 4 bits in a 16 by 16 array of 9T cells, with 4-to-1 bit
interleaving. It runs from one supply of 0.55 to 0.65 V between 0 and 70 C. A hard-wired
replica column times the read, and a 3-bit trim, chosen per die in production, sets the
read and write pulse widths. An integrator gets three views beside the transistors: the
real-number SystemVerilog model `model/sram64x4.sv`, the March C- BIST `rtl/bist.sv`, and
this datasheet.

Each figure below names the run that made it and says whether it comes from the
schematic (leaf netlists from xschem, blocks in SPICE, estimated wire loads, SKY130
models), from the model, or from the logic flow. The array is drawn and judged on its own
extraction (README, Layout), but no macro figure here is from the extracted array.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | A rising edge starts an access; inputs are captured at this edge |
| CEN | input | Chip enable, active low; with CEN high the edge does nothing |
| WEN | input | Write enable, active low |
| A[5:0] | input | Word address; A[1:0] is the interleave position, A[5:2] the row |
| D[3:0] | input | Write data; bit b of a word sits in column 4b + A[1:0] |
| Q[3:0] | output | Read data, held by the sense-amplifier latches until the next read |
| TRIM[2:0] | input | Pulse trim, static in use; code 0 is the shortest, code 4 is mid-code, code 7 the longest |
| VDD, VSS | supply | 0.55 to 0.65 V; n-wells on VDD, substrate on VSS |

## Operation

A rising edge of CLK with CEN low captures A, D and WEN in the macro's own flip-flops. A
dummy decode path, built from the same gates and loads as the slowest row path, then gives
the decode-done edge, and only that edge starts an access, releases precharge and enables
the column mux and write drivers.

In a read, the addressed row's WL rises and its footer pulls the row's VVSS low. A cell
holding 1 discharges its bit line through MAR and MRB. The row's replica cell discharges
RBL at the same time, an RBL detector starts the trimmed delay line, and the line's output
raises SAE. Each sense amplifier restores its sense node to full swing (SNF and its
complement SNB) and, while SAE is high, pulls down whichever of its two latch outputs
these inputs select, which sets Q. SAE ends itself about ten gate delays later through
the read and access latches, RP ends, and the bit lines are precharged again. Q holds
until the next read.

In a write, WWLB of the row falls first, then WL of the row and WWL of the addressed
position rise. Both are bootstrapped about 0.37 V above VDD by a kick capacitor, so that Q
of a cell being written to 1 rises close to the bit-line level through the two lvt access
devices. Two write replica cells, one written 0 to 1 and one 1 to 0, time the pulse: WP
ends once both have switched and the trimmed delay has run out, with a floor that does
not depend on the code. WE falls once WP has ended and the replicas' word line is down,
which raises WWLB, closes the loop of the written cell and releases the drivers.

| Signal | Meaning |
|---|---|
| RP | read pulse: WL and FEN of the addressed row |
| WE | write window: WWLB of the addressed row low, write drivers on |
| WP | write pulse inside WE: WL and WWL high, boosted |
| PCHB | precharge off from decode-done to the end of the access |
| SAE | sense enable, rises at the end of the trimmed read delay |

## Operating modes

| Mode | CEN | WEN | CLK | What happens |
|---|---|---|---|---|
| read | 0 | 1 | rising edge | Q takes the addressed word within the access time below |
| write | 0 | 0 | rising edge | D is written to the addressed word within the cycle |
| deselect | 1 | x | running | no access; Q holds |
| standby | x | x | stopped | every bit held; supply current as in Figures |
| retention | x | x | stopped | every bit held with VDD lowered to 0.40 V, then restored (stretch row) |

The clock runs at up to 250 kHz at 0.55 V and up to 1 MHz at 0.6 V. Inputs must be
stable around the rising edge: the input flip-flops take CLK through two inverters that
the data pins do not pass, so a hold time of the order of those two gate delays applies.
It has not been characterised, and the BIST launches the pins on the falling edge to stay
clear of it.

## Timing

The read access time runs from CLK at the pin rising through VDD/2 to the last Q bit
crossing VDD/2, with 5 fF on each Q. The figures are from the `model` bench
(`signoff sim signoff/sram64x4.toml model --corner C` on this revision, run by hand one
corner at a time beside other runs, and the same in the `.ci/run` of commit 29b4d0b), which times five reads of the whole macro on the
schematic and the same reads in the model built from that corner's block simulations.
Q settles while SAE is high, about 18 ns after SAE rises at tt.

| Corner | Transistors, code 0 / 4 | Model, code 0 / 4 | Model error |
|---|---|---|---|
| tt 0.6 V 25 C | 273.1 / 288.5 ns | 275.6 / 290.0 ns | 0.91 % |
| ss 0.55 V 0 C | 1843.7 / 1944.9 ns | 1858.9 / 1951.1 ns | 0.83 % |
| ff 0.65 V 70 C | 93.2 / 95.0 ns | 95.3 / 97.0 ns | 2.28 % |
| sf 0.55 V 70 C | 459.0 / 477.3 ns | 463.6 / 480.5 ns | 1.02 % |
| fs 0.55 V 0 C | 752.3 / 790.1 ns | 759.2 / 794.3 ns | 0.92 % |

The read pulse (word line to SAE) and the write pulse (WP) follow the trim code through
the two stages of the delay line, and the write pulse has a floor that does not depend on
the code. At tt 0.6 V the read pulse goes from 84.5 ns at code 0 to 123.8 ns at code 7 and
the write pulse from 204.7 to 244.0 ns. The plot is drawn from the model's parameters of
the `model` runs at tt, ss and ff (`make curves`).

![Pulse width against trim code](pulse_trim.png)

## Trim

Production trim steps TRIM up from code 0 at 0.55 V, runs the March C- BIST at each code,
takes the first passing code and adds one code as guard. Codes 1 and 2, and 5 and 6, give
the same pulse within 0.1 ns, so a die whose first pass is code 1 or 5 keeps no guard. A
die whose first pass is code 7 has no code left and is counted apart (doc/trim.md). We
simulate it with the BIST on the model, each die taking its replica delay and cell read
current from mismatch runs of the schematic blocks. In `make trim` (100 dies at each
corner, 0.55 V) every die passed at code 0 and was set to code 1 at all five corners, so
100 % were trimmed. The dies differ only in their replica delay and cell read current, so
this says nothing of a die's write time, delay-line mismatch or sense amplifier.

![Chosen trim codes](trim_histogram.png)

## Figures

The rows of the specification, at each corner that the limits name. Unless a row says
otherwise these are schematic figures from `signoff run signoff/sram64x4.toml` in the
`.ci/run` of commit c230f27, which has this revision's circuits and benches, where every
row runs at every corner with its mismatch samples. The model, trim, BIST and flow rows
come from the model and the logic as named. Rows not met are listed in `signoff/pending`
with their reasons.

| Row | Limit | tt | ss 0 C | ff 70 C | sf 70 C | fs 0 C | Source |
|---|---|---|---|---|---|---|---|
| march_055: pattern errors, 0.55 V 250 kHz | 0 | 0 | 0 | 0 | 0 | 0 | schematic, `march` |
| bitline_separation, 0.55 V 250 kHz, trimmed | at least 150 mV | 540.2 | 541.6 | 513.9 | 552.3 | 501.5 mV | schematic, `march` |
| bitline_separation_mid (stretch), 0.55 V 250 kHz, mid-code | at least 150 mV | 555.4 | 561.5 | 511.1 | 551.4 | 512.8 mV | schematic, `march` |
| function_tt: pattern errors, 0.6 V 1 MHz | 0 | 0 | | | | | schematic, `march` |
| function_ff: pattern errors, 0.65 V 1 MHz | 0 | | | 0 | | | schematic, `march` |
| energy_pair, 0.6 V 1 MHz | at most 1 pJ | 2.19 pJ | | | | | schematic, `march` |
| standby_tt, 0.6 V 25 C | at most 200 nA | 17.7 nA | | | | | schematic, `march` |
| standby_ff, 0.65 V 70 C | at most 3000 nA | | | 2497 nA | | | schematic, `march` |
| retention_040 (stretch), hold at 0.40 V | 0 errors | 0 | | | | | schematic, `retention` |
| march_050 (stretch), 0.50 V 100 kHz | 0 errors | 0 | | | | | schematic, `march` |
| sense_read: wrong Q levels before SAE falls, at 0.55, 0.6 and 0.65 V | 0 | 0 | 0 | 0 | 0 | 0 | schematic, `column` |
| sense_read_mismatch: the same, 30 samples at 0.6 V | 0 in every sample | 0 | | | | | schematic, `column` |
| write_margin, 0.55 V, mean minus 3 sigma of 30 | at least 50 mV | -297.9 | -353.7 | -257.4 | -354.5 (24 of 30 wrote) | -348.6 mV | schematic, `write` |
| write_margin_mid (stretch) | at least 50 mV | not measured | | | | | `write` searches at the trimmed code only |
| snm_write_half_select, 0.55 V, mean minus 3 sigma of 50 | at least 90 mV | 95.8 | 120.7 | 61.6 | 133.5 | 47.4 mV | schematic, `snm` |
| model_access_time, model against transistors | at most 15 % | 0.91 | 0.83 | 2.28 | 1.02 | 0.92 % | model against the schematic, `model` |
| trim_share (stretch), 0.55 V, 100 dies | no limit | 100 | 100 | 100 | 100 | 100 % | model with schematic dies, `trim` |
| bist_bench: wrong verdicts in 37 cases | 0 | 0 | | | | | model and BIST, `bist` |
| bist_reset: unknown outputs after reset | 0 | 0 | | | | | BIST in Icarus, `bist` |
| BIST setup slack, slow / fast library | at least 0 | 279.63 / 298.10 ns | | | | | logic flow, `flow` |
| BIST hold slack, slow / fast library | at least 0 | 5.40 / 0.12 ns | | | | | logic flow, `flow` |
| BIST route violations | 0 | 0 | | | | | logic flow, `flow` |

The write margin is negative because the boosted word lines need WWL above the supply
(README, Results). The BIST rows have one column because the logic is timed at the
library's own slow and fast corners (ss -40 C 1.28 V and ff -40 C 1.95 V), not at the
macro's.

## Curves

Energy per write-and-read pair grows a little faster than the square of the supply, from
1.79 pJ at 0.55 V to 2.66 pJ at 0.65 V, and the access time falls from 474 ns to 178 ns
(tt, trim code 0). Standby current grows about a hundredfold from 0 to 70 C at tt. The
curves are from the runs of `make curves` on the schematic of this revision, started by
hand as separate `signoff sim` commands beside other runs: the `march` bench at tt 1 MHz at
three supplies and three temperatures and at ff 0.65 V 70 C, and the `model` bench at tt
at three supplies and at ss and ff. Every march read every word right.

![Energy and access time against supply](supply.png)

![Standby current against temperature](standby.png)

| Condition | Energy per pair | Standby current | Access, code 0 |
|---|---|---|---|
| tt 0.55 V 25 C, 1 MHz | 1.79 pJ | 16.3 nA | 473.8 ns |
| tt 0.60 V 25 C, 1 MHz | 2.19 pJ | 17.7 nA | 273.1 ns |
| tt 0.65 V 25 C, 1 MHz | 2.66 pJ | 19.1 nA | 178.3 ns |
| tt 0.60 V 0 C, 1 MHz | 2.10 pJ | 2.6 nA | not run |
| tt 0.60 V 70 C, 1 MHz | 2.74 pJ | 286.0 nA | not run |
| ff 0.65 V 70 C, 1 MHz | 6.30 pJ | 2497.1 nA | 93.2 ns |

## Views

| View | File | Notes |
|---|---|---|
| real-number model | `model/sram64x4.sv` | Icarus `-g2012`; parameters by plusarg from block simulations at the corner (doc/model.md) |
| March C- BIST | `rtl/bist.sv` | runs on the macro's clock; 642 cycles a run (doc/bist.md) |
| production trim | `trim/trim.tcl` | BIST on the model per die (doc/trim.md) |

The BIST goes through the stock OpenROAD flow on sky130hd. The library has no corner near
0.6 V, so the BIST's supply and any level shifting at the macro boundary belong to the
chip.

## Cell

| Device | Kind | W/L (um) | Reason |
|---|---|---|---|
| MPA, MPB | pfet_01v8 | 1 / 0.15 | strongest pull-up, for a write of 0 at slow pMOS |
| MNA, MNB | nfet_01v8 | 1 / 0.5 | low corner and mismatch spread |
| MNN | nfet_01v8_lvt | 2 / 0.5 | carries Q high alone in column half-select |
| MNP | pfet_01v8 | 1 / 0.15 | closes the loop in row half-select |
| MAR | nfet_01v8_lvt | 1.26 / 0.5 | three times MRB, for a write of 0 |
| MAW | nfet_01v8_lvt | 1 / 0.5 | write access, boosted gate |
| MRB | nfet_01v8_lvt | 0.42 / 0.5 | read buffer |

The lengths come from `benches/vth_length.sp` (plot below, `make vth`, schematic, all five
corners with three mismatch seeds). At 0.5 um nfet_01v8_lvt sits within 30 mV of its
long-channel threshold, and pfet_01v8 has its lowest threshold, by 150 mV or more, at
0.15 um.

![Threshold against length](vth_length.png)
